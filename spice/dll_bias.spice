* ============================================================================
* dll_bias.spice  -  V-to-I, band scaling and replica bias of the line
* ============================================================================

.subckt dll_bias vc band0 band1 vbn vbp vtop vbot ipump itvc vdd vss

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------

* 1:4 nfet pair and 32 kohm set about 5 uA; L = 2 keeps the ratio clean
XMB1  bn   bn   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMB2  bp   bn   bs   vss sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  m=4
XRB   bs   vss  vss      sky130_fd_pr__res_xhigh_po_0p35 l=4.4
XMB3  bn   bp   vdd  vdd sky130_fd_pr__pfet_01v8 w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMB4  bp   bp   vdd  vdd sky130_fd_pr__pfet_01v8 w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58

* Start-up
* The long pfet holds su high while bn is low, so XMS1 pulls bp down until
* the loop carries current. Its sub-microamp current is the cost when running.
XMS1  bp   su   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42
XMS2  su   vss  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10   ad=0.122 as=0.122 pd=1.42  ps=1.42
XMS3  su   bn   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* V-to-I converter
* ----------------------------------------------------------------------------

* Tail current
* A slow loop sets the tail current to vmid over a resistor of the same
* kind as the degeneration, so the pair's range is a fixed share of the
* supply at every corner, like the window it must cover. The capacitor
* keeps the pair's source swing out of the tail gates. The loop compares
* at vmid, not vbot: with fast devices at 125 C an input at vbot left XMQ1
* 0.17 V across it, in triode, the tail and the standing current ran 13 %
* high and bands 2 and 3 lost their overlap.
XMQ1  bt   vmid qt   qt  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ2  tb   xt   qt   qt  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQT  qt   bp   vdd  vdd sky130_fd_pr__pfet_01v8 w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMQ3  tb   tb   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMQ4  bt   tb   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMQO  xt   bt   vdd  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2
XRT   xt   vss  vss      sky130_fd_pr__res_high_po_0p35 l=54
XCT   bt   vdd  sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* Degenerated pair
* An open-loop pair leaves no slow node between vc and the line current.
* Its reference is the middle of the window. Low-Vt pfets with their wells
* on the sources leave the tails 0.2 V at vtop and 1.71 V. The tails carry
* supply current through their drain junctions and output conductance, the
* same on both sides, so il takes the difference of the two drain currents
* and the tail ripple cancels. A filtered copy of half a tail sets the
* standing current of il.
XMT1  s1   bt   vdd  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2
XMT2  s2   bt   vdd  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2
XMA1  ia   vc   s1   s1  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA2  il   vmid s2   s2  sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRD   s1   s2   vss      sky130_fd_pr__res_high_po_0p35 l=140

* Difference mirror
* Short and narrow, so its pole stays near 700 MHz and the cancellation
* holds at 100 MHz. Low-Vt, so ia sits low enough that XMA1 keeps its drain
* headroom with vc at vbot when hot, where its own threshold is near 0.13 V.
XMDA  ia   ia   vss  vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMDB  il   ia   vss  vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* Standing current
* 0.59 of a tail into an nfet diode, filtered near 8 MHz, drawn from ia, so
* it adds to il. It follows the tail at DC but not its supply ripple. It
* sets il at vbot, where the line gain is steepest: at 0.58 of a tail band 1
* reached 550 MHz at ff_1v89_n40c 7 mV above vbot, and the loop bandwidth
* there was 5.19 % of f_in. At 0.61 band 1 of one taps sample there fell
* short of one period at 800 MHz, and more also narrows the overlaps when
* hot.
XMSP  io   bt   vdd  vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.5  ad=1.378 as=1.378 pd=10.08 ps=10.08
XMSD  io   io   vss  vss sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XRF   io   iof  vss      sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XCF   iof  vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMSB  ia   iof  vss  vss sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Band scaling
* ----------------------------------------------------------------------------

