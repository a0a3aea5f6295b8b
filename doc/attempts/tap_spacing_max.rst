==================================
Attempts at tap_spacing_max
==================================

The row asks every one of 20 mismatch samples at each corner for a largest spacing of adjacent
output clocks of at most 94 degrees at 800 MHz, with the line's delay searched to one period in
the band that band search picks. Every run below is on the schematic, with the line, stage, tap
buffer, input buffer and bias of commit 350f0c8.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - Run
     - What was tried
     - Command
     - Figure
   * - 1
     - The line as it stands. Spacings read at edge 6 after the clock starts, Vc searched to
       0.2 ps or 0.5 mV, band picked by first-edge band tests at vtop.
     - ``signoff sim signoff/dll.toml taps -j 2`` (three corners, 20 samples each)
     - largest 94.39 deg (tt_1v80_27c sample 20), 94.34 deg (ss_1v71_125c sample 10), 94.58 deg
       (ff_1v89_n40c sample 20); 5 of 20 ss samples give no figure (band search finds no early
       band)

Without mismatch the spacing from clk_90 to clk_180 is already 317.1 ps at ff_1v89_n40c (band 1),
4.6 ps above a quarter period, against 3 ps budgeted for the systematic part
(``SIGNOFF_CORNER=ff_1v89_n40c tclsh bench/taps.tcl``, same blocks). At tt_1v80_27c and
ss_1v71_125c no spacing is more than 2.4 ps from a quarter period.
