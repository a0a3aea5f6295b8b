tb_dll_lock_monitor - miss flag over pulse width, Vc window thresholds
* ============================================================================
* tb_dll_lock_monitor.sp  -  miss flag and Vc window thresholds
* ============================================================================

.include ../build/corner/tt_1v80_27c.spice
.include ../build/corner/stdcells.spice
.include ../spice/dll_lock_monitor.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param per    = 1.25n
.param width  = 10p
.param treset = 100p
.param edge   = 40p
.param vcramp = 0
.param vcfix  = 0.85

Vdd  vdd 0 {vdd}
Vss  vss 0 0

Vref refsrc 0 PULSE(0 {vdd} 1n {edge} {edge} {per/2-edge} {per})
Rref refsrc refin 50
XBRF refin vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_4

* dn leads up by width, then both clear together after the reset time
Vup  upsrc 0 PULSE(0 {vdd} {1.3n+width} {edge} {edge} {treset} {per})
Vdn  dnsrc 0 PULSE(0 {vdd} 1.3n         {edge} {edge} {treset+width} {per})
Rup  upsrc upin 50
Rdn  dnsrc dnin 50
XBUP upin vss vss vdd vdd up sky130_fd_sc_hd__buf_1
XBDN dnin vss vss vdd vdd dn sky130_fd_sc_hd__buf_1

* clear for the first cycle only
Vclr clrsrc 0 PWL(0 {vdd} 2.2n {vdd} 2.24n 0)
Rclr clrsrc clrin 50
XBCL clrin vss vss vdd vdd clear sky130_fd_sc_hd__buf_1

* Window levels and Vc; the ramp runs 0.4 to 1.3 V in 90 ns
Vtop vtop 0 1.15
Vbot vbot 0 0.55
Vvc  vc   0 PWL(0 {vcfix+vcramp*(0.4-vcfix)} 5n {vcfix+vcramp*(0.4-vcfix)} 95n {vcfix+vcramp*(1.3-vcfix)})

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------

XDUT ref up dn vc vtop vbot clear miss vc_high vc_low vdd vss dll_lock_monitor

XLMS miss    vss vss vdd vdd nmiss sky130_fd_sc_hd__inv_1
XLHI vc_high vss vss vdd vdd nhigh sky130_fd_sc_hd__inv_1
XLLO vc_low  vss vss vdd vdd nlow  sky130_fd_sc_hd__inv_1

.options method=trap

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

.control
set num_threads=1

* Pulse widths, eight cycles each
foreach w 10p 20p 40p 100p
  alterparam width = $w
  alterparam vcramp = 0
  reset
  tran 2p 12n 0 2p
  meas tran missend find v(miss) at=12n
  meas tran misspre find v(miss) at=2.9n
  echo "miss_width_$w = $&missend"
  echo "miss_width_$w""_after_clear = $&misspre"
end

* Width scan at 5 ps steps around the limit
foreach w 15p 25p 30p 35p 45p 50p
  alterparam width = $w
  alterparam vcramp = 0
  reset
  tran 2p 6n 0 2p
  meas tran missend find v(miss) at=6n
  echo "miss_width_$w = $&missend"
end

* Vc ramp, raw comparator trips and supply current
alterparam width = 0
alterparam vcramp = 1
reset
tran 10p 100n 0 10p
meas tran thigh when v(xdut.highr)=0.9 rise=1
meas tran tlow  when v(xdut.lowr)=0.9  fall=1
let vhigh = 0.4 + (thigh - 5e-9)*1e7
let vlow  = 0.4 + (tlow  - 5e-9)*1e7
let mhigh = (vhigh - 1.15)*1e3
let mlow  = (0.55 - vlow)*1e3
echo "vc_high_trip_v = $&vhigh"
echo "vc_high_margin_mv = $&mhigh"
echo "vc_low_trip_v = $&vlow"
echo "vc_low_margin_mv = $&mlow"
meas tran flagh when v(vc_high)=0.9 rise=1
meas tran flagl when v(vc_low)=0.9  fall=1
echo "vc_high_flag_rise_ns = $&flagh"
echo "vc_low_flag_fall_ns = $&flagl"
.endc

.end
