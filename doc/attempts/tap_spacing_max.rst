===========================
Attempts at tap_spacing_max
===========================

The row asks every one of 20 mismatch samples at each corner for a largest spacing of adjacent
output clocks of at most 94 degrees at 800 MHz, with the line's delay searched to one period in
the band that band search picks. Every run below is on the schematic. Where the command is
``tclsh bench/taps.tcl``, it was run with the corner's model header, mismatch switched on and
``.option seed=N`` for N from 1 to 20, so its draws differ from signoff's, whose netlist orders
the devices differently. The second run 6 is on the bias of commit 5282ff3, which changes
band 3 alone, a band that no 800 MHz run uses.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - Run
     - What was tried
     - Command
     - Figure
   * - 1
     - The line as it stands. Spacings read at edge 6 after the clock starts, Vc searched to
       0.2 ps or 0.5 mV, band picked by first-edge band tests at vtop.
     - ``signoff sim signoff/dll.toml taps -j 2`` (three corners, 20 samples each)
     - largest 94.39 deg (tt_1v80_27c sample 20), 94.34 deg (ss_1v71_125c sample 10), 94.58 deg
       (ff_1v89_n40c sample 20); 5 of 20 ss samples give no figure (band search finds no early
       band)
   * - 2
     - Line re-centred for the drawn wiring (commit cdf95b8), bias of commit 0b924b0, lock point
       search following each ref edge tap by tap.
     - ``signoff sim signoff/dll.toml taps --corner tt_1v80_27c``
     - largest 95.76 deg over 18 samples; 2 samples give no figure
   * - 3
     - As run 2 with the bias of commit 89042a5.
     - ``tclsh bench/taps.tcl``, seeds 1 to 20, three corners
     - largest 100.07 / 100.99 / 100.33 deg at tt / ss / ff; 4, 0 and 7 samples give no
       figure
   * - 4
     - Low-Vt nfet (0.42/0.15) in the tap buffer's first inverter and in its dummy copies.
       Band 0 at vtop with doubled wire loads at ss_1v71_125c falls from 1.009 to 0.970 ns,
       so band 2 is picked more often at 800 MHz.
     - ``signoff sim signoff/dll.toml taps -j 2`` (three corners), bias of commit 89042a5
     - largest 98.03 / 99.29 / 98.11 deg at tt / ss / ff; 2, 0 and 5 samples give no figure
   * - 5
     - Both clock switches of every stage 0.2 um long instead of 0.15 um, no other change.
     - ``tclsh bench/taps.tcl``, seeds 1 to 20, tt_1v80_27c; ``LINE_WIRE_SCALE=2 tclsh bench/line.tcl``
       at ss_1v71_125c
     - largest 97.82 deg, every sample measured; band 0 at vtop with doubled wire loads 1.310 ns,
       over the 1.06 ns of F2, so it was not kept
   * - 6
     - Run 4 with the stage and S0 clock nfet switches 0.2 um long and the pfet switches
       unchanged (commit c69ceac). Band 0 at vtop with doubled wire loads 1.056 ns at
       ss_1v71_125c.
     - ``tclsh bench/taps.tcl``, seeds 1 to 20, three corners
     - largest 95.15 / 94.02 / 95.19 deg at tt / ss / ff; 0, 0 and 3 samples give no figure
   * - 6
     - As above.
     - ``signoff sim signoff/dll.toml taps -j 2`` (three corners)
     - largest 97.40 / 98.61 / 97.18 deg at tt / ss / ff; 3 ff samples give no figure

Three causes were separated at tt_1v80_27c with a fixed Vc and the bias free of mismatch, by
removing the mismatch of one group of devices at a time (the lines of the diagnostic are not
part of the project). The stage clock switches, the tap buffers with their dummy copies and
the starving devices each gave about a third of the variance of a spacing. The kit's nfet
threshold mismatch grows steeply below about 0.5 um² (0.75/0.15 about 27 mV, 0.42/0.15 about
55 mV), while its low-Vt nfet and its pfets follow the area alone.

The spread is amplified along the line. A pulse whose width is off by some amount leaves the
next stage's output short of the rail, so the following edge comes early and the width error
grows by about 1.2 to 1.3 times a stage. The spread of the falling stages grows from about
5 ps at S2 to 12 ps at S8. The same effect caps the delay that a band can reach at 800 MHz. At
ff_1v89_n40c in band 2 at Vc = 0.865 V the line loses three pulses after it opens and settles
at 1020 ps after about 20 ns, and a lower Vc gives a shorter delay, so samples whose band 2
test at vtop is early cannot reach one period. Slower switches raise the line current at
lock and sharpen the edges against the period, which is why run 5 is the best, but every
such change slows band 0 at vtop, and F2 leaves about 7 % at ss_1v71_125c with doubled wire
loads. The row needs more current at the top of band 0 from the bias, so that the stage can
carry the slower switches of run 5, or a stage whose output edges are restored.

Without mismatch ref to clk_90 is about 5 ps short at every corner (run 6, lock point search
at tt_1v80_27c 307.1 ps). S0 switches from a sharp clock edge, so s0 first drops by charge
sharing with its nfet stack and then falls more slowly than a stage node, and the tap buffer
on s0 fires late. An S0 starving nfet of 3.25 um brought the four spacings within 4 ps at
tt_1v80_27c and ss_1v71_125c but left band 2 at ff_1v89_n40c unable to reach one period, so
it was not kept.
