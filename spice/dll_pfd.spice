* ============================================================================
* dll_pfd.spice  -  tristate phase-frequency detector with init preset
* ============================================================================

* ----------------------------------------------------------------------------
* Edge cell
* ----------------------------------------------------------------------------

* Precharged edge catcher. x is armed while clk is low and rst is low, and
* a rising clk then pulls hitb low. rst clears x, which raises hitb and
* holds it high until the next low phase of clk rearms x.
* Every node here switches once a cycle, so the devices are 1 um, except
* the precharge pair, which must rearm x within 100 ps of a release.
.subckt dll_pfd_edge clk rst hitb vdd vss
XPA  xm   clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XPB  x    rst  xm   vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNA  x    rst  vss  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

XPC  hitb x    vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XNC  hitb clk  hm   vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XND  hm   x    vss  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

Cwx  x    vss 0.5f
.ends dll_pfd_edge

* ----------------------------------------------------------------------------
* Complementary output driver
* ----------------------------------------------------------------------------

* The true output goes through two inverters and the complement through a
* pass gate and one inverter, so both see two stages. The weak cross-coupled
* pair pulls the two crossings together.
.subckt dll_pfd_out in out outb vdd vss
XP1  mid  in   vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XN1  mid  in   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2  out  mid  vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XN2  out  mid  vss  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

XTN  pass vdd  in   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTP  pass vss  in   vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XP3  outb pass vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XN3  outb pass vss  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* Crossing aligner, a quarter of the driver
XP4  outb out  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN4  outb out  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP5  out  outb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN5  out  outb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends dll_pfd_out

* ----------------------------------------------------------------------------
* Phase-frequency detector
* ----------------------------------------------------------------------------

.subckt dll_pfd ref fb clear ramp up upb dn dnb vdd vss

* Control inverters
* Sized so that rst falls and x rearms within 100 ps of a clear or ramp
* release, because the first fb edge can follow that closely.
XCP  clearb clear vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XCN  clearb clear vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XRP  rampb  ramp  vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XRN  rampb  ramp  vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* Edge cells
XEU  ref rst hitu vdd vss dll_pfd_edge
XED  fb  rst hitd vdd vss dll_pfd_edge

* State, up = nand(hitu, 1) and dn = nand(hitd, rampb)
* The up gate keeps a tied input so that both sides load and drive alike.
* The state and both gates are 1 um, as they drive only the next gate.
XSU1 upi  hitu  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSU2 upi  vdd   vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSU3 upi  hitu  um   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSU4 um   vdd   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XSD1 dni  hitd  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD2 dni  rampb vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD3 dni  hitd  dm   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD4 dm   rampb vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reset, rst = (up and dn) or clear or ramp
XBP1 both upi   vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP2 both dni   vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN1 both upi   bm   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2 bm   dni   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rst drives four gates, so its own gate keeps 2 um devices, which hold
* the reset overlap under 290 ps at tt.
XRS1 rst  both   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS2 rst  clearb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS3 rst  rampb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS4 rst  rampb  rm1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS5 rm1  clearb rm2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS6 rm2  both   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Output drivers
XOU  upi up upb vdd vss dll_pfd_out
XOD  dni dn dnb vdd vss dll_pfd_out

* Wire loads
Cwrst rst vss 1f
Cwupi upi vss 0.5f
Cwdni dni vss 0.5f
Cwup  up  vss 2f
Cwupb upb vss 2f
Cwdn  dn  vss 2f
Cwdnb dnb vss 2f

.ends dll_pfd
