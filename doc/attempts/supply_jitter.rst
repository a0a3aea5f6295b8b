=========================
Attempts at supply_jitter
=========================

The row asks for at most 15 ps peak to peak of clk_0 against clk_in at 800 MHz with 25 mV peak
to peak at 100 MHz on the IP's supply. The psr bench holds Vc at the lock point that
``line_path::find_vc`` finds, on the filter capacitor charged through 10 Mohm, and splits the
jitter into the input buffer (clk_in to clk_buf), the gate and line (clk_buf to s8) and the tap
buffer (s8 to clk_0). Every figure is from the schematic, run by hand with
``SIGNOFF_CORNER=CORNER tclsh bench/psr.tcl``.

The table below gives each attempt with its figures at tt_1v80_27c unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Run
     - What was tried
     - Figures
   * - 1
     - Line with 8 um starving pfets, bias with an open-loop degenerated pair, vbn fed from its
       own pfet mirror, 5 x 5 um decoupling on vbp.
     - jitter_pp 43.0 ps: line 31.6 ps, tap buffer 11.2 ps, input buffer 0.3 ps. A DC step of
       25 mV moves the path by -17.0 ps, so most of the ripple figure comes from the bias at
       100 MHz, where vbn moved 5 mV peak to peak and vbp followed the supply by 83 %.
   * - 2
     - Diagnosis only: the same deck with constant currents in place of the feeds of the two
       replica diodes, which no design can use.
     - jitter_pp 10.3 ps: line 2.5 ps, tap buffer 7.7 ps. The line and its replicas reject the
       ripple; the tap buffers alone take most of the limit.
   * - 3
     - vmid decoupled ratiometrically or to vdd, so that the pair's output falls with the supply
       at 100 MHz as well as at DC.
     - jitter_pp 26.5 to 27.2 ps against 30.2 ps without it. The line's part in phase with the
       ripple fell from 20.6 ps to 9.0 to 15.1 ps, but vbp and vbn lag the pair's output by
       about 45 degrees at 100 MHz, so most of the change arrives out of phase.
   * - 4
     - Small pair tails, vbp's sink cascoded on a decoupled bias, vbn fed from stage halves on
       vbp, finger A's switch held by vtop, 12 x 12 um decoupling on vbp (commit 0b924b0).
     - tt_1v80_27c: 20.3 ps (line 11.2, tap 8.8). ss_1v71_125c: 22.1 ps (line 12.4, tap 9.8).
       ff_1v89_n40c: 19.0 ps (line 13.3, tap 8.1). DC steps of 25 mV: -4.1, -10.8 and 1.7 ps.
   * - 5
     - Design of run 4, rerun with the line of commit 468ccca.
     - tt_1v80_27c: 20.3 ps (line 11.2, tap 8.8). ss_1v71_125c: 22.1 ps (line 12.4, tap 9.8).
       ff_1v89_n40c: no figure, because the lock point search did not close (best error
       -1.57 ps at 0.984 V in band 2). At Vc 0.93 V the line delay kept oscillating by about
       80 ps with a period of six to seven cycles, and vbn by 9 mV peak to peak.
   * - 6
     - Four stage halves feed and load vbn instead of two, which stops the oscillation of
       run 5. il takes the difference of the pair's two drain currents through an nfet mirror,
       so the tails' supply current cancels, plus a standing current from a filtered copy of
       half a tail. Narrower vbp cascode, 24 x 24 um decoupling on vbp, larger capacitors on
       the tail and cascode gates.
     - tt_1v80_27c: 14.3 ps (line 5.8, tap 8.3). ss_1v71_125c: 16.9 ps (line 7.3, tap 9.4).
       ff_1v89_n40c (cascode 0.15 um long): 13.2 ps (line 9.3, tap 7.5). The line still
       speeds up with the supply in phase with the ripple, by 4.4 ps at tt_1v80_27c and 7.1 ps
       at ss_1v71_125c, and adds to the tap buffers.
   * - 7
     - As run 6, with a capacitor from vdd to the difference mirror's input, so that il falls
       as the supply rises. Tried at 2 x 2 and 3 x 3 um, and with 6, 10 and 24 um vbp
       decoupling.
     - ss_1v71_125c: 15.8 to 19.4 ps. tt_1v80_27c: 13.2 ps (3 x 3 um). The correction passes
       the il and vbp poles and arrives 30 to 60 degrees late, so it adds as much out of
       phase as it removes in phase.
   * - 8
     - As run 6, with a supply feed-forward on vbn: one of the four nfet replica halves has
       its gate on vbn through about 500 kohm and on vdd through 2 x 2 um.
     - tt_1v80_27c: 13.2 ps. ss_1v71_125c: 11.9 ps. The correction arrives on vbn with little
       delay but about 30 degrees behind the ripple, because of its RC corner near 10 MHz.
   * - 9
     - As run 8 with the feed-forward's resistor at 57 kohm and its capacitor at 2.3 x 2.3 um,
       so that its corner near 100 MHz leads the correction into phase.
     - tt_1v80_27c: 2.4 ps (line 5.5 and tap -7.6 in phase). ss_1v71_125c: 6.7 ps (line 2.1,
       tap 8.1). ff_1v89_n40c: 3.8 ps (line 5.0, tap 7.0).
   * - 10
     - As run 9 with the feed-forward's resistor in high-resistance poly, because the short
       extra-high-resistance one let the line bench's operating point put its gate far outside
       the rails, and band 3 at 0.19 of band 0's current.
     - tt_1v80_27c: 2.4 ps (line 5.2, tap 7.2). ss_1v71_125c: 6.9 ps (line 2.1, tap 8.1).
       ff_1v89_n40c: 3.7 ps (line 5.1, tap 7.0). The planted fault (vbp decoupled to vss)
       gives 88.0 ps at tt_1v80_27c on the design of run 9.
   * - 11
     - The drawn line extracted into the psr bench, with the bias of run 10 and its vbn and
       part of its vbp decoupling moved over the line. The line is about a fifth slower, so at
       ss band 1 failed the band test (first edge 1.21 ns) and the lock fell into band 0.
     - ``signoff run signoff/dll.toml``, working tree after commit a50323b: ss_1v71_125c
       22.2 ps (band 0).
   * - 12
     - Band 1's diode fingers moved so that it carries 0.61 of band 0's current instead of
       0.57. Band 1 passes the test at ss, but locks at 0.92 V, high in its window and hardly
       starved.
     - ``signoff sim signoff/dll.toml psr --corner ss_1v71_125c``: 19.6 ps (line 11.4, tap
       8.1).
   * - 13
     - Fingers back; all band currents 1.2 times larger through the vbp replica sink (XMKP).
       Band 1 locks at 0.85 V, with the line less starved than before.
     - as run 12: 19.9 ps (line 11.7).
   * - 14
     - As run 13 with the feed-forward on two of the four nfet replica halves.
     - ``signoff sim signoff/dll.toml psr --corner C``: tt 5.77, ss 14.36, ff 8.13 ps.
   * - 15
     - XMKP back at 36 um; instead the line's starving devices 1.2 times wider (netlist of
       the extracted line with the widths changed), one feed-forward half.
     - ``tclsh bench/psr.tcl`` on that netlist: tt 6.9, ss 15.5 ps (band 1 at 0.76 V).
   * - 16
     - As run 15 with a 10 x 10 um MIM on vbn in the bias, against the coupling of the stage
       nodes into vbn.
     - as run 15: ss 15.3 ps, so vbn's coupling is not the main path.
   * - 17
     - As run 15 with the feed-forward on two halves.
     - as run 15: tt 6.6, ss 7.4, ff 6.3 ps.
   * - 18
     - As run 15 with one feed-forward half and its capacitor 2 or 4 times larger, its
       resistor as much smaller.
     - as run 15: ss 18.7 and 19.6 ps.
   * - 19
     - Run 17 drawn: the line's starving devices 9.6 and 3.6 um in the layout, S0's clock nfet
       0.42 um, feed-forward on two halves (commit 6124c93).
     - ``signoff run signoff/dll.toml``, commit 6124c93: tt 7.21, ss 10.52, ff 8.56 ps, on the
       extracted line.
   * - 20
     - Run 19 with S0's clock nfet back at 0.75 um and the dummy tap load on s1 trimmed
       instead (doc/failures.rst, 1.36).
     - clean-clone run of ``.ci/run`` at commit b2d38b7: tt 6.86, ss 7.38, ff 8.14 ps, on the
       extracted line.
   * - 21
     - The resized line of doc/failures.rst 1.47, drawn (commit fcc04f2). Band 1 is late at
       ss_1v71_125c and the lock falls into band 0.
     - ``signoff sim signoff/dll.toml psr --corner C``: tt 4.31, ss 13.35, ff 7.40 ps
   * - 22
     - Run 21 with 0.5 pF and with 1 pF from vbn to vss in the bias.
     - as run 21. 0.5 pF: tt 3.62, ss 13.19, ff 6.76 ps. 1 pF: tt 5.75, ss 15.23, ff 6.95 ps.
       Neither was kept (doc/failures.rst, 1.52).
   * - 23
     - Band 1 at about 0.63 of band 0's current, so that band 1 is early at ss_1v71_125c.
     - ``signoff sim signoff/dll.toml psr --corner ss_1v71_125c``: 12.45 ps in band 1 at 0.89 V
   * - 24
     - Band 1 at about 0.7, finger C at 2.01 um, standing current at 0.58 of a tail (commit
       45e3bcd).
     - clean-clone run of ``.ci/run`` at commit eea043a: tt 4.67, ss 12.52, ff 7.65 ps, band 1
       at every corner. The 12 ps that would leave 20 % of the limit is missed at ss by 0.5 ps.
   * - 25
     - Run 24 with the feed-forward capacitor XCC at 2.6 x 2.6 um and at 2.8 x 2.8 um instead
       of 2.3 x 2.3 um, and at 2.0 x 2.0 um, so that more or less of the supply reaches the
       feed-forward halves. Not kept.
     - ``signoff sim signoff/dll.toml psr --corner C`` on a branch of commit 987af18: 2.6 um
       tt 8.26, ss 10.36, ff 11.81 ps; 2.8 um tt 10.65, ss 8.90, ff 14.79 ps; 2.0 um ss
       14.58 ps. The feed-forward that cancels the line's slope at ss over-cancels at tt and
       ff, and the worst corner improves by at most 0.7 ps while tt and ff lose the 8 ps
       stretch figure that they meet today.

The tails of the degenerated pair were the largest supply path, through their drain junctions and
output conductance, and the vbp node the second, through the junction of its sink cascode and
its wire load to vss. Run 6 removes most of both, and the line is then left with the plain
CMOS slope of the tap buffers and of its own fixed gates. Run 9 cancels that slope with the
feed-forward on vbn, whose pole near 700 MHz adds little delay, where every correction fed in
ahead of vbp arrived late. The feed-forward is tuned for a 100 MHz ripple and cancels less at
other frequencies. Its 57 kohm resistor adds thermal noise on one nfet replica half, which
belongs in the random jitter estimate.
