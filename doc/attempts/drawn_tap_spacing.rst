==================================
Attempts at drawn_tap_spacing
==================================

The row holds the largest deviation from 90 degrees of the four tap spacings of the extracted
line alone at 800 MHz, its starving current set so that s0 to tap0 is one period, at 4 deg.
Every figure comes from the stages bench on the netlist that Magic extracts from the drawn line.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - Run
     - What was tried
     - Command
     - Figure
   * - 1
     - First drawn line: stage pitch 1.6 um, tap wires on metal2 without shields, no
       decoupling over the line, S0's enable nfet 1.5 um. s0 to tap90 is the largest spacing
       (94.2 deg at ff).
     - ``signoff sim signoff/dll_delay_line.toml stages --corner C``
     - tt 3.29, ss 1.75, ff 4.24 deg
   * - 2
     - S0's enable nfet narrowed to 0.5 um, so less of the charge below the clock switch
       reaches s0 at its falling edge. Met, but the pull-down of s0 became slow enough that the
       line lost pulses in band 2 (doc/failures.rst, 1.36), so it was taken back after run 3.
     - as run 1
     - tt 1.95, ss 2.13, ff 1.74 deg
   * - 3
     - Run 2 with the bias decoupling drawn over the line (XCDP, XCDN), and the bench's search
       started at 52 uA.
     - as run 1
     - tt 1.87, ss 2.35, ff 1.67 deg
   * - 4
     - Enable nfet back at 1.5 um, metal2 shields on vss between the tap wires (coupling of
       consecutive nodes from 0.345 to 0.14 fF).
     - as run 1
     - tt 2.99, ss 1.58, ff 3.86 deg
   * - 5
     - Run 4 with the line's starving devices 1.2 times wider (9.6 and 3.6 um, S0's 13.44 um)
       for the bias plan (doc/failures.rst, 1.39).
     - as run 1
     - tt 2.90, ss 1.45, ff 4.00 deg
   * - 6
     - Run 5 with S0's clock nfet 0.42 um. Met, but the closed loop at ss_1v71_125c then held
       a static phase error of 29 ps against 17 ps at a stage's width and was not locked to
       2 % of the period (``tclsh bench/loop.tcl`` on the extracted netlist, both widths), so it
       was taken back.
     - as run 1
     - tt 0.89, ss 0.57, ff 1.76 deg
   * - 7
     - Run 5 with the dummy tap load on s1 given a 0.42 um pfet instead of 0.7 um, so S1 runs
       a little faster than the later stages (commit 6effd91).
     - as run 1
     - tt 1.19, ss 0.44, ff 2.24 deg
   * - 8
     - Line redrawn at lower-variance sizes: stage starving devices 10.75 and 4.03 um, switch
       pair 2.25 and 1.125 um, S0's starving pfet 15.05 um and enable nfet 2.25 um, dummy tap
       loads 2.1/0.42 and 3.3/1.65 um with the s1 load like the others (commit d19f5ae). s0 to
       tap90 is again the largest spacing (94.08 deg at ff).
     - as run 1
     - tt 2.87, ss 1.27, ff 4.08 deg
   * - 9
     - Run 8 with the first pfet of the s1 load at 1.7 um (working tree of commit d19f5ae).
     - as run 1
     - tt 1.30, ss 0.56, ff 2.45 deg
   * - 10
     - Run 8 with the first pfet of the s1 load at 1.4 um (commit 9db1501).
     - as run 1
     - tt 0.64, ss 1.37, ff 1.34 deg
   * - 11
     - Run 10 with the rows spaced by the drawn device heights and an n-tap between the pfets
       of every stage column (commit 41e01c5).
     - ``signoff run signoff/dll_delay_line.toml``
     - tt 0.65, ss 1.36, ff 1.36 deg