* The pair's output enters a diode of fingers A to D, so the mirrors below
* carry about 1, 0.7, 0.35 or 0.19 of band 0's current. B is narrow and
* carries more than its width's share, so C is narrower than the width
* ratios alone would give. With C at 2.33 um bands 2 and 3 were 4 to 6 %
* slower and band 3 at vtop was 2.51 ns at ff_1v89_n40c. Band 3
* takes a larger step than the others, so the 400 MHz lock points sit high
* in its window, where the line gain is lowest. Band 1 is close to band 0
* because at the line's fast end most of the delay does not scale with
* current: at 0.57 its first edge at vtop came 0.95 T or later at
* ss_1v71_125c, the search fell into band 0, and the loop there held a
* static error of 24.6 ps, beyond the lock window.
* Finger B is on unless both bits are low, C when band1 is high, D in band 3.
* Finger A's switch is held on by vtop rather than vdd, whose ripple its
* gate would couple into il.
XMFA  fa   il   vss  vss sky130_fd_pr__nfet_01v8 w=1.6  l=0.3  ad=0.464 as=0.464 pd=3.78  ps=3.78
XMGA  il   vtop fa   vss sky130_fd_pr__nfet_01v8 w=3.2  l=0.15 ad=0.928 as=0.928 pd=6.98  ps=6.98
XMFB  fb   il   vss  vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.3  ad=0.194 as=0.194 pd=1.92  ps=1.92
XMGB0 il   band0 fb   vss sky130_fd_pr__nfet_01v8 w=1.34 l=0.15 ad=0.389 as=0.389 pd=3.26  ps=3.26
XMGB1 il   band1 fb   vss sky130_fd_pr__nfet_01v8 w=1.34 l=0.15 ad=0.389 as=0.389 pd=3.26  ps=3.26
XMFC  fc   il   vss  vss sky130_fd_pr__nfet_01v8 w=2.01 l=0.3  ad=0.583 as=0.583 pd=4.6   ps=4.6
XMGC  il   band1 fc   vss sky130_fd_pr__nfet_01v8 w=4.02 l=0.15 ad=1.166 as=1.166 pd=8.62  ps=8.62
XMFD  fd   il   vss  vss sky130_fd_pr__nfet_01v8 w=3.83 l=0.3  ad=1.11  as=1.11  pd=8.24  ps=8.24
XMGD0 fd1  band0 fd   vss sky130_fd_pr__nfet_01v8 w=11   l=0.15 ad=3.19  as=3.19  pd=22.58 ps=22.58
XMGD1 il   band1 fd1  vss sky130_fd_pr__nfet_01v8 w=11   l=0.15 ad=3.19  as=3.19  pd=22.58 ps=22.58

* ----------------------------------------------------------------------------
* Replica bias
* ----------------------------------------------------------------------------

* vbp
* Three stage halves carry three times the line current. The cascode holds
* the sink's drain, so the supply on vbp does not reach il, and it is narrow
* and 0.3 um long because its drain junction to vss is the largest supply
* path into vbp.
XMKP  kp   il   vss  vss sky130_fd_pr__nfet_01v8 w=36   l=0.3  ad=10.4  as=10.4  pd=72.58 ps=72.58
XMKC  vbp  bc   kp   vss sky130_fd_pr__nfet_01v8 w=12   l=0.3  ad=3.48  as=3.48  pd=24.58 ps=24.58
XMRS  vbp  vss  rp   vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  m=3
XMRP  rp   vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=8    l=0.6  ad=2.32  as=2.32  pd=16.58 ps=16.58 m=3

