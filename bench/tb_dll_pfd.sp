tb_dll_pfd - PFD widths against phase offset, reset overlap, clear and ramp release
* ============================================================================
* tb_dll_pfd.sp  -  PFD widths, overlap, linearity, clear and ramp release
* ============================================================================

.include ../build/corner/tt_1v80_27c.spice
.include ../build/corner/stdcells.spice
.include ../spice/dll_pfd.spice
.include ../spice/dll_charge_pump.spice

* ----------------------------------------------------------------------------
* Supplies and clocks
* ----------------------------------------------------------------------------

Vdd   vdd 0 {vdd}

* ref edges at 1 ns plus n periods, fb moved by an offset (positive means ref
* leads), both through 50 ohm into kit clock buffers
Vref  refsrc 0 PULSE(0 {vdd} 1n 40p 40p 0.585n 1.25n)
Vfb   fbsrc  0 PULSE(0 {vdd} 1n 40p 40p 0.585n 1.25n)
Rref  refsrc refin 50
Rfb   fbsrc  fbin  50
XBR   refin 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
XBF   fbin  0 0 vdd vdd fb  sky130_fd_sc_hd__clkbuf_4

* Controls from kit buffers, clear released at once unless set otherwise
Vclr  clrsrc  0 PWL(0 {vdd} 0.1n {vdd} 0.14n 0)
Vramp rampsrc 0 PWL(0 0 1u 0)
XBC   clrsrc  0 0 vdd vdd clear sky130_fd_sc_hd__buf_2
XBM   rampsrc 0 0 vdd vdd ramp  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Device under test, loaded by the pump
* ----------------------------------------------------------------------------

XPFD  ref fb clear ramp up upb dn dnb vdd 0 dll_pfd
XCP   up upb dn dnb vc vtop ipump off off off vdd 0 dll_charge_pump
XCF   vc 0 sky130_fd_pr__cap_mim_m3_1 w=33.5 l=33.5
Voff  off  0 0
Vtop  vtop 0 1.15
Ipump ipump 0 40u
.ic v(vc)=0.85

.options method=trap

.control
set num_threads=1

* Figures that every run reads are kept in the const plot, because each
* analysis makes a new current plot. A measure that fails keeps the -1 set
* before it, and the run stops with no figure.
op
let supply = v(vdd)
set vdds = "$&supply"
setplot const
let supply = $vdds
let vh = 0.5*supply

* ----------------------------------------------------------------------------
* Widths against phase offset
* ----------------------------------------------------------------------------

* Widths of the fourth pulses. The overlap is the width of both at zero
* offset, the net width (up less dn) must follow the offset through zero,
* and every pulse must reach the full swing.
set tags = ( n80 n40 n20 n10 n5 z p5 p10 p20 p40 p80 )
set offs = ( -80 -40 -20 -10 -5 0 5 10 20 40 80 )
let net = vector(11)
let peakmin = 2*supply
let t_rst = -1
let k = 1
while k <= 11
  set n = "$&k"
  let tfb = 1e-9 + $offs[$n]*1e-12
  alter @vfb[pulse] = [ 0 $&supply $&tfb 40p 40p 0.585n 1.25n ]
  tran 2p 7n 0 2p
  let upr = -1
  let upf = -1
  let dnr = -1
  let dnf = -1
  let upbf = -1
  let dnbf = -1
  meas tran upr  when v(up)=vh  rise=4
  meas tran upf  when v(up)=vh  fall=4
  meas tran dnr  when v(dn)=vh  rise=4
  meas tran dnf  when v(dn)=vh  fall=4
  meas tran upbf when v(upb)=vh fall=4
  meas tran dnbf when v(dnb)=vh fall=4
  meas tran uppk max v(up) from=4.6n to=5.9n
  meas tran dnpk max v(dn) from=4.6n to=5.9n
  if (upr < 0) | (upf < 0) | (dnr < 0) | (dnf < 0) | (upbf < 0) | (dnbf < 0)
    echo "pulse edges at offset $offs[$n] ps failed"
    quit 1
  end
  let upw  = 1e12*(upf-upr)
  let dnw  = 1e12*(dnf-dnr)
  let skew = 1e12*abs(upr-upbf)
  if 1e12*abs(dnr-dnbf) > skew
    let skew = 1e12*abs(dnr-dnbf)
  end
  let peak = min(uppk, dnpk)
  echo "up_width_ps_$tags[$n] = $&upw"
  echo "dn_width_ps_$tags[$n] = $&dnw"
  echo "out_skew_ps_$tags[$n] = $&skew"
  set upws = "$&upw"
  set dnws = "$&dnw"
  set peaks = "$&peak"
  setplot const
  let net[k-1] = $upws - $dnws
  let netk = net[k-1]
  echo "net_width_ps_$tags[$n] = $&netk"
  if $peaks < peakmin
    let peakmin = $peaks
  end
  if $offs[$n] = 0
    let t_rst = ($upws + $dnws)/2
  end
  let k = k + 1
  destroy all
