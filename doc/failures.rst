=================================
gleanlock DLL: design failures
=================================

1. Failures met in design
=========================

Each entry below is a design failure seen in simulation, with its cause and its fix. Figures
are from the schematic at tt_1v80_27c unless stated.

1.1 Line swallowed pulses at long stage delays
-----------------------------------------------

The line path bench (bench/tb_dll_delay_line.sp) lost pulses at 800 MHz below about 27 uA of
line current, and at 400 MHz below about 12 uA. A starved stage's output ramp lasts about twice
its delay, so once a stage takes more than about a sixth of the period the next stage never
sees a full swing. In lock every stage takes an eighth of the period, so the loop itself is
not affected. The line bench now measures band ends from a 200 MHz input, and band search must
read a line that loses edges as late.

1.2 S0 edge slower than a stage edge
------------------------------------

In bench/tb_dll_delay_line.sp, with the stage's 4 um starving pfet, the NAND gate S0 rose 20 %
slower than a stage, the
reference tap buffer ran 10 ps late, and the pulse shrank from 563 to 449 ps along the line.
The sharp clock edge turns the switch on at once, so the charge of the top node loads s0. The
starving pfet of S0 is 5.6 um wide, which holds the duty cycle near 50 %.

1.3 PFD missed the first edge after release
-------------------------------------------

In the first cut of dll_pfd (bench/tb_dll_pfd.sp), an fb edge 100 ps after clear or ramp fell
was missed, and the PFD
paired the next edges the wrong way, giving a wrong-sign up pulse of about 400 ps. The reset
NAND3 released the edge cells later than the outputs. Its stack was reordered so that clear and
ramp release first. The edge is now caught, though 460 ps late, so dll_fast_lock releases the
PFD just after a reference edge, far from the next feedback edge.

1.4 Line current copied from vbn fell into triode
-------------------------------------------------

In bench/tb_dll_bias.sp, a stage-sized copy of the line current taken from vbn lost current at
the top of band 0, where
vbp sits near 0.25 V. The bias now sinks every copy from a master diode five times the starving
width, and feeds the replica halves from it.

1.5 Pump reference diode out of headroom
----------------------------------------

In bench/tb_dll_charge_pump.sp, a diode-connected pfet of w=4 l=0.6 on ipump pulled the node
down to about 0.3 V at 75 uA, so
the pump's mirror had no headroom. The pump's reference diode is an 80/2 low-Vt pfet.

1.6 Control changes on the loop's edges
---------------------------------------

With four-inverter tap buffers, the rising edges of ref and clk_0 followed falling input edges.
Adding the delays of S0, the tap buffer and a kit flop's clock-to-output (an estimate from the
block benches, not a loop run), the controls re-timed on falling edges in dll_core changed
within about 100 ps of a reference edge, the case of review finding R10. The tap buffer now has three inverters, so the
locked edges follow rising input edges and every control changes half a period away.

1.7 Loop bench wrote its waveform in the project root
-----------------------------------------------------

The first loop bench ran ngspice from the calling folder, so the waveform file landed in the
project root and the bench reported a missing waveform. bench/common.tcl now runs each deck in
its own run folder.

1.8 Loop settled outside the lock window
----------------------------------------

With a pump current of twice the line current, the loop at tt_1v80_27c corrected only about
0.025 of its error a cycle, was still drifting after 170 cycles, and settled near −22 ps, so
its last 64 cycles were not all inside the 25 ps window (locked = 0, static phase error 24 ps).
A scratch deck, not kept in bench/, drove the PFD and pump from two clocks through the real
tap buffers into 100 pF at 0.72 V and found the offset where the charge per cycle is zero. The
pump itself gave about +4 ps, and the lock monitor on up and dn moved that by about −11 ps (the
first cut) and −10 ps (the repaired one). The pump now carries four
times the line current, which doubles the loop gain and halves the offset that a fixed stray
charge costs. The loop then locked by cycle 39 with −8 ps (doc/attempts/lock_typical.rst).

1.9 Detector mirrors ran after the hand-over
--------------------------------------------

The time-to-voltage mirrors (six times the line current) stayed on for as long as ramp_start
was high, an estimated 0.5 mW at 800 MHz (six times 45 uA at 1.8 V). Their charge and dump paths now both open once near is set.

1.10 Band 0 late at the slow corner
-----------------------------------

At ss_1v71_125c band 0 took 1.22 ns at vtop, later than 0.95 T at 800 MHz, so band search would
end in FAIL. Band 0 now carries 4.6 times I_vc instead of 4.0, which brings it to 1.17 ns in the
line bench at that corner while the overlap to band 1 stays at 11.7 %. The switch devices of the
stage limit the gain from more current there, so the 1.12 ns budget is not yet met.

1.11 Poly resistor bodies gave false operating points
-----------------------------------------------------

With the kit's extra-high-resistance poly in the bias, the operating point at ff_1v89_n40c
converged to node voltages of about 20 V, and in another variant to −9.7e14 V, in
bench/tb_dll_bias.sp. The model's body terms overflow in early Newton steps. The bias now uses
the kit's high-resistance poly, and the benches that hold a poly resistor find their operating
point by source stepping.

1.12 Band currents spread between corners
-----------------------------------------

A V-to-I converter referenced to ground let the band 0 current at vbot fall to almost nothing
at ff_1v89_n40c, so β at the lock points spread far past its budget (bench/tb_dll_bias.sp). The
converter's tail loop is now referenced to vbot.

1.13 Short bias mirrors moved the band ratios
---------------------------------------------

Band unit mirrors of L = 0.15 um shifted the ratio between bands with drain voltage, because of
channel-length modulation. They are now 0.3 um long.

1.14 vbn copied the supply into the line
----------------------------------------

A pfet mirror that fed the vbn diode coupled the supply into vbn, against the sign that vbp's
coupling needed, and the psr bench showed the line's share of the jitter doubled. The stage
replica halves now take their current from vbp.

1.15 Bias ringing at the fast corner
------------------------------------

At ff_1v89_n40c the bias rang near 120 MHz after a Vc step, through the impedance of the vbn
node (bench/tb_dll_bias.sp). vbn is now driven by four replica halves.

1.16 Pump tracking gain and precharge step
------------------------------------------

