# gleanlock

gleanlock is an analog delay-locked loop for the DQS capture path of a DDR memory controller on
SKY130 (sky130A). It runs from 400 to 800 MHz at 1.8 V ±5 % over −40 to 125 °C and gives 0, 90,
180 and 270 degree clocks. Eight current-starved stages are locked to exactly one input period.
A two-bit band code sets the starving current range, and a time-to-voltage detector ramps the
control voltage from the minimum-delay end until the gap to the next reference edge is inside
its window, then hands over to a tristate PFD and a current-matched charge pump on one MIM
capacitor. Every circuit is hand-written SPICE on kit devices, one block a file in `spice/`.

## 1. Block diagram

The diagram shows the signal path and the control loop. ref and fb are the tap-buffered S0 and
S8 nodes, so lock sets S1 to S8 to one period.

```
clk_in ─► input buffer ─┬─► S0 (starved NAND, gate) ─► S1 S2 ─ S3 S4 ─ S5 S6 ─ S7 S8 ─► dummy stages
                        │    │ en (latched)                 │       │       │       │
                        │  tap buffer               tap buffers, identical, 50 fF + one gate each
                        │    └─► ref ─► PFD ◄── fb ◄────── clk_90  clk_180 clk_270 clk_0
                        │               │ up, dn (clear = pfd_clear or busy, ramp)
                        ├─► ÷8 ─► clk_logic            controls re-timed on falling edges in dll_core
                        │       charge pump ─► Vc ─┬─ MIM capacitor, 2.07 pF at low capacitance
                        │   (precharge, hold)      └─► bias: beta multiplier, V-to-I, band, replica ─► vbn, vbp
                        └─ fast-lock detector (ref, fb): busy, ramp, near, early; lock monitor (up, dn, Vc)
```

## 2. Results

Every figure below comes from the schematic (hand-written netlists with junction areas and
estimated wire loads, no layout yet), from the run named beside it. Rows not met or not yet
built are listed in `signoff/pending`, which CI prints.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| lock_typical | locked = 1 | 1 | tt_1v80_27c | `signoff sim signoff/dll.toml loop --corner tt_1v80_27c` |
| static_phase_error | ≤ 40 ps | see 2.1 | tt_1v80_27c | same loop run |
| power | ≤ 5 mW | see 2.1 | tt_1v80_27c | same loop run |
| band_span_low | ≤ 1.25 ns | 0.968 / 1.223 / 0.765 ns | tt / ss / ff | `signoff sim signoff/dll.toml line --corner C` |
| band_span_high | ≥ 2.5 ns | 5.09 / 6.39 / 4.46 ns | tt / ss / ff | same line runs |
| band_overlap | ≥ 10 % | 21.9 / 21.4 / 23.1 % | tt / ss / ff | same line runs |

### 2.1 Closed loop at the typical corner

The loop figures are filled in from the last loop run (see section 4).

## 3. Sign-off

The project needs the `signoff` tool, which is installed on the project's machines. It judges
every row of `signoff/dll.toml` against the locked limits in `signoff/dll.limits.toml`. Its last
line is the verdict, and only SIGNOFF PASS is signed off. Until every row, bench, cell and fault
is built and met, the verdict is SIGNOFF OPEN, and `signoff/pending` says what is missing and
why.

## 4. Set-up and commands

The machine needs ngspice, Tcl, make, the sky130A kit under `$PDK_ROOT` and `signoff`.
`.ci/run` installs Tcl and make where they are missing.

| Command | What it does |
|---|---|
| `make loop` | Closed transistor loop at 800 MHz from preset at tt_1v80_27c (the main job, about 15 minutes) |
| `make test` | Unit tests of the bench measurements (the test command of CI) |
| `make line CORNER=ss_1v71_125c` | Band span and overlap at one corner |
| `make check` | `signoff run signoff/dll.toml`, every row at every corner |
| `make plots` | Lock transient plot from the last typical loop run |

Block testbenches are plain ngspice decks in `bench/tb_*.sp`. They include the corner headers
that `tclsh bench/corner.tcl CORNER > build/corner/CORNER.spice` writes, and
`build/corner/stdcells.spice`, one line that includes the kit's standard cells.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, dll_core last |
| bench/ | block testbenches, the loop and line bench scripts, measurements |
| signoff/ | dll.toml, the copied limits, pending |
| tests/ | unit tests of the measurements; cases/, fixtures/, faults/ |
| doc/ | design_review.rst, failures.rst, attempts/, plots/ |
