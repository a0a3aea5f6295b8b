=================================
Attempts at the analog power
=================================

The plan holds the analog part to 3.5 mW at tt_1v80_27c in lock at 800 MHz. The loop bench
feeds each block group from its own supply and prints its power over the 64 cycles before the
period step. Before the work below the analog part drew 4.31 mW (run 7 of Attempts at
lock_every_corner), of which the pump drew 0.69 mW, the PFD and its clear gate 0.53 mW, and
the fast-lock detector and lock monitor 0.61 mW. This file covers those three groups. Every
figure is from the schematic.

1. Design
=========

Three changes were kept. Each removes power that was drawn in every cycle of tracking although
nothing in tracking needs it.

The fast-lock detector reads its flags only in the band test and the ramp, but its sample
chain, clear pulse and flops ran on every reference edge. The inverter at its ref input is now
a kit nand2_2 enabled by active = nand(start, idle), which is low once near is set and until
start falls. refb then stays high, and samp and refd stay low, so everything after the input
stands still in tracking. The nand2_2 has the ref load of the inverter it replaces, and adds
about 25 ps to samp and refd.

The pump's dummy amplifier had a standing sink of two units. All of it is needed only while
the hand-over error is large, when dn pulses alone put the up current on dummy. The standing sink is
now half a unit. A settle sink of 1.5 units is on during precharge and the ramp and fades out
after both fall, timed by a MIM capacitor that a sixty-fourth of a unit empties. The ramp and
the first cycles of tracking therefore see the same two units as before.

The PFD's edge cells, state gates and both gate now use 1 um devices, since every one of their
nodes switches once a cycle. The precharge pair of the edge cell and the reset gate stay wider,
which keeps the reset overlap below its former value.

The detector later gained an enable from the logic (runs 20 to 29). dll_ctrl holds
detector_enable high in RESET, SEARCH and RAMP and in the last two logic cycles of PRECHARGE,
and low in TRACK, LOCKED, STANDBY, WAKE and FAIL. While it is low, a transmission gate between
the diode's gate and its drain opens and a small pfet pulls the mirror gates to vdd, so the
diode, the near mirror and the early copy are off and the bias's itvc sink runs dry. A 6 um
footer under the reference inverter opens and a small pfet holds refb high, so samp and refd
stay low, and the sample chain, the clear pulse and the flops stand still with near set. A
minimum nfet holds each ramp node empty, and busy and ramp are held low. The gate follows a
level from the logic instead of the detector's own flags, which avoids the loop through samp
and near of runs 3 to 14. The switch in the diode's gate link carries no current, so the
detector's current is as before while it is enabled. The early ramp's clamp raises the early
threshold by about 0.6 ps, and the footer narrows the near window by at most one step of the
block bench's bisection (run 28).

2. Runs
=======

