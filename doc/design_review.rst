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
       a test started near 2T must report a harmonic lock. The model is not built yet.
     - pending: model bench.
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
       settled. The logic is not built yet.
     - pending: logic bench.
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
       clean sample it precharges Vc and returns to SEARCH. The logic is not built yet.
     - pending: logic bench.
