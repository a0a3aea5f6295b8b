======================================
Band ends with the drawn line's wiring
======================================

The drawn line will carry more wire capacitance than the schematic's estimate, so the band ends
are also run with every wire load of the line and its stage doubled (3 fF on a stage node, 0.6 fF
on a starving node). Band 0 must then still reach 1.06 ns at vtop at ss_1v71_125c, and the slowest
band must reach 2.7 ns at vbot at ff_1v89_n40c. The rows themselves are judged with the
estimated loads. Every figure below is from the schematic.

The line bench scales the loads by hand, outside CI, as in the command below, and writes the
scaled netlist into its run folder.

.. code-block:: sh

   LINE_WIRE_SCALE=2 SIGNOFF_CORNER=ss_1v71_125c tclsh bench/line.tcl

The table below gives each design that was run this way.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - Run
     - Design
     - Corner, loads
     - Figures
   * - 1
     - Line of the first loop: starving pfets 4 um wide, tap buffers with a 1 um first inverter.
       Figure from the review of the first loop, finding F2.
     - ss_1v71_125c, doubled
     - band 0 at vtop 1.416 ns
   * - 2
     - Starving pfets 8 um and nfets 3 um wide at L = 0.6 um, tap first inverter 0.7/0.42 um,
       bias with an open-loop degenerated pair, before the supply rejection changes.
     - ss_1v71_125c, doubled
     - band 0 at vtop 1.021 ns, smallest overlap 25.4 %
   * - 2
     - As above.
     - ff_1v89_n40c, doubled
     - band 0 at vtop 0.699 ns, band 3 at vbot 6.59 ns, smallest overlap 40.6 %
   * - 3
     - As run 2, bias with the supply rejection changes (commit 0b924b0).
     - ss_1v71_125c, doubled
     - band 0 at vtop 1.018 ns, band 0 at vbot 1.624 ns, smallest overlap 24.6 %
   * - 3
     - As above.
     - ff_1v89_n40c, doubled
     - band 0 at vtop 0.706 ns, band 3 at vbot 7.95 ns, smallest overlap 43.4 %
   * - 4
     - As run 3 with the bias of commit 89042a5, stage and S0 clock nfet switches 0.2 um long
       and low-Vt nfets in the tap buffer's first inverter and its dummy copies (commit c69ceac).
     - ss_1v71_125c, doubled
     - band 0 at vtop 1.056 ns, band 0 at vbot 1.491 ns, smallest overlap 18.3 %
   * - 4
     - As above.
     - ff_1v89_n40c, doubled
     - band 0 at vtop 0.744 ns, band 3 at vbot 7.84 ns, smallest overlap 37.7 %

With the estimated loads, run 4 gives the band ends in the next table, from
``signoff sim signoff/dll.toml line -j 2`` at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - band 0 at vtop
     - band 3 at vbot
     - smallest overlap
   * - tt_1v80_27c
     - 0.706 ns
     - 5.46 ns
     - 29.1 %
   * - ss_1v71_125c
     - 0.870 ns (band 0 at vbot 1.201 ns)
     - 4.87 ns
     - 17.2 %
   * - ff_1v89_n40c
     - 0.606 ns
     - 6.31 ns
     - 36.7 %
