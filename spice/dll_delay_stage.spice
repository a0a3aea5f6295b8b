* ============================================================================
* dll_delay_stage.spice  -  current-starved inverting delay stage
* ============================================================================

.subckt dll_delay_stage in out vbn vbp vdd vss

* Starving devices
* L = 0.6 um and W*L of 1.2 um2 (n) and 2.4 um2 (p) keep the current mismatch
* of one stage near 2 %, so a tap spacing stays inside its budget.
XMPS top  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=0.6  ad=1.16  as=1.16  pd=8.58 ps=8.58
XMNS bot  vbn vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.6  ad=0.58  as=0.58  pd=4.58 ps=4.58

* Switching pair
* Sized twice the unit inverter so that the switch resistance stays small
* against the starving device down to 110 ps a stage.
XMP  out  in  top vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN  out  in  bot vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08

* Wire loads
Cwtop top vss 0.3f
Cwbot bot vss 0.3f

.ends dll_delay_stage
