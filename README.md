# gleanlock

gleanlock is an analog delay-locked loop for the DQS capture path of a DDR memory controller on
SKY130 (sky130A). It runs from 400 to 800 MHz at 1.8 V ±5 % over −40 to 125 °C and gives 0, 90,
180 and 270 degree clocks. Eight current-starved stages are locked to exactly one input period.
A two-bit band code sets the starving current range, and a time-to-voltage detector ramps the
control voltage from the minimum-delay end at full pump current until the gap to the next
reference edge is inside its window, then hands over to a tristate PFD and a current-matched
charge pump on one MIM capacitor. dll_ctrl, synthesisable SystemVerilog clocked at f_in/8,
sequences band search, fast lock, tracking and standby. Every circuit is hand-written SPICE on
kit devices, one block a file in `spice/`.

## 1. Block diagram

The diagram shows the signal path and the control loop. ref and fb are the tap-buffered S0 and
S8 nodes, so lock sets S1 to S8, and nothing else, to one period. The five tap buffers are
identical, but their loads are not. ref drives a 50 fF MIM, the PFD, the fast-lock detector, the
lock monitor and the clock of the pfd_clear release flop. clk_0 drives the PFD and the detector
besides the user's 50 fF. clk_90, clk_180 and clk_270 each drive the user's 50 fF and one
inverter.

```
clk_in ─► input buffer ─┬─► S0 (starved NAND, gate) ─► S1 S2 ─ S3 S4 ─ S5 S6 ─ S7 S8 ─► dummy stages
                        │    │ en (latched)                 │       │       │       │
                        │  tap buffer               tap buffers, identical, unequal loads
                        │    └─► ref ─► PFD ◄── fb ◄────── clk_90  clk_180 clk_270 clk_0
                        │               │ up, dn       clear = pfd_clear or busy, ramp
                        ├─► ÷8 ─► clk_logic            controls captured once a logic cycle in dll_core
                        │       charge pump ─► Vc ─┬─ MIM capacitor, 2.07 pF at low capacitance
                        │   (precharge, hold)      └─► bias: beta multiplier, V-to-I, band, replica ─► vbn, vbp
                        └─ fast-lock detector (ref, fb): busy, ramp, near, early; lock monitor (up, dn, Vc)
```

## 2. Results

The delay line is drawn (section 5), and every bench that holds it simulates the netlist that
Magic extracts from it, with its wiring capacitance. The other blocks are simulated from their
hand-written netlists with junction areas and estimated wire loads. The model rows come from the
phase model on block figures that the same bench measured on those netlists. The Source column
says which, and each figure names its run. Rows that are not met or not yet built stand in
`signoff/pending`, which CI prints. Figures in parentheses are printed at a corner where the row
does not bind.

The table below gives every row of `signoff/dll.toml` that a bench measures, at the three
sign-off corners. Every figure comes from one run, `bash .ci/run` on a clean clone of commit
e471bac, whose `signoff run signoff/dll.toml` simulated each bench at each corner. Its verdicts
were SIGNOFF OPEN for `signoff/dll.toml`, with every planted fault caught, and SIGNOFF PASS for
`signoff/dll_delay_line.toml`.

