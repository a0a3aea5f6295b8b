==================================
Attempts at a cheaper line table
==================================

The model bench and the loop bench each measure the line's lock delay and its slope against
the period at points of Vc in every band (the line deck of bench/blocks.tcl), so CI runs that
deck eleven times. Each point starts from an operating point, reads one edge at a guessed
period, moves the period to the lock estimate and steps it by 2 % either way for three cycles
to read the slope. The deck of commit deec0c1 took 135 to 149 CPU-seconds at tt_1v80_27c on
the project's current machine, depending on the other work on it (``ngspice -b
blocks_line.sp`` on the deck that ``SIGNOFF_CORNER=tt_1v80_27c tclsh bench/loop.tcl`` wrote),
against a budget of 2 minutes a corner. Every figure below is on the extracted line.

1. Delay against the pulse width
================================

A fixed-period sweep of Vc would read every point of a band at the pulse width of that one
period, which stands for a lock point only if the delay at a lock point does not depend on the
pulse width. The line path of bench/line_path.tcl was run in band 1 at tt_1v80_27c with Vc
held at 0.735 V, near the 800 MHz lock point, for 30 cycles from the operating point at 100
time steps a cycle, with the high time of the clock source altered. The delay is ref to clk_0
on rising edges, the same for the last ten edges to 0.01 ps. The deck was a scratch copy of
the line path outside the repository, on the netlists of commit deec0c1.

The table below gives the delay for each period and high time.

+-------------+---------------+------------+
| Period (ps) | High time (ps)| Delay (ps) |
+=============+===============+============+
| 1250        | 562.5 (45 %)  | 1292.3     |
+-------------+---------------+------------+
| 1250        | 600           | 1273.8     |
+-------------+---------------+------------+
| 1250        | 625 (50 %)    | 1253.4     |
+-------------+---------------+------------+
| 1250        | 650           | 1224.5     |
+-------------+---------------+------------+
| 1250        | 687.5 (55 %)  | 1148.8     |
+-------------+---------------+------------+
| 1250        | 750 (60 %)    | pulses lost|
+-------------+---------------+------------+
| 1225        | 612.5 (50 %)  | 1249.1     |
+-------------+---------------+------------+
| 1275        | 637.5 (50 %)  | 1257.5     |
+-------------+---------------+------------+
| 1275        | 650           | 1246.7     |
+-------------+---------------+------------+

The delay at a lock point depends strongly on the pulse width. At a fixed period, 25 ps more
high time (and 25 ps less low time) shortens the delay by 20 to 29 ps, while 25 ps more period
at 50 % duty lengthens it by only 4 ps. With the high time held at 650 ps, 25 ps more low time
lengthens the delay by 22 ps. The delay of a rising edge therefore follows the low time before
it, as the line deck already assumes, and a band read at one period would carry an error that
grows with the distance of each point from that period's lock point. The fixed-period sweep was
not built.

A sweep of band 1 at 1.25 ns from 1.2 to 0.5 V over 100 cycles took 41.6 s, 0.38 s a cycle,
and an operating point of the line path takes 0.24 s, so a deck's cost is set by the cycles it
simulates, not by its operating points.

