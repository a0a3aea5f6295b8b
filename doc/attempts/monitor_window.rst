==================================
Attempts at monitor_window
==================================

The lock monitor must flag a miss when up or dn is ahead of the other by more than its window,
which must lie within 0.025 to 0.04 of the period at the 400 and 800 MHz lock points of the three
corners and be at least twice the loop's static phase error. Runs 0 to 14 aimed at 0.02 T. There
the line current on itvc was roughly 13 to 15 uA at 400 MHz and 30 to 34 uA at 800 MHz, and the
product I_line * T ranged from 34 to 41 fC over the six lock points, so a window made from a
charge ratio of the line current can follow the period to about 10 %. Runs 0 to 14 are on the
schematic.

Runs 1 to 5 used a scratch deck in build/monitor that is not kept in the repository. It holds
dll_bias with Vc set by a source to the line path's lock points (tt 0.925 V band 3 and 1.042 V
band 2, ss 0.862 V band 3 and 0.724 V band 1, ff 1.005 V band 3 and 1.049 V band 2), the
detector's diode on itvc, and the PFD driven from ref and fb through 50 ohm into kit clock
buffers, as the block bench does. Runs 1 to 3 read the ramp or the discharged node against
fixed offsets of 0.01, 0.02 and 0.03 T. Runs 4 and 5 bisect the offset that sets miss, as the
block bench does.

Runs 6 to 11 used a second scratch deck, also not kept. It holds dll_bias with Vc set by a source
to the block bench's lock points (tt 1.026 V band 2 and 0.909 V band 3, ss 0.712 V band 1 and
0.867 V band 3, ff 1.049 V band 2 and 1.005 V band 3), an idle line on vbn and vbp, the
detector's diode on itvc, and the PFD driven as in the block bench. It either bisects the offset
over 0 to 0.05 T in seven steps, as the block bench does, or reads how far apart the fast and slow
ramps cross half supply at zero offset. Run 12 is the block bench.

