==================================
Attempts at monitor_window
==================================

The lock monitor must flag a miss when up or dn is ahead of the other by more than 2 % of the period,
within about 0.5 % of the period, at the 400 and 800 MHz lock points of the three corners. The
line current on itvc is roughly 13 to 15 uA at 400 MHz and 30 to 34 uA at 800 MHz there, and the
product I_line * T ranges from 34 to 41 fC over the six lock points, so a window made from a
charge ratio of the line current can follow the period to about 10 %. Every run below is on the
schematic.

Runs 1 to 5 used a scratch deck in build/monitor that is not kept in the repository. It holds
dll_bias with Vc set by a source to the line path's lock points (tt 0.925 V band 3 and 1.042 V
band 2, ss 0.862 V band 3 and 0.724 V band 1, ff 1.005 V band 3 and 1.049 V band 2), the
detector's diode on itvc, and the PFD driven from ref and fb through 50 ohm into kit clock
buffers, as the block bench does. Runs 1 to 3 read the ramp or the discharged node against
fixed offsets of 0.01, 0.02 and 0.03 T. Runs 4 and 5 bisect the offset that sets miss, as the
block bench does.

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