The table below gives every attempt in order. The probe deck is a scratch deck outside CI: the
bias in band 1 with its input at 0.85 V, the pump on the filter MIM, the PFD and the detector,
each block group on its own supply, ref and fb at 800 MHz through 50 ohm and kit clock buffers
with fb 10 ps ahead. Its powers are averages over 110 to 130 ns, after the hand-over and after
the settle sink has faded. Its delays are from the second ref edge.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - Run
     - What was tried
     - Command
     - Figure
   * - 1
     - Committed netlists, for comparison.
     - probe deck, tt_1v80_27c
     - pump 809 uW, PFD 491 uW, detector 538 uW; ref to samp 241 ps, ref to busy fall 551 ps
   * - 2
     - Detector: kit nand2_2 on ref, enabled by its own copy of busy.
     - probe deck, tt_1v80_27c
     - detector 93 uW; ref to samp 268 ps, ref to busy fall 596 ps
   * - 3
     - Detector: kit nor2_2 on ref with idle, which holds samp high in tracking.
     - probe deck, then ``make block TB=tb_dll_fast_lock CORNER=tt_1v80_27c``
     - detector 138 uW; ref to samp 248 ps. Block bench: early threshold failed in bands 0 to
       2 and near window in bands 0 and 1, because start rising in the low half of ref left
       samp high and the arming edge was lost.
   * - 4
     - Detector: kit nand2_2 on ref enabled by an inverter on idle, then with refd and sampv
       drivers enlarged.
     - probe deck, tt_1v80_27c
     - detector 93 uW; ref to samp 266 ps, and 277 ps with the larger drivers
   * - 5
     - Detector: inverter on ref whose pull-down has a 6 um series nfet on active, with a
       keeper on refb.
     - probe deck, tt_1v80_27c
     - detector 93 uW; ref to samp 244 ps, ref to busy fall 553 ps
   * - 6
     - PFD: every device of the edge cells, state, both and reset gates at half width.
     - probe deck and ``tb_dll_pfd.sp`` at tt_1v80_27c
     - PFD 366 uW; overlap 333 ps (293 ps before), fb to dn 215 ps (182 ps before)
   * - 7
     - PFD: as run 6, but the precharge pair at 2 and 1.5 um, and the reset gate at 2 um.
     - probe deck and ``tb_dll_pfd.sp`` at tt_1v80_27c
     - PFD 386 uW; overlap 281 ps, fb to dn 215 ps, net gain 1.07
   * - 8
     - Pump: standing sink of half a unit, and a settle sink of 1.5 units held on by a ripple
       counter of kit flops for 64 up pulses after precharge and ramp.
     - probe deck, then ``signoff sim signoff/dll.toml loop --corner tt_1v80_27c``
     - probe: pump 702 uW. Loop: no figures, because the operating point of the block pump deck
       needed gmin stepping with the counter's flops, which the bench rejects.
   * - 9
     - Pump: the counter replaced by a MIM timer whose inverter switches the settle sink off.
     - ``make block TB=tb_dll_charge_pump CORNER=tt_1v80_27c``
     - the sink cut lifted dummy 147 mV above vc and moved vc by 6 mV
   * - 10
     - Pump: the settle sink fed through an nfet gated by the timer node, so it fades as the
       timer falls. Detector of run 5, PFD of run 7.
     - ``make block TB=tb_dll_charge_pump CORNER=tt_1v80_27c`` and the probe deck
     - no dummy step at the fade (49 mV against 45 mV in lock); pump 687 uW against 804 uW with
       the settle sink on
   * - 11
     - Run 10 in the loop.
     - ``signoff sim signoff/dll.toml loop --corner tt_1v80_27c``
     - locked = 1, 11.1 ps, 3.646 mW (pump 0.606, PFD 0.419, detector 0.160 mW)
   * - 12
     - Run 10 in the loop at ss_1v71_125c. The block detector deck's operating point needed
       gmin stepping, which the bench rejects. A keeper on rgate, the node between the two
       pull-downs of the ref gate, did not help.
     - ``signoff sim signoff/dll.toml loop --corner ss_1v71_125c``
     - no figures (bench exit 1)
   * - 13
     - Run 10 with the rgate keeper in the loop at ff_1v89_n40c.
     - ``signoff sim signoff/dll.toml loop --corner ff_1v89_n40c``
     - locked = 1, 8.04 ps, 3.832 mW (pump 0.629, PFD 0.460, detector 0.174 mW)
   * - 14
     - The ss block detector deck alone, under the bench's ngspice settings, with the ref gate
       as a kit nand2_2, with active as a copy of busy, and with active opened while start
       is low (active = nand(start, idle)). Only the last, whose gate cannot close in the
       operating point, avoids gmin stepping. A gate held by busy alone closes a loop through
       samp, the near flop and busy.
     - ``ngspice -b blocks_detector.sp`` from the bench's run folder of run 12
     - gmin stepping in every case but the last
   * - 15
     - Run 14's last gate (single devices, active = nand(start, idle)) in the loop at
       ss_1v71_125c, and in the model bench at tt_1v80_27c.
     - ``signoff sim signoff/dll.toml loop --corner ss_1v71_125c`` and ``signoff sim
       signoff/dll.toml model --corner tt_1v80_27c``
     - ss: locked = 1, 22.5 ps, 3.525 mW (pump 0.597, PFD 0.386, detector 0.153 mW). Model:
       relock not measured, because the detector deck at tt and 125 C met gmin stepping.
   * - 16
     - Committed design: run 10 with the ref input gate a kit nand2_2 enabled by
       active = nand(start, idle), which passes the detector decks at ss and at tt and 125 C.
     - ``signoff sim signoff/dll.toml loop --corner tt_1v80_27c``
     - locked = 1, 11.1 ps, settled 0.991 T, overshoot 0 %, 3.646 mW (pump 0.606, PFD 0.419,
       detector 0.160 mW); busy falls 238 ps ahead of fb (296 ps before)
   * - 17
     - Committed design in the model bench.
     - ``signoff sim signoff/dll.toml model --corner tt_1v80_27c``
     - acquire 96 and 133 cycles, no harmonic lock, relock 0 cycles, bandwidth 2.75 %
   * - 18
     - Committed design in the loop at ss_1v71_125c.
     - ``signoff sim signoff/dll.toml loop --corner ss_1v71_125c``
     - locked = 1, 22.4 ps (24.4 ps before), settled 0.984 T, overshoot 0 %, 3.524 mW (pump
       0.597, PFD 0.386, detector 0.152 mW); busy falls 182 ps ahead of fb
   * - 19
     - Run 16 in the clean-clone CI run of commit 4c6c2a0 (with the monitor of run 13 of the
       attempts at monitor_window), all benches at three corners. The detector gate is taken
       back, and the pump and PFD of run 16 are kept.
     - ``bash .ci/run`` on a clean clone
     - The model bench's detector deck at ss_1v71_125c never set early up to 0.18 T, the end of
       its search, so the model took 0.2 T and needed 176 and 208 cycles to acquire at 800 and
       400 MHz. At tt the loop read 3.74 mW (pump 0.606, PFD 0.421, detector and monitor
       0.249 mW).
   * - 20
     - Detector enable: a pfet between the diode and the bias's itvc sink, gate at the inverted
       enable, and a pfet that pulls the mirror gates to vdd while disabled. Enable stepped
       at 5 ns, ref and fb held low, band 0, Vc at vtop.
     - scratch deck of the bias and the detector, ss_1v71_125c
     - itvc 38 mV and 7.9 uA against 0.446 V and 64.5 uA before, because the diode's gate sits
       near 0.45 V and the pfet has almost no drive there (Design failures, 1.58)
   * - 21
     - As run 20 with a transmission gate of 4 um devices in place of the pfet.
     - scratch deck, ss_1v71_125c
     - 62.70 uA, 2.8 % low, with 29 mV across the switch, because the sink works near triode
   * - 22
     - The transmission gate (1 um devices) between the diode's gate and its drain, so it
       carries no current.
     - scratch deck, ss_1v71_125c and ff_1v89_n40c, bands 0 and 3
     - 64.53 uA and 0.4463 V at ss in band 0, as before. Idle supply current with the clocks
       stopped 7.4 nA at ss and 0.57 nA at ff. The mirror gate is within 1 mV of its level
       3.75 ns after the enable in band 0 and 7.1 ns in band 3 at ss (6.6 ns at ff)
   * - 23
     - Run 22 with ref and fb at 800 MHz, start high from 1.6 ns and the enable falling at
       12 ns, after the hand-over, band 3, Vc at vtop.
     - scratch deck, tt_1v80_27c
     - 286 uA after the hand-over while enabled, 13.4 uA once disabled; busy stays below
       15 mV, samp below 2 mV and both ramp nodes below 1 mV
   * - 24
     - Run 22 in the fast-lock block bench, which now also drops the enable two periods after
       the deciding edge of its hand-over run, and times the wake-up from the enable with ref,
       fb and start low.
     - ``make block TB=tb_dll_fast_lock CORNER=ss_1v71_125c``, commit 099690e, extracted line
     - No failed measurement. Early threshold 0.0449, 0.0429, 0.0435 and 0.0466 T (47.9, 50.0,
       66.6 and 115.0 ps) in bands 0 to 3, near window 0.343, 0.329, 0.315 and 0.2998 T.
       Supply current after the hand-over 298, 274, 203 and 118 uA while enabled, 10.7, 9.6,
       7.2 and 4.4 uA once disabled with ref and fb running, 7.4 nA with the clocks stopped.
       Wake-up 3.8, 4.0, 5.1 and 7.2 ns
   * - 25
     - As run 24 at the typical corner.
     - ``make block TB=tb_dll_fast_lock CORNER=tt_1v80_27c``, commit 099690e, extracted line
     - No failed measurement. Early threshold 0.0438, 0.0412, 0.0418 and 0.0438 T (37.9, 40.7,
       59.5 and 105.1 ps), near window 0.312, 0.2998, 0.287 and 0.274 T. Supply current after
       the hand-over 366, 322, 215 and 125 uA while enabled, 13.4, 11.5, 7.8 and 4.6 uA once
       disabled, 0.73 nA with the clocks stopped. Wake-up 3.1, 3.5, 4.8 and 7.0 ns. busy falls
       556 ps after the deciding ref edge (552 ps at commit 16e4e69)
   * - 26
     - As run 24 at the fast corner.
     - ``make block TB=tb_dll_fast_lock CORNER=ff_1v89_n40c``, commit 099690e, extracted line
     - No failed measurement. Early threshold 0.0395, 0.0383, 0.0392 and 0.0395 T (28.9, 34.2,
       53.5 and 95.5 ps), near window 0.278, 0.268, 0.258 and 0.243 T. Supply current after
       the hand-over 418, 352, 228 and 127 uA while enabled, 15.3, 13.2, 8.5 and 4.7 uA once
       disabled, 0.57 nA with the clocks stopped. Wake-up 2.7, 3.2, 4.5 and 6.7 ns. busy falls
       440 ps after the deciding ref edge (437 ps at commit 16e4e69)
   * - 27
     - The model bench at the corner of run 19, whose detector deck reads the flags at the
       800 MHz lock point with the enable high.
     - ``signoff sim signoff/dll.toml model -j 1 --corner ss_1v71_125c --out
       /work/runs-det/model_ss``, commit f059f5e, extracted line
     - early_fraction 0.0286 in both runs (0.0286 in the figures of the logic bench's ss
       case), window at the end of its search (0.6 T) as there; acquire 92 and 88 cycles,
       relock 0 cycles at ss and at 125 C, bandwidth 2.22 %, all as in the README
   * - 28
     - The block bench of commit 987af18, before the enable, in bands 0 and 1 (its band loop
       cut to those bands in a scratch copy), for the change that the enable makes.
     - ``ngspice -b`` on that copy of bench/tb_dll_fast_lock.sp with the detector of commit
       987af18, extracted line, at tt_1v80_27c, ss_1v71_125c and ff_1v89_n40c
     - Early threshold 37.4 and 40.1 ps at tt, 47.3 and 49.3 ps at ss and 28.5 and 33.6 ps
       at ff, so the idle clamp on the early ramp raises it by 0.4 to 0.7 ps (0.0006 T).
       Near window 380.2 and 405.2 ps at tt, 538.2 and 553.9 ps at ss and 270.7 and 313.5 ps
       at ff. With the enable it is one bisection step narrower (5 to 7 ps, 0.003 T) at tt in
       band 0 and at ss, and the same elsewhere, from the footer's few ps on refd. busy falls
       552 ps after ref at tt, 760 ps at ss and 437 ps at ff, 2.6 to 6.9 ps earlier than with
       the enable
   * - 29
     - The loop with dll_ctrl driving detector_enable through d_cosim and dll_core.
     - ``signoff sim signoff/dll.toml loop -j 1 --corner tt_1v80_27c --out
       /work/runs-det/loop_tt``, commit f059f5e, extracted line
     - locked = 1, 12.3 ps, settled 0.991 T, overshoot 0 %, model agreement 8.4 %, lock flag
       at cycle 122; hand-over 564 ps after ref and 385 ps ahead of fb; the enable falls at
       cycle 82, when TRACK begins. 4.170 mW (line 1.975, input buffer and divider 0.255, bias
       0.675, pump 0.742, PFD 0.420, detector and monitor 0.103 mW)

