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
   * - 5
     - Difference mirror of the V-to-I pair (XMDA, XMDB) in low-Vt nfets of the same size, so
       ia sits 0.12 V lower and XMA1 has more drain room at vbot. The rest of the netlists, the
       benches and the model are those of commit 85c2ffa. Not kept, because it stretches the
       slow end of every band at every corner.
     - ``signoff sim signoff/dll.toml model --corner CORNER``, and ``--corner ff_1v89_n40c
       --at temp=125``
     - ff_1v89_n40c at 125 C: band3_vbot_delay_ns 5.10, relock 0. tt_1v80_27c:
       acquire_cycles_400 400, two start phases end in FAIL after 96 cycles of TRACK.
       ff_1v89_n40c: bandwidth_pct 6.61, band 2 holds 400 MHz at 0.657 V with beta 0.26.
   * - 6
     - Difference mirror in nfets 1.5/0.5 um.
     - as run 5
     - ff_1v89_n40c at 125 C: band3_vbot_delay_ns 4.42, relock 0. acquire_cycles_800,
       acquire_cycles_400 and bandwidth_pct at tt_1v80_27c 95, 132 and 2.30 %, at
       ff_1v89_n40c 99, 97 and 3.88 %.
   * - 7
     - Run 6 with the tail replica XMQO as one tail unit over twice the resistor, which takes
       0.014 mW off the bias at tt and moves the line current by under 0.2 % (DC operating
       point of the bias with the line as its load).
     - as run 5
     - ff_1v89_n40c at 125 C: band3_vbot_delay_ns 4.55, relock 0. tt_1v80_27c 95, 131 and
       2.77 %, ff_1v89_n40c 99, 96 and 3.79 %. ss_1v71_125c: acquire_cycles_400 164,
       because the band 3 point at 0.808 V lost its first pulses, read 2.25 ns and was left
       out, so the model's delay stays near 2.40 ns from 0.95 to 0.85 V and TRACK takes 88
       cycles.
   * - 8
     - Difference mirror in nfets 2/0.5 um, tail replica as in run 4. Kept at first and
       taken back after run 10.
     - as run 5
     - ff_1v89_n40c at 125 C: band3_vbot_delay_ns 4.75, relock 0. tt_1v80_27c 95, 132 and
       2.23 %, ss_1v71_125c 105, 129 and 1.83 %, ff_1v89_n40c 101, 98 and 4.28 %.
       harmonic_locks 0 and relock 0 at every corner.
   * - 9
     - Run 8 with the tail replica of run 7.
     - as run 5
     - ff_1v89_n40c at 125 C: band3_vbot_delay_ns 4.77, relock 0. ss_1v71_125c 105, 134
       and 1.46 %. tt_1v80_27c: bandwidth_pct 5.89, because the band 2 point at vbot read
       2.89 ns against 2.64 ns in run 8 and put a 400 MHz lock point at 0.580 V with beta
       0.23. Not kept.
   * - 10
     - Run 8 with the line deck that reads every point within 1 % of lock and takes the
       local period slope (run 5 of the attempts at model_agreement). Not kept.
     - ``signoff sim signoff/dll.toml model --corner CORNER``
     - ff_1v89_n40c at 125 C: band3_vbot_delay_ns 4.69, relock 0. ff_1v89_n40c:
       bandwidth_pct 5.83, at 525 MHz in band 1 at 0.584 V, 6 mV above vbot, with kdl
       −5.54 ns/V and beta 0.233. tt_1v80_27c: the monitor deck's first time step failed.
   * - 11
     - The 1/0.5 um difference mirror of run 4 with the line deck of run 10. Kept.
     - as run 10
     - ff_1v89_n40c at 125 C: band3_vbot_delay_ns 4.05, relock 0. ff_1v89_n40c: acquire
       97 and 94 cycles, bandwidth_pct 4.97 at 550 MHz in band 1 at 0.584 V (beta 0.204).
       tt_1v80_27c: 95 and 104 cycles, 2.87 %, relock 0.

Band 3 fell short at ff_1v89_n40c and 125 C because XMA1, the Vc side of the V-to-I pair, went
into triode at vbot. The low-Vt pfet needs almost no gate drive there, so its source sat only
0.11 V above ia, the diode node of the difference mirror. The pair's current difference at vbot
fell from 4.7 uA at −40 C to 3.0 uA, and il, which is the standing current less that
difference, rose by half. vtop and vbot do not move with temperature. The rest comes from the
replica sink XMKP, whose line current per unit of il rose from 1.39 at −40 C to 1.79, because
its 36 um width falls in another model bin than the finger diodes and its drain sits 0.3 V
higher at 125 C. These figures are from DC operating points of the bias with the line as its
load.

In run 4 the figure of 2.399 ns is partly the model bench's own. The vbot point of band 3 lost
its stretched edge, so the bench took the period slope of 0.68 from the 0.893 V point and
turned a delay of 3.18 ns at a 3.55 ns period into a lock delay of 2.40 ns. The line bench
reads 4.23 ns at the same corner and temperature (``signoff sim signoff/dll.toml line --corner
ff_1v89_n40c --at temp=125``). Runs 7 and 9 show that acquire_cycles_400 and bandwidth_pct
still move by tens of percent between netlists whose line currents differ by 0.2 %, wherever a
band 2 or band 3 point loses pulses or reads a large period slope.

With the line deck of run 10 the band 3 vbot end at ff_1v89_n40c and 125 C reads 4.05 ns on
the 1 um mirror, so the wider mirror is not needed for the row, and it raises the loop gain at
the slow end of band 1, where the bandwidth row has the least margin.

Wherever the loop acquires, relock takes no cycles, because the droop moves the line by well
under a picosecond.
