// HASP control logic

module hasp_ctrl (
  input  logic       clk_ref,
  input  logic       clk_pre,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       wide,
  input  logic       ref_lost,
  input  logic       reg_req,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [3:0] band,
  output logic       swap,
  output logic       div2,
  output logic [2:0] gear_p,
  output logic [2:0] gear_i,
  output logic       run,
  output logic       pd_en,
  output logic       pp_en,
  output logic       pi_en,
  output logic       cal,
  output logic       cal_up,
  output logic       cal_dn,
  output logic       preset,
  output logic       locked,
  output logic       reg_ack,
  output logic [7:0] reg_rdata
);

  // state codes
  localparam logic [2:0] S_IDLE    = 3'd0;
  localparam logic [2:0] S_BAND    = 3'd1;
  localparam logic [2:0] S_STEP    = 3'd2;
  localparam logic [2:0] S_TRACK   = 3'd3;
  localparam logic [2:0] S_LOCKED  = 3'd4;
  localparam logic [2:0] S_FAIL    = 3'd5;
  localparam logic [2:0] S_STANDBY = 3'd6;

  // count phases
  localparam logic [2:0] P_SETTLE = 3'd0;
  localparam logic [2:0] P_OPEN   = 3'd1;
  localparam logic [2:0] P_CLOSE  = 3'd2;
  localparam logic [2:0] P_SIZE   = 3'd3;
  localparam logic [2:0] P_APPLY  = 3'd4;

  // register addresses
  localparam logic [2:0] A_TARGET  = 3'd0;
  localparam logic [2:0] A_CONTROL = 3'd1;
  localparam logic [2:0] A_STATUS  = 3'd2;
  localparam logic [2:0] A_RESULT  = 3'd3;
  localparam logic [2:0] A_GAIN    = 3'd4;
  localparam logic [2:0] A_WINDOW  = 3'd5;
  localparam logic [2:0] A_STEP    = 3'd6;
  localparam logic [2:0] A_MEASURE = 3'd7;

  // sequencer timing in reference cycles
  localparam int SETTLE_START = 3;
  localparam int SETTLE_BAND  = 2;
  localparam int SETTLE_STEP  = 2;
  localparam int CLOSE_LIMIT  = 16;
  localparam int SHORT_COUNT  = 32;
  localparam int LONG_COUNT   = 128;
  localparam int STEP_LIMIT   = 4;
  localparam int HAND_OVER    = 3;
  localparam int MEASURE_MIN  = 4;
  // The first step, sized from TUNING_GAIN alone, runs for at most 8 cycles. At the largest leg
  // current, 20.9 uA on 35.5 pF at ff, 105 C, 1.89 V, that keeps vint within 0.19 V of vmid, where
  // the V-to-I pair's slope is still over half its slope at vmid, and at the least, 0.27 counts a
  // cycle at ss, -40 C, 1.71 V, it still moves the ring by the 2 counts that a measurement needs.
  localparam int FIRST_MAX    = 8;
  // clk_ref is high for one fs period, so the falling edge comes 0.2 of a cycle in. A pulse cut
  // there lasts 26/128 of a cycle, and a step whose fraction lies from 13/128 to 77/128 of a
  // cycle is cut; below it the pulse ends a cycle sooner, above it a cycle later.
  localparam int CUT_LENGTH   = 26;
  localparam int CUT_FROM     = 13;
  localparam int CUT_TO       = 77;
  localparam int LOCK_CYCLES  = 32;
  localparam int LOSS_WIDE    = 4;
  localparam int RELOCK_LIMIT = 250;
  localparam int LONG_STANDBY = 2500;

  // Counts read in half-counts, the sum of a rising-edge and a falling-edge counter.
  localparam int EDGE_BITS  = 10;
  localparam int COUNT_BITS = 11;
  localparam int TIMER_BITS = 14;

  // registers of the port
  logic [3:0] target;
  logic       enable;
  logic       standby;
  logic [7:0] gain;
  logic [3:0] window_acquire;
  logic [3:0] window_relock;
  logic       lost_sticky;
  logic       refused_sticky;
  logic       target_written;
  logic       recalibrate;

  // sequencer
  logic [2:0]  state;
  logic [2:0]  phase;
  logic [TIMER_BITS-1:0] timer;
  logic [3:0]  target_active;
  logic        locked_hold;
  logic        detector_on;
  logic        pumps_on;
  logic        lost_pulse;

  // band search
  logic [1:0]  probe_bit;
  logic [3:0]  best_band;
  logic [COUNT_BITS-1:0] best_distance;

  // integral steps
  logic [2:0]  steps;
  logic [COUNT_BITS-1:0] step_error;
  logic        step_up;
  logic [COUNT_BITS-1:0] last_count;
  logic [20:0]           last_length;
  logic        last_up;
  logic [1:0]  doubling;
  logic        first_capped;

  // measured step
  logic        size_busy;
  logic [20:0] size_rest;
  logic [19:0] size_divisor;
  logic [9:0]  size_quotient;
  logic [3:0]  size_bit;
  logic        size_over;
  logic [9:0]  measured_gain;
  logic        measured;
  logic        clamped;
  logic [7:0]  gain_used;
  logic [7:0]  step_gain;

  // calibration pulse: held from a rising edge, cut at the falling edge of its last cycle when trimmed
  logic        cal_up_hold;
  logic        cal_dn_hold;
  logic        cal_trim;
  logic        cal_cut;

  // tracking
  logic [1:0]  track_step;
  logic [2:0]  gear_index;
  logic        relock_ladder;
  logic [3:0]  fill;
  logic [15:0] wide_history;
  logic [14:0] up_history;
  logic [5:0]  clean_cycles;
  logic        confirm;
  logic        confirming;
  logic [7:0]  relock_cycles;

  // standby
  logic [11:0] standby_cycles;
  logic        force_band;
  logic        frequency_held;

  // detector samples
  logic wide_sample;
  logic fb_sample;

  // counter hand-over
  logic                  count_gate;
  logic                  gate_rise1;
  logic                  gate_rise2;
  logic                  gate_fall1;
  logic                  gate_fall2;
  logic                  done_pre;
  logic                  done_fall;
  logic [EDGE_BITS-1:0]  count_rise;
  logic [EDGE_BITS-1:0]  count_fall;
  logic                  done_ref1;
  logic                  done_ref2;
  logic                  busy_seen;

  // reference loss
  logic ref_flag;
  logic ref_sync1;
  logic ref_sync2;
  logic ref_acted;
  logic ref_pending;
  logic ref_clear;

  // register port
  logic req_sync1;
  logic req_sync2;

  // negative-edge enables
  logic pd_hold;
  logic pp_hold;
  logic pi_hold;

  function automatic logic code_valid(input logic [3:0] k);
    return (k <= 4'd9) && (k != 4'd2) && (k != 4'd7);
  endfunction

  function automatic logic [4:0] ones(input logic [15:0] bits);
    logic [4:0] total;
    total = '0;
    for (int i = 0; i < 16; i++)
      total = total + {4'd0, bits[i]};
    return total;
  endfunction

  function automatic logic [2:0] integral_gear(input logic [2:0] index);
    case (index)
      3'd0:    return 3'd7;
      3'd1:    return 3'd5;
      3'd2:    return 3'd3;
      3'd3:    return 3'd2;
      3'd4:    return 3'd1;
      default: return 3'd0;
    endcase
  endfunction

  // Mode and target counts

  logic [COUNT_BITS-1:0] target_short;
  logic [COUNT_BITS-1:0] target_long;
  logic                  swap_next;
  logic                  div2_next;

  // expected half-counts for fVCO = 575 + 25k MHz
  assign target_short = COUNT_BITS'(92) + {5'd0, target_active, 2'b00};
  assign target_long  = COUNT_BITS'(368) + {3'd0, target_active, 4'b0000};

  // decode swap and div2 from the written code
  assign swap_next = (target == 4'd0) || (target == 4'd1) || (target == 4'd5) || (target == 4'd6);
  assign div2_next = (target == 4'd0) || (target == 4'd4) || (target == 4'd5) || (target == 4'd9);

  // Counter on both edges of clk_pre

  // Each edge has its own gate synchroniser. A falling-edge counter gated on the rising-edge
  // window would see exactly as many edges as the rising one and add no resolution.
  always_ff @(posedge clk_pre or negedge rst_n) begin
    if (!rst_n) begin
      gate_rise1 <= 1'b0;
      gate_rise2 <= 1'b0;
      done_pre   <= 1'b1;
      count_rise <= '0;
    end else begin
      gate_rise1 <= count_gate;
      gate_rise2 <= gate_rise1;
      done_pre   <= !gate_rise2;

      // restart on the first edge of a window, then count and saturate
      if (gate_rise2) begin
        if (done_pre)
          count_rise <= EDGE_BITS'(1);
        else if (count_rise != '1)
          count_rise <= count_rise + 1'b1;
      end
    end
  end

  always_ff @(negedge clk_pre or negedge rst_n) begin
    if (!rst_n) begin
      gate_fall1 <= 1'b0;
      gate_fall2 <= 1'b0;
      done_fall  <= 1'b1;
      count_fall <= '0;
    end else begin
      gate_fall1 <= count_gate;
      gate_fall2 <= gate_fall1;
      done_fall  <= !gate_fall2;

      if (gate_fall2) begin
        if (done_fall)
          count_fall <= EDGE_BITS'(1);
        else if (count_fall != '1)
          count_fall <= count_fall + 1'b1;
      end
    end
  end

  // bring the done flag back to clk_ref
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      done_ref1 <= 1'b1;
      done_ref2 <= 1'b1;
    end else begin
      done_ref1 <= done_pre;
      done_ref2 <= done_ref1;
    end
  end

  logic                  measuring;
  logic                  count_ready;
  logic                  count_valid;
  logic [COUNT_BITS-1:0] count;

  // A window that never cleared the done flag saw no clk_pre edge, so it reads as zero. The
  // falling-edge window closes within one and a half clk_pre periods of the rising one, well
  // before done_pre has passed its two flops.
  assign count_valid = done_ref2 && busy_seen;
  assign measuring   = state == S_BAND || state == S_STEP || (state == S_TRACK && confirming);
  assign count_ready = measuring && phase == P_CLOSE && (count_valid || timer == '0);
  assign count       = count_valid ? {1'b0, count_rise} + {1'b0, count_fall} : '0;

  // Reference loss

  // Set without a clock because clk_ref stops while ref_lost is high. The reset is
  // synchronous because Yosys maps one asynchronous load a flop, so rst_n must see
  // clk_ref edges to clear this flag and the sticky STATUS bit.
  always_ff @(posedge clk_ref or posedge ref_lost) begin
    if (ref_lost)
      ref_flag <= 1'b1;
    else if (!rst_n || ref_clear)
      ref_flag <= 1'b0;
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      ref_sync1 <= 1'b0;
      ref_sync2 <= 1'b0;
      ref_acted <= 1'b0;
    end else begin
      ref_sync1 <= ref_flag;
      ref_sync2 <= ref_sync1;
      ref_acted <= ref_sync2;
    end
  end

  // act once on each loss, and release the flag only once the pumps are off
  assign ref_pending = ref_sync2 && !ref_acted;
  assign ref_clear   = ref_acted && !pp_hold && !pi_hold;

  // Register port

  logic       ref_lost_sticky;
  logic [7:0] status;
  logic [7:0] result;

  assign status = {state, ref_lost_sticky, refused_sticky, state == S_FAIL, lost_sticky, locked};
  assign result = {2'b00, div2, swap, band};

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      req_sync1 <= 1'b0;
      req_sync2 <= 1'b0;
    end else begin
      req_sync1 <= reg_req;
      req_sync2 <= req_sync1;
    end
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      reg_ack        <= 1'b0;
      reg_rdata      <= 8'h00;
      target         <= 4'd9;
      enable         <= 1'b0;
      standby        <= 1'b0;
      gain           <= 8'd16;
      window_acquire <= 4'd8;
      window_relock  <= 4'd4;
      lost_sticky    <= 1'b0;
      refused_sticky <= 1'b0;
      target_written <= 1'b0;
      recalibrate    <= 1'b0;
    end else begin
      target_written <= 1'b0;
      recalibrate    <= 1'b0;

      // set sticky bits from the sequencer
      if (lost_pulse)
        lost_sticky <= 1'b1;

      // serve one access per request
      if (req_sync2 && !reg_ack) begin
        reg_ack <= 1'b1;
        if (reg_we) begin
          case (reg_addr)
            A_TARGET: begin
              if (code_valid(reg_wdata[3:0])) begin
                target         <= reg_wdata[3:0];
                target_written <= 1'b1;
              end else begin
                refused_sticky <= 1'b1;
              end
            end
            A_CONTROL: begin
              enable      <= reg_wdata[0];
              standby     <= reg_wdata[1];
              recalibrate <= reg_wdata[2];
            end
            A_STATUS: begin
              if (reg_wdata[1] && !lost_pulse)
                lost_sticky <= 1'b0;
              if (reg_wdata[3])
                refused_sticky <= 1'b0;
            end
            A_GAIN:   gain <= reg_wdata;
            A_WINDOW: {window_relock, window_acquire} <= reg_wdata;
            default: ;
          endcase
        end else begin
          case (reg_addr)
            A_TARGET:  reg_rdata <= {4'd0, target};
            A_CONTROL: reg_rdata <= {6'd0, standby, enable};
            A_STATUS:  reg_rdata <= status;
            A_RESULT:  reg_rdata <= result;
            A_GAIN:    reg_rdata <= gain;
            A_WINDOW:  reg_rdata <= {window_relock, window_acquire};
            A_STEP:    reg_rdata <= step_gain;
            A_MEASURE: reg_rdata <= {5'd0, doubling != 2'd0, clamped, measured};
            default:   reg_rdata <= 8'h00;
          endcase
        end
      end else if (!req_sync2 && reg_ack) begin
        reg_ack <= 1'b0;
      end
    end
  end

  // sticky reference-loss bit
  always_ff @(posedge clk_ref or posedge ref_lost) begin
    if (ref_lost)
      ref_lost_sticky <= 1'b1;
    else if (!rst_n || (req_sync2 && !reg_ack && reg_we && reg_addr == A_STATUS && reg_wdata[4]))
      ref_lost_sticky <= 1'b0;
  end

  // Detector samples and gear rule

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      wide_sample <= 1'b0;
      fb_sample   <= 1'b0;
    end else begin
      wide_sample <= wide;
      fb_sample   <= fb;
    end
  end

  logic        up_sample;
  logic [15:0] wide_next;
  logic [14:0] up_next;
  logic [3:0]  fill_next;
  logic [3:0]  window;
  logic [15:0] window_mask;
  logic [4:0]  up_count;
  logic        gear_leave;
  logic        loss;

  // A high fb at the reference edge is a DOWN pulse unless swap is set.
  assign up_sample = !(fb_sample ^ swap);

  assign wide_next = {wide_history[14:0], wide_sample};
  assign up_next   = {up_history[13:0], up_sample};
  assign fill_next = (fill == 4'd15) ? fill : fill + 1'b1;

  // choose the window of the ladder in use, at least one cycle
  assign window      = (relock_ladder ? window_relock : window_acquire) == 4'd0 ? 4'd1 :
                       (relock_ladder ? window_relock : window_acquire);
  assign window_mask = (16'd1 << window) - 16'd1;
  assign up_count    = ones({1'b0, up_next} & window_mask);

  // leave a gear after W quiet cycles with UP and DOWN within two
  assign gear_leave = (fill_next >= window)
                   && ((wide_next & window_mask) == 16'd0)
                   && ({up_count, 1'b0} <= {1'b0, window} + 5'd2)
                   && ({up_count, 1'b0} + 5'd2 >= {1'b0, window});

  assign loss = ones(wide_next) >= 5'(LOSS_WIDE);

  // Sequencer

  logic [COUNT_BITS:0]   error_long;
  logic [COUNT_BITS-1:0] error_size;
  logic [COUNT_BITS-1:0] distance;
  logic [COUNT_BITS:0]   change;
  logic [COUNT_BITS-1:0] change_size;
  logic                  change_toward;
  logic                  change_used;
  logic                  undershoot;
  logic [9:0]            gain_doubled;
  logic                  size_start;
  logic [9:0]            gain_fine;
  logic [20:0]           step_product;
  logic [TIMER_BITS:0]   step_spanned;
  logic                  step_cut;
  logic [TIMER_BITS:0]   step_cycles;
  logic                  step_trim;
  logic [20:0]           step_length;
  logic [3:0]            nearest_band;
  logic [3:0]            probe_mask;
  logic                  restart;
  logic                  long_standby;
  logic                  lock_done;
  logic                  relock_expired;

  assign error_long     = {1'b0, count} - {1'b0, target_long};
  assign error_size     = error_long[COUNT_BITS] ? COUNT_BITS'(-error_long) : error_long[COUNT_BITS-1:0];
  assign distance       = (count >= target_short) ? count - target_short : target_short - count;
  // A gain in cycles per count is also half-cycles per half-count. TUNING_GAIN and STEP_GAIN hold it
  // in unsigned 4.4, and the step is sized from it in 4.6, from an error in half-counts, in 1/128 of a
  // reference cycle.
  assign gain_doubled   = {2'd0, gain} << doubling;
  assign gain_used      = gain_doubled > 10'd255 ? 8'd255 : gain_doubled[7:0];
  assign gain_fine      = measured ? measured_gain : {gain_used, 2'b00};
  assign step_gain      = measured ? measured_gain[9:2] + {7'd0, measured_gain[1] && measured_gain[9:2] != 8'd255}
                                   : gain_used;
  assign step_product   = step_error * gain_fine;
  assign step_cut       = step_product[6:0] >= 7'(CUT_FROM) && step_product[6:0] < 7'(CUT_TO);
  assign step_spanned   = {1'b0, step_product[20:7]} + {14'd0, step_product[6:0] >= 7'(CUT_FROM)};
  assign step_cycles    = (steps == 3'd1 && step_spanned > (TIMER_BITS+1)'(FIRST_MAX))
                          ? (TIMER_BITS+1)'(FIRST_MAX) : step_spanned;
  assign step_trim      = step_cut && step_cycles == step_spanned;
  assign step_length    = step_trim ? {step_cycles[TIMER_BITS-1:0] - 1'b1, 7'd0} + 21'(CUT_LENGTH) : {step_cycles, 7'd0};

  // A step's change counts only in its own direction and from 2 counts (4 half-counts) up. A
  // smaller change in that direction that leaves the count on the same side of target doubles
  // the gain.
  assign change         = {1'b0, count} - {1'b0, last_count};
  assign change_size    = change[COUNT_BITS] ? COUNT_BITS'(-change) : change[COUNT_BITS-1:0];
  assign change_toward  = last_length != '0 && change_size != '0 && change[COUNT_BITS] != last_up;
  assign change_used    = change_toward && change_size >= COUNT_BITS'(MEASURE_MIN);
  assign undershoot     = change_toward && !change_used && error_long[COUNT_BITS] == last_up;
  assign nearest_band   = (distance < best_distance) ? band : best_band;
  assign probe_mask     = 4'd1 << probe_bit;
  assign restart        = target_written || recalibrate;
  assign long_standby   = standby_cycles > 12'(LONG_STANDBY);
  assign lock_done      = track_step == 2'd2 && gear_index == 3'd5 && !wide_sample
                       && clean_cycles == 6'(LOCK_CYCLES - 1);
  assign relock_expired = confirm && relock_cycles == 8'(RELOCK_LIMIT - 1);

  logic go_idle;
  logic go_band;
  logic go_step;
  logic go_track;
  logic go_locked;
  logic go_fail;
  logic go_standby;
  logic go_lost;
  logic track_relock;
  logic mode_change;

  // choose the next state
  always_comb begin
    go_idle      = 1'b0;
    go_band      = 1'b0;
    go_step      = 1'b0;
    go_track     = 1'b0;
    go_locked    = 1'b0;
    go_fail      = 1'b0;
    go_standby   = 1'b0;
    go_lost      = 1'b0;
    track_relock = 1'b0;
    mode_change  = 1'b1;

    if (!enable) begin
      go_idle = state != S_IDLE;
    end else if (state == S_IDLE) begin
      go_standby = standby;
      go_band    = !standby;
    end else if (state == S_STANDBY) begin
      if (!standby) begin
        go_band      = force_band || restart || long_standby;
        go_track     = !go_band;
        track_relock = frequency_held;
      end
    end else if (standby) begin
      go_standby = 1'b1;
    end else if (restart) begin
      go_band = 1'b1;
    end else if (ref_pending && (state == S_BAND || state == S_STEP)) begin
      go_band = 1'b1;
    end else if (ref_pending && (state == S_TRACK || state == S_LOCKED)) begin
      go_track = 1'b1;
      go_lost  = 1'b1;
    end else begin
      mode_change = 1'b0;
      case (state)
        S_BAND: go_step = count_ready && probe_bit == 2'd0;
        S_STEP: begin
          go_track = count_ready && error_size <= COUNT_BITS'(HAND_OVER);
          go_fail  = count_ready && error_size > COUNT_BITS'(HAND_OVER) && steps == 3'(STEP_LIMIT);
        end
        S_TRACK: begin
          if (relock_expired) begin
            go_band = 1'b1;
          end else if (confirming) begin
            go_locked = count_ready && distance <= COUNT_BITS'(2);
            go_band   = count_ready && distance > COUNT_BITS'(2);
          end else begin
            go_locked = lock_done && !confirm;
          end
        end
        S_LOCKED: begin
          go_track = loss;
          go_lost  = loss;
        end
        default: ;
      endcase
    end
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state          <= S_IDLE;
      phase          <= P_SETTLE;
      timer          <= '0;
      target_active  <= 4'd9;
      band           <= 4'd0;
      swap           <= 1'b0;
      div2           <= 1'b0;
      gear_p         <= 3'd0;
      gear_i         <= 3'd0;
      run            <= 1'b0;
      cal            <= 1'b0;
      cal_up_hold    <= 1'b0;
      cal_dn_hold    <= 1'b0;
      preset         <= 1'b1;
      locked_hold    <= 1'b0;
      detector_on    <= 1'b0;
      pumps_on       <= 1'b0;
      lost_pulse     <= 1'b0;
      probe_bit      <= 2'd3;
      best_band      <= 4'd0;
      best_distance  <= '1;
      steps          <= 3'd0;
      step_error     <= '0;
      step_up        <= 1'b0;
      last_count     <= '0;
      last_length    <= '0;
      first_capped   <= 1'b0;
      cal_trim       <= 1'b0;
      last_up        <= 1'b0;
      doubling       <= 2'd0;
      track_step     <= 2'd0;
      gear_index     <= 3'd0;
      relock_ladder  <= 1'b0;
      fill           <= 4'd0;
      wide_history   <= 16'd0;
      up_history     <= 15'd0;
      clean_cycles   <= 6'd0;
      confirm        <= 1'b0;
      confirming     <= 1'b0;
      relock_cycles  <= 8'd0;
      standby_cycles <= 12'd0;
      force_band     <= 1'b0;
      frequency_held <= 1'b0;
      count_gate     <= 1'b0;
      busy_seen      <= 1'b0;
    end else begin
      lost_pulse <= go_lost && state == S_LOCKED;

      // run the count phases
      if (measuring) begin
        case (phase)
          P_SETTLE: begin
            if (timer == '0) begin
              phase      <= P_OPEN;
              count_gate <= 1'b1;
              busy_seen  <= 1'b0;
              timer      <= TIMER_BITS'((state == S_STEP ? LONG_COUNT : SHORT_COUNT) - 1);
            end else begin
              timer <= timer - 1'b1;
            end
          end
          P_OPEN: begin
            if (!done_ref2)
              busy_seen <= 1'b1;
            if (timer == '0) begin
              phase      <= P_CLOSE;
              count_gate <= 1'b0;
              timer      <= TIMER_BITS'(CLOSE_LIMIT - 1);
            end else begin
              timer <= timer - 1'b1;
            end
          end
          P_CLOSE: begin
            if (!done_ref2)
              busy_seen <= 1'b1;
            if (!count_ready)
              timer <= timer - 1'b1;
          end
          P_APPLY: begin
            if (timer == '0) begin
              cal_up_hold <= 1'b0;
              cal_dn_hold <= 1'b0;
              phase       <= P_SETTLE;
              timer       <= TIMER_BITS'(SETTLE_STEP - 1);
            end else begin
              timer <= timer - 1'b1;
            end
          end
        endcase
      end

      // hold the ring stopped and time the standby
      if (state == S_STANDBY) begin
        run <= 1'b0;
        if (standby_cycles != '1)
          standby_cycles <= standby_cycles + 1'b1;
        if (restart)
          force_band <= 1'b1;
      end

      // each state's own work
      if (!mode_change) begin
        case (state)

          S_BAND: begin
            if (count_ready) begin
              if (distance < best_distance) begin
                best_distance <= distance;
                best_band     <= band;
              end

              // keep the bit while the count is at or below target
              if (probe_bit != 2'd0) begin
                band      <= ((count <= target_short) ? band : band & ~probe_mask) | (probe_mask >> 1);
                probe_bit <= probe_bit - 1'b1;
                phase     <= P_SETTLE;
                timer     <= TIMER_BITS'(SETTLE_BAND - 1);
              end
            end
          end

          S_STEP: begin
            // hold the error, and keep the count for the next measurement
            if (count_ready && !go_track && !go_fail) begin
              steps      <= steps + 1'b1;
              step_error <= error_size;
              step_up    <= error_long[COUNT_BITS];
              last_count <= count;
              phase      <= P_SIZE;

              // Double the gain after an unmeasured undershoot, up to 4 times TUNING_GAIN. A first
              // step held to FIRST_MAX cycles that moved the ring by under 2 counts shows a gain of
              // over 4 cycles a count, so the gain goes to 4 times TUNING_GAIN at once.
              if (steps != 3'd0 && !measured && undershoot && doubling != 2'd2)
                doubling <= first_capped ? 2'd2 : doubling + 1'b1;
            end

            // size the step once a measurement under way is done
            if (phase == P_SIZE && !size_busy) begin
              last_length  <= step_length;
              last_up      <= step_up;
              first_capped <= step_cycles != step_spanned;

              // A higher vint raises the frequency, so a low count steps up. The pulse spans
              // step_cycles from a rising edge, and a cut step ends at the falling edge of its last.
              if (step_cycles == '0) begin
                phase <= P_SETTLE;
                timer <= TIMER_BITS'(SETTLE_STEP - 1);
              end else begin
                phase       <= P_APPLY;
                timer       <= TIMER_BITS'(step_cycles - 1'b1);
                cal_trim    <= step_trim;
                cal_up_hold <= step_up;
                cal_dn_hold <= !step_up;
              end
            end
          end

          S_TRACK: begin
            if (confirm)
              relock_cycles <= relock_cycles + 1'b1;

            // detector first, pumps one cycle later and not before a reference loss is cleared
            if (track_step == 2'd0) begin
              track_step  <= 2'd1;
              detector_on <= 1'b1;
            end else if (track_step == 2'd1 && !ref_sync2) begin
              track_step <= 2'd2;
              pumps_on   <= 1'b1;
            end

            if (track_step == 2'd2 && !confirming) begin
              wide_history <= wide_next;
              up_history   <= up_next;
              fill         <= fill_next;

              // step down the ladder
              if (gear_index != 3'd5) begin
                if (gear_leave) begin
                  gear_index   <= gear_index + 1'b1;
                  gear_p       <= 3'd4 - gear_index;
                  gear_i       <= relock_ladder ? 3'd0 : integral_gear(gear_index + 1'b1);
                  fill         <= 4'd0;
                  clean_cycles <= 6'd0;
                end

              // count quiet cycles at x1, then confirm the frequency after a loss
              end else if (wide_sample) begin
                clean_cycles <= 6'd0;
              end else if (lock_done) begin
                if (confirm) begin
                  confirming <= 1'b1;
                  cal        <= 1'b1;
                  phase      <= P_SETTLE;
                  timer      <= TIMER_BITS'(SETTLE_START - 1);
                end
              end else begin
                clean_cycles <= clean_cycles + 1'b1;
              end
            end
          end

          S_LOCKED: wide_history <= wide_next;

          default: ;
        endcase
      end

      // entry actions
      if (go_idle) begin
        state          <= S_IDLE;
        run            <= 1'b0;
        cal            <= 1'b0;
        cal_up_hold    <= 1'b0;
        cal_dn_hold    <= 1'b0;
        preset         <= 1'b1;
        detector_on    <= 1'b0;
        pumps_on       <= 1'b0;
        locked_hold    <= 1'b0;
        count_gate     <= 1'b0;
        gear_p         <= 3'd0;
        gear_i         <= 3'd0;
        confirm        <= 1'b0;
        confirming     <= 1'b0;
        force_band     <= 1'b0;
        frequency_held <= 1'b0;
      end

      if (go_band) begin
        state          <= S_BAND;
        target_active  <= target;
        swap           <= swap_next;
        div2           <= div2_next;
        band           <= 4'd8;
        probe_bit      <= 2'd3;
        best_band      <= 4'd8;
        best_distance  <= '1;
        steps          <= 3'd0;
        last_length    <= '0;
        first_capped   <= 1'b0;
        doubling       <= 2'd0;
        run            <= 1'b1;
        cal            <= 1'b1;
        cal_up_hold    <= 1'b0;
        cal_dn_hold    <= 1'b0;
        preset         <= 1'b1;
        detector_on    <= 1'b0;
        pumps_on       <= 1'b0;
        locked_hold    <= 1'b0;
        gear_p         <= 3'd0;
        gear_i         <= 3'd0;
        count_gate     <= 1'b0;
        phase          <= P_SETTLE;
        timer          <= TIMER_BITS'(SETTLE_START - 1);
        confirm        <= 1'b0;
        confirming     <= 1'b0;
        force_band     <= 1'b0;
        frequency_held <= 1'b0;
      end

      if (go_step) begin
        state  <= S_STEP;
        band   <= nearest_band;
        preset <= 1'b0;
        phase  <= P_SETTLE;
        timer  <= TIMER_BITS'(SETTLE_STEP - 1);
      end

      // a loss of lock runs the acquisition ladder and confirms the count
      if (go_track) begin
        state         <= S_TRACK;
        run           <= 1'b1;
        cal           <= 1'b0;
        cal_up_hold   <= 1'b0;
        cal_dn_hold   <= 1'b0;
        preset        <= 1'b0;
        detector_on   <= 1'b0;
        pumps_on      <= 1'b0;
        locked_hold   <= 1'b0;
        count_gate    <= 1'b0;
        track_step    <= 2'd0;
        gear_index    <= 3'd0;
        relock_ladder <= track_relock;
        gear_p        <= 3'd5;
        gear_i        <= track_relock ? 3'd0 : 3'd7;
        fill          <= 4'd0;
        clean_cycles  <= 6'd0;
        confirming    <= 1'b0;
        relock_cycles <= 8'd0;
        if (state == S_STEP)
          confirm <= 1'b0;
        if (go_lost)
          confirm <= 1'b1;
      end

      if (go_locked) begin
        state          <= S_LOCKED;
        locked_hold    <= 1'b1;
        cal            <= 1'b0;
        count_gate     <= 1'b0;
        confirm        <= 1'b0;
        confirming     <= 1'b0;
        frequency_held <= 1'b0;
        wide_history   <= 16'd0;
      end

      if (go_fail) begin
        state  <= S_FAIL;
        run    <= 1'b0;
        cal    <= 1'b0;
        preset <= 1'b1;
      end

      // stop the pumps here and the ring on the next edge
      if (go_standby) begin
        state          <= S_STANDBY;
        standby_cycles <= 12'd0;
        cal            <= 1'b0;
        cal_up_hold    <= 1'b0;
        cal_dn_hold    <= 1'b0;
        preset         <= 1'b0;
        detector_on    <= 1'b0;
        pumps_on       <= 1'b0;
        locked_hold    <= 1'b0;
        count_gate     <= 1'b0;
        confirming     <= 1'b0;
        force_band     <= restart || (state != S_LOCKED && state != S_TRACK);
        if (state == S_LOCKED)
          frequency_held <= 1'b1;
      end
    end
  end

  // Measured step

  logic [20:0] size_numerator;
  logic        size_take;
  logic [9:0]  size_next;
  logic [9:0]  gain_low;
  logic [11:0] gain_high;

  // The gain is the applied length in 1/128 cycle over the change in half-counts, which is
  // 64 x half-cycles / half-counts in 4.6, rounded. Ten restoring steps give its
  // quotient, and a quotient of 1024 or more is found before the first step.
  assign size_start     = state == S_STEP && !mode_change && count_ready && !go_track && !go_fail
                       && steps != 3'd0 && !measured && change_used;
  assign size_numerator = last_length + {11'd0, change_size[COUNT_BITS-1:1]};
  assign size_take      = size_rest >= {1'b0, size_divisor};
  assign size_next      = {size_quotient[8:0], size_take};
  assign gain_low       = gain < 8'd4 ? 10'd4 : {2'd0, gain};
  assign gain_high      = {gain, 4'b0000};

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      size_busy     <= 1'b0;
      size_rest     <= '0;
      size_divisor  <= '0;
      size_quotient <= '0;
      size_bit      <= '0;
      size_over     <= 1'b0;
      measured_gain <= '0;
      measured      <= 1'b0;
      clamped       <= 1'b0;
    end else if (go_band) begin
      size_busy <= 1'b0;
      measured  <= 1'b0;
      clamped   <= 1'b0;
    end else if (size_start) begin
      size_busy     <= 1'b1;
      size_rest     <= size_numerator;
      size_divisor  <= {change_size, 9'd0};
      size_quotient <= '0;
      size_bit      <= 4'd9;
      size_over     <= size_numerator >= {change_size, 10'd0};
    end else if (size_busy) begin
      if (size_take)
        size_rest <= size_rest - {1'b0, size_divisor};
      size_divisor  <= size_divisor >> 1;
      size_quotient <= size_next;
      size_bit      <= size_bit - 1'b1;

      // clamp to 0.25 to 4 times TUNING_GAIN, and to 255/16
      if (size_bit == '0) begin
        size_busy <= 1'b0;
        measured  <= 1'b1;
        if (size_over || {2'd0, size_next} > gain_high || size_next > 10'd1020) begin
          measured_gain <= gain_high > 12'd1020 ? 10'd1020 : gain_high[9:0];
          clamped       <= 1'b1;
        end else if (size_next < gain_low) begin
          measured_gain <= gain_low;
          clamped       <= 1'b1;
        end else begin
          measured_gain <= size_next;
        end
      end
    end
  end

  // Enables on the falling clk_ref edge

  // Detector and pump enables change 8 ns after the reference edge, because clk_ref is high for
  // one fs period. An enable within 4 ns of the edge can pair each late feedback edge with the
  // next reference. After a wake the integral pump is off in each cycle that follows a wide
  // one until the relock ladder reaches x1, so the wide pulses of a ring restarted far from its
  // phase do not move vint off the frequency that standby held.
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      pd_hold <= 1'b0;
      pp_hold <= 1'b0;
      pi_hold <= 1'b0;
    end else begin
      pd_hold <= detector_on;
      pp_hold <= pumps_on;
      pi_hold <= pumps_on && !(relock_ladder && gear_index != 3'd5 && wide_sample);
    end
  end

  // A trimmed pulse ends here, 8 ns into its last cycle. The cut falls on the next falling edge,
  // after the rising edge has ended the pulse.
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      cal_cut <= 1'b0;
    else
      cal_cut <= state == S_STEP && phase == P_APPLY && timer == '0 && cal_trim;
  end

  assign cal_up = cal_up_hold && !cal_cut;
  assign cal_dn = cal_dn_hold && !cal_cut;

  // gate pumps and lock with the reference loss, no clock needed
  assign pd_en  = pd_hold;
  assign pp_en  = pp_hold && !ref_lost && !ref_flag;
  assign pi_en  = pi_hold && !ref_lost && !ref_flag;
  assign locked = locked_hold && !ref_lost && !ref_flag;

endmodule