end
let gain_small = (net[6] - net[4])/10
let gain_wide  = (net[8] - net[2])/40
echo "overlap_ps = $&t_rst"
echo "net_gain_5ps = $&gain_small"
echo "net_gain_20ps = $&gain_wide"
echo "min_pulse_peak_v = $&peakmin"

* ----------------------------------------------------------------------------
* Clear, ramp and release
* ----------------------------------------------------------------------------

* Steady fb to dn delay with fb leading by 200 ps, for comparison
alter @vfb[pulse] = [ 0 $&supply 0.8n 40p 40p 0.585n 1.25n ]
tran 2p 7n 0 2p
let fbs = -1
let dns = -1
meas tran fbs when v(fb)=vh rise=4
meas tran dns when v(dn)=vh rise=4
if (fbs < 0) | (dns < 0)
  echo "fb to dn delay failed"
  quit 1
end
let fb_to_dn_ps = 1e12*(dns-fbs)
echo "fb_to_dn_ps = $&fb_to_dn_ps"
setplot const
destroy all

* Each release comes 280 ps after a ref edge at the source, and the first fb
* edge follows it by gap ps: clear falls after the third ref edge, ramp rises
* after the fifth and falls after the eighth.
alter @vclr[pwl] = [ 0 $&supply 3.78n $&supply 3.82n 0 ]
alter @vramp[pwl] = [ 0 0 6.28n 0 6.32n $&supply 10.03n $&supply 10.07n 0 ]
foreach gap 100 200
  let tfb = 1e-9 + 0.28e-9 + $gap*1e-12
  alter @vfb[pulse] = [ 0 $&supply $&tfb 40p 40p 0.585n 1.25n ]
  tran 2p 14n 0 2p
  let fbc = -1
  let dnc = -1
  let fbr = -1
  let dnr = -1
  meas tran cup max v(up) from=1.2n to=3.7n
  meas tran cdn max v(dn) from=1.2n to=3.7n
  meas tran rup max v(up) from=7.0n to=10n
  meas tran rdn min v(dn) from=7.0n to=10n
  meas tran fbc when v(fb)=vh rise=1 td=3.8n
  meas tran dnc when v(dn)=vh rise=1 td=3.8n
  meas tran fbr when v(fb)=vh rise=1 td=10.05n
  meas tran dnr when v(dn)=vh rise=1 td=10.05n
  if (fbc < 0) | (dnc < 0) | (fbr < 0) | (dnr < 0)
    echo "release edges at a gap of $gap ps failed"
    quit 1
  end
  let clear_release = 1e12*(dnc - fbc)
  let ramp_release  = 1e12*(dnr - fbr)
  echo "clear_up_max_v_$gap = $&cup"
  echo "clear_dn_max_v_$gap = $&cdn"
  echo "ramp_up_max_v_$gap = $&rup"
  echo "ramp_dn_min_v_$gap = $&rdn"
  echo "clear_release_fb_to_dn_ps_$gap = $&clear_release"
  echo "ramp_release_fb_to_dn_ps_$gap = $&ramp_release"
  setplot const
  destroy all
end
.endc

.end
