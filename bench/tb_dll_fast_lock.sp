tb_dll_fast_lock - fast-lock detector at the top of each band
* ============================================================================
* tb_dll_fast_lock.sp  -  early threshold, near window and hand-over
* ============================================================================

.include ../build/corner/tt_1v80_27c.spice
.include ../build/corner/stdcells.spice
.include ../build/extracted/dll_delay_line.spice
.include ../spice/dll_input_buffer.spice
.include ../spice/dll_tap_buffer.spice
.include ../spice/dll_bias.spice
.include ../spice/dll_fast_lock.spice

Vdd  vdd  0 {vdd}
Vdet vdet 0 {vdd}
Vss  vss  0 0

* ----------------------------------------------------------------------------
* Line path at vtop
* ----------------------------------------------------------------------------

* Input clock, 50 ohm and 40 ps edges into a kit clock buffer
Vclk clksrc 0 PULSE(0 {vdd} 0.2n 40p 40p 2.46n 5n)
Rclk clksrc clkpad 50
Xclk clkpad vss vss vdd vdd clk_in sky130_fd_sc_hd__clkbuf_4

* Band code and line enable through kit buffers
Vb0  b0src 0 0
Vb1  b1src 0 0
Ven  ensrc 0 0
Xb0  b0src vss vss vdd vdd band0   sky130_fd_sc_hd__buf_2
Xb1  b1src vss vss vdd vdd band1   sky130_fd_sc_hd__buf_2
Xen  ensrc vss vss vdd vdd line_en sky130_fd_sc_hd__buf_2

Xinput   clk_in line_en clk_buf en_latched vdd vss dll_input_buffer
Xline    clk_buf en_latched s0 s2 s4 s6 s8 vbn vbp vdd vss dll_delay_line
Xtap_ref s0 lref    vdd vss dll_tap_buffer
Xtap_90  s2 clk_90  vdd vss dll_tap_buffer
Xtap_180 s4 clk_180 vdd vss dll_tap_buffer
Xtap_270 s6 clk_270 vdd vss dll_tap_buffer
Xtap_0   s8 lfb     vdd vss dll_tap_buffer

* Tap loads, 50 fF and one gate each
XClref lref    vss sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XC90   clk_90  vss sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XC180  clk_180 vss sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XC270  clk_270 vss sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XClfb  lfb     vss sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XGlref lref    vss vss vdd vdd glref sky130_fd_sc_hd__inv_1
XG90   clk_90  vss vss vdd vdd g90   sky130_fd_sc_hd__inv_1
XG180  clk_180 vss vss vdd vdd g180  sky130_fd_sc_hd__inv_1
XG270  clk_270 vss vss vdd vdd g270  sky130_fd_sc_hd__inv_1
XGlfb  lfb     vss vss vdd vdd glfb  sky130_fd_sc_hd__inv_1

* Bias with Vc on its own vtop, so the detector gets the band's vtop current
* The pump's input diode loads ipump, and the zero-volt source reads the
* current into the detector.
Xbias vtop band0 band1 vbn vbp vtop vbot ipump itvcb vdd vss dll_bias
XMpump ipump ipump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
Vitvc itvc itvcb 0

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------

* ref and fb through 50 ohm into kit clock buffers, fb leading ref by a gap
Vref refsrc 0 PULSE(0 {vdd} 1n 40p 40p 0.585n 1.25n)
Vfb  fbsrc  0 PULSE(0 {vdd} 1.95n 40p 40p 0.585n 1.25n)
Rref refsrc refin 50
Rfb  fbsrc  fbin  50
XBRF refin vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_4
XBFB fbin  vss vss vdd vdd fb  sky130_fd_sc_hd__clkbuf_4

* start rises in the low half of the cycle before the arming edge, as the
* falling-edge flop in the core raises it
Vst  stsrc 0 PULSE(0 {vdd} 1.6n 40p 40p 1u 2u)
Rst  stsrc stin 50
XBST stin vss vss vdd vdd start sky130_fd_sc_hd__buf_1

* Detector enable, high at the operating point of every run but the
* wake-up run, and dropped after the hand-over in the hand-over run
Vden densrc 0 PULSE({vdd} {vdd} 0 40p 40p 1u 2u)
Rden densrc denin 50
XBDE denin vss vss vdd vdd enable sky130_fd_sc_hd__buf_2

