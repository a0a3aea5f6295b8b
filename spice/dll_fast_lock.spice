* ============================================================================
* dll_fast_lock.spice  -  time-to-voltage detector and hand-over latch
* ============================================================================

.subckt dll_fast_lock ref fb itvc start enable ramp busy near early vdd vss

* ----------------------------------------------------------------------------
* Detector current
* ----------------------------------------------------------------------------

* Diode and mirror fingers match the line's starving pfet (w=8 l=0.6), so
* itvc sits near vbp, the bias's cascoded sink stays saturated, and the ramp
* slopes track I_line.
XMDIO  itvc   mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 2:1 for the near ramp, so the capacitor outweighs the switch parasitics
XMNR1  mnear  mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNR2  mnear  mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Enable
* The switch closes the diode's gate to its drain, so it carries no current
* and leaves the diode's level, and the sink's, as they were. With enable low
* it opens and the gates go to vdd, which turns the diode and every mirror
* off, and the idle detector carries no current. A transmission gate keeps the
* link's resistance low at every level of the diode's gate (0.45 V in band 0
* at ss to 0.63 V in band 3 at ff). The mirrors settle within 7.3 ns of the
* enable, at band 3's current.
XENB   enable vss vss vdd vdd enableb sky130_fd_sc_hd__inv_1
XSWN   mirror enable  itvc   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XSWP   itvc   enableb mirror vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XOFF   mirror enable  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* Cascodes
* Gate at ground, so the large mirror drains sit near 1 V and never load
* the ramp capacitors.
XCNR  snear  vss mnear  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Steering switches
* The mirror current goes either to the capacitor or to ground, so the
* mirror stays in saturation and its drain starts each gap near 0 V. Pass
* nfets, because the ramp runs from 0 V to the trip point. Both paths open
* while start is low, which turns the mirrors off.
XSNR  snear  chg   tnear  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDNR  snear  dumpg vss    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reset switches
* Sized to empty the capacitor in the 200 ps left at a gap of 0.7 T
XRNR1 tnear  dis1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRNR2 tnear  dis2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Near ramp capacitor
* About 42 fF in all reaches the inverter threshold after 0.35 T at 50 uA.
XCAPN tnear  vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8

* Idle clamp
* The reset switches stop with samp, so a minimum nfet holds the ramp empty
* while enable is low and keeps the comparator out of its crossover.
XIDN  tnear  enableb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Early ramp
* ----------------------------------------------------------------------------

* Current copy
* One line current is copied into a small diode, whose fingers carry the
* same current as the line's device with an eighth of its drain area. The
* nfet mirror leaves saturation at the top bands' currents, so the ramp gets
* less of its nominal current in band 0 than in band 3, which stands in for
* the part of the line delay that does not scale with current. The fingers
* are 0.3 um long because at 0.15 um their current rose with the ramp
* voltage much more at ff than at ss, which spread band 3 over the whole
* window (Attempts at the early threshold, section 2).
* The copy is off while idle, and busy pulls gearly up, so the fingers carry
* nothing outside the band test and the ramp.
XMCE  mcopy  mirror vdd   vdd sky130_fd_pr__pfet_01v8 w=8    l=0.6  ad=2.32  as=2.32  pd=16.58 ps=16.58
XENE  ncopy  idle   mcopy vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XNDE  ncopy  ncopy  vss   vss sky130_fd_pr__nfet_01v8 w=2    l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58
XNFE  gearly ncopy  vss   vss sky130_fd_pr__nfet_01v8 w=2    l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58
XPDE  gearly gearly vdd   vdd sky130_fd_pr__pfet_01v8 w=1    l=0.3  ad=0.29  as=0.29  pd=2.58  ps=2.58
XPUE  gearly busy   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* Ramp current, 15 I_line nominal
XMER  tearly gearly vdd   vdd sky130_fd_pr__pfet_01v8 w=1    l=0.3  ad=0.29  as=0.29  pd=2.58  ps=2.58  m=15

