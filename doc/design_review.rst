==========================================
gleanlock DLL: design review of the plan
==========================================

1. Findings
===========

The plan was reviewed before design by working concrete cases through it by hand. The table
below keeps each fault that held, its failing case, its severity, the fix that the design now
carries, and the bench that covers it. A finding marked pending has its fix in the design or in
a rule for a part not yet built, and stays in signoff/pending until the named bench runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - tt, 800 MHz, in lock. The reference passed a sharp gate edge and the feedback a starved
       edge and an extra stage, so lock set the line plus a fixed offset of about 70 ps to one
       period and one tap spacing read 105 degrees.
     - blocks tap spacing
     - S0 is a starved NAND gate on the line's own bias, and the reference is buffered S0
       through a tap buffer identical to the one on S8 (dll_delay_line, dll_core).
     - line and loop benches measure buffered S0 to buffered S8. Taps bench pending.
   * - R2
     - tt and ss, 800 MHz, only the fastest band early. Two tests give four outcomes for five
       needed ones.
     - blocks lock
     - Band 1 first, then band 0 or band 2, band 3 only after an early band 2. The loop bench
       picks its band with this order (bench/measure.tcl, band_search).
     - unit tests of band_search. Logic bench pending.
   * - R3
     - ss, 800 MHz, fastest band at exactly 1.25 ns, so no band is early by 5 %.
     - likely miss of lock
     - Band ends budgeted at 1.12 ns (ss, vtop) and 2.7 ns (ff, vbot).
     - line bench at every corner.
   * - R4
     - Wake through an asynchronous request took 33 to 40 input cycles.
     - blocks relock
     - Standby is synchronous, the line keeps running, pfd_clear is released at once.
     - pending: logic and model benches.
   * - R5
     - ss, 800 MHz, supply ripple. Fixed CMOS gates in the path added about 18 ps.
     - blocks supply jitter
     - Starved S0 instead of a kit clock gate, enable latched outside the path, a two-inverter
       input buffer.
     - pending: psr bench.
   * - R6
     - Starving devices at L = 0.3 um gave about 5.3 ps of spacing sigma.
     - likely miss of tap spacing
     - Starving devices at L = 0.6 um, W*L of 1.2 um2 (n) and 2.4 um2 (p).
     - pending: taps bench with mismatch samples.
   * - R7
     - ff, 125 C, low capacitance. 1.2 nA on 1.78 pF droops 20.2 ps in 10 us.
     - risk to standby hold
     - The filter is 34 x 34 um of MIM, 2.07 pF at the low-capacitance corner.
     - pending: pump bench.
   * - R8
     - 800 MHz, beta 0.12, window 0.25 T. One ramp step could pass one period at hand-over.
     - risk of harmonic lock
     - Detector window 0.3 to 0.4 of the period, its current mirrored from the line's.
     - loop bench lock transient. Model acquisition pending.
   * - R9
     - ff, 350 MHz. Band 3 near at once, then Vc driven through vbot with no exit.
     - stuck state
     - vc_low and vc_high step the band or end in FAIL, TRACK times out.
     - pending: logic bench.
   * - R10
     - ss near 600 MHz. A control change 1.65 ns after a reference edge split a PFD pair.
     - risk
     - line_en, pfd_clear and ramp_start pass kit flops on falling clock edges in dll_core.
       The reference and feedback edges follow rising input edges, so every control changes
       half a period away from them.
     - loop bench sequence. Wake case pending.

2. Second review
================