In bench/tb_dll_charge_pump.sp, dropping the pump's dummy sink to save power left a tracking
gain of 0.66 between Vc and the dummy, gating the sink's bias kicked the shared nbias node, an
always-on ramp sink pulled Vc 190 mV at the end of precharge, and 6 um up switches gave 19 %
up-dn mismatch. The sink is now two standing units on a one-unit tail with its own reference,
six ramp-only units switched by ramp, and the up switches are 24 um wide.

1.17 Tap spacing from threshold mismatch
----------------------------------------

The taps bench showed nfet threshold mismatch of 27 mV (0.75/0.15 um) and 55 mV (0.42/0.15 um)
in the tap buffers and switches, several ps a spacing. The tap buffer's first inverter now has
a low-Vt nfet and the stage and S0 nfet switches are 0.2 um long. Making both switches 0.2 um
long moved band 0 at vtop to 1.310 ns at ss with doubled wire loads, so only the nfet switch
was lengthened. The spacing is still short of its rows (doc/attempts/tap_spacing_min.rst).

1.18 DC sweeps too slow for the model's block runs
--------------------------------------------------

With the kit's models under ngbehavior=hsa a DC sweep of Vc took minutes, and an operating
point with initial conditions stopped at the poly resistor's power term. The block runs for the
model (bench/blocks.tcl) sweep Vc with a slow transient ramp and find their operating point by
source stepping.

1.19 Early ramp moved with the MIM corner
-----------------------------------------

An early ramp whose node was mostly MIM capacitance read its threshold high at ss and low at
ff, because the MIM corner moves against the line delay, whose node capacitance is the
devices'. The ramp capacitor now holds about 40 % of the node, with the current copy's and
clamp's drains the rest (doc/attempts/early_threshold.rst).

1.20 pfd_clear released inside a reference and feedback pair
------------------------------------------------------------

The logic bench's release-phase case found that with the reference about half a period after
the input edge, as at 800 MHz at ss, a pfd_clear released on a falling input edge could let the
PFD see a feedback edge without its reference and pump for nearly a period. dll_core now sets
its clear flop at once and releases it on a falling edge of ref, half a period from the pair,
and the model does the same.

1.21 Harmonic lock through a band step
--------------------------------------

A sequencer that answered vc_high or a loss of lock by stepping one band and ramping again
could settle on two periods in the logic bench. Both now start a new band search through
PRECHARGE.

1.22 First feedback edge after release taken a period late
----------------------------------------------------------

With the pump's new ports tied off, bench/tb_dll_pfd.sp showed that an fb edge 100 ps after a
clear or ramp release sets dn a period late at tt and ss (1433 and 1489 ps after the edge),
where the first cut had caught it 460 ps late. With 200 ps the PFD behaves normally. The
hand-over releases the PFD just after a reference edge, and the loop runs measure 224 ps or more
from busy falling to the next fb edge, so the loop is not affected. The PFD itself is not yet
changed.

1.23 Period-scaled miss window
------------------------------

Five monitor designs that take the miss window from the line current failed in scratch decks
(doc/attempts/monitor_window.rst). A kit XOR steering a ramp current was too slow for leads of
12 to 50 ps. A precharged node discharged by several line currents was set by the switches'
conductance on the up and dn edges, not by the current. Whole-pulse charges compared by sense
amplifiers came closest (1.9 and 2.3 % of T at 400 MHz at tt), but the sense amplifiers kicked
the capacitors below ground as ref rose, and the reversed nfets then ate the window charge.
The committed monitor keeps its fixed window.

1.24 Band 3 short at the fast, hot crossing
-------------------------------------------

At ff_1v89_n40c and 125 C the model bench read only 2.399 ns at the vbot end of band 3, so the
400 MHz relock runs ended in FAIL. Part of it was the bias: the low-Vt Vc device of the V-to-I
pair nearly loses its threshold there and runs into triode at vbot. Most of it was the model
bench's line deck, which lost the stretched edge of that point and borrowed a period slope of
0.68 from another one. A 2 um difference mirror lengthened the band but raised the loop gain at
the slow end of band 1 beyond the bandwidth row. With the line deck of 1.25 the 1 um mirror reads
4.05 ns there and relock takes no cycles, so the mirror stays as it was. The figures are from the
model bench on the schematic (runs 4 to 11 of doc/attempts/relock.rst).

1.25 Line delay table read off lock
-----------------------------------

The line deck read each point with the period 3 to 4 % short of the delay and took the period
slope over a 10 % stretch, both across the part below lock where the delay follows the period
steeply. Lock delays came out low (band 1 at tt and 0.70 V, 1.263 against 1.303 ns) and the
slopes high (0.37 against 0.20), so the model's line gain at the tt 800 MHz lock point was 25 %
low and model_agreement missed. The deck now moves the period onto the delay within one transient
until they agree within 1 %, and takes the local slope from 2 % steps on both sides. The figures
are from the schematic line path (runs 5 and 6 of doc/attempts/model_agreement.rst).

1.26 Line deck disturbed by its own return step
-----------------------------------------------

The earlier deck changed the clock back in a high phase, so one edge read 1.119 ns where the line
settles near 1.30 ns (band 1, tt, 0.70 V). The deck now changes the clock only in a low phase and
reads the second edge after a changed low phase. The figures are from the model bench's line deck
on the schematic at tt_1v80_27c, netlists of commit 85c2ffa.

1.27 Model moved the first edge after a period step
---------------------------------------------------

The first edge after a step of the input period follows a low phase of the old period, so in the
transistor loop it keeps the old delay. The model applied the new period's slope to it at once
and removed part of the step before the loop saw it. Each edge now takes its period slope from
the cycle before.

1.28 Monitor deck stopped at its first time step
------------------------------------------------

With the 2 um difference mirror of 1.24 and the line deck of 1.25, the model bench's monitor deck
at tt, with Vc at the band 1 lock point (0.752 V), left its operating point in a state from which
the first time step failed ("Timestep too small"). The deck now goes straight to source stepping,
as the line deck does. The failing deck then runs and reads the same trips as before (1.173 and
0.544 V). The mirror was taken back later, and the option stays. The figures are from the
schematic (run 10 of doc/attempts/relock.rst, and that run's deck by hand).

1.29 Pump settle sink
---------------------

A ripple counter of kit flops that timed the pump's settle sink left the block decks needing gmin
stepping, which the benches reject. A MIM timer replaced it. Cutting the sink at once lifted the
dummy node by 147 mV and kicked Vc by 6 mV, so the sink now fades through an nfet gated by the
timer node. The figures are from the pump's block bench on the schematic (runs 8 and 9 of
doc/attempts/analog_power.rst).

