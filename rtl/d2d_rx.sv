// Receive side of the training logic: the controller on clk_local and the datapath on clk_dp
// and clk_dw, joined only by levels, toggles and held data.
module d2d_rx
  import d2d_pkg::*;
(
    input  logic         rst_n,
    input  logic         clk_local,
    input  logic         clk_dp,
    input  logic         clk_dw,
    input  logic [127:0] rx_bits,
    input  logic         dll_lock,
    output logic         dll_start,
    output logic [3:0]   cal_reference,
    output logic [3:0]   cal_scan,
    output logic [4:0]   cal_code,
    input  logic         cal_decision,
    input  logic         cal_toggle,
    output logic [31:0]  phase,
    output logic [79:0]  trim,
    output logic [1:0]   sideband,
    output logic [255:0] rx_data,
    output logic         rx_valid,
    input  logic [7:0]   reg_addr,
    input  logic [31:0]  reg_wdata,
    input  logic         reg_we,
    input  logic         reg_re,
    output logic [31:0]  reg_rdata,
    output logic         link_up,
    output logic         busy
);

  logic         run, allow_data, request, acknowledge;
  logic [2:0]   op;
  logic [5:0]   steps;
  logic [15:0]  lane_mask;
  logic [31:0]  keep_phase;
  logic [79:0]  keep_trim;
  logic [63:0]  keep_slip;
  logic [31:0]  keep_delay;
  logic [15:0]  no_window, check_pass, align_ok, verify_bad;
  logic [111:0] window_start;
  logic [127:0] window_width;
  logic [79:0]  verify_errors;
  logic [63:0]  slip;
  logic [31:0]  delay;
  logic         align_fail, verify_fail, heartbeat;

  d2d_rx_ctrl controller (
      .clk_local    (clk_local),
      .rst_n        (rst_n),
      .dll_lock     (dll_lock),
      .dll_start    (dll_start),
      .sideband     (sideband),
      .link_up      (link_up),
      .busy         (busy),
      .cal_reference(cal_reference),
      .cal_scan     (cal_scan),
      .cal_code     (cal_code),
      .cal_decision (cal_decision),
      .cal_toggle   (cal_toggle),
      .reg_addr     (reg_addr),
      .reg_wdata    (reg_wdata),
      .reg_we       (reg_we),
      .reg_re       (reg_re),
      .reg_rdata    (reg_rdata),
      .run          (run),
      .allow_data   (allow_data),
      .request      (request),
      .op           (op),
      .steps        (steps),
      .lane_mask    (lane_mask),
      .keep_phase   (keep_phase),
      .keep_trim    (keep_trim),
      .keep_slip    (keep_slip),
      .keep_delay   (keep_delay),
      .acknowledge  (acknowledge),
      .no_window    (no_window),
      .window_start (window_start),
      .window_width (window_width),
      .check_pass   (check_pass),
      .slip         (slip),
      .delay        (delay),
      .align_ok     (align_ok),
      .align_fail   (align_fail),
      .verify_bad   (verify_bad),
      .verify_errors(verify_errors),
      .verify_fail  (verify_fail),
      .heartbeat    (heartbeat),
      .rx_valid     (rx_valid)
  );

  d2d_rx_datapath datapath (
      .rst_n        (rst_n),
      .clk_dp       (clk_dp),
      .clk_dw       (clk_dw),
      .rx_bits      (rx_bits),
      .dll_lock     (dll_lock),
      .run          (run),
      .allow_data   (allow_data),
      .request      (request),
      .op           (op),
      .steps        (steps),
      .lane_mask    (lane_mask),
      .apply_phase  (keep_phase),
      .apply_trim   (keep_trim),
      .apply_slip   (keep_slip),
      .apply_delay  (keep_delay),
      .acknowledge  (acknowledge),
      .no_window    (no_window),
      .window_start (window_start),
      .window_width (window_width),
      .check_pass   (check_pass),
      .slip         (slip),
      .delay        (delay),
      .align_ok     (align_ok),
      .align_fail   (align_fail),
      .verify_bad   (verify_bad),
      .verify_errors(verify_errors),
      .verify_fail  (verify_fail),
      .heartbeat    (heartbeat),
      .phase        (phase),
      .trim         (trim),
      .rx_data      (rx_data),
      .rx_valid     (rx_valid)
  );

endmodule
