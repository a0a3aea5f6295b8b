gleanlock line path bench
* ============================================================================
* tb_dll_delay_line.sp  -  line path delay, tap spacing and gating
* ============================================================================

.include ../build/corner/tt_1v80_27c.spice
.include ../build/corner/stdcells.spice
.include ../spice/dll_input_buffer.spice
.include ../build/extracted/dll_delay_line.spice
.include ../spice/dll_tap_buffer.spice
.include ../spice/dll_divider.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* Separate sources so the power of each part can be read.
Vvdd     vdd      0 {vdd}
Vvdd_in  vdd_in   0 {vdd}
Vvdd_ln  vdd_line 0 {vdd}
Vvdd_tap vdd_tap  0 {vdd}
Vvss     vss      0 0

* ----------------------------------------------------------------------------
* Clock and enable
* ----------------------------------------------------------------------------

Vclk   clk_src 0 PULSE(0 {vdd} 0 40p 40p 585p 1.25n)
Rclk   clk_src clk_drv 50
Xclkdr clk_drv vss vss vdd vdd clk_in sky130_fd_sc_hd__clkbuf_4

* line_en rises inside a clock-high phase at both 400 and 800 MHz, so the
* latch must hold it off until the next falling edge.
Ven    en_src 0 PWL(0 0 2.7n 0 2.74n {vdd})
Xendr  en_src vss vss vdd vdd line_en sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Bias replica, bench only
* ----------------------------------------------------------------------------

Iline  vdd vbn DC 40u
XMRN1  vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRN2  vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRP   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCbn   vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCbp   vdd vbp sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ----------------------------------------------------------------------------
* Line path
* ----------------------------------------------------------------------------

Xin   clk_in line_en clk_buf en_latched vdd_in vss dll_input_buffer
Xline clk_buf en_latched s0 tap90 tap180 tap270 tap0 vbn vbp vdd_line vss dll_delay_line

Xtb0   s0     ref     vdd_tap vss dll_tap_buffer
Xtb90  tap90  clk_90  vdd_tap vss dll_tap_buffer
Xtb180 tap180 clk_180 vdd_tap vss dll_tap_buffer
Xtb270 tap270 clk_270 vdd_tap vss dll_tap_buffer
Xtb360 tap0   clk_0   vdd_tap vss dll_tap_buffer

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* clk_buf: divider and three re-timing flops
Xdiv   clk_buf clk_logic vdd vss dll_divider
Xrt1   clk_buf vss vss vss vdd vdd rt1 sky130_fd_sc_hd__dfxtp_1
Xrt2   clk_buf vss vss vss vdd vdd rt2 sky130_fd_sc_hd__dfxtp_1
Xrt3   clk_buf vss vss vss vdd vdd rt3 sky130_fd_sc_hd__dfxtp_1

* Taps: 50 fF and one gate each
XCl0   ref     vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCl90  clk_90  vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCl180 clk_180 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCl270 clk_270 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCl360 clk_0   vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xg0    ref     vss vss vdd vdd g0   sky130_fd_sc_hd__inv_1
Xg90   clk_90  vss vss vdd vdd g90  sky130_fd_sc_hd__inv_1
Xg180  clk_180 vss vss vdd vdd g180 sky130_fd_sc_hd__inv_1
Xg270  clk_270 vss vss vdd vdd g270 sky130_fd_sc_hd__inv_1
Xg360  clk_0   vss vss vdd vdd g360 sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Delay and spacing against line current
* ----------------------------------------------------------------------------