1.30 Detector input gate
------------------------

Gating the detector's ref input so that it stands still in tracking failed three times. A nor
gate held samp high and lost the arming edge when start rose in the low half of ref. A gate
enabled by busy closed a loop through samp and near, and a gate of single transistors needed gmin
stepping in the model bench's detector deck. A kit nand2_2 enabled only while start is high and
near is clear passed the loop at tt and ss, but the model bench's detector deck at ss_1v71_125c
then never set early up to 0.18 T. The gate was taken back, so the detector still switches in
every cycle. The runs are 3 to 19 of doc/attempts/analog_power.rst, on the schematic.

1.31 Monitor window from the line current
-----------------------------------------

A monitor to replace the fixed window of 1.23 failed four times on the way. Three starving
copies, or a minimum-size threshold gate, shared charge with the node below the switch and
crossed the threshold as the switch closed. Copies with the switch below the starving device
pulled vbn down by 48 mV a pulse. Copies biased straight from vbn kicked the line's own bias and
moved its taps by up to 10 ps. A MIM step fed from a narrow diode read 0.024 T at tt but 0.036 T
at ss. The kept design biases one copy of the stage's lower half per edge from a local diode on
itvc, decoupled by a MIM, with a step of about 1 fF on an nfet gate. It read 0.017 to 0.023 T at
400 and 800 MHz at three corners, but at ss_1v71_125c the loop's static error of 21.9 ps (0.0176
T) lies just above its window, so the logic reacquired after the period step. It was taken back,
and the fixed window stays. The figures are from the schematic (runs 6 to 14 of
doc/attempts/monitor_window.rst, the last the clean-clone CI run of commit 4c6c2a0).

1.32 Devices placed off their rows
----------------------------------

The first layout script placed each generated device from its bounding box, assuming the poly
end cap at its edge. A pfet's box holds its own n-well, 0.18 um past the diffusion, so every
device but the first landed micrometres off its row. The script now reads the diffusion's box
from the generated cell and places that. The layout plot of the first build showed it.

1.33 Devices drawn into a device cell
-------------------------------------

After the first device of a cell was placed and named, Magic's `cellname list self` returned
the selected instance's cell, so the next devices were placed inside the first device's cell.
The script now takes the edit cell from `cellname list window` and clears the selection after
each placement.

1.34 Magic contact sizes
------------------------

Magic's full DRC of the script's early builds, run by hand in batch Magic, reported 148 via1
and, later, via2 and metal3 errors. Magic draws a contact as the square of its cut and
enclosure (0.26 um for via1), not as the cut alone, and the metal around via2 and the metal3
islands under via3 need their own enclosure and area (met3.6). The via procedures now paint the
contact squares, and the islands are at least 0.24 um2.

1.35 vdd shorted to vss in the end dummies
------------------------------------------

The first LVS found vdd and vss shorted. The end dummies' switch pfet (gate on vdd) and switch
nfet (gate on vss) had their gate contacts joined in poly, as in a stage, where both gates are
the stage input. The dummy pfet is now 1.2 um wide and 0.2 um higher, so its gate contact clears
the nfet's without a poly join.
1.36 First tap pair slow in the drawn line
------------------------------------------

On the first extracted line the stages bench read 94.2 deg from s0 to tap90 at ff_1v89_n40c,
4.24 deg off against the 4 deg of drawn_tap_spacing (tt 3.29, ss 1.75 deg). The schematic had
93.85 deg there. S0's clock switch turns on at once with the sharp input edge, and the charge
below it pulls s0 down differently from a stage whose input is a slow ramp, so S1 and S2 take
longer than the later pairs. Three changes in S0 met the row and were taken back. A 0.5 um
enable nfet slowed the whole pull-down of s0, so the pulse entered S1 narrower and vanished
along the line in band 2 (see 1.38). A 0.42 um clock nfet (0.89, 0.57 and 1.76 deg) moved the
loop's static phase error at ss_1v71_125c from 17 to 29 ps, because it also narrows the ref
pulse that times the PFD's clear, and the loop no longer held 2 % of the period there. The kept
fix leaves S0 as it was and gives the dummy tap load on s1 a 0.42 um pfet instead of the tap
buffer's 0.7 um, so S1 runs a little faster: 1.19, 0.44 and 2.24 deg at tt, ss and ff (signoff
sim signoff/dll_delay_line.toml stages --corner C, extracted line). The attempts are in
doc/attempts/drawn_tap_spacing.rst.

1.37 Stages bench lost its pulses at the first current
------------------------------------------------------

With the bias decoupling drawn over the line, the stages bench at ss_1v71_125c failed its first
run: at 40 uA the extracted line shrank the pulse until tap0 no longer switched (signoff sim
signoff/dll_delay_line.toml stages --corner ss_1v71_125c). The search now starts at
52 uA, above every corner's lock point, and reads the edges after 20 ns, which the larger
decoupling needs to settle.

1.38 Tap wires coupled as Miller loads
--------------------------------------

The first extracted line was about a fifth slower than the schematic with its estimated wire
loads at the same Vc (band 0 at vtop 0.847 against 0.703 ns at tt, the model bench's line deck
in signoff run signoff/dll.toml on the working tree after commit a50323b, against the
clean-clone CI run of f31e34d), and that deck failed in bands 2 and 3. In Magic's extracted
netlist consecutive stage nodes were coupled by 0.345 fF. A flat
extraction of three stages with the tap wires cut showed 0.25 fF of it between neighbouring tap
wires on metal2, 1.6 um apart and 7 um long; the rest is inside a column. Each stage thus
drove a Miller load from its own input. A metal2 shield on vss now runs between neighbouring tap
wires over their whole length, and the coupling is 0.14 fF. The line's own pulse loss in that
run came from the narrow enable nfet of 1.36, which a netlist test found: the schematic with the
0.5 um enable nfet lost pulses at a period equal to its delay, and with 1.5 um it did not.

1.39 Supply rejection lost on the drawn line
--------------------------------------------

