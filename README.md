# gleanlock

gleanlock is an analog delay-locked loop for the DQS capture path of a DDR memory controller on
SKY130 (sky130A). It runs from 400 to 800 MHz at 1.8 V ±5 % over −40 to 125 °C and gives 0, 90,
180 and 270 degree clocks. Eight current-starved stages are locked to exactly one input period.
A two-bit band code sets the starving current range, and a time-to-voltage detector ramps the
control voltage from the minimum-delay end at full pump current until the gap to the next
reference edge is inside its window, then hands over to a tristate PFD and a current-matched
charge pump on one MIM capacitor. Every circuit is hand-written SPICE on kit devices, one block
a file in `spice/`.

## 1. Block diagram

The diagram shows the signal path and the control loop. ref and fb are the tap-buffered S0 and
S8 nodes, so lock sets S1 to S8, and nothing else, to one period.

```
clk_in ─► input buffer ─┬─► S0 (starved NAND, gate) ─► S1 S2 ─ S3 S4 ─ S5 S6 ─ S7 S8 ─► dummy stages
                        │    │ en (latched)                 │       │       │       │
                        │  tap buffer               tap buffers, identical, 50 fF + one gate each
                        │    └─► ref ─► PFD ◄── fb ◄────── clk_90  clk_180 clk_270 clk_0
                        │               │ up, dn       clear = pfd_clear or busy, ramp
                        ├─► ÷8 ─► clk_logic            controls re-timed on falling edges in dll_core
                        │       charge pump ─► Vc ─┬─ MIM capacitor, 2.07 pF at low capacitance
                        │   (precharge, hold)      └─► bias: beta multiplier, V-to-I, band, replica ─► vbn, vbp
                        └─ fast-lock detector (ref, fb): busy, ramp, near, early; lock monitor (up, dn, Vc)
```

## 2. Results

Every figure below comes from the schematic: hand-written netlists with junction areas and
estimated wire loads, with no layout yet. Each names its run. Rows that are not met or not yet
built stand in `signoff/pending`, which CI prints.

The table below gives each row that a bench of this first loop measures, at the three sign-off
corners. Every figure comes from `signoff run signoff/dll.toml` as `.ci/run` runs it on a clean
clone. The loop figures are at 800 MHz from preset, and power is that of the IP's own supply.
Figures in parentheses are printed at a corner where the row does not bind.

| Row | Limit | tt_1v80_27c | ss_1v71_125c | ff_1v89_n40c | Source |
|---|---|---|---|---|---|
| lock_typical, lock_every_corner | locked = 1 | 1 | 1 | 1 | schematic, loop bench |
| static_phase_error | ≤ 40 ps | 7.95 ps | 6.47 ps | 7.65 ps | schematic, loop bench |
| power | ≤ 5 mW at tt | 4.55 mW | (4.59 mW) | (4.80 mW) | schematic, loop bench |
| handover_inside_window (own row) | 0.98 to 1.02 T at tt | 0.994 T | (0.995 T) | (0.994 T) | schematic, loop bench |
| band_span_low | ≤ 1.25 ns | 0.923 ns | 1.172 ns | 0.722 ns | schematic, line bench |
| band_span_high | ≥ 2.5 ns | 5.28 ns | 6.39 ns | 4.51 ns | schematic, line bench |
| band_overlap | ≥ 10 % | 12.6 % | 11.7 % | 13.3 % | schematic, line bench |