* Edges are counted from the gate opening on an empty line, so the eighth ref
* and clk_0 rising edges were launched by the same input edge. By then the
* line has been full for several periods.
* At 8 and 12 uA a stage takes more than a sixth of a 400 MHz period and the
* line swallows pulses, so these two currents are also run at 200 MHz.
foreach freq 800 400 200
  if $freq = 200
    set currents = ( 8 12 )
  else
    set currents = ( 8 12 18 27 40 60 75 )
  end
  let per = 1e-6/$freq
  let high = per/2 - 40p
  alter @vclk[pulse] = [ 0 1.8 0 40p 40p $&high $&per ]
  let tstop = 2.7n + 9*per + 7n
  foreach current $currents
    let ival = $current*1u
    alter iline dc = $&ival
    tran 5p $&tstop 0 5p

    let t_ref = -1
    let t_90 = -1
    let t_180 = -1
    let t_270 = -1
    let t_0 = -1
    let w_0 = -1
    meas tran t_ref when v(ref)=0.9     rise=8 td=2.7n
    meas tran t_90  when v(clk_90)=0.9  rise=8 td=2.7n
    meas tran t_180 when v(clk_180)=0.9 rise=8 td=2.7n
    meas tran t_270 when v(clk_270)=0.9 rise=8 td=2.7n
    meas tran t_0   when v(clk_0)=0.9   rise=8 td=2.7n
    meas tran w_0   trig v(clk_0) val=0.9 rise=8 td=2.7n targ v(clk_0) val=0.9 fall=9 td=2.7n

    if (t_ref < 0) | (t_0 < 0) | (w_0 < 0)
      echo "delay_{$freq}mhz_{$current}ua_ns = failed"
    else
      let delay = (t_0 - t_ref)*1e9
      let sp90 = (t_90 - t_ref)*1e12
      let sp180 = (t_180 - t_90)*1e12
      let sp270 = (t_270 - t_180)*1e12
      let sp360 = (t_0 - t_270)*1e12
      let duty = 100*w_0/per
      echo "delay_{$freq}mhz_{$current}ua_ns = $&delay"
      echo "spacing_{$freq}mhz_{$current}ua_ps = $&sp90 $&sp180 $&sp270 $&sp360"
      echo "clk0_duty_{$freq}mhz_{$current}ua_pct = $&duty"
    end

    if $freq = 800
      let t1 = t_ref - 4*per
      meas tran i_line_avg avg i(vvdd_ln)  from=$&t1 to=$&t_ref
      meas tran i_tap_avg  avg i(vvdd_tap) from=$&t1 to=$&t_ref
      meas tran i_in_avg   avg i(vvdd_in)  from=$&t1 to=$&t_ref
      let p_line = -1.8e6*i_line_avg
      let p_tap = -1.8e6*i_tap_avg
      let p_in = -1.8e6*i_in_avg
      echo "power_800mhz_{$current}ua_uw = line $&p_line taps $&p_tap input $&p_in"
    end
    destroy all
  end
end

* ----------------------------------------------------------------------------
* Gating at 800 MHz, 40 uA
* ----------------------------------------------------------------------------

* line_en falls and rises again inside clock-high phases. The latch
* must move en_latched only while clk_buf is low, the line must empty, and
* the first and last pulses through the line must be whole.
alter @vclk[pulse] = [ 0 1.8 0 40p 40p 585p 1.25n ]
alter iline dc = 40u
alter @ven[pwl] = [ 0 0 2.7n 0 2.74n 1.8 12.6n 1.8 12.64n 0 30.2n 0 30.24n 1.8 ]

tran 5p 28n 0 5p
meas tran clk_at_en_fall find v(clk_buf) when v(en_latched)=0.9 fall=1
meas tran last_s0_low  trig v(s0)    val=0.9 fall=last targ v(s0)    val=0.9 rise=last
meas tran last_clk0_low trig v(clk_0) val=0.9 fall=last targ v(clk_0) val=0.9 rise=last
meas tran clk0_max max v(clk_0) from=22n to=28n
meas tran clk0_min min v(clk_0) from=22n to=28n
meas tran s8_min   min v(tap0)  from=22n to=28n
let swing = clk0_max - clk0_min
let last_s0_low = last_s0_low*1e12
let last_clk0_low = last_clk0_low*1e12
echo "clk_buf_at_en_fall_v = $&clk_at_en_fall"
echo "last_s0_low_ps = $&last_s0_low"
echo "last_clk0_low_ps = $&last_clk0_low"
echo "stopped_clk0_swing_v = $&swing"
echo "stopped_tap0_min_v = $&s8_min"
destroy all

tran 5p 40n 0 5p
meas tran clk_at_en_rise find v(clk_buf) when v(en_latched)=0.9 rise=2
meas tran first_s0_low   trig v(s0)    val=0.9 fall=1 td=30.2n targ v(s0)    val=0.9 rise=1 td=30.2n
meas tran first_clk0_low trig v(clk_0) val=0.9 fall=1 td=30.2n targ v(clk_0) val=0.9 rise=1 td=30.2n
meas tran next_clk0_low  trig v(clk_0) val=0.9 fall=2 td=30.2n targ v(clk_0) val=0.9 rise=2 td=30.2n
let first_s0_low = first_s0_low*1e12
let first_clk0_low = first_clk0_low*1e12
let next_clk0_low = next_clk0_low*1e12
echo "clk_buf_at_en_rise_v = $&clk_at_en_rise"
echo "first_s0_low_ps = $&first_s0_low"
echo "first_clk0_low_ps = $&first_clk0_low"
echo "second_clk0_low_ps = $&next_clk0_low"
.endc

.end