* The detector has its own supply source, as vdd_det in the core, so that
* its current can be read.
XDUT ref fb itvc start enable ramp busy near early vdet vss dll_fast_lock

* busy and ramp each drive one gate in the core, near and early one flop
XLBY busy  vss vss vdd vdd nbusy  sky130_fd_sc_hd__inv_1
XLRP ramp  vss vss vdd vdd nramp  sky130_fd_sc_hd__inv_1
XLNR near  vss vss vdd vdd nnear  sky130_fd_sc_hd__inv_1
XLER early vss vss vdd vdd nearly sky130_fd_sc_hd__inv_1

.options method=trap

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

* Each band is measured at its own vtop current. The line delay D at vtop
* comes first. The early threshold t is the smallest gap that reads early,
* given as a fraction t / (D + t) of the period for which the band's vtop
* delay leaves exactly that gap. It is read between the ref and fb pins,
* as the core's tap buffers drive them, because the block loads the two
* drivers here unequally and their outputs differ by about 12 ps. The near window w is the largest gap that
* sets near, given the same way. The detector runs at that period or at
* 1.25 ns, whichever is longer, because its sample and clear timing is
* made for input periods from 1.25 ns up. Flags are read 1.4 ns after the
* deciding ref edge, after the slow flops at ss have settled and before
* the next edge can act.
*
* The enable is held high for these. The hand-over run drops it two periods
* after the deciding edge and reads the idle supply current with ref and fb
* still running. A wake-up run then holds ref, fb and start low, reads the
* idle current with the clocks stopped, raises the enable, and times the
* mirror gate to within 1 mV of its final level.
*
* A bisection whose gaps all read the same way has not found its edge, and
* a measurement that fails prints "failed" instead of a number. Either
* makes the run exit with code 1.

.control
set num_threads=1

* Vectors that outlive each analysis are made before the first one, in the
* constant plot, and later lines only assign to them.
let vsup = 0
let vhalf = 0
let dl = 0
let per = 0
let pw = 0
let tst = 0
let tend = 0
let tdec = 0
let lo = 0
let hi = 0
let seenlo = 0
let seenhi = 0
let k = 0
let tth = 0
let wth = 0
let g = 0
let tfb = 0
let e = 0
let n = 0
let nfail = 0
let bandok = 0
let vdline = 0
let viline = 0
let vtref = 0
let vtbusy = 0
let vtramp = 0
let vrampmax = 0
let viramp = 0
let viidle = 0
let tw0 = 0
let tw1 = 0
let tdis = 0
let vioff = 0
let vistop = 0
let vmfin = 0
let vmset = 0
let vtwake = 0
op
let vsup = v(vdd)
let vhalf = 0.5*vsup

