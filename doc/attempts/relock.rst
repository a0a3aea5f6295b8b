==================================
Attempts at relock
==================================

The row asks the phase model, closed around dll_ctrl in cocotb, to hold the phase error inside
2 % of the period from at most 32 input cycles after the logic edge that takes the wake. The run
acquires, holds lock, stands by for 10 us with the hold leakage that the same run measured, and
wakes, at 400 and 800 MHz and two start phases. A run that cannot acquire before standby reads as
its length, 160 cycles. Every figure comes from the model with schematic block figures.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - Run
     - What was tried
     - Command
     - Figure
   * - 1
     - Netlists of commit 23dfb0b in a clean export, at 125 C. At tt and ss the loop never
       acquires at 800 MHz (see the attempts at acquire_800), so there is no lock to wake into.
     - ``signoff sim signoff/dll.toml model --corner CORNER``
     - tt 160, ss 160, ff 0
   * - 2
     - Netlists of commit a3deb91. tt and ff ran at their own temperature.
     - ``SIGNOFF_CORNER=CORNER tclsh bench/model.tcl``
     - tt 0, ss 160, ff 0
   * - 3
     - Netlists of commit cdf95b8. The droop in 10 us is 0.12 mV at ss, so a loop that has
       acquired stays inside the window through the wake.
     - ``SIGNOFF_CORNER=CORNER tclsh bench/model.tcl``
     - tt 0, ss 160, ff 0
   * - 4
     - Detector of commit 16e4e69, block figures of commit 2783cae at tt and ss and of commit
       cb9f0c6 at ff, all three corners at 125 C. tt and ss acquire and relock at once. At ff_1v89_n40c and 125 C band 3 reaches
       only 2.399 ns at vbot (printed as band3_vbot_delay_ns by the same run), so at 400 MHz
       the logic tracks in band 3 until vc_low and ends in FAIL, and both 400 MHz runs read
       160. At −40 C the same corner reaches 6.33 ns, so the line bench, which holds the
       corner at −40 C, does not show it.
     - ``signoff sim signoff/dll.toml model --corner ff_1v89_n40c``
     - tt 0, ss 0, ff 160

Wherever the loop acquires, relock takes no cycles, because the droop moves the line by well
under a picosecond. The row now follows the range of band 3 at the fast process and the hot
end, which needs a longer vbot end from the bias (a lower vbot or a smaller band 3 unit).
