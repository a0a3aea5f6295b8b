tb_dll_lock_monitor - miss flag from the PFD over phase offset, Vc window trips
* ============================================================================
* tb_dll_lock_monitor.sp  -  miss flag and Vc window trip points
* ============================================================================

.include ../build/corner/tt_1v80_27c.spice
.include ../build/corner/stdcells.spice
.include ../spice/dll_pfd.spice
.include ../spice/dll_lock_monitor.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param per    = 1.25n
.param edge   = 40p
.param offset = 0
.param vcfix  = 0.85

Vdd  vdd 0 {vdd}
Vss  vss 0 0

* Clocks, fb moved by offset
Vref refsrc 0 PULSE(0 {vdd} {1n}        {edge} {edge} {per/2-edge} {per})
Vfb  fbsrc  0 PULSE(0 {vdd} {1n+offset} {edge} {edge} {per/2-edge} {per})
Rref refsrc refin 50
Rfb  fbsrc  fbin  50
XBRF refin vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_4
XBFB fbin  vss vss vdd vdd fb  sky130_fd_sc_hd__clkbuf_4

* The monitor gets its own ref buffer to avoid loading the PFD ref input
* more than fb, which showed as an 18 ps dn bias at zero offset.
XBRM refin vss vss vdd vdd refmon sky130_fd_sc_hd__clkbuf_4

* clear released in the low phase of the third cycle
Vclr clrsrc 0 PWL(0 {vdd} 3.8n {vdd} 3.84n 0)
Rclr clrsrc clrin 50
XBCL clrin vss vss vdd vdd clear sky130_fd_sc_hd__buf_1

* Window levels and Vc
Vtop vtop 0 1.15
Vbot vbot 0 0.55
Vvc  vc   0 {vcfix}

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------

XPFD ref fb clear vss up upb dn dnb vdd vss dll_pfd
XDUT refmon up dn vc vtop vbot clear miss vc_high vc_low vdd vss dll_lock_monitor

* Pump switch gates
XLUP up      vss vss vdd vdd nup   sky130_fd_sc_hd__inv_2
XLUB upb     vss vss vdd vdd nupb  sky130_fd_sc_hd__inv_2
XLDN dn      vss vss vdd vdd ndn   sky130_fd_sc_hd__inv_2
XLDB dnb     vss vss vdd vdd ndnb  sky130_fd_sc_hd__inv_2

* Logic flop inputs
XLMS miss    vss vss vdd vdd nmiss sky130_fd_sc_hd__inv_1
XLHI vc_high vss vss vdd vdd nhigh sky130_fd_sc_hd__inv_1
XLLO vc_low  vss vss vdd vdd nlow  sky130_fd_sc_hd__inv_1

.options method=trap

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

.control
set num_threads=1

* Phase offsets, eight cycles after clear
foreach off -100p -40p -15p 0 15p 40p 100p
  alterparam offset = $off
  reset
  tran 2p 12n 0 2p
  meas tran misspre find v(miss) at=4.9n
  meas tran missend find v(miss) at=11.9n
  meas tran uphi   when v(up)=0.9 rise=4
  meas tran uplo   when v(up)=0.9 fall=4
  meas tran dnhi   when v(dn)=0.9 rise=4
  meas tran dnlo   when v(dn)=0.9 fall=4
  let upw = (uplo - uphi)*1e12
  let dnw = (dnlo - dnhi)*1e12
  let missbit = missend gt 0.9
  echo "up_width_ps_$off = $&upw"
  echo "dn_width_ps_$off = $&dnw"
  echo "miss_after_clear_$off = $&misspre"
  echo "miss_$off = $&missbit"
end

* Raw comparator trips against a swept Vc
dc Vvc 0.40 1.30 0.5m
meas dc vhigh when v(xdut.highr)=0.9 rise=1
meas dc vlow  when v(xdut.lowr)=0.9  fall=1
let mhigh = (vhigh - 1.15)*1e3
let mlow  = (0.55 - vlow)*1e3
echo "vc_high_trip_v = $&vhigh"
echo "vc_high_above_vtop_mv = $&mhigh"
echo "vc_low_trip_v = $&vlow"
echo "vc_low_below_vbot_mv = $&mlow"

* Static supply current at mid window
op
let idd = -i(vdd)*1e6
echo "supply_current_ua = $&idd"
.endc

.end