| Row | Limit | tt_1v80_27c | ss_1v71_125c | ff_1v89_n40c | Source |
|---|---|---|---|---|---|
| band_span_low | ≤ 1.25 ns | 0.827 ns | 1.019 ns | 0.703 ns | extracted line, line |
| band_span_high | ≥ 2.5 ns | 5.48 ns | 5.16 ns | 6.28 ns | extracted line, line |
| band_overlap | ≥ 10 % | 25.8 % | 16.3 % | 35.1 % | extracted line, line |
| band_overlap_fast_hot (own row, fast devices at 125 °C, 1.71 and 1.89 V) | ≥ 10 % | | | 17.3 %, 23.3 % | extracted line, line |
| lock_typical, lock_every_corner | locked = 1 | 1 | 1 | 1 | extracted line, loop with dll_ctrl |
| static_phase_error | ≤ 40 ps | 11.2 ps | 14.1 ps | 10.8 ps | extracted line, loop |
| step_overshoot (own row) | ≤ 10 % | 0 % | 0 % | 0 % | extracted line, loop |
| model_agreement | ≤ 20 % | 10.1 % | 3.7 % | 3.6 % | loop and model, same run |
| power | ≤ 5 mW at tt | 4.31 mW | (4.24 mW) | (4.52 mW) | extracted line, loop |
| handover_inside_window (own row) | 0.98 to 1.02 T at tt | 0.992 T | | | extracted line, loop |
| handover_before_feedback (own row) | ≥ 150 ps | 374.7 ps | 319.5 ps | 603.1 ps | extracted line, loop |
| capture_margin (own row) | ≥ 200 ps | 395.8 ps | 436.5 ps | 315.5 ps | extracted line, loop |
| acquire_800 | ≤ 150 cycles | 94 | 101 | 91 | model |
| acquire_400 | ≤ 150 cycles | 96 | 98 | 95 | model |
| harmonic_lock | 0 | 0 | 0 | 0 | model |
| relock | ≤ 32 cycles | | 0 | | model |
| relock_hot (at 125 °C) | ≤ 32 cycles | 0 | | 0 | model |
| loop_bandwidth | ≤ 5 % of f_in | 3.39 % | 2.69 % | 4.58 % | model |
| standby_hold (at 125 °C) | ≤ 20 ps | 0.19 ps | 0.13 ps | 0.20 ps | extracted line, pump |
| supply_jitter | ≤ 15 ps | 4.74 ps | 12.42 ps | 7.79 ps | extracted line, psr: the line path with clean controls and equal tap loads; dll_core as wired reads higher |
| tap_spacing_min | ≥ 86° | 86.83°, fails with dll_core's loads | 86.75°, fails with dll_core's loads | 86.01°, 1 of 20 samples gives no value | extracted line, taps, 20 samples, equal tap loads |
| tap_spacing_max | ≤ 94° | 92.68°, fails with dll_core's loads | 92.74°, fails with dll_core's loads | 94.01° (1 of 20 samples outside), 1 of 20 samples gives no value | extracted line, taps, 20 samples, equal tap loads |
| logic_bench | 0 failures | 0 of 59 cases | | | RTL with the model, logic |
| logic_reset | 0 unknown outputs | 0 | | | RTL in Icarus, logic |
| logic_route | 0 violations | 0 | | | routed dll_ctrl, flow |
| logic_setup_slack, logic_hold_slack | ≥ 0 ns | 1.200, 0.130 ns | | | routed dll_ctrl, slow and fast libraries, flow |
| logic_power (stretch) | ≤ 5 mW | 0.498 mW | | | routed dll_ctrl, typical library, flow |
| total_power_mw (goal) | ≤ 5 mW | 4.81 mW | | | loop and flow |

The loop figures come from the real dll_ctrl in Icarus, coupled to the transistor blocks through
ngspice's d_cosim bridge. The logic picks band 1 from the detector's early flag at every corner,
ramps, hands over and raises its lock flag at cycles 122, 154 and 114 at tt, ss and ff. The
worst lock point of the bandwidth row is at ff in band 1 at 575 MHz, 8.4 mV above vbot, 4.58 %
of f_in. The rows of the routed logic are given at the end of this section. The own row
band_overlap_fast_hot runs the line bench with fast devices at 125 °C at both ends of the
supply, a crossing that no sign-off corner holds and where the bands once overlapped by 1.91 %
(doc/failures.rst, 1.60).

The supply_jitter figures hold for the line path alone. The psr bench feeds the band code and
line_en from kit buffers on a clean bench supply and loads every tap buffer alike. In dll_core
the band code and line_en come from capture flops on vdd_clk, which carries the same ripple, and
clk_0 drives the PFD and the detector, so dll_core as wired reads higher than the table. No
bench of the project measures the jitter of dll_core as wired.

dll_core captures every control once a logic cycle (section 3). The capture figures of each
check are given below from the loop runs of the same CI run, with the logic's delay in the loop
bench at 700 ps. Setup is
the time from a control's change to the capturing edge at the flop's clock pin, and hold the
time from the edge before it. The latch in front of S0 closes on the clk_buf rise, and the
captured pfd_clear is judged on its falls against the falling ref edges at its release flop.
The capture window is the capturing edge's delay from clk_logic at dll_ctrl's clock pin, and it
spans 100 ps at each corner because the run steps the input period by 2 %.

