`timescale 1ns / 1ps
// d2d_rx_cal against a replica that flips at a set code in each scan; one line of results a run
module rtl_cal_tb;
  import d2d_pkg::*;

  logic        clk = 1'b0, rst_n = 1'b0, run = 1'b0;
  logic        done;
  logic [2:0]  outcome, scan;
  logic [7:0]  result;
  logic [29:0] found;
  logic [15:0] cycles;
  logic [3:0]  cal_reference, cal_scan;
  logic [4:0]  cal_code;
  logic        cal_decision = 1'b0, cal_toggle = 1'b0;

  d2d_rx_cal dut (
      .clk          (clk),
      .rst_n        (rst_n),
      .run          (run),
      .done         (done),
      .outcome      (outcome),
      .scan         (scan),
      .result       (result),
      .found        (found),
      .cycles       (cycles),
      .cal_reference(cal_reference),
      .cal_scan     (cal_scan),
      .cal_code     (cal_code),
      .cal_decision (cal_decision),
      .cal_toggle   (cal_toggle)
  );

  // local clock a little off 100 MHz, so that the replica drifts against it
  always #5.0035 clk = ~clk;

  // first code that reads 1 in each scan, 32 for never
  int flip[5];
  logic clock_on = 1'b1;
  int unknown_selects = 0;

  function automatic int scan_of(logic [3:0] reference, logic [3:0] scanned);
    case ({reference, scanned})
      8'b0001_0001: return 0;
      8'b0010_0001: return 1;
      8'b0100_0010: return 2;
      8'b1000_0100: return 3;
      8'b0001_1000: return 4;
      default:      return -1;
    endcase
  endfunction

  // the replica's divided clock changes every 20 ns while both selects are on
  always begin
    #20;
    if (cal_reference != 4'b0 && cal_scan != 4'b0 && clock_on) begin
      if (scan_of(cal_reference, cal_scan) < 0) begin
        unknown_selects++;
      end else begin
        cal_decision = int'(cal_code) >= flip[scan_of(cal_reference, cal_scan)];
        cal_toggle   = ~cal_toggle;
      end
    end
  end

  task automatic measure(input int t0, t1, t2, t3, t4, input int stop_ns);
    flip = '{t0, t1, t2, t3, t4};
    clock_on = 1'b1;
    unknown_selects = 0;
    @(negedge clk) run = 1'b1;
    fork
      begin
        if (stop_ns > 0) begin
          #(stop_ns);
          clock_on = 1'b0;
        end
      end
    join_none
    fork
      wait (done);
      #20000;
    join_any
    disable fork;
    repeat (2) @(negedge clk);
    $display("cal %0d %0d %0d %0d %0d %0d %0d %0d", done, outcome, scan, $signed(result), cycles,
             unknown_selects, cal_reference | cal_scan | cal_code, found);
    run = 1'b0;
    repeat (3) @(negedge clk);
  endtask

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    $display("reset %0d %0d", outcome, cal_reference | cal_scan | cal_code);
    measure(2, 27, 27, 28, 28, 0);
    measure(0, 31, 31, 31, 31, 0);
    measure(1, 17, 17, 17, 17, 0);
    measure(2, 32, 26, 26, 26, 0);
    measure(3, 14, 14, 14, 14, 0);
    measure(2, 25, 25, 25, 25, 1500);
    measure(9, 0, 0, 0, 0, 0);
    $finish;
  end

endmodule