* Clamp
* Holds tearly near 0 V while fb is low and lets go on the fb edge through
* one gate. seenx keeps it open after fb falls until samp, which covers gaps
* over half a period, and closes it from samp on so that the node is empty
* again before the next fb edge at the shortest periods. Its size and its
* gate set the fixed part of the threshold.
XCLX  samp   seen   vss vss vdd vdd seenx  sky130_fd_sc_hd__and2b_1
XCLG  fb     seenx  vss vss vdd vdd clampe sky130_fd_sc_hd__nor2_2
XCLE  tearly clampe vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Ramp capacitor
* Sets the threshold near 0.05 T at the top of every band, with the fingers
* and the clamp as the rest of the node (Attempts at the early threshold,
* section 1). A larger share of MIM capacitance moved the threshold with the
* MIM corner (high at ss, low at ff), against the line delay, whose node
* capacitance is the devices'.
XCAPE tearly vss sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7

* Idle clamp
* Once samp stands still the clamp above stays open, so this minimum nfet
* holds the node at vss while enable is low. Its 0.3 fF raises the early
* threshold by about 0.6 ps.
XIDE  tearly enableb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Sampler
* The early flop samples the running ramp at the decision ref edge, and its
* input inverter (about 0.78 V) is the comparator. The clock gate passes
* only that edge, because sel is latched while ref is low.
XUND  decided vss vss vdd vdd undecided sky130_fd_sc_hd__inv_1
XSEL  armed undecided vss vss vdd vdd sel sky130_fd_sc_hd__and2_1
XEGT  ref sel vss vss vdd vdd eclk sky130_fd_sc_hd__dlclkp_1
XERLY eclk tearly start vss vss vdd vdd early sky130_fd_sc_hd__dfrtp_1

* ----------------------------------------------------------------------------
* Gap gating
* ----------------------------------------------------------------------------

* fb itself starts the near ramp and seen holds it after fb falls, which
* keeps the flop's clock-to-output delay out of the measured gap. ref stops
* it through two inverters and one gate, which roughly matches the start
* path. The ramp is not gated by start, only the dump path is, through busy.
XACT  fb  seen     vss vss vdd vdd nactive sky130_fd_sc_hd__nor2_2
XCHG  refd nactive idle vss vss vdd vdd chg sky130_fd_sc_hd__nor3_4
XDMP  chg idle     vss vss vdd vdd dumpg   sky130_fd_sc_hd__nor2_2

* Reset gating
* The capacitors are held from the ref edge to the decision sample. They are
* emptied while fb is idle, and also from the sample to the fall of ref,
* which covers gaps over half a period.
XREFB ref  refs vss vdd vdd refb  sky130_fd_sc_hd__inv_2

* Reference gate
* enable low cuts the inverter's pull-down and holds refb high, so samp and
* refd stay low, and the sample chain, the clear pulse and every flop but
* seen stand still. seen stays set, so the fb gates stand still too. The
* footer is almost five times the inverter's nfets, and still makes samp and
* refd 3 to 7 ps later. enable rises only while start is low, when the edge
* it may make on samp finds every flop held in reset.
XRFT  refs enable vss vss sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58
XRPU  refb enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XREFD refb vss vss vdd vdd refd  sky130_fd_sc_hd__inv_4
XHLD  refb samp vss vss vdd vdd hold  sky130_fd_sc_hd__nor2_1
XDS1  fb seen hold vss vss vdd vdd dis1 sky130_fd_sc_hd__nor3_2
XDS2  samp ref  vss vss vdd vdd dis2  sky130_fd_sc_hd__and2_1

* Near comparator
* Inverter skewed to trip near 0.64 V, low enough that the pass switch and
* the mirror stay out of triode over the whole ramp. The trip point follows
* the nfet threshold, so the window moves with process.
XPCN  tnearb tnear  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
XNCN  tnearb tnear  vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58

* Kit inverters add the gain that the skewed first stage lacks near its trip
* point.
XFAR  tnearb vss vss vdd vdd far    sky130_fd_sc_hd__inv_1
XSHRT far    vss vss vdd vdd short  sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Sample clock and fb flag
* ----------------------------------------------------------------------------

XSMV  refb   vss vss vdd vdd sampv  sky130_fd_sc_hd__inv_1
XSM1  sampv  vss vss vdd vdd sampd  sky130_fd_sc_hd__buf_1
XSM2  sampd  vss vss vdd vdd samp   sky130_fd_sc_hd__buf_2

