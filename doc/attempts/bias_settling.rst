==========================
Attempts at bias settling
==========================

The budget asks vbn and vbp to come within 5 % of their final values one input period after a
step of Vc (1.25 ns in the 800 MHz bands, 2.5 ns in the 400 MHz bands), at every corner. The
bias testbench steps Vc by 20 mV at 0.75 V and at 1.0 V in every band, with the whole line as the
load, and prints the worst time over bands 0 to 2 (800 MHz) and over bands 2 and 3 (400 MHz).
Every figure is from the schematic, run with ``make block TB=tb_dll_bias CORNER=CORNER``.

The slowest node is vbp, whose pole is set by the three replica halves against the line's
starving gates and the vbp decoupling capacitor. vbn follows it through the four stage halves
that feed the nfet replica.

The table below gives each design with its worst settling times (800 MHz bands, 400 MHz bands).

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Run
     - Design
     - Figures
   * - 1
     - Bias of commit ced01f1: 12 x 12 um on vbp, two nfet replica halves.
     - tt_1v80_27c: 6.9 and 7.9 ns. ss_1v71_125c: 7.8 and 8.5 ns. ff_1v89_n40c: 6.2 and
       7.3 ns.
   * - 2
     - Bias of commit 5282ff3, with the supply rejection changes: 24 x 24 um on vbp, four
       nfet replica halves, one of them with the supply feed-forward.
     - tt_1v80_27c: 8.0 and 8.5 ns. ss_1v71_125c: 8.5 and 8.8 ns. ff_1v89_n40c: 7.5 and
       8.3 ns. Bias power at the 800 MHz lock points 0.48, 0.46 and 0.50 mW.
   * - 3
     - Run 2 with 12 x 12 um on vbp.
     - tt_1v80_27c: 6.3 and 7.4 ns. The psr bench then gives 10.6 ps at ss_1v71_125c and
       4.0 ps at ff_1v89_n40c, and the 800 MHz lock points move by 70 mV at ss_1v71_125c and
       100 mV at ff_1v89_n40c, because the line's own switching ripple on vbp is filtered
       less. Not kept.
   * - 4
     - Run 2 with four vbp replica halves and a sink a third wider.
     - tt_1v80_27c: 7.7 and 8.3 ns, for 0.05 mW more at band 2. Not kept.
   * - 5
     - Run 2 with the difference mirror of the V-to-I pair at 2/0.5 um (run 8 of the attempts
       at relock). Kept at first, then taken back with that mirror (run 11 there), so the
       bias is again that of run 2.
     - tt_1v80_27c: 8.07 and 8.58 ns. ss_1v71_125c: 8.49 and 8.81 ns. ff_1v89_n40c: 7.58 and
       8.33 ns. Bias power at tt_1v80_27c, band 1, Vc 0.75 V 0.533 mW (0.544 mW in run 2,
       whose line current there is 3 % higher).
   * - 6
     - Run 5 with three stage halves on vbp feeding the nfet replica, two plain and the
       feed-forward half.
     - tt_1v80_27c: 8.05 and 8.56 ns. ss_1v71_125c: 8.47 and 8.80 ns. ff_1v89_n40c: 7.54 and
       8.32 ns. Bias power at tt_1v80_27c, band 1, Vc 0.75 V 0.474 mW at the same line
       current. The psr bench gives 2.32, 5.75 and 4.62 ps (``signoff sim signoff/dll.toml psr
       --corner CORNER``). Not kept, because the model bench's monitor deck stopped at
       tt_1v80_27c with a time step too small at its first point, and at ff_1v89_n40c and
       125 C the model bench read bandwidth_pct 8.50 at a 450 MHz lock point in band 2 next to
       vbot.

A 5 % settling in one period needs a vbp pole near 400 MHz. The line's starving gates alone put
about 0.4 pF on vbp, so that pole needs about 1.3 mS of replica transconductance, which is five
to six line currents in the replica with no decoupling capacitor at all. That costs about
0.13 mW more, on a bias that already draws 0.48 mW against its budget of 0.4 mW at
tt_1v80_27c, and gives up the filtering of the line's switching ripple that holds the lock
points in place, so the budget is not met. The settling of run 2 stands as
the pole that the loop and the phase model must carry.

The replicas carry seven line currents, 0.42 mW at the tt_1v80_27c lock point of 33 uA, and
the rest of the bias (beta multiplier, tails, standing current, cascode bias and window levels)
draws about 0.12 mW. The budget of 0.4 mW therefore needs fewer halves on vbn, which run 6
shows to settle as fast and to cost 0.06 mW less, once the model bench runs cleanly on it.
