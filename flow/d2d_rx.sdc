# d2d_rx: local clock and the datapath clocks
# The flow reads a copy of this file from its own folders, so the helpers are found by the
# project's root that flow/run.py exports.
source $::env(PIRWAVE_ROOT)/flow/common.tcl

# ORFS gives synthesis the first clock period it finds written out in this file, so clk_local,
# whose period is the same at every line rate, comes first.
create_clock -name clk_local -period 10.0 [get_ports clk_local]

# The datapath clocks follow the line rate. clk_dw is clk_dp divided by two beside the capture
# latches, rising edges aligned, so the two are related and every path between them is timed.
create_clock -name clk_dp -period [datapath_period] [get_ports clk_dp]
create_clock -name clk_dw -period [word_period] -waveform [list 0 [datapath_period]] [get_ports clk_dw]
clock_setup

drive_and_load

# clk_local runs apart from the forwarded clock. What crosses is a level or a request or
# acknowledge toggle through a two-flop synchroniser, or data held still behind a toggle. The far
# side acts on a toggle two of its own periods after its first synchroniser flop takes it, so held
# data that arrives within one and a half periods has settled by then. Each direction keeps that
# bound, which follows the receiving clock's period.
foreach {launch capture} {
  clk_local clk_dw
  clk_local clk_dp
  clk_dw clk_local
} {
  set_max_delay -ignore_clock_latency [period_share 1.5 $capture] -from [get_clocks $launch] -to [get_clocks $capture]
  set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
}

# The capture latches are clocked from clk_dp ahead of our tree and all eight bits change just
# after its falling edge: within 0.6 ns at the slow corner, never before 0.1 ns. These are
# delays of the latches, the same at every line rate.
set_input_delay -clock clk_dp -clock_fall -max 0.6 [get_ports rx_bits*]
set_input_delay -clock clk_dp -clock_fall -min 0.1 [get_ports rx_bits*]

# Output words go to registers on the same word clock, which take 0.3 of the word cycle at
# every rate, and the register host is on the local clock.
neighbour_delay output clk_dw [period_share 0.3 clk_dw] 0.0 [get_ports {rx_data* rx_valid}]
neighbour_delay input clk_local 3.0 0.2 [get_ports {reg_addr* reg_wdata* reg_we reg_re}]
neighbour_delay output clk_local 3.0 0.0 [get_ports {reg_rdata* link_up busy}]

# Codes to the phase selects and trims: a new code has half a word cycle to settle, and the
# sweep drops the first word after every change.
set_output_delay -clock clk_dw -max [period_share 0.5 clk_dw] [get_ports {phase* trim*}]
set_output_delay -clock clk_dw -min 0.0 [get_ports {phase* trim*}]

# Sideband to the transmitter and start to the DLL are sampled asynchronously at the far end:
# a bound only. The calibration replica's selects and code are levels that the controller holds
# for its settling wait before it reads the replica, so they get the same bound.
set_output_delay -clock clk_local -max 5.0 [get_ports {sideband* dll_start}]
set_output_delay -clock clk_local -min 0.0 [get_ports {sideband* dll_start}]
set_output_delay -clock clk_local -max 5.0 [get_ports {cal_reference* cal_scan* cal_code*}]
set_output_delay -clock clk_local -min 0.0 [get_ports {cal_reference* cal_scan* cal_code*}]

# the DLL's lock and the reset, through synchronisers
asynchronous_input clk_local [get_ports {dll_lock rst_n}]

# the replica's decision and divided clock, through synchronisers
asynchronous_input clk_local [get_ports {cal_decision cal_toggle}]
