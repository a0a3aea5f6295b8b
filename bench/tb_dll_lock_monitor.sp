tb_dll_lock_monitor - miss window at the lock points of 400 and 800 MHz, Vc window trips
* ============================================================================
* tb_dll_lock_monitor.sp  -  miss window and Vc window trip points
* ============================================================================

.include ../build/corner/tt_1v80_27c.spice
.include ../build/corner/stdcells.spice
.include ../build/extracted/dll_delay_line.spice
.include ../spice/dll_input_buffer.spice
.include ../spice/dll_tap_buffer.spice
.include ../spice/dll_bias.spice
.include ../spice/dll_pfd.spice
.include ../spice/dll_lock_monitor.spice

Vdd  vdd 0 {vdd}
Vss  vss 0 0

* ----------------------------------------------------------------------------
* Line path and bias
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

* Vc is held by a source, as the filter holds it in lock. The pump's and the
* detector's input diodes load the current outputs, and the zero-volt source
* reads the line current that reaches itvc.
Vvc   vc vss 0.85
Xbias vc band0 band1 vbn vbp vtop vbot ipump itvcb vdd vss dll_bias
XMpump ipump ipump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
Vitvc itvc itvcb 0
XMdio  itvc  itvc  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* PFD and monitor
* ----------------------------------------------------------------------------

* ref and fb through 50 ohm into kit clock buffers, fb moved by an offset
Vref refsrc 0 PULSE(0 {vdd} 1n 40p 40p 0.585n 1.25n)
Vfb  fbsrc  0 PULSE(0 {vdd} 1n 40p 40p 0.585n 1.25n)
Rref refsrc refin 50
Rfb  fbsrc  fbin  50
XBRF refin vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_4
XBFB fbin  vss vss vdd vdd fb  sky130_fd_sc_hd__clkbuf_4

* The monitor gets its own ref buffer, so the PFD's ref input carries the
* same load as its fb input.
XBRM refin vss vss vdd vdd refmon sky130_fd_sc_hd__clkbuf_4

* clear released in the low half of the third cycle
Vclr clrsrc 0 PULSE({vdd} 0 4n 40p 40p 1u 2u)
Rclr clrsrc clrin 50
XBCL clrin vss vss vdd vdd clear sky130_fd_sc_hd__buf_1

XPFD ref fb clear vss up upb dn dnb vdd vss dll_pfd
Vmon vdd vddmon 0
XDUT refmon up dn vc vtop vbot vbn clear miss vc_high vc_low vddmon vss dll_lock_monitor

* Pump switch gates and the logic's flag inputs
XLUP up      vss vss vdd vdd nup   sky130_fd_sc_hd__inv_2
XLUB upb     vss vss vdd vdd nupb  sky130_fd_sc_hd__inv_2
XLDN dn      vss vss vdd vdd ndn   sky130_fd_sc_hd__inv_2
XLDB dnb     vss vss vdd vdd ndnb  sky130_fd_sc_hd__inv_2
XLMS miss    vss vss vdd vdd nmiss sky130_fd_sc_hd__inv_1
XLHI vc_high vss vss vdd vdd nhigh sky130_fd_sc_hd__inv_1
XLLO vc_low  vss vss vdd vdd nlow  sky130_fd_sc_hd__inv_1

.options method=trap

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

* Band search keeps the slowest band whose delay at vtop is short of the
* period by 5 %. A line that passes no edge at the period counts as too
* slow, and the delay at the lock point found must be read again. In that band Vc is searched until the line delay (buffered
* S0 to S8, third rising edges of a clock at the period itself) is one
* period, and the bias's current at that Vc sets the window. The window is the smallest phase
* offset, either sign, that sets miss eight cycles after clear.

.control
set num_threads=1

* Figures that every run reads are kept in the const plot, because each
* analysis makes a new current plot. A measure that fails keeps the -1 set
* before it, and the run stops with no figure.
op
let supply = v(vdd)
let top = v(vtop)
let bot = v(vbot)
set vdds = "$&supply"
set tops = "$&top"
set bots = "$&bot"
setplot const
let supply = $vdds
let vh = 0.5*supply
let vtopv = $tops
let vbotv = $bots
destroy all