2. Runs
=======

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - Run
     - What was tried
     - Command
     - Figure
   * - 1
     - The line deck of commit deec0c1 at 50 time steps a cycle instead of 100, on a scratch
       copy of the tree. Against the deck at 100 steps in the same state, lock delays moved
       by up to 15 ps (band 3 at 0.70 V), and the period slopes of band 2 fell from 0.12 to
       0.20 to 0.06 to 0.17, with one slope of band 3 read as −0.16 and dropped. 100 steps
       are kept.
     - ``SIGNOFF_CORNER=tt_1v80_27c tclsh bench/blocks.tcl tracking``
     - tt: 126 CPU-seconds for the whole tracking run (line, pump, PFD and filter decks)
   * - 2
     - Four points a band (shares 1.0, 0.5, 0.25 and 0.0 of the window) instead of five, the
       guess of each point carried on in 1/delay along Vc at the spacing of the shares.
       Leaving out any one inner point of the tt table of commit deec0c1 moves the
       reciprocal cubic there by at most 0.45 % (band 0 at 1.00 V).
     - ``SIGNOFF_CORNER=CORNER tclsh bench/blocks.tcl tracking``
     - see section 3
   * - 3
     - Four points, with steps of two cycles instead of three and each step read on its
       first edge after the changed low phase instead of its second (scratch copy of the
       tree of commit 3c39100). The slopes fell with Vc in every band, to below zero in
       bands 2 and 3, and the drift over the steps grew about tenfold, so in band 3 no point
       kept a slope and the bench stopped at every corner. The first edge after a change
       still carries the line's response to the period before it.
     - ``SIGNOFF_CORNER=CORNER tclsh bench/blocks.tcl tracking``
     - tt: band 3 slopes 0.001 to −0.19 (0.11 to 0.20 with three cycles), deck 15 %
       cheaper; ss and ff alike; "band 3: no point gives the slope against the period"

3. Four points against five
===========================

The tables of run 2 were compared with those of commit deec0c1 at the lock points that the
phase model reads, from 400 to 800 MHz (the Vc where the lock delay is one period, the line
gain at a fixed period there and the period slope). The five-point tables come from
``SIGNOFF_CORNER=CORNER tclsh bench/blocks.tcl tracking`` at commit deec0c1 (at tt from the
block run inside ``SIGNOFF_CORNER=tt_1v80_27c tclsh bench/loop.tcl``), the four-point tables
from the block runs inside ``signoff sim signoff/dll.toml loop --corner tt_1v80_27c`` and
``SIGNOFF_CORNER=CORNER tclsh bench/loop.tcl`` at commit 3b142ac. The band ends (vtop and
vbot) are the same points in both and agree to 2 ps.

The table below gives the largest differences over every band that holds a lock point.

+---------------+-------------------+----------------------------+---------------------------+
| Corner        | Lock Vc           | Line gain at fixed period  | Period slope              |
+===============+===================+============================+===========================+
| tt_1v80_27c   | 2.0 mV (band 2,   | 3.1 % (band 2, 700 MHz);   | 0.150 to 0.120 (band 3,   |
|               | 800 MHz)          | 0.5 % at the 800 MHz lock  | 400 MHz); 0.193 to 0.192  |
|               |                   | point in band 1            | at 800 MHz in band 1      |
+---------------+-------------------+----------------------------+---------------------------+
| ss_1v71_125c  | 1.8 mV (band 3,   | 5.0 % (band 3, 400 MHz);   | 0.120 to 0.158 (band 3,   |
|               | 400 MHz)          | 0.3 % at the 800 MHz lock  | 400 MHz); 0.133 to 0.132  |
|               |                   | point in band 1            | at 800 MHz in band 1      |
+---------------+-------------------+----------------------------+---------------------------+
| ff_1v89_n40c  | 3.7 mV (band 2,   | 17.2 % (band 3, 400 MHz);  | 0.218 to 0.114 (band 3,   |
|               | 500 MHz)          | 2.2 % at the 800 MHz lock  | 400 MHz); 0.333 to 0.317  |
|               |                   | point in band 2            | at 800 MHz in band 2      |
+---------------+-------------------+----------------------------+---------------------------+

At tt and ss the two tables agree to a few tenths of a percent wherever the loop locks, and
the largest change, in band 3 at 400 MHz, comes with a change of the period slope there. At
ff_1v89_n40c the period slope of bands 2 and 3 scatters from point to point in both tables
(0.10 to 0.25 in band 3 on five points), and the fixed-period gain, which is the lock delay's
slope times one less the period slope, follows that scatter. The rows that read these figures
stay met, as the table below shows against the clean-clone CI run of commit b2d38b7 on five
points. The loop figures come from the runs of run 8 of doc/attempts/model_agreement.rst, and
the model rows from ``signoff sim signoff/dll.toml model --corner CORNER`` at commit 3b142ac,
which also runs each corner at 125 C.

