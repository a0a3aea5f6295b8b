* ============================================================================
* tb_dll_charge_pump.sp  -  pump currents, ramp, precharge, power and hold
* ============================================================================

.include ../build/corner/tt_1v80_27c.spice
.include ../build/corner/stdcells.spice
.include ../spice/dll_bias.spice
.include ../spice/dll_charge_pump.spice

.param edge = 40p
.param tclk = 1.25n
.param tpulse = 290p

Vdd   vdd  0 {vdd}
Vlow  low  0 0
Vhigh high 0 {vdd}

* ----------------------------------------------------------------------------
* Static match at 1.71 V, vc forced
* ----------------------------------------------------------------------------

* Each pump takes ipump from its own bias, whose input sees the same vc, as
* in dll_core. One pump holds up on and the other dn on. The sweep runs in
* band 0, the largest line current, and in band 3, the smallest.
Vs    vs   0 1.71
Vvc   vcs  0 0.85
Vb0   b0   0 0
Vb1   b1   0 0
XBS1  vcs b0 b1 vbns1 vbps1 vtp1 vbt1 ips1 its1 vs 0 dll_bias
XBS2  vcs b0 b1 vbns2 vbps2 vtp2 vbt2 ips2 its2 vs 0 dll_bias
Vis1  ips1p ips1 0
Vis2  ips2p ips2 0
XDS1  its1 its1 vs vs sky130_fd_pr__pfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDS2  its2 its2 vs vs sky130_fd_pr__pfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vups  vcs vus 0
Vdns  vcs vds 0
XPS1  vs  low low vs  vus vtp1 ips1p low low low vs 0 dll_charge_pump
XPS2  low vs  vs  low vds vtp2 ips2p low low low vs 0 dll_charge_pump

* ----------------------------------------------------------------------------
* Transient on the filter capacitor
* ----------------------------------------------------------------------------

* Precharge from 0.5 V until 40 ns, ramp with dn held from 45 to 51 ns, a
* 4 ns up pulse at 55 ns and a 4 ns dn pulse at 63 ns, then up and dn pulses
* of 290 ps together every 1.25 ns for 80 cycles from 75 ns, as a PFD in
* lock gives them. The ramp end at 51 ns starts the settle timer, which
* runs out within the first 40 cycles of the train.
* The bias input sits at 0.85 V in band 1, about the line current at lock.
Vpre  presrc 0 PWL(0 {vdd} 40n {vdd} {40n+edge} 0)
Vrmp  rmpsrc 0 PWL(0 0 45n 0 {45n+edge} {vdd} 51n {vdd} {51n+edge} 0)
XBP   presrc 0 0 vdd vdd pre  sky130_fd_sc_hd__buf_2
XBR   rmpsrc 0 0 vdd vdd rmp  sky130_fd_sc_hd__buf_2

* Each PFD output is the sum of a PWL for the long pulses and a PULSE for
* the lock train, and each complement the supply less both, so that every
* pair reaches the pump through equal kit buffers.
Vdn1  dnm    0    PWL(0 0 45n 0 {45n+edge} {vdd} 51n {vdd} {51n+edge} 0
+                     63n 0 {63n+edge} {vdd} 67n {vdd} {67n+edge} 0)
Vdn2  dnsrc  dnm  PULSE(0 {vdd} 75n {edge} {edge} {tpulse-edge} {tclk} 80)
Vdnb0 dnbm1  0    {vdd}
Vdnb1 dnbm2  dnbm1 PWL(0 0 45n 0 {45n+edge} {-vdd} 51n {-vdd} {51n+edge} 0
+                     63n 0 {63n+edge} {-vdd} 67n {-vdd} {67n+edge} 0)
Vdnb2 dnbsrc dnbm2 PULSE(0 {-vdd} 75n {edge} {edge} {tpulse-edge} {tclk} 80)
Vup1  upm    0    PWL(0 0 55n 0 {55n+edge} {vdd} 59n {vdd} {59n+edge} 0)
Vup2  upsrc  upm  PULSE(0 {vdd} 75n {edge} {edge} {tpulse-edge} {tclk} 80)
Vupb0 upbm1  0    {vdd}
Vupb1 upbm2  upbm1 PWL(0 0 55n 0 {55n+edge} {-vdd} 59n {-vdd} {59n+edge} 0)
Vupb2 upbsrc upbm2 PULSE(0 {-vdd} 75n {edge} {edge} {tpulse-edge} {tclk} 80)
XBD   dnsrc  0 0 vdd vdd dn   sky130_fd_sc_hd__buf_2
XBDB  dnbsrc 0 0 vdd vdd dnb  sky130_fd_sc_hd__buf_2
XBU   upsrc  0 0 vdd vdd up   sky130_fd_sc_hd__buf_2
XBUB  upbsrc 0 0 vdd vdd upb  sky130_fd_sc_hd__buf_2

Vbv   bvc 0 0.85
XB3   bvc vdd low vbn3 vbp3 vt3 vb3 ip3 it3 vdd 0 dll_bias
XD3   it3 it3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vdp   vddp 0 {vdd}
Vi3   ip3p ip3 0
X3    up upb dn dnb vc3 vt3 ip3p pre low rmp vddp 0 dll_charge_pump
XC3   vc3 0 sky130_fd_pr__cap_mim_m3_1 w=34 l=34