A second reading of the plan and the specification raised five more cases. Each is entered
below with what was found for it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Disposition
     - Covered by
   * - S1
     - The per-cycle model had only the equilibrium D = T, so it could not show a harmonic
       lock and the harmonic_lock row would always pass.
     - Held for the plan. Rule for the model: the PFD is an edge-driven state machine on
       time-stamped reference and feedback edges, with clear, preset and hand-over state, and
       a test started near 2T must report a harmonic lock. model/dll_model.py holds that PFD,
       and tests/test_model.py starts it near 2T.
     - Row harmonic_lock of the model bench, at three corners.
   * - S2
     - 800 MHz, beta 0.12, band at 0.94 T at vtop. The ramp started with the gap already
       inside the window, the preset dn outlived the hand-over, and the loop ran towards 2T.
     - Held for the plan, fixed in dll_fast_lock. The detector holds the PFD cleared (busy)
       while it ramps, and the hand-over resets the PFD and releases it just after the
       sampling reference edge, so no preset dn outlives the hand-over and the next edge at
       the PFD is the feedback edge of the current cycle. A ramp that carries the line past
       one period then meets up pulses of the right sign.
     - Row handover_inside_window of signoff/dll.toml. At tt_1v80_27c band 0 starts with
       the gap inside the window, and the loop bench holds the settled delay to one period.
   * - S3
     - A change to a slower band entered RAMP with Vc near vbot, so the delay started near
       1.36 T and the ramp pushed it towards 2T.
     - Held for the plan. Rule for the sequencer: every band change and reacquisition passes
       a precharge state, with the PFD cleared until Vc is back at vtop and the bias has
       settled. dll_sequencer passes PRECHARGE (six logic cycles) before every RAMP after a
       band change or reacquisition.
     - Logic bench cases band_change_while_locked and loss_of_lock.
   * - S4
     - No row was measured on the extracted line, so a 5 fF layout load per stage node (about
       6.6 degrees of tap error) would pass.
     - Held for the plan. The line, taps, psr, pump, model and loop benches must include the
       extracted line and fail without it once it is drawn. Until then every row is judged
       on the schematic and says so.
     - pending: layout of the line.
   * - S5
     - After a long standby Vc can drift far enough that WAKE never sees a clean sample and
       the controller stays in WAKE with neither locked nor cal_fail.
     - Held for the plan. Rule for the sequencer: WAKE accepts a clean sample only with
       vc_low and vc_high clear, and on either flag or after four logic cycles without a
       clean sample it precharges Vc and returns to SEARCH. dll_sequencer does so.
     - Logic bench cases standby_long_droop and wake_timeout.

3. Review of the first loop
===========================

The first closed loop on transistors was reviewed from its netlists, its benches and the
waveforms of a clean-clone CI run, and seven findings were entered. Each is listed below with
what was changed and the run that now covers it. Every figure is from the schematic, and each
names its run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Id
     - Finding
     - Change
     - Covered by
   * - F1
     - The detector's early test tripped at 0.2 to 0.5 T instead of 0.05 T, so band search on
       the early flag would end in FAIL at tt and ss.
     - The early ramp is a copy of the line current on 15 fingers 0.3 um long into a clamp and
       a 1.7 x 1.7 um MIM capacitor, sampled by a kit flop at the deciding reference edge. The
       MIM is about a third of the ramp node (a quarter at ss), and the devices' drains the
       rest, because a larger MIM share moved the threshold with the MIM corner.
     - bench/tb_dll_fast_lock.sp (``make block TB=tb_dll_fast_lock CORNER=C`` at three
       corners, commit 16e4e69) printed 0.0446 to 0.0548 T over four bands and three corners
       with the gap set at its sources; read at the detector's pins it prints 0.0223 to 0.0391
       T (commit fa2d1ba, design failures 1.56), which stays open in signoff/pending.
       The loop bench takes its band from band search on the early flag: band 1 at tt and ss and band 2 at ff, with the lock flag at cycles 103, 122 and 112 (run 7
       of doc/attempts/lock_every_corner.rst).
   * - F2
     - With the line's wire loads doubled, band 0 at vtop was 1.416 ns at ss_1v71_125c.
     - Starving devices, switches and the tap buffer's first inverter re-sized and the bias
       re-centred (doc/attempts/band_ends_drawn_line.rst).
     - The line is now drawn (layout/dll_delay_line.tcl) and every bench simulates its
       extracted netlist. Its wiring made it about a fifth slower at the same current, so its
       starving devices are 1.2 times the bias's replica halves (doc/failures.rst, 1.39). The
       line bench gives band 0 at vtop 0.763, 0.950 and 0.642 ns at tt, ss and ff, and band 3
       at vbot 5.14, 4.57 and 5.93 ns, on the extracted line (clean-clone CI run of commit
       b2d38b7). The relock_hot row, which reads band 3 at ff_1v89_n40c and 125 C, is met there
       (same run).
   * - F3
     - vbn and vbp lagged Vc by two to three cycles and the lock transient rang with a damping
       ratio near 0.16.
     - Four bias designs were tried (doc/attempts/bias_settling.rst). The bias still settles
       in 7.5 to 8.8 ns, and its pole is carried by the phase model at the time constant that
       each run measures. The loop bench prints the overshoot of its period step, and the own
       row step_overshoot holds it to 10 %.
     - Own row step_overshoot: 0 % at every corner (run 3 of doc/attempts/step_overshoot.rst).
       The bias pole itself stays in signoff/pending.
   * - F4
     - A 25 mV supply step moved clk_in to clk_0 by 28.5 ps at ss_1v71_125c.
     - Degenerated V-to-I tails removed from the supply path, vbp decoupled to vdd, and a
       supply feed-forward on vbn replica halves, two of four since the line is drawn
       (doc/attempts/supply_jitter.rst).
     - psr bench, 25 mV peak to peak at 100 MHz: 6.86, 7.38 and 8.14 ps at tt, ss and ff on the
       extracted line (clean-clone CI run of commit b2d38b7), against 15 ps.
   * - F5
     - 4.55 mW at tt, of which bias and pump 1.31 mW.
     - The pump's dummy sink runs half a unit of line current in tracking, 1.5 units more in
       precharge and RAMP that fade out after them, and six more only in RAMP. The PFD's
       switching cells use 1 um devices (doc/attempts/analog_power.rst). The loop bench feeds
       six block groups from their own supplies.
     - Loop bench at tt in the clean-clone CI run of commit b2d38b7, extracted line: 4.17 mW,
       of which line 1.74, bias 0.55, pump 0.61 and PFD 0.42 mW, against 3.5 mW planned for the
       analog part. Stays in signoff/pending.
   * - F6
     - The lock monitor's miss window was a fixed time, about 25 ps at tt.
     - Replaced by the monitor of F12 (section 4), whose window follows the period.
     - As F12.
   * - F7
     - A pending reason quoted a figure that no run had made.
     - Every reason in signoff/pending was measured again and names its run.
     - signoff/pending.

