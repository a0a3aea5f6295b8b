======================================
Attempts at the mismatch-free spacings
======================================

Without mismatch every spacing of the buffered clocks (ref to clk_90, clk_90 to clk_180,
clk_180 to clk_270, clk_270 to clk_0) should lie within 1.5 ps of T/4 (312.5 ps at 800 MHz) at
every corner, so that the taps rows keep their margin for the random part. The taps bench run
with ``--samples 0`` prints them. Every figure below is from the extracted line of commit
987af18 unless named otherwise. The offsets are given in ps from T/4, in the order of the four
spacings.

1. Starting point
=================

``signoff sim signoff/dll.toml taps --corner CORNER --samples 0 --out DIR`` at commit 987af18
gave the offsets in the table below. Each corner locks in band 1.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Corner
     - Vc at lock
     - Offsets (ps)
   * - tt_1v80_27c
     - 0.749 V
     - +0.52 +3.54 −1.71 −1.03
   * - ss_1v71_125c
     - 0.791 V
     - −1.43 +1.78 +0.17 +0.92
   * - ff_1v89_n40c
     - 0.766 V
     - +0.14 +6.29 −3.24 −2.04

2. Where the ripple on vbn comes from
=====================================

Each stage kicks vbn and vbp through its starving devices' overlap capacitance when its
internal nodes swing. S1 to S8 switch once each an eighth of a period apart, so their kicks
repeat at eight times the input frequency and shift no spacing. Three stages break that
pattern. S0 switches on the same input edges as S4 and S8, from a sharp clock edge, and the
dummies S9 and S10 switch with S1 and S2. Their kicks repeat once a period, which gives vbn
the ripple at the input frequency of failures 1.49.

To separate them, the run folders of section 1 were copied and their cell netlists edited
outside the project. The gates of one group's starving devices were moved to their own bias
nodes, each driven from vbn or vbp by an ideal unity-gain source, so that the group still
saw the bias but its kicks no longer reached it. The taps bench was then run on the copy
(``tclsh bench/taps.tcl`` under the run's SIGNOFF variables and signoff's .spiceinit). The
table below gives the offsets.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Starving gates isolated
     - tt_1v80_27c
     - ss_1v71_125c
     - ff_1v89_n40c
   * - none
     - +0.52 +3.54 −1.71 −1.03
     - −1.43 +1.78 +0.17 +0.92
     - +0.14 +6.29 −3.24 −2.04
   * - S0
     - +0.65 +0.53 −1.71 +1.58
     - −1.06 +0.28 +0.08 +2.01
     - −0.56 +1.82 −2.58 +2.23
   * - S9 and S10
     - not run
     - not run
     - +1.99 +6.20 −0.97 −6.45
   * - S0, S9 and S10
     - +1.42 +0.43 −0.13 −0.98
     - −0.96 +0.51 +0.75 +0.67
     - +1.18 +1.60 +0.28 −1.49
   * - S0, S9 and S10, vbn only
     - +2.24 +0.79 −0.76 −0.84
     - −0.41 +0.80 +0.43 +0.76
     - +2.25 +1.81 −1.16 −1.23
   * - S1 to S8
     - not run
     - not run
     - +0.40 +9.13 −6.62 −2.43

S0's kicks carry most of the long clk_90 to clk_180 spacing, and those of S9 and S10 most of
the rest. With all three isolated by an ideal source, the largest offset is 1.60 ps at ff and
1.42 ps at tt. Isolating S1 to S8 instead makes it worse, because S0 and the dummies then ripple
vbn alone.

3. Attempts
===========

An ideal source is not a design, so the isolation was built from kit devices in the same
scratch copies. None of these reached 1.5 ps at every corner, and none was taken into the
product.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Run
     - What was tried
     - Figures (offsets in ps, or the bench's failure)
   * - 1
     - 0.5 pF and 1 pF MIM from vbn to vss in the bias (failures 1.52, commit e77abb4, before
       the bias changes of failures 1.50).
     - clk_90 to clk_180 at ff from 318.9 to 316.4 and 315.7 ps. At 1 pF supply_jitter read
       15.2 ps at ss_1v71_125c; at 0.5 pF the loop's model gain error at tt rose from 20.6 to
       23.7 %.
   * - 2
     - The gates of S0 and of S9 and S10 on their own bias nodes, each fed from vbn or vbp
       through an extra-high-resistance poly resistor (l = 17.5, 3.5 or 1.75 um, about 100, 20
       and 10 kohm), with none, 5 x 5 um or 7 x 7 um of MIM on the node.
     - 100 kohm alone: the search did not close at ff (best −63.9 ps at 0.732 V) and the
       spacings did not settle at tt (1.73 ps between edges 6 and 14). 20 kohm with 5 x 5 um:
       ff +2.92 +3.49 +0.03 −3.75, tt and ss not settled within the run. 10 kohm with 7 x 7 um:
       ff +2.03 +2.47 +0.50 −2.53. The node takes a group's own kicks in full, so S0's and S9's
       edges change shape, and the RC lags the bias after each search step.
   * - 3
     - The same groups on their own replica bias: for vbn a 8/0.6 um pfet on vbp and a 1.5/0.15
       um pfet into a 0.75/0.15 um and 3/0.6 um nfet diode, for vbp a 3/0.6 um nfet on vbn and
       a 0.75/0.15 um nfet into a 1.5/0.15 um and 8/0.6 um pfet diode, one stage half each.
     - tt +2.04 +1.28 −0.30 −1.76, ss −1.71 +1.15 +1.16 +0.78, ff +7.26 +3.72 −2.19 −7.24. A
       copy of one half settles to a level a few per cent from the shared bias, and at ff the
       spacings next to S0 and S9 follow their strength closely. The copies would also draw
       four stage halves of standing current.
   * - 4
     - S10, then S9 and S10, and then S0 with its starving gates on the rails (no starving, no
       kicks).
     - S10: tt +2.29 +2.22 −2.64 −0.68, ss −0.59 +1.28 −0.35 +1.02, ff +2.36 +4.19 −4.28
       −1.12. S9 and S10: ff −0.24 +4.50 −2.10 −1.53. S0, or S0 with S9 and S10: the search
       did not close at tt and ff (best −58.8 to −161.5 ps) and ss read −4.02 to −5.15 ps on
       ref to clk_90, because an unstarved S0 gives S1 a sharp input.

4. Where this leaves the row
============================

The offsets come from where S0 and the dummies sit in the period and from how strongly they
switch, and every passive change that removes one kick moves the spacings next to S0 and S9
by a few ps the other way. Only a stiff bias of their own, which the replica copies of run 3
did not give at the few per cent that ff needs, reached the target, and that costs standing
current against a power row that is already missed. The row stays open in signoff/pending
with the figures of section 1. The fine trim of the inner taps, set after lock by comparing
adjacent spacings on chip, removes the systematic part together with the random one.
