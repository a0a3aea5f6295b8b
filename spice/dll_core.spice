* ============================================================================
* dll_core.spice  -  DLL top level, control capture and filter
* ============================================================================

.subckt dll_core clk_in band0 band1 precharge line_en pfd_clear ramp_start hold monitor_clear
+ detector_enable clk_0 clk_90 clk_180 clk_270 clk_logic near early miss vc_high vc_low
+ vdd_line vdd_clk vdd_bias vdd_pump vdd_pfd vdd_det vss

* Supply groups
* One pin a block group, tied together on the chip. Benches feed each from
* its own source so that the power of every group can be read alone.
*   vdd_line  delay line, tap buffers and their loads
*   vdd_clk   input buffer, capture flops, divider
*   vdd_bias  bias
*   vdd_pump  charge pump
*   vdd_pfd   phase detector and its clear gate
*   vdd_det   fast-lock detector and lock monitor

* ----------------------------------------------------------------------------
* Clock input and control capture
* ----------------------------------------------------------------------------

Xinput clk_in line_en_rt clk_buf en_latched vdd_clk vss dll_input_buffer

* Capture clock
* The logic's outputs settle anywhere from about 0.5 to 1.2 ns after
* clk_logic, so every control is taken on the one clk_buf edge a logic cycle
* at which clk_logic falls, half a logic cycle after it rose. A clock gate
* passes that edge alone. Flops with an enable would each clock at the
* input rate, and eight of them drew about three times the power of the
* gate and eight plain flops.
Xcapture_gate clk_buf capture vss vss vdd_clk vdd_clk clk_capture sky130_fd_sc_hd__dlclkp_1

* Capture flops
* line_en_rt goes straight to the latch in front of S0. The latch is closed
* while the flop's output changes and passes it at the next clock fall.
Xcap_band0     clk_capture band0         vss vss vdd_clk vdd_clk band0_rt         sky130_fd_sc_hd__dfxtp_1
Xcap_band1     clk_capture band1         vss vss vdd_clk vdd_clk band1_rt         sky130_fd_sc_hd__dfxtp_1
Xcap_precharge clk_capture precharge     vss vss vdd_clk vdd_clk precharge_rt     sky130_fd_sc_hd__dfxtp_1
Xcap_line      clk_capture line_en       vss vss vdd_clk vdd_clk line_en_rt       sky130_fd_sc_hd__dfxtp_1
Xcap_clear     clk_capture pfd_clear     vss vss vdd_clk vdd_clk pfd_clear_rt     sky130_fd_sc_hd__dfxtp_1
Xcap_ramp      clk_capture ramp_start    vss vss vdd_clk vdd_clk ramp_start_rt    sky130_fd_sc_hd__dfxtp_1
Xcap_hold      clk_capture hold          vss vss vdd_clk vdd_clk hold_rt          sky130_fd_sc_hd__dfxtp_1
Xcap_monitor   clk_capture monitor_clear vss vss vdd_clk vdd_clk monitor_clear_rt sky130_fd_sc_hd__dfxtp_1
Xcap_detector  clk_capture detector_enable vss vss vdd_clk vdd_clk detector_enable_rt sky130_fd_sc_hd__dfxtp_1

* ----------------------------------------------------------------------------
* Delay line and tap buffers
* ----------------------------------------------------------------------------

Xline clk_buf en_latched s0 s2 s4 s6 s8 vbn vbp vdd_line vss dll_delay_line

Xtap_ref s0 ref     vdd_line vss dll_tap_buffer
Xtap_90  s2 clk_90  vdd_line vss dll_tap_buffer
Xtap_180 s4 clk_180 vdd_line vss dll_tap_buffer
Xtap_270 s6 clk_270 vdd_line vss dll_tap_buffer
Xtap_0   s8 clk_0   vdd_line vss dll_tap_buffer

* Reference load
* ref stays inside, so it gets the 50 fF that each output clock drives.
XCref ref vss sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9

