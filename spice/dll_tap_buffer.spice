* ============================================================================
* dll_tap_buffer.spice  -  four-inverter tap buffer for 50 fF
* ============================================================================

.subckt dll_tap_buffer in out vdd vss

* First inverter
* Small, because its gate is part of a stage node's load (about 1.5 fF).
XMP1 n1  in  vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMN1 n1  in  vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* Taper
* Fanout of about 2.2 a stage up to the output inverter.
XMP2 n2  n1  vdd vdd sky130_fd_pr__pfet_01v8 w=2.2  l=0.15 ad=0.638 as=0.638 pd=4.98  ps=4.98
XMN2 n2  n1  vss vss sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.319 as=0.319 pd=2.78  ps=2.78
XMP3 n3  n2  vdd vdd sky130_fd_pr__pfet_01v8 w=4.8  l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMN3 n3  n2  vss vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38  ps=5.38

* Output inverter
* Sized for 50 fF plus one gate with 50 to 80 ps edges.
XMP4 out n3  vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
XMN4 out n3  vss vss sky130_fd_pr__nfet_01v8 w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58

* Wire loads
Cwn1  n1  vss 0.3f
Cwn2  n2  vss 0.3f
Cwn3  n3  vss 0.5f
Cwout out vss 2f

.ends dll_tap_buffer
