* ============================================================================
* dll_tap_buffer.spice  -  three-inverter tap buffer for 50 fF
* ============================================================================

.subckt dll_tap_buffer in out vdd vss

* Three inverters, so the buffer inverts. The buffered rising edges then
* follow rising input clock edges, and the controls re-timed on falling
* edges change half a period away from them.

* ----------------------------------------------------------------------------
* First inverter
* ----------------------------------------------------------------------------

* It reads the falling edge of a starved node, which is steep near mid-rail
* and slow near the bottom, so its pfet is three times the old 0.7 um to move
* the switching point up from about 0.42 V to about 0.58 V on that edge,
* nearer the steep part. Its threshold offset then costs less delay.
XMP1 n1  in  vdd vdd sky130_fd_pr__pfet_01v8     w=2.1  l=0.15 ad=0.609 as=0.609 pd=4.78  ps=4.78

* Low-Vt, because the kit gives a 0.42/0.15 standard nfet a threshold sigma
* of about 55 mV and the low-Vt one about 22 mV. It stays narrow to keep the
* gate load on the stage node small.
XMN1 n1  in  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Middle inverter
* ----------------------------------------------------------------------------

* Fanout of about 2 from the first, so n1 turns fast and the middle
* inverter's own offset is small against that edge.
XMP2 n2  n1  vdd vdd sky130_fd_pr__pfet_01v8     w=3.3  l=0.15 ad=0.957 as=0.957 pd=7.18  ps=7.18
XMN2 n2  n1  vss vss sky130_fd_pr__nfet_01v8     w=1.65 l=0.15 ad=0.479 as=0.479 pd=3.88  ps=3.88

* ----------------------------------------------------------------------------
* Output inverter
* ----------------------------------------------------------------------------

* Sized for 50 fF plus one gate with 50 to 80 ps edges.
XMP3 out n2  vdd vdd sky130_fd_pr__pfet_01v8     w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
XMN3 out n2  vss vss sky130_fd_pr__nfet_01v8     w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58

* Wire loads
Cwn1  n1  vss 0.3f
Cwn2  n2  vss 0.5f
Cwout out vss 2f

.ends dll_tap_buffer
