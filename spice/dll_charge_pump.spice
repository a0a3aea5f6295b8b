* ============================================================================
* dll_charge_pump.spice  -  current-steering charge pump with dummy buffer
* ============================================================================

.subckt dll_charge_pump up upb dn dnb vc vtop ipump precharge hold ramp vdd vss

* ----------------------------------------------------------------------------
* Current references
* ----------------------------------------------------------------------------

* ipump diode, one unit
* LVT at W/L = 40 keeps Vsg near 0.75 V at 75 uA (ss, 125 C), so the bias
* sink keeps its headroom and the up source saturates at 0.3 V.
XMPD  ipump ipump vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58

* Copy into the n reference, half a unit
* Narrowed by 4 % because this copy runs at 1 V of Vsd against 0.6 V in the
* diode, which centres the up to down mismatch over the control window in
* bands 0 and 3.
XMPR  nbias ipump vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=38.4 l=2 ad=11.1 as=11.1 pd=77.38 ps=77.38

* n reference diode, half a unit
XMNR  nbias nbias vss   vss sky130_fd_pr__nfet_01v8     w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ----------------------------------------------------------------------------
* Pump sources, 4.3 units each
* ----------------------------------------------------------------------------

* Icp = 4.3 I_line sits between the smallest and largest Kdl I_line of the
* lock points at 400 and 800 MHz, so the loop gain stays in 0.05 to 0.12 a
* cycle there, except at ff and 800 MHz, where band 2 locks high in its
* range with a line gain of 0.6 ns/V and no single ratio reaches both ends.
XMPU1 su    ipump vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPU2 su    ipump vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPU3 su    ipump vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPU4 su    ipump vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPU5 su    ipump vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMND1 sd    nbias vss   vss sky130_fd_pr__nfet_01v8     w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMND2 sd    nbias vss   vss sky130_fd_pr__nfet_01v8     w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMND3 sd    nbias vss   vss sky130_fd_pr__nfet_01v8     w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMND4 sd    nbias vss   vss sky130_fd_pr__nfet_01v8     w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMND5 sd    nbias vss   vss sky130_fd_pr__nfet_01v8     w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------

* Up pair
* Minimum length keeps the gate small, because the switch gates toggle
* every cycle in lock. The width holds the drop at 430 uA (band 0, vc at
* 1.25 V, 1.71 V) to what the source can spare. At vc = 0.45 V the switch
* runs as a cascode with su a threshold above vc.
XSUV  vc    gupvc su    vdd sky130_fd_pr__pfet_01v8     w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XSUD  dummy gupdm su    vdd sky130_fd_pr__pfet_01v8     w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Down pair
XSDV  vc    gdnvc sd    vss sky130_fd_pr__nfet_01v8     w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSDD  dummy gdndm sd    vss sky130_fd_pr__nfet_01v8     w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Mode decode
* ----------------------------------------------------------------------------

* offb = nor(hold, precharge)
XMOP1 offm  hold      vdd   vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMOP2 offb  precharge offm  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMON1 offb  hold      vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMON2 offb  precharge vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* off
XMOIP off   offb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOIN off   offb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge and its complement
XMPIP preb  precharge vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPIN preb  precharge vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rampb
XMKP  rampb ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMKN  rampb ramp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------

* The vc and dummy gates of each pair are driven by one NAND2 and one NOR2
* from the complementary PFD outputs, so both edges cross together and the
* source node never sees both switches open.

* gupvc = nand(up, offb)
XGA1P gupvc up    vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGA2P gupvc offb  vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGA1N gupvc up    gam   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGA2N gam   offb  vss   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gupdm = nor(upb, off)
XGB1P gbm   off   vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGB2P gupdm upb   gbm   vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGB1N gupdm upb   vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGB2N gupdm off   vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gdnvc = nor(dnb, off)
XGC1P gcm   off   vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGC2P gdnvc dnb   gcm   vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGC1N gdnvc dnb   vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGC2N gdnvc off   vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gdndm = nand(dn, offb)
XGD1P gdndm dn    vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGD2P gdndm offb  vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGD1N gdndm dn    gdm   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGD2N gdm   offb  vss   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Dummy buffer amplifier
* ----------------------------------------------------------------------------

