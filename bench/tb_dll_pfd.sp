* ============================================================================
* tb_dll_pfd.sp  -  PFD widths, skew, clear, ramp and release
* ============================================================================

.include ../build/corner/tt_1v80_27c.spice
.include ../build/corner/stdcells.spice
.include ../spice/dll_pfd.spice
.include ../spice/dll_charge_pump.spice

.param period = 1.25n
.param edge   = 40p
.param offset = 0
.param clrend  = 0.1n
.param rampon  = 100n
.param rampend = 101n

* ----------------------------------------------------------------------------
* Supplies and clocks
* ----------------------------------------------------------------------------

Vdd   vdd 0 {vdd}

* fb is launched offset after ref, so a positive offset means ref leads
Vref  refsrc 0 PULSE(0 {vdd} 1n          {edge} {edge} {period/2-edge} {period})
Vfb   fbsrc  0 PULSE(0 {vdd} {1n+offset} {edge} {edge} {period/2-edge} {period})
Rref  refsrc refin 50
Rfb   fbsrc  fbin  50
XBR   refin 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
XBF   fbin  0 0 vdd vdd fb  sky130_fd_sc_hd__clkbuf_4

* Controls from kit buffers
Vclr  clrsrc  0 PWL(0 {vdd} {clrend} {vdd} {clrend+edge} 0)
Vramp rampsrc 0 PWL(0 0 {rampon} 0 {rampon+edge} {vdd} {rampend} {vdd} {rampend+edge} 0)
XBC   clrsrc  0 0 vdd vdd clear sky130_fd_sc_hd__buf_2
XBM   rampsrc 0 0 vdd vdd ramp  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Device under test, loaded by the pump
* ----------------------------------------------------------------------------

XPFD  ref fb clear ramp up upb dn dnb vdd 0 dll_pfd
XCP   up upb dn dnb vc vtop ipump off off vdd 0 dll_charge_pump
XCF   vc 0 sky130_fd_pr__cap_mim_m3_1 w=33.5 l=33.5
Voff  off  0 0
Vtop  vtop 0 1.15
Ipump ipump 0 40u
.ic v(vc)=0.85

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Widths against phase offset
* ----------------------------------------------------------------------------

set tags = ( ref_lead0 ref_lead50 ref_lag50 ref_lead200 ref_lag200 )
set offs = ( 0 50 -50 200 -200 )
let k = 1
while k <= 5
  set n = "$&k"
  alterparam offset = $offs[$n]p
  reset
  tran 2p 7n
  let vh = 0.5*v(vdd)[0]
  meas tran upr  when v(up)=vh  rise=4
  meas tran upf  when v(up)=vh  fall=4
  meas tran dnr  when v(dn)=vh  rise=4
  meas tran dnf  when v(dn)=vh  fall=4
  meas tran upbf when v(upb)=vh fall=4
  meas tran upbr when v(upb)=vh rise=4
  meas tran dnbf when v(dnb)=vh fall=4
  meas tran dnbr when v(dnb)=vh rise=4
  let upw  = 1e12*(upf-upr)
  let dnw  = 1e12*(dnf-dnr)
  let skew = 1e12*abs(upr-upbf)
  if 1e12*abs(upf-upbr) > skew
    let skew = 1e12*abs(upf-upbr)
  end
  if 1e12*abs(dnr-dnbf) > skew
    let skew = 1e12*abs(dnr-dnbf)
  end
  if 1e12*abs(dnf-dnbr) > skew
    let skew = 1e12*abs(dnf-dnbr)
  end
  echo "up_width_ps_$tags[$n] = $&upw"
  echo "dn_width_ps_$tags[$n] = $&dnw"
  echo "out_skew_ps_$tags[$n] = $&skew"
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Clear, ramp and release
* ----------------------------------------------------------------------------

* ref edges at 1 ns plus n periods, fb 400 ps later. Each release comes
* 300 ps after a ref edge, so the first fb edge follows it by 100 ps.
alterparam offset = 400p
alterparam clrend = 3.78n
alterparam rampon = 6.3n
alterparam rampend = 10.03n
reset
tran 2p 14n
let vh = 0.5*v(vdd)[0]
meas tran clear_up_max  max v(up) from=1.2n  to=3.7n
meas tran clear_dn_max  max v(dn) from=1.2n  to=3.7n
meas tran ramp_up_max   max v(up) from=7.0n  to=10n
meas tran ramp_dn_min   min v(dn) from=7.0n  to=10n
meas tran fbclr   when v(fb)=vh rise=3
meas tran dnclr   when v(dn)=vh rise=1
meas tran dnclrf  when v(dn)=vh fall=1
meas tran fbrmp   when v(fb)=vh rise=8
meas tran dnrmpf  when v(dn)=vh fall=2
meas tran dnrmp   when v(dn)=vh rise=3
meas tran dnrmpf2 when v(dn)=vh fall=3
let clear_release_dn_delay_ps = 1e12*(dnclr-fbclr)
let clear_release_dn_width_ps = 1e12*(dnclrf-dnclr)
let ramp_release_dn_delay_ps  = 1e12*(dnrmp-fbrmp)
let ramp_release_dn_width_ps  = 1e12*(dnrmpf2-dnrmp)
echo "clear_up_max_v = $&clear_up_max"
echo "clear_dn_max_v = $&clear_dn_max"
echo "ramp_up_max_v = $&ramp_up_max"
echo "ramp_dn_min_v = $&ramp_dn_min"
echo "clear_release_dn_delay_ps = $&clear_release_dn_delay_ps"
echo "clear_release_dn_width_ps = $&clear_release_dn_width_ps"
echo "ramp_release_dn_delay_ps = $&ramp_release_dn_delay_ps"
echo "ramp_release_dn_width_ps = $&ramp_release_dn_width_ps"
.endc

.end