* Filter capacitance of the corner, from the current of a ramped copy
Vcr   cr 0 PWL(0 0 100n 0.1)
XCr   cr 0 sky130_fd_pr__cap_mim_m3_1 w=34 l=34

* ----------------------------------------------------------------------------
* Hold at both ends of the window
* ----------------------------------------------------------------------------

* up and dn both asserted, to show that hold alone keeps the switches open
XB4   bvc low vdd vbn4 vbp4 vt4 vb4 ip4 it4 vdd 0 dll_bias
XB5   bvc low vdd vbn5 vbp5 vt5 vb5 ip5 it5 vdd 0 dll_bias
XD4   it4 it4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD5   it5 it5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
X4    high low high low vc4 vt4 ip4 low high low vdd 0 dll_charge_pump
X5    high low high low vc5 vt5 ip5 low high low vdd 0 dll_charge_pump
XC4   vc4 0 sky130_fd_pr__cap_mim_m3_1 w=34 l=34
XC5   vc5 0 sky130_fd_pr__cap_mim_m3_1 w=34 l=34

.ic v(vc3)=0.5 v(vc4)=0.6 v(vc5)=1.1

.control
set num_threads=1

* Operating points go straight to source stepping, because the default
* Newton start takes the bias's poly resistor model out of range.
option noopiter
option gminsteps=-1

* ----------------------------------------------------------------------------
* Icp against vc over the window and 0.1 V beyond, at 1.71 V
* ----------------------------------------------------------------------------

dc vvc 0.45 1.25 0.05
let iup_band0 = -i(vups)
let idn_band0 = i(vdns)
let ipump_band0 = i(vis1)
let mis_band0 = 100*(iup_band0-idn_band0)/(0.5*(iup_band0+idn_band0))
let ratio_band0 = iup_band0/ipump_band0
let ipump_band0_min_ua = 1e6*vecmin(ipump_band0)
let ipump_band0_max_ua = 1e6*vecmax(ipump_band0)
let up_band0_min_ua = 1e6*vecmin(iup_band0)
let up_band0_max_ua = 1e6*vecmax(iup_band0)
let dn_band0_min_ua = 1e6*vecmin(idn_band0)
let dn_band0_max_ua = 1e6*vecmax(idn_band0)
let ratio_band0_min = vecmin(ratio_band0)
let ratio_band0_max = vecmax(ratio_band0)
let mismatch_band0 = vecmax(abs(mis_band0))
print vcs iup_band0 idn_band0 mis_band0 > icp_band0.txt
echo "ipump_band0_min_ua = $&ipump_band0_min_ua"
echo "ipump_band0_max_ua = $&ipump_band0_max_ua"
echo "icp_up_band0_min_ua = $&up_band0_min_ua"
echo "icp_up_band0_max_ua = $&up_band0_max_ua"
echo "icp_dn_band0_min_ua = $&dn_band0_min_ua"
echo "icp_dn_band0_max_ua = $&dn_band0_max_ua"
echo "icp_mismatch_band0_pct = $&mismatch_band0"
set ratio_band0_min_text = "$&ratio_band0_min"
set ratio_band0_max_text = "$&ratio_band0_max"

alter vb0 dc = 1.71
alter vb1 dc = 1.71
dc vvc 0.45 1.25 0.05
let iup_band3 = -i(vups)
let idn_band3 = i(vdns)
let ipump_band3 = i(vis1)
let mis_band3 = 100*(iup_band3-idn_band3)/(0.5*(iup_band3+idn_band3))
let ratio_band3 = iup_band3/ipump_band3
let ipump_band3_min_ua = 1e6*vecmin(ipump_band3)
let ipump_band3_max_ua = 1e6*vecmax(ipump_band3)
let up_band3_min_ua = 1e6*vecmin(iup_band3)
let up_band3_max_ua = 1e6*vecmax(iup_band3)
let dn_band3_min_ua = 1e6*vecmin(idn_band3)
let dn_band3_max_ua = 1e6*vecmax(idn_band3)
let ratio_min = $ratio_band0_min_text
let ratio_max = $ratio_band0_max_text
if vecmin(ratio_band3) < ratio_min
  let ratio_min = vecmin(ratio_band3)
end
if vecmax(ratio_band3) > ratio_max
  let ratio_max = vecmax(ratio_band3)
end
let mismatch_band3 = vecmax(abs(mis_band3))
print vcs iup_band3 idn_band3 mis_band3 > icp_band3.txt

echo "ipump_band3_min_ua = $&ipump_band3_min_ua"
echo "ipump_band3_max_ua = $&ipump_band3_max_ua"
echo "icp_up_band3_min_ua = $&up_band3_min_ua"
echo "icp_up_band3_max_ua = $&up_band3_max_ua"
echo "icp_dn_band3_min_ua = $&dn_band3_min_ua"
echo "icp_dn_band3_max_ua = $&dn_band3_max_ua"
echo "icp_ratio_min = $&ratio_min"
echo "icp_ratio_max = $&ratio_max"
echo "icp_mismatch_band3_pct = $&mismatch_band3"

