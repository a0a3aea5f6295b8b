==================================
Attempts at lock_every_corner
==================================

The row asks the transistor loop at 800 MHz to hold its phase error within 2 % of the period
(25 ps) over the 64 cycles before the period step, at every corner, with dll_ctrl acting
through the loop bench's co-simulation from reset. Every run below is on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - Run
     - What was tried
     - Command
     - Figure
   * - 1
     - Netlists of commit 908354b, 64 time steps a cycle. At ss_1v71_125c the detector's
       early flag stays low in the band 1 and band 0 tests, so band search ends in FAIL
       60 cycles after reset release.
     - ``signoff sim signoff/dll.toml loop --corner ss_1v71_125c``
     - ss: locked = 0, cal_fail = 1
   * - 2
     - Same netlists. At ff_1v89_n40c the lock flag rose at cycle 124, the monitor then flagged
       misses at cycles 137 and 150 and the logic searched the bands again. The clk_0 period
       jumped by up to 50 ps from cycle to cycle, which a run of the same loop at 200 time
       steps a cycle showed to be trap ringing on the bias nodes, not the circuit. The bench
       now takes 100 steps a cycle.
     - ``signoff sim signoff/dll.toml loop --corner ff_1v89_n40c``
     - ff: locked = 0 (run ended at 300 cycles)
   * - 3
     - Netlists of commit b8181c1, 100 time steps a cycle. Band 1 at tt, band 2 at ff.
     - ``signoff sim signoff/dll.toml loop --corner CORNER``
     - tt: locked = 1, 9.4 ps; ff: locked = 1, 6.5 ps
   * - 4
     - Netlists of commit 6116a97 with the loop bench of commit 5622310, run on a clean copy of
       the tree. The bench resets for 4 cycles, steps the period 48 cycles after the lock flag,
       records 36 cycles after the step, stops at 250 cycles and factors with KLU, so a corner
       takes 235 cycles. Band 1 at both corners, flag at cycle 144.
     - ``SIGNOFF_CORNER=CORNER tclsh bench/loop.tcl``
     - tt: locked = 1, 7.20 ps, 15.2 CPU-minutes; ff: locked = 1, 9.07 ps, 17.3 CPU-minutes

The row is missed at ss_1v71_125c only through band search, whose early test reads late in
every band because the detector's early threshold is several times its planned 0.05 T.
