dll_bias testbench
* ============================================================================
* tb_dll_bias.sp  -  bias transfer, stage delay, settling and start-up
* ============================================================================

.include ../build/corner/tt_1v80_27c.spice
.include ../build/corner/stdcells.spice
.include ../spice/dll_delay_stage.spice
.include ../spice/dll_bias.spice

* ----------------------------------------------------------------------------
* Supply, control and band code
* ----------------------------------------------------------------------------

* The supply ramp is used by the start-up run only and is flattened after it
Vdd   vdd  0  dc {vdd} pwl(0 0 1u {vdd})
Vcdc  vcd  0  0.85
Vstep vc   vcd pulse(0 0.1 14n 20p 20p 1u 2u)
Vb0   band0 0 0
Vb1   band1 0 0

* ----------------------------------------------------------------------------
* Bias under test
* ----------------------------------------------------------------------------

Xbias vc band0 band1 vbn vbp vtop vbot ipump itvc vdd 0 dll_bias

* Stand-ins for the pump and detector diodes
Vipump vdd   ipd  0
Xpump  ipump ipump ipd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtvc   itvc  itvc  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Clock source and line
* ----------------------------------------------------------------------------

* 800 MHz with 40 ps edges through 50 ohm into a kit buffer
Vclk  clks 0  pulse(0 {vdd} 0.2n 40p 40p 585p 1.25n)
Rclk  clks clkr 50
Xbuf  clkr 0 0 vdd vdd s0 sky130_fd_sc_hd__clkbuf_4

* Ten stages give vbn and vbp the gate load of the whole line, and the
* first five are measured.
Xs1  s0 s1 vbn vbp vdd 0 dll_delay_stage
Xs2  s1 s2 vbn vbp vdd 0 dll_delay_stage
Xs3  s2 s3 vbn vbp vdd 0 dll_delay_stage
Xs4  s3 s4 vbn vbp vdd 0 dll_delay_stage
Xs5  s4 s5 vbn vbp vdd 0 dll_delay_stage
Xs6  s5 s6 vbn vbp vdd 0 dll_delay_stage
Xs7  s6 s7 vbn vbp vdd 0 dll_delay_stage
Xs8  s7 s8 vbn vbp vdd 0 dll_delay_stage
Xs9  s8 s9 vbn vbp vdd 0 dll_delay_stage
Xs10 s9 s10 vbn vbp vdd 0 dll_delay_stage

* Wire loads
Cws1  s1  0 3f
Cws2  s2  0 3f
Cws3  s3  0 3f
Cws4  s4  0 3f
Cws5  s5  0 3f
Cws6  s6  0 3f
Cws7  s7  0 3f
Cws8  s8  0 3f
Cws9  s9  0 3f
Cws10 s10 0 3f

.control
set num_threads=1
set noaskquit

* ----------------------------------------------------------------------------
* Window levels and supply current
* ----------------------------------------------------------------------------

op
let vsup = v(vdd)
set vsupply = "$&vsup"
let vtop_v = v(vtop)
let vbot_v = v(vbot)
echo "vtop = $&vtop_v"
echo "vbot = $&vbot_v"
set vtop_level = "$&vtop_v"
set vbot_level = "$&vbot_v"
let half_v = vsup / 2
set half = "$&half_v"
let idd_ua = -i(Vdd) * 1e6
let pbias_mw = idd_ua * vsup * 1e-3
echo "idd_b0_vc0p85_ua = $&idd_ua"
echo "power_b0_vc0p85_mw = $&pbias_mw"

* ----------------------------------------------------------------------------
* Transfer sweep, each band
* ----------------------------------------------------------------------------

foreach band 0 1 2 3
  if $band = 0
    alter Vb0 dc = 0
    alter Vb1 dc = 0
  end
  if $band = 1
    alter Vb0 dc = $vsupply
    alter Vb1 dc = 0
  end
  if $band = 2
    alter Vb0 dc = 0
    alter Vb1 dc = $vsupply
  end
  if $band = 3
    alter Vb0 dc = $vsupply
    alter Vb1 dc = $vsupply
  end
  dc Vcdc 0.45 1.25 0.05
  let iline = i(Vipump) * 1e6
  let k = 0
  while k < length(iline)
    let vcv = v(vc)[k]
    let il = iline[k]
    let vn = v(vbn)[k]
    let vp = v(vbp)[k]
    echo "  band $band vc $&vcv iline_ua $&il vbn $&vn vbp $&vp"
    let k = k + 1
  end
  let last = length(iline) - 1
  let i_low = iline[0]
  let i_high = iline[last]
  let i_vbot = iline[2]
  let i_vtop = iline[last - 2]
  let ratio = i_vtop / i_vbot
  echo "iline_b{$band}_vc0p45_ua = $&i_low"
  echo "iline_b{$band}_vbot_ua = $&i_vbot"
  echo "iline_b{$band}_vtop_ua = $&i_vtop"
  echo "iline_b{$band}_vc1p25_ua = $&i_high"
  echo "iline_span_b{$band} = $&ratio"
