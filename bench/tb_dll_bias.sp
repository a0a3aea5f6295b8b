dll_bias testbench
* ============================================================================
* tb_dll_bias.sp  -  bias transfer, settling, start-up and power
* ============================================================================

.include ../build/corner/tt_1v80_27c.spice
.include ../build/corner/stdcells.spice
.include ../build/extracted/dll_delay_line.spice
.include ../spice/dll_bias.spice

* ----------------------------------------------------------------------------
* Supply, control and band code
* ----------------------------------------------------------------------------

* The supply ramp is used by the start-up run only and is flattened after it
Vdd   vdd  0  dc {vdd} pwl(0 0 1u {vdd})
Vcdc  vcd  0  0.85
Vstep vc   vcd pulse(0 0.02 6n 10p 10p 1u 2u)
Vb0   band0 0 0
Vb1   band1 0 0

* ----------------------------------------------------------------------------
* Bias under test, loaded by the whole line
* ----------------------------------------------------------------------------

Xbias vc band0 band1 vbn vbp vtop vbot ipump itvc vdd 0 dll_bias

* The line is held with its input low and the gate open, so every starving
* device sits in triode and its gate load is at its largest.
Vin   lin  0  0
Ven   len  0  {vdd}
Xline lin len s0 s2 s4 s6 s8 vbn vbp vdd 0 dll_delay_line

* Input diodes of the pump and the detector
Xpump ipump ipump vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtvc  itvc  itvc  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Stage halves at mid supply that read the line's pfet and nfet currents
Vmp   vdd  pp   0
Xmp   mp   vbp  pp  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vhp   mp   0    {vdd/2}
Vmn   nn   0    0
Xmn   mn   vbn  nn  0   sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58
Vhn   mn   0    {vdd/2}

.control
set num_threads=1
set noaskquit

* ----------------------------------------------------------------------------
* Window levels
* ----------------------------------------------------------------------------

op
let vsup = v(vdd)
set vsupply = "$&vsup"
let vtop_v = v(vtop)
let vbot_v = v(vbot)
echo "vtop = $&vtop_v"
echo "vbot = $&vbot_v"

* ----------------------------------------------------------------------------
* Transfer sweep and bias power, each band
* ----------------------------------------------------------------------------

* Power of the bias alone: the supply current less the two stage halves
* and the pump and detector diodes, which the bias does not draw.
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
  let ip = i(Vmp) * 1e6
  let in = i(Vmn) * 1e6
  let pbias = (-i(Vdd) - i(Vmp) - 2 * i(Vmn)) * $vsupply * 1e3
  let k = 0
  while k < length(ip)
    let vcv = v(vc)[k]
    let ipk = ip[k]
    let ink = in[k]
    let pk = pbias[k]
    echo "  band $band vc $&vcv iline_p_ua $&ipk iline_n_ua $&ink bias_mw $&pk"
    let k = k + 1
  end
end

* ----------------------------------------------------------------------------
* Start-up from a 1 us supply ramp
* ----------------------------------------------------------------------------

alter Vb0 dc = 0
alter Vb1 dc = 0
alter Vcdc dc = 0.85
tran 2n 3u
let iend = i(Vmn)[length(i(Vmn)) - 1]
let i90 = 0.9 * iend
meas tran t90 when i(Vmn) = i90 cross=1
let iend_ua = iend * 1e6
let t90_us = t90 * 1e6
echo "startup_iline_ua = $&iend_ua"
echo "startup_t90_us = $&t90_us"
alter @Vdd[pwl] = [ 0 $vsupply 1 $vsupply ]


* ----------------------------------------------------------------------------
* Settling after a 20 mV step on vc at 6 ns
* ----------------------------------------------------------------------------

* The 800 MHz lock points lie in bands 1 and 2 and the 400 MHz ones in band
* 3, between 0.65 and 0.97 V over the corners, so the steps are taken inside
* that span and just above it, in every band. A node has settled when it
* stays within 5 % of its step from its final value, taken as the mean of
* the last nanosecond.
set worst800 = 0
set worst400 = 0
foreach pband 0 1 2 3
  if $pband = 0
    alter Vb0 dc = 0
    alter Vb1 dc = 0
  end
  if $pband = 1
    alter Vb0 dc = $vsupply
    alter Vb1 dc = 0
  end
  if $pband = 2
    alter Vb0 dc = 0
    alter Vb1 dc = $vsupply
  end
  if $pband = 3
    alter Vb0 dc = $vsupply
    alter Vb1 dc = $vsupply
  end
  foreach level 0 1
    if $level = 0
      alter Vcdc dc = 0.75
      set pvc = low
    else
      alter Vcdc dc = 1.0
      set pvc = high
    end
    tran 2p 16n
    foreach node vbp vbn
      meas tran v0 avg v($node) from=5.5n to=6n
      meas tran v1 avg v($node) from=15n to=16n
      let margin = 0.05 * abs(v1 - v0)
      let hi = v1 + margin
      let lo = v1 - margin
      let thi = 6e-9
      let tlo = 6e-9
      meas tran thi when v($node) = $&hi cross=LAST
      meas tran tlo when v($node) = $&lo cross=LAST
      let settle = (thi - 6e-9) * 1e9
      if tlo > thi
        let settle = (tlo - 6e-9) * 1e9
      end
      let stepmv = (v1 - v0) * 1e3
      echo "{$node}_step_b{$pband}_vc{$pvc}_mv = $&stepmv"
      echo "{$node}_settle5_b{$pband}_vc{$pvc}_ns = $&settle"
      if $pband < 3
        if settle > $worst800
          set worst800 = "$&settle"
        end
      end
      if $pband > 1
        if settle > $worst400
          set worst400 = "$&settle"
        end
      end
    end
  end
end
echo "settle5_worst_800mhz_bands_ns = $worst800"
echo "settle5_worst_400mhz_bands_ns = $worst400"

.endc
.end
