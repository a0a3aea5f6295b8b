* ============================================================================
* dll_lock_monitor.spice  -  phase miss flag and Vc window comparators
* ============================================================================

.subckt dll_lock_monitor ref up dn vc vtop vbot clear miss vc_high vc_low vdd vss

* ----------------------------------------------------------------------------
* Pulse width check
* ----------------------------------------------------------------------------

* In lock up and dn overlap for the PFD reset time, so only their difference
* is judged. The xnor gives the inverse of the difference with the same
* delay, so one inverter sets the width limit. It is a fixed gate delay,
* not a fraction of T.
XXOR  up dn vss vss vdd vdd diff  sky130_fd_sc_hd__xor2_1
XXNR  up dn vss vss vdd vdd same  sky130_fd_sc_hd__xnor2_1
XDLY  same  vss vss vdd vdd diffd sky130_fd_sc_hd__inv_1
XWIDE diff diffd vss vss vdd vdd setb sky130_fd_sc_hd__nand2_1

* Sticky catch latch
XCLB  clear vss vss vdd vdd clearb sky130_fd_sc_hd__inv_1
XHIT  setb hitb   vss vss vdd vdd hit  sky130_fd_sc_hd__nand2_1
XHITB hit  clearb vss vss vdd vdd hitb sky130_fd_sc_hd__nand2_1

XMISS ref hit clearb vss vss vdd vdd miss sky130_fd_sc_hd__dfrtp_1

* ----------------------------------------------------------------------------
* Comparator bias
* ----------------------------------------------------------------------------

* About 3 uA from (vdd - Vgs) across 70 um of xhigh poly
XRB   vdd nbias vss sky130_fd_pr__res_xhigh_po_0p35 l=70
XNB   nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNPB  pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB   pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* High comparator, nfet pair for inputs near 1.15 V
* ----------------------------------------------------------------------------

* The vc device is half as wide, so vc must clear vtop by about 25 mV before
* the flag trips, and a Vc precharged to vtop never reads high.
XNTH  tailh nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNH1  oh    vc    tailh vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNH2  dh    vtop  tailh vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPH1  oh    dh    vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPH2  dh    dh    vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* oh only falls to the tail node (about 0.65 V), so the inverter trips high
* and its long nfet keeps the crossbar current low.
XPHI  highr oh vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58 ps=4.58
XNHI  highr oh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2   ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Low comparator, pfet pair for inputs near 0.55 V
* ----------------------------------------------------------------------------

* Narrow vc device again, so the flag trips about 25 mV below vbot
XPTL  taill pbias vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPL1  ol    vc    taill vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPL2  dl    vbot  taill vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNL1  ol    dl    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL2  dl    dl    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ol only rises to the tail node (about 1.25 V), so the inverter trips low
XPLI  lowb  ol vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2   ad=0.122 as=0.122 pd=1.42 ps=1.42
XNLI  lowb  ol vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
XLOWR lowb  vss vss vdd vdd lowr sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Retiming on ref
* ----------------------------------------------------------------------------

XFHI  ref highr vss vss vdd vdd vc_high sky130_fd_sc_hd__dfxtp_1
XFLO  ref lowr  vss vss vdd vdd vc_low  sky130_fd_sc_hd__dfxtp_1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cwvc   vc    vss 2f
Cwref  ref   vss 2f
Cwup   up    vss 1f
Cwdn   dn    vss 1f
Cwnb   nbias vss 1f
Cwpb   pbias vss 1f

.ends dll_lock_monitor