* Clear pulse after the decision sample
* About 200 ps wide, because a shorter pulse does not reset the flag while
* fb is still high. It ends about 0.5 ns after ref, so an fb edge earlier
* than that (a line shorter than 0.5 ns) is lost and the sample reads
* invalid.
XCD1  samp   vss vss vdd vdd sd1    sky130_fd_sc_hd__inv_1
XCD2  sd1    vss vss vdd vdd sd2    sky130_fd_sc_hd__inv_1
XCD3  sd2    vss vss vdd vdd sd3    sky130_fd_sc_hd__inv_1
XCD4  sd3    vss vss vdd vdd sd4    sky130_fd_sc_hd__inv_1
XCD5  sd4    vss vss vdd vdd sd5    sky130_fd_sc_hd__inv_1
XCD6  sd5    vss vss vdd vdd sd6    sky130_fd_sc_hd__inv_1
XCD7  sd6    vss vss vdd vdd sd7    sky130_fd_sc_hd__inv_1
XCD8  sd7    vss vss vdd vdd sd8    sky130_fd_sc_hd__inv_1
XCD9  sd8    vss vss vdd vdd sd9    sky130_fd_sc_hd__inv_1
XSTB  start  vss vss vdd vdd startb sky130_fd_sc_hd__inv_1
XCLR  samp sd9 startb vss vss vdd vdd seenrb sky130_fd_sc_hd__a21oi_1

XSEEN fb vdd seenrb vss vss vdd vdd seen sky130_fd_sc_hd__dfrtp_1

* A sample counts if fb rose since the last clear or is still high, the
* latter covering gaps shorter than the flag's clock-to-output delay.
XVLD  fb seen vss vss vdd vdd valid sky130_fd_sc_hd__or2_1

* ----------------------------------------------------------------------------
* Hand-over state
* ----------------------------------------------------------------------------

* The first ref edge after start only arms the block. Samples count from the
* second edge on, so a band test whose first fb edge misses that edge reads
* late instead of wrapping into the next cycle.
XARM  samp vdd   start vss vss vdd vdd armed   sky130_fd_sc_hd__dfrtp_1
XDEC  samp armed start vss vss vdd vdd decided sky130_fd_sc_hd__dfrtp_1

* Two nand stages from comparator to flop, because the comparator resolves
* late when the ramp ends just above its trip point
XNRB  near  vss vss vdd vdd nearb  sky130_fd_sc_hd__inv_1
XNOW  armed valid short vss vss vdd vdd nearnowb sky130_fd_sc_hd__nand3_1
XNEXT nearb nearnowb    vss vss vdd vdd neard    sky130_fd_sc_hd__nand2_1

XNEAR samp neard  start vss vss vdd vdd near  sky130_fd_sc_hd__dfrtp_1

* Ramp and busy
* Both rise with start and fall together at the hand-over, which the near
* flop times just after a ref edge. The PFD is then released with the fb edge
* of the current cycle still ahead of it, so a ramp that overshoots one
* period is met by up pulses of the right sign.
* enable also holds both low, whatever the frozen flops say.
XSTE  start enable vss vss vdd vdd startbe sky130_fd_sc_hd__nand2_1
XBUSY near startbe vss vss vdd vdd busy sky130_fd_sc_hd__nor2_1
XRAMP near startbe vss vss vdd vdd ramp sky130_fd_sc_hd__nor2_1

* Mirrors off after the hand-over
* The near charge and dump paths both open once near is set, as before
* start, and the early copy turns off, so neither ramp draws current while
* the PFD tracks.
XIDLE busy   vss vss vdd vdd idle   sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cwref   ref    vss 2f
Cwfb    fb     vss 2f
Cwitvc  itvc   vss 1f
Cwmir   mirror vss 1f
Cwen    enable vss 2f
Cwsamp  samp   vss 3f
Cwtn    tnear  vss 0.5f
Cwte    tearly vss 0.5f
Cwge    gearly vss 0.5f
Cwchg   chg    vss 1f
Cwstart start  vss 2f

.ends dll_fast_lock
