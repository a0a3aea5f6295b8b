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

5. KLU on the line path benches
===============================

KLU factors a bench deck faster than ngspice's default solver, and the loop deck has used it
since its first run. bench::write_deck now writes ``.options klu`` into a deck when its bench
asks for it, and the line, taps, psr and pump benches do. Every other deck stays on the default
solver, the model bench's and the loop's block decks included, because two model runs were lost
on KLU (gleanlock DLL: design failures, 2.9). The same section of the failures records why the
search deck of the line path, which the taps, psr and pump benches share, now puts 1 Tohm on
every node (``option rshunt=1e12``).

The old runs below are those of the clean-clone run of ``.ci/run`` at commit 07eccfc
(``signoff run signoff/dll.toml``). The new line bench is ``signoff sim signoff/dll.toml model
loop taps line psr pump --corner tt_1v80_27c,ss_1v71_125c,ff_1v89_n40c -j 3`` at commit
7e4a369, whose line decks are the same as at commit 8bb9784. The new taps, psr and pump benches
are ``signoff sim signoff/dll.toml taps psr pump --corner tt_1v80_27c,ss_1v71_125c,ff_1v89_n40c
-j 2``, started in the work tree just before commit 8bb9784 was made. Every deck it wrote is
the one that commit writes, with KLU and the search deck's 1 Tohm. Every figure is from the extracted line with the other
blocks from their schematics, and every bench and sample printed the figures that its old run
printed. Old and new runs alike ran under signoff, with its start-up file of ngspice.

The line bench printed every figure equal to six digits at every corner. The table below gives
the figures of its rows and the window levels.

+-----------------+----------+----------+----------+----------+----------+----------+
| Figure          | tt, old  | tt, new  | ss, old  | ss, new  | ff, old  | ff, new  |
+=================+==========+==========+==========+==========+==========+==========+
| span_low_ns     | 0.828134 | 0.828134 | 1.01924  | 1.01924  | 0.704968 | 0.704968 |
+-----------------+----------+----------+----------+----------+----------+----------+
| span_high_ns    | 5.41995  | 5.41995  | 4.90717  | 4.90717  | 6.25353  | 6.25353  |
+-----------------+----------+----------+----------+----------+----------+----------+
| overlap_min_pct | 23.985   | 23.985   | 11.8981  | 11.8981  | 34.1451  | 34.1451  |
+-----------------+----------+----------+----------+----------+----------+----------+
| vtop_v          | 1.14991  | 1.14991  | 1.09233  | 1.09233  | 1.20742  | 1.20742  |
+-----------------+----------+----------+----------+----------+----------+----------+
| vbot_v          | 0.550393 | 0.550393 | 0.522901 | 0.522901 | 0.577922 | 0.577922 |
+-----------------+----------+----------+----------+----------+----------+----------+

The psr bench's figures are given below. jitter_pp_ps, the figure of supply_jitter, moved by at
most 0.0002 ps against 15 ps, and the DC figures, which no row reads, by at most 0.005 ps.

+-------------------+----------+----------+----------+----------+-----------+-----------+
| Figure            | tt, old  | tt, new  | ss, old  | ss, new  | ff, old   | ff, new   |
+===================+==========+==========+==========+==========+===========+===========+
| lock_vc_v         | 0.749724 | 0.74973  | 0.788904 | 0.7889   | 0.766391  | 0.766396  |
+-------------------+----------+----------+----------+----------+-----------+-----------+
| jitter_pp_ps      | 4.66789  | 4.66795  | 12.5185  | 12.5184  | 7.64513   | 7.64494   |
+-------------------+----------+----------+----------+----------+-----------+-----------+
| jitter_line_pp_ps | 9.60553  | 9.60529  | 5.77258  | 5.77245  | 11.8566   | 11.8566   |
+-------------------+----------+----------+----------+----------+-----------+-----------+
| jitter_tap_pp_ps  | 5.41194  | 5.4122   | 6.41199  | 6.41203  | 4.96679   | 4.96681   |
+-------------------+----------+----------+----------+----------+-----------+-----------+
| ripple_total_ps   | 3.24698  | 3.24681  | −12.0442 | −12.0441 | 5.99881   | 5.9987    |
+-------------------+----------+----------+----------+----------+-----------+-----------+
| dc_total_ps       | −7.41416 | −7.41832 | −19.5419 | −19.5416 | −0.758954 | −0.758412 |
+-------------------+----------+----------+----------+----------+-----------+-----------+

The pump bench's figures at 125 °C are given below. hold_shift_ps, the figure of standby_hold,
moved by at most 0.003 ps against 20 ps. The line gain at 400 MHz (kdl_400_ns_per_v) is the
slope of the search's last secant, so it follows the Vc points that the search visited and
moved by up to 2 %, which moves hold_shift_ps in proportion.

