===========================
Attempts at tap_spacing_min
===========================

The row asks every one of 20 mismatch samples at each corner for a smallest spacing of adjacent
output clocks of at least 86 degrees at 800 MHz, with the line's delay searched to one period in
the band that band search picks. Runs 1 to 6 are on the schematic and later runs on the
extracted line. Where the command is ``tclsh bench/taps.tcl``, it was run with the corner's
model header, mismatch switched on and ``.option seed=N`` for N from 1 to 20, so its draws
differ from signoff's, whose netlist orders the devices differently. The second run 6 is on
the bias of commit 5282ff3, which changes band 3 alone, a band that no 800 MHz run uses.

In runs 8 to 13 the line is a stand-in for a drawing that did not exist yet: the netlist that
Magic extracts from the line drawn at commit deec0c1, with the width and junction areas of
each device edited to the sizes tried and the drawn wiring capacitance kept. The tap buffers,
input buffer and bias are their schematics. The stand-in misses the wiring that wider devices
add. From run 15 the line is drawn at the sizes tried and its extracted netlist is simulated.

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
     - smallest 83.22 deg (tt_1v80_27c sample 1), 85.79 deg (ss_1v71_125c sample 2), 83.98 deg
       (ff_1v89_n40c sample 1); σ of a spacing 5.8 to 7.4 ps; 5 of 20 ss samples give no
       figure, because band 0's first edge at vtop (1187.7 to 1211.3 ps) is not early
   * - 2
     - Line re-centred for the drawn wiring (commit cdf95b8), bias of commit 0b924b0, lock point
       search following each ref edge tap by tap.
     - ``signoff sim signoff/dll.toml taps --corner tt_1v80_27c``
     - smallest 84.08 deg over 18 samples; σ 7.0 to 8.8 ps; ref to clk_90 5.7 ps short on
       average; 2 samples give no figure (band 1 search does not close)
   * - 3
     - As run 2 with the bias of commit 89042a5.
     - ``tclsh bench/taps.tcl``, seeds 1 to 20, three corners
     - smallest 82.18 / 81.58 / 80.38 deg at tt / ss / ff; σ 8.5 to 11.4, 7.3 to 11.1 and
       9.6 to 12.7 ps; ref to clk_90 11.4 to 12.4 ps short; 4, 0 and 7 samples give no
       figure (the band 2 or band 1 search does not close)
   * - 4
     - Low-Vt nfet (0.42/0.15) in the tap buffer's first inverter and in its dummy copies.
       Band 0 at vtop with doubled wire loads at ss_1v71_125c falls from 1.009 to 0.970 ns,
       so band 2 is picked more often at 800 MHz.
     - ``signoff sim signoff/dll.toml taps -j 2`` (three corners), bias of commit 89042a5
     - smallest 85.28 / 83.48 / 85.12 deg at tt / ss / ff; σ 6.7 to 9.8, 7.5 to 10.2 and
       7.7 to 9.4 ps; 2, 0 and 5 samples give no figure
   * - 5
     - Both clock switches of every stage 0.2 um long instead of 0.15 um, no other change.
     - ``tclsh bench/taps.tcl``, seeds 1 to 20, tt_1v80_27c; ``LINE_WIRE_SCALE=2 tclsh
       bench/line.tcl``
       at ss_1v71_125c
     - smallest 83.90 deg, σ 5.3 to 8.0 ps, every sample measured; band 0 at vtop with doubled
       wire loads 1.310 ns, over the 1.06 ns of F2, so it was not kept
   * - 6
     - Run 4 with the stage and S0 clock nfet switches 0.2 um long and the pfet switches
       unchanged (commit c69ceac). Band 0 at vtop with doubled wire loads 1.056 ns at
       ss_1v71_125c.
     - ``tclsh bench/taps.tcl``, seeds 1 to 20, three corners
     - smallest 84.88 / 84.85 / 84.20 deg at tt / ss / ff; σ 5.7 to 7.1, 5.9 to 7.1 and
       6.1 to 7.5 ps; 0, 0 and 3 samples give no figure
   * - 6
     - As above.
     - ``signoff sim signoff/dll.toml taps -j 2`` (three corners)
     - smallest 85.46 / 85.18 / 85.56 deg at tt / ss / ff; σ 6.2 to 9.0, 6.5 to 9.1 and
       6.1 to 8.7 ps; 3 ff samples give no figure (band 2 search does not close)
   * - 7
     - The drawn line of commit deec0c1 as extracted, with the tap buffer and line as they
       stood.
     - ``signoff sim signoff/dll.toml taps --corner ff_1v89_n40c -j 4``
     - smallest 83.06 deg over 16 samples, 5 outside; σ of a spacing 8.0 to 9.4 ps; 4 samples
       give no figure (1, 9, 17, 20: band 1 or 2 cannot reach one period, best errors −50.7,
       −82.0, −35.9 and −8.5 ps)
   * - 8
     - The same extracted netlist, unedited, by hand, to compare later stand-ins with the same
       draws.
     - ``tclsh bench/taps.tcl``, seeds 1 to 20, ff_1v89_n40c
     - smallest 83.20 deg over 17 samples, 8 outside; σ 8.1 to 9.6 ps; seeds 6, 12 and 15 give
       no figure (search does not close, best errors −22.4, −28.4 and −49.4 ps)
   * - 9
     - Stand-in: tap buffer of commit b25b141 (first inverter 2.1/0.15 pfet and low-Vt 0.42/0.15
       nfet, middle inverter 3.3/1.65), its copies on the odd nodes with the s1 pfet also 2.1
       um, switch pairs 2.25/0.15 and 1.125/0.2, starving devices 10.75/0.6 and 4.03/0.6 (1.12
       times), S0 starving 15.05/0.6 and 4.03/0.6, S0 clock switches as a stage's, S0 enable
       nfet 2.25 um.
     - ``tclsh bench/taps.tcl``, seeds 1 to 20, three corners; ``tclsh bench/psr.tcl`` at
       ss_1v71_125c; ``tclsh bench/line.tcl`` at ss_1v71_125c
     - smallest 86.67 / 86.95 / 86.10 deg at tt / ss / ff, none outside, every sample measured;
       σ 4.3 to 4.7, 4.5 to 4.8 and 4.7 to 5.4 ps; band 0's fast end 1.067 ns at ss;
       supply_jitter 14.8 ps at ss, where band 1 is late and the lock falls into band 0, so it
       was not kept
   * - 10
     - As run 9 with the starving devices 12/0.6 and 4.5/0.6 (1.5 times the replica halves), S0
       starving 16.8/0.6 and 4.5/0.6. These are the sizes of commit 085d1c4.
     - as run 9, ``tclsh bench/psr.tcl`` at three corners, ``tclsh bench/loop.tcl`` without
       mismatch at tt_1v80_27c on this line and on the line of run 8
     - smallest 86.56 / 86.90 / 86.03 deg at tt / ss / ff, none outside, every sample measured;
       σ 4.4 to 4.9, 4.6 to 4.9 and 4.8 to 5.9 ps; band 0's fast end 1.001 ns at ss;
       supply_jitter 5.53 / 9.75 / 7.95 ps; loop power 4.61 mW at tt against 4.17 mW on the line
       of run 8 (line and tap buffers 1.96 against 1.74 mW, bias 0.64 against 0.55, pump 0.71
       against 0.61), lock at cycle 92, static phase error 6.0 ps
   * - 11
     - Variance by device group on the stand-in of run 10 at tt_1v80_27c, 12 samples. In a
       scratch copy of the netlists one group at a time had mult=1e12 on its kit devices, which
       removes their threshold mismatch and leaves every other draw as it was. The groups are
       tabled below.
     - ``tclsh bench/taps.tcl``, seeds 1 to 12, tt_1v80_27c, taps bench of commit deec0c1
     - see the table below
   * - 12
     - Run 10 without mismatch, with the bench of commit 1f85cb9, which reads the spacings at
       edges 6, 14 and 22 at the found Vc and keeps the later read of the first pair that
       agrees within 0.2 ps.
       Tried against the residue (edge-6 reads): S0's starving nfet 3.0 or 2.5 um, and the
       dummy pfet on s1 at 1.6, 1.7 or 0.42 um.
     - ``tclsh bench/taps.tcl`` without mismatch, three corners
     - ref to clk_90 to clk_0, in ps from T/4: +4.3 +2.3 −3.2 −2.0 at tt, +2.6 +0.3 −1.2 −0.2
       at ss, +4.4 +4.9 −4.2 −3.4 at ff (settled at edge 22, delay 1.5 to 1.8 ps longer than
       at edge 6). No variant brought every corner within 1.5 ps: with the 3.0 um S0 nfet and
       the 1.6 um s1 pfet the worst were 1.8, 2.6 and 6.1 ps, with the 0.42 um s1 pfet 19.9 ps.
   * - 13
     - Run 10 with the bench of commit 1f85cb9 (settled reads, search closed at 0.5 ps).
     - ``tclsh bench/taps.tcl``, seeds 1 to 20, tt_1v80_27c and ff_1v89_n40c
     - smallest 86.68 deg at tt, 86.22 deg at ff, none outside; σ 4.4 to 4.9 and 4.8 to 6.1 ps;
       ff seed 11 (band 2, Vc 1.124 V) fails, its reads differing by 0.76 and 0.46 ps; 14.2 to
       23.7 and 15.5 to 28.2 s of CPU a sample, four at once
   * - 14
     - The tree of commit 1f85cb9 as signoff simulates it: the line extracted from the
       drawing of commit deec0c1, which keeps the line sizes and dummies of run 7, the tap
       buffer of commit b25b141 from its schematic, and the bench of commit 1f85cb9.
     - ``signoff sim signoff/dll.toml taps --corner tt_1v80_27c -j 4``
     - smallest 86.08 deg, none outside, every sample measured; σ 5.2, 5.8, 7.0 and 6.1 ps (ref
       to clk_90 to clk_0); settled delay 0.34 to 1.06 ps long; 6 min 18 s of CPU for the 20
       samples
   * - 15
     - The line drawn at the sizes of run 10 (commit fcc04f2), the s1 load's first pfet 2.1 um
       like the others, on the extracted line from here on.
     - ``signoff sim signoff/dll.toml taps -j 7`` (three corners)
     - smallest 86.81 / 87.35 / 84.25 deg at tt / ss / ff, 1 ff sample outside; σ 4.2 to 4.5, 3.9 to 5.4 and 4.6 to 5.7 ps; mean offsets from T/4 of ref to clk_90 to clk_0 +4.9 +1.7 −2.3 −3.0 ps at tt and +4.6 +4.6 −3.6 −4.3 ps at ff; ff sample 7 cannot reach one period in band 1 (best −43.4 ps at 0.828 V); band 0 picked in 10 of 20 ss samples
   * - 16
     - Run 15 with the s1 load's first pfet 1.75 um (commit 91b7ac4), which brings ref to
       clk_90 from 4.9 to 0.4 ps over T/4 on average at tt_1v80_27c and drawn_tap_spacing from
       3.48 to 2.10 deg.
     - ``signoff sim signoff/dll.toml taps -j 5`` (three corners)
     - smallest 86.85 / 86.71 / 86.59 deg, none outside; σ 4.2 to 4.5, 3.9 to 5.2 and 4.0 to 5.0 ps; mean offsets +0.4 +3.3 −0.9 −1.5 ps at tt and −0.5 +6.2 −2.1 −2.3 ps at ff; ff sample 7 as in run 15
   * - 17
     - Run 16 with 0.5 pF from vbn to vss in the bias (commit e77abb4), against the vbn ripple
       of doc/failures.rst, 1.49. Taken back, because the loop's model agreement at
       tt_1v80_27c fell (1.52 there).
     - ``signoff sim signoff/dll.toml taps -j 3`` (three corners)
     - smallest 86.95 / 86.88 / 86.39 deg, none outside; mean offsets +0.9 +1.3 +0.1 −1.3 ps at tt and +0.1 +3.6 −0.4 −2.3 ps at ff; ff sample 7 as in run 15
   * - 18
     - The line and bias as released here: run 16 with band 1 at about 0.7 of band 0's current
       and the V-to-I's standing current at 0.58 of a tail (commit 45e3bcd, doc/failures.rst
       1.50), so band search picks band 1 in 18 of 20 ss samples instead of 10.
     - clean-clone run of ``.ci/run`` at commit eea043a (``signoff run signoff/dll.toml``)
     - smallest 86.85 / 86.72 / 86.60 deg at tt / ss / ff, none outside; σ 4.2 to 4.5, 3.9 to
       5.2 and 4.0 to 4.9 ps; mean offsets from T/4 +0.4 +3.3 −0.9 −1.5 ps at tt, −1.4 +1.2
       +1.0 +0.5 ps at ss, −0.5 +6.2 −2.1 −2.3 ps at ff; ff sample 7 cannot reach one period
       in band 1 (best −31.5 ps at 0.731 V)
   * - 19
     - Variance by device group on the line of run 18, at tt_1v80_27c, 12 samples. Each
       sample's netlist from run 18 was copied outside the tree, and one group at a time had
       mult=1e12 on its kit devices: the tap buffers with the dummy copies on the odd nodes,
       the switch pairs of S1 to S10, their starving devices, S0, and the bias. The bench was
       run by hand with signoff's start-up file (doc/failures.rst, 2.6).
     - ``tclsh bench/taps.tcl`` with the sample's header and netlist, commit 0ab1b45
     - see the second table below
   * - 20
     - ff_1v89_n40c sample 7 alone, which cannot reach one period in band 1 (run 18), with
       band 2 made faster so that band search would pick it: finger C of the bias at 1.7 and
       1.5 um instead of 2.01 um, in a copy of the sample's netlist. Not kept.
     - ``tclsh bench/taps.tcl`` with the sample's header (seed 7) and an edited netlist,
       commit 987af18
     - without the change the search fails as in run 18 (best −31.45 ps at 0.7306 V); at 1.7
       and 1.5 um band search takes band 2, whose search fails the same way (best −32.55 ps at
       1.058 V and −33.39 ps at 1.008 V), so the pulse's drift along the line caps the delay
       near 1218 ps in either band