end

* ----------------------------------------------------------------------------
* Start-up from a 1 us supply ramp
* ----------------------------------------------------------------------------

* Clock held off so that the run stays short
alter Vb0 dc = 0
alter Vb1 dc = 0
alter @Vclk[pulse] = [ 0 $vsupply 10u 40p 40p 585p 1.25n ]
tran 2n 3u
let iend = i(Vipump)[length(i(Vipump)) - 1]
let i90 = 0.9 * iend
meas tran t90 when i(Vipump) = i90 cross=1
let iend_ua = iend * 1e6
let t90_us = t90 * 1e6
echo "startup_iline_ua = $&iend_ua"
echo "startup_t90_us = $&t90_us"
alter @Vdd[pwl] = [ 0 $vsupply 1 $vsupply ]
alter @Vclk[pulse] = [ 0 $vsupply 0.2n 40p 40p 585p 1.25n ]

* ----------------------------------------------------------------------------
* Stage delay at vtop and vbot, each band
* ----------------------------------------------------------------------------

* Bands 2 and 3 run at 400 MHz because their slow end cannot pass a 625 ps
* half period.

foreach band 0 1 2 3
  if $band = 0
    alter Vb0 dc = 0
    alter Vb1 dc = 0
  end
  if $band = 1
    alter Vb0 dc = $vsupply
    alter Vb1 dc = 0
  end
  if $band = 2
    alter Vb0 dc = 0
    alter Vb1 dc = $vsupply
  end
  if $band = 3
    alter Vb0 dc = $vsupply
    alter Vb1 dc = $vsupply
  end
  if $band < 2
    alter @Vclk[pulse] = [ 0 $vsupply 0.2n 40p 40p 585p 1.25n ]
  else
    alter @Vclk[pulse] = [ 0 $vsupply 0.2n 40p 40p 1.21n 2.5n ]
  end
  foreach level vtop vbot
    if $level = vtop
      alter Vcdc dc = $vtop_level
    else
      alter Vcdc dc = $vbot_level
    end
    tran 5p 18n
    meas tran ra when v(s1) = $half rise=1 td=6n
    meas tran rb when v(s2) = $half fall=1 td=ra
    meas tran rc when v(s3) = $half rise=1 td=rb
    meas tran rd when v(s4) = $half fall=1 td=rc
    meas tran re when v(s5) = $half rise=1 td=rd
    meas tran fa when v(s1) = $half fall=1 td=6n
    meas tran fb when v(s2) = $half rise=1 td=fa
    meas tran fc when v(s3) = $half fall=1 td=fb
    meas tran fd when v(s4) = $half rise=1 td=fc
    meas tran fe when v(s5) = $half fall=1 td=fd
    let stage_ps = (re - ra + fe - fa) / 8 * 1e12
    echo "stage_delay_b{$band}_{$level}_ps = $&stage_ps"
  end
end

* ----------------------------------------------------------------------------
* Settling after a 100 mV step on vc at 14 ns
* ----------------------------------------------------------------------------

alter @Vclk[pulse] = [ 0 $vsupply 0.2n 40p 40p 585p 1.25n ]
alter Vcdc dc = 0.85
foreach band 0 3
  if $band = 0
    alter Vb0 dc = 0
    alter Vb1 dc = 0
  else
    alter Vb0 dc = $vsupply
    alter Vb1 dc = $vsupply
  end
  tran 5p 30n
  meas tran vbn0 avg v(vbn) from=11.5n to=14n
  meas tran vbn1 avg v(vbn) from=27.5n to=30n
  meas tran vbp0 avg v(vbp) from=11.5n to=14n
  meas tran vbp1 avg v(vbp) from=27.5n to=30n
  let vbn90 = vbn0 + 0.9 * (vbn1 - vbn0)
  let vbp90 = vbp0 + 0.9 * (vbp1 - vbp0)
  meas tran tn90 when v(vbn) = vbn90 td=14n cross=1
  meas tran tp90 when v(vbp) = vbp90 td=14n cross=1
  let settle_n = (tn90 - 14e-9) * 1e9
  let settle_p = (tp90 - 14e-9) * 1e9
  let step_n = (vbn1 - vbn0) * 1e3
  let step_p = (vbp1 - vbp0) * 1e3
  echo "vbn_step_b{$band}_mv = $&step_n"
  echo "vbp_step_b{$band}_mv = $&step_p"
  echo "vbn_settle90_b{$band}_ns = $&settle_n"
  echo "vbp_settle90_b{$band}_ns = $&settle_p"
end

.endc
.end
