module d2d_rx (clk_local, clk_dp, clk_dw, rst_n, dll_lock, rx_bits, rx_data, rx_valid, reg_addr, reg_wdata,
               reg_we, reg_re, reg_rdata, link_up, busy, phase, trim, sideband, dll_start, cal_reference, cal_scan,
               cal_code, cal_decision, cal_toggle);
  input clk_local;
  input clk_dp;
  input clk_dw;
  input rst_n;
  input dll_lock;
  input [1:0] rx_bits;
  output [1:0] rx_data;
  output rx_valid;
  input [1:0] reg_addr;
  input [1:0] reg_wdata;
  input reg_we;
  input reg_re;
  output [1:0] reg_rdata;
  output link_up;
  output busy;
  output [1:0] phase;
  output [1:0] trim;
  output [1:0] sideband;
  output dll_start;
  output [1:0] cal_reference;
  output [1:0] cal_scan;
  output [1:0] cal_code;
  input cal_decision;
  input cal_toggle;
endmodule