Run 11 gave the σ of each spacing and the share of its variance that each group carries, as
the table shows. Twelve samples give a σ to about ±21 %, so shares under about 20 % and the
negative ones are within that noise.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Mismatch removed from
     - ref to clk_90
     - clk_90 to clk_180
     - clk_180 to clk_270
     - clk_270 to clk_0
   * - none
     - 4.12 ps
     - 4.36 ps
     - 4.50 ps
     - 5.16 ps
   * - tap buffers and their dummy copies
     - 2.03 ps, 76 %
     - 3.15 ps, 48 %
     - 3.70 ps, 33 %
     - 4.10 ps, 37 %
   * - stage switch pairs (S1 to S10)
     - 2.93 ps, 49 %
     - 4.01 ps, 16 %
     - 3.73 ps, 31 %
     - 4.15 ps, 35 %
   * - starving devices (S1 to S10)
     - 4.60 ps, −24 %
     - 4.32 ps, 2 %
     - 4.11 ps, 17 %
     - 4.39 ps, 28 %
   * - S0
     - 4.16 ps, −2 %
     - 4.37 ps, 0 %
     - 4.48 ps, 1 %
     - 5.14 ps, 1 %
   * - bias
     - 4.13 ps, 0 %
     - 4.44 ps, −3 %
     - 4.50 ps, 0 %
     - 5.20 ps, −2 %

