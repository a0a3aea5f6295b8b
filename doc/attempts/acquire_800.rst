==================================
Attempts at acquire_800
==================================

The row asks the phase model, closed around dll_ctrl in cocotb, to bring the phase error inside
2 % of the period within 150 input cycles of reset release at 800 MHz, worst of eight start
phases. Every figure below comes from the model with block figures that the same run measured
on the schematic. A run that ends in FAIL never settles and reads as its length, 400 cycles.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - Run
     - What was tried
     - Command
     - Figure
   * - 1
     - Netlists of commit 23dfb0b in a clean export. The detector's early threshold reads
       0.269 T at tt and 0.406 T at ss. Band 0's first edge at vtop is 0.918 ns at tt, 4 ps
       longer than the early limit, so search ends in FAIL at tt and ss.
     - ``signoff sim signoff/dll.toml model --corner CORNER``
     - tt 400, ss 400, ff 83
   * - 2
     - Netlists of commit a3deb91: line re-centred, faster bias. Band 0's first edge at vtop
       falls to 0.703 ns at tt, so tt acquires. At ss the early threshold is 0.413 T and no
       band reads early.
     - ``SIGNOFF_CORNER=CORNER tclsh bench/model.tcl``
     - tt 82, ss 400, ff 86
   * - 3
     - Netlists of commit cdf95b8: new bias, pump at 4.7 line currents. At ss band 0's first
       edge at vtop is 0.66 T, a gap of 0.34 T against the 0.413 T threshold, and band 1's
       gap is 0.19 T, so search ends in FAIL.
     - ``SIGNOFF_CORNER=CORNER tclsh bench/model.tcl``
     - tt 89, ss 400, ff 83
   * - 4
     - Detector of commit 16e4e69 (early threshold 0.045 to 0.055 T), block figures of commits
       2783cae (tt, ss) and cb9f0c6 (ff).
     - ``signoff sim signoff/dll.toml model --corner CORNER``
     - tt 96, ss 106, ff 99

Until run 3 the row was missed at ss_1v71_125c through the detector's early threshold, then
about eight times its planned 0.05 T. Run 4 meets it at every corner with band 1 kept at ss.
