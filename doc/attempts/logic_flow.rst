===============================
Attempts at the logic flow rows
===============================

The flow bench takes dll_ctrl through the kit's stock OpenROAD flow on sky130hd (``flow/flow.sh``)
and gives the rows logic_route, logic_setup_slack, logic_hold_slack and logic_power. Its power
figure is added to the loop's in the goal total_power_mw, which allows 5 mW for both. The four
rows were met from the first run, and the goal was not, so the runs below try to lower the
logic's power through the flow's settings. The capture window, the flag timing, the 200 ps
margin and the 5 % derate of ``flow/dll_ctrl.sdc`` are the same in every run.

Each figure is from the report that ``flow/report.tcl`` writes, read by ``bench/flow.tcl``.
Power is at the typical library with OpenSTA's default activity (0.1 transitions a cycle on
every input), as logic_power takes it. Every CPU time is that of the flow script alone on the
project's current machine, with two flows running side by side in runs 2 to 5.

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
