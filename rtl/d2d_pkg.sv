// Shared constants and word functions of the training logic
package d2d_pkg;

  localparam int LANES = 16;

  // sideband modes, Gray order idle, PRBS, framing, data
  localparam logic [1:0] MODE_IDLE  = 2'b00;
  localparam logic [1:0] MODE_PRBS  = 2'b01;
  localparam logic [1:0] MODE_FRAME = 2'b11;
  localparam logic [1:0] MODE_DATA  = 2'b10;

  // framing: one marked word in eight, counter words carry zeros at bits 0, 8 and 15,
  // so the all-ones marker can't appear at any other slip
  localparam logic [15:0] MARKER = 16'hFFFF;
  localparam int FRAME_WORDS = 8;
  localparam int COUNT_BITS = 13;

  // reset code of every lane
  localparam logic [1:0] RESET_PHASE = 2'd1;
  localparam logic [4:0] RESET_TRIM = 5'd16;

  // Sweep credit: the checker loads its seed CREDIT_LATENCY word cycles after the clk_dw edge
  // that sets a code, reading the slip SWEEP_SLIP. A code reaches only the samples launched after
  // that edge, so it holds bits 33 to 175 of the history counted from the byte shifted at the
  // edge. The seed comes from bits 37 to 43 and the checked words are bits 44 to 171, 4 bits
  // inside on either side.
  localparam int CREDIT_LATENCY = 4;
  localparam logic [3:0] SWEEP_SLIP = 4'd12;

  // sweep cadence
  localparam int CODE_WORDS = 9;
  localparam int CHECK_WORDS = 8;

  // N range, trim steps per UI
  localparam logic [5:0] STEPS_MIN = 6'd16;
  localparam logic [5:0] STEPS_MAX = 6'd32;
  // N of the typical corner, so that training from reset comes up there without a write
  localparam logic [5:0] STEPS_RESET = 6'd27;

  // Local cycles from the synchronised lock to the measurement of N or the first command. At slow
  // the DLL's lock cell asserts about 100 ns before the loop has settled (worst phase step still
  // 18 degrees off), so the measurement, the sweep and the framing wait 160 ns, which also covers
  // the datapath's reset release.
  localparam int DLL_SETTLE = 16;

  // N measurement on the calibration replica: local cycles from a code change to the first
  // reading, and without a change of the replica's toggle before the measurement gives up
  localparam int CAL_SETTLE = 4;
  localparam int CAL_TOGGLE_LIMIT = 8;

  // outcome of the last measurement
  localparam logic [2:0] CAL_NONE    = 3'd0;
  localparam logic [2:0] CAL_RUNNING = 3'd1;
  localparam logic [2:0] CAL_DONE    = 3'd2;
  localparam logic [2:0] CAL_RANGE   = 3'd3;
  localparam logic [2:0] CAL_NO_FLIP = 3'd4;
  localparam logic [2:0] CAL_TIMEOUT = 3'd5;

  // datapath commands
  localparam logic [2:0] OP_APPLY  = 3'd0;
  localparam logic [2:0] OP_SWEEP  = 3'd1;
  localparam logic [2:0] OP_ALIGN  = 3'd2;
  localparam logic [2:0] OP_VERIFY = 3'd3;
  localparam logic [2:0] OP_CHECK  = 3'd4;

  // next 16 bits of x^7 + x^6 + 1 from a Fibonacci register, oldest bit in bit 0
  function automatic logic [15:0] prbs7_word(input logic [6:0] state);
    logic [6:0] s;
    logic bit_out;
    s = state;
    for (int i = 0; i < 16; i++) begin
      bit_out = s[6] ^ s[5];
      prbs7_word[i] = bit_out;
      s = {s[5:0], bit_out};
    end
  endfunction

  // register state after the word above: the word's last seven bits, newest in bit 0
  function automatic logic [6:0] prbs7_state(input logic [15:0] word);
    for (int i = 0; i < 7; i++) prbs7_state[i] = word[15 - i];
  endfunction

  function automatic logic [6:0] prbs7_advance(input logic [6:0] state, input int steps);
    logic [6:0] s;
    s = state;
    for (int i = 0; i < steps; i++) s = {s[5:0], s[6] ^ s[5]};
    return s;
  endfunction

  function automatic logic [15:0] counter_word(input logic [COUNT_BITS-1:0] count);
    counter_word = {1'b0, count[12:7], 1'b0, count[6:0], 1'b0};
  endfunction

  function automatic logic [15:0] frame_word(input logic [COUNT_BITS-1:0] count);
    frame_word = (count[2:0] == 3'd0) ? MARKER : counter_word(count);
  endfunction

  // serial order of one clk_dp capture: slot 0 of each serial group comes from the group before
  function automatic logic [7:0] serial_order(input logic [7:0] q, input logic [3:0] previous,
                                              input logic [1:0] phase);
    logic [1:0] sa[4];
    for (int slot = 0; slot < 4; slot++) sa[slot] = 2'(slot) - phase;
    serial_order[0] = previous[sa[0]];
    serial_order[1] = q[sa[1]];
    serial_order[2] = q[sa[2]];
    serial_order[3] = q[sa[3]];
    serial_order[4] = q[sa[0]];
    serial_order[5] = q[4 + sa[1]];
    serial_order[6] = q[4 + sa[2]];
    serial_order[7] = q[4 + sa[3]];
  endfunction

  function automatic logic [7:0] popcount16(input logic [15:0] word);
    popcount16 = '0;
    for (int i = 0; i < 16; i++) popcount16 = popcount16 + 8'(word[i]);
  endfunction

endpackage
