==================================
Attempts at the control capture
==================================

dll_ctrl's outputs change 0.5 to 1.2 ns after clk_logic over the corners, so dll_core takes
every control on the one rising clk_buf edge a logic cycle at which clk_logic falls, four input
cycles after it rose. A kit clock gate (dlclkp) passes that edge alone, enabled by the
divider's count seven, and eight kit flops (dfxtp) capture the controls behind it. line_en
passes from its flop straight to the latch in front of S0, and the captured pfd_clear is
released on a falling ref edge, while the logic's own pfd_clear still sets the release flop at
once. The own row capture_margin holds the smallest setup or hold over the capture flops, the
latch and the release to 200 ps or more at every corner. The hold control never changes in
the loop bench, which does not stand by, so its flop, a copy of the others on the same clock,
is not judged there. Every figure below comes from the
loop bench with the extracted line and the other blocks from their schematics.

1. Design runs
==============

The table below lists the runs of the capture design. CPU time is that of the whole ``signoff
sim`` command, the block measurements and the model's step included.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Run
     - What was tried
     - Command
     - Figure
   * - 1
     - Capture as above, with the clock gate's enable judged among the checks. Its hold is
       the divider's own path from one clk_buf rise to the next and needs only the kit
       latch's hold of a few tens of ps, so from run 2 on it is printed apart and left out
       of the row.
     - ``signoff sim signoff/dll.toml loop --corner tt_1v80_27c``, commit c640cac
     - tt: smallest 273.8 ps (the enable's hold), latch hold 383.3 ps, locked 1,
       7.2 CPU-minutes
   * - 2
     - The design of run 1, with the row capture_margin.
     - ``signoff sim signoff/dll.toml loop --corner C``, commit 9f40f34
     - capture_margin 383.3, 451.8 and 304.3 ps at tt, ss and ff, every loop row met,
       6.3, 6.7 and 6.7 CPU-minutes
   * - 3
     - Run 2 again on a bench that keeps the captured controls in a list of its own.
     - ``signoff sim signoff/dll.toml loop --corner C``, commit cb9c6c5
     - every figure of run 2 again, 7.3, 7.9 and 7.9 CPU-minutes

A flop with an enable was not taken. Eight of them clock at the input rate, and a scratch deck
of the kit cells alone at tt_1v80_27c and 800 MHz, with the enable high one cycle in eight,
drew 116 uW for eight sky130_fd_sc_hd__edfxtp_1 against 32 uW for one dlclkp_1 and eight
dfxtp_1, not counting their clock pins (ngspice on a deck outside the repository, kit cells from
the PDK). The power row stood at 4.70 mW of 5 mW at tt.

2. Sweep of the logic's delay
=============================

The sweep moves the d_cosim delay of the logic (loop::logic_delay, 700 ps in the product). Each
point is a scratch copy outside the repository, ``git archive 9f40f34`` with that one value
changed in bench/loop.tcl, in which the loop bench runs with ``signoff sim signoff/dll.toml
loop --corner C``.
The table below gives the controls' delay at dll_core's pins after clk_logic, the smallest
setup and hold of the capture flops, the latch and the release, and the row's figure. The
point at 700 ps is run 2 of section 1.

The figures are in ps, and the CPU time is in minutes.

.. list-table::
   :header-rows: 1
   :widths: 14 8 14 14 12 12 10 8 8

   * - Corner
     - Logic delay
     - Controls after clk_logic
     - Capture flops, setup and hold
     - Latch, setup and hold
     - Release, setup and hold
     - capture_margin
     - Lock flag cycle
     - CPU time
   * - ss_1v71_125c
     - 150
     - 266 to 303
     - 4412, 5552
     - 694, 526
     - 452, 798
     - 451.8
     - 154
     - 7.6
   * - ss_1v71_125c
     - 500
     - 615 to 652
     - 4062, 5900
     - 694, 526
     - 452, 798
     - 451.8
     - 154
     - 8.1
   * - ss_1v71_125c
     - 700
     - 816 to 853
     - 3862, 6102
     - 694, 526
     - 452, 798
     - 451.8
     - 154
     - 6.7
   * - ss_1v71_125c
     - 900
     - 1016 to 1053
     - 3662, 6302
     - 694, 526
     - 452, 798
     - 451.8
     - 155
     - 7.7
   * - ss_1v71_125c
     - 1200
     - 1316 to 1353
     - 3362, 6602
     - 694, 526
     - 452, 798
     - 451.8
     - 155
     - 7.6
   * - ff_1v89_n40c
     - 150
     - 226 to 253
     - 4613, 5360
     - 931, 304
     - 550, 700
     - 304.2
     - 113
     - 7.7
   * - ff_1v89_n40c
     - 500
     - 576 to 604
     - 4262, 5710
     - 931, 304
     - 550, 700
     - 304.3
     - 114
     - 8.1
   * - ff_1v89_n40c
     - 700
     - 776 to 804
     - 4062, 5910
     - 931, 304
     - 550, 700
     - 304.3
     - 114
     - 6.7
   * - ff_1v89_n40c
     - 900
     - 976 to 1004
     - 3862, 6110
     - 931, 304
     - 550, 699
     - 304.3
     - 114
     - 7.9
   * - ff_1v89_n40c
     - 1200
     - 1276 to 1304
     - 3562, 6410
     - 931, 304
     - 550, 700
     - 304.3
     - 115
     - 8.1

The capture window, the capturing edge's delay from clk_logic at dll_ctrl's clock pin, does not
depend on the logic's delay. It is 4.61 to 4.71 ns at ss_1v71_125c and 4.77 to 4.87 ns at
ff_1v89_n40c in every run of the sweep, and 4.70 to 4.80 ns at tt_1v80_27c (run 2). Each
window spans 100 ps because the run steps the input period by −2 %, which moves the fourth
edge by four times 25 ps. At 800 MHz the capturing edge therefore lies 4.61 to 4.87 ns after
clk_logic at every corner. At another input frequency it moves with four input periods.

The capture flops' setup shrinks and their hold grows by the logic's delay, while the latch
and the release, which follow the capturing edge, keep their margins to within 1 ps. The
loop locks at the same cycle to within one at every point. The model's agreement moves
between the points (at ss_1v71_125c 3.15, 3.51, 3.51, 3.51, 3.51 % and at ff_1v89_n40c 0.20, 1.13, 4.21, 1.05, 1.05 % from 150 to 1200 ps). The controls are captured on the same edges at every
point, but the bench's input clock leaves the same d_cosim model and shifts with its delay, so
the transient's time steps fall differently against the period step. That cause has not been
traced further.
