// Prints the training logic's PRBS7 words and serial order for comparison with pirwave
module rtl_functions_tb;
  import d2d_pkg::*;

  logic [6:0] state;
  logic [15:0] word;
  logic [7:0] words[3];

  initial begin
    state = 7'h7F;
    for (int n = 0; n < 4; n++) begin
      word = prbs7_word(state);
      $display("prbs %04x", word);
      state = prbs7_state(word);
    end
    $display("advance %02x", prbs7_advance(7'h7F, 8));
    words[0] = 8'b0110_1001;
    words[1] = 8'b0011_1100;
    words[2] = 8'b1010_0110;
    for (int p = 0; p < 4; p++) begin
      $display("order %0d %02x %02x", p, serial_order(words[1], words[0][7:4], 2'(p)),
               serial_order(words[2], words[1][7:4], 2'(p)));
    end
    $finish;
  end
endmodule
