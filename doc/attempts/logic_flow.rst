===============================
Attempts at the logic flow rows
===============================

The flow bench takes dll_ctrl through the kit's stock OpenROAD flow on sky130hd (``flow/flow.sh``)
and gives the rows logic_route, logic_setup_slack, logic_hold_slack and logic_power. Its power
figure is added to the loop's in the goal total_power_mw, which allows 5 mW for both, and the
project's own budget allows 4.5 mW for the loop and the logic together. The four rows were met
from the first run, and the goal was not, so the runs below try to lower the logic's power,
through the flow's settings in runs 1 to 6 and 9, 10 and 12 to 16, and through the RTL in runs
11 and 17. The capture window, the flag timing, the 200 ps margin and the 5 % derate of
``flow/dll_ctrl.sdc`` are the same in every run. From run 16 on, detector_enable is timed
against that window with the other controls, which it was not before.

Each figure is from the report that ``flow/report.tcl`` writes, read by ``bench/flow.tcl``.
Power is at the typical library with OpenSTA's default activity (0.1 transitions a cycle on
every input), as logic_power takes it. Every CPU time is that of the flow script alone on the
project's current machine, with two flows running side by side in runs 2 to 5 and other work
on the machine from run 7 on. Runs 7 and 10 ran on an export of the commit they name (``git
archive``), so that the work tree could move on.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Run
     - What was tried
     - Command
     - Figure
   * - 1
     - Stock settings: core utilisation 40 %, place density 0.60, HOLD_SLACK_MARGIN 0.1 ns, the
       platform's clock buffers (clkbuf_16 throughout the tree).
     - ``signoff sim signoff/dll.toml flow --out /work/flowrun`` (commit a919ddb)
     - 0 violations, setup 1.3733 ns, hold 0.1189 ns, 0.6397 mW (clock tree 0.175 mW), 270
       cells, 2867.75 um2, 157.6 CPU-s
   * - 2
     - Clock tree of clkbuf_4 alone (CTS_BUF_LIST).
     - ``FLOW_WORK=build/attempt_cts4 bash flow/flow.sh CTS_BUF_LIST=sky130_fd_sc_hd__clkbuf_4``
       (commit ac8ea67)
     - 0 violations, setup 1.2888 ns, hold 0.1192 ns, 0.5697 mW (clock tree 0.103 mW), 273
       cells, 2810.20 um2, 135.5 CPU-s
   * - 3
     - Area-driven technology mapping (ABC_AREA = 1), stock clock buffers.
     - ``FLOW_WORK=build/attempt_abc_area bash flow/flow.sh ABC_AREA=1`` (commit ac8ea67)
     - 0 violations, setup 1.6021 ns, hold 0.1144 ns, 0.7461 mW, 346 cells, 2845.23 um2,
       114.2 CPU-s
   * - 4
     - Clock tree of clkbuf_2 alone.
     - ``FLOW_WORK=build/attempt_cts2 bash flow/flow.sh CTS_BUF_LIST=sky130_fd_sc_hd__clkbuf_2``
       (commit ac8ea67)
     - 0 violations, setup 1.1958 ns, hold 0.1167 ns, 0.5593 mW (clock tree 0.093 mW), 272
       cells, 2787.67 um2, 144.0 CPU-s
   * - 5
     - clkbuf_4 as in run 2, with HOLD_SLACK_MARGIN 0.05 ns.
     - ``FLOW_WORK=build/attempt_cts4_hold05 bash flow/flow.sh
       CTS_BUF_LIST=sky130_fd_sc_hd__clkbuf_4 HOLD_SLACK_MARGIN=0.05`` (commit ac8ea67)
     - 0 violations, setup 1.2861 ns, hold 0.0835 ns, 0.5648 mW, 266 cells, 2740.13 um2,
       148.1 CPU-s
   * - 6
     - Run 2's clkbuf_4 kept in ``flow/config.mk``. The report adds the power with every input
       but clk still (power_still_mw).
     - ``signoff sim signoff/dll.toml flow --out /work/flowrun`` (commit 48f5276)
     - 0 violations, setup 1.2888 ns, hold 0.1192 ns, 0.5697 mW, power_still_mw 0.2609 mW,
       273 cells, 2810.20 um2, 162.5 CPU-s
   * - 7
     - The logic without the detector enable, again, for comparison with run 8.
     - ``FLOW_WORK=build/flow bash flow/flow.sh`` (commit f0f77c1)
     - 0.5697 mW, power_still_mw 0.2609 mW, 273 cells, 143.5 CPU-s, the figures of run 6
   * - 8
     - The logic with the detector enable (39 to 40 flops), run 6's settings.
     - ``FLOW_WORK=build/base bash flow/flow.sh`` (commit 6b1c860)
     - 0 violations, setup 1.2386 ns, hold 0.1195 ns, 0.6990 mW, power_still_mw 0.2735 mW,
       295 cells, 2936.57 um2, 188.1 CPU-s
   * - 9
     - Run 8 with no dummy loads in the clock tree (``-dont_use_dummy_load``).
     - ``FLOW_WORK=build/nodummy bash flow/flow.sh 'CTS_ARGS=-sink_clustering_enable
       -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_4 -dont_use_dummy_load'``
       (commit 6b1c860)
     - 0 violations, setup 1.2750 ns, hold 0.1201 ns, 0.6557 mW, power_still_mw 0.2337 mW,
       289 cells, 2860.24 um2, 212.7 CPU-s
   * - 10
     - Run 9 without port buffers (DONT_BUFFER_PORTS = 1).
     - Run 9's command with ``DONT_BUFFER_PORTS=1`` and ``FLOW_WORK=build/noports`` (commit
       6b1c860)
     - 0 violations, setup 1.8264 ns, hold 0.1051 ns, 0.6269 mW, power_still_mw 0.2335 mW,
       264 cells, 2610.00 um2, 275.5 CPU-s
   * - 11
     - RTL: the sequencer, band search and registers each behind a kit clock gate
       (sky130_fd_sc_hd__dlclkp_1), the band search phase kept in two bits, the wake window
       counted by the sequencer's cycle count (36 flops, 3 gates). Run 10's settings.
     - Run 10's command with ``FLOW_WORK=build/gated`` (commit f3e0d60)
     - 0 violations, setup 1.2450 ns, hold 0.1302 ns, 0.5851 mW, power_still_mw 0.2444 mW,
       265 cells, 2571.22 um2, 258.9 CPU-s
   * - 12
     - Run 11 with the clock tree on clk alone (``-clk_nets clk``), so that each gate drives
       its flops without buffers.
     - Run 11's command with ``-clk_nets clk`` added to CTS_ARGS and
       ``FLOW_WORK=build/clknets`` (commit f3e0d60)
     - 0 violations, setup 1.2885 ns, hold 0.1212 ns, 0.5321 mW, power_still_mw 0.2088 mW,
       253 cells, 2476.12 um2, 260.5 CPU-s
   * - 13
     - Run 12 without the delay buffers that balance the gates against the free-running flops
       (``-no_insertion_delay``), kept in ``flow/config.mk``.
     - ``FLOW_WORK=build/flow bash flow/flow.sh`` (commit 79d86f5)
     - 0 violations, setup 1.2592 ns, hold 0.1207 ns, 0.5027 mW, power_still_mw 0.1788 mW,
       246 cells, 2418.57 um2, 227.1 CPU-s
   * - 14
     - Run 13 without timing-driven global placement (GPL_TIMING_DRIVEN = 0).
     - ``FLOW_WORK=build/notd bash flow/flow.sh GPL_TIMING_DRIVEN=0`` (commit 79d86f5)
     - 0 violations, setup 1.1890 ns, hold 0.1320 ns, 0.5238 mW, power_still_mw 0.1808 mW,
       256 cells, 2527.42 um2, 222.0 CPU-s
   * - 15
     - Run 13 at core utilisation 60 % and place density 0.75.
     - ``FLOW_WORK=build/util60 bash flow/flow.sh CORE_UTILIZATION=60 PLACE_DENSITY=0.75``
       (commit 79d86f5)
     - 0 violations, setup 1.2188 ns, hold 0.1289 ns, 0.5050 mW, power_still_mw 0.1777 mW,
       244 cells, 2398.55 um2, 203.1 CPU-s
   * - 16
     - Run 13 with a clock tree of clkbuf_2, and detector_enable among the timed controls.
     - ``FLOW_WORK=build/cts2 bash flow/flow.sh CTS_BUF_LIST=sky130_fd_sc_hd__clkbuf_2``
       (commit 3079694)
     - 0 violations, setup 1.2002 ns, hold 0.1295 ns, 0.4982 mW, power_still_mw 0.1738 mW,
       246 cells, 2411.06 um2, 196.7 CPU-s
   * - 17
     - RTL: a fourth gate for the flag samples and the lock monitor, shut in RESET, PRECHARGE,
       STANDBY and FAIL, with run 16's settings. Taken back.
     - ``FLOW_WORK=build/sample bash flow/flow.sh CTS_BUF_LIST=sky130_fd_sc_hd__clkbuf_2``
       (commit fcf4312)
     - 0 violations, setup 1.1856 ns, hold 0.1284 ns, 0.6269 mW, power_still_mw 0.1740 mW,
       251 cells, 2542.44 um2, 209.6 CPU-s
   * - 18
     - Run 16's RTL and settings, all in ``flow/config.mk``, through the bench.
     - ``signoff sim signoff/dll.toml flow --out DIR`` (commit 0547677)
     - 0 violations, setup 1.2002 ns, hold 0.1295 ns, 0.4982 mW, power_still_mw 0.1738 mW,
       246 cells, 2411.1 um2, 184.2 CPU-s

