* ============================================================================
* dll_delay_stage.spice  -  current-starved inverting delay stage
* ============================================================================

.subckt dll_delay_stage in out vbn vbp vdd vss

* Starving devices
* 1.34 times the replica halves of dll_bias (8 and 3 um). They were 1.2
* times, because the drawn line is about a fifth slower at the same
* current, and are now 1.12 times wider again to lower their share of the
* tap spacing variance. L = 0.6 um keeps the current mismatch of a stage
* below 2 %.
XMPS top  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.75 l=0.6  ad=3.118 as=3.118 pd=22.08 ps=22.08
XMNS bot  vbn vss vss sky130_fd_pr__nfet_01v8 w=4.03  l=0.6  ad=1.169 as=1.169 pd=8.64  ps=8.64

* Switching pair
* 1.5 times the earlier 1.5 and 0.75 um, because the tap buffers' first
* inverters now trip at 1 to 1.5 V, where the starved edge is steepest, and
* the switch pairs' threshold offsets became the largest share of the
* spacing variance. The nfet is 0.2 long, which lowers its offset on the
* slow input edge. A longer pfet costs band 0 too much speed.
XMP  out  in  top vdd sky130_fd_pr__pfet_01v8 w=2.25  l=0.15 ad=0.653 as=0.653 pd=5.08  ps=5.08
XMN  out  in  bot vss sky130_fd_pr__nfet_01v8 w=1.125 l=0.2  ad=0.326 as=0.326 pd=2.83  ps=2.83

.ends dll_delay_stage