| Figure | tt_1v80_27c | ss_1v71_125c | ff_1v89_n40c |
|---|---|---|---|
| controls at dll_core after clk_logic | 0.79 to 0.83 ns | 0.82 to 0.85 ns | 0.78 to 0.80 ns |
| capture window after clk_logic | 4.71 to 4.81 ns | 4.63 to 4.73 ns | 4.77 to 4.88 ns |
| capture flops, smallest setup and hold | 3984, 5981 ps | 3872, 6091 ps | 4071, 5901 ps |
| line_en at the latch, setup and hold | 830, 396 ps | 678, 542 ps | 919, 315 ps |
| pfd_clear at its release, setup and hold | 509, 740 ps | 436, 813 ps | 539, 711 ps |
| capture enable at the clock gate, setup and hold (not in the row) | 858, 274 ps | 708, 388 ps | 947, 207 ps |

The figures of the taps rows and of the sigma table below come from the taps bench, which loads
every tap buffer alike with 50 fF and one gate. With the tap buffers loaded as in dll_core
(section 1), ref's and clk_0's buffers are slower than the other three. In lock clk_0 sits where
ref sits, so clk_0 to clk_90 is short and clk_270 to clk_0 is long by several degrees, and both
rows fail at every corner: at ss_1v71_125c even without mismatch, and under mismatch at
tt_1v80_27c as at ff_1v89_n40c. No bench of the project measures the spacings with dll_core's
tap loads. On equal loads, at ff one sample (seed 7) cannot reach one period in band 2, which
band search picks there by 1.7 ps, and one other (seed 2) reads 94.01°. The sigma of each
spacing over the 20 samples of the same run is given below, with the mean offset from T/4.

| Spacing | tt_1v80_27c sigma, mean | ss_1v71_125c sigma, mean | ff_1v89_n40c sigma, mean (19 samples) |
|---|---|---|---|
| ref to clk_90 | 4.24 ps, +0.33 ps | 5.18 ps, −1.41 ps | 4.04 ps, −0.52 ps |
| clk_90 to clk_180 | 4.24 ps, +3.27 ps | 4.39 ps, +1.20 ps | 4.60 ps, +6.15 ps |
| clk_180 to clk_270 | 4.51 ps, −0.88 ps | 4.88 ps, +1.05 ps | 4.90 ps, −2.10 ps |
| clk_270 to clk_0 | 4.31 ps, −1.43 ps | 3.91 ps, +0.55 ps | 5.06 ps, −2.25 ps |

The mismatch-free spacings are printed by the taps bench without samples (`signoff sim
signoff/dll.toml taps --corner C --samples 0`, figures spacing_*_ps), on equal tap loads, and
the variance of each spacing by device group is in doc/attempts/tap_spacing_min.rst. They read
+0.52 +3.54 −1.71 −1.02 ps from T/4 at tt, −1.42 +1.79 +0.18 +0.93 ps at ss and +0.19 +6.42
−3.07 −1.92 ps at ff (commit e471bac, extracted line), against 1.5 ps asked. With dll_core's
loads ref to clk_90 is shorter and clk_270 to clk_0 longer than these by the difference between
the heavy and light buffers' delays. S0 and the dummy stages S9 and S10 kick vbn and vbp once a
period, and clk_90 to clk_180 is long at ff mostly from S0's kicks. The isolations tried so far
are in doc/attempts/tap_spacing_systematic.rst.

The power of each block group in lock at tt, from the loop run of the same CI run with each
group on its own supply, is given below. The line's figure is from the extracted line, the others from the
schematic.

| Group | Power at tt_1v80_27c |
|---|---|
| line and tap buffers | 1.97 mW |
| input buffer, capture flops and divider | 0.27 mW |
| bias | 0.68 mW |
| pump and filter | 0.74 mW |
| PFD and its clear gate | 0.42 mW |
| fast-lock detector and lock monitor | 0.23 mW |
| total | 4.31 mW |
| routed dll_ctrl (flow bench, default activity) | 0.50 mW |
| total with the logic | 4.81 mW |