Run 2 took 0.07 mW off the clock tree at the cost of 85 ps of setup slack, and it was kept.
clkbuf_2 (run 4) saved another 0.01 mW, which was not worth the slower clock edges, and a
smaller hold margin (run 5) saved 0.005 mW while it took a third off the hold slack. Area-driven
mapping (run 3) gave 76 more cells and more power.

Run 6 shows why the flow's settings cannot meet the goal at the default activity. With every
input but the clock still, the logic still draws 0.261 mW, nearly all of it in the clock tree
and in the flops' clock pins, so the default activity's 0.57 mW is mostly switching that the
activity assumption puts on the inputs. With the loop's 4.70 mW at tt_1v80_27c, total_power_mw
is 5.27 mW at the default activity and 4.96 mW with still inputs. In lock the flags, the
register port and the controls are nearly still, so the logic's true figure lies between the
two, and a measured activity of the lock state would settle the goal. Clock gating of the
registers in the RTL could lower both figures.

Where the detector enable's power went
--------------------------------------

Runs 7 and 8 differ only in the detector enable. The table below splits their power by cell
group, from ``report_power -instances`` on the routed design of each run at the typical library.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Cells
     - Run 7, default activity
     - Run 8, default activity
     - Run 8, inputs still
   * - Flops
     - 39, 0.214 mW
     - 40, 0.222 mW
     - 0.162 mW
   * - Clock tree, with its dummy loads
     - 8, 0.103 mW
     - 8, 0.112 mW
     - 0.112 mW
   * - Port buffers (clkdlybuf4s15_1)
     - 28, 0.044 mW
     - 29, 0.054 mW
     - 0
   * - Hold buffers
     - 19, 0.009 mW
     - 19, 0.010 mW
     - 0
   * - Buffers of global placement (buf_2)
     - 5, 0.033 mW
     - 8, 0.046 mW
     - 0
   * - Other logic
     - 169, 0.165 mW
     - 186, 0.254 mW
     - 0
   * - Total
     - 0.570 mW
     - 0.699 mW
     - 0.273 mW

