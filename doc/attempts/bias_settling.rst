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

A 5 % settling in one period needs a vbp pole near 400 MHz. The line's starving gates alone put
about 0.4 pF on vbp, so that pole needs about 1.3 mS of replica transconductance, which is five
to six line currents in the replica with no decoupling capacitor at all. That costs about
0.13 mW more, on a bias that already draws 0.48 mW against its budget of 0.4 mW at
tt_1v80_27c, and gives up the filtering of the line's switching ripple that holds the lock
points in place, so the budget is not met. The settling of run 2 stands as
the pole that the loop and the phase model must carry.