3. Result
=========

The table below gives the power of each group in lock at tt_1v80_27c from the loop bench,
before (run 7 of Attempts at lock_every_corner) and with the design of run 16, whose
detector gate was later taken back (run 19).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Group
     - Before
     - After
   * - line and tap buffers
     - 1.69 mW
     - 1.67 mW
   * - input buffer, re-timing flops and divider
     - 0.25 mW
     - 0.25 mW
   * - bias
     - 0.54 mW
     - 0.54 mW
   * - pump and filter
     - 0.69 mW
     - 0.61 mW
   * - PFD and its clear gate
     - 0.53 mW
     - 0.42 mW
   * - fast-lock detector and lock monitor
     - 0.61 mW
     - 0.16 mW
   * - total
     - 4.31 mW
     - 3.65 mW

The three groups draw 0.64 mW less, and the analog part is 0.15 mW over its budget of
3.5 mW. The bias, which is outside this work, is the largest group left above its plan.

The detector's block bench was run on the gate of run 5 (``make block TB=tb_dll_fast_lock
CORNER=...``). It read the early threshold at tt as 0.0509, 0.0475, 0.0506 and 0.0514 T for
bands 0 to 3, and at ss as 0.0523, 0.0497, 0.0534 and 0.0551 T, within 0.0006 T of commit
16e4e69, because the early path is not changed. The block bench was not run on the committed
gate, whose 25 ps on samp and refd narrow the near window by about that much. The loop at
ff_1v89_n40c was run on the gate of run 13 only. The transistor
loop's fitted step gain at tt rose from 0.083 to 0.095, so the model's gain error there grew
from 23.8 % to 33.2 % on the line deck of that time. The cause has not been traced.