Most of the 0.13 mW is in the logic. detector_enable is loaded in PRECHARGE from the next value
of the cycle count, so the incrementer and the next-state decode feed one more flop. OpenSTA
adds, at every gate, the toggles that each input can pass, so it gives the new flop 0.99e8
toggles a second (nearly one a clock cycle) and raises the state bit 1 from 0.50e8 to 0.83e8
and precharge from 0.32e8 to 0.87e8 toggles a second. The new output also brings a port buffer
and three placement buffers. In both runs the flops, the clock tree and the port buffers drew
more than half the power, and one dummy load of the clock tree (a bufinv_16) drew 0.026 mW.

Clock gates and a smaller clock tree
------------------------------------

The tree without dummy loads (run 9) and the ports without buffers (run 10) took 0.07 mW off
the default figure and 0.04 mW off the still one. Run 11 adds three clock gates in the RTL,
each a kit gate (sky130_fd_sc_hd__dlclkp_1) placed by ``rtl/dll_clock_gate.sv``, whose
behavioural latch serves simulation. Their groups are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Gate
     - Flops
     - Clock enabled when
   * - sequencer
     - state (its top bit is cal_fail), cycle count, precharge target, six controls and locked
       (16)
     - the state will change, or it is not LOCKED, STANDBY or FAIL
   * - band search
     - phase and band (4)
     - searching, a band reset or step, or the phase is not OPEN
   * - registers
     - standby bit, restart and read data (6)
     - reg_sel or restart is high