* ----------------------------------------------------------------------------
* Precharge, pulse slopes, ramp and power in lock
* ----------------------------------------------------------------------------

tran 10p 176n 0 10p
meas tran vpre   find v(vc3) at=39n
meas tran vtop3  find v(vt3) at=39n
meas tran tpre   when v(vc3)=1.1 rise=1
meas tran vr1    find v(vc3) at=45.5n
meas tran vr2    find v(vc3) at=50.5n
meas tran va     find v(vc3) at=55.5n
meas tran vb     find v(vc3) at=58.5n
meas tran vc_    find v(vc3) at=63.5n
meas tran vd     find v(vc3) at=66.5n
meas tran icr    avg i(vcr) from=20n to=90n
meas tran ilock  avg i(vi3) from=75n to=95n
let dummy_dev = abs(v(x3.dummy)-v(vc3))
meas tran dumdev max dummy_dev from=45.5n to=51n
meas tran rampend find dummy_dev at=50.5n
meas tran lockdev max dummy_dev from=85n to=95n
meas tran ppump  avg i(vdp) from=75n to=95n
meas tran vl1    find v(vc3) at=75n
meas tran vl2    find v(vc3) at=95n
meas tran settledev max dummy_dev from=155n to=175n
meas tran psettle avg i(vdp) from=155n to=175n
meas tran vs1    find v(vc3) at=155n
meas tran vs2    find v(vc3) at=175n
meas tran dumoff max dummy_dev from=80n to=155n
meas tran tdone when v(x3.done)=0.9 rise=1 td=52n
let cf = -icr/1e6
set cf_text = "$&cf"
let c_filter_pf = 1e12*cf
let precharge_time_ns = 1e9*tpre
let precharge_error_mv = 1e3*(vpre-vtop3)
let icp_up_slope_ua = 1e6*cf*(vb-va)/3e-9
let icp_dn_slope_ua = 1e6*cf*(vc_-vd)/3e-9
let ramp_slope_ua = 1e6*cf*(vr1-vr2)/5e-9
let ramp_dummy_error_mv = 1e3*dumdev
let ramp_end_dummy_error_mv = 1e3*rampend
let lock_dummy_error_mv = 1e3*lockdev
let lock_ipump_ua = 1e6*ilock
let lock_power_uw = -1e6*ppump*v(vdd)[0]
let lock_drift_mv = 1e3*(vl2-vl1)
let settled_dummy_error_mv = 1e3*settledev
let settled_power_uw = -1e6*psettle*v(vdd)[0]
let settled_drift_mv = 1e3*(vs2-vs1)
let settle_off_dummy_error_mv = 1e3*dumoff
let settle_time_ns = 1e9*(tdone-51n)
echo "c_filter_pf = $&c_filter_pf"
echo "precharge_time_ns = $&precharge_time_ns"
echo "precharge_error_mv = $&precharge_error_mv"
echo "icp_dn_slope_ua = $&icp_dn_slope_ua"
echo "icp_up_slope_ua = $&icp_up_slope_ua"
echo "ramp_slope_ua = $&ramp_slope_ua"
echo "ramp_dummy_error_mv = $&ramp_dummy_error_mv"
echo "ramp_end_dummy_error_mv = $&ramp_end_dummy_error_mv"
echo "lock_dummy_error_mv = $&lock_dummy_error_mv"
echo "lock_ipump_ua = $&lock_ipump_ua"
echo "lock_power_uw = $&lock_power_uw"
echo "lock_drift_mv = $&lock_drift_mv"
echo "settled_dummy_error_mv = $&settled_dummy_error_mv"
echo "settled_power_uw = $&settled_power_uw"
echo "settled_drift_mv = $&settled_drift_mv"
echo "settle_off_dummy_error_mv = $&settle_off_dummy_error_mv"
echo "settle_time_ns = $&settle_time_ns"

* ----------------------------------------------------------------------------
* Hold droop over 10 us
* ----------------------------------------------------------------------------

* Leakage is the net current into vc, positive when it raises vc.
tran 1n 11u 0 20n
meas tran v4a    find v(vc4) at=1u
meas tran v4b    find v(vc4) at=11u
meas tran v5a    find v(vc5) at=1u
meas tran v5b    find v(vc5) at=11u
let cf = $cf_text
let hold_droop_mv_at_0v6 = 1e3*(v4b-v4a)
let hold_droop_mv_at_1v1 = 1e3*(v5b-v5a)
let hold_leak_na_at_0v6 = 1e9*cf*(v4b-v4a)/10e-6
let hold_leak_na_at_1v1 = 1e9*cf*(v5b-v5a)/10e-6
echo "hold_droop_mv_at_0v6 = $&hold_droop_mv_at_0v6"
echo "hold_droop_mv_at_1v1 = $&hold_droop_mv_at_1v1"
echo "hold_leak_na_at_0v6 = $&hold_leak_na_at_0v6"
echo "hold_leak_na_at_1v1 = $&hold_leak_na_at_1v1"
.endc

.end