With the drawn line in the psr bench, supply_jitter read 22.2 ps at ss_1v71_125c against 15 ps
(8.99 ps on the schematic). The line is about a fifth slower at the same current, so band 1's
first edge at vtop (1.21 ns) failed the band test and the lock fell into band 0, which is
hardly starved. More current in every band brought band 1 back but locked it high in its
window, still hardly starved (19.9 ps). The starving devices of the line are now 1.2 times the
replica halves of the bias, so the line carries 1.2 times the replica's current at the same
vbn and vbp and locks where it did on the schematic, and the supply feed-forward acts on two of
the four nfet replica halves. supply_jitter then reads 6.86, 7.38 and 8.14 ps at tt, ss and ff
(clean-clone CI run of commit b2d38b7, extracted line). Runs 11 to 20 of
doc/attempts/supply_jitter.rst.

1.40 Model bench lost the first edge at band 0's vtop
-----------------------------------------------------

On the drawn line the model bench's line deck at ss_1v71_125c read no first edge at band 0's
vtop, where the period is set to the delay, and the bench stopped ("an edge did not pass the
line"). The first-edge table already takes the ratio of the highest point whose first pulse
passed, so a lost first edge is now left to that rule, and only a lost lock delay stops the
bench.

1.41 Gate contacts off the generator's grid
-------------------------------------------

The first build at the new sizes failed li.3 in every stage column (34 KLayout and 114 Magic
errors, ``signoff run signoff/dll_delay_line.toml --only drc,lvs`` on the working tree after
commit deec0c1). The kit's generator centres a diffusion on the 0.005 um grid, so it drew the
1.125 um switch nfet 1.13 um high, while the script placed the wires around it from the nominal
width. The drain wire then ended 0.165 um from the gate contact and left a 5 nm notch beside the
drain stripe. The same happened to the vbn contacts with every width 0.8 times as large. The
script now takes each device's top from the diffusion the generator drew, and spaces the rows
by the drawn heights.

1.42 S0's bot0 wire under the enable nfet
-----------------------------------------

In the same build the li wire from S0's enable nfet to its starving nfet passed 0.055 um below
the enable nfet's drain stripe (li.3). The wire was placed from the starving nfet's top, and the
2.25 um enable nfet now reaches lower. It is now placed 0.95 um below the enable nfet.

1.43 Switch pfets too far from an n-tap
---------------------------------------

With every device width 1.3 times as large (a scratch copy of the layout script and netlists,
``signoff run signoff/dll_delay_line.toml --only drc,lvs``), Magic found the switch pfets more
than 15 um from an n-tap in 28 places (LU.3). The only n-tap of the upper well was under the vdd
rail, beyond the starving pfets, and at the drawn sizes the margin was 0.6 um. Every stage
column now has an n-tap between its switch pfet and its starving pfet, tied to the starving
source. Both ends of the range, and a mix of stage, S0 and tap load widths at 0.8 and 1.3 times,
then passed DRC and LVS.

1.44 First tap pair slow at the new sizes
-----------------------------------------

With the new stage, S0 and tap load sizes and the s1 load equal to the others, drawn_tap_spacing
read 2.87, 1.27 and 4.08 deg at tt, ss and ff (``signoff sim signoff/dll_delay_line.toml stages
--corner C`` at commit d19f5ae, extracted line). s0 to tap90 was 94.08 deg at ff, for the cause
given in 1.36. The first pfet of the s1 load is now 1.4 um instead of 2.1 um, which gives 0.65,
1.36 and 1.36 deg (``signoff run signoff/dll_delay_line.toml`` at commit 41e01c5, extracted
line). The attempts are runs 8 to 11 of Attempts at drawn_tap_spacing.

1.45 Longer starving devices
----------------------------

With the starving devices 0.78 um long (a scratch copy, as in 1.43), S0's starving nfet came
0.205 um from its enable nfet (difftap.3), and at 0.66 um the mid n-tap's contact came 0.15 um
from the next column's top node (li.3). S0's enable pair now moves left and the column pitch
grows with the starving length, and lengths of 0.66 to 0.78 um then passed DRC and LVS.

1.46 Tap buffers switched low on the starved edge
-------------------------------------------------

On the drawn line the taps rows missed at every corner, with a sigma of 8 to 9.6 ps a spacing at
ff_1v89_n40c (runs 7 and 8 of doc/attempts/tap_spacing_min.rst). The first inverter of the
tap buffer, a 0.7 um pfet against the low-Vt 0.42 um nfet, crossed mid-rail at its output when
its input, falling at 3.6 V/ns, was at 0.41 V at tt (0.40 V at ss, 0.47 V at ff). A falling
starved node is slow there, so the inverter's threshold sigma of 14.0 mV (16 samples, DC,
tt_1v80_27c) became about 5 ps. A 2.1 um pfet crosses at 0.58 V on the same ramp, at 0.88 V in
DC, with a sigma of 10.9 mV, and the middle inverter is 3.3/1.65 um so that the first one stays
fast. The dummy copies on the odd nodes follow. The figures are from a deck of the tap buffer's
inverters alone on the schematic.

1.47 Supply rejection lost with wider switch pairs
--------------------------------------------------

With the switch pairs 1.5 times wider and the starving devices 1.12 times (run 9 of
doc/attempts/tap_spacing_min.rst, stand-in line), band 1's first edge at vtop at ss_1v71_125c
was 1262 ps, later than 0.95 T, so the lock fell into band 0, and supply_jitter read 14.8 ps
(tclsh bench/psr.tcl on the stand-in). This is the failure of 1.39 again: the wider switches
and tap buffer inputs slow the line at the same current. The starving devices are now 1.5
times the replica halves (12/0.6 and 4.5/0.6 um, S0 16.8 and 4.5 um), band 1 is early there
(1162 ps) and supply_jitter reads 5.53, 9.75 and 7.95 ps at tt, ss and ff on the stand-in. In
8 of 20 mismatch samples at ss band 1 is still late and band 0 is picked.

1.48 Lines at ff that could not reach one period
------------------------------------------------