foreach band 0 1 2 3
  if $band = 0
    alter vb0 dc=0
    alter vb1 dc=0
  end
  if $band = 1
    alter vb0 dc=$&vsup
    alter vb1 dc=0
  end
  if $band = 2
    alter vb0 dc=0
    alter vb1 dc=$&vsup
  end
  if $band = 3
    alter vb0 dc=$&vsup
    alter vb1 dc=$&vsup
  end

  * line delay at vtop, detector idle, edges paired from the line's opening
  alter ven dc=$&vsup
  alter @vst[pulse] = [ 0 0 1n 40p 40p 1u 2u ]
  tran 4p 32n 0 4p
  let vdline = -1
  let viline = -1
  meas tran dline trig v(lref) val=$&vhalf rise=4 targ v(lfb) val=$&vhalf rise=4
  meas tran iline avg i(vitvc) from=25n to=32n
  let vdline = dline
  let viline = iline
  alter ven dc=0
  let bandok = 1
  if vdline <= 0
    let bandok = 0
  end
  if viline <= 0
    let bandok = 0
  end
  if bandok = 0
    echo "delay_vtop_ns_b$band = failed"
    echo "iline_vtop_ua_b$band = failed"
    let nfail = nfail + 1
  else
    let dl = vdline
    let dns = dl*1e9
    let iua = viline*1e6
    echo "delay_vtop_ns_b$band = $&dns"
    echo "iline_vtop_ua_b$band = $&iua"
  end

  * early threshold, bisection on the gap between 0.02 D and 0.1 D
  if bandok = 1
    let per = dl/0.95
    if per < 1.25e-9
      let per = 1.25e-9
    end
    let pw = per/2 - 40e-12
    let tst = 1e-9 + 0.6*per
    let tend = 1e-9 + 2*per + 1.4e-9
    alter @vref[pulse] = [ 0 $&vsup 1n 40p 40p $&pw $&per ]
    alter @vst[pulse] = [ 0 $&vsup $&tst 40p 40p 1u 2u ]
    let lo = 0.02*dl
    let hi = 0.1*dl
    let seenlo = 0
    let seenhi = 0
    let k = 0
    while k < 8
      let g = (lo + hi)/2
      let tfb = 1e-9 + per - g
      alter @vfb[pulse] = [ 0 $&vsup $&tfb 40p 40p $&pw $&per ]
      tran 2p $&tend 0 2p
      let e = v(early)[length(v(early))-1]
      if e > vhalf
        let hi = g
        let seenhi = 1
      else
        let lo = g
        let seenlo = 1
      end
      let k = k + 1
    end
    if seenlo*seenhi = 1
      * the threshold's gap as the pins see it
      let g = (lo + hi)/2
      let tfb = 1e-9 + per - g
      alter @vfb[pulse] = [ 0 $&vsup $&tfb 40p 40p $&pw $&per ]
      tran 2p $&tend 0 2p
      meas tran tpr when v(ref)=$&vhalf rise=3
      meas tran tpf when v(fb)=$&vhalf rise=2
      let tth = tpr - tpf
      let tps = tth*1e12
      let frac = tth/(dl + tth)
      echo "early_threshold_ps_b$band = $&tps"
      echo "early_threshold_fraction_b$band = $&frac"
    else
      echo "early_threshold_ps_b$band = failed"
      echo "early_threshold_fraction_b$band = failed"
      let nfail = nfail + 1
    end
  end

  * near window, bisection on the gap between 0.2 D and D
  if bandok = 1
    let per = dl/0.6
    if per < 1.25e-9
      let per = 1.25e-9
    end
    let pw = per/2 - 40e-12
    let tst = 1e-9 + 0.6*per
    let tend = 1e-9 + 2*per + 1.4e-9
    alter @vref[pulse] = [ 0 $&vsup 1n 40p 40p $&pw $&per ]
    alter @vst[pulse] = [ 0 $&vsup $&tst 40p 40p 1u 2u ]
    let lo = 0.2*dl
    let hi = 1.0*dl
    let seenlo = 0
    let seenhi = 0
    let k = 0
    while k < 7
      let g = (lo + hi)/2
      let tfb = 1e-9 + per - g
      alter @vfb[pulse] = [ 0 $&vsup $&tfb 40p 40p $&pw $&per ]
      tran 2p $&tend 0 2p
      let n = v(near)[length(v(near))-1]
      if n > vhalf
        let lo = g
        let seenlo = 1
      else
        let hi = g
        let seenhi = 1
      end
      let k = k + 1
    end
    if seenlo*seenhi = 1
      let wth = (lo + hi)/2
      let wps = wth*1e12
      let wfrac = wth/(dl + wth)
      echo "near_window_ps_b$band = $&wps"
      echo "near_window_fraction_b$band = $&wfrac"
    else
      echo "near_window_ps_b$band = failed"
      echo "near_window_fraction_b$band = failed"
      let nfail = nfail + 1
      let bandok = 0
    end
  end

  * hand-over inside the window at 0.8 of it: busy and ramp fall after the
  * deciding ref edge and ahead of the current cycle's fb edge. The supply
  * current is averaged over one period of the ramp and one period of
  * tracking after the hand-over.
  if bandok = 1
    let g = 0.8*wth
    let tfb = 1e-9 + per - g
    let tdec = 1e-9 + 2*per
    let tdis = tdec + 2*per
    let tend = tdis + 3*per + 0.1e-9
    alter @vfb[pulse] = [ 0 $&vsup $&tfb 40p 40p $&pw $&per ]
    alter @vden[pulse] = [ $&vsup 0 $&tdis 40p 40p 1u 2u ]
    tran 2p $&tend 0 2p
    alter @vden[pulse] = [ $&vsup $&vsup 0 40p 40p 1u 2u ]
    let vtref = -1
    let vtbusy = -1
    let vtramp = -1
    let vrampmax = -1
    meas tran tref when v(ref)=$&vhalf rise=3
    meas tran tbusy when v(busy)=$&vhalf fall=1
    meas tran tramp when v(ramp)=$&vhalf fall=1
    meas tran rampmax max v(ramp) from=$&tst to=$&tdec
    let vtref = tref
    let vtbusy = tbusy
    let vtramp = tramp
    let vrampmax = rampmax
    if vtref*vtbusy*vtramp > 0
      let after = (vtbusy - vtref)*1e12
      let margin = (vtref + per - g - vtbusy)*1e12
      let skew = abs(vtramp - vtbusy)*1e12
      echo "busy_fall_after_ref_ps_b$band = $&after"
      echo "handover_margin_ps_b$band = $&margin"
      echo "ramp_busy_skew_ps_b$band = $&skew"
    else
      echo "busy_fall_after_ref_ps_b$band = failed"
      echo "handover_margin_ps_b$band = failed"
      echo "ramp_busy_skew_ps_b$band = failed"
      let nfail = nfail + 1
    end
    if vrampmax > vhalf
      echo "ramp_asserted_b$band = 1"
    else
      echo "ramp_asserted_b$band = 0"
      let nfail = nfail + 1
    end
    let viramp = 1
    let viidle = 1
    let tw0 = tst + 0.1e-9
    let tw1 = tw0 + per
    meas tran iramp avg i(vdet) from=$&tw0 to=$&tw1
    let viramp = iramp
    if vtbusy > 0
      let tw0 = vtbusy + 0.2e-9
      let tw1 = tw0 + per
      meas tran iidle avg i(vdet) from=$&tw0 to=$&tw1
      let viidle = iidle
    end
    if viramp < 0
      let iua = -viramp*1e6
      echo "detector_supply_ua_ramp_b$band = $&iua"
    else
      echo "detector_supply_ua_ramp_b$band = failed"
      let nfail = nfail + 1
    end
    if viidle < 0
      let iua = -viidle*1e6
      echo "detector_supply_ua_tracking_b$band = $&iua"
    else
      echo "detector_supply_ua_tracking_b$band = failed"
      let nfail = nfail + 1
    end
    let vioff = 1
    let tw0 = tdis + per
    let tw1 = tw0 + 2*per
    meas tran ioff avg i(vdet) from=$&tw0 to=$&tw1
    let vioff = ioff
    if vioff < 1
      let iua = -vioff*1e6
      echo "detector_supply_ua_disabled_b$band = $&iua"
    else
      echo "detector_supply_ua_disabled_b$band = failed"
      let nfail = nfail + 1
    end
  end

  * wake-up: idle current with the clocks stopped, then the enable rises at
  * 5 ns and the mirror gate settles
  if bandok = 1
    alter @vref[pulse] = [ 0 0 1n 40p 40p 1n 2n ]
    alter @vfb[pulse] = [ 0 0 1n 40p 40p 1n 2n ]
    alter @vst[pulse] = [ 0 0 1n 40p 40p 1u 2u ]
    alter @vden[pulse] = [ 0 $&vsup 5n 40p 40p 1u 2u ]
    tran 10p 45n 0 10p
    alter @vden[pulse] = [ $&vsup $&vsup 0 40p 40p 1u 2u ]
    let vistop = 1
    let vmset = -1
    meas tran istop avg i(vdet) from=2n to=5n
    let vistop = istop
    let vmfin = v(xdut.mirror)[length(v(xdut.mirror))-1]
    let vmset = vmfin + 1e-3
    meas tran twake when v(xdut.mirror)=$&vmset fall=last
    let vtwake = -1
    let vtwake = twake
    if vistop < 1
      let iua = -vistop*1e6
      echo "detector_supply_ua_stopped_b$band = $&iua"
    else
      echo "detector_supply_ua_stopped_b$band = failed"
      let nfail = nfail + 1
    end
    if vtwake > 5e-9
      let tns = (vtwake - 5e-9)*1e9
      echo "enable_settle_ns_b$band = $&tns"
    else
      echo "enable_settle_ns_b$band = failed"
      let nfail = nfail + 1
    end
  end
end

echo "failed_measurements = $&nfail"
if nfail > 0
  quit 1
end
.endc

.end