+------------------+-----------+-----------+-----------+-----------+-----------+-----------+
| Figure           | tt, old   | tt, new   | ss, old   | ss, new   | ff, old   | ff, new   |
+==================+===========+===========+===========+===========+===========+===========+
| vc_800_v         | 0.673323  | 0.673314  | 0.788904  | 0.7889    | 1.0414    | 1.04144   |
+------------------+-----------+-----------+-----------+-----------+-----------+-----------+
| kdl_800_ns_per_v | −1.05868  | −1.05844  | −0.750694 | −0.750706 | −0.854474 | −0.852337 |
+------------------+-----------+-----------+-----------+-----------+-----------+-----------+
| vc_400_v         | 0.985023  | 0.984952  | 0.970641  | 0.970642  | 0.991176  | 0.991065  |
+------------------+-----------+-----------+-----------+-----------+-----------+-----------+
| kdl_400_ns_per_v | −2.64797  | −2.66174  | −2.144    | −2.19     | −2.5961   | −2.60639  |
+------------------+-----------+-----------+-----------+-----------+-----------+-----------+
| droop_400_mv     | 0.0734324 | 0.0734479 | 0.0651414 | 0.0651413 | 0.0844722 | 0.0844841 |
+------------------+-----------+-----------+-----------+-----------+-----------+-----------+
| hold_shift_ps    | 0.194447  | 0.195499  | 0.139663  | 0.142659  | 0.219299  | 0.220199  |
+------------------+-----------+-----------+-----------+-----------+-----------+-----------+

The taps bench ran its 20 samples at each corner. Sample 7 at ff_1v89_n40c gives no value in
both runs, as signoff/pending records, and every other sample gave a value in both. The table
below gives the figures of the two rows over the samples and the largest change of any single
spacing. At tt_1v80_27c and ss_1v71_125c every spacing is within 0.01 ps of its old value. At
ff_1v89_n40c samples 3 and 12 settled at Vc 0.2 and 0.5 mV from their old points, inside the
search's own tolerance of 0.5 ps, and sample 12's smallest spacing moved from 86.976 to 87.039
degrees, 6.5 % of that sample's margin. The row figures moved by at most 0.003 degrees.

+-----------------------------+---------+---------+---------+---------+---------+---------+
| Figure                      | tt, old | tt, new | ss, old | ss, new | ff, old | ff, new |
+=============================+=========+=========+=========+=========+=========+=========+
| spacing_min_deg, smallest   | 86.8464 | 86.8464 | 86.7226 | 86.7226 | 86.5958 | 86.5958 |
+-----------------------------+---------+---------+---------+---------+---------+---------+
| spacing_max_deg, largest    | 92.6496 | 92.6496 | 92.7878 | 92.7878 | 94.1933 | 94.1904 |
+-----------------------------+---------+---------+---------+---------+---------+---------+
| samples with a value        | 20      | 20      | 20      | 20      | 19      | 19      |
+-----------------------------+---------+---------+---------+---------+---------+---------+
| search runs, sum            | 104     | 104     | 132     | 132     | 116     | 120     |
+-----------------------------+---------+---------+---------+---------+---------+---------+
| largest change of a spacing |         | 0.01 ps |         | 0.01 ps |         | 0.22 ps |
+-----------------------------+---------+---------+---------+---------+---------+---------+

The planted fault vbp_decoupled_to_vss reruns the psr bench at every corner, so it was applied
to a copy of commit 11a1f6b and run the same way (``signoff sim signoff/dll.toml psr --corner
tt_1v80_27c,ss_1v71_125c,ff_1v89_n40c -j 1``). On KLU it ran at every corner and read
jitter_pp_ps 52.465, 47.7765 and 54.5016 ps at tt, ss and ff against 15 ps, as on the default
solver (gleanlock DLL: design failures, 2.7), so it is still caught. The other two faults run
the model and logic benches, whose decks did not change solver. pump_mirror_wide, applied to a
copy of commit ac86fbe with the early threshold search of section 6, read bandwidth_pct
15.5713 % at ff_1v89_n40c (``signoff sim signoff/dll.toml model --corner ff_1v89_n40c``), as
in the CI run of commit 07eccfc, against 5 %.

ngspice's device bypass (``option bypass=1``) on top of KLU was tried on a copy of the search
deck of taps sample 1 at tt_1v80_27c. It ran about a sixth faster, but the search settled at
0.853536 V against 0.854902 V and clk_0 moved by 0.56 ps, so it was not kept. Source stepping
in place of gmin stepping for the detector deck's operating points saved 52 of about 2340
Newton iterations of a transient, and was not kept either.