In 3 to 4 of 20 samples at ff_1v89_n40c the drawn line's delay peaked short of one period, so
the search did not close (runs 7 and 8 of doc/attempts/tap_spacing_min.rst). The pulse drifts
along the line. In seed 15 of run 8, band 1, the pulse that each falling s0 edge launches
widened from 637 ps at s0 to 775 ps at s8 at Vc = 0.741 V, and to 922 ps at 0.689 V. The
opposite pulse left to the last stages was then too short for their inputs to settle, and at
0.689 V S7 and S8 switched in 126 and 103 ps against about 150 ps for the others, so a lower Vc
shortened the line. The drift comes from mismatch, because the nominal line does not drift. With
the sizes of 1.47, whose sigma of a spacing is about half, the same seed drifts from 636 to 719
ps at its lock point (band 1, 0.851 V), and every sample at every corner reaches one period in
the band that band search picks (run 10). The widths are from a deck of the line path at a fixed
Vc on the stand-in. On the line as drawn and extracted at these sizes, 1 of 20 samples at
ff_1v89_n40c (seed 7) still cannot reach one period in band 1: its delay peaks at about 1218 ps
near 0.73 V and falls at lower Vc (run 18 of doc/attempts/tap_spacing_min.rst, clean-clone run of
.ci/run at commit eea043a). It stays in signoff/pending.

1.49 Ripple on vbn lengthens S3 and S4
--------------------------------------

Without mismatch the spacings of the stand-in line of 1.47 are not T/4 within 1.5 ps: at
ff_1v89_n40c clk_90 to clk_180 is 4.9 ps long and clk_180 to clk_270 4.2 ps short (run 12 of
doc/attempts/tap_spacing_min.rst). vbn ripples by 10 mV peak to peak at the input frequency and
is 3 to 6 mV low while S3 and S4 switch. Which stages' kicks make the ripple uneven over a
period was not isolated. In a deck of the line path at a fixed Vc, an ideal 2 nF from vbn to vss
brought the two spacings from 317.3 and 308.1 ps to 311.6 and 311.0 ps, 1 pF to 313.3 and 309.9
ps, and 2 nF on vbp changed nothing. The line's own vbn decoupling is a 25 um2 MIM. It is not
fixed yet (1.52).

1.50 Band 1 late at ss on the redrawn line
------------------------------------------

Once the line was drawn at the sizes of 1.47, band 1 was slower at its fast end than on the
stand-in: 1.214 ns at vtop at ss_1v71_125c (``signoff sim signoff/dll.toml line --corner
ss_1v71_125c``, commit fcc04f2, extracted line). Band search picked band 0 in 10 of 20 taps
samples there, supply_jitter read 13.35 ps in band 0 (psr bench, same commit), and the loop at
ss_1v71_125c locked in band 0 with a static error of 24.6 ps, so its lock window of 2 % of the
period was missed and locked read 0 (loop bench, commit e77abb4 and the working tree after
commit 91b7ac4). At the fast end most of a stage's delay does not scale with current, so the
line's 1.5 times wider starving devices bought little there. Band 1 now carries about 0.7 of
band 0's current instead of 0.57 (the bias's finger B from 1.23 to 0.67 um). Its first edge at
vtop is 1134 ps at ss_1v71_125c, and the loop locks in band 1 at every corner (commit 647976f).
With 0.63 the first edge was 1155 ps and the loop still took band 0. Two repairs followed:

- The narrow finger B carried more than its width's share, so with finger C at 2.33 um bands
  2 and 3 were 4 to 6 % slower, band 3 at vtop read 2.51 ns at ff_1v89_n40c, and at 400 MHz
  the model's search took band 3 and settled on two periods in all 8 start phases (harmonic
  lock, ``signoff run signoff/dll.toml`` at commit 27ad773). Finger C is now 2.01 um, and band
  3 at vtop reads 2.42 ns there (commit 36f1efe).
- Band 1 then reached 475 MHz at ff_1v89_n40c 0.3 mV above vbot, where the line gain is
  5.1 ns/V, and loop_bandwidth read 6.17 % (model bench, commit 36f1efe). The standing current
  of the V-to-I is now 0.58 of a tail instead of a half, which shortens every band's vbot end
  and takes the line gain there down. loop_bandwidth reads 3.21, 2.22 and 4.33 % at tt, ss and
  ff, and the smallest band overlap 11.9 % at ss_1v71_125c (commit 45e3bcd). At 0.55 of a tail
  the ff bandwidth was 4.97 %, and at 0.63 the overlap of bands 2 and 3 at ss_1v71_125c fell
  to 7.4 %.

1.51 Loop's operating point at ff on the resized line
-----------------------------------------------------

On the resized line the loop bench at ff_1v89_n40c failed in its transient's operating point
(2.4), at commit fcc04f2 and at commit 91b7ac4 alike. A copy of the deck that ran the operating
point alone converged by dynamic gmin stepping without KLU, and by true gmin stepping with KLU
and 1 Tohm from every node to ground, while source stepping failed every time. The loop deck
now sets ``rshunt=1e12``, which draws about 1 pA from Vc against the pump's nA, and the loop at
ff_1v89_n40c locks (commit 647976f).

1.52 More decoupling on vbn cost the model's agreement
------------------------------------------------------

A 0.5 pF MIM from vbn to vss in the bias took clk_90 to clk_180 at ff_1v89_n40c, without
mismatch, from 318.9 to 316.4 ps, and 1 pF to 315.7 ps (taps bench with ``--samples 0``,
commit e77abb4 and its working tree). At 1 pF the pole on vbn cut the supply feed-forward, and
supply_jitter read 15.2 ps at ss_1v71_125c. At 0.5 pF supply_jitter read 3.6, 13.2 and 6.8 ps,
but the loop's model_gain_error at tt_1v80_27c rose from 20.6 to 23.7 %, so the capacitor was
taken back.

1.53 Own bias for S0 and the dummy stages
-----------------------------------------

The mismatch-free spacings miss 1.5 ps of T/4 because S0, S9 and S10 kick vbn and vbp once a
period (Attempts at the mismatch-free spacings, section 2). With their starving gates fed by
an ideal copy of the bias, the largest offset fell from 6.29 to 1.60 ps at ff_1v89_n40c
(taps bench with ``--samples 0`` on an edited copy of the run's netlist, commit 987af18,
extracted line). Built from kit devices, the isolation failed. Poly resistors of 10 to 100
kohm with up to 7 x 7 um of MIM left the spacings unsettled at tt_1v80_27c and ss_1v71_125c or
2.5 to 3.8 ps off at ff, because the node then takes the group's own kicks in full and lags the bias
after a step. Replica copies of one stage half gave 7.26 ps at ff, because a copy sits a few
per cent from the shared bias and the spacings next to S0 and S9 follow their strength. None
was kept. The row stays open, and the calibrated trim of the inner taps is the fix.

