* ============================================================================
* dll_bias.spice  -  reference, V-to-I, band scaling, replica bias
* ============================================================================

.subckt dll_bias vc band0 band1 vbn vbp vtop vbot ipump itvc vdd vss

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------

* 1:4 nfet pair and 32 kohm set about 5 uA; L = 2 keeps the ratio clean
XMB1  bn   bn   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMB2  bp   bn   bs   vss sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  m=4
XRB   bs   vss  vss      sky130_fd_pr__res_xhigh_po_0p35 l=4.4

* Wide pfet mirror gives the amplifier tail a low saturation voltage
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

* Input pair, 15 uA tail for a fast loop
* Low-Vt pfets with their wells on the tail keep the pair working up to
* vc = 1.25 V at 1.71 V supply. Symmetric mirrors below let the output sit
* near 0.6 V while the pair drains stay low at vc = 0.45 V.
XMT   tail bp   vdd  vdd sky130_fd_pr__pfet_01v8 w=24   l=1    ad=6.96  as=6.96  pd=48.58 ps=48.58
XMA1  da   vc   tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA2  db   x    tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Output mirrors, low-Vt for pair headroom
XMA3  da   da   vss  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA4  pm   da   vss  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA5  pm   pm   vdd  vdd sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMA6  vg   pm   vdd  vdd sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMA7  vg   db   vss  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA8  db   db   vss  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Output device, five units, and the 64 kohm degeneration
XMO   x    vg   vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  m=5
XRV   x    vss  vss      sky130_fd_pr__res_high_po_0p35 l=63.3

* Miller compensation with nulling resistor
* The pole at x (64 kohm and the pair gate) sits near the loop crossover, so
* 32 fF from vg to x splits it off and 10 kohm moves the zero to the left.
XRZ   vg   cz   vss      sky130_fd_pr__res_high_po_0p35 l=10
XCZ   cz   x    sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ----------------------------------------------------------------------------
* Band scaling
* ----------------------------------------------------------------------------

* Units of I_vc/5, switched as 5 + 3 + 5 + 10 for m = 1.0, 1.6, 2.6, 4.6
* Band 0 carries three more units than a x1.5 step, so its vtop end stays
* short of 0.95 T at 800 MHz at the slow corner.
XMU0  u0   vg   vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  m=5
XMU1  u1   vg   vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  m=3
XMU2  u2   vg   vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  m=5
XMU3  u3   vg   vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  m=10

* Band switches
* Each group switch matches the drop of the always-on dummy in the base group.
* Group 1 is on unless both bits are high, group 3 only when both are low.
XMW0  il   vss  u0   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMW1A il   band0 u1  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMW1B il   band1 u1  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMW2  il   band1 u2  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMW3A w3   band1 u3  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMW3B il   band0 w3  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Line current sinks
* ----------------------------------------------------------------------------

* Wide master and copies
* Five times the starving width keeps them saturated with vbp near 0.3 V
* at the top of band 0, where a copy from vbn would fall into triode.
XMLD  il   il   vss  vss sky130_fd_pr__nfet_01v8 w=10   l=0.8  ad=2.9   as=2.9   pd=20.58 ps=20.58
XMLP  vbp  il   vss  vss sky130_fd_pr__nfet_01v8 w=10   l=0.8  ad=2.9   as=2.9   pd=20.58 ps=20.58
XMLI  ipump il  vss  vss sky130_fd_pr__nfet_01v8 w=10   l=0.8  ad=2.9   as=2.9   pd=20.58 ps=20.58
XMLT  itvc il   vss  vss sky130_fd_pr__nfet_01v8 w=10   l=0.8  ad=2.9   as=2.9   pd=20.58 ps=20.58

* ----------------------------------------------------------------------------
* Replica bias
* ----------------------------------------------------------------------------

* Stage halves, starving and switch devices as in the line
XMRPS vbp  vss  rp   vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XMRP  rp   vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.6  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMQP  qp   vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.6  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMQPS vbn  vss  qp   vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XMRNS vbn  vdd  rn   vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08  ps=2.08
XMRN  rn   vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2    l=0.6  ad=0.58  as=0.58  pd=4.58  ps=4.58

* Decoupling
XCN   vbn  vss  sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCP   vbp  vdd  sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* ----------------------------------------------------------------------------
* Window levels
* ----------------------------------------------------------------------------

* Taps at 11/36 and 23/36 of the supply, about 4 uA
XRW1  vdd  vtop vss sky130_fd_pr__res_xhigh_po_0p35 l=22.06
XRW2  vtop vbot vss sky130_fd_pr__res_xhigh_po_0p35 l=20.37
XRW3  vbot vss  vss sky130_fd_pr__res_xhigh_po_0p35 l=18.67

* Wire loads
Cwvbn   vbn   vss 10f
Cwvbp   vbp   vss 10f
Cwipump ipump vss 5f
Cwitvc  itvc  vss 5f
Cwvtop  vtop  vss 5f
Cwvbot  vbot  vss 5f

.ends dll_bias