* Cascode bias
* A long diode sets bc about 0.25 V above the cascode's own gate-source
* voltage at every corner, and the capacitor keeps the supply off it.
XMBCP bc   bp   vdd  vdd sky130_fd_pr__pfet_01v8 w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMBCD bc   bc   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.122 as=0.122 pd=1.42  ps=1.42
XCBC  bc   vss  sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* vbn
* Four stage halves on vbp feed the nfet replica, so the nfet current copies
* the pfet current and a supply error on one side is not added on the other.
* Four rather than two, because with two the line delay and vbn kept
* oscillating near 120 MHz at ff_1v89_n40c in band 2. The replica halves are
* the size of an earlier schematic stage; the drawn line's starving devices
* and switches are 1.5 times wider, so the line carries 1.5 times the
* replica's current.
XMQP  qp   vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=8    l=0.6  ad=2.32  as=2.32  pd=16.58 ps=16.58 m=4
XMQS  vbn  vss  qp   vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  m=4
XMRNS vbn  vdd  rn   vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08  ps=2.08  m=2
XMRN  rn   vbn  vss  vss sky130_fd_pr__nfet_01v8 w=3    l=0.6  ad=0.87  as=0.87  pd=6.58  ps=6.58  m=2

* Supply feed-forward
* Two of the four nfet halves have their gates on vbn at DC and coupled to
* vdd through XCC at high frequency, with the RC corner near 100 MHz. A
* rising supply makes them sink more, vbn falls and the line slows, which
* cancels the tap buffers' and the line's own speed-up. The corner sets the
* phase so that the cancellation is in phase at the specification's 100 MHz
* ripple. At other ripple frequencies it cancels only in part. One half was
* enough on the schematic's estimated wire loads; the drawn line's wiring
* to the supply needs two (supply_jitter 15.3 against 7.4 ps at
* ss_1v71_125c).
* The resistor is high-resistance poly, because the short extra-high one let
* the operating point settle with gc far outside the rails.
XMNCS vbn  vdd  rc   vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08  ps=2.08  m=2
XMNC  rc   gc   vss  vss sky130_fd_pr__nfet_01v8 w=3    l=0.6  ad=0.87  as=0.87  pd=6.58  ps=6.58  m=2
XRC   gc   vbn  vss      sky130_fd_pr__res_high_po_0p35 l=56.3
XCC   gc   vdd  sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3

* Pump and detector currents
* Stage halves on vbn, one line current each.
XMIS  ipump vdd ip   vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08  ps=2.08
XMIN  ip   vbn  vss  vss sky130_fd_pr__nfet_01v8 w=3    l=0.6  ad=0.87  as=0.87  pd=6.58  ps=6.58
XMTS  itvc vdd  it   vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08  ps=2.08
XMTN  it   vbn  vss  vss sky130_fd_pr__nfet_01v8 w=3    l=0.6  ad=0.87  as=0.87  pd=6.58  ps=6.58

* Decoupling
* The rest of vbp's decoupling and all of vbn's are drawn over the line
* (XCDP, XCDN in dll_delay_line).
XCP   vbp  vdd  sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2

* ----------------------------------------------------------------------------
* Window levels
* ----------------------------------------------------------------------------

* Taps at 11/36, 17/36 and 23/36 of the supply, about 4 uA
* The middle tap is the pair's reference. Its capacitor keeps the pair's
* gate kick out of the reference, which would otherwise settle slowly.
XRW1  vdd  vtop vss sky130_fd_pr__res_xhigh_po_0p35 l=22.06
XRW2  vtop vmid vss sky130_fd_pr__res_xhigh_po_0p35 l=10.185
XRW3  vmid vbot vss sky130_fd_pr__res_xhigh_po_0p35 l=10.185
XRW4  vbot vss  vss sky130_fd_pr__res_xhigh_po_0p35 l=18.67
XCM   vmid vss  sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* Wire loads
* vbp runs between vdd straps, so its wire load is to vdd.
Cwvbn   vbn   vss 10f
Cwvbp   vbp   vdd 10f
Cwil    il    vss 2f
Cwipump ipump vss 5f
Cwitvc  itvc  vss 5f
Cwvtop  vtop  vss 5f
Cwvbot  vbot  vss 5f

.ends dll_bias