1.54 Controls re-timed on a fixed falling edge
----------------------------------------------

dll_core re-timed line_en and ramp_start by kit flops on falling clk_buf edges, and the loop
bench gave the logic a fixed clock-to-output of 300 ps. In the loop runs of the clean-clone CI
run of commit eea043a (extracted line) the controls changed 4.53 ps from a falling edge at
ff_1v89_n40c (103.1 ps at tt, 279.2 ps at ss), and line_en reached the latch in front of S0
9.55 ps after it closed at ss_1v71_125c. The routed logic's flops, clock tree and output cells
spread its clock-to-output over about 0.5 to 1.2 ns across the corners (an estimate), more than
half a period at 800 MHz, so no fixed clk_buf edge serves every corner. Every control is now
captured on the one clk_buf edge a logic cycle at which clk_logic falls, four input cycles after
it rose, by kit flops behind a kit clock gate that the divider enables at count seven, and
line_en passes from its flop to the latch. The smallest setup or hold over the captures, the
latch and the pfd_clear release is 383, 452 and 304 ps at tt, ss and ff (``signoff sim
signoff/dll.toml loop --corner C``, commit 9f40f34, extracted line).

1.55 Phase model applied the controls three cycles early
---------------------------------------------------------

After the capture of 1.54 the phase model still applied the logic's controls from the first
input edge after clk_logic rose, with line_en and ramp_start from the falling edge of that
cycle. dll_core takes them four input cycles later, so the model bench and the logic bench
timed every control change about three input cycles early. The model now holds the controls
for four input cycles and applies them from the rising edge of the capture cycle, and line_en
from its falling edge, where the latch in front of S0 opens. ramp_start acts from the rising
edge because its flop drives the detector directly. The logic's own pfd_clear sets the release
flop at once, and the release waits for the captured pfd_clear on a falling ref edge. The
logic harness needed no change. Its clk is high for four input cycles and low for four from the
rising edge of every eighth cycle, as the divider's top bit is.

The model rows before and after the change are given below. Each figure comes from ``signoff
sim signoff/dll.toml model --corner C`` at commit 96c774f (before) and commit dc01b8c (after),
from the model on block figures of the extracted line and the other blocks' schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - tt_1v80_27c, before and after
     - ss_1v71_125c, before and after
     - ff_1v89_n40c, before and after
   * - acquire_800
     - 89, 94 cycles
     - 92, 102 cycles
     - 87, 91 cycles
   * - acquire_400
     - 96, 94 cycles
     - 88, 98 cycles
     - 100, 97 cycles
   * - harmonic_lock
     - 0, 0
     - 0, 0
     - 0, 0
   * - relock, relock_hot
     - 0, 0 cycles
     - 0, 0 cycles
     - 0, 0 cycles
   * - loop_bandwidth
     - 3.21, 3.21 %
     - 2.22, 2.22 %
     - 4.33, 4.33 %

At 400 MHz the worst acquisition at tt and ff is shorter than before, because the ramp now
begins at the capturing rise, half a cycle sooner. With ramp_start moved to the falling edge of
the capture cycle, the scenarios on the same tt block figures gave 92 and 99 cycles at 800 and
400 MHz (``python3 model/run_cocotb.py scenarios`` on a scratch copy of commit dc01b8c so
edited, model). The logic bench passes all 58 cases with no unknown output (``signoff sim
signoff/dll.toml logic``, commit dc01b8c), and its start-up cases reach the lock window 5 to
10 input cycles later than at commit 96c774f.

1.56 Early threshold read two ways
----------------------------------

The detector's block bench read the early threshold as 0.0446 to 0.0548 of the period (``make
block TB=tb_dll_fast_lock CORNER=C``, commit 16e4e69) and the model bench's block run as 0.023
to 0.029 T. Neither was the threshold that band search meets. The block bench set the gap at
its pulse sources, ahead of two kit clock buffers that the detector loads unequally, so the gap
at the detector's pins was about 12 ps narrower. In the core the tap buffers drive those pins,
and the model's gap is the one between buffered ref and clk_0. The model bench read the gap at
the pins, but at 25 ps time steps, and it searched only the band that holds one period at 800
MHz and gave the threshold as a share of 1.25 ns. At ff_1v89_n40c in band 1 the same threshold
read 33.6 ps at the sources and 21 to 23 ps at the pins at 2 ps steps (single runs on copies of
both decks, commit 987af18). The threshold follows the band's ramp current and not the period,
so the model's single share, taken in band 1 at 800 MHz, gave band 3 at 400 MHz 53 to 63 ps
where the detector needs 81 to 96 ps.

The block bench now reads the gap at the pins. The model bench searches each band at its vtop
current, at a period that the band's first edge leaves about 5 % early, and the model holds one
threshold a band in seconds. The table below gives both benches' figures at commit fa2d1ba (the
model bench by ``signoff sim signoff/dll.toml model --corner C`` on that tree, at 5 ps steps,
extracted line). The model bench now steps at 10 ps, where a search at ff_1v89_n40c in band 1
made the same decisions as at 2 ps, with gaps within 0.2 ps, at less cost.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Band
     - tt_1v80_27c, model / block
     - ss_1v71_125c, model / block
     - ff_1v89_n40c, model / block
   * - 0
     - 23.7 / 23.9 ps
     - 30.3 / 30.3 ps
     - 16.4 / 16.1 ps
   * - 1
     - 26.8 / 26.6 ps
     - 31.8 / 32.3 ps
     - 21.9 / 21.2 ps
   * - 2
     - 44.1 / 44.7 ps
     - 47.1 / 48.2 ps
     - 40.3 / 40.2 ps
   * - 3
     - 88.7 / 89.5 ps
     - 95.9 / 95.8 ps
     - 81.4 / 81.6 ps

As a share t / (D + t) of the period at which the band's vtop delay D leaves the gap t, the
thresholds are 0.022 to 0.039, below the 0.04 to 0.06 that the detector was sized for. Band
search therefore keeps a band whose first edge leads by 2 to 4 % of the period rather than 5 %.
The model bench's rows did not move: acquire_800 89, 92 and 87 cycles and acquire_400 96, 88 and
100 cycles at tt, ss and ff, no harmonic lock.

