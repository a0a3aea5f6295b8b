=================================
Attempts at a cheaper CI run
=================================

The whole CI run was estimated at about 110 CPU-minutes against its budget of 70, with the loop
bench at 11.4 CPU-minutes a corner, the model bench at 4.1 a run over eight runs, the taps bench
at about 20 s a sample over 60 samples and the psr bench at 2.0 a run over six runs. A change
was kept only where no figure that a row judges moved by more than 1 ps or 1 % (0.1 deg for the
taps figures), against a run of the unchanged bench at the same corner in the same tree. Every
figure below is on the extracted line with the other blocks from their schematics, and every
CPU time is user and system time of the whole command on the project's current machine with
other work on it.

The unchanged benches are those of commit fcc04f2. The loop run at tt_1v80_27c was made in
the tree, and the runs at ff_1v89_n40c and of the psr bench on a copy of that commit
(``git archive``) holding the same layout and extracted line.

1. Block run of the loop bench
==============================

The loop bench compares its transistor step with the phase model's step at the corner's block
figures. Those figures came from the model bench's own script (``tclsh bench/blocks.tcl
tracking``), started beside the transient, and its line deck read four points in every band
although the model's step stays in the band that the loop locked in. The block run now follows
the transient, and its line deck reads the table of that band alone (``tracking BAND``). The
bias pole of every band, the pump, the PFD and the filter are still measured, because tau_bias
and the pump scales are taken over every band.

Each band of the line deck takes its first guess from the vtop delay of the band below and its
second from that band's second point, and a point's readings move a little with the guess it
starts from. A band measured alone from a fixed guess (first_guess times the band ratios, commit
64daaf7) moved model_gain from 0.08430 to 0.08441 and model_gain_error_pct from 22.09 to
21.98 % at tt_1v80_27c (the loop command below), and at ff_1v89_n40c it moved the lock delays
of band 1 by up to 0.7 ps, the period slope at 0.735 V from 0.201 to 0.207 and the model's
gain from 0.12830 to 0.12862 (the block run alone, as below). That holds the tolerance, but
every band below the measured one now runs its first two points, which only seed the guesses,
so the deck runs the same points in the same order as the whole deck up to the end of the
measured band and reads the same table. The seed points cost about 5 CPU-seconds at ff.

The table below compares the runs at tt_1v80_27c. The old run is ``signoff sim
signoff/dll.toml loop --corner tt_1v80_27c --out build/ci/base_tt`` at commit fcc04f2, the new
one the same command at commit 79cf604.

+--------------------------------+----------------+----------------+
| Figure                         | fcc04f2        | 79cf604        |
+================================+================+================+
| locked                         | 1              | 1              |
+--------------------------------+----------------+----------------+
| band                           | 1              | 1              |
+--------------------------------+----------------+----------------+
| lock_cycle                     | 90             | 90             |
+--------------------------------+----------------+----------------+
| static_phase_error_ps          | 3.874          | 3.874          |
+--------------------------------+----------------+----------------+
| settled_delay_periods          | 0.99728        | 0.99728        |
+--------------------------------+----------------+----------------+
| power_mw                       | 4.696          | 4.696          |
+--------------------------------+----------------+----------------+
| step_overshoot_pct             | 0              | 0              |
+--------------------------------+----------------+----------------+
| loop_gain                      | 0.1082         | 0.1082         |
+--------------------------------+----------------+----------------+
| model_gain                     | 0.08430        | 0.08430        |
+--------------------------------+----------------+----------------+
| model_gain_error_pct           | 22.09          | 22.09          |
+--------------------------------+----------------+----------------+
| CPU time of the command        | 565 s          | 366 s          |
+--------------------------------+----------------+----------------+
| Wall time of the command       | 426 s          | 366 s          |
+--------------------------------+----------------+----------------+

Every figure of the run is equal, the model's included. The transient is the same run in both
(23969 time points), but it took 422 s of ngspice in the old run and 315 s in the new one,
because the load of the machine fell in between. Less the transient, the old command took
about 143 CPU-seconds, nearly all of it the block run beside the transient, and the new one
51, of which the block run after the transient took 48.

The block run alone (``SIGNOFF_CORNER=CORNER tclsh bench/blocks.tcl tracking 1`` on the
corner's header and cells of the loop runs above, with the simulator's start-up file of those
runs) wrote the same band 1 table, period slopes, first delays, bias poles, pump and
filter figures as the block run of commit fcc04f2, at tt_1v80_27c and at ff_1v89_n40c, and
the model's step at those figures gave the same gain (0.08430 and 0.12830), jump and
overshoot. It took 67 and 57 CPU-seconds. The block run no longer overlaps the transient, so
on a machine with the same load a loop run takes about a minute longer on the clock.