The lock transient below is Vc and the phase error of each cycle from the same tt loop run,
with the logic acting, and the step response below it compares the transistor loop with the
model after a −2 % step of the input period. Their scripts in `doc/plots/` name the run.

![Lock transient at tt_1v80_27c](doc/plots/lock_transient.png)

![Step response at tt_1v80_27c](doc/plots/step_response.png)

dll_ctrl is placed and routed by the kit's stock OpenROAD flow on sky130hd (`make flow`, which
runs `flow/flow.sh` into build/flow), with clk_logic at 100 MHz and a 5 % derate on every cell
and net delay. The flow repairs and times two corners, the kit's slow (ss_100C_1v60) and fast
(ff_n40C_1v95) libraries, because the kit has no standard-cell library at 1.71 V and 125 °C or
at 1.89 V and −40 °C. The flow bench reads the router's log and a report that
`flow/report.tcl` writes from the routed design with OpenRCX parasitics, and it runs the whole
flow on every run, because benches share no results. The table gives its figures from
`signoff sim signoff/dll.toml flow --out DIR` in the work tree at commit 0547677, where the
bench ran the flow itself, on the logic with the detector enable and its clock gates.

| Row | Limit | Figure | Worst at |
|---|---|---|---|
| logic_route | 0 violations | 0 | |
| logic_setup_slack | ≥ 0 ns | 1.200 ns | slow library, pfd_clear against the earliest capture edge |
| logic_hold_slack | ≥ 0 ns | 0.130 ns | fast library, reset removal of the lock monitor's cleared_before flop |
| logic_power (stretch) | ≤ 5 mW | 0.498 mW | typical library, default activity |

The SDC (`flow/dll_ctrl.sdc`) takes the analog core's timing from variables at its top. The
core captures every control on one clk_buf edge that lies 4.4 to 5.6 ns after clk_logic rises
at the clk port of dll_ctrl, and a virtual clock (core_capture) rises at 4.4 ns. A control must
settle by 4.2 ns and hold until 5.8 ns, 200 ps inside the window on both sides, so a positive
slack of the group core_capture at both corners shows that every control arrives inside its
window. The flags are taken as settled 2.7 ns and held 0.1 ns after the clock edge, which is
the core's 2.5 and 0.3 ns with the same margin. The register port, standby and the status
outputs are given 3 ns of the cycle outside dll_ctrl. rst_n is not timed, because its release
is synchronised inside.

Power is OpenSTA's report_power at the typical library (tt_025C_1v80) on the routed netlist,
at OpenSTA's default activity of 0.1 transitions a cycle on every input. The goal
total_power_mw adds it to the loop's power at tt_1v80_27c. The detector enable stops the
fast-lock detector in tracking, which took the loop from 4.84 to 4.31 mW (clean-clone runs of
.ci/run at commits 080dc86 and 8824732). Captured by
dll_core, it once left the loop at ss_1v71_125c dead, through a false operating point of the
transient that the loop deck now rules out (doc/failures.rst, 1.59).

The detector enable itself raised the logic from 0.570 to 0.699 mW (295 cells), mostly in the
next-state logic that loads it (flow runs at commits f0f77c1 and 6b1c860, runs 7 and 8 of
doc/attempts/logic_flow.rst). Three kit clock gates, on the sequencer, band search and
registers, stop 26 of the 36 flops whenever their state cannot change, so in LOCKED and
STANDBY, between register accesses, only the reset synchroniser, the flag samples and the lock
monitor are clocked. With the stock flow's port buffers and the clock tree's dummy loads and
delay buffers removed, the routed logic draws 0.498 mW, which with the loop's 4.31 mW makes
4.81 mW against the goal's 5 mW and the project's own budget of 4.5 mW, which stays in
`signoff/pending` (clean-clone runs of commits 8824732 and e471bac). The same runs give the
figures below, and the attempts at a lower power are in doc/attempts/logic_flow.rst.

| Figure | Value |
|---|---|
| standard cells, without fill and well taps (flow.cells) | 246 |
| their area (flow.area_um2) | 2,411 um2 |
| die | 76.4 by 76.4 um, 40 % core utilisation |
| flops and clock gates | 36 and 3 (sky130_fd_sc_hd__dlclkp_1) |
| power with every input but clk still, as in lock (flow.power_still_mw) | 0.174 mW |
| CPU time of the flow script in the bench | 163 s and 129 s |