The PFD's reset overlap, already pending, reads 274, 372 and 212 ps at tt, ss and ff in the
loop runs of the clean-clone CI run of commit b2d38b7 on the extracted line, against 80 to 150
ps planned. It stays in signoff/pending. The hand-over and line_en timing at ss, also pending
before, were measured by the same three-corner loop runs with the logic acting: busy falls
292 ps or more ahead of the next fb edge, and line_en reaches the input latch 3.24 ps after its
closing edge at ss_1v71_125c (0.50 ps ahead on the schematic), which stays in signoff/pending.

4. Review of the logic, the model and the drawn line
====================================================

The landed line with the real logic was reviewed again from its netlists, benches, pending list
and a clean-clone CI run, and five findings were entered (F8 to F12). F8 and F9 concern the tap
spacing, F10 the capture of the controls, F11 the detector's power and F12 lock detection
at 400 MHz, and all five are acted on below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Id
     - Finding
     - Change
     - Covered by
   * - F8
     - The tap buffers' first inverters switched at about 0.4 V, where a falling starved node is
       slow, so threshold offsets in them, in the stage switches and in the starving devices
       spread a spacing by 7.4 to 10.8 ps, and 4 of 20 samples at ff could not reach one
       period.
     - The tap buffer's first pfet is 2.1 um and its middle inverter 3.3/1.65 um, with the
       dummy copies on the odd nodes to match. The stage switches are 2.25/0.15 and
       1.125/0.2 um and the starving devices 12/0.6 and 4.5/0.6 um, 1.5 times the bias's
       replica halves, and the line is drawn again at these sizes. Band 1 carries about 0.7
       of band 0's current and the V-to-I's standing current is 0.58 of a tail, which keep
       band search, supply rejection and the loop bandwidth where they were
       (doc/failures.rst, 1.46 to 1.52).
     - Taps bench, 20 samples a corner, and the variance by device group at tt in
       doc/attempts/tap_spacing_min.rst. Figures and the samples still outside are in the
       README and in signoff/pending.
   * - F9
     - The taps bench read its spacings at edge 6 (6.45 ns), before the bias settles.
     - The bench reads the spacings at edges 6, 14 and 22 of one run at the found Vc and takes
       the later read of the first pair eight periods apart that agrees within 0.2 ps. A
       sample whose reads never agree fails with the list of differences.
     - tests/test_taps.tcl, and the taps bench in every CI run.
   * - F10
     - dll_core re-timed line_en and ramp_start on falling clk_buf edges, while the logic's
       clock-to-output spreads over about 0.5 to 1.2 ns across the corners. The controls
       changed 4.53 ps from the capturing edge at ff, and line_en reached the latch in front
       of S0 9.55 ps after it closed at ss (clean-clone CI run of commit eea043a).
     - Every control is captured by a kit flop on the one clk_buf edge a logic cycle at which
       clk_logic falls, 4.61 to 4.87 ns after clk_logic at 800 MHz, through a kit clock gate
       enabled at the divider's count seven. line_en passes from its flop to the latch, and
       the captured pfd_clear is released on a falling ref edge while the logic's own
       pfd_clear still sets the release flop at once. The loop bench's logic delay is 700 ps,
       which puts the controls at dll_core 0.78 to 0.85 ns after clk_logic (design
       failures, 1.54).
     - Own row capture_margin, at least 200 ps at every corner: 383, 452 and 304 ps at tt, ss
       and ff (``signoff sim signoff/dll.toml loop --corner C``, commit 9f40f34, extracted
       line). A sweep of the logic's delay from 150 to 1200 ps at ss and ff is in Attempts
       at the control capture, section 2. The flow's SDC holds the controls to a capture edge
       from 4.4 ns after clk_logic, and its worst setup and hold slack are 1.289 and 0.119
       ns at the slow and fast libraries with a 5 % derate (``signoff sim signoff/dll.toml
       flow``, commit 4140909).
   * - F12
     - The monitor's miss window was a fixed time, 18.1 ps (0.007 T) at ff at 400 MHz, and the
       loop bench runs at 800 MHz only.
     - Each of up and dn drives a fast and a slow starved edge on a local copy of vbn, and the
       slow edge of one races the fast edge of the other. A 0.42 um step gate and a narrower
       switch on the slow edges set the window, so it follows the period. The monitor has the
       port vbn (Design failures, section 1.57). The loop bench runs at 400 MHz too (bench
       loop400, ``make loop400``).
     - Block bench, 0.0275 to 0.0322 T (34.9 to 80.6 ps) at 400 and 800 MHz at three corners
       (``make block TB=tb_dll_lock_monitor CORNER=C``, commit 5498042, monitor schematic at the
       extracted line's lock points). Loop bench with the logic at the three corners, same
       commit, extracted line: locked, no miss after lock through the period step, static error
       11.0, 14.1 and 10.9 ps at tt, ss and ff against 800 MHz windows of 34.9 to 37.4 ps
       (Attempts at monitor_window, runs 18 to 20). At 400 MHz the loop locks at every corner
       with no miss after lock, static error 16.0, 6.6 and 18.7 ps (commit 161023f, Attempts at
       lock at 400 MHz, run 2). Its rows are kept out of CI for its CPU time (signoff/pending).
   * - F11
     - The fast-lock detector switched in every cycle of tracking and drew about 0.5 mW, of
       the 0.63 mW of the detector and monitor group in a loop total of 4.70 mW at tt, while
       the loop and the routed logic may draw 4.5 mW together.
     - dll_ctrl drives detector_enable, high in RESET, SEARCH and RAMP and in the last two
       logic cycles of PRECHARGE. While it is low the detector's diode and mirrors are off,
       its reference input and flops stand still with near set, both ramps are held empty,
       and busy and ramp are held low. The detector is ready within 7.3 ns of the enable at
       every corner and band, against two logic cycles (20 ns or more). Its current with the
       clocks stopped is 7.4 nA at ss_1v71_125c, and the loop at tt draws 4.17 mW, with
       0.10 mW in the detector and monitor group. Against the detector without the enable,
       the early threshold is 0.4 to 0.7 ps higher and the near window at most 7 ps
       narrower, and the model bench at ss_1v71_125c reads early at 0.0286 T as before.
     - The logic bench's case detector_enable_by_state and the enable checks of every
       start-up, precharge and standby case. The fast-lock block bench at three corners for
       the thresholds, the disabled supply current and the wake-up time, the model bench's
       detector deck at ss_1v71_125c, and the loop bench's power by group (Attempts at the
       analog power, runs 24 to 29). In the clean-clone run of .ci/run at commit 8824732 the
       loop with the captured enable locks at every corner and draws 4.31 mW at tt, 0.23 mW
       of it in the detector and monitor group, and the routed logic, behind three kit clock
       gates, draws 0.498 mW at the default activity, so total_power_mw is 4.81 mW against
       5 mW, while the 4.5 mW of loop and logic stays in signoff/pending.

5. Fast devices at 125 C
========================

The specification's ranges also cross fast devices with 125 C, which no sign-off corner
combines. The line bench run there is entered below as one finding, with its change and the
row that now holds it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Id
     - Finding
     - Change
     - Covered by
   * - H1
     - With fast devices at 125 C bands 2 and 3 overlapped by 1.91 % at 1.71 V and 3.97 % at
       1.89 V against 10 % (commit a2e3bdd, extracted line). The tail loop's input and the V-to-I
       pair's Vc side, both low-Vt pfets, left saturation when hot, so the line current rose at
       vbot alone and each band's range narrowed.
     - The tail loop compares at vmid, the difference mirror is in low-Vt nfets, and the
       standing current is 0.59 of a tail (design failures, 1.60).
     - Own row band_overlap_fast_hot, the line bench at ff_1v89_n40c with 125 C at 1.71 and
       1.89 V: 17.30 and 23.31 % in the clean-clone run of .ci/run at commit e471bac,
       extracted line (Attempts at band_overlap_fast_hot, run 6).
