// Both training tops of the logic bench, with the sideband wired from RX to TX.

module logic_top (
    input  logic         rst_n,
    input  logic         clk_tx,
    input  logic         clk_tw,
    input  logic         clk_local,
    input  logic         clk_dp,
    input  logic         clk_dw,
    input  logic [255:0] tx_data,
    output logic [127:0] tx_bits,
    output logic [7:0]   fwd_bits,
    output logic [1:0]   tx_mode,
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

  d2d_tx tx (
      .rst_n   (rst_n),
      .clk_tx  (clk_tx),
      .clk_tw  (clk_tw),
      .tx_data (tx_data),
      .sideband(sideband),
      .tx_bits (tx_bits),
      .fwd_bits(fwd_bits),
      .tx_mode (tx_mode)
  );

  d2d_rx rx (
      .rst_n    (rst_n),
      .clk_local(clk_local),
      .clk_dp   (clk_dp),
      .clk_dw   (clk_dw),
      .rx_bits  (rx_bits),
      .dll_lock (dll_lock),
      .dll_start(dll_start),
      .cal_reference(cal_reference),
      .cal_scan (cal_scan),
      .cal_code (cal_code),
      .cal_decision(cal_decision),
      .cal_toggle(cal_toggle),
      .phase    (phase),
      .trim     (trim),
      .sideband (sideband),
      .rx_data  (rx_data),
      .rx_valid (rx_valid),
      .reg_addr (reg_addr),
      .reg_wdata(reg_wdata),
      .reg_we   (reg_we),
      .reg_re   (reg_re),
      .reg_rdata(reg_rdata),
      .link_up  (link_up),
      .busy     (busy)
  );

endmodule
