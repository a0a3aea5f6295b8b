* ============================================================================
* dll_tap_buffer.spice  -  three-inverter tap buffer for 50 fF
* ============================================================================

.subckt dll_tap_buffer in out vdd vss

* Three inverters, so the buffer inverts. The buffered rising edges then
* follow rising input clock edges, and the controls re-timed on falling
* edges change half a period away from them.

* First inverter
* Near minimum, because its gate is part of a stage node's load (about
* 1 fF) and the line's delay at the fast end is mostly such fixed load.
* Its threshold meets the slow starved edge, so its offset turns into tap
* skew. The nfet is low-Vt because the kit gives a 0.42/0.15 standard nfet
* a threshold sigma of about 55 mV and the low-Vt one about 22 mV.
XMP1 n1  in  vdd vdd sky130_fd_pr__pfet_01v8     w=0.7  l=0.15 ad=0.203 as=0.203 pd=1.98  ps=1.98
XMN1 n1  in  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* Middle inverter
* Fanout of about 3 from the first and 5 to the output inverter.
XMP2 n2  n1  vdd vdd sky130_fd_pr__pfet_01v8     w=2.2  l=0.15 ad=0.638 as=0.638 pd=4.98  ps=4.98
XMN2 n2  n1  vss vss sky130_fd_pr__nfet_01v8     w=1.1  l=0.15 ad=0.319 as=0.319 pd=2.78  ps=2.78

* Output inverter
* Sized for 50 fF plus one gate with 50 to 80 ps edges.
XMP3 out n2  vdd vdd sky130_fd_pr__pfet_01v8     w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
XMN3 out n2  vss vss sky130_fd_pr__nfet_01v8     w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58

* Wire loads
Cwn1  n1  vss 0.3f
Cwn2  n2  vss 0.5f
Cwout out vss 2f

.ends dll_tap_buffer
