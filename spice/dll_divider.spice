* ============================================================================
* dll_divider.spice  -  divide-by-eight logic clock
* ============================================================================

.subckt dll_divider clk_buf clk_logic capture vdd vss

* Three-bit synchronous counter
* Every one of the eight states lies on the count cycle, so the divider needs
* no reset and divides by exactly eight from any power-up state. The top bit
* is high for four input cycles and low for four.
Xbit0 clk_buf q0n   vss vss vdd vdd q0 q0n sky130_fd_sc_hd__dfxbp_1
Xbit1 clk_buf d1    vss vss vdd vdd q1 q1n sky130_fd_sc_hd__dfxbp_1
Xbit2 clk_buf d2    vss vss vdd vdd q2 q2n sky130_fd_sc_hd__dfxbp_1

* Next state
Xsum1   q1 q0     vss vss vdd vdd d1      sky130_fd_sc_hd__xor2_1
Xcarry  q1 q0     vss vss vdd vdd carry_n sky130_fd_sc_hd__nand2_1
Xsum2   q2 carry_n vss vss vdd vdd d2     sky130_fd_sc_hd__xnor2_1

* Output driver
Xout    q2        vss vss vdd vdd clk_logic sky130_fd_sc_hd__clkbuf_4

* Capture enable
* High while the count is seven, so it enables the clk_buf edge at which
* clk_logic falls, four input cycles after clk_logic rises.
Xcapture q2 q1 q0 vss vss vdd vdd capture sky130_fd_sc_hd__and3_1

* Wire loads
Cwq0        q0        vss 1f
Cwq1        q1        vss 1f
Cwq2        q2        vss 1f
Cwclk_logic clk_logic vss 10f
Cwcapture   capture   vss 2f

.ends dll_divider