Runs 15 to 20 come after the line was resized and drawn, so their lock points differ from those
above. The block bench finds them on the extracted line, and the monitor is simulated from its
schematic. The replica current at lock is now 38 to 45 uA at 800 MHz (band 1) and 17 to 18 uA
at 400 MHz (band 3), and I_line * T is 48 to 57 fC at 800 MHz and 43 to 44 fC at 400 MHz. Runs
16 and 17 use a third scratch deck, not kept. It is the block bench with each corner's lock
points of run 15 fixed, and it bisects the offset over 0.015 to 0.047 T in five steps (within
0.001 T). At ff_1v89_n40c and 400 MHz it reads 0.0335 T for the design of run 15, against
0.0338 T in the block bench.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - Run
     - What was tried
     - Command
     - Figure
   * - 0
     - The committed monitor. The window is the fall time of a node discharged through a weak
       pull-down, a fixed time.
     - ``make block TB=tb_dll_lock_monitor CORNER=tt_1v80_27c`` and ``CORNER=ss_1v71_125c``
     - tt: 24.7 ps up and 25.1 ps dn (0.0197 and 0.0201 T) at 800 MHz (band 2, Vc 1.026 V,
       30.7 uA), 24.9 ps up (0.0100 T) at 400 MHz (band 3, Vc 0.909 V, 13.9 uA). ss: 34.4 ps
       (0.0275 T) both ways at 800 MHz (band 1, Vc 0.712 V, 32.4 uA), 34.7 ps (0.0139 T) both
       ways at 400 MHz (band 3, Vc 0.867 V, 13.8 uA). Monitor supply 44.0 uA at 800 MHz (tt),
       24.3 uA at 400 MHz (ss).
   * - 1
     - One ramp for both signs. A kit xor2_1 of up and dn steers 3 line currents (cascoded
       copies on itvc) onto a 1 x 1 um MIM, a skewed inverter trips at 0.62 V.
     - scratch deck, tt_1v80_27c, 400 and 800 MHz
     - The ramp never rose above 8 mV at offsets up to 0.03 T. The xor2_1 output peaked at
       0.07 V, because its edges are slower than the offsets it must pass.
   * - 2
     - Series steering switches driven by local inverters of up and dn (ub, db) and a second
       inverter on each (upd, dnd), 4 line currents, 1 x 1 um MIM, trip 0.72 V.
     - scratch deck, tt_1v80_27c
     - Ramp peaks of 66, 107 and 200 mV at 400 MHz and 7 to 11 mV at 800 MHz for offsets of
       0.01 to 0.03 T. The second inverter put upd about 45 ps behind up, so the stop switch
       opened before the start switch closed. The ub edge coupled 40 to 170 mV below ground
       into the ramp.
   * - 3
     - A node precharged to vdd and discharged while a is high and b is low, through a pfet on
       b, an nfet on a and an nfet sink of 8 or 12 line currents fed from an nfet diode, with
       a 1 x 1 um MIM.
     - scratch deck, three corners
     - Windows read from the node minimum: 4.7 to 5.5 % of T at 400 MHz and 4.7 to 9.3 % at
       800 MHz. 12 instead of 8 sink currents moved the tt window by 0.1 % of T (5.08 to
       4.97 %), so the switches' conductance during the 60 to 85 ps edges of up and dn set the
       discharge, not the line current. The pfet gates lifted the node 0.2 to 0.3 V above vdd.
   * - 4
     - Whole-pulse charges. Each of up and dn charges two 1.8 x 1.8 um MIM capacitors with a
       quarter line current each, steered by nfets, so that an offset shows as a difference of two
       whole pulses. A narrow long copy (w=0.42 l=4.5) adds the window charge to the second
       capacitor of each side, through pfet switches on ref, while ref is high. Two pfet-input
       sense amplifiers compare the sides when ref falls.
     - scratch deck, tt_1v80_27c and ss_1v71_125c
     - tt: up 1.89 %, dn 2.29 % at 400 MHz and up 1.27 %, dn 1.46 % at 800 MHz. ss: up
       1.11 %, dn 1.31 % at 400 MHz and up 0.57 %, dn 0.76 % at 800 MHz. Mean supply current
       66 uA at 400 MHz and 132 uA at 800 MHz (tt).
   * - 5
     - As run 4, with the narrow copy wired straight to its capacitor (its charge then runs
       from the reset's release to the decision), the capacitors' reset released one buffer
       after ref rises, so that the sense amplifiers' kick lands while the reset still holds
       them, and sense amplifier inputs of 1 um instead of 2 um.
     - scratch deck, tt_1v80_27c, 400 MHz
     - up 1.97 %, but dn ahead of up set no miss up to 5 % of T, the end of the search. The run
       was stopped there.
   * - 6
     - Four starved edges, one fast and one slow for each of up and dn, each the lower half of a
       line stage with three copies of the starving nfet (w=3 l=0.6) on vbn below the switch and
       a kit inv_1 as threshold. A 1 x 1 um MIM on each slow ramp sets the window, and two kit
       nand2 latches race the slow edge of one input against the fast edge of the other.
     - second scratch deck, tt_1v80_27c, 800 MHz, leads of 0, 20 and 30 ps
     - The ramps crossed half supply 14.6 ps apart (0.0117 T). miss set at a lead of 32.1 ps
       but not at 21.3 ps. Monitor supply 94 uA. The three copies' drains on the node between
       switch and copies (about 8 fF) shared charge with the ramp, so the fast ramp fell
       through the threshold when the switch closed.
   * - 7
     - As run 6 with the copies above the switch, so their drains are on the ramp.
     - second scratch deck, tt_1v80_27c, 800 MHz
     - vbn fell 48 mV (0.844 to 0.796 V) while up was high, through the copies' gate to source
       capacitance, and the slow ramps did not reach half supply before up fell.
   * - 8
     - One copy of the starving nfet an edge, below the switch as in dll_delay_stage, and the
       gate of an nfet (w=0.42 l=0.3) as the step capacitor. Thresholds and latches of
       minimum-size transistors instead of kit cells, to save power.
     - second scratch deck, tt_1v80_27c, 400 and 800 MHz
     - The ramps crossed 14.6 ps (0.0117 T) apart at 800 MHz and 25.0 ps (0.0100 T) at
       400 MHz. The smaller threshold gate left the ramp too little charge against the node
       below the switch, so charge sharing again set most of the window. Supply 71.7 uA at
       800 MHz.
   * - 9
     - As run 8 with a kit inv_1 as the threshold of each edge.
     - second scratch deck, tt_1v80_27c, 400 and 800 MHz, with the line running for the taps
     - Window 33.0 ps up and 34.4 ps dn (0.0264 and 0.0275 T) at 800 MHz, 72.8 and 75.7 ps
       (0.0291 and 0.0303 T) at 400 MHz, so the window follows the period. Supply 76.8 uA at
       800 MHz. With the line running at the 800 MHz lock point, vbn moved 26 mV peak to peak
       against 7.8 mV with the monitor on a bias of its own, and clk_180 moved by +5.7 ps and
       clk_270 by -4.3 ps, so the 180 to 270 spacing lost 10.0 ps.
   * - 10
     - As run 9, with the edges biased from a local nfet diode (w=1.5 l=0.6) fed half a line
       current by a pfet (w=4 l=0.6) on itvc, and decoupled by a 20 x 20 um MIM. Step nfet
       0.2 um long, then 0.22 um.
     - second scratch deck, three corners, 400 and 800 MHz
     - The local bias moved 7.9 mV peak to peak (28 mV with a 10 x 10 um MIM). At 0.2 um, tt:
       0.0178 and 0.0182 T at 800 MHz, 0.0178 and 0.0186 T at 400 MHz, supply 93.1 uA. At
       0.22 um, on the bias of commit 2da1111: tt 0.0193 and 0.0197 T
       (800 MHz), 0.0197 and 0.0209 T (400 MHz), ss 0.0166 T both ways (800 MHz), 0.0162 and
       0.0166 T (400 MHz), ff 0.0209 and 0.0217 T (800 MHz), 0.0209 and 0.0221 T (400 MHz).
   * - 11
     - As run 10 with a 1 x 1 um MIM as the step capacitor and a narrower local diode, so each
       edge carries 2.5 (diode w=0.6) or 3.3 (w=0.45) line currents.
     - second scratch deck, tt_1v80_27c and ss_1v71_125c, 800 MHz
     - 2.5 currents: tt 0.0275 and 0.0287 T. 3.3 currents: tt 0.0236 and 0.0240 T, ss 0.0354
       and 0.0365 T. Supply 98.6 uA (tt). The ratio of the narrow diode to the copies does not
       hold over the corners.
   * - 12
     - The design of run 10 with the step nfet 0.23 um long and the monitor's new port itvc
       wired to the detector's diode, in the block bench. Other netlists of commit 85c2ffa.
       The ff run was stopped after 800 MHz, when commit 2da1111 changed the bias.
     - ``make block TB=tb_dll_lock_monitor CORNER=C``
     - tt: 24.7 ps up and 25.6 ps dn (0.0197 and 0.0205 T) at 800 MHz, 50.3 and 53.2 ps
       (0.0201 and 0.0213 T) at 400 MHz. ss: 0.0170 and 0.0174 T at both frequencies. ff:
       0.0221 and 0.0232 T at 800 MHz. Supply 93.1 uA (tt, 800 MHz) against 44.0 uA for run 0.
       The loop bench on the netlists of commit 01be660 with this monitor (``signoff sim
       signoff/dll.toml loop --corner tt_1v80_27c``) read locked = 1, lock flag at cycle 138,
       static error 13.2 ps and 0.694 mW for the detector and monitor supply, and then exited
       with 1, because the block run for its model step places the monitor without itvc.
   * - 13
     - Run 12 on the netlists of commit 2da1111 (difference mirror of the bias 2 um wide).
     - ``make block TB=tb_dll_lock_monitor CORNER=C``
     - The table below.
   * - 14
     - Run 13 in the clean-clone CI run of commit 4c6c2a0, every bench at three corners. Taken
       back.
     - ``bash .ci/run`` on a clean clone
     - At ss_1v71_125c the loop's static error was 21.9 ps (0.0176 T), just above the window
       of 0.017 to 0.018 T, so after the period step the monitor set miss twice and the logic
       reacquired, and the step response was not measured. tt and ff stepped cleanly. The
       window must sit nearer 0.02 T at ss, or the static error there must fall, before this
       design can stay.
   * - 15
     - The design of run 13 with its local diode fed through a pfet mirror from a half-width copy
       of the bias's replica nfet on vbn, instead of from itvc, so the monitor has the port vbn
       in place of itvc. The step nfet is 0.38 um long instead of 0.23 um, because I_line * T
       at the 800 MHz lock points is now up to 1.4 times that of run 13.
     - scratch copy of the block bench with the monitor under test (``ngspice -b``), netlists
       of commit 987af18, ss_1v71_125c and ff_1v89_n40c
     - ss: 0.0229 up and 0.0240 dn at 800 MHz (band 1, Vc 0.780 V, 45.3 uA), 0.0268 and 0.0275
       at 400 MHz (band 3, Vc 0.954 V, 17.0 uA). ff: 0.0307 and 0.0318 at 800 MHz (band 1,
       0.759 V, 38.3 uA), 0.0338 and 0.0346 at 400 MHz (band 3, 1.088 V, 17.7 uA). Supply
       116.9 uA (ss) and 118.1 uA (ff) at 800 MHz. The six points span a ratio of 1.51, which
       0.025 to 0.04 T (1.6) barely holds.
   * - 16
     - As run 15 with the slow edges' switch 0.42 um wide instead of 0.75 um, so that the part
       of the line's delay that its switches add at high current also enters the window. Runs
       16 and 17 keep the junction areas of the 0.75 um switch.
     - third scratch deck, ss_1v71_125c at 800 MHz, ff_1v89_n40c at 400 and 800 MHz
     - ss: 0.0375 up and 0.0395 dn at 800 MHz. ff: 0.0265 up at 400 MHz, 0.0275 up at
       800 MHz. The spread is reversed. At ff and 400 MHz with a lead of 0.03 T, the slow up
       edge crossed its threshold 193 ps after up rose, against 210 ps with the 0.75 um switch,
       while the fast edges were unchanged.
   * - 17
     - As run 15 with the slow edges' switch 0.55 um wide.
     - third scratch deck, ss_1v71_125c at 800 MHz, ff_1v89_n40c at 400 MHz
     - ss: 0.0265 up and 0.0275 dn at 800 MHz. ff: 0.0285 up at 400 MHz.
   * - 18
     - Run 17 with the step nfet 0.42 um long, to centre the window in 0.025 to 0.04 T, in the
       block bench.
     - ``make block TB=tb_dll_lock_monitor CORNER=C``, commit 5498042
     - 0.0275 to 0.0322 T at the six points (the second table below).
   * - 19
     - The design of run 18 in the transistor loop with dll_ctrl, on the extracted line.
     - ``signoff sim signoff/dll.toml loop --corner ss_1v71_125c``, commit 5498042
     - locked = 1, lock flag at cycle 154, no miss after the lock flag through the −2 % period
       step and its record (reacquired_after_step = 0), static error 14.1 ps (0.0113 T, 0.40
       of the 800 MHz window), step overshoot 0 %, model agreement 2.4 %, power 4.71 mW of
       which 0.70 mW for the detector and monitor, against 4.59 mW in the clean-clone CI run
       of commit eea043a. 5.9 CPU-minutes.
   * - 20
     - Run 19 at the other two corners, and the model bench, whose monitor deck now wires vbn.
     - ``signoff sim signoff/dll.toml loop --corner C`` (tt_1v80_27c, ff_1v89_n40c) and
       ``signoff sim signoff/dll.toml model --corner tt_1v80_27c``, commit 5498042
     - tt: locked = 1, lock flag at cycle 122, no miss after it, static error 11.0 ps against a
       window of 34.9 ps, step overshoot 0 %, model agreement 10.2 %, power 4.83 mW of which
       0.75 mW for the detector and monitor (4.70 and 0.63 mW in the clean-clone CI run of
       commit eea043a). ff: locked = 1, lock flag at cycle 106, no miss after it, static error
       10.9 ps against 35.9 ps, model agreement 0.3 %, power 5.08 mW (the row binds at tt
       only), of which 0.82 mW for the detector and monitor. Model bench: window 0.0305 T read
       by its monitor deck, acquire_800 89 and acquire_400 96 cycles and loop_bandwidth
       3.21 %, as in that CI run.

The charge difference of run 4, read on the capacitors at the decision, is linear in the offset
and nearly equal for both signs (10 to 11 mV for each 0.01 T at tt at both frequencies), so the
whole-pulse principle holds. The window charge does not. The narrow copy carries 209 nA at the
400 MHz and 372 nA at the 800 MHz lock point (tt), so the window charge at 800 MHz should be
0.89 of the one at 400 MHz. The capacitors show 0.45 of it with the copy wired straight (7.9
against 17.5 mV) and 0.37 with the pfet switches (6.1 against 16.2 mV). The sense amplifiers' tails kick the four capacitors about
0.2 V below ground when ref rises, and while they sit below ground the reset and steering
nfets conduct backwards. A fixed loss of about 400 ps of the window time fits both
frequencies. In a run
before run 4, a sense amplifier with one output loaded by a gate and the other free moved its
decision by more than 30 mV, so runs 4 and 5 give both outputs the same gate. The next design
must hold the capacitors above ground through the sense amplifiers' clock edges, for example
with input switches that open before ref rises, and must then set the narrow copy's length at
the three corners.

The figures of run 13 are given below. The window is read by bisection in seven steps, so each
figure is within 0.0002 T of the offset that first sets miss.

.. list-table::
   :header-rows: 1
   :widths: 20 10 8 10 10 14 14 14

   * - Corner
     - f (MHz)
     - Band
     - Vc (V)
     - I_line (uA)
     - up leading (T)
     - dn leading (T)
     - Supply (uA)
   * - tt_1v80_27c
     - 800
     - 2
     - 1.041
     - 30.9
     - 0.0197
     - 0.0205
     - 93.2
   * - tt_1v80_27c
     - 400
     - 3
     - 0.919
     - 13.9
     - 0.0205
     - 0.0213
     - 48.3
   * - ss_1v71_125c
     - 800
     - 1
     - 0.732
     - 32.5
     - 0.0170
     - 0.0174
     - 91.3
   * - ss_1v71_125c
     - 400
     - 3
     - 0.882
     - 13.8
     - 0.0170
     - 0.0174
     - 46.9
   * - ff_1v89_n40c
     - 800
     - 2
     - 1.040
     - 29.3
     - 0.0221
     - 0.0229
     - 96.3
   * - ff_1v89_n40c
     - 400
     - 3
     - 1.003
     - 14.6
     - 0.0217
     - 0.0229
     - 51.4

The figures of run 18 are given below, in ps and as a share of T. Each is within 0.0002 T of
the offset that first sets miss.

.. list-table::
   :header-rows: 1
   :widths: 18 8 7 9 10 16 16 12

   * - Corner
     - f (MHz)
     - Band
     - Vc (V)
     - I_line (uA)
     - up leading
     - dn leading
     - Supply (uA)
   * - tt_1v80_27c
     - 800
     - 1
     - 0.741
     - 40.7
     - 34.9 ps, 0.0279 T
     - 36.4 ps, 0.0291 T
     - 115.4
   * - tt_1v80_27c
     - 400
     - 3
     - 1.005
     - 17.2
     - 74.7 ps, 0.0299 T
     - 77.6 ps, 0.0311 T
     - 56.7
   * - ss_1v71_125c
     - 800
     - 1
     - 0.780
     - 45.3
     - 34.9 ps, 0.0279 T
     - 36.4 ps, 0.0291 T
     - 116.2
   * - ss_1v71_125c
     - 400
     - 3
     - 0.954
     - 17.0
     - 68.8 ps, 0.0275 T
     - 70.8 ps, 0.0283 T
     - 54.9
   * - ff_1v89_n40c
     - 800
     - 1
     - 0.759
     - 38.3
     - 35.9 ps, 0.0287 T
     - 37.4 ps, 0.0299 T
     - 118.0
   * - ff_1v89_n40c
     - 400
     - 3
     - 1.088
     - 17.7
     - 78.6 ps, 0.0314 T
     - 80.6 ps, 0.0322 T
     - 59.9

The Vc window comparators are not changed. In the same runs vc_high trips 22.3, 29.9 and
18.3 mV above vtop and vc_low 11.1, 16.2 and 6.2 mV below vbot at tt, ss and ff.

Runs 6 to 13 race edges instead of comparing charges. Each of up and dn drives two starved edges,
each the lower half of a line stage that discharges a ramp through one copy of the starving nfet.
The slow edge of each input carries a step capacitor and trails the fast edge by the step's
charge over the line current. A latch of two NAND gates races the slow edge of one input against
the fast edge of the other, and the first to arrive sets the catch latch. Both racers start from
whole PFD pulses, so the slow edges of up and dn delay both sides alike and no runt pulse has to
pass a gate. As a share of T, the window is the step's charge over the line current's charge in
one period (34 to 41 fC), and it grows with the supply. This leaves ss_1v71_125c lowest and
ff_1v89_n40c highest. The ramp must hold well over the capacitance of the node below the switch,
or charge sharing at switch-on sets the window (runs 6 and 8). Edges biased from vbn disturb the
line's own bias (run 9), so the edges hang on a local diode with its own MIM. In runs 10 to 14
that diode was fed from itvc. From run 15 it is fed through a pfet mirror from a copy of the
replica nfet on vbn, whose drain stays still, and the monitor has the port vbn. On the resized
line the equal edges left ss_1v71_125c at 800 MHz lowest, where the line's switches add most to
its delay (run 15). The slow edges' narrower switch adds a part that grows in the same way, and
with it the six points lie within 0.0275 to 0.0322 T (runs 17 and 18).
