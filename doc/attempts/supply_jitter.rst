=========================
Attempts at supply_jitter
=========================

The row asks for at most 15 ps peak to peak of clk_0 against clk_in at 800 MHz with 25 mV peak
to peak at 100 MHz on the IP's supply. The psr bench holds Vc at the lock point that
``line_path::find_vc`` finds, on the filter capacitor charged through 10 Mohm, and splits the
jitter into the input buffer (clk_in to clk_buf), the gate and line (clk_buf to s8) and the tap
buffer (s8 to clk_0). Every figure is from the schematic, run by hand with
``SIGNOFF_CORNER=CORNER tclsh bench/psr.tcl``.

The table below gives each attempt with its figures at tt_1v80_27c unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Run
     - What was tried
     - Figures
   * - 1
     - Line with 8 um starving pfets, bias with an open-loop degenerated pair, vbn fed from its
       own pfet mirror, 5 x 5 um decoupling on vbp.
     - jitter_pp 43.0 ps: line 31.6 ps, tap buffer 11.2 ps, input buffer 0.3 ps. A DC step of
       25 mV moves the path by -17.0 ps, so most of the ripple figure comes from the bias at
       100 MHz, where vbn moved 5 mV peak to peak and vbp followed the supply by 83 %.
   * - 2
     - Diagnosis only: the same deck with constant currents in place of the feeds of the two
       replica diodes, which no design can use.
     - jitter_pp 10.3 ps: line 2.5 ps, tap buffer 7.7 ps. The line and its replicas reject the
       ripple; the tap buffers alone take most of the limit.
   * - 3
     - vmid decoupled ratiometrically or to vdd, so that the pair's output falls with the supply
       at 100 MHz as well as at DC.
     - jitter_pp 26.5 to 27.2 ps against 30.2 ps without it. The line's part in phase with the
       ripple fell from 20.6 ps to 9.0 to 15.1 ps, but vbp and vbn lag the pair's output by
       about 45 degrees at 100 MHz, so most of the change arrives out of phase.
   * - 4
     - Small pair tails, vbp's sink cascoded on a decoupled bias, vbn fed from stage halves on
       vbp, finger A's switch held by vtop, 12 x 12 um decoupling on vbp (commit 0b924b0).
     - tt_1v80_27c: 20.3 ps (line 11.2, tap 8.8). ss_1v71_125c: 22.1 ps (line 12.4, tap 9.8).
       ff_1v89_n40c: 19.0 ps (line 13.3, tap 8.1). DC steps of 25 mV: -4.1, -10.8 and 1.7 ps.

The remaining error of the line comes from supply ripple that reaches the pair's output diode
through the tails' drain junctions and from the vbp node, which lags the supply at 100 MHz.
Its pole with the line's gates is estimated near 130 MHz from the replica's transconductance
and the gate load. The tap buffers' 8 to 10 ps is plain
CMOS delay and would need a line with a positive slope of the same size to cancel it.