All of the still figure is drawn by the clock tree, the gates and the flops' clock pins.
OpenSTA rates each gate's enable from signal probabilities, which leave the sequencer's gate
open in 84 % of the clock cycles, so the figure does not show the sequencer stopped through
LOCKED. With it, total_power_mw would be 4.48 mW.

## 3. Operation

dll_ctrl (rtl/) runs on clk_logic, the input divided by eight, and drives the controls of
dll_core. Its outputs change 0.5 to 1.2 ns after clk_logic, so dll_core takes every control on
the one rising input edge a logic cycle at which clk_logic falls, four input cycles after it
rose, through a kit clock gate that the divider's count enables. line_en passes from its
capture flop straight to the latch in front of S0. pfd_clear clears the PFD at once and is let
go on a falling edge of ref, half a period from the ref and fb pair. rst_n is released only
after the supplies are up and the bias has started, because every band test before that reads
late and dll_ctrl ends in FAIL with cal_fail and no lock. The project gives no figure for the
shortest wait: its loop bench starts with the supplies and the bias at their operating point.
The states are listed below in the order of a start-up.
detector_enable is high in RESET, SEARCH and RAMP and in the last two logic cycles of
PRECHARGE, so the detector's mirror has settled before a band test or ramp, and the
fast-lock detector draws no static current while it is low. dll_core captures it with
the other controls.

| State | Code | Controls | Leaves when |
|---|---|---|---|
| RESET | 0 | precharge, pfd_clear, monitor_clear and detector_enable high, line_en low, band 1 | reset is released |
| SEARCH | 1 | as RESET, the line opened for each band test | a band is kept by the early flag (band 1 first, then band 0 or band 2, band 3 only after an early band 2), or FAIL when none holds the period |
| PRECHARGE | 2 | precharge and pfd_clear high for six logic cycles, detector_enable high in the last two | Vc is back at vtop and the bias has settled |
| RAMP | 3 | ramp_start high, the detector holds the PFD cleared and pumps down | near is set, and busy and ramp fall just after a reference edge |
| TRACK | 4 | line_en high, PFD and pump free, detector_enable low | the monitor gives clean samples, or vc_low steps one band slower through PRECHARGE |
| LOCKED | 5 | as TRACK, locked high | two misses, or vc_high, start a new SEARCH through PRECHARGE |
| STANDBY | 6 | hold high, pfd_clear high, detector_enable low, Vc held on the filter capacitor | standby falls |
| WAKE | 7 | as TRACK | a clean sample with vc_low and vc_high clear gives LOCKED; a flag or four logic cycles without one give PRECHARGE and SEARCH |
| FAIL | 8 | as RESET, cal_fail high, detector_enable low | restart or reset |

The registers are read and written on clk_logic through reg_sel, reg_write, reg_addr and
reg_wdata. Read data appears on reg_rdata one clock after the access. The table gives the map.

| Address | Access | Bits |
|---|---|---|
| 0, control | read and write | [0] standby, [1] restart (write 1, reads 0) |
| 1, status | read only | [0] locked, [1] cal_fail, [2] standby requested |
| 2, state | read only | [3:0] state code of the table above |
| 3, band | read only | [1:0] band in use (1 after reset) |
| 4 to 7 | read only | 0 |

## 4. Blocks

Each leaf block is one subcircuit, and the table below gives its ports. Supplies vdd and vss
come last on every block. dll_core brings out one supply a block group: vdd_line, vdd_clk,
vdd_bias, vdd_pump, vdd_pfd and vdd_det, then vss.

