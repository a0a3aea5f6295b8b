===========================
Lock of the loop at 400 MHz
===========================

The transistor loop with the logic runs at 800 MHz in the loop bench. The same bench runs at
400 MHz with ``tclsh bench/loop.tcl 400e6`` (bench loop400, ``make loop400`` at every corner),
where clk_logic is 50 MHz and the monitor's miss window, as a share of the period, is at its
smallest. It must lock and then raise no miss in the 64 cycles from the lock flag to the
period step. Its rows are kept out of CI, because the clean-clone run of .ci/run at
commit 4eaa1ab, which held them at ff_1v89_n40c, took 82.5 CPU-minutes against 70. Every figure
is from the extracted line and the other blocks' schematics, with dll_ctrl in Icarus.

The table below gives each run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 60

   * - Run
     - What was run
     - Figures
   * - 1
     - The monitor with its fixed miss window, 17.8 ps at ff_1v89_n40c (0.007 T at 400
       MHz), at commit 5dddb26 (``signoff sim signoff/dll.toml loop400 --corner
       ff_1v89_n40c``).
     - The logic took band 3 and ramped. miss was read high at the logic's samples of cycles
       172 and 191, with the lock flag up from cycle 178, and after the second miss the logic
       went back to SEARCH at cycle 202 and was still searching when the run ended at cycle
       290. locked 0.
   * - 2
     - The monitor whose miss window follows the period (design failures 1.57), with the
       controls captured on the divider-selected clk_buf edge, at commit 161023f (``signoff
       sim signoff/dll.toml loop400 --corner C`` at each corner).
     - Locked in band 3 at every corner with the lock flag at cycle 122 and no miss from the
       lock flag to the period step, nor a reacquisition after it. Static error 16.0, 6.6 and
       18.7 ps at tt, ss and ff against miss windows of 74.7, 68.8 and 78.6 ps on the block
       bench. Smallest capture margin 389, 530 and 307 ps. Loop power 2.41, 2.26 and 2.62 mW.
   * - 3
     - As run 2, with the detector enable of design failures 1.58, captured by dll_core, and
       the loop deck's hint for the bias's window divider (design failures 1.59), at commit
       fde94c6 (``signoff sim signoff/dll.toml loop400 --corner C`` at each corner).
     - Locked in band 3 at every corner with the lock flag at cycle 122 and no miss from the
       lock flag to the period step. Static error 16.4, 6.6 and 22.6 ps at tt, ss and ff.
       Smallest capture margin 400, 546 and 316 ps. Loop power 2.15, 2.02 and 2.34 mW. The
       transients took 618, 563 and 817 s of ngspice with Icarus.
   * - 4
     - As run 3, with the bias of design failures 1.60 (tail loop at vmid, low-Vt difference
       mirror, standing current 0.59 of a tail), at commit e471bac (``signoff sim
       signoff/dll.toml loop400 --corner C`` at each corner).
     - Locked in band 3 at every corner with the lock flag at cycle 122 and no miss from the
       lock flag to the period step, nor a reacquisition after it. Static error 16.3, 6.7 and
       22.4 ps at tt, ss and ff. Smallest capture margin 399, 546 and 316 ps. Loop power 2.15,
       2.02 and 2.34 mW. The transients took 443, 429 and 643 s of ngspice with Icarus.