1.57 Monitor window narrow at the slow corner
---------------------------------------------

With the window step on equal starved edges, the monitor read 0.0229 T at ss_1v71_125c and
800 MHz but 0.0346 T at ff_1v89_n40c and 400 MHz. The line's stage switch adds most to its delay
where its current is high and the devices are slow, so I_line * T was largest there, while the
edges' difference carried no switch part. I_line * T was 57 fC at ss and 800 MHz against
44 fC at ff and 400 MHz. The slow edges now have a 0.55 um switch against the
fast edges' 0.75 um, and the step nfet is 0.42 um long, so the window reads 0.0275 to 0.0322 T
at the six points. A 0.42 um switch went too far (0.0395 T at ss and 800 MHz, 0.0265 T at ff
and 400 MHz). The figures are from the monitor's schematic on the extracted line's lock points
(Attempts at monitor_window, runs 15 to 18, the last ``make block TB=tb_dll_lock_monitor`` at
commit 5498042).

1.58 Detector enable switch in the line current's path
------------------------------------------------------

A pfet switch between the detector's diode and the bias's itvc sink, opened by the enable,
starved the detector at ss_1v71_125c. In band 0 the diode's gate sits near 0.45 V there, so the
switch had almost no drive, itvc fell to 38 mV and its current to 7.9 uA against 64.5 uA. A
transmission gate in the same place passed the current with a 29 mV drop, but the sink's nfet
on vbn works near triode at that corner, and the current fell by 2.8 %, which would move both
thresholds of the detector. The switch now closes the diode's gate to its drain, so it carries
no current, and itvc and its current read as before (0.4463 V and 64.53 uA). The runs are a
scratch deck of the bias and the detector with the enable stepped, outside CI, on the
schematic (Attempts at the analog power, runs 20 to 22).

1.59 Detector enable lost the early flag at the slow corner
-----------------------------------------------------------

With the detector enable of 1.58 captured by dll_core on the divider-selected clk_buf edge like
the other controls, the loop at ss_1v71_125c never saw early or near. Band 1 and band 0 each
ramped (busy and ramp high from 30.8 and 60.8 ns) without a flag, and the logic went to FAIL at
cycle 58 (clean-clone run of .ci/run at commit 4eaa1ab, extracted line). The loops at
tt_1v80_27c and ff_1v89_n40c locked in the same run.

The enable was not the cause. The transient's operating point had settled on a false solution
with vtop at -0.97 V, the bias's window midpoint at 2.5e5 V and vbot at 8.9e8 V. At such
voltages the voltage coefficients of the kit's extra-high-resistance poly model make its
resistance negative, so the divider satisfies its equations there. Finger A of the band
scaling has its gate on vtop, so the pair's output carried no current, vbn stood at 0.14 V, the
line never ran and ref never toggled. The plain operating point of the same deck, and the
transient's with the enable tied high, found vtop at 1.092 V. The solver's path, not the
circuit, picked the false root (scratch copies of the loop deck at commit 6b1c860, extracted
line, probes of vtop, vmid and vbot at the first time point).

The loop deck now gives ngspice a .nodeset of the divider's own taps (23/36, 17/36 and 11/36 of
the supply), and the loop bench fails when vtop and vbot at the start of the transient do not
lie in order between the rails. With both, the loop with the captured enable locks at all three
corners (``signoff sim signoff/dll.toml loop --corner C`` on the detector enable's branch).

1.60 Bands 2 and 3 closed with fast devices at 125 C
----------------------------------------------------

With fast devices at 125 C, bands 2 and 3 overlapped by 1.91 % at 1.71 V and 3.97 % at 1.89 V
against the specification's 10 % (own row band_overlap_fast_hot, ``signoff sim signoff/dll.toml
line --corner ff_1v89_n40c --at temp=125 --at vdd=1.71,1.89``, commit a2e3bdd, extracted line).
The sign-off corners put fast devices at −40 C, where every overlap was 34.1 % or more
(clean-clone run of .ci/run at commit 8824732).

Two low-Vt pfets of the bias left saturation when hot, because their thresholds fall to about
0.13 V there. The tail loop's input XMQ1 had its gate at vbot and its drain on the tail gates,
0.35 V higher, so the loop set the tail resistor's voltage 76 mV above vbot at 1.89 V, and the
tails and the standing current ran 13 % high. XMA1, the pair's Vc side, had its drain on the
difference mirror's diode 0.2 V above its gate, so with Vc at vbot it had 0.12 V across it and
the pair's current difference fell by a third. Both raised the line current at vbot alone, and
band 3's current range fell from 2.75 to 1.89 (DC operating points of the bias at ff, 1.89 V,
probed by one starving pfet).

The tail loop now compares at vmid with a 54 um tail resistor, and the difference mirror is in
low-Vt nfets of the same size, which sets ia about 0.12 V lower. Removing the compression also
lengthened the slow end of every band, so band 1 at ff_1v89_n40c reached lock points where the
line gain broke the bandwidth row (5.19 %). The standing current is therefore 0.59 of a tail
instead of 0.58, and no more, because at 0.61 band 1 of one taps sample at ff_1v89_n40c fell
short of one period at 800 MHz. The row now reads 17.30 and 23.31 % (clean-clone run of .ci/run
at commit e471bac, extracted line; Attempts at band_overlap_fast_hot, run 6).

2. Failures met in the flow
===========================

Each entry below is a failure of the project's commands or benches rather than of the design.

2.1 make loop stopped on a fresh clone
--------------------------------------

On a fresh clone with nothing else run, ``make loop`` stopped with "there is no file
build/layout/dll_delay_line.gds", because every bench that holds the line simulates the drawn
line and only ``make layout`` writes its GDS. Every make target that simulates the line now
builds the layout first, and ``make sim`` builds the extracted netlist that a bench run by hand
includes.

2.2 make test failed on a fresh clone
-------------------------------------

On a fresh clone with an empty home folder, ``make test`` failed in four tests of the model's
scenario report with "No module named 'cocotb'". Only ``.ci/run`` installed cocotb. ``make
test``, ``make model``, ``make logic`` and ``make check`` now install cocotb 2.0.1 from the
Python registry where that version is missing.

2.3 Loop bench at 50 time steps a cycle
---------------------------------------

