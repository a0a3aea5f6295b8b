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
   * - 5
     - Detector of commit 16e4e69 (early threshold near 0.05 T) on the netlists of run 4, loop
       bench of commit 4dc2b8d, on a clean copy of the tree. Band search keeps band 1, the
       lock flag rises at cycle 160 and the period steps at 208. The error reaches −1.6 ps at
       cycle 145 and then drifts towards about −26 ps, by 0.1 ps a cycle at the step, while Vc
       rises. The lock window of 64 cycles ends before the drift leaves 25 ps.
     - ``SIGNOFF_CORNER=ss_1v71_125c tclsh bench/loop.tcl``
     - ss: locked = 1, mean of the window −14.8 ps, worst −24.3 ps, 14.5 CPU-minutes
   * - 6
     - Netlists of commit 16e4e69, loop bench of commit 648fed2. ngspice reported the kit's
       poly resistor overflowing a power in the operating point (feed-forward resistor of the
       bias), which gmin stepping recovered from, and the bench stopped on that message after
       the whole transient. The bench now accepts that message in the operating point alone.
       Its figures, read again from the same waveform, showed the error still settling from
       +19.9 ps to −13.9 ps through the first half of a window that started 16 cycles before
       the lock flag, so the step again waits 64 cycles after the flag and the static error is
       the mean of the last 16 cycles of the window.
     - ``signoff sim signoff/dll.toml loop --corner tt_1v80_27c``
     - tt: no figures (bench exit 1)
   * - 7
     - Detector of commit 16e4e69 on the netlists of commit 6116a97, loop bench of commits
       91af1ef to 256a1de (step 64 cycles after the lock flag, static error from the last 16
       cycles), block figures of commit cb9f0c6 at ss. Band 1 at tt and ss, band 2 at ff. At ss
       the error settles towards the edge of the window, with a drift of −0.19 ps between the
       halves of the last 16 cycles and a line_en margin of 0.50 ps at the input latch.
     - ``signoff sim signoff/dll.toml loop --corner CORNER``
     - tt: locked = 1, 13.6 ps, worst −13.9 ps, 18.4 CPU-minutes;
       ss: locked = 1, 24.4 ps, worst −24.5 ps, 18.0 CPU-minutes;
       ff: locked = 1, 6.4 ps, worst 7.9 ps, 20.1 CPU-minutes
   * - 8
     - Run 7 again at tt and ss on commit 03824cc (block figures of commit b5f1d0c) with less
       load on the machine. Every loop figure is as in run 7. The lock monitor with a window
       of 2 % of the period was not yet in the tree.
     - ``signoff sim signoff/dll.toml loop --corner CORNER``
     - tt: locked = 1, 13.6 ps, 16.3 CPU-minutes; ss: locked = 1, 24.4 ps, 15.4 CPU-minutes
   * - 9
     - The resized line of doc/failures.rst 1.47, drawn, with the bias unchanged (commit
       e77abb4 and the working tree after commit 91b7ac4).
     - ``signoff sim signoff/dll.toml loop --corner C``
     - tt locked; ss in band 0 with a static error of 24.6 ps and locked 0; ff stopped in its
       operating point (doc/failures.rst, 1.50 and 1.51)
   * - 10
     - Band 1 at about 0.7 of band 0's current, the loop deck with 1 Tohm shunts, finger C at
       2.01 um and the standing current at 0.58 of a tail (commit 45e3bcd).
     - clean-clone run of ``.ci/run`` at commit eea043a
     - locked at every corner in band 1, static error 12.3, 15.5 and 12.0 ps

Since run 7 the row is met at every corner with band search on the early flag, but the
margin at ss_1v71_125c is 0.5 ps. The loop there settles at about −24.5 ps with Vc still
rising slowly. The pump's up current exceeds its dn current by 2.7 % at 0.7 V in the block
figures of run 5, which over the PFD's reset overlap of 386 ps accounts for about 10 ps of
that offset. The rest has not been traced.