6. Early threshold search
=========================

The model bench's detector deck took about half of a model run (122 of about 250 s at
tt_1v80_27c in the run of commit 07eccfc). Each of its 34 transients simulates 4.2 to 6.3 ns
at a 10 ps step, about 490 time points for a deck of 430 transistors, 343 of them in the
detector, with about four Newton iterations a point. Device evaluation took about three
quarters of the time and the operating point of each transient about a sixth (``rusage all``
on a copy of the deck). The step cannot be longer, because at 25 ps the threshold read 5 ps
high, and ngspice cannot start a transient from an operating point found before it, since
``tran ... uic`` after ``op`` starts from zero. So the number of runs was cut.

The near window is searched in six runs at a 25 ps step and was not changed. The early
threshold of each band was searched in seven runs over 0 to 0.08 of the band's test period,
which closes the bracket to 0.000625 of the period (0.78 ps at 1.25 ns, 1.45 ps in band 3 at
2.32 ns). Over the five model runs of the CI run of commit 07eccfc the thresholds read 0.012
to 0.040 of the test period, so the search now takes six runs over 0 to 0.06. That closes the
bracket to 0.00094 of the period (1.17 ps at 1.25 ns, 2.2 ps in band 3), and the threshold,
the middle of the bracket, is known to half of that. A threshold beyond 0.06 of the period
fails the bench, as one beyond 0.08 did. The threshold decides a band test, and in every model
run of commit 07eccfc each band test's first edge lies 66 ps or more from the gap at which its
decision would flip (band 2 at 800 MHz at ff_1v89_n40c, 25 ps late against a threshold of
41 ps). Half a bracket there is 0.63 ps, about 1 % of that margin.

The table below compares the thresholds and the model rows of the CI run of commit 07eccfc
(old) with ``signoff sim signoff/dll.toml model --corner C -j 1`` at commit 8bb9784 (new), on
the default solver. Every other figure of the model bench is equal in both runs.

+-----------------------+---------------------+-------------------+---------------------+-------------------+---------------------+
| Figure, old / new     | tt                  | ss                | ff                  | tt, 125 °C        | ff, 125 °C          |
+=======================+=====================+===================+=====================+===================+=====================+
| early_threshold_ps_b0 | 24.5685 / 24.7245   | 30.311 / 30.518   | 16.2225 / 16.0215   | 23.924 / 23.708   | 14.914 / 14.708     |
+-----------------------+---------------------+-------------------+---------------------+-------------------+---------------------+
| early_threshold_ps_b1 | 26.869 / 27.0915    | 31.8495 / 31.674  | 22.0845 / 22.631    | 26.2115 / 26.017  | 17.341 / 17.0935    |
+-----------------------+---------------------+-------------------+---------------------+-------------------+---------------------+
| early_threshold_ps_b2 | 44.926 / 45.1465    | 48.0385 / 47.8215 | 41.1155 / 41.333    | 40.6815 / 40.9035 | 28.791 / 28.5385    |
+-----------------------+---------------------+-------------------+---------------------+-------------------+---------------------+
| early_threshold_ps_b3 | 88.827 / 89.9065    | 96.0435 / 96.413  | 81.5305 / 82.642    | 77.359 / 78.391   | 55.448 / 56.4305    |
+-----------------------+---------------------+-------------------+---------------------+-------------------+---------------------+
| window_fraction       | 0.397975 / 0.397975 | 0.6 / 0.6         | 0.344686 / 0.344686 | 0.37486 / 0.37486 | 0.304026 / 0.304026 |
+-----------------------+---------------------+-------------------+---------------------+-------------------+---------------------+
| acquire_cycles_800    | 94 / 94             | 102 / 102         | 91 / 91             | 100 / 100         | 102 / 102           |
+-----------------------+---------------------+-------------------+---------------------+-------------------+---------------------+
| acquire_cycles_400    | 94 / 94             | 98 / 98           | 97 / 97             | 98 / 98           | 96 / 96             |
+-----------------------+---------------------+-------------------+---------------------+-------------------+---------------------+
| harmonic_locks        | 0 / 0               | 0 / 0             | 0 / 0               | 0 / 0             | 0 / 0               |
+-----------------------+---------------------+-------------------+---------------------+-------------------+---------------------+
| relock_cycles         | 0 / 0               | 0 / 0             | 0 / 0               | 0 / 0             | 0 / 0               |
+-----------------------+---------------------+-------------------+---------------------+-------------------+---------------------+
| bandwidth_pct         | 3.20625 / 3.20625   | 2.21875 / 2.21875 | 4.33375 / 4.33375   | 2.08125 / 2.08125 | 2.39375 / 2.39375   |
+-----------------------+---------------------+-------------------+---------------------+-------------------+---------------------+

