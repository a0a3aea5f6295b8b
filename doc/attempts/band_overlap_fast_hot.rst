===================================
Attempts at band_overlap_fast_hot
===================================

The own row band_overlap_fast_hot holds the line bench's smallest band overlap to the
specification's 10 % with fast devices at 125 C, at 1.71 and 1.89 V. The sign-off corners put
fast devices at −40 C, where the bias's tuning range is widest, so the row is the line bench at
ff_1v89_n40c with ``at = {temp = 125, vdd = [1.71, 1.89]}``. Bench figures are from the line
bench on the extracted line. The DC figures are from operating points of dll_bias alone, with
ff models and low resistance and capacitance, Vc tied to the bias's own vtop or vbot, and one
line stage's starving pfet (12/0.6 um) on vbp into half the supply as a probe of the line
current.

The table below gives each attempt.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - Run
     - What was tried
     - Command
     - Figure
   * - 1
     - Netlists of commit a2e3bdd, where the row was added.
     - ``signoff sim signoff/dll.toml line --corner ff_1v89_n40c --at temp=125 --at
       vdd=1.71,1.89``
     - 1.91 % at 1.71 V and 3.97 % at 1.89 V, both between bands 2 and 3
   * - 2
     - Diagnosis only, DC operating points at 1.89 V, −40 and 125 C. The tail loop's input
       pfet XMQ1 had its gate at vbot (0.578 V) and its drain on bt, the tail gates, at 0.926 V.
       Its low-Vt threshold falls to 0.13 V at 125 C, so 0.17 V was left across it against a
       saturation voltage of 0.34 V, and the loop set xt 76 mV above vbot, which raised the
       tails and the standing current by 13 %. With Vc at vbot, XMA1 had 0.12 V across it,
       because ia, the gate of the difference mirror's nfet diode, sat at 0.78 V, and the
       pair's current difference there fell from 4.8 to 3.3 uA.
     - scratch operating points of dll_bias
     - probe current of band 3 at vtop over vbot 2.75 at −40 C and 1.89 at 125 C; band 3 at
       vtop over band 2 at vbot 1.44 and 1.04
   * - 3
     - The tail loop compares at vmid, with the tail resistor 54 um long for the same tail
       current at tt_1v80_27c. Nothing else changed.
     - as run 2
     - band 3 at vtop over band 2 at vbot at 125 C: 1.10 at 1.89 V and 1.04 at 1.71 V, where
       xt had been only 25 mV off. Not enough alone.
   * - 4
     - Run 3 with the difference mirror in low-Vt nfets of the same size, so ia sits about
       0.12 V lower. Standing current 0.58 of a tail as before. Working tree of commit
       9fd6f9a with these changes. Not kept.
     - as run 1, and ``signoff sim signoff/dll.toml line --corner C`` and ``model --corner
       ff_1v89_n40c``
     - 18.81 % at 1.71 V and 25.29 % at 1.89 V. tt, ss and ff 28.51, 18.61 and 37.44 %. The
       slow end of every band moved 5 % longer at tt and ff and 9 % at ss, so band 1 held
       550 MHz 7 mV above vbot at ff_1v89_n40c, and loop_bandwidth read 5.19 % there (kdl
       −3.79 ns/V, beta 0.211) against 5 %.
   * - 5
     - Run 4 with the standing current at 0.61 of a tail (XMSP 4.9 um). Commit beb8ce7, run
       with XMSP's drain area still that of the 4.6 um device. Not kept.
     - as run 4, ``model --corner tt_1v80_27c,ss_1v71_125c`` and ``taps --corner C``
     - 15.89 % at 1.71 V and 21.08 % at 1.89 V. tt, ss and ff 23.26, 14.20 and 32.83 %.
       loop_bandwidth 3.13, 2.76 and 4.14 % at tt, ss and ff. At ff_1v89_n40c 2 of 20 taps
       samples gave no value: sample 7 as before, and sample 19, whose band 1 reached only
       1234.68 ps at vbot at 800 MHz.
   * - 6
     - Run 4 with the standing current at 0.59 of a tail (XMSP 4.75 um). Kept (commit
       1c45950). The clean-clone run of .ci/run at commit e471bac gave the same figures.
     - as run 5
     - 17.30 % at 1.71 V and 23.31 % at 1.89 V. tt, ss and ff 25.77, 16.34 and 35.08 %.
       loop_bandwidth 3.39, 2.69 and 4.58 % at tt, ss and ff, the last at 575 MHz in band 1,
       8.4 mV above vbot. At ff_1v89_n40c 1 of 20 taps samples gives no value (sample 7).

The low-Vt difference mirror had been tried before on its own, at commit 85c2ffa (run 5 of the
attempts at relock). It was taken back because it stretched the slow end of every band, which
cost acquisition at 400 MHz at tt_1v80_27c and the bandwidth row at ff_1v89_n40c. With the tail
loop at vmid and a standing current of 0.59 of a tail, run 6 gave acquire_cycles_400 of
96, 98 and 95 at tt, ss and ff.

The loop bandwidth row is read at lock points 25 MHz apart, so its figure depends on how close
one of them falls to the slow end of a band, where the line gain is steepest. More standing
current shortens that end and lowers the row, but at ff_1v89_n40c band 1 must still reach one
period at 800 MHz in every mismatch sample that band search gives it. At 0.59 of a tail band 1's
slow end there is 1.85 ns from the line bench, against 1.93 ns in run 4 and 1.78 ns in run 5.