+-------------------------------+--------------+--------------+--------------+
| Row (four points, b2d38b7)    | tt_1v80_27c  | ss_1v71_125c | ff_1v89_n40c |
+===============================+==============+==============+==============+
| model_agreement               | 0.5 (0.6) %  | 12.1 (12.1) %| 3.6 (3.1) %  |
+-------------------------------+--------------+--------------+--------------+
| acquire_800                   | 108 (109)    | 105 (105)    | 98 (98)      |
+-------------------------------+--------------+--------------+--------------+
| acquire_400                   | 108 (108)    | 117 (116)    | 100 (100)    |
+-------------------------------+--------------+--------------+--------------+
| harmonic_lock                 | 0 (0)        | 0 (0)        | 0 (0)        |
+-------------------------------+--------------+--------------+--------------+
| relock                        |              | 0 (0)        |              |
+-------------------------------+--------------+--------------+--------------+
| relock_hot, at 125 C          | 0 (0)        |              | 0 (0)        |
+-------------------------------+--------------+--------------+--------------+
| loop_bandwidth                | 3.17 (3.19) %| 1.83 (1.83) %| 4.32 (4.34) %|
+-------------------------------+--------------+--------------+--------------+

4. Time of the deck
===================

The decks of both tables were run again side by side, three at a time, with ``ngspice -b
blocks_line.sp`` on the decks that the runs of section 3 wrote, on the project's current
machine with other work on it (load about 6 on its 8 cores). The table below gives their CPU
time.

+---------------+------------------------+------------------------+
| Corner        | Five points (deec0c1)  | Four points (3b142ac)  |
+===============+========================+========================+
| tt_1v80_27c   | 149 s                  | 117 s                  |
+---------------+------------------------+------------------------+
| ss_1v71_125c  | 151 s                  | 124 s                  |
+---------------+------------------------+------------------------+
| ff_1v89_n40c  | 156 s                  | 132 s                  |
+---------------+------------------------+------------------------+

The deck on four points is 15 to 22 % cheaper and still reads 2 minutes or a little more under
that load. Every point takes one operating point and about 16 cycles of the line at 100 time
steps a cycle: three to five cycles to settle and one edge at a guessed period, two to three
cycles for that edge to leave the line, and eleven for the steps either side of the lock
estimate. The centring edge is needed because the guesses carried on from the points before
are 2 to 5 % off, and readings that far below lock gave low lock delays and high slopes in
the deck that came before run 5 of doc/attempts/model_agreement.rst.

5. Time steps of the line bench
===============================

The line bench (bench/line.tcl) reads the band ends from a 200 MHz or 100 MHz input at 400 time
steps a cycle, which is 12.5 or 25 ps. It was run at tt_1v80_27c on scratch copies of the tree
of commit deec0c1 with fewer steps, by hand (``SIGNOFF_CORNER=tt_1v80_27c tclsh
bench/line.tcl``), where 400 steps give the same figures as ``signoff sim signoff/dll.toml line
--corner tt_1v80_27c``. The table below gives the rows' figures and the CPU time of each run.

+-----------------+--------------+---------------+-----------------+------------+
| Steps a cycle   | span_low     | span_high     | overlap_min     | CPU time   |
+=================+==============+===============+=================+============+
| 400             | 0.7634 ns    | 5.1425 ns     | 26.18 %         | 81 s       |
+-----------------+--------------+---------------+-----------------+------------+
| 200             | 0.7654 ns    | 5.1471 ns     | 26.06 %         | 60 s       |
+-----------------+--------------+---------------+-----------------+------------+
| 100             | 0.7679 ns    | 5.1612 ns     | 25.69 %         | 42 s       |
+-----------------+--------------+---------------+-----------------+------------+
| 50              | 0.7714 ns    | 5.1876 ns     | 27.39 %         | 38 s       |
+-----------------+--------------+---------------+-----------------+------------+

Already at 200 steps the spans move by 2.0 and 4.6 ps, more than the 1 ps that a change of time
step may cost, so the bench keeps 400 steps. It takes 1.3 CPU-minutes a corner.
