* ============================================================================
* dll_input_buffer.spice  -  clock pin buffer and enable latch
* ============================================================================

.subckt dll_input_buffer clk_in line_en clk_buf en_latched vdd vss

* Clock buffer
* Two inverters only, to keep the fixed delay and its supply slope small.
* The second drives about 20 fF (S0, divider, re-timing flops, latch).
XMP1 clk_n  clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMN1 clk_n  clk_in vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMP2 clk_buf clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58
XMN2 clk_buf clk_n vss vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58

* Enable latch
* Transparent while clk_buf is low, when S0 holds its output high anyway,
* so a change of line_en never shortens a pulse at the gate.
Xlatch line_en clk_buf vss vss vdd vdd en_latched sky130_fd_sc_hd__dlxtn_1

* Wire loads
Cwclk_n   clk_n   vss 0.5f
Cwclk_buf clk_buf vss 3f

.ends dll_input_buffer
