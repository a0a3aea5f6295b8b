==================================
Attempts at model_agreement
==================================

The row compares the per-cycle loop gain that the loop bench fits to the transistor loop's
response to a −2 % step of the input period, taken 64 cycles after dll_ctrl raises its lock
flag, with the gain fitted in the same way to the phase model's response to the same step. The
model runs on block figures that the same bench run measured at the same corner. Transistor
figures come from the schematic, model figures from the model.

The fit takes gain, bias pole and final level together, so a record that ends before the loop
settles still gives its gain. The gain is the share of the remaining error that Vc removes each
cycle, and the pole is the share of the delay's last state that the bias keeps.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - Run
     - What was tried
     - Command
     - Figure
   * - 1
     - Netlists of commit 908354b, 64 time steps a cycle. Band 1 at tt.
     - ``signoff sim signoff/dll.toml loop --corner tt_1v80_27c``
     - tt: transistors 0.095 (no pole), model 0.103 (pole 0.69), error 8.4 %
   * - 2
     - Netlists of commit b8181c1, 100 time steps a cycle, because trap rang on the bias
       nodes at ff with 64. Band 1 at tt, band 2 at ff.
     - ``signoff sim signoff/dll.toml loop --corner CORNER``
     - tt: transistors 0.090 (pole 0.60), model 0.094 (pole 0.73), error 4.8 %;
       ff: transistors 0.105 (no pole), model 0.074 (pole 0.73), error 30.1 %
   * - 3
     - Netlists of commit 6116a97 with the loop bench of commit 5622310 (step record of 36
       cycles), run on a clean copy of the tree. Band 1 at tt and ff.
     - ``SIGNOFF_CORNER=CORNER tclsh bench/loop.tcl``
     - tt: transistors 0.083 (pole 0.51), model 0.063 (pole 0.74), error 23.4 %;
       ff: transistors 0.108 (no pole), model 0.091 (pole 0.67), error 16.0 %
   * - 4
     - Detector of commit 16e4e69 on the netlists of commit 6116a97, loop bench of commits
       91af1ef to 256a1de. Band 1 at tt and ss, band 2 at ff.
     - ``signoff sim signoff/dll.toml loop --corner CORNER``
     - tt: transistors 0.083 (pole 0.52), model 0.063 (pole 0.74), error 23.8 %;
       ss: transistors 0.050 (pole 0.59), model 0.062 (pole 0.79), error 24.5 %;
       ff: transistors 0.102 (no pole), model 0.090 (pole 0.72), error 12.0 %
   * - 5
     - Line deck that reads every point with the period within 1 % of its delay and takes
       the period slope from steps of 2 % on either side of lock, at 100 time steps a
       cycle. The model applies the period slope from the edge after a period step.
       Netlists as in run 4. The model's step on the figures of the model bench, fitted
       with the loop bench's own fit, against the transistor records of run 4. Band 1 at
       tt and ss, band 2 at ff.
     - ``signoff sim signoff/dll.toml model --corner CORNER``, then
       ``python3 model/dll_model.py step FIGURES --step=-25e-12 --cycles 37 --band BAND``
     - tt: transistors 0.083 (pole 0.52), model 0.096 (no pole), error 15.6 %;
       ss: transistors 0.050 (pole 0.59), model 0.060 (no pole), error 19.0 %;
       ff: transistors 0.102 (no pole), model 0.119 (no pole), error 16.6 %
   * - 6
     - The tree of run 5 in the loop bench, which measures its own block figures beside
       the transistor loop. Band 1 at tt and ss, band 2 at ff.
     - ``signoff sim signoff/dll.toml loop --corner CORNER``
     - tt: transistors 0.083 (pole 0.52), model 0.096 (no pole), error 15.7 %;
       ss: transistors 0.050 (pole 0.59), model 0.059 (no pole), error 18.8 %;
       ff: transistors 0.102 (no pole), model 0.119 (no pole), error 16.7 %
   * - 7
     - The loop bench of commit deec0c1 on the extracted line, at its 100 time steps a cycle
       and at 50 (scratch copy of the tree with steps_a_cycle at 50 in bench/loop.tcl, block
       figures at 100 in both). Band 1. At 50 the lock flag rose at cycle 122 instead of 138
       and the fitted transistor gain fell by a third, so the loop keeps 100 steps.
     - ``SIGNOFF_CORNER=tt_1v80_27c tclsh bench/loop.tcl``
     - tt at 100: static error 10.72 ps, overshoot 0 %, transistors 0.0884 (pole 0.68),
       model 0.0879, error 0.6 %, 10.2 CPU-minutes; tt at 50: 10.87 ps, 8.8 %, transistors
       0.0586 (pole 0.70), model 0.0879, error 49.9 %, 7.0 CPU-minutes
   * - 8
     - Line table on four points a band (commit 3b142ac, doc/attempts/line_table.rst), loop
       bench otherwise as in run 7 at 100 steps. Band 1 at tt and ss, band 2 at ff. The
       model's step was also fitted on the five-point tables of commit deec0c1 at each
       corner, against the same transistor records (``python3 model/dll_model.py step``
       through the loop bench's own fit).
     - ``signoff sim signoff/dll.toml loop --corner tt_1v80_27c``,
       ``SIGNOFF_CORNER=CORNER tclsh bench/loop.tcl`` at ss and ff
     - tt: transistors 0.0884, model 0.0880, error 0.5 % (0.6 % on five points);
       ss: transistors 0.0447 (pole 0.61), model 0.0501, error 12.1 % (12.5 %);
       ff: transistors 0.1054 (no pole), model 0.1091, error 3.6 % (9.1 %)
   * - 9
     - The resized line of doc/failures.rst 1.47 with the s1 load at 1.75 um (commit 91b7ac4),
       with and without 0.5 pF on vbn (commit e77abb4).
     - ``signoff sim signoff/dll.toml loop --corner tt_1v80_27c``
     - 20.6 % without and 23.7 % with the capacitor, at tt_1v80_27c; the transistor loop fits
       a gain of 0.12 with a pole of 0.69 against the model's 0.097
   * - 10
     - Run 9 without the capacitor, band 1 at about 0.7 of band 0's current (commit 647976f).
     - as run 9, three corners
     - 20.27, 10.96 and 10.76 % at tt, ss and ff
   * - 11
     - Run 10 with finger C at 2.01 um and the standing current at 0.58 of a tail (commit
       45e3bcd), which moves the tt lock point from 0.82 to 0.76 V.
     - clean-clone run of ``.ci/run`` at commit eea043a
     - 8.1, 2.9 and 1.8 % at tt, ss and ff

At ff_1v89_n40c the transistor loop removes a third of its error within three cycles of the
step, while the model holds it back through a bias pole of 0.73 a cycle and a lower gain. The
model's pole and gain come from the block figures of that corner (lock point at 1.047 V in band
2, near the top of the band's table).

In run 3 the model's first error after the step is 15.5 ps above its final level at tt and
16.3 ps at ff, while the transistor loop's is 28.6 ps at both corners, for a period step of
25 ps. Run 4 gives 15.5, 19.5 and 19.2 ps for the model against 28.7, 30.6 and 25.0 ps for
the transistors at tt, ss and ff. The model shortens its line delay with the period through
the period slope of its block figures, so a quarter to two fifths of the step never reaches
the loop, and a slower decay with a larger pole is fitted to what remains.

Runs 5 and 6 use a line deck that reads every point with the period within 1 % of its
delay. The earlier deck read each point 3 to 4 % short of its delay and took the slope
over a 10 % stretch, both across the part below lock where the delay follows the period
steeply. Its lock delays came out low (band 1 at tt and 0.70 V, 1.263 ns against
1.303 ns) and its period slopes high (0.37 against 0.20 there), so the model's line
gain at a fixed period at the 800 MHz lock point of tt was −1.076 ns/V, against
−1.440 ns/V now. Separate steps of 2 % below and above the loop's lock point, each held
for eight cycles, give slopes of 0.19 and 0.19 at tt, 0.12 and 0.13 at ss, and 0.36 and
0.33 at ff, so one slope is kept for both sides.

The first edge after a period step follows a low phase of the old period, so the
transistor loop's first error after the step carries the whole step. The model now
applies the period slope from the next edge on, and its first error also carries the
whole step. In run 6 the model's first error lies 25.3, 26.8 and 22.7 ps above its final
level, against 28.7, 30.6 and 25.0 ps for the transistors at tt, ss and ff.
