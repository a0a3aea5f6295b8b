* ============================================================================
* dll_delay_stage.spice  -  current-starved inverting delay stage
* ============================================================================

.subckt dll_delay_stage in out vbn vbp vdd vss

* Starving devices
* The pfet is 8 um wide so that band 0 still reaches its short end at
* 1.71 V with the drawn line's wiring, where a 4 um device runs out of
* current before the stage is fast enough. L = 0.6 um and W*L of 4.8 um2
* (p) and 1.8 um2 (n) keep the current mismatch of a stage below 2 %.
XMPS top  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8    l=0.6  ad=2.32  as=2.32  pd=16.58 ps=16.58
XMNS bot  vbn vss vss sky130_fd_pr__nfet_01v8 w=3    l=0.6  ad=0.87  as=0.87  pd=6.58  ps=6.58

* Switching pair
* Wider switches load the previous stage more than they save here. The
* nfet's threshold offset on the slow input edge is delay, and at 0.75/0.15
* the kit gives it a sigma of about 27 mV, so it is 0.2 long (about 20 mV).
* A longer pfet costs band 0 too much speed at its fast end.
XMP  out  in  top vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XMN  out  in  bot vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.2  ad=0.218 as=0.218 pd=2.08  ps=2.08

* Wire loads
Cwtop top vss 0.3f
Cwbot bot vss 0.3f

.ends dll_delay_stage