With the sizes of commit 085d1c4 on the stand-in, every sample at every corner reaches one
period (run 10), and the sigma of a spacing is 4.4 to 6.1 ps against 8 to 9.6 ps before. The tap
buffers with their dummy copies still carry a third to three quarters of the variance, and the
switch pairs most of the rest. The rows pass at tt and ss by at least 0.56 deg and miss at ff,
where the mismatch-free spacings are 4.9 ps long from clk_90 to clk_180 and 4.2 ps short from
clk_180 to clk_270. That residue comes mostly from the vbn ripple of section 1.44 of
doc/failures.rst, which is the next fix, ahead of the fine trim of the inner taps. The figures
on the stand-in hold only until the line is drawn with these sizes.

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

Run 19 gave the σ of each spacing on the extracted line, and the share of its variance that
each group carries, as the table below shows. The switch pairs now carry the largest share,
38 to 77 %. The shares of the tap buffers and of the starving devices lie within the ±21 % of a
twelve-sample σ on either side of zero, so each of them is below about a third.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Mismatch removed from
     - ref to clk_90
     - clk_90 to clk_180
     - clk_180 to clk_270
     - clk_270 to clk_0
   * - none
     - 3.49 ps
     - 2.77 ps
     - 5.52 ps
     - 5.00 ps
   * - tap buffers and their dummy copies
     - 4.00 ps, −32 %
     - 3.28 ps, −40 %
     - 4.28 ps, 40 %
     - 4.59 ps, 16 %
   * - stage switch pairs (S1 to S10)
     - 1.68 ps, 77 %
     - 2.19 ps, 38 %
     - 3.42 ps, 62 %
     - 3.70 ps, 45 %
   * - starving devices (S1 to S10)
     - 4.31 ps, −53 %
     - 2.93 ps, −12 %
     - 5.50 ps, 1 %
     - 4.07 ps, 34 %
   * - S0
     - 3.63 ps, −8 %
     - 2.65 ps, 9 %
     - 5.54 ps, −1 %
     - 5.08 ps, −3 %
   * - bias
     - 3.47 ps, 1 %
     - 2.78 ps, 0 %
     - 5.50 ps, 1 %
     - 5.03 ps, −1 %

On this line the rows hold at tt and ss in every sample, with 0.6 deg or more to spare, and miss
at ff through one sample that cannot reach one period and one that reads 94.19 deg. Without
mismatch clk_90 to clk_180 is 6.3 ps long at ff (``signoff sim signoff/dll.toml taps --corner
ff_1v89_n40c --samples 0``, commit 0ab1b45), which uses up half of the 13.9 ps that the row
allows. The switch pairs are the next group to widen, and the vbn ripple of doc/failures.rst
1.49 the next systematic error to remove, ahead of the fine trim of the inner taps.

