================================
Attempts at the early threshold
================================

Band search keeps the slowest band whose first feedback edge leads the next reference edge by
at least 5 % of the period. The detector's early flag makes that test, so its threshold must be
0.05 T ± 0.01 T at each band's vtop current at every corner, set by a drawn MIM ramp
capacitor (review of the first loop, finding F1). The detector's block bench measures the
line delay D of each band at vtop with the real line path and bias, bisects the smallest gap t
that reads early, and prints t / (D + t), the fraction of the period for which that band's vtop
delay leaves exactly the gap t. Every figure below is from the schematic.

1. Design
=========

The early ramp is a copy of the line current onto a node of about 20 fF at tt. A kit nfet
clamp holds the node near 0 V until the feedback edge, and the early flop samples it on the
deciding reference edge, so the flop's input stage is the comparator. The ramp current, the
node capacitance and the flop's setup time all move with the corner, and only their sum has to
follow the line delay. Two effects set the shape across the bands. The copy's nfet mirror leaves
saturation at the top bands' currents, so band 0 gets less ramp current per line current than
band 3, which adds a part that does not scale with current, as the line delay has. The clamp's
release and the flop's setup add a fixed time. A fit of run 10's thresholds in bands 0 and 3 to
A / I_line + B gives B = 14.9 ps at tt, 18.0 ps at ss and 10.3 ps at ff.

The ramp node was measured by an AC probe at 0.6 V on the detector alone, with the clamp open
and 30 uA of line current, once whole and once with each part removed (scratch decks cap_fin
in build/detector/r2, outside CI). The table below gives the result for the committed design.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25 25

   * - Corner
     - Node
     - MIM capacitor
     - Ramp fingers
     - Clamp
   * - tt_1v80_27c
     - 19.9 fF
     - 6.8 fF
     - 7.1 fF
     - 4.5 fF
   * - ss_1v71_125c
     - 35.7 fF
     - 8.4 fF
     - 20.7 fF
     - 5.0 fF
   * - ff_1v89_n40c
     - 17.5 fF
     - 5.5 fF
     - 6.5 fF
     - 4.0 fF

At ss the fingers load the node about three times as much as at tt. The likely cause is their
gate-drain capacitance, which the mirror multiplies because the diode node gearly follows the
ramp, but this was not checked separately. The MIM capacitor is a third of the node at tt and
ff and a quarter at ss.

2. Runs
=======

The table below gives every design that was run. Runs 3 and 10 are the block bench at three
corners (``make block TB=tb_dll_fast_lock CORNER=...``). The scratch runs put the detector
alone on an ideal current source at each band's vtop current and bisect the gap the same way,
with the band currents and delays of the run named in each row. They are outside CI. The
fractions are given for bands 0 to 3.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - Run
     - What was tried
     - Command
     - Figures
   * - 1
     - Detector of the first loop: four line-matched mirror fingers with a cascode and a
       steering switch onto a 1 x 1 um MIM, skewed inverter comparator. Figures from the review
       of the first loop, finding F1.
     - block bench of the first loop at tt, and a deck of bias and detector in band 0
     - early = 0 up to 0.26 T at tt and 0.3 T at ss
   * - 2
     - Previous round, variant i9: one line current copied into an l = 0.15 um diode,
       11 fingers onto a 1.65 x 1.65 um MIM, clamp 6 um wide, early flop clocked through a kit
       clock gate. Band currents and delays from an earlier line characterisation.
     - gen.py, variant i9, in build/detector/design, outside CI
     - tt 0.048, 0.051, 0.050, 0.050; ss 0.049, 0.051, 0.055, 0.057; ff 0.047, 0.046, 0.046,
       0.039
   * - 3
     - As run 2 with the clamp's junction area for 6 um and 0.5 fF of wire on gearly. The
       bench read the near flag before it settled at ss and its bisection steps were 0.002 T.
     - block bench, three corners
     - tt 0.047, 0.049, 0.051, 0.051; ss 0.047, 0.049, 0.054, 0.058; ff 0.044, 0.046, 0.046,
       0.040
   * - 4
     - As run 3, early clock through one more kit buffer, MIM 2.4 x 2.4 um. Bands 0 and 3,
       band 0 at the delay and current of run 3, band 3 at the earlier characterisation.
     - gen2.py in build/detector/r2, scratch
     - ss below 0.03 and 0.046; ff below 0.03 and 0.031
   * - 5
     - As run 3 with diode and fingers 2 um wide at l = 0.3 um, MIM 1 x 1 um. Bands 0 and 3,
       band 3 at the earlier characterisation.
     - gen2.py, scratch
     - tt 0.052 and 0.067; ss 0.053 and 0.070; ff 0.051 and 0.059
   * - 6
     - Diode and fingers 1 um wide at l = 0.3 um, 11 fingers, MIM 1 x 1 um. Delays and
       currents of run 3, ff band 3 estimated (19.4 uA, 1.92 ns).
     - gen2.py, scratch
     - tt 0.053, 0.049, 0.049, 0.052; ss 0.055, 0.052, 0.052, 0.055; ff 0.048, 0.046, 0.046,
       0.048
   * - 7
     - As run 6 with a clamp 3 um wide and MIM 1.3 x 1.3 um, bands 0 and 3, band 3 at an
       estimate from band 2 of run 3.
     - gen2.py, scratch
     - band 0 below 0.03 at every corner; band 3 tt 0.039, ss 0.039, ff 0.035
   * - 8
     - As run 6 with 15 fingers and MIM 1.6 x 1.6 um, for a larger MIM share.
     - gen2.py, scratch
     - tt 0.049, 0.046, 0.049, 0.050; ss 0.050, 0.048, 0.052, 0.053; ff 0.045, 0.044, 0.045,
       0.046
   * - 9
     - As run 8 with MIM 1.75 x 1.75 um.
     - gen2.py, scratch
     - tt 0.052, 0.048, 0.051, 0.052; ss 0.052, 0.050, 0.054, 0.056; ff 0.046, 0.045, 0.047,
       0.048
   * - 10
     - As run 8 with MIM 1.7 x 1.7 um, the committed design. Bench reads the flags 1.4 ns after
       the deciding edge and bisects in steps of 0.0003 D.
     - block bench, three corners
     - see section 3

