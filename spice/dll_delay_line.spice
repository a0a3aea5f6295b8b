* ============================================================================
* dll_delay_line.spice  -  gated eight-stage starved delay line
* ============================================================================

.subckt dll_delay_line in en s0 tap90 tap180 tap270 tap0 vbn vbp vdd vss

* ----------------------------------------------------------------------------
* S0, starved NAND gate
* ----------------------------------------------------------------------------

* Starving devices
* The pfet is 1.4 times a stage's, drawn as two fingers. The sharp clock
* edge turns the switch fully on at once, so the top node's charge loads s0,
* and with a stage's width the s0 rise was 20 % slower than a stage's and
* the duty cycle shrank along the line.
XMPS0 top0 vbp vdd  vdd sky130_fd_pr__pfet_01v8 w=16.8  l=0.6  nf=2 ad=4.872  as=2.436  pd=34.76 ps=17.38
XMNS0 bot0 vbn vss  vss sky130_fd_pr__nfet_01v8 w=4.5   l=0.6  ad=1.305  as=1.305  pd=9.58  ps=9.58

* Clock switches, same as a stage
XMPA0 s0   in  top0 vdd sky130_fd_pr__pfet_01v8 w=2.25  l=0.15 ad=0.6525 as=0.6525 pd=5.08  ps=5.08
XMNA0 s0   in  mid0 vss sky130_fd_pr__nfet_01v8 w=1.125 l=0.2  ad=0.326  as=0.326  pd=2.83  ps=2.83

* Enable switches
* The enable pfet is minimum width to add little drain capacitance to s0.
* The enable nfet sits next to the starving device and is twice the clock
* switch, so the series stack still looks like one stage switch.
XMPE0 s0   en  top0 vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.122  as=0.122  pd=1.42  ps=1.42
XMNE0 mid0 en  bot0 vss sky130_fd_pr__nfet_01v8 w=2.25  l=0.15 ad=0.6525 as=0.6525 pd=5.08  ps=5.08

* ----------------------------------------------------------------------------
* S1 to S8, dummies S9 and S10
* ----------------------------------------------------------------------------

* S2, S4, S6 and S8 drive the tap nodes directly.
XS1  s0      s1      vbn vbp vdd vss dll_delay_stage
XS2  s1      tap90   vbn vbp vdd vss dll_delay_stage
XS3  tap90   s3      vbn vbp vdd vss dll_delay_stage
XS4  s3      tap180  vbn vbp vdd vss dll_delay_stage
XS5  tap180  s5      vbn vbp vdd vss dll_delay_stage
XS6  s5      tap270  vbn vbp vdd vss dll_delay_stage
XS7  tap270  s7      vbn vbp vdd vss dll_delay_stage
XS8  s7      tap0    vbn vbp vdd vss dll_delay_stage
XS9  tap0    s9      vbn vbp vdd vss dll_delay_stage

* S10 loads s9 like a stage node, so the Miller charge of S9 reaches tap0 at
* the same time as in the other stages.
XS10 s9      s10     vbn vbp vdd vss dll_delay_stage

* ----------------------------------------------------------------------------
* Bias decoupling
* ----------------------------------------------------------------------------

* Drawn over the starving devices, with the plates tied to the buses and
* rails in every column. Part of the bias's decoupling, see dll_bias.
XCDP vbp vdd sky130_fd_pr__cap_mim_m3_1 w=18.8 l=6.6
XCDN vbn vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=2.0

* ----------------------------------------------------------------------------
* Dummy tap loads
* ----------------------------------------------------------------------------

* Copies of the first two inverters of dll_tap_buffer on s1, s3, s5, s7 and
* s9, so that every stage node sees the same gate and Miller load. Keep these
* sizes and device types equal to the tap buffer's, but for the first pfet
* on s1. S0's clock switch pulls s0 down faster than a stage's slow input
* lets its output fall, so with 2.1 um there S1 and S2 ran long: ref to
* clk_90 4.9 ps over T/4 at tt_1v80_27c and drawn_tap_spacing 3.48 deg at
* ff_1v89_n40c. 1.75 um brings them to 0.4 ps and 2.10 deg; the 0.42 um of
* the earlier line made ref to clk_90 18 to 20 ps short.
XMPD1a d1a s1  vdd vdd sky130_fd_pr__pfet_01v8     w=1.75 l=0.15 ad=0.508 as=0.508 pd=4.08 ps=4.08
XMND1a d1a s1  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD1b d1b d1a vdd vdd sky130_fd_pr__pfet_01v8     w=3.3  l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XMND1b d1b d1a vss vss sky130_fd_pr__nfet_01v8     w=1.65 l=0.15 ad=0.479 as=0.479 pd=3.88 ps=3.88

XMPD3a d3a s3  vdd vdd sky130_fd_pr__pfet_01v8     w=2.1  l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMND3a d3a s3  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD3b d3b d3a vdd vdd sky130_fd_pr__pfet_01v8     w=3.3  l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XMND3b d3b d3a vss vss sky130_fd_pr__nfet_01v8     w=1.65 l=0.15 ad=0.479 as=0.479 pd=3.88 ps=3.88

XMPD5a d5a s5  vdd vdd sky130_fd_pr__pfet_01v8     w=2.1  l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMND5a d5a s5  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD5b d5b d5a vdd vdd sky130_fd_pr__pfet_01v8     w=3.3  l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XMND5b d5b d5a vss vss sky130_fd_pr__nfet_01v8     w=1.65 l=0.15 ad=0.479 as=0.479 pd=3.88 ps=3.88

XMPD7a d7a s7  vdd vdd sky130_fd_pr__pfet_01v8     w=2.1  l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMND7a d7a s7  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD7b d7b d7a vdd vdd sky130_fd_pr__pfet_01v8     w=3.3  l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XMND7b d7b d7a vss vss sky130_fd_pr__nfet_01v8     w=1.65 l=0.15 ad=0.479 as=0.479 pd=3.88 ps=3.88

XMPD9a d9a s9  vdd vdd sky130_fd_pr__pfet_01v8     w=2.1  l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMND9a d9a s9  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD9b d9b d9a vdd vdd sky130_fd_pr__pfet_01v8     w=3.3  l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XMND9b d9b d9a vss vss sky130_fd_pr__nfet_01v8     w=1.65 l=0.15 ad=0.479 as=0.479 pd=3.88 ps=3.88

.ends dll_delay_line