Every other figure of the five runs is equal to its old value, the line table, pump, PFD,
filter and monitor figures included. Each threshold moved by at most 1.11 ps, within half of
the old and the new brackets together, and no model row moved. The loop bench writes the same
decks as at commit 07eccfc, because its block run measures no detector, so model_agreement and
every other loop figure are unchanged.

7. CPU time of each bench and estimate of the whole run
=======================================================

The CPU time of a run on this machine depends on its load, and the same benches took 76.3,
86.0 and 81.9 CPU-minutes in three clean-clone runs of ``.ci/run``. Each bench was therefore
run at tt_1v80_27c on the tree of commit 8bb9784 (new) and, at the same time and under the
same load, on a copy of commit f0f77c1 (``git archive``, old), whose benches are those of
commit 07eccfc. Each command was ``signoff sim signoff/dll.toml BENCH --corner tt_1v80_27c
-j 1`` under ``/usr/bin/time``, and the taps bench ran four samples (``--samples 4``), which
signoff ran side by side. The table below gives user and system time of each command.

+--------+------------------------+---------+---------+---------+
| Bench  | Runs                   | Old     | New     | Change  |
+========+========================+=========+=========+=========+
| model  | 2 runs (27 and 125 °C) | 580.7 s | 548.5 s | −5.5 %  |
+--------+------------------------+---------+---------+---------+
| taps   | 4 samples              | 71.9 s  | 68.8 s  | −4.3 %  |
+--------+------------------------+---------+---------+---------+
| psr    | 1 run                  | 64.7 s  | 56.7 s  | −12.4 % |
+--------+------------------------+---------+---------+---------+
| line   | 1 run                  | 52.8 s  | 50.8 s  | −3.8 %  |
+--------+------------------------+---------+---------+---------+
| pump   | 1 run at 125 °C        | 27.8 s  | 24.2 s  | −12.8 % |
+--------+------------------------+---------+---------+---------+

The whole run is estimated from the run of commit 07eccfc, whose commands took the times in
the table below by the times of their folders, in the number of runs that ``signoff run``
makes. The model bench runs five times for its rows and three more for the planted fault
pump_mirror_wide, which reruns loop_bandwidth at every corner, and the psr bench three times
and three more for vbp_decoupled_to_vss. Each bench's time is scaled by its ratio above, and
the loop, flow and logic benches did not change.

+--------+---------------------+------------------+-----------------------+
| Bench  | Runs in signoff run | Old, CPU-minutes | Estimate, CPU-minutes |
+========+=====================+==================+=======================+
| model  | 8                   | 32.3             | 30.5                  |
+--------+---------------------+------------------+-----------------------+
| loop   | 3                   | 21.3             | 21.3                  |
+--------+---------------------+------------------+-----------------------+
| taps   | 60                  | 14.9             | 14.3                  |
+--------+---------------------+------------------+-----------------------+
| psr    | 6                   | 5.2              | 4.6                   |
+--------+---------------------+------------------+-----------------------+
| line   | 3                   | 3.2              | 3.1                   |
+--------+---------------------+------------------+-----------------------+
| flow   | 1                   | 2.1              | 2.1                   |
+--------+---------------------+------------------+-----------------------+
| pump   | 3                   | 1.0              | 0.9                   |
+--------+---------------------+------------------+-----------------------+
| logic  | 2                   | 0.4              | 0.4                   |
+--------+---------------------+------------------+-----------------------+
| sum    |                     | 80.6             | 77.2                  |
+--------+---------------------+------------------+-----------------------+

The rest of the run (unit tests, layout, extraction, the line configuration and signoff
itself) took about 1.3 CPU-minutes. The estimate for the whole run is therefore about
78.5 CPU-minutes against 81.9, still over the budget of 70 and well over the target of
60. Two thirds of the run are the model bench's eight runs and the loop's three, and the
three model runs of the planted fault pump_mirror_wide alone took 11.1 CPU-minutes.

The changes above keep every figure, row, corner, sample and fault. The larger cuts left all
change what a run measures or which run measures it. The planted fault pump_mirror_wide could
be held by a figure of a shorter bench, the block decks could take KLU once the two lost model
runs of section 5 are understood, and the detector's early thresholds could be searched in
fewer transients only if one transient could decide more than one gap.

The clean-clone run of .ci/run at commit 8824732, which holds these changes together with the
detector enable and the gated logic, took 89.7 CPU-minutes and about 27 minutes of wall time.
Its loop transients took 461 to 487 s of wall time against 403 to 443 s in the run of 07eccfc,
and its model runs 233 to 298 s against 234 to 271 s, so the machine ran more slowly in that
run than the estimate above assumed, and the budget stays in signoff/pending.