Run 4 shows that a later sampling clock lowers the threshold at every corner by about the same
fraction and leaves the spread between ss and ff as it was. Runs 5 and 6 show that the short
fingers were the cause of the low ff figures in band 3, because at l = 0.15 um their current
rose with the ramp voltage more at ff than at ss. Run 7 shows that the clamp's width sets a large
part of the fixed part of the threshold through its release.

3. Result
=========

The table below gives the early threshold of run 10 as a fraction of the period, from
``make block TB=tb_dll_fast_lock CORNER=...`` at each corner on the schematic, commit
16e4e69. The bisection step is 0.0003 D.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner
     - Band 0
     - Band 1
     - Band 2
     - Band 3
   * - tt_1v80_27c
     - 0.0506
     - 0.0472
     - 0.0503
     - 0.0514
   * - ss_1v71_125c
     - 0.0517
     - 0.0495
     - 0.0531
     - 0.0548
   * - ff_1v89_n40c
     - 0.0455
     - 0.0446
     - 0.0463
     - 0.0458

Every band is inside 0.04 to 0.06 at every corner, with at least 0.0046 T to spare (ff band 1).
The band's vtop delay and current, and the threshold in picoseconds, are given in the next
table, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner
     - Band 0
     - Band 1
     - Band 2
     - Band 3
   * - tt_1v80_27c
     - 0.705 ns, 78.9 uA, 37.6 ps
     - 0.879 ns, 56.1 uA, 43.5 ps
     - 1.200 ns, 35.7 uA, 63.5 ps
     - 2.016 ns, 19.0 uA, 109.3 ps
   * - ss_1v71_125c
     - 0.869 ns, 63.7 uA, 47.4 ps
     - 1.010 ns, 51.2 uA, 52.5 ps
     - 1.287 ns, 34.3 uA, 72.2 ps
     - 2.072 ns, 18.3 uA, 120.1 ps
   * - ff_1v89_n40c
     - 0.606 ns, 89.8 uA, 28.9 ps
     - 0.803 ns, 58.4 uA, 37.5 ps
     - 1.143 ns, 36.4 uA, 55.6 ps
     - 2.028 ns, 19.2 uA, 97.3 ps

The near window and the hand-over come from the same run and are given in the next table.
The hand-over runs at a gap of 0.8 of the window, and its margin is the time from the fall of
busy to the fb edge of the same cycle. The early ramp changes neither the window nor the
hand-over, whose figures at tt and ff equal those of run 3.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner
     - Band 0
     - Band 1
     - Band 2
     - Band 3
   * - tt_1v80_27c, window
     - 0.351 T
     - 0.332 T
     - 0.323 T
     - 0.312 T
   * - tt_1v80_27c, margin
     - 393 ps
     - 563 ps
     - 988 ps
     - 2077 ps
   * - ss_1v71_125c, window
     - 0.381 T
     - 0.364 T
     - 0.354 T
     - 0.340 T
   * - ss_1v71_125c, margin
     - 261 ps
     - 462 ps
     - 822 ps
     - 1839 ps
   * - ff_1v89_n40c, window
     - 0.312 T
     - 0.300 T
     - 0.294 T
     - 0.278 T
   * - ff_1v89_n40c, margin
     - 593 ps
     - 626 ps
     - 1088 ps
     - 2319 ps

busy falls 552 ps (tt), 760 ps (ss) and 437 ps (ff) after the deciding ref edge, and ramp
falls within 12.4 ps, 16.5 ps and 10.5 ps of it. The near window at ff is below 0.3 T in bands
2 and 3, which the near ramp sets and this work did not change.

The detector's supply current, averaged over one period from the start of the ramp and over one
period of tracking after the hand-over, is given in the next table, from the same run. The early
ramp's share while ramping was found by running the detector alone on an ideal line current, at
the same gap and period, with and without the early copy (scratch decks icur in
build/detector/r2, outside CI). That share is zero before start and after the hand-over.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner, band
     - Ramp
     - Tracking
     - Early ramp's share of the ramp
   * - tt_1v80_27c, band 0
     - 856 uA
     - 385 uA
     - 328 uA
   * - tt_1v80_27c, band 3
     - 344 uA
     - 137 uA
     - 147 uA
   * - ss_1v71_125c, band 0
     - 620 uA
     - 332 uA
     - 209 uA
   * - ss_1v71_125c, band 3
     - 330 uA
     - 132 uA
     - 144 uA
   * - ff_1v89_n40c, band 0
     - 1015 uA
     - 415 uA
     - 392 uA
   * - ff_1v89_n40c, band 3
     - 349 uA
     - 142 uA
     - 148 uA

The tracking current contains the line current that the bias sinks through the detector's
diode and the detector's logic, which switches on every ref and fb edge.
