# ============================================================================
# dll_ctrl.sdc  -  clock, control and flag timing of dll_ctrl
# ============================================================================

# ----------------------------------------------------------------------------
# Window of the analog core
# ----------------------------------------------------------------------------

set period          10.0
set derate          0.05

# Times in ns after a rising clk_logic edge at the clk port of dll_ctrl,
# valid at every corner
set capture_early   4.4
set capture_late    5.6
set flag_change_max 2.5
set flag_hold_min   0.3
set margin          0.2

# Host side of the register port and standby
set host_budget     3.0

# Load of every output in pF
set output_load     0.02

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

create_clock -name clk_logic -period $period [get_ports clk]

# The core captures each control on one clk_buf edge inside the window. A
# virtual clock that rises at the window's early end stands for that edge.
create_clock -name core_capture -period $period \
    -waveform [list $capture_early [expr {$capture_early + $period / 2}]]

set_timing_derate -early [expr {1 - $derate}]
set_timing_derate -late  [expr {1 + $derate}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set controls [get_ports {band[*] precharge line_en pfd_clear ramp_start hold monitor_clear detector_enable}]
set flags    [get_ports {near early miss vc_high vc_low}]
set host_in  [get_ports {standby reg_sel reg_write reg_addr[*] reg_wdata[*]}]
set host_out [get_ports {reg_rdata[*] locked cal_fail}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load $output_load [all_outputs]

# Setup of a control: it must settle by capture_early - margin = 4.2 ns,
# checked against the capture edge at capture_early.
set_output_delay -clock core_capture -max $margin $controls

# Hold of a control: the next change, launched one period later, must come
# after capture_late + margin = 5.8 ns. The hold check measures it from the
# capture edge at capture_early, so the delay is -(1.2 + 0.2) = -1.4 ns.
set_output_delay -clock core_capture -min [expr {-($capture_late - $capture_early + $margin)}] $controls

# Flags: settled by flag_change_max + margin = 2.7 ns, held to
# flag_hold_min - margin = 0.1 ns
set_input_delay -clock clk_logic -max [expr {$flag_change_max + $margin}] $flags
set_input_delay -clock clk_logic -min [expr {$flag_hold_min - $margin}] $flags

set_input_delay  -clock clk_logic -max $host_budget $host_in
set_input_delay  -clock clk_logic -min 0.0          $host_in
set_output_delay -clock clk_logic -max $host_budget $host_out
set_output_delay -clock clk_logic -min 0.0          $host_out

# rst_n is asynchronous and its release is synchronised in dll_ctrl, so it
# is not timed.
set_false_path -from [get_ports rst_n]
