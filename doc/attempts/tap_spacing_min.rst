==================================
Attempts at tap_spacing_min
==================================

The row asks every one of 20 mismatch samples at each corner for a smallest spacing of adjacent
output clocks of at least 86 degrees at 800 MHz, with the line's delay searched to one period in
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
     - smallest 83.22 deg (tt_1v80_27c sample 1), 85.79 deg (ss_1v71_125c sample 2), 83.98 deg
       (ff_1v89_n40c sample 1); σ of a spacing 5.8 to 7.4 ps; 5 of 20 ss samples give no
       figure, because band 0's first edge at vtop (1187.7 to 1211.3 ps) is not early

Without mismatch no spacing is more than 4.7 ps from a quarter period at any corner
(``SIGNOFF_CORNER=CORNER tclsh bench/taps.tcl``, same blocks), so the misses come from the random
part, whose σ of 5.8 to 7.4 ps a spacing is about twice the 3.0 ps budgeted.
