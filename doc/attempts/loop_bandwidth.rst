==================================
Attempts at loop_bandwidth
==================================

The row holds the closed-loop -3 dB bandwidth to 5 % of the input frequency. The model bench
takes beta = Kdl Icp / C and the bias pole at the lock point of every band that holds one period,
from 400 to 800 MHz in steps of 25 MHz, and prints the largest share. Every figure comes from the
model with schematic block figures.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - Run
     - What was tried
     - Command
     - Figure
   * - 1
     - Netlists of commit 23dfb0b in a clean export, pump at four line currents.
     - ``signoff sim signoff/dll.toml model --corner CORNER``
     - tt 2.51 %, ss 2.25 %, ff 3.20 %
   * - 2
     - Netlists of commit a3deb91: line re-centred, faster bias, pump at five line currents.
       The worst points are band 2 at 450 MHz at tt (beta 0.21) and band 1 at 725 MHz at ff
       (beta 0.27), both near the slow end of their band.
     - ``SIGNOFF_CORNER=CORNER tclsh bench/model.tcl``
     - tt 4.76 %, ss 3.96 %, ff 6.76 %
   * - 3
     - Netlists of commit cdf95b8: new bias, pump at 4.7 line currents. Worst points band 2
       at 450 MHz at tt (beta 0.237, bias pole 4.0 ns) and band 1 at 725 MHz at ff (beta 0.31).
     - ``SIGNOFF_CORNER=CORNER tclsh bench/model.tcl``
     - tt 5.98 %, ss 4.95 %, ff 7.93 %
   * - 4
     - Detector of commit 16e4e69, block figures of commits 2783cae (tt, ss) and cb9f0c6 (ff).
       The same netlists run by hand (``SIGNOFF_CORNER=ff_1v89_n40c tclsh bench/model.tcl``)
       read 6.28 % at ff_1v89_n40c, at a lock point of 550 MHz in band 1 next to vbot, where
       the line gain is 5.7 ns/V. The two runs assemble their netlists differently (signoff's
       configured cells file against the by-hand includes) and differ in the seed option of
       their headers. Their delay tables differ by about 2 %, which moves that lock point in
       and out of band 1's range. The cause of the 2 % has not been traced.
     - ``signoff sim signoff/dll.toml model --corner CORNER``
     - tt 2.74 %, ss 1.25 %, ff 3.51 %
   * - 5
     - The resized line (commit 27ad773) with band 1 at about 0.7 of band 0's current and finger
       C at 2.33 um.
     - ``signoff run signoff/dll.toml`` at commit 27ad773
     - 6.30 % at ff_1v89_n40c, worst at 475 MHz in band 1, 0.3 mV above vbot, line gain 5.2 ns/V
   * - 6
     - Run 5 with finger C at 2.01 um (commit 36f1efe).
     - ``signoff sim signoff/dll.toml model --corner ff_1v89_n40c``
     - 6.17 %, same lock point
   * - 7
     - Run 6 with the V-to-I's standing current at 0.55, 0.63 and 0.58 of a tail.
     - ``signoff sim signoff/dll.toml model --corner C`` and ``line --corner C``
     - 4.97, 3.95 and 4.33 % at ff_1v89_n40c; at 0.63 the overlap of bands 2 and 3 at
       ss_1v71_125c fell to 7.4 % and relock_hot stopped at ff; 0.58 is kept (commit 45e3bcd):
       3.21, 2.22 and 4.33 % at tt, ss and ff in the clean-clone run of .ci/run at commit
       eea043a, worst at 575 MHz in band 1

The re-centred line is steeper near vbot, so beta there exceeds the planned 0.05 to 0.12 at the
slow end of bands 1 and 2, and the bias pole adds peaking. At the 800 MHz lock points of run 3 beta
is 0.07 to 0.20 and the bandwidth 1.3 to 4.8 %.
