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
