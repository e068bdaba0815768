// Transmit side of the training logic. Each lane takes its word from user data, PRBS7, the
// eight-word framing sequence or idle zeros, as the two sideband wires from RX select, and a
// 16:8 gearbox hands the word to the transistor latches on clk_tx, bits 0 to 7 first. A new
// sideband value is taken only after two equal synchronised samples, at a word boundary.
module d2d_tx
  import d2d_pkg::*;
(
    input  logic         rst_n,
    input  logic         clk_tx,
    input  logic         clk_tw,
    input  logic [255:0] tx_data,
    input  logic [1:0]   sideband,
    output logic [127:0] tx_bits,
    output logic [7:0]   fwd_bits,
    output logic [1:0]   tx_mode
);

  logic rst_tw_n, rst_tx_n;

  d2d_reset_sync reset_tw (.clk(clk_tw), .arst_n(rst_n), .rst_n(rst_tw_n));
  d2d_reset_sync reset_tx (.clk(clk_tx), .arst_n(rst_n), .rst_n(rst_tx_n));

  // sideband
  logic [1:0] sideband_sync, sideband_last;

  d2d_sync #(.WIDTH(2)) sync_sideband (.clk(clk_tw), .rst_n(rst_tw_n), .d(sideband), .q(sideband_sync));

  always_ff @(posedge clk_tw or negedge rst_tw_n) begin
    if (!rst_tw_n) begin
      sideband_last <= MODE_IDLE;
      tx_mode       <= MODE_IDLE;
    end else begin
      sideband_last <= sideband_sync;
      if (sideband_sync == sideband_last) tx_mode <= sideband_sync;
    end
  end

  // framing counter, free running
  logic [COUNT_BITS-1:0] count;

  always_ff @(posedge clk_tw or negedge rst_tw_n) begin
    if (!rst_tw_n) count <= '0;
    else count <= count + 1'b1;
  end

  // word sources; lane l starts its PRBS7 8 l bits after the all-ones state
  logic [15:0] word[LANES];
  logic [6:0]  prbs_state[LANES];

  for (genvar l = 0; l < LANES; l++) begin : g_lane
    localparam logic [6:0] SEED = prbs7_advance(7'h7F, 8 * l);
    logic [15:0] prbs;

    assign prbs = prbs7_word(prbs_state[l]);

    always_ff @(posedge clk_tw or negedge rst_tw_n) begin
      if (!rst_tw_n) begin
        prbs_state[l] <= SEED;
        word[l]       <= '0;
      end else begin
        prbs_state[l] <= prbs7_state(prbs);
        case (tx_mode)
          MODE_PRBS:  word[l] <= prbs;
          MODE_FRAME: word[l] <= frame_word(count);
          MODE_DATA:  word[l] <= tx_data[16*l+:16];
          default:    word[l] <= '0;
        endcase
      end
    end
  end

  logic clock_on;

  always_ff @(posedge clk_tw or negedge rst_tw_n) begin
    if (!rst_tw_n) clock_on <= 1'b0;
    else clock_on <= (tx_mode != MODE_IDLE);
  end

  // 16:8 gearbox; word_toggle equals its clk_tx copy only at the edge shared with clk_tw
  logic word_toggle, word_toggle_seen;
  logic first_half;
  logic [7:0] upper[LANES];

  always_ff @(posedge clk_tw or negedge rst_tw_n) begin
    if (!rst_tw_n) word_toggle <= 1'b0;
    else word_toggle <= ~word_toggle;
  end

  assign first_half = (word_toggle == word_toggle_seen);

  always_ff @(posedge clk_tx or negedge rst_tx_n) begin
    if (!rst_tx_n) begin
      word_toggle_seen <= 1'b0;
      fwd_bits         <= '0;
    end else begin
      word_toggle_seen <= word_toggle;
      if (first_half) fwd_bits <= clock_on ? 8'b0011_0011 : 8'b0;
    end
  end

  for (genvar l = 0; l < LANES; l++) begin : g_gearbox
    always_ff @(posedge clk_tx or negedge rst_tx_n) begin
      if (!rst_tx_n) begin
        tx_bits[8*l+:8] <= '0;
        upper[l]        <= '0;
      end else if (first_half) begin
        tx_bits[8*l+:8] <= word[l][7:0];
        upper[l]        <= word[l][15:8];
      end else begin
        tx_bits[8*l+:8] <= upper[l];
      end
    end
  end

endmodule