The gate was taken back after run 19, and the detector switched in every cycle until its
enable (runs 20 to 29). The table below gives the power of each group in lock at tt_1v80_27c
from the loop bench before the enable, in the clean-clone CI run of commit eea043a that the
README quotes, and with it (run 29). The line is extracted in both.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Group
     - Commit eea043a
     - Run 29
   * - line and tap buffers
     - 1.98 mW
     - 1.97 mW
   * - input buffer, re-timing flops and divider
     - 0.26 mW
     - 0.26 mW
   * - bias
     - 0.68 mW
     - 0.68 mW
   * - pump and filter
     - 0.74 mW
     - 0.74 mW
   * - PFD and its clear gate
     - 0.42 mW
     - 0.42 mW
   * - fast-lock detector and lock monitor
     - 0.63 mW
     - 0.10 mW
   * - total
     - 4.70 mW
     - 4.17 mW

The enable takes 0.53 mW off, all of it in the detector's group, and leaves 0.33 mW of the
4.5 mW for the routed logic, whose power the flow bench will give. The analog part stays
0.67 mW over its plan of 3.5 mW.

The enable was taken out once, after the clean-clone run of .ci/run at commit 4eaa1ab, in which
the loop at ss_1v71_125c, with the enable captured by dll_core, ended in FAIL. The cause was a
false operating point of the transient, not the enable (design failures, 1.59). With the loop
deck's hint for the bias's window divider, the enable is back, and the loop with it locks at
every corner. At tt_1v80_27c it draws 4.31 mW: line 1.97, clocks 0.27, bias 0.67, pump 0.74,
PFD 0.42, and 0.23 mW for the detector and the lock monitor of design failures 1.57 (``signoff
sim signoff/dll.toml loop --corner tt_1v80_27c``, commit 6b1c860, extracted line).
