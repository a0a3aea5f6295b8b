tb_dll_fast_lock - fast-lock detector, fixed gaps and window sweep
* ============================================================================
* tb_dll_fast_lock.sp  -  fast-lock detector gaps and window
* ============================================================================

.include ../build/corner/tt_1v80_27c.spice
.include ../build/corner/stdcells.spice
.include ../spice/dll_fast_lock.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param per    = 1.25n
.param gapf   = 0.3
.param drift  = 0
.param iline  = 50u
.param tref0  = 2n
.param tstart = 5.3n
.param edge   = 40p

Vdd  vdd 0 {vdd}
Vss  vss 0 0

* Clocks through 50 ohm into kit buffers
* fb runs (1 + drift) times slower than ref, so with drift > 0 its lead on
* the next ref edge shrinks every cycle, as it does in the ramp.
Vref refsrc 0 PULSE(0 {vdd} {tref0} {edge} {edge} {per/2-edge} {per})
Vfb  fbsrc  0 PULSE(0 {vdd} {tref0+per-gapf*per} {edge} {edge} {per*(1+drift)/2-edge} {per*(1+drift)})
Rref refsrc refin 50
Rfb  fbsrc  fbin  50
XBRF refin vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_4
XBFB fbin  vss vss vdd vdd fb  sky130_fd_sc_hd__clkbuf_4

Vst  stsrc 0 PULSE(0 {vdd} {tstart} {edge} {edge} 1u 2u)
Rst  stsrc stin 50
XBST stin vss vss vdd vdd start sky130_fd_sc_hd__buf_1

* Line current sunk by the bias
Iitvc itvc 0 {iline}

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------

XDUT ref fb itvc start ramp busy near early vdd vss dll_fast_lock

* busy and ramp each drive one OR input in the core, near and early one flop
XLBY busy  vss vss vdd vdd nbusy  sky130_fd_sc_hd__inv_1
XLRP ramp  vss vss vdd vdd nramp  sky130_fd_sc_hd__inv_1
XLNR near  vss vss vdd vdd nnear  sky130_fd_sc_hd__inv_1
XLER early vss vss vdd vdd nearly sky130_fd_sc_hd__inv_1

.options method=trap

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

.control
set num_threads=1

* Fixed gaps at 800 MHz and 50 uA; gap in periods, time from the ref edge
let per = 1.25e-9
let tstart = 5.3e-9
foreach g 0.05 0.08 0.2 0.3 0.45 0.7
  alterparam gapf = $g
  alterparam drift = 0
  alterparam iline = 50u
  alterparam per = 1.25n
  reset
  tran 2p 14n 0 2p
  meas tran tref0m  when v(ref)=0.9 rise=1
  meas tran tfb0m   when v(fb)=0.9  rise=1
  meas tran nearend find v(near)  at=14n
  meas tran erlyend find v(early) at=14n
  meas tran busyend find v(busy)  at=14n
  meas tran rampmax max  v(ramp) from=5.3n to=14n
  let pingap = (tref0m + per - tfb0m)*1e12
  let nearbit = nearend gt 0.9
  let earlybit = erlyend gt 0.9
  let rampbit = rampmax gt 0.9
  echo "pin_gap_ps_$g = $&pingap"
  echo "near_$g = $&nearbit"
  echo "early_$g = $&earlybit"
  echo "ramp_asserted_$g = $&rampbit"
  if busyend < 0.9
    meas tran tbusy when v(busy)=0.9 fall=1
    let k = floor((tbusy - tref0m)/per)
    let after = (tbusy - tref0m - k*per)*1e12
    let edgeno = k - floor((tstart - tref0m)/per)
    echo "busy_fall_after_ref_ps_$g = $&after"
    echo "busy_fall_ref_edge_after_start_$g = $&edgeno"
  else
    echo "busy_fall_after_ref_ps_$g = never"
  end
  if $g = 0.3
    meas tran iidle avg i(vdd) from=2.1n to=4.6n
    meas tran iramp avg i(vdd) from=8.35n to=13.35n
    let pidle = -iidle*1.8e6
    let pramp = -iramp*1.8e6
    echo "supply_uw_start_low = $&pidle"
    echo "supply_uw_start_high = $&pramp"
  end
end

* Window: fb slides toward ref by 1.5 % of a period each cycle
* run 1: 25 uA at 400 MHz, run 2: 50 uA and run 3: 75 uA at 800 MHz
foreach run 1 2 3
  if $run = 1
    alterparam per = 2.5n
    alterparam iline = 25u
    let per = 2.5e-9
  end
  if $run = 2
    alterparam per = 1.25n
    alterparam iline = 50u
    let per = 1.25e-9
  end
  if $run = 3
    alterparam per = 1.25n
    alterparam iline = 75u
    let per = 1.25e-9
  end
  alterparam gapf = 0.5
  alterparam drift = 0.015
  reset
  tran 2p 40n 0 2p
  meas tran tref0m when v(ref)=0.9 rise=1
  meas tran tfb0m  when v(fb)=0.9 rise=1
  meas tran tnear  when v(near)=0.9 rise=1
  let pfb = per*1.015
  let k = floor((tnear - tref0m)/per)
  let tk = tref0m + k*per
  let n = floor((tk - tfb0m)/pfb)
  let gapk = tk - (tfb0m + n*pfb)
  let win = (gapk + 0.0075*per)*1e12
  let winf = win*1e-12/per
  echo "window_ps_run$run = $&win"
  echo "window_fraction_run$run = $&winf"
end
.endc

.end