| Subcircuit | Ports | Design |
|---|---|---|
| dll_input_buffer | clk_in line_en clk_buf en_latched | two inverters, kit latch on line_en transparent while the clock is low |
| dll_delay_stage | in out vbn vbp | starved inverter, starving pfet 12/0.6 um and nfet 4.5/0.6 um, switches 2.25/0.15 um and 1.125/0.2 um (1.5 times the bias's replica halves) |
| dll_delay_line | in en s0 tap90 tap180 tap270 tap0 vbn vbp | starved NAND S0, S1 to S8, two dummy stages, copies of the tap buffer's first two inverters on the odd nodes (the first pfet on s1 1.75 um instead of 2.1 um), part of the vbp and all of the vbn decoupling as MIMs over the line, drawn (section 5) |
| dll_tap_buffer | in out | three inverters, the first a 2.1 um pfet against a 0.42 um low-Vt nfet so that it switches higher on the starved edge, the second 3.3/1.65 um, sized for 50 fF plus one gate, which ref and clk_0 exceed in dll_core (section 1) |
| dll_bias | vc band0 band1 vbn vbp vtop vbot ipump itvc | beta multiplier, V-to-I with its tail set at vmid, a low-Vt difference mirror and a standing current of 0.59 of a tail, bands at about 1, 0.7, 0.35 and 0.19 of band 0's current, four replica halves on vbn with a supply feed-forward on two, vbp decoupled to vdd |
| dll_pfd | ref fb clear ramp up upb dn dnb | transistor edge cells of 1 um devices, reset through NAND gates, 212 to 366 ps of overlap |
| dll_charge_pump | up upb dn dnb vc vtop ipump precharge hold ramp | current steering, Icp = 4.3 times the bias's replica current (2.9 times the line's, which runs at 1.5 times the replica), dummy held at Vc by an amplifier with half a standing sink unit, 1.5 more in precharge and RAMP that fade out after them, and six more in RAMP |
| dll_fast_lock | ref fb itvc start enable ramp busy near early | near ramp on a kit MIM with a skewed-inverter comparator, early ramp from a 15-finger copy of the line current on a clamp and a 1.7 um MIM sampled by a kit flop; enable low opens the switch from the diode's gate to its drain, stops the reference input and clamps both ramps |
| dll_lock_monitor | ref up dn vc vtop vbot vbn clear miss vc_high vc_low | starved edges of up and dn on a local copy of vbn raced in NAND latches, the slow edges behind by a gate step and a narrower switch (a window of about 0.03 T), offset comparators, flags re-timed on ref |
| dll_divider | clk_buf clk_logic capture | three-bit synchronous counter of kit flops, capture enable high at count seven |
| dll_core | all pins | the blocks, a kit clock gate and nine capture flops, the pfd_clear release flop on ref, the PFD clear gate, the 34 × 34 um filter MIM; the tap loads of section 1 |

The logic is synthesisable SystemVerilog in rtl/: dll_ctrl with dll_sequencer, dll_band_search,
dll_lock_detect and dll_registers, and dll_clock_gate, which places the kit's clock gate in
synthesis and models it as a latch in simulation. The phase model in model/ steps once per input
cycle on time-stamped reference and feedback edges, with the PFD, pump, filter, bias pole,
detector and monitor taken from block figures that the model bench measures at its corner.
It applies the logic's controls four input cycles after clk_logic rises, where dll_core
captures them, and line_en half a cycle later through the latch in front of S0.

## 5. Layout

The delay line is the one drawn block. `layout/dll_delay_line.tcl` places the kit's Magic device
generators and draws its own wiring, and `make layout` writes build/layout/dll_delay_line.gds.
One stage column is drawn once and placed for S1 to S10, with S0 on the left, shorted dummy
columns at both ends and every device in one orientation. Each stage node leaves its column on
an equal metal2 tap wire to a landing in the row below, where the odd nodes meet their dummy tap
loads and the even ones (s0 and the four taps) their port labels. A metal2 shield on vss runs
between neighbouring tap wires. vbn and vbp run the length of the line on metal1 over the
starving gates, with the vbn MIM and part of the vbp MIM drawn over the stages and tied down in
every column. The n-tap and p-tap strips run under the vdd and vss rails.

![The drawn delay line](doc/plots/dll_delay_line.png)

The plot is made by `python3 doc/plots/dll_delay_line_layout.py build/layout/dll_delay_line.gds
doc/plots/dll_delay_line.png` (part of `make plots`).