At commit fcc04f2 the loop at ff_1v89_n40c did not run (gleanlock DLL: design failures, 2.4),
so the new bench was not compared with a whole loop run there.

2. Two time steps in one loop transient
=======================================

The loop transient keeps 100 time steps a cycle where it records the step (gleanlock DLL:
design failures, 2.3). A run at 50 steps up to shortly before the period step and 100 from there on needs the
maximum step to change within one transient, because the logic runs in Icarus through d_cosim
and cannot be restarted from a saved state. ngspice 45 offers no way to do that in batch mode.
In a probe deck (an RC driven by a 1 GHz pulse, ``tran 20p 100n 0 20p`` stopped at 50 ns by
``stop when time = 50n``), ``option maxstep=10p`` and ``option tmax=10p`` before ``resume``
were taken without a message and changed nothing (3105 points in each half), and neither did
``option trtol=0.05`` nor ``option reltol=1e-5``. ``snsave`` and ``snload`` do not work with
XSPICE devices, and a second ``tran`` starts again from time zero. The loop keeps one
transient at 100 steps a cycle.

3. DC reads of the psr bench
============================

The psr bench runs the line path three times at 250 time steps a cycle: with the supply
ripple, and with the supply 12.5 mV low and high at DC. jitter_pp_ps, the figure of the rows,
comes from the ripple run alone. The DC runs read their mean delays over 30 ns after 15 ns of
settling, as the ripple run does, although with the supply still the delay no longer moves
after the settling. They now read 10 ns (psr::dc_time), so each stops at 27.5 ns instead of
47.5 ns.

The table below compares ``signoff sim signoff/dll.toml psr --corner CORNER`` at commit
fcc04f2 with the same command at commit 6777927.

+------------------------+----------------+----------------+----------------+----------------+
| Figure                 | tt, fcc04f2    | tt, 6777927    | ss, fcc04f2    | ss, 6777927    |
+========================+================+================+================+================+
| lock_vc_v              | 0.90007        | 0.90007        | 0.63518        | 0.63518        |
+------------------------+----------------+----------------+----------------+----------------+
| jitter_pp_ps           | 4.306          | 4.306          | 13.349         | 13.349         |
+------------------------+----------------+----------------+----------------+----------------+
| dc_line_ps             | 0.2485         | 0.2475         | −10.0503       | −10.0501       |
+------------------------+----------------+----------------+----------------+----------------+
| dc_tap_ps              | −6.3827        | −6.3829        | −7.3811        | −7.3805        |
+------------------------+----------------+----------------+----------------+----------------+
| dc_total_ps            | −6.4457        | −6.4469        | −17.7887       | −17.7879       |
+------------------------+----------------+----------------+----------------+----------------+
| CPU time               | 97.9 s         | 79.4 s         | 104.0 s        | 56.7 s         |
+------------------------+----------------+----------------+----------------+----------------+

Every figure of the ripple run is equal, and the DC figures move by less than 0.002 ps. The DC
runs are 40 ns of the 142.5 ns that the three runs simulated, about 28 %. The saving of 47
CPU-seconds at ss_1v71_125c is more than the shorter runs account for, because the load of the
machine changed between those two runs, so the 18 s of tt_1v80_27c is taken for the estimate.

4. Estimate of the whole run
============================

The loop's block run takes about 90 CPU-seconds less at tt_1v80_27c, and at ff_1v89_n40c,
where band 1 holds the 800 MHz lock point of the block figures (band 2 starts at 1.32 ns), the
new block run took 57 CPU-seconds. A corner whose
loop locks in band 2 runs four seed points and its table, eight of the sixteen points of the
whole deck. Over the three loop runs of ``signoff run`` that is about 4.5 CPU-minutes, and
the psr bench's six runs save about 1.8. The whole run, estimated at about 110 CPU-minutes
before, comes to about 104, still over the budget of 70. The model bench (about 33
CPU-minutes over its eight runs) and the taps bench (about 20 over 60 samples) were not
changed.

The loop run of commit fcc04f2 at tt_1v80_27c misses model_agreement (22.09 % against at most
20 %), and that at ff_1v89_n40c does not run, so ``signoff run`` fails at that commit
whatever its time.