* Input select
* The off gate sits at least 0.45 V beyond its source, so the vtop gate
* leaks far below a picoampere into vc in hold.
XTVN  ainp  preb  vc    vss sky130_fd_pr__nfet_01v8     w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTVP  ainp  precharge vc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTTN  ainp  precharge vtop vss sky130_fd_pr__nfet_01v8   w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTTP  ainp  preb  vtop  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input pair
* LVT keeps the tail in saturation down to vc = 0.6 V, and the buffer
* still tracks below that with a triode tail.
XMA1  a1    dummy tail  vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA2  a2    ainp  tail  vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Tail, one unit
XMAT  tail  nbias vss   vss sky130_fd_pr__nfet_01v8     w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Mirror load
XMA3  a1    a1    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA4  a2    a1    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Output stage
XMA5  dummy a2    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Standing sink, half a unit
* Idle, the up and down currents into dummy cancel. While dn is on alone,
* the whole up current lands on dummy for that time, and the sinks must
* carry it off within the cycle, or dummy rises and su and sd share their
* charge with vc at the next switching. Half a unit covers phase errors up
* to 0.1 T, and the settle sink below adds 1.5 units for the larger errors
* that follow a hand-over.
XMA60 dummy nbias vss   vss sky130_fd_pr__nfet_01v8     w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Ramp sink, six units
* In ramp the PFD holds dn, so the whole up current lands on dummy and
* leaves here. About a unit above the up current lets dummy follow the
* falling vc, and at the hand-over the output stage drops back by that much.
* The sink has its own reference, switched with ramp, because switching part
* of the nbias load kicked nbias and left dn short for 30 ns.
XMRR  rr    ipump vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMRS  nramp rampb rr    vdd sky130_fd_pr__pfet_01v8     w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRD  nramp nramp vss   vss sky130_fd_pr__nfet_01v8     w=1  l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRO  nramp rampb vss   vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA61 dummy nramp vss   vss sky130_fd_pr__nfet_01v8     w=1  l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12

* Settle sink, 1.5 units
* The hand-over leaves phase errors up to 0.4 T, whose dn pulses need this
* sink until the loop has taken them below 0.1 T. It is on while precharge
* or ramp is high, and after both fall it fades out, half gone after about
* 25 ns and wholly after 50 ns at the tt lock current (20 and 40 cycles at
* 800 MHz). It has its own reference for the reason given above, and its
* feed passes an nfet gated by the timer node, so the sink fades as the
* timer falls. Cut at once by the timer's inverter, it lifted dummy by
* 150 mV and kicked vc by 6 mV.
XMSR  rs      ipump   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10   l=2    ad=2.9   as=2.9   pd=20.58 ps=20.58
XMSS  rs      timer   nsettle vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMSD  nsettle nsettle vss vss sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMSO  nsettle done    vss vss sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMA62 dummy   nsettle vss vss sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58 m=12

* Settle timer
* A MIM charged while precharge or ramp is high and then emptied by a
* sixty-fourth of a unit, so its time scales with the line current and so
* with the period. A counter of up pulses was tried first, but its kit flops
* left the block benches' operating point to gmin stepping, which the
* benches reject.
XTAR  precharge ramp vss vss vdd vdd armb sky130_fd_sc_hd__nor2_1
XTCH  timer   armb    vdd vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XTDS  timer   nbias   vss vss sky130_fd_pr__nfet_01v8     w=1    l=3    ad=0.29  as=0.29  pd=2.58  ps=2.58
XTCP  timer   vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* done clears nsettle once the fade is over. Long devices keep the crowbar
* current small while timer falls slowly through the threshold.
XTIP  done    timer   vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42
XTIN  done    timer   vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42

* Miller compensation
* Rz sits above 1/gm of the output stage so the zero moves to the left half
* plane, which keeps the buffer stable with 2.3 pF on it in precharge.
XRZ   a2    cz    vss   sky130_fd_pr__res_high_po_0p35 l=3
XCC   cz    dummy sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* Precharge path, dummy onto vc
XTPN  vc    precharge dummy vss sky130_fd_pr__nfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTPP  vc    preb      dummy vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cwvc    vc    vss 5f
Cwdum   dummy vss 3f
Cwsu    su    vss 2f
Cwsd    sd    vss 2f
Cwnramp nramp vss 1f
Cwipump ipump vss 2f
Cwnbias nbias vss 2f
Cwgupvc gupvc vss 1f
Cwgupdm gupdm vss 1f
Cwgdnvc gdnvc vss 1f
Cwgdndm gdndm vss 1f
Cwrampb rampb vss 1f
Cwnsettle nsettle vss 1f
Cwtimer   timer   vss 1f

.ends dll_charge_pump
