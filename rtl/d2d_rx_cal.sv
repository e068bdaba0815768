// Measurement of N (trim steps per UI) on the calibration replica. Five binary searches over the
// 32 trim codes find the first code at which the replica's latch sees the reference edge before
// the scanned one: t0 with both paths on P0, then t1 to t4 with the scanned path one phase ahead
// of the reference at each boundary. Each answer is a majority of readings taken at changes of the
// replica's divided clock, and N = round((t1 + t2 + t3 + t4) / 4 - t0) with halves rounded up.
module d2d_rx_cal
  import d2d_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    output logic        done,
    output logic [2:0]  outcome,
    output logic [2:0]  scan,
    output logic [7:0]  result,
    output logic [29:0] found,
    output logic [15:0] cycles,

    output logic [3:0]  cal_reference,
    output logic [3:0]  cal_scan,
    output logic [4:0]  cal_code,
    input  logic        cal_decision,
    input  logic        cal_toggle
);

  logic decision_sync, toggle_sync, toggle_last;

  d2d_sync sync_decision (.clk(clk), .rst_n(rst_n), .d(cal_decision), .q(decision_sync));
  d2d_sync sync_toggle (.clk(clk), .rst_n(rst_n), .d(cal_toggle), .q(toggle_sync));

  typedef enum logic [1:0] {
    M_IDLE,
    M_SETTLE,
    M_READ,
    M_END
  } measure_t;

  measure_t   state;
  logic       active;
  logic [4:0] code, high;
  logic [5:0] low;
  logic [2:0] ones, zeros;
  logic [3:0] wait_cycles;
  logic [8:0] sum;

  // phases of the two paths: both on P0 for t0, then the scanned path on the phase before the reference
  logic [1:0] reference_phase, scan_phase;
  assign reference_phase = scan[1:0];
  assign scan_phase      = (scan == 3'd0) ? 2'd0 : 2'(scan - 3'd1);

  // one answer, and the search step it gives
  logic       reading, answer_ready, answer;
  logic [5:0] low_next;
  logic [4:0] high_next;
  logic       top_unread, scan_ends;

  assign reading      = state == M_READ && toggle_sync != toggle_last;
  assign answer_ready = reading && (decision_sync ? ones == 3'd4 : zeros == 3'd3);
  assign answer       = decision_sync;
  assign low_next     = answer ? {1'b0, low[4:0]} : {1'b0, code} + 6'd1;
  assign high_next    = answer ? code : high;

  // Code 31 is never probed on the way to a search's top, so it is read on its own before a scan
  // can end there. Read 0, it leaves the scan unflipped.
  assign top_unread = low_next == 6'd31 && code != 5'd31;
  assign scan_ends  = low_next == {1'b0, high_next} && !top_unread;

  // The scan's code goes into a signed running sum, t0 four times over with its sign turned, so
  // that N is the sum plus 2 shifted right by 2.
  logic [8:0] sum_next, rounded;
  logic [7:0] steps_found;
  logic       in_range;
  assign sum_next    = (scan == 3'd0) ? sum - {1'b0, low_next, 2'b00} : sum + {3'b0, low_next};
  assign rounded     = sum_next + 9'd2;
  assign steps_found = {rounded[8], rounded[8:2]};
  assign in_range    = !rounded[8] && rounded[8:2] >= 7'(STEPS_MIN) && rounded[8:2] <= 7'(STEPS_MAX);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= M_IDLE;
      active      <= 1'b0;
      done        <= 1'b0;
      outcome     <= CAL_NONE;
      scan        <= '0;
      result      <= '0;
      found       <= '0;
      cycles      <= '0;
      code        <= '0;
      low         <= '0;
      high        <= '0;
      ones        <= '0;
      zeros       <= '0;
      wait_cycles <= '0;
      sum         <= '0;
      toggle_last <= 1'b0;
    end else begin
      toggle_last <= toggle_sync;

      if (!run) begin
        state  <= M_IDLE;
        active <= 1'b0;
        done   <= 1'b0;
      end else begin
        if (state != M_END) cycles <= cycles + 16'd1;

        case (state)
          M_IDLE: begin
            if (!done) begin
              state       <= M_SETTLE;
              active      <= 1'b1;
              outcome     <= CAL_RUNNING;
              scan        <= '0;
              result      <= '0;
              found       <= '0;
              cycles      <= 16'd1;
              sum         <= '0;
              low         <= '0;
              high        <= 5'd31;
              code        <= 5'd15;
              wait_cycles <= '0;
            end
          end

          // the new code reaches the replica a cycle later, and its decisions two more after that
          M_SETTLE: begin
            ones        <= '0;
            zeros       <= '0;
            wait_cycles <= wait_cycles + 4'd1;
            if (wait_cycles == 4'(CAL_SETTLE - 1)) begin
              state       <= M_READ;
              wait_cycles <= '0;
            end
          end

          M_READ: begin
            if (reading) begin
              wait_cycles <= '0;
              if (decision_sync) ones <= ones + 3'd1;
              else zeros <= zeros + 3'd1;
            end else if (wait_cycles == 4'(CAL_TOGGLE_LIMIT)) begin
              outcome <= CAL_TIMEOUT;
              state   <= M_END;
              active  <= 1'b0;
              done    <= 1'b1;
            end else begin
              wait_cycles <= wait_cycles + 4'd1;
            end

            if (answer_ready) begin
              state       <= M_SETTLE;
              wait_cycles <= '0;
              low         <= low_next;
              high        <= high_next;
              if (low_next > {1'b0, high_next}) begin
                found[6*scan+:6] <= 6'd32;
                outcome          <= CAL_NO_FLIP;
                state            <= M_END;
                active           <= 1'b0;
                done             <= 1'b1;
              end else if (top_unread) begin
                code <= 5'd31;
              end else if (scan_ends) begin
                found[6*scan+:6] <= low_next;
                sum              <= sum_next;
                if (scan == 3'd4) begin
                  result  <= steps_found;
                  outcome <= in_range ? CAL_DONE : CAL_RANGE;
                  state   <= M_END;
                  active  <= 1'b0;
                  done    <= 1'b1;
                end else begin
                  scan <= scan + 3'd1;
                  low  <= '0;
                  high <= 5'd31;
                  code <= 5'd15;
                end
              end else begin
                code <= 5'((low_next + {1'b0, high_next}) >> 1);
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

  // The replica's inputs come from flops, so a select never glitches onto a second phase while the
  // scan moves on.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_reference <= '0;
      cal_scan      <= '0;
      cal_code      <= '0;
    end else begin
      cal_reference <= active ? 4'b0001 << reference_phase : 4'b0000;
      cal_scan      <= active ? 4'b0001 << scan_phase : 4'b0000;
      cal_code      <= active ? code : 5'd0;
    end
  end

endmodule
