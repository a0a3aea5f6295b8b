gleanlock divider bench
* ============================================================================
* tb_dll_divider.sp  -  divide-by-eight from every start state
* ============================================================================

.include ../build/corner/tt_1v80_27c.spice
.include ../build/corner/stdcells.spice
.include ../spice/dll_input_buffer.spice
.include ../spice/dll_divider.spice

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------

Vvdd   vdd     0 {vdd}
Vvss   vss     0 0

Vclk   clk_src 0 PULSE(0 {vdd} 0 40p 40p 585p 1.25n)
Rclk   clk_src clk_drv 50
Xclkdr clk_drv vss vss vdd vdd clk_in sky130_fd_sc_hd__clkbuf_4
Xendr  vdd     vss vss vdd vdd line_en sky130_fd_sc_hd__buf_2

Xin    clk_in line_en clk_buf en_latched vdd vss dll_input_buffer
Xdiv   clk_buf clk_logic capture vdd vss dll_divider

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* clk_logic: root buffer of the logic clock tree and its wire
Xroot  clk_logic vss vss vdd vdd clk_tree sky130_fd_sc_hd__clkbuf_4
XCtree clk_tree  vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ----------------------------------------------------------------------------
* Start state
* ----------------------------------------------------------------------------

* The slave latch of each counter flop is forced at the operating point to
* the state (bit2 bit1 bit0) = start. The slave node sits at the level of Q.
.param start=0
.param s0={start - 2*floor(start/2)}
.param s1={floor(start/2) - 2*floor(start/4)}
.param s2={floor(start/4)}
.ic v(xdiv.xbit0.a_891_413#)={vdd*s0} v(xdiv.xbit1.a_891_413#)={vdd*s1} v(xdiv.xbit2.a_891_413#)={vdd*s2}

.control
set num_threads=1

* Each start state is run for 40 input cycles. The first clk_logic rising
* edge after 10 ns and the next two give the period and the high time.
foreach state 0 1 2 3 4 5 6 7
  alterparam start = $state
  reset
  tran 5p 50n 0 5p
  meas tran t_r1 when v(clk_logic)=0.9 rise=1 td=10n
  meas tran t_f1 when v(clk_logic)=0.9 fall=1 td=$&t_r1
  meas tran t_r2 when v(clk_logic)=0.9 rise=2 td=10n
  meas tran t_r3 when v(clk_logic)=0.9 rise=3 td=10n
  let bit0 = floor(v(xdiv.q0)[0]/1.8 + 0.5)
  let bit1 = floor(v(xdiv.q1)[0]/1.8 + 0.5)
  let bit2 = floor(v(xdiv.q2)[0]/1.8 + 0.5)
  let ratio1 = (t_r2 - t_r1)/1.25n
  let ratio2 = (t_r3 - t_r2)/1.25n
  let duty = 100*(t_f1 - t_r1)/(t_r2 - t_r1)
  echo "start_{$state}_bits = $&bit2 $&bit1 $&bit0"
  echo "start_{$state}_ratio = $&ratio1 $&ratio2"
  echo "start_{$state}_duty_pct = $&duty"
  destroy all
end

* Delay from clk_buf to clk_logic, last state's run
tran 5p 50n 0 5p
meas tran t_logic when v(clk_logic)=0.9 rise=1 td=10n
let t_back = t_logic - 1n
meas tran t_clk when v(clk_buf)=0.9 rise=1 td=$&t_back
let clk_to_logic = (t_logic - t_clk)*1e12
echo "clk_buf_to_clk_logic_ps = $&clk_to_logic"

* Capture enable: one input cycle wide, ending after the clk_buf edge at
* which clk_logic falls
meas tran t_en_rise when v(capture)=0.9 rise=1 td=$&t_logic
meas tran t_en_fall when v(capture)=0.9 fall=1 td=$&t_en_rise
meas tran t_logic_fall when v(clk_logic)=0.9 fall=1 td=$&t_logic
let t_before = t_logic_fall - 0.9n
meas tran t_edge when v(clk_buf)=0.9 rise=1 td=$&t_before
let en_width = (t_en_fall - t_en_rise)*1e12
let en_hold = (t_en_fall - t_edge)*1e12
echo "capture_width_ps = $&en_width"
echo "capture_hold_after_clk_buf_ps = $&en_hold"
meas tran i_avg avg i(vvdd) from=10n to=50n
let p_total = -1.8e6*i_avg
echo "power_input_and_divider_uw = $&p_total"
.endc

.end