At every corner the loop picks its band as band search will, ramps from vtop and hands over at
cycle 3. It is inside the 25 ps window from cycle 39 (tt and ss) and cycle 30 (ff). Band 0 at
vtop is 1.17 ns at ss_1v71_125c, inside the limit but above the planned 1.12 ns. The other rows
of the specification (acquisition, relock, bandwidth, standby hold, supply rejection, tap
spacing, the logic and the model's agreement) have no bench yet and stand in `signoff/pending`.

The lock transient below is Vc and the phase error of each cycle (clk_0 against the next ref
edge at the PFD) from run 3 of `doc/attempts/lock_typical.rst`. The ramp pulls Vc from vtop in
three cycles, the detector hands over at cycle 3, and the PFD then settles the error inside the
25 ps window by cycle 39. The ringing comes from the bias, whose vbn and vbp settle in 3.5 to 5 ns
after a Vc step.

![Lock transient at tt_1v80_27c](doc/plots/lock_transient.png)

## 3. Operation

The controls come from the logic at f_in/8. Until the logic exists, the loop bench drives them
through kit buffers in the order that the sequencer will use, and dll_core re-times line_en,
pfd_clear and ramp_start on falling input edges. The locked rising edges of ref and fb follow
rising input edges, so every control changes half a period away from them.

| Step | Controls | What happens |
|---|---|---|
| Reset | precharge, pfd_clear, monitor_clear high, line_en low | Vc is driven to vtop, the PFD is cleared and the line is empty (the preset) |
| Release | line_en high | the line fills with Vc at vtop |
| Band pick | as release, one run for each band tested | band 1 first, then band 0 or band 2, then band 3 after an early band 2; the slowest band whose delay at vtop is short of the period by 5 % is kept |
| Ramp | precharge, pfd_clear and monitor_clear low, ramp_start high | the detector raises busy (PFD cleared) and ramp (PFD holds dn), so Vc falls at the full pump current |
| Hand-over | none | at a reference edge whose measured gap is inside the window (0.3 to 0.4 T), near is set and busy and ramp fall just after that edge, so the next PFD edge is the fb edge of the current cycle |
| Track | none | the PFD and pump hold clk_0 on the next ref edge |

The detector's window scales with the line current, because its ramp current is a copy of it.
A ramp that overshoots one period is met by up pulses of the right sign, because the PFD is
released with no feedback edge between the sampling reference edge and the release.

## 4. Blocks

Each leaf block is one subcircuit, and the table below gives its ports. Supplies vdd and vss
come last on every block.

| Subcircuit | Ports | Design |
|---|---|---|
| dll_input_buffer | clk_in line_en clk_buf en_latched | two inverters, kit latch on line_en transparent while the clock is low |
| dll_delay_stage | in out vbn vbp | starved inverter, starving devices L = 0.6 um (n 2 um, p 4 um) |
| dll_delay_line | in en s0 tap90 tap180 tap270 tap0 vbn vbp | starved NAND S0, S1 to S8, two dummy stages, dummy tap loads on odd nodes |
| dll_tap_buffer | in out | three inverters (inverting), 50 fF plus one gate |
| dll_bias | vc band0 band1 vbn vbp vtop vbot ipump itvc | beta multiplier, OTA V-to-I on a 64 kΩ poly resistor, band units 5 + 3 + 5 + 10, replica halves, window divider |
| dll_pfd | ref fb clear ramp up upb dn dnb | transistor edge cells, reset through NAND gates, about 290 ps of overlap |
| dll_charge_pump | up upb dn dnb vc vtop ipump precharge hold | current steering, Icp = 4 I_line, dummy held at Vc by a Miller amplifier that also precharges Vc to vtop |
| dll_fast_lock | ref fb itvc start ramp busy near early | time-to-voltage ramps on kit MIM capacitors, skewed-inverter comparators, kit flops for arming, decision and hand-over |
| dll_lock_monitor | ref up dn vc vtop vbot clear miss vc_high vc_low | one-sided pulse-width cells (about 25 ps at tt), offset comparators, flags re-timed on ref |
| dll_divider | clk_buf clk_logic | three-bit synchronous counter of kit flops |
| dll_core | all pins | the blocks, three falling-edge kit flops, the PFD clear gate, the 34 × 34 um filter MIM |

The busy port of dll_fast_lock is an addition to the planned ports. It holds the PFD cleared
from the start of the ramp to the hand-over.

## 5. Sign-off

The project needs the `signoff` tool, which the project's machines carry. It judges every row
of `signoff/dll.toml` against the locked limits in `signoff/dll.limits.toml`. Its last line is
the verdict, and only SIGNOFF PASS is signed off. While rows, benches, cells or faults are still
open, the verdict is SIGNOFF OPEN, and `signoff/pending` says what is missing and why.

## 6. Set-up and commands

The machine needs ngspice, Tcl, make, the sky130A kit under `$PDK_ROOT` and `signoff`.
`.ci/run` installs Tcl and make where they are missing and stops when another of them is absent.

| Command | What it does |
|---|---|
| `make loop` | the closed transistor loop at 800 MHz from preset at tt_1v80_27c, the main job (about 20 minutes) |
| `make test` | unit tests of the bench measurements, the test command of CI |
| `make line CORNER=ss_1v71_125c` | band span and overlap at one corner |
| `make check` | `signoff run signoff/dll.toml`, every row at every corner |
| `make plots` | the lock transient plot from the last typical loop run |
| `make blocks` | every block testbench at tt, after `make corners` |

Block testbenches are plain ngspice decks in `bench/tb_*.sp`. They include the corner headers
and the kit's standard cells from `build/corner/`, which `make corners` writes. `make blocks` runs
every one of them at tt, each in its own folder under `build/blocks/`.

## 7. Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, dll_core last |
| bench/ | block testbenches, the loop and line bench scripts, the measurements |
| signoff/ | dll.toml, the copied limits, pending |
| tests/ | unit tests of the measurements |
| doc/ | design_review.rst, failures.rst, attempts/, plots/ |
