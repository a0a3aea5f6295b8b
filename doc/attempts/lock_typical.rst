==================================
Attempts at lock_typical
==================================

The row asks the transistor loop at 800 MHz, tt_1v80_27c, to hold its phase error within 2 %
of the period (25 ps) over its last 64 cycles. Every run below is on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - Run
     - What was tried
     - Command
     - Figure
   * - 1
     - First closed loop. Tap buffers of four inverters, pump current twice the line current,
       ramp only when the first gap exceeds the window (none was asserted).
     - ``tclsh bench/loop.tcl`` (SIGNOFF_CORNER unset, so tt_1v80_27c)
     - locked = 1, static phase error 14.5 ps, lock at cycle 94, 4.63 mW
   * - 2
     - Tap buffers of three inverters (review finding R10), ramp from the start of RAMP until
       the first decision, band 0 unchanged.
     - ``signoff sim signoff/dll.toml loop --corner tt_1v80_27c``
     - locked = 0, worst of the last 64 cycles −27.8 ps, static phase error 24.0 ps, 4.71 mW
   * - 3
     - Pump current four times the line current, detector mirrors off after the hand-over,
       band 0 at 4.6 times I_vc, repaired lock monitor.
     - ``signoff sim signoff/dll.toml loop --corner tt_1v80_27c``
     - locked = 1, static phase error 7.96 ps, lock at cycle 39, 4.55 mW
