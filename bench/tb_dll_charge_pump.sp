* ============================================================================
* tb_dll_charge_pump.sp  -  pump current, precharge and hold droop
* ============================================================================

.include ../build/corner/tt_1v80_27c.spice
.include ../build/corner/stdcells.spice
.include ../spice/dll_charge_pump.spice

.param iref = 40u
.param edge = 40p

Vdd   vdd  0 {vdd}
Vtop  vtop 0 1.15
Vlow  low  0 0
Vhigh high 0 {vdd}

* ----------------------------------------------------------------------------
* Static match, vc forced
* ----------------------------------------------------------------------------

* X1 holds up on and X2 holds dn on, both into the same forced vc
Vs    vs   0 1.71
Vvc   vcs  0 0.85
Evc2  vcs2 0 vcs 0 1
Ip1   ip1  0 {iref}
Ip2   ip2  0 {iref}
X1    vs   low  low  vs   vcs  vtop ip1 low low vs 0 dll_charge_pump
X2    low  vs   vs   low  vcs2 vtop ip2 low low vs 0 dll_charge_pump

* ----------------------------------------------------------------------------
* Transient on the filter capacitor
* ----------------------------------------------------------------------------

* Precharge from 0.5 V for 40 ns, then a 10 ns dn pulse and a 10 ns up pulse
Vpre  presrc 0 PWL(0 {vdd} 40n {vdd} {40n+edge} 0)
Vdn   dnsrc  0 PWL(0 0 45n 0 {45n+edge} {vdd} 55n {vdd} {55n+edge} 0)
Vdnb  dnbsrc 0 PWL(0 {vdd} 45n {vdd} {45n+edge} 0 55n 0 {55n+edge} {vdd})
Vup   upsrc  0 PWL(0 0 60n 0 {60n+edge} {vdd} 70n {vdd} {70n+edge} 0)
Vupb  upbsrc 0 PWL(0 {vdd} 60n {vdd} {60n+edge} 0 70n 0 {70n+edge} {vdd})
XBP   presrc 0 0 vdd vdd pre  sky130_fd_sc_hd__buf_2
XBD   dnsrc  0 0 vdd vdd dn   sky130_fd_sc_hd__buf_2
XBDB  dnbsrc 0 0 vdd vdd dnb  sky130_fd_sc_hd__buf_2
XBU   upsrc  0 0 vdd vdd up   sky130_fd_sc_hd__buf_2
XBUB  upbsrc 0 0 vdd vdd upb  sky130_fd_sc_hd__buf_2
Ip3   ip3  0 {iref}
X3    up upb dn dnb vc3 vtop ip3 pre low vdd 0 dll_charge_pump
XC3   vc3 0 sky130_fd_pr__cap_mim_m3_1 w=33.5 l=33.5

* Hold at both ends of the window, with up and dn both asserted to show
* that hold alone keeps the switches open
Ip4   ip4  0 {iref}
Ip5   ip5  0 {iref}
X4    high low high low vc4 vtop ip4 low high vdd 0 dll_charge_pump
X5    high low high low vc5 vtop ip5 low high vdd 0 dll_charge_pump
XC4   vc4 0 sky130_fd_pr__cap_mim_m3_1 w=33.5 l=33.5
XC5   vc5 0 sky130_fd_pr__cap_mim_m3_1 w=33.5 l=33.5

.ic v(vc3)=0.5 v(vc4)=0.6 v(vc5)=1.1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Icp against vc at 1.71 V
* ----------------------------------------------------------------------------

dc vvc 0.55 1.15 0.05
let iup  = i(vvc)
let idn  = -i(evc2)
let iref = 40e-6
let mis  = 100*abs(iup-idn)/(0.5*(iup+idn))
let upmin = 1e6*vecmin(iup)
let upmax = 1e6*vecmax(iup)
let dnmin = 1e6*vecmin(idn)
let dnmax = 1e6*vecmax(idn)
let mismax = vecmax(mis)
let ratio_lo = vecmin(iup)/(2*iref)
if vecmin(idn)/(2*iref) < ratio_lo
  let ratio_lo = vecmin(idn)/(2*iref)
end
let ratio_hi = vecmax(iup)/(2*iref)
if vecmax(idn)/(2*iref) > ratio_hi
  let ratio_hi = vecmax(idn)/(2*iref)
end
echo "icp_up_min_ua = $&upmin"
echo "icp_up_max_ua = $&upmax"
echo "icp_dn_min_ua = $&dnmin"
echo "icp_dn_max_ua = $&dnmax"
echo "icp_ratio_min = $&ratio_lo"
echo "icp_ratio_max = $&ratio_hi"
echo "icp_mismatch_max_pct = $&mismax"

* ----------------------------------------------------------------------------
* Precharge, pulse slopes and hold
* ----------------------------------------------------------------------------

tran 20p 11u 0 2n
let vt = 1.15
meas tran vpre   find v(vc3) at=39n
meas tran tpre   when v(vc3)=1.14 rise=1
meas tran va     find v(vc3) at=47n
meas tran vb     find v(vc3) at=53n
meas tran vc_    find v(vc3) at=62n
meas tran vd     find v(vc3) at=68n
meas tran v4a    find v(vc4) at=1u
meas tran v4b    find v(vc4) at=11u
meas tran v5a    find v(vc5) at=1u
meas tran v5b    find v(vc5) at=11u
let cf = 2.25e-12
let precharge_time_ns = 1e9*tpre
let precharge_error_mv = 1e3*(vpre-vt)
let icp_dn_slope_ua = 1e6*cf*(va-vb)/6e-9
let icp_up_slope_ua = 1e6*cf*(vd-vc_)/6e-9
let hold_droop_mv_at_0v6 = 1e3*(v4b-v4a)
let hold_droop_mv_at_1v1 = 1e3*(v5b-v5a)
let hold_leak_na_at_0v6 = 1e9*cf*(v4a-v4b)/10e-6
let hold_leak_na_at_1v1 = 1e9*cf*(v5a-v5b)/10e-6
echo "precharge_time_ns = $&precharge_time_ns"
echo "precharge_error_mv = $&precharge_error_mv"
echo "icp_dn_slope_ua = $&icp_dn_slope_ua"
echo "icp_up_slope_ua = $&icp_up_slope_ua"
echo "hold_droop_mv_at_0v6 = $&hold_droop_mv_at_0v6"
echo "hold_droop_mv_at_1v1 = $&hold_droop_mv_at_1v1"
echo "hold_leak_na_at_0v6 = $&hold_leak_na_at_0v6"
echo "hold_leak_na_at_1v1 = $&hold_leak_na_at_1v1"
.endc

.end