foreach mhz 800 400
  let per = 1e-6/$mhz
  let clkw = per/2 - 40e-12
  let tline = 1e-9 + 8*per
  alter @vclk[pulse] = [ 0 $&supply 0.2n 40p 40p $&clkw $&per ]

  * line delay at vtop in every band, at the period itself
  let dtop = vector(4)
  let b = 0
  while b < 4
    alter vb0 dc=0
    alter vb1 dc=0
    if b = 1
      alter vb0 dc=$&supply
    end
    if b = 2
      alter vb1 dc=$&supply
    end
    if b = 3
      alter vb0 dc=$&supply
      alter vb1 dc=$&supply
    end
    alter vvc dc=$&vtopv
    alter ven dc=$&supply
    tran 5p $&tline 0 5p
    let dline = -1
    meas tran dline trig v(lref) val=$&vh rise=3 targ v(lfb) val=$&vh rise=3
    if dline <= 0
      if b = 0
        echo "line delay at vtop in band 0 failed"
        quit 1
      end
      echo "band $&b passes no edge at vtop at $mhz MHz"
      let dline = 1
    else
      let dns = dline*1e9
      echo "delay_vtop_ns_{$mhz}_b$&b = $&dns"
    end
    set dlines = "$&dline"
    setplot const
    let dtop[b] = $dlines
    let b = b + 1
    destroy all
  end

  * band search
  let band = -1
  let b = 0
  while b < 4
    if dtop[b] le 0.95*per
      let band = b
    end
    let b = b + 1
  end
  if band < 0
    echo "no band is short of $mhz MHz"
    quit 1
  end
  echo "band_$mhz = $&band"
  alter vb0 dc=0
  alter vb1 dc=0
  if band = 1
    alter vb0 dc=$&supply
  end
  if band = 2
    alter vb1 dc=$&supply
  end
  if band = 3
    alter vb0 dc=$&supply
    alter vb1 dc=$&supply
  end

  * lock point, bisection on Vc with the delay falling as Vc rises
  let lo = vbotv - 0.05
  let hi = vtopv
  let k = 0
  while k < 7
    let vcm = (lo + hi)/2
    alter vvc dc=$&vcm
    alter ven dc=$&supply
    tran 5p $&tline 0 5p
    let dline = -1
    meas tran dline trig v(lref) val=$&vh rise=3 targ v(lfb) val=$&vh rise=3
    if dline <= 0
      echo "the line passes no edge at Vc $&vcm"
      let dline = 1
    end
    set dlines = "$&dline"
    setplot const
    if $dlines > per
      let lo = vcm
    else
      let hi = vcm
    end
    let k = k + 1
    destroy all
  end
  let vlock = (lo + hi)/2
  alter vvc dc=$&vlock
  tran 5p $&tline 0 5p
  let dline = -1
  meas tran dline trig v(lref) val=$&vh rise=3 targ v(lfb) val=$&vh rise=3
  if dline <= 0
    echo "line delay at the lock point failed"
    quit 1
  end
  let dlock = dline/per
  echo "delay_lock_periods_$mhz = $&dlock"
  setplot const
  destroy all
  alter ven dc=0
  op
  let ilock = i(vitvc)*1e6
  echo "vc_lock_v_$mhz = $&vlock"
  echo "iline_lock_ua_$mhz = $&ilock"
  setplot const
  destroy all

  * miss window, up leading (fb late) and dn leading (fb early)
  let pw = per/2 - 40e-12
  let tclr = 1e-9 + 2.5*per
  let tend = 1e-9 + 8*per
  alter @vref[pulse] = [ 0 $&supply 1n 40p 40p $&pw $&per ]
  alter @vclr[pulse] = [ $&supply 0 $&tclr 40p 40p 1u 2u ]
  foreach sgn 1 -1
    let lo = 0
    let hi = 0.05*per
    let seen = 0
    let k = 0
    while k < 7
      let lead = (lo + hi)/2
      let tfb = 1e-9 + $sgn*lead
      alter @vfb[pulse] = [ 0 $&supply $&tfb 40p 40p $&pw $&per ]
      tran 2p $&tend 0 2p
      let missend = v(miss)[length(v(miss))-1]
      set misss = "$&missend"
      setplot const
      if $misss > vh
        let hi = lead
        let seen = 1
      else
        let lo = lead
      end
      let k = k + 1
      destroy all
    end
    if seen = 0
      echo "miss never set with a lead of 0.05 T at $mhz MHz (sign $sgn)"
      quit 1
    end
    let window = (lo + hi)/2
    let wps = window*1e12
    let wf = window/per
    if $sgn > 0
      echo "miss_window_ps_up_$mhz = $&wps"
      echo "miss_fraction_up_$mhz = $&wf"
    else
      echo "miss_window_ps_dn_$mhz = $&wps"
      echo "miss_fraction_dn_$mhz = $&wf"
    end
  end

  * mean supply current of the monitor at zero offset
  alter @vfb[pulse] = [ 0 $&supply 1n 40p 40p $&pw $&per ]
  tran 2p $&tend 0 2p
  let tfrom = 1e-9 + 3*per
  meas tran imon avg i(vmon) from=$&tfrom to=$&tend
  let imonua = imon*1e6
  echo "monitor_supply_ua_$mhz = $&imonua"
  setplot const
  destroy all
end

* raw comparator trips against a swept Vc, against the bias's own levels
dc vvc 0.40 1.30 0.5m
let vhigh = -1
let vlow = -1
meas dc vhigh when v(xdut.highr)=$&vh rise=1
meas dc vlow  when v(xdut.lowr)=$&vh  fall=1
if vhigh < 0
  echo "vc_high never tripped"
  quit 1
end
if vlow < 0
  echo "vc_low never tripped"
  quit 1
end
let mhigh = (vhigh - vtopv)*1e3
let mlow  = (vbotv - vlow)*1e3
echo "vtop_v = $&vtopv"
echo "vbot_v = $&vbotv"
echo "vc_high_trip_v = $&vhigh"
echo "vc_high_above_vtop_mv = $&mhigh"
echo "vc_low_trip_v = $&vlow"
echo "vc_low_below_vbot_mv = $&mlow"
.endc

.end