At 50 time steps a cycle the loop bench at tt_1v80_27c read a step overshoot of 8.8 % and a
model gain error of 49.9 %, against 0 % and 0.6 % at 100 steps (commit deec0c1, extracted
line). Trap moves the edge times around the logic's events at that step, so the fitted
transistor gain fell by a third. The bench keeps 100 steps (run 7 of
doc/attempts/model_agreement.rst).

2.4 Loop at ff_1v89_n40c stopped in its operating point
--------------------------------------------------------

At commit fcc04f2 the loop bench at ff_1v89_n40c failed with "tran simulation(s) aborted" after
about 500 CPU-seconds (``signoff sim signoff/dll.toml loop --corner ff_1v89_n40c``, in the tree
and on a copy of it). Every attempt at the transient's operating point failed in gmin and
source stepping, ngspice then reported "Too many analog/event-driven solution alternations" and
"Too many iterations without convergence", and the logic wrote no event. 1.51 gives the
cause and the fix.

2.5 A changed step limit ignored at resume
------------------------------------------

ngspice 45 takes ``option maxstep``, ``option tmax``, ``option trtol`` and ``option reltol``
between ``stop`` and ``resume`` without a message, and the resumed transient keeps the time
steps it had (Attempts at a cheaper CI run, section 2). The maximum step of a transient is fixed
by its ``tran`` line, so the loop cannot change its step part way.

2.6 Block figures by hand differed from those under signoff
-----------------------------------------------------------

The line deck at ff_1v89_n40c read a first point of 686.3 ps at a period of 687.5 ps when run
by hand (``SIGNOFF_CORNER=ff_1v89_n40c tclsh bench/blocks.tcl tracking 1``), against 688.0 ps
at 688.9 ps in the loop run under signoff, on the same deck. Under signoff ngspice reads a
start-up file that selects its HSPICE-compatible mode (the log says "Compatibility modes
selected: hs a"), and by hand it selected none. Run with SPICE_USERINIT_DIR set to the folder
of that start-up file, the hand run read the same figures as the signoff run. A bench run by
hand (``make sim``) is therefore compared only with another run by hand.

2.7 A planted fault that no longer applied
------------------------------------------

In the clean-clone CI run of commit eea043a the fault vbp_decoupled_to_vss failed with "1 out of
1 hunk FAILED", because a comment above the decoupling capacitor in spice/dll_bias.spice had
been shortened, so the fault check failed and the verdict was SIGNOFF FAIL. The patch is made
again against the current file. Applied to a copy of the tree, it moves supply_jitter to 52.5,
47.8 and 54.5 ps at tt, ss and ff (``signoff sim signoff/dll.toml psr --corner C``), against
15 ps.


2.8 Clock gates that raised the clock's power
---------------------------------------------

With the sequencer, band search and registers of dll_ctrl behind kit clock gates (commit
f3e0d60), the routed logic drew 0.244 mW with its inputs still, against 0.234 mW without the
gates (doc/attempts/logic_flow.rst, runs 10 and 11). The stock clock tree synthesis built a
tree of three clkbuf_4 on every gated net, however few its flops, and balanced the gates
against the free-running flops with delay buffers, 18 buffers in all. The tree is now built on
clk alone with neither dummy loads nor delay buffers (CTS_ARGS in flow/config.mk), so each gate
drives its flops directly, and the still figure fell to 0.179 mW (run 13).

2.9 Bench runs lost on KLU
--------------------------

With every bench deck on KLU (commit 7e4a369), the taps bench gave no value at ff_1v89_n40c for
samples 9 and 15, which the default solver had passed (``signoff sim signoff/dll.toml model loop
taps line psr pump --corner tt_1v80_27c,ss_1v71_125c,ff_1v89_n40c -j 3``). The first
operating point of the search deck overflowed a power in the kit's poly resistor body of the
bias (``Error: 3.31171e+276, 2 out of range for ^``) at every source step, source stepping
failed, and the search read no window levels. The same draws pass on the default solver. The
search deck now puts 1 Tohm on every node (``option rshunt=1e12``), as the loop deck does, and
source stepping then finishes. On a copy of the sample 9 deck, the search settled at 1.02153 V,
as on the default solver, with every edge within 0.01 ps of that run. The taps, psr and pump
benches, which share the search deck, were compared again at three corners (Attempts at a
cheaper CI run, section 5).

The same run lost two model bench runs on KLU. At ss_1v71_125c the monitor deck stopped in its
second transient with "Timestep too small; time = 6.61378e-09, timestep = 3.125e-23: trouble
with node vvcb#branch", and at ff_1v89_n40c and 125 C the line deck had run 16 minutes and
reached band 2 when it was stopped, against about 1.5 minutes for the whole deck on the default
solver. Both run on the default solver again, as do the other block decks of the model and loop
benches, and only the line, taps, psr and pump benches take KLU (commit 8bb9784).

2.10 A false operating point in a search deck
---------------------------------------------

With the bias of design failure 1.60, taps sample 15 at ss_1v71_125c stopped with "Timestep too
small" in its band 0 test (``signoff sim signoff/dll.toml taps --corner
ff_1v89_n40c,tt_1v80_27c,ss_1v71_125c``, working tree of commit 9fd6f9a). Its band 1 test had
started from vmid at −2.2e8 V and vbot at 4.6e8 V, the false root of design failure 1.59, where
the line never ran, so band 1 read late with no edge at all. The search deck's first operating
point had found the window at 1.085 and 0.522 V. The line path decks of the taps, psr and pump
benches and of the model's line table now carry the same divider hint as the loop, and every
search run prints the window levels at its start, which the bench holds in order between the
rails. With the hint the sample reads its spacings (taps bench at ss_1v71_125c, the same tree
with the hint).

2.11 A closed search judged open
--------------------------------

In the clean-clone CI run of commit d6f6100, taps sample 20 at ss_1v71_125c failed with "the
search did not close in 4 steps (best error 0.500 ps at 0.7633 V)". The search deck had closed
on its own comparison, an error within the taps bench's 0.5 ps, but it prints each edge to six
digits, and the two printed edges near one period (1250.03 and 1250.53 ps) put the error just
over 0.5 ps in the Tcl judge. The judge now allows the 0.01 ps of the print on top of the
tolerance, and the sample reads its spacings (``signoff sim signoff/dll.toml taps --corner
ss_1v71_125c``, all 20 samples).