* Dummy gates
* Loads of the five taps: ref drives the 50 fF above, the PFD, the fast-lock
* detector, the lock monitor and the clock of the pfd_clear release flop;
* clk_0 drives the PFD and the detector besides the user's 50 fF; clk_90,
* clk_180 and clk_270 drive the user's 50 fF and the one gate below each.
Xdummy_90  clk_90  vss vss vdd_line vdd_line dummy_90  sky130_fd_sc_hd__inv_1
Xdummy_180 clk_180 vss vss vdd_line vdd_line dummy_180 sky130_fd_sc_hd__inv_1
Xdummy_270 clk_270 vss vss vdd_line vdd_line dummy_270 sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Bias, phase detector, pump and filter
* ----------------------------------------------------------------------------

Xbias vc band0_rt band1_rt vbn vbp vtop vbot ipump itvc vdd_bias vss dll_bias

* PFD clear
* The captured pfd_clear is let go on a falling edge of ref, half a period
* from the ref and fb pair. ref's latency from the input is near half a
* period at 800 MHz, so a release on a falling input edge could split a ref
* and fb pair and leave the PFD a pulse of nearly a period.
* The set stays asynchronous on the logic's own pfd_clear, so the PFD is
* cleared at once, also while the clock stands. The set ends about four
* input cycles before the captured D falls, so the flop never leaves its set
* with D low.
Xclear_inv pfd_clear vss vss vdd_pfd vdd_pfd pfd_clear_b sky130_fd_sc_hd__inv_1
Xrelease ref pfd_clear_rt vdd_pfd pfd_clear_b vss vss vdd_pfd vdd_pfd pfd_release pfd_release_b
+ sky130_fd_sc_hd__dfbbn_1

* The detector holds the PFD cleared (busy) from the start of the ramp until
* its hand-over, which falls just after a ref edge.
Xclear_or pfd_release busy vss vss vdd_pfd vdd_pfd pfd_clr sky130_fd_sc_hd__or2_1

Xpfd ref clk_0 pfd_clr ramp up upb dn dnb vdd_pfd vss dll_pfd

Xpump up upb dn dnb vc vtop ipump precharge_rt hold_rt ramp vdd_pump vss dll_charge_pump

* Filter capacitor
* 34 x 34 um gives 2.07 pF at the low-capacitance corner (2.33 pF typical).
XCfilter vc vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34

* ----------------------------------------------------------------------------
* Fast lock, lock monitor and divider
* ----------------------------------------------------------------------------

* The logic raises the detector enable only while ramp_start is low and
* drops it only after the hand-over, so both captured copies change apart.
Xfast ref clk_0 itvc ramp_start_rt detector_enable_rt ramp busy near early vdd_det vss dll_fast_lock

Xmonitor ref up dn vc vtop vbot vbn monitor_clear_rt miss vc_high vc_low vdd_det vss dll_lock_monitor

Xdivider clk_buf clk_logic capture vdd_clk vss dll_divider

* Wire loads
Cw_ref                ref                vss 4f
Cw_clk0               clk_0              vss 4f
Cw_vc                 vc                 vss 2f
Cw_vbn                vbn                vss 10f
Cw_vbp                vbp                vss 10f
Cw_clk_capture        clk_capture        vss 4f
Cw_band0_rt           band0_rt           vss 2f
Cw_band1_rt           band1_rt           vss 2f
Cw_precharge_rt       precharge_rt       vss 2f
Cw_line_en_rt         line_en_rt         vss 1f
Cw_pfd_clear_rt       pfd_clear_rt       vss 1f
Cw_ramp_start_rt      ramp_start_rt      vss 2f
Cw_hold_rt            hold_rt            vss 2f
Cw_monitor_clear_rt   monitor_clear_rt   vss 2f
Cw_detector_enable_rt detector_enable_rt vss 2f

.ends dll_core
