* ============================================================================
* dll_delay_stage.spice  -  current-starved inverting delay stage
* ============================================================================

.subckt dll_delay_stage in out vbn vbp vdd vss

* Starving devices
* 1.2 times the replica halves of dll_bias (8 and 3 um), because the drawn
* line's wiring makes it about a fifth slower at the same current: the
* wider devices carry that much more current at the same vbn and vbp, so
* lock points, line gain and supply rejection stay where the bias put them.
* L = 0.6 um and W*L of 5.8 um2 (p) and 2.2 um2 (n) keep the current
* mismatch of a stage below 2 %.
XMPS top  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=9.6  l=0.6  ad=2.784 as=2.784 pd=19.78 ps=19.78
XMNS bot  vbn vss vss sky130_fd_pr__nfet_01v8 w=3.6  l=0.6  ad=1.044 as=1.044 pd=7.78  ps=7.78

* Switching pair
* Wider switches load the previous stage more than they save here. The
* nfet's threshold offset on the slow input edge is delay, and at 0.75/0.15
* the kit gives it a sigma of about 27 mV, so it is 0.2 long (about 20 mV).
* A longer pfet costs band 0 too much speed at its fast end.
XMP  out  in  top vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XMN  out  in  bot vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.2  ad=0.218 as=0.218 pd=2.08  ps=2.08

.ends dll_delay_stage
