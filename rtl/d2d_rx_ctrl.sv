// Training controller of the receiver on the always-on clk_local. It steps the sideband, drives
// dll_start, waits for lock, measures N on the calibration replica in a full training and runs the
// datapath's commands through a request toggle with held data, timing out every wait so that a
// stopped forwarded clock never hangs it. After the sweep it turns each lane's widest window into a
// code, one lane a cycle, and checks the codes on the datapath. It also holds the registers, keeps
// the codes through idle, watches lock and a datapath heartbeat in data mode and runs wake with the
// kept codes when either is lost.
module d2d_rx_ctrl
  import d2d_pkg::*;
(
    input  logic         clk_local,
    input  logic         rst_n,
    input  logic         dll_lock,
    output logic         dll_start,
    output logic [1:0]   sideband,
    output logic         link_up,
    output logic         busy,

    // calibration replica
    output logic [3:0]   cal_reference,
    output logic [3:0]   cal_scan,
    output logic [4:0]   cal_code,
    input  logic         cal_decision,
    input  logic         cal_toggle,

    input  logic [7:0]   reg_addr,
    input  logic [31:0]  reg_wdata,
    input  logic         reg_we,
    input  logic         reg_re,
    output logic [31:0]  reg_rdata,

    // datapath
    output logic         run,
    output logic         allow_data,
    output logic         request,
    output logic [2:0]   op,
    output logic [5:0]   steps,
    output logic [15:0]  lane_mask,
    output logic [31:0]  keep_phase,
    output logic [79:0]  keep_trim,
    output logic [63:0]  keep_slip,
    output logic [31:0]  keep_delay,
    input  logic         acknowledge,
    input  logic [15:0]  no_window,
    input  logic [111:0] window_start,
    input  logic [127:0] window_width,
    input  logic [15:0]  check_pass,
    input  logic [63:0]  slip,
    input  logic [31:0]  delay,
    input  logic [15:0]  align_ok,
    input  logic         align_fail,
    input  logic [15:0]  verify_bad,
    input  logic [79:0]  verify_errors,
    input  logic         verify_fail,
    input  logic         heartbeat,
    input  logic         rx_valid
);

  // status codes
  localparam logic [3:0] ST_BUSY     = 4'd1;
  localparam logic [3:0] ST_UP       = 4'd2;
  localparam logic [3:0] ST_UP_LANES = 4'd3;
  localparam logic [3:0] ST_LOCK     = 4'd4;
  localparam logic [3:0] ST_TIMEOUT  = 4'd5;
  localparam logic [3:0] ST_NO_LANE  = 4'd6;
  localparam logic [3:0] ST_ALIGN    = 4'd7;
  localparam logic [3:0] ST_VERIFY   = 4'd8;
  localparam logic [3:0] ST_IDLE     = 4'd9;
  localparam logic [3:0] ST_RECOVER  = 4'd10;

  // event bits
  localparam int EV_LOCK_LOST   = 0;
  localparam int EV_WATCHDOG    = 1;
  localparam int EV_WRITE_HELD  = 2;
  localparam int EV_BAD_VALUE   = 3;
  localparam int EV_WRITE_LOST  = 4;
  localparam int EV_BAD_ADDRESS = 5;
  localparam int EV_TIMEOUT     = 6;
  localparam int EV_CAL         = 7;

  // waits in local cycles
  localparam int IDLE_WAIT     = 8;
  localparam int CLOCK_WAIT    = 16;
  localparam int LOCK_LIMIT    = 1000;
  localparam int FRAME_WAIT    = 16;
  localparam int APPLY_LIMIT   = 64;
  localparam int CHECK_LIMIT   = 64;
  localparam int SWEEP_LIMIT   = 1400;
  localparam int ALIGN_LIMIT   = 96;
  localparam int VERIFY_LIMIT  = 96;
  localparam int DATA_LIMIT    = 64;
  localparam int WATCHDOG_WAIT = 16;
  localparam int RETRIES       = 3;

  // time-out steps
  localparam logic [3:0] TO_LOCK   = 4'd1;
  localparam logic [3:0] TO_APPLY  = 4'd2;
  localparam logic [3:0] TO_SWEEP  = 4'd3;
  localparam logic [3:0] TO_ALIGN  = 4'd4;
  localparam logic [3:0] TO_VERIFY = 4'd5;
  localparam logic [3:0] TO_DATA   = 4'd6;
  localparam logic [3:0] TO_CHECK  = 4'd7;
  localparam logic [3:0] TO_CAL    = 4'd8;

  logic rst_local_n;

  d2d_reset_sync reset_local (.clk(clk_local), .arst_n(rst_n), .rst_n(rst_local_n));

  logic lock_sync, acknowledge_sync, heartbeat_sync, valid_sync;

  d2d_sync sync_lock (.clk(clk_local), .rst_n(rst_local_n), .d(dll_lock), .q(lock_sync));
  d2d_sync sync_acknowledge (.clk(clk_local), .rst_n(rst_local_n), .d(acknowledge), .q(acknowledge_sync));
  d2d_sync sync_heartbeat (.clk(clk_local), .rst_n(rst_local_n), .d(heartbeat), .q(heartbeat_sync));
  d2d_sync sync_valid (.clk(clk_local), .rst_n(rst_local_n), .d(rx_valid), .q(valid_sync));

  typedef enum logic [3:0] {
    C_IDLE,
    C_ENTER,
    C_CLOCK,
    C_LOCK,
    C_RUN,
    C_COMMAND,
    C_CENTRE,
    C_CHOOSE,
    C_FRAME,
    C_DATA_STEP,
    C_DATA,
    C_MEASURE
  } state_t;

  state_t      state;
  logic        waking, recovering, data_apply, rechecked, switched;
  logic [1:0]  retries;
  logic [3:0]  index;
  logic [10:0] timer;
  logic [15:0] sequence_cycles, last_sequence_cycles;
  logic [10:0] lock_cycles;
  logic [3:0]  status;
  logic [7:0]  events;
  logic [3:0]  timeout_step;
  logic        heartbeat_last;
  logic [15:0] lane_no_window, lane_align_bad, lane_verify_bad;

  // N measured on the replica while the controller waits in C_MEASURE
  logic        measure_done;
  logic [2:0]  measure_outcome, measure_scan;
  logic [7:0]  measure_result;
  logic [29:0] measure_codes;
  logic [15:0] measure_cycles;

  d2d_rx_cal calibration (
      .clk          (clk_local),
      .rst_n        (rst_local_n),
      .run          (state == C_MEASURE),
      .done         (measure_done),
      .outcome      (measure_outcome),
      .scan         (measure_scan),
      .result       (measure_result),
      .found        (measure_codes),
      .cycles       (measure_cycles),
      .cal_reference(cal_reference),
      .cal_scan     (cal_scan),
      .cal_code     (cal_code),
      .cal_decision (cal_decision),
      .cal_toggle   (cal_toggle)
  );

  // Held writes, four deep. Every writable field lies in bits 15..0, so an entry keeps those and
  // one flag for any bit set above them.
  localparam int QUEUE = 4;
  logic [7:0]  queue_addr[QUEUE];
  logic [15:0] queue_data[QUEUE];
  logic        queue_high[QUEUE];
  logic [1:0]  queue_head, queue_tail;
  logic [2:0]  queue_count;
  logic        pending, write_now;
  logic [7:0]  pending_addr;
  logic [15:0] pending_data;
  logic        pending_high;

  assign pending      = (queue_count != 3'd0);
  assign pending_addr = queue_addr[queue_head];
  assign pending_data = queue_data[queue_head];
  assign pending_high = queue_high[queue_head];

  always_ff @(posedge clk_local or negedge rst_local_n) begin
    if (!rst_local_n) begin
      for (int k = 0; k < QUEUE; k++) begin
        queue_addr[k] <= '0;
        queue_data[k] <= '0;
        queue_high[k] <= 1'b0;
      end
    end else if (reg_we && queue_count != 3'(QUEUE)) begin
      queue_addr[queue_tail] <= reg_addr;
      queue_data[queue_tail] <= reg_wdata[15:0];
      queue_high[queue_tail] <= |reg_wdata[31:16];
    end
  end

  // busy is registered, one cycle behind the state, and stays up between recovery tries
  logic parked;
  assign parked = (state == C_IDLE && !(recovering && retries != 2'd0)) || state == C_DATA
                  || (state == C_COMMAND && data_apply);

  always_ff @(posedge clk_local or negedge rst_local_n) begin
    if (!rst_local_n) busy <= 1'b1;
    else busy <= !parked;
  end

  assign write_now = pending && (state == C_IDLE || state == C_DATA);

  // register writes that are taken
  logic write_control, write_code, write_slip, code_ok, slip_ok;

  assign code_ok       = !pending_high && pending_data[7:0] <= 8'd3 && pending_data[15:8] <= 8'd31;
  assign slip_ok       = !pending_high && pending_data[7:0] <= 8'd15 && pending_data[15:8] <= 8'd3;
  assign write_control = write_now && pending_addr == 8'h00;
  assign write_code    = write_now && pending_addr[7:4] == 4'h1 && code_ok;
  assign write_slip    = write_now && pending_addr[7:4] == 4'h2 && slip_ok;

  // limit of the command in flight
  logic [10:0] command_limit;
  always_comb begin
    case (op)
      OP_APPLY:  command_limit = 11'(APPLY_LIMIT);
      OP_SWEEP:  command_limit = 11'(SWEEP_LIMIT);
      OP_ALIGN:  command_limit = 11'(ALIGN_LIMIT);
      OP_CHECK:  command_limit = 11'(CHECK_LIMIT);
      default:   command_limit = 11'(VERIFY_LIMIT);
    endcase
  end

  function automatic logic [3:0] timeout_of(input logic [2:0] command);
    case (command)
      OP_APPLY:  return TO_APPLY;
      OP_SWEEP:  return TO_SWEEP;
      OP_ALIGN:  return TO_ALIGN;
      OP_CHECK:  return TO_CHECK;
      default:   return TO_VERIFY;
    endcase
  endfunction

  // Centre of one lane's widest window and its canonical code. The centre is start + (width - 1) / 2
  // modulo 4N, its phase the number of whole N below it and its trim the rest. The other code at
  // the same position is the phase before with trim + N, where that trim exists.
  logic [6:0] start_here;
  logic [7:0] width_here;
  logic [8:0] centre_raw;
  logic [7:0] centre, steps_1, steps_2, steps_3;
  logic [1:0] centre_phase, kept_phase;
  logic [4:0] centre_trim, kept_trim;
  logic [5:0] other_trim, canonical_trim;

  assign start_here = window_start[7*index+:7];
  assign width_here = window_width[8*index+:8];
  assign steps_1    = {2'b0, steps};
  assign steps_2    = {1'b0, steps, 1'b0};
  assign steps_3    = steps_1 + steps_2;
  assign centre_raw = {2'b0, start_here} + {2'b0, (width_here - 8'd1) >> 1};
  assign centre     = (centre_raw >= {1'b0, steps, 2'b00}) ? 8'(centre_raw - {1'b0, steps, 2'b00})
                                                           : 8'(centre_raw);
  assign kept_phase = keep_phase[2*index+:2];
  assign kept_trim  = keep_trim[5*index+:5];
  assign other_trim     = {1'b0, kept_trim} + steps;
  assign canonical_trim = {1'b0, kept_trim} - steps;

  always_comb begin
    if (centre >= steps_3) begin
      centre_phase = 2'd3;
      centre_trim  = 5'(centre - steps_3);
    end else if (centre >= steps_2) begin
      centre_phase = 2'd2;
      centre_trim  = 5'(centre - steps_2);
    end else if (centre >= steps_1) begin
      centre_phase = 2'd1;
      centre_trim  = 5'(centre - steps_1);
    end else begin
      centre_phase = 2'd0;
      centre_trim  = 5'(centre);
    end
  end

  // One write port for the kept codes: the centre, the other code of a lane whose check failed,
  // the way back when that code fails too, or a register write. They never fall in the same
  // cycle. Only the other code of a position has its trim at N or above.
  logic       code_write;
  logic [3:0] code_lane;
  logic [1:0] code_phase;
  logic [4:0] code_trim;

  always_comb begin
    code_write = 1'b0;
    code_lane  = index;
    code_phase = centre_phase;
    code_trim  = centre_trim;
    if (state == C_CENTRE) begin
      code_write = 1'b1;
      if (no_window[index]) begin
        code_phase = RESET_PHASE;
        code_trim  = RESET_TRIM;
      end
    end else if (state == C_CHOOSE && !rechecked) begin
      code_write = !check_pass[index] && !lane_mask[index] && other_trim <= 6'd31;
      code_phase = kept_phase - 2'd1;
      code_trim  = other_trim[4:0];
    end else if (state == C_CHOOSE) begin
      code_write = !check_pass[index] && !lane_mask[index] && !canonical_trim[5];
      code_phase = kept_phase + 2'd1;
      code_trim  = canonical_trim[4:0];
    end else if (write_code) begin
      code_write = 1'b1;
      code_lane  = pending_addr[3:0];
      code_phase = pending_data[1:0];
      code_trim  = pending_data[12:8];
    end
  end

  always_ff @(posedge clk_local or negedge rst_local_n) begin
    if (!rst_local_n) begin
      for (int l = 0; l < LANES; l++) begin
        keep_phase[2*l+:2] <= RESET_PHASE;
        keep_trim[5*l+:5]  <= RESET_TRIM;
      end
    end else begin
      for (int l = 0; l < LANES; l++) begin
        if (code_write && code_lane == 4'(l)) begin
          keep_phase[2*l+:2] <= code_phase;
          keep_trim[5*l+:5]  <= code_trim;
        end
      end
    end
  end

  // kept slips and delays: all lanes from the alignment, or one by register write
  logic slip_capture;

  always_ff @(posedge clk_local or negedge rst_local_n) begin
    if (!rst_local_n) begin
      keep_slip  <= '0;
      keep_delay <= '0;
    end else if (slip_capture) begin
      keep_slip  <= slip;
      keep_delay <= delay;
    end else begin
      for (int l = 0; l < LANES; l++) begin
        if (write_slip && pending_addr[3:0] == 4'(l)) begin
          keep_slip[4*l+:4]  <= pending_data[3:0];
          keep_delay[2*l+:2] <= pending_data[9:8];
        end
      end
    end
  end

  assign slip_capture = (state == C_COMMAND && acknowledge_sync == request && op == OP_ALIGN);

  // a code or slip written in data mode is applied at once
  logic apply_now;
  assign apply_now = state == C_DATA && (write_code || write_slip);

  always_ff @(posedge clk_local or negedge rst_local_n) begin
    if (!rst_local_n) begin
      state                <= C_ENTER;
      waking               <= 1'b0;
      recovering           <= 1'b0;
      data_apply           <= 1'b0;
      rechecked            <= 1'b0;
      switched             <= 1'b0;
      retries              <= '0;
      index                <= '0;
      timer                <= '0;
      sequence_cycles      <= '0;
      last_sequence_cycles <= '0;
      lock_cycles          <= '0;
      status               <= ST_BUSY;
      events               <= '0;
      timeout_step         <= '0;
      heartbeat_last       <= 1'b0;
      dll_start            <= 1'b1;
      sideband             <= MODE_IDLE;
      link_up              <= 1'b0;
      run                  <= 1'b0;
      allow_data           <= 1'b0;
      request              <= 1'b0;
      op                   <= OP_APPLY;
      steps                <= STEPS_RESET;
      lane_mask            <= '0;
      lane_no_window       <= '0;
      lane_align_bad       <= '0;
      lane_verify_bad      <= '0;
      queue_head           <= '0;
      queue_tail           <= '0;
      queue_count          <= '0;
    end else begin
      timer           <= timer + 11'd1;
      sequence_cycles <= sequence_cycles + 16'd1;
      heartbeat_last  <= heartbeat_sync;

      // writes queue up while a sequence or a command runs
      if (reg_we) begin
        if (queue_count == 3'(QUEUE)) begin
          events[EV_WRITE_LOST] <= 1'b1;
        end else begin
          queue_tail <= queue_tail + 2'd1;
          if (busy) events[EV_WRITE_HELD] <= 1'b1;
        end
      end
      queue_count <= queue_count + 3'(reg_we && queue_count != 3'(QUEUE)) - 3'(write_now);

      case (state)
        C_ENTER: begin
          // the datapath restarts with its acknowledge at 0
          dll_start  <= 1'b1;
          sideband   <= MODE_IDLE;
          run        <= 1'b0;
          request    <= 1'b0;
          allow_data <= 1'b0;
          link_up    <= 1'b0;
          if (timer >= 11'(IDLE_WAIT)) begin
            state    <= C_CLOCK;
            sideband <= MODE_PRBS;
            timer    <= '0;
          end
        end

        C_CLOCK: begin
          if (timer >= 11'(CLOCK_WAIT)) begin
            state     <= C_LOCK;
            dll_start <= 1'b0;
            timer     <= '0;
          end
        end

        C_LOCK: begin
          if (lock_sync) begin
            lock_cycles <= timer;
            state       <= C_RUN;
            run         <= 1'b1;
            timer       <= '0;
          end else if (timer >= 11'(LOCK_LIMIT)) begin
            timeout_step       <= TO_LOCK;
            events[EV_TIMEOUT] <= 1'b1;
            status             <= ST_LOCK;
            state              <= C_IDLE;
          end
        end

        // a wake keeps N, and a full training measures it before the sweep
        C_RUN: begin
          if (timer >= 11'(DLL_SETTLE)) begin
            timer <= '0;
            if (waking) begin
              state   <= C_COMMAND;
              op      <= OP_APPLY;
              request <= ~request;
            end else begin
              state <= C_MEASURE;
            end
          end
        end

        // A failed measurement keeps the N there was and training goes on with it. The toggle
        // time-out is also a wait that timed out.
        C_MEASURE: begin
          if (measure_done) begin
            if (measure_outcome == CAL_DONE) begin
              steps <= measure_result[5:0];
            end else begin
              events[EV_CAL] <= 1'b1;
              if (measure_outcome == CAL_TIMEOUT) begin
                timeout_step       <= TO_CAL;
                events[EV_TIMEOUT] <= 1'b1;
              end
            end
            state     <= C_COMMAND;
            op        <= OP_SWEEP;
            request   <= ~request;
            timer     <= '0;
            lane_mask <= '0;
          end
        end

        C_COMMAND: begin
          if (acknowledge_sync == request) begin
            timer <= '0;
            index <= '0;
            case (op)
              OP_SWEEP: begin
                rechecked       <= 1'b0;
                switched        <= 1'b0;
                lane_no_window  <= no_window;
                lane_align_bad  <= '0;
                lane_verify_bad <= '0;
                lane_mask       <= no_window;
                if (&no_window) begin
                  status <= ST_NO_LANE;
                  state  <= C_IDLE;
                end else begin
                  state <= C_CENTRE;
                end
              end
              OP_CHECK: state <= C_CHOOSE;
              OP_APPLY: begin
                if (data_apply) begin
                  data_apply <= 1'b0;
                  state      <= C_DATA;
                end else begin
                  state    <= C_FRAME;
                  sideband <= MODE_FRAME;
                end
              end
              OP_ALIGN: begin
                lane_align_bad <= ~align_ok & ~lane_mask;
                lane_mask      <= lane_mask | ~align_ok;
                if (align_fail) begin
                  status <= ST_ALIGN;
                  state  <= C_IDLE;
                end else begin
                  op      <= OP_VERIFY;
                  request <= ~request;
                end
              end
              default: begin
                lane_verify_bad <= verify_bad & ~lane_mask;
                lane_mask       <= lane_mask | verify_bad;
                if (verify_fail || &(lane_mask | verify_bad)) begin
                  status <= ST_VERIFY;
                  state  <= C_IDLE;
                end else begin
                  state      <= C_DATA_STEP;
                  sideband   <= MODE_DATA;
                  allow_data <= 1'b1;
                end
              end
            endcase
          end else if (timer >= command_limit) begin
            timeout_step       <= timeout_of(op);
            events[EV_TIMEOUT] <= 1'b1;
            status             <= ST_TIMEOUT;
            data_apply         <= 1'b0;
            state              <= C_IDLE;
          end
        end

        // the canonical code of every lane's centre, then one check of them all
        C_CENTRE: begin
          index <= index + 4'd1;
          if (index == 4'(LANES - 1)) begin
            state   <= C_COMMAND;
            op      <= OP_CHECK;
            request <= ~request;
            timer   <= '0;
          end
        end

        // A lane whose canonical code failed its check takes the other code at that position, and
        // then the codes are checked once more. A lane whose other code fails too goes back, since
        // a verdict that changes between checks leaves no code known to be better.
        C_CHOOSE: begin
          index <= index + 4'd1;
          if (code_write) switched <= 1'b1;
          if (index == 4'(LANES - 1)) begin
            state     <= C_COMMAND;
            op        <= (rechecked || !(switched || code_write)) ? OP_APPLY : OP_CHECK;
            request   <= ~request;
            rechecked <= !rechecked;
            timer     <= '0;
          end
        end

        C_FRAME: begin
          if (timer >= 11'(FRAME_WAIT)) begin
            state   <= C_COMMAND;
            op      <= OP_ALIGN;
            request <= ~request;
            timer   <= '0;
          end
        end

        C_DATA_STEP: begin
          if (valid_sync) begin
            state                <= C_DATA;
            link_up              <= 1'b1;
            recovering           <= 1'b0;
            status               <= (lane_mask == '0) ? ST_UP : ST_UP_LANES;
            last_sequence_cycles <= sequence_cycles;
            timer                <= '0;
          end else if (timer >= 11'(DATA_LIMIT)) begin
            timeout_step       <= TO_DATA;
            events[EV_TIMEOUT] <= 1'b1;
            status             <= ST_TIMEOUT;
            state              <= C_IDLE;
          end
        end

        C_DATA: begin
          if (heartbeat_sync != heartbeat_last) timer <= '0;
          if (!lock_sync || timer >= 11'(WATCHDOG_WAIT)) begin
            if (!lock_sync) events[EV_LOCK_LOST] <= 1'b1;
            else events[EV_WATCHDOG] <= 1'b1;
            link_up         <= 1'b0;
            allow_data      <= 1'b0;
            run             <= 1'b0;
            status          <= ST_RECOVER;
            recovering      <= 1'b1;
            retries         <= 2'(RETRIES);
            waking          <= 1'b1;
            state           <= C_ENTER;
            timer           <= '0;
            sequence_cycles <= '0;
          end
        end

        default: begin
          dll_start  <= 1'b1;
          sideband   <= MODE_IDLE;
          run        <= 1'b0;
          allow_data <= 1'b0;
          link_up    <= 1'b0;

          // a recovery wake that failed tries again
          if (recovering) begin
            if (retries != 2'd0) begin
              retries         <= retries - 2'd1;
              status          <= ST_RECOVER;
              state           <= C_ENTER;
              timer           <= '0;
              sequence_cycles <= '0;
            end else begin
              recovering <= 1'b0;
            end
          end
        end
      endcase

      // held write, taken once the link is parked or in data mode
      if (write_now) queue_head <= queue_head + 2'd1;
      if (write_control) begin
        if (pending_data[1]) begin
          state      <= C_IDLE;
          status     <= ST_IDLE;
          recovering <= 1'b0;
        end else if (pending_data[0] || pending_data[2]) begin
          state           <= C_ENTER;
          waking          <= !pending_data[0];
          recovering      <= 1'b0;
          status          <= ST_BUSY;
          timer           <= '0;
          sequence_cycles <= '0;
          link_up         <= 1'b0;
          allow_data      <= 1'b0;
          run             <= 1'b0;
        end
      end else if (write_now && pending_addr == 8'h02) begin
        events <= events & ~pending_data[7:0];
      end else if (write_now && pending_addr == 8'h04) begin
        if (!pending_high && pending_data[15:6] == '0 && pending_data[5:0] >= STEPS_MIN
            && pending_data[5:0] <= STEPS_MAX)
          steps <= pending_data[5:0];
        else events[EV_BAD_VALUE] <= 1'b1;
      end else if (write_now && (pending_addr[7:4] == 4'h1 || pending_addr[7:4] == 4'h2)) begin
        if (!write_code && !write_slip) events[EV_BAD_VALUE] <= 1'b1;
      end else if (write_now) begin
        events[EV_BAD_ADDRESS] <= 1'b1;
      end
      if (apply_now) begin
        state      <= C_COMMAND;
        op         <= OP_APPLY;
        request    <= ~request;
        data_apply <= 1'b1;
        timer      <= '0;
      end
    end
  end

  // Register reads, data on the cycle after reg_re. The window width and the wrong words of a lane
  // are read from the datapath, which holds them from the end of the sweep and of the verify
  // until the next ones. They may move while busy is high, so they read 0 then.
  logic [31:0] read_value;
  logic [3:0]  group, lane;
  assign group = reg_addr[7:4];
  assign lane  = reg_addr[3:0];

  always_comb begin
    read_value = '0;
    case (group)
      4'h0: begin
        case (lane)
          4'h0: read_value = {26'b0, sideband, 1'b0, waking && busy, state == C_IDLE, !waking && busy};
          4'h1: read_value = {26'b0, busy, link_up, status};
          4'h2: read_value = {24'b0, events};
          4'h3: read_value = {5'b0, lock_cycles, 12'b0, timeout_step};
          4'h4: read_value = {26'b0, steps};
          4'h5: read_value = {16'b0, lane_mask};
          4'h6: read_value = {16'b0, last_sequence_cycles};
          4'h7: read_value = {measure_cycles, measure_result, 1'b0, measure_scan, 1'b0, measure_outcome};
          4'h8: read_value = {2'b0, measure_codes};
          default: read_value = '0;
        endcase
      end
      4'h1: read_value = {19'b0, keep_trim[5*lane+:5], 6'b0, keep_phase[2*lane+:2]};
      4'h2: read_value = {22'b0, keep_delay[2*lane+:2], 4'b0, keep_slip[4*lane+:4]};
      4'h3: read_value = {11'b0, busy ? 13'b0 : {verify_errors[5*lane+:5], window_width[8*lane+:8]}, 4'b0,
                          lane_mask[lane], lane_verify_bad[lane], lane_align_bad[lane], lane_no_window[lane]};
      default: read_value = '0;
    endcase
  end

  always_ff @(posedge clk_local or negedge rst_local_n) begin
    if (!rst_local_n) reg_rdata <= '0;
    else if (reg_re) reg_rdata <= read_value;
  end

endmodule
