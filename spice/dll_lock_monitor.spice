* ============================================================================
* dll_lock_monitor.spice  -  phase miss flag and Vc window comparators
* ============================================================================

* ----------------------------------------------------------------------------
* One-sided pulse width check
* ----------------------------------------------------------------------------

* x is a nand of a and not b with a weak pull-down, so it falls through the
* inverter threshold only when a leads b for longer than the window. The
* window is a fixed time (about 25 ps at tt) set by the pull-down current
* into x, not a fraction of the period. The local complement of b adds its
* own delay to every pulse, so that delay is part of the window.
.subckt dll_lock_monitor_width a b wide vdd vss

* Local complement, minimum size for speed
XBP  bb   b    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBN  bb   b    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Slow recovery
* Long pull-ups keep x low for 100 ps or more after a crossing, so a pulse
* just past the window still reaches the latch through the kit gates.
XXPA x    a    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XXPB x    bb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42

* Pull-down, its width sets the window (wider is shorter)
XXNA x    a    xm   vss sky130_fd_pr__nfet_01v8 w=0.54 l=0.15 ad=0.157 as=0.157 pd=1.66 ps=1.66
XXNB xm   bb   vss  vss sky130_fd_pr__nfet_01v8 w=0.54 l=0.15 ad=0.157 as=0.157 pd=1.66 ps=1.66

* Threshold, minimum inverter
XWP  wide x    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWN  wide x    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

Cwx  x    vss 0.5f
.ends dll_lock_monitor_width

* ----------------------------------------------------------------------------
* Lock monitor
* ----------------------------------------------------------------------------

.subckt dll_lock_monitor ref up dn vc vtop vbot clear miss vc_high vc_low vdd vss

* Width checks, up leading and dn leading
XWUP  up dn wideup vdd vss dll_lock_monitor_width
XWDN  dn up widedn vdd vss dll_lock_monitor_width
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
Cwset  setb   vss 0.5f
Cwnb   nbias  vss 1f
Cwpb   pbias  vss 1f

.ends dll_lock_monitor
