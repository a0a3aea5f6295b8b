* ============================================================================
* dll_lock_monitor.spice  -  phase miss flag and Vc window comparators
* ============================================================================

* ----------------------------------------------------------------------------
* Starved edges
* ----------------------------------------------------------------------------

* The lower half of a line stage at the size of the bias's replica half. A
* rising in discharges ramp through a copy of the starving nfet, so the time
* to the inverter's threshold is a charge over the line current.
* Keep the capacitance of ramp well above that of bot. With a minimum-size
* threshold gate, charge sharing alone pulled ramp through the threshold
* and the time stopped following the current.
.subckt dll_lock_monitor_edge in ramp out vbias vdd vss

* Recovery
XMP  ramp in    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Switch and starving device, as in the replica half
XMN  ramp in    bot  vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.2  ad=0.218 as=0.218 pd=2.08 ps=2.08
XMS  bot  vbias vss  vss sky130_fd_pr__nfet_01v8 w=3    l=0.6  ad=0.87  as=0.87  pd=6.58 ps=6.58

* Threshold
XINV ramp vss vss vdd vdd out sky130_fd_sc_hd__inv_1

* Wire loads
Cwramp ramp vss 0.3f
Cwbot  bot  vss 0.3f

.ends dll_lock_monitor_edge

* The slow edge has a narrower switch. Where the line runs at a high current
* on slow devices (ss, 800 MHz), its stage switches add to its delay, and
* this switch adds to the window in about the same share. With the full
* switch the window read 0.0229 T at ss at 800 MHz against 0.0338 T at ff
* at 400 MHz, and with a 0.42 um switch 0.0375 against 0.0265 T.
.subckt dll_lock_monitor_edge_slow in ramp out vbias vdd vss

* Recovery
XMP  ramp in    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Switch and starving device
XMN  ramp in    bot  vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.2  ad=0.16  as=0.16  pd=1.68 ps=1.68
XMS  bot  vbias vss  vss sky130_fd_pr__nfet_01v8 w=3    l=0.6  ad=0.87  as=0.87  pd=6.58 ps=6.58

* Threshold
XINV ramp vss vss vdd vdd out sky130_fd_sc_hd__inv_1

* Wire loads
Cwramp ramp vss 0.3f
Cwbot  bot  vss 0.3f

.ends dll_lock_monitor_edge_slow

* ----------------------------------------------------------------------------
* Arbiter
* ----------------------------------------------------------------------------

* Cross-coupled NAND pair. The first of a and b to rise pulls its own
* output low and holds the other high until both fall. qb carries the same
* inverter as qa, so the two sides are loaded alike and the pair has no
* preference.
.subckt dll_lock_monitor_arbiter a b wide vdd vss

* a side
XPA1 qa   a    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPA2 qa   qb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA1 qa   a    sa   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA2 sa   qb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* b side
XPB1 qb   b    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPB2 qb   qa   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB1 qb   b    sb   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB2 sb   qa   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Output and matching load
XPOA wide qa   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNOA wide qa   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPOB dumb qb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNOB dumb qb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends dll_lock_monitor_arbiter

* ----------------------------------------------------------------------------
* Lock monitor
* ----------------------------------------------------------------------------

.subckt dll_lock_monitor ref up dn vc vtop vbot vbn clear miss vc_high vc_low vdd vss

* Local starving bias
* A half-width copy of the bias's replica nfet on vbn feeds a pfet mirror,
* which sets half a replica current into a half-width diode, so vbm sits
* at vbn and each edge sinks one replica current.
* The edges must not hang on vbn itself, because their drain steps kicked
* it by 26 mV peak to peak and moved a tap spacing by 10 ps at 800 MHz. The
* copy here has a still drain, and the kick lands on the local MIM.
XMBS  vbc   vdd  bs   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBC  bs    vbn  vss  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.6  ad=0.435 as=0.435 pd=3.58 ps=3.58
XMBP  vbc   vbc  vdd  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.6  ad=1.16  as=1.16  pd=8.58 ps=8.58
XMBM  vbm   vbc  vdd  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.6  ad=1.16  as=1.16  pd=8.58 ps=8.58
XMBN  vbm   vbm  vss  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.6  ad=0.435 as=0.435 pd=3.58 ps=3.58
XCBM  vbm   vss  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Edges, a fast and a slow copy of each input
XEUF  up    ramp_up_fast  up_fast  vbm vdd vss dll_lock_monitor_edge
XEUS  up    ramp_up_slow  up_slow  vbm vdd vss dll_lock_monitor_edge_slow
XEDF  dn    ramp_dn_fast  dn_fast  vbm vdd vss dll_lock_monitor_edge
XEDS  dn    ramp_dn_slow  dn_slow  vbm vdd vss dll_lock_monitor_edge_slow

