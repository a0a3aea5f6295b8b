==================================
Attempts at logic_bench
==================================

The row asks every case of the logic bench to pass: dll_ctrl in Icarus, closed through cocotb
around the phase model with the block figures of each corner in ``tests/cases`` (schematic
figures of commit 6bf83d2). Every figure below comes from the model with the RTL, not from
transistors.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - Run
     - What was tried
     - Command
     - Figure
   * - 1
     - dll_ctrl of commit 1305497. Every case that is not about one band ran at 800 MHz at
       tt_1v80_27c. The detector's early threshold in the figures is 0.269 T at tt and
       0.406 T at ss against 0.05 T planned, so band 0 (first edge 0.918 ns at vtop) reads
       late at 800 MHz and search ends in FAIL.
     - ``tclsh bench/logic.tcl``
     - failures = 20, unknown_outputs = 0
   * - 2
     - Cases whose subject is not start-up (reset, loss of lock, long standby, wake time-out,
       release phase, registers, period changes) moved to the middle of band 1's range at tt
       (545 MHz). Start-up and standby stay at 400 and 800 MHz at every corner.
     - ``signoff sim signoff/dll.toml logic`` (commit e4a68ee)
     - failures = 6, unknown_outputs = 0
   * - 3
     - Diagnosis only: the same figures with the early threshold set to the planned 0.05 T,
       in a copy under ``build/logic/planned`` that is not committed.
     - ``DLL_FIGURES_DIR=build/logic/planned tclsh bench/logic.tcl``
     - failures = 0, unknown_outputs = 0
   * - 4
     - Model with pfd_clear released on a falling reference edge (commit ded799a), the cases of
       run 2 at 800 MHz beside band 1's period (58 cases), block figures of the detector of
       commit 16e4e69 (commit 15ee2a0).
     - ``signoff sim signoff/dll.toml logic``
     - failures = 0, unknown_outputs = 0

The six cases that fail in run 2 all stop on the early threshold. At 800 MHz no band is early at
tt_1v80_27c and ss_1v71_125c, so start-up and the two standby cases there end in FAIL. At
ss_1v71_125c and 400 MHz band 1 reads early by less than 2 ps and cannot hold 2.5 ns, so vc_low
steps to band 2 and the lock window is reached 192 input cycles after reset release (limit 150).
The faster band change loses lock as the period drifts below band 1's vtop end, and its new
search finds no early band at tt. Run 3 shows that the logic passes every case once the detector
meets its planned threshold.
