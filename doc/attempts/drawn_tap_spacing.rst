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
