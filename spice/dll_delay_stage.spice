* ============================================================================
* dll_delay_stage.spice  -  current-starved inverting delay stage
* ============================================================================

.subckt dll_delay_stage in out vbn vbp vdd vss

* Starving devices
* 1.5 times the replica halves of dll_bias (8 and 3 um). The drawn line,
* with its wider switch pair and tap buffer inputs, is slower than the
* replica at the same current, and at 1.34 times band 1 was late at
* ss_1v71_125c, so the lock fell into band 0, which is hardly starved, and
* supply_jitter read 14.8 ps there. At the fast end current buys little, so
* the bias also gives band 1 more current. L = 0.6 um, with W*L of 7.2 um2 (p)
* and 2.7 um2 (n) against current mismatch.
XMPS top  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12   l=0.6  ad=3.48  as=3.48  pd=24.58 ps=24.58
XMNS bot  vbn vss vss sky130_fd_pr__nfet_01v8 w=4.5  l=0.6  ad=1.305 as=1.305 pd=9.58  ps=9.58

* Switching pair
* Their threshold offsets on the slow input edge are delay. At 1.5/0.15
* and 0.75/0.2 they gave up to 40 % of a spacing's variance, so both are
* 1.5 times wider. The nfet stays 0.2 long, where the kit's nfet mismatch is
* lower than at 0.15; a longer pfet costs band 0 too much speed at its fast
* end.
XMP  out  in  top vdd sky130_fd_pr__pfet_01v8 w=2.25  l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XMN  out  in  bot vss sky130_fd_pr__nfet_01v8 w=1.125 l=0.2  ad=0.326  as=0.326  pd=2.83 ps=2.83

.ends dll_delay_stage