Each enable covers every clock cycle in which a flop of its group can change. The cycle count
stops in LOCKED, STANDBY and FAIL instead of counting up to 15, which no output can see,
because it is cleared on every change of state. The same run keeps the band search phase in
two bits, where Yosys had recoded it one-hot, and counts the wake window with the sequencer's
cycle count in place of its own two-bit counter, so dll_ctrl holds 36 flops. Its outputs are
meant to match those of commit 6b1c860 in every clock cycle, and a scratch comparison of the
two in Icarus over 600,000 clock cycles of random flags, register accesses, standby requests
and resets found no difference. The logic bench passes its 59 cases with no unknown output
after reset (``signoff sim signoff/dll.toml logic`` at commit f3e0d60), and the planted fault
early_inverted still applies and, on a patched copy, fails 57 of them.

The stock clock tree put three clkbuf_4 on each gated net, and a tree for the gates and one for
the other flops with delay buffers between them, 18 buffers in all, so the still figure rose
(doc/failures.rst, 2.8). With the tree on clk alone (run 12) and no delay buffers (run 13), the
gates drive their flops directly and the tree holds three buffers. clkbuf_2 in place of
clkbuf_4 (run 16) saved another 0.005 mW, which on a tree of 13 sinks cost 60 ps of setup
slack, and was kept. Placement that is not timing-driven (run 14) put in larger buffers and
drew more, and a denser floorplan (run 15) saved nothing.

A fourth gate (run 17) stopped the four flag samples and the lock monitor's four flops outside
sampling, which would have silenced all but the reset synchroniser in STANDBY. Its enable is
decoded from the next state, and the logic that then fed it drew 0.11 mW more at the default
activity, with the still figure unchanged, so it was taken back.

Kept figures and what is left
-----------------------------

Run 18 holds the kept RTL and settings. Its power by cell group is given below, read in the
same way as the table of runs 7 and 8.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Cells
     - Default activity
     - Inputs still
   * - Flops
     - 36, 0.218 mW
     - 0.116 mW
   * - Clock gates, with the gated nets they drive
     - 3, 0.040 mW
     - 0.028 mW
   * - Clock tree (clkbuf_2)
     - 3, 0.029 mW
     - 0.029 mW
   * - Hold buffers
     - 24, 0.013 mW
     - 0
   * - Buffers of global placement (buf_2)
     - 5, 0.038 mW
     - 0
   * - Other logic
     - 170, 0.158 mW
     - 0
   * - Total
     - 0.498 mW
     - 0.174 mW

The default figure stays above the 0.40 mW aimed at, for two reasons that lie in how OpenSTA
rates activity. It gives state bit 0, cal_fail, three bits of the cycle count and five of the
controls 0.8e8 to 1.2e8 toggles a second, about one a clock cycle, because it adds at every gate
the toggles that each input can pass and the cycle count feeds itself. Most of the flops' and
the logic's 0.38 mW is therefore switching that the logic does not do in lock. It also rates each gate's enable from signal probabilities, which put the
sequencer in RESET or SEARCH most of the time, so the sequencer's gate is open in 84 % of the
clock cycles in its figure (the band search's in 32 %, the registers' in 51 %), although it is
shut through LOCKED and STANDBY. With the loop's 4.31 mW (commit 4eaa1ab) the default figure
makes 4.81 mW against the goal's 5 mW and the budget's 4.5 mW, and the still figure 4.48 mW.

The gated logic runs in the loop bench through its d_cosim wrapper unchanged. At tt_1v80_27c
(``signoff sim signoff/dll.toml loop --corner tt_1v80_27c`` at commit 036b59d, extracted line)
it locked with every row of the bench met, a capture margin of 395.8 ps and a loop power of
4.309 mW, which with run 18 makes 4.81 mW.
