==================================
Attempts at step_overshoot
==================================

The row asks the transistor loop's response to a step of the input period after lock to pass
its final level by no more than 10 % of its change. The loop bench steps the period by −2 %
(25 ps) once dll_ctrl has held its lock flag, and measures the overshoot of the per-cycle phase
error against the final level of the fitted response. Every run below is on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - Run
     - What was tried
     - Command
     - Figure
   * - 1
     - Netlists of commit b8181c1, step 64 cycles after the lock flag, record of 48 cycles.
       Band 1 at tt, band 2 at ff. At ss band search ended in FAIL, so there was no step.
     - ``signoff sim signoff/dll.toml loop --corner CORNER``
     - tt: 0 %; ff: 0 %
   * - 2
     - Netlists of commit 6116a97 with the loop bench of commit 5622310, step 48 cycles after
       the lock flag, record of 36 cycles, run on a clean copy of the tree. Band 1 at tt and ff.
     - ``SIGNOFF_CORNER=CORNER tclsh bench/loop.tcl``
     - tt: 0 %; ff: 0 %
   * - 3
     - Detector of commit 16e4e69 on the netlists of commit 6116a97, loop bench of commits
       91af1ef to 256a1de, step 64 cycles after the lock flag, record of 36 cycles. Band 1 at
       tt and ss, band 2 at ff.
     - ``signoff sim signoff/dll.toml loop --corner CORNER``
     - tt: 0 %; ss: 0 %; ff: 0 %