* Window step
* The gate of a 0.42 by 0.42 um nfet adds about 1.6 fF to each slow ramp, so
* the slow edge trails the fast one by about 0.03 T.
* The smallest MIM (2.6 fF) needs over three line currents an edge, and
* with that copy the window read 0.024 T at tt but 0.036 T at ss.
XCUS  vss   ramp_up_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCDS  vss   ramp_dn_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Races
* wideup rises when up, slowed by the step, still beats dn, so up leads
* by more than the window. widedn is the mirror case.
XAUP  up_slow dn_fast wideup vdd vss dll_lock_monitor_arbiter
XADN  dn_slow up_fast widedn vdd vss dll_lock_monitor_arbiter
XSET  wideup widedn vss vss vdd vdd setb sky130_fd_sc_hd__nor2_1

* Sticky catch latch
XCLB  clear vss vss vdd vdd clearb sky130_fd_sc_hd__inv_1
XHIT  setb hitb   vss vss vdd vdd hit  sky130_fd_sc_hd__nand2_1
XHITB hit  clearb vss vss vdd vdd hitb sky130_fd_sc_hd__nand2_1

XMISS ref hit clearb vss vss vdd vdd miss sky130_fd_sc_hd__dfrtp_1

* Comparator bias
* About 3 uA from (vdd - Vgs) across 70 um of xhigh poly
XRB   vdd nbias vss sky130_fd_pr__res_xhigh_po_0p35 l=70
XNB   nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNPB  pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB   pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* High comparator, nfet pair for inputs near 1.15 V
* ----------------------------------------------------------------------------

* The pair runs near weak inversion, so the vc device at 0.625 of the vtop
* device width puts the trip about 25 mV above vtop, and a Vc precharged to
* vtop never reads high.
XNTH  tailh nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNH1  oh    vc    tailh vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNH2  dh    vtop  tailh vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPH1  oh    dh    vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPH2  dh    dh    vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Second stage
* A copy of the load pfet against half the tail current, so it balances at
* the same input as the pair and the inverter threshold adds no offset.
XPHS  highx oh    vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNHS  highx nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHIB  highx vss vss vdd vdd highb sky130_fd_sc_hd__inv_1
XHIR  highb vss vss vdd vdd highr sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Low comparator, pfet pair for inputs near 0.55 V
* ----------------------------------------------------------------------------

* The vc device at 0.75 of the vbot device width puts the trip 5 to 20 mV
* below vbot. A ratio of 0.5 passed 25 mV at the hot corner.
XPTL  taill pbias vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPL1  ol    vc    taill vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPL2  dl    vbot  taill vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNL1  ol    dl    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL2  dl    dl    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Second stage, a copy of the load nfet against half the tail current
XNLS  lowx  ol    vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPLS  lowx  pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOWR lowx  vss vss vdd vdd lowr sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Retiming on ref
* ----------------------------------------------------------------------------

XFHI  ref highr vss vss vdd vdd vc_high sky130_fd_sc_hd__dfxtp_1
XFLO  ref lowr  vss vss vdd vdd vc_low  sky130_fd_sc_hd__dfxtp_1

* Wire loads
Cwvc   vc     vss 2f
Cwref  ref    vss 2f
Cwup   up     vss 1f
Cwdn   dn     vss 1f
Cwvbn  vbn    vss 1f
Cwvbc  vbc    vss 0.5f
Cwset  setb   vss 0.5f
Cwnb   nbias  vss 1f
Cwpb   pbias  vss 1f

.ends dll_lock_monitor