`signoff run signoff/dll_delay_line.toml` passes Magic's and the kit's KLayout DRC, LVS against
spice/dll_delay_line.spice and spice/dll_delay_stage.spice, and the row drawn_tap_spacing, and
its planted missing contact fails the LVS. The figures below come from the run of that
configuration in the clean-clone CI run of commit eea043a, on the netlist that Magic extracts
(capacitance only).

| Figure | Value |
|---|---|
| area (dll_delay_line.area_um2) | 725.2 um2, 23.0 by 31.5 um |
| wiring capacitance (dll_delay_line.wiring_fF) | 172.7 fF |
| drawn_tap_spacing, limit 4 deg | 1.35, 0.36 and 2.10 deg at tt, ss and ff |

The other blocks (input buffer, tap buffers, bias, PFD, pump, fast-lock detector, lock monitor,
divider, and dll_core's capture flops and filter MIM) are not drawn.
`python3 doc/area_estimate.py build/signoff/dll_delay_line/report.json`, run on the report of
that same run, estimates them from their netlists: each transistor's diffusion and contacts times the wiring
and spacing factor of the drawn line (1.71), each MIM with its bottom plate, and each kit cell at
1.3 times its size. It gives about 10,600 um2 (0.011 mm2) for the whole IP, of which the pump
(4,800 um2) and the bias (2,080 um2) with their long mirrors, and the 34 um filter MIM, are
most. The logic is not in it.

## 6. Sign-off

The project needs the `signoff` tool, which the project's machines carry. It judges every row
of `signoff/dll.toml` against the locked limits in `signoff/dll.limits.toml`, and the drawn line
in `signoff/dll_delay_line.toml` against `signoff/dll_delay_line.limits.toml`. Its last line is
the verdict, and only SIGNOFF PASS is signed off. While rows, benches, cells or faults are still
open, the verdict is SIGNOFF OPEN, and `signoff/pending` says what is missing and why.

## 7. Set-up and commands

The machine needs ngspice with its d_cosim bridge to Icarus (ivlng.so), Icarus Verilog, Magic,
Tcl, make, Python 3 with NumPy (and matplotlib and KLayout's module for `make plots`), the
sky130A kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys
for the flow bench, and `signoff`. `.ci/run` installs Tcl and make where they are
missing and cocotb 2.0.1 from the Python registry, builds the drawn line with `make layout`, and
stops when another of them is absent. It prints the CPU time of the whole run, which must stay
under 70 CPU-minutes, so that a CI machine three times slower with two cores finishes inside
its 120 minutes. The clean-clone run of commit b04c27d took 56.8 CPU-minutes on the project's
current machine (eight AMD EPYC cores). Since then the flow bench, the model bench's early
threshold of each band and the lock monitor's new decks were added, and the clean-clone run of
commit 080dc86 took 76.3 CPU-minutes and 17 minutes. The run of
commit 4eaa1ab, which also held the 400 MHz loop at ff_1v89_n40c, took 82.5, so the 400 MHz
rows were taken out of CI, and `make loop400` runs them. The budget stays in signoff/pending as
ci_cpu_time. The machine's speed varies by about two from run to run, and the clean-clone runs
of commits 65d4c7c and 07eccfc, with the same benches as that of 080dc86, took 86.0 and 81.9
CPU-minutes. The run of commit 8824732, with the detector enable, the gated logic and KLU on
the line path benches (doc/attempts/ci_time.rst, sections 5 to 7), took 89.7 CPU-minutes and
about 27 minutes, and its loop transients took 461 to 487 s of wall time against 403 to 443 s
in the run of 07eccfc. The run of commit e471bac, whose figures section 2 gives, with two more
line runs for the row band_overlap_fast_hot, took 77.0 CPU-minutes and 17 minutes, and its loop
transients took 390 to 437 s.
`make test` is the test command of CI.

The table below gives the CPU time of one run of each bench at tt_1v80_27c on that machine,
with other work on it (`time signoff sim signoff/dll.toml BENCH --corner tt_1v80_27c` at commit
3b142ac, two samples for taps), and the runs that `signoff run` makes of it. A bench runs at
every corner of its rows, again for each `at = {temp = 125}` row, once for each mismatch
sample, and once more at every corner for each planted fault aimed at one of its rows.

| Bench | CPU-minutes a run | Runs in `signoff run` | CPU-minutes |
|---|---|---|---|
| loop | 11.4 | 3 corners | 34 |
| model | 4.1 | 3 corners, relock_hot at tt and ff at 125 °C, fault pump_mirror_wide at 3 corners: 8 | 33 |
| taps | 0.25 a sample | 20 samples at 3 corners: 60 | 15 |
| psr | 2.0 | 3 corners, fault vbp_decoupled_to_vss at 3 corners: 6 | 12 |
| line | 1.3 | 3 corners, band_overlap_fast_hot at ff_1v89_n40c at 125 °C, 1.71 and 1.89 V: 5 | 6.5 |
| pump | 0.7 | 3 corners at 125 °C | 2.1 |
| stages, of `signoff/dll_delay_line.toml` | 0.6 | 3 corners | 1.8 |
| logic | 0.6 | once, fault early_inverted once: 2 | 1.3 |

The flow bench, added since, took 2.8 CPU-minutes in the run of section 2 (a fresh clone of
commit 4140909), nearly all of it in the flow, which `signoff run` starts once in a fresh
clone. Six runs of the flow alone with its present settings took 136 to 178 CPU-seconds, about
120 of them in pin access and detailed routing.

With `make test`, `make layout`, DRC and LVS the whole run comes to about 105 CPU-minutes,
well over the 70 of the budget, and the loop and the model bench hold two thirds of it. Since
commit 79cf604 the loop's block run follows its transient and measures the delay table of the
locked band alone, which takes about 1.5 CPU-minutes off a loop run, and since commit 6777927
the psr bench's DC runs are shorter, which takes 0.3 off a psr run, with every figure of the
rows unchanged (Attempts at a cheaper CI run, sections 1 and 3). The
loop cannot be made short. It is one transient of the whole DLL with dll_ctrl from reset
through band search, ramp, lock, the 64 cycles that the lock flag must hold and the 36-cycle
step record, about 240 input cycles, and at 50 time steps a cycle instead of 100 its fitted
gain moved by a third (doc/failures.rst, 2.3). The model bench runs eight times, five of them
for one row each, and its line table takes half of each run (doc/attempts/line_table.rst).

| Command | What it does |
|---|---|
| `make test` | unit tests of the bench measurements, the logic harness and the phase model |
| `make layout` | the drawn line in batch Magic, build/layout/dll_delay_line.gds and its .mag views |
| `make loop CORNER=C` | the closed transistor loop with dll_ctrl acting, one corner (6 to 12 CPU-minutes on the current machine, whose speed varies by about two) |
| `make loop400` | the same loop at 400 MHz at every corner, each in build/loop400/CORNER (bench loop400, outside CI for its CPU time) |
| `make line CORNER=C` | band span and overlap at one corner |
| `make taps CORNER=C`, `make psr CORNER=C`, `make pump CORNER=C`, `make model CORNER=C` | one row bench at one corner |
| `make logic` | the logic's cocotb bench around the phase model |
| `make flow` | dll_ctrl through the stock OpenROAD flow into build/flow, with flow/report.tcl's report |
| `make check` | `signoff run signoff/dll.toml`, every row at every corner |
| `make plots` | the layout plot, and the lock transient and step response plots from the last typical loop run |
| `make blocks`, `make block TB=tb_dll_pfd CORNER=C` | block testbenches, every one at tt or one at a corner |

Block testbenches are plain ngspice decks in `bench/tb_*.sp`. They include the corner headers
and the kit's standard cells from `build/corner/`, which `make corners` writes, and each runs in
its own folder under `build/blocks/`.

## 8. Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, dll_core last |
| rtl/ | dll_ctrl and its modules |
| flow/ | the flow settings, SDC, flow script and report script of dll_ctrl |
| model/ | the phase model, its scenarios and the cocotb harness and logic bench |
| bench/ | block testbenches, the row bench scripts, the measurements |
| layout/ | the Magic Tcl script of the drawn line |
| signoff/ | dll.toml, dll_delay_line.toml, the copied limits, pending |
| tests/ | unit tests, test cases (tests/cases/) and planted faults (tests/faults/) |
| doc/ | design_review.rst, failures.rst, attempts/, plots/, the area estimate |
