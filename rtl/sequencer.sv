// Start-up sequencer, band search and lock detector in the reference domain.
// After BIAS and PRESET the band is found by successive approximation (MSB first, divided edges
// counted over 16 reference cycles per trial). Band c+1 is then counted over 64 cycles, then its
// neighbour on the target's side, and the nearer is kept. An end band that misses by more than 2
// counts moves the ring's current range one step that way, if one is left, and the search runs
// again; a range never moves back within one calibration, and with no range left an end band is kept
// up to 8 counts off. The loop then closes and is declared locked after 32 clean cycles. Loss of
// lock returns to ACQUIRE, a railed control voltage or the ACQUIRE time-out to PRESET and a new
// search, and loss of reference parks the loop in HOLDOVER until the reference is back. Whether the
// band is kept through it is judged by the divtap domain at the stop, because CLOSE can end before
// the reference domain sees the flag.
module sequencer (
  input  logic       clk,
  input  logic       rst_n,

  // Configuration from the register block
  input  logic       enable,
  input  logic       manual,
  input  logic       hold,
  input  logic [3:0] band_manual,
  input  logic [1:0] range_manual,
  input  logic [4:0] ratio_next,
  input  logic [3:0] ratio_seq,
  input  logic [1:0] start_seq,

  // Synchronised observations
  input  logic [7:0] div_count,
  input  logic       late_sync,
  input  logic       rail_sync,
  input  logic       lor_sync,
  input  logic       lor_keep_sync,

  // Band and ratio moves
  input  logic       retune_busy,
  input  logic       retune_fresh,
  input  logic [3:0] retune_band,
  input  logic [1:0] retune_range,
  input  logic [4:0] retune_ratio,
  input  logic       limit_synced,
  output logic       retune_change,
  output logic [3:0] retune_band_new,
  output logic [1:0] retune_range_new,
  output logic [4:0] retune_ratio_new,
  output logic       retune_closed,
  output logic       band_reset,
  output logic       measure_restart,
  output logic       armed,
  output logic       keep_band,

  // Analog controls
  output logic       en_bias,
  output logic       en_pump,
  output logic       preset,

  // Status
  output logic [3:0] state,
  output logic [7:0] search_count,
  output logic       cal_fail,
  output logic       cal_done,
  output logic       busy,
  output logic       search_retry,
  output logic       lol_toggle,
  output logic       ratio_pending,
  output logic [3:0] ratio_seq_seen
);
  // Timing in reference cycles (25 ns)
  localparam int BIAS_CYCLES     = 80;    // 2 us for the bias and the ring to start
  localparam int BIAS_MEASURE    = 40;    // divtap rate block restarted here, ring running
  localparam int PRESET_CYCLES   = 40;    // 1 us for vint to settle on vcm
  localparam int PRESET_LIMIT    = 400;   // a dead divtap must end in a failed search, not a hang
  localparam int SETTLE_CYCLES   = 10;    // before the final counts
  localparam int TRIAL_SETTLE    = 4;     // a trial resolves 1/16, far coarser than what is left to settle
  localparam int RANGE_SETTLE    = 20;    // ictl within 0.03% of final 0.5 us after a range switch, every corner
  localparam int TRIAL_WINDOW    = 16;    // two searches fit in the cold lock's 20 us
  localparam int FINAL_WINDOW    = 64;
  localparam int ACQUIRE_TIMEOUT = 800;   // 20 us
  localparam int LOCK_CYCLES     = 32;
  localparam int LATE_LIMIT      = 4;
  localparam int RAIL_LIMIT      = 4;     // vwin comparators are slow; ignore a single-cycle blip
  localparam int SEARCH_TRIES    = 2;

  // Calibration fails when the kept band's 64-cycle count is more than 4 off 64 (flagged from
  // 5/64 = 7.8%). With adjacent bands at most 11% apart the nearer of c and c+1 is within 5.4% of
  // the target, which reads as at most 4 counts, so a band plan within its step limit never fails.
  // A kept band is then at most 7.8% off and leaves 9.2% of the 17% tuning half-range for
  // temperature (4%), supply (3%) and margin (2%).
  localparam logic [7:0] CAL_FAIL_COUNTS = 8'd4;

  // An end band that misses towards the target with no range left that way is kept up to 8 counts
  // off (12.5%). Device mismatch spreads the ring by about 2.7% rms at one setting, so the fast
  // range's band 0 at ss_hot (0.7% over the 4-count edge when nominal) would fail on many dice that
  // reach 800 MHz well inside their tuning. The smallest tuning half-range, 17%, still reaches the
  // target from 8 counts off, and a ring that does not is caught by vint_rail or the ACQUIRE time-out,
  // which end in CAL_FAIL after the second search.
  localparam logic [7:0] END_BAND_COUNTS = 8'd8;

  // An end band that misses by more than this moves the range, so that it is never kept up to 8.5%
  // off where the next range would centre the target
  localparam logic [7:0] RANGE_MOVE_COUNTS = 8'd2;
  localparam logic [1:0] RANGE_SLOW        = 2'd0;
  localparam logic [1:0] RANGE_FAST        = 2'd2;

  localparam logic [3:0] SEARCH_START_BAND = 4'd8;

  typedef enum logic [3:0] {
    OFF = 4'd0, BIAS = 4'd1, PRESET = 4'd2, SEARCH = 4'd3, CLOSE = 4'd4,
    ACQUIRE = 4'd5, LOCKED = 4'd6, CAL_FAIL = 4'd7, HOLDOVER = 4'd8
  } state_t;

  typedef enum logic [2:0] {
    MOVE, LAUNCH, MOVE_WAIT, SETTLE, COUNT, HOLD, CLOSE_MOVE
  } step_t;

  typedef enum logic [1:0] {
    TRIALS, FINAL_FIRST, FINAL_SECOND, KEEP
  } stage_t;

  state_t      current;
  state_t      return_state;
  step_t       step;
  stage_t      stage;
  logic [9:0]  timer;
  logic [3:0]  code;
  logic [3:0]  trial_bit;
  logic [3:0]  move_band;
  logic [7:0]  window_base;
  logic [7:0]  count_first;
  logic        search_mode;
  logic        moved_faster;
  logic        moved_slower;
  logic        range_settle;
  // The ratio taken at the last PRESET entry is kept here, not read back from retune, because a loss
  // of reference can leave PRESET before its move reaches retune and the next entry must send it again
  logic [4:0]  preset_ratio;
  logic [1:0]  failures;
  logic [5:0]  lock_count;
  logic [2:0]  late_run;
  logic [2:0]  rail_run;
  logic signed [2:0] slip;
  logic [7:0]  div_last;
  logic        lor_seen;
  logic [1:0]  start_seen;
  logic        start_pending;
  logic [4:0]  ratio_target;

  // Count helpers
  logic [7:0]  window_count;
  logic [7:0]  cycle_edges;
  logic signed [8:0] slip_sum;
  logic        slip_ok;

  assign window_count = div_count - window_base;
  assign cycle_edges  = div_count - div_last;
  assign slip_sum     = 9'(slip) + $signed({1'b0, cycle_edges}) - 9'sd1;
  assign slip_ok      = (slip_sum >= -9'sd1) && (slip_sum <= 9'sd1);

  logic [9:0] settle_last;

  assign settle_last = range_settle     ? 10'(RANGE_SETTLE - 1) :
                       (stage == TRIALS) ? 10'(TRIAL_SETTLE - 1) : 10'(SETTLE_CYCLES - 1);

  // Range moves at the end of a search
  logic range_faster;
  logic range_slower;

  assign range_faster = (code == 4'd0) && (search_count < 8'(FINAL_WINDOW) - RANGE_MOVE_COUNTS) &&
                        (retune_range < RANGE_FAST) && !moved_slower;
  assign range_slower = (code == 4'd15) && (search_count > 8'(FINAL_WINDOW) + RANGE_MOVE_COUNTS) &&
                        (retune_range > RANGE_SLOW) && !moved_faster;

  // The kept band is an end band that misses towards the target with no range left that way
  logic end_band_last;

  assign end_band_last = ((code == 4'd0) && (search_count < 8'(FINAL_WINDOW)) &&
                          !((retune_range < RANGE_FAST) && !moved_slower)) ||
                         ((code == 4'd15) && (search_count > 8'(FINAL_WINDOW)) &&
                          !((retune_range > RANGE_SLOW) && !moved_faster));

  function automatic logic [7:0] distance(input logic [7:0] count, input logic [7:0] target);
    distance = (count >= target) ? count - target : target - count;
  endfunction

  assign state        = current;
  // Armed once the ring's rate has been measured in the second half of BIAS (the block restarted
  // there clears fresh two cycles later), and acknowledged before PRESET
  logic active;

  assign active       = (current != OFF) && (current != BIAS);
  assign armed        = active || (current == BIAS && timer > 10'(BIAS_MEASURE + 2) && retune_fresh);
  assign busy         = (current == BIAS) || (current == PRESET) || (current == SEARCH) ||
                        (current == CLOSE) || (current == ACQUIRE);
  assign cal_fail     = (current == CAL_FAIL);
  assign search_retry = (failures == 2'd1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      current          <= OFF;
      return_state     <= PRESET;
      keep_band        <= 1'b0;
      step             <= MOVE;
      stage            <= TRIALS;
      timer            <= '0;
      code             <= '0;
      trial_bit        <= 4'b1000;
      move_band        <= SEARCH_START_BAND;
      window_base      <= '0;
      count_first      <= '0;
      search_mode      <= 1'b1;
      moved_faster     <= 1'b0;
      moved_slower     <= 1'b0;
      range_settle     <= 1'b0;
      preset_ratio     <= 5'd20;
      failures         <= '0;
      lock_count       <= '0;
      late_run         <= '0;
      rail_run         <= '0;
      slip             <= '0;
      div_last         <= '0;
      lor_seen         <= 1'b0;
      start_seen       <= '0;
      start_pending    <= 1'b0;
      ratio_target     <= 5'd20;
      ratio_pending    <= 1'b0;
      ratio_seq_seen   <= '0;
      search_count     <= '0;
      cal_done         <= 1'b0;
      lol_toggle       <= 1'b0;
      retune_change    <= 1'b0;
      retune_band_new  <= SEARCH_START_BAND;
      retune_range_new <= 2'd1;
      retune_ratio_new <= 5'd20;
      retune_closed    <= 1'b0;
      band_reset       <= 1'b0;
      measure_restart  <= 1'b0;
      en_bias          <= 1'b0;
      en_pump          <= 1'b0;
      preset           <= 1'b1;
    end else begin : advance
      state_t next;
      state_t return_next;
      logic   go_preset;
      logic   go_search;
      logic   count_done;
      logic   next_band_valid;
      logic [3:0] next_band;
      logic [3:0] code_kept;

      next            = current;
      return_next     = return_state;
      go_preset       = 1'b0;
      go_search       = !manual;
      next_band_valid = 1'b0;
      next_band       = retune_band;
      code_kept       = code;
      count_done      = 1'b0;

      retune_change   <= 1'b0;
      band_reset      <= 1'b0;
      measure_restart <= 1'b0;
      div_last        <= div_count;
      timer         <= timer + 1'b1;

      case (current)
        OFF: begin
          timer <= '0;
          if (enable) next = BIAS;
        end

        // The divtap rate is measured over the second half of BIAS, once the ring runs
        BIAS: begin
          if (timer == 10'(BIAS_MEASURE)) measure_restart <= 1'b1;
          if ((timer >= 10'(BIAS_CYCLES - 1) && armed && limit_synced) ||
              timer == 10'(PRESET_LIMIT - 1))
            go_preset = 1'b1;
        end

        PRESET:
          case (step)
            MOVE:
              if (!retune_busy && !retune_change) begin
                retune_change    <= 1'b1;
                retune_band_new  <= search_mode ? SEARCH_START_BAND :
                                    (manual ? band_manual : retune_band);
                retune_range_new <= (!search_mode && manual) ? range_manual : retune_range;
                retune_ratio_new <= preset_ratio;
                retune_closed    <= 1'b0;
                step             <= LAUNCH;
              end
            LAUNCH: step <= MOVE_WAIT;
            MOVE_WAIT:
              if (!retune_busy) begin
                if (stage == KEEP) next = CLOSE;
                else step <= HOLD;
              end
            HOLD:
              if ((timer >= 10'(PRESET_CYCLES - 1) && retune_fresh && limit_synced) ||
                  timer == 10'(PRESET_LIMIT - 1)) begin
                if (search_mode) begin
                  next        = SEARCH;
                  stage       <= TRIALS;
                  code        <= '0;
                  trial_bit   <= 4'b1000;
                  step        <= COUNT;
                  timer       <= '0;
                  window_base <= div_count;
                end else begin
                  step <= CLOSE_MOVE;
                end
              end
            CLOSE_MOVE:
              if (!retune_busy && !retune_change) begin
                retune_change    <= 1'b1;
                retune_band_new  <= retune_band;
                retune_range_new <= retune_range;
                retune_ratio_new <= retune_ratio;
                retune_closed    <= 1'b1;
                stage            <= KEEP;
                step             <= LAUNCH;
              end
            default: step <= MOVE;
          endcase

        SEARCH:
          case (step)
            COUNT: begin
              count_done = (stage == TRIALS) ? (timer == 10'(TRIAL_WINDOW - 1))
                                             : (timer == 10'(FINAL_WINDOW - 1));
              if (count_done)
                case (stage)
                  TRIALS: begin
                    if (window_count > 8'(TRIAL_WINDOW)) code_kept = code | trial_bit;
                    code <= code_kept;
                    if (trial_bit == 4'b0001) begin
                      stage     <= FINAL_FIRST;
                      next_band = (code_kept == 4'd15) ? code_kept : code_kept + 1'b1;
                    end else begin
                      trial_bit <= trial_bit >> 1;
                      next_band = code_kept | (trial_bit >> 1);
                    end
                    next_band_valid = 1'b1;
                  end
                  // A trial misjudges a band up to 1/16 faster than the target, which can leave c one
                  // band too fast. So the second count is taken on the side of c+1 where the target
                  // lies: c when c+1 is slower, c+2 when c+1 is still faster.
                  FINAL_FIRST: begin
                    count_first <= window_count;
                    if (code == 4'd15) begin
                      search_count <= window_count;
                      stage        <= KEEP;
                    end else if (code == 4'd14 && window_count > 8'(FINAL_WINDOW)) begin
                      search_count <= window_count;
                      code         <= 4'd15;
                      stage        <= KEEP;
                    end else begin
                      stage           <= FINAL_SECOND;
                      next_band       = (window_count > 8'(FINAL_WINDOW)) ? code + 4'd2 : code;
                      next_band_valid = 1'b1;
                    end
                  end
                  // the nearer of the two, the faster on a tie
                  default: begin
                    if (distance(window_count, 8'(FINAL_WINDOW)) < distance(count_first, 8'(FINAL_WINDOW)) ||
                        (distance(window_count, 8'(FINAL_WINDOW)) == distance(count_first, 8'(FINAL_WINDOW)) &&
                         retune_band == code)) begin
                      search_count <= window_count;
                      code         <= retune_band;
                    end else begin
                      search_count <= count_first;
                      code         <= code + 1'b1;
                    end
                    stage <= KEEP;
                  end
                endcase

              if (count_done && next_band_valid) begin
                if (next_band == retune_band) begin
                  timer       <= '0;
                  window_base <= div_count;
                end else begin
                  move_band <= next_band;
                  step      <= MOVE;
                end
              end else if (count_done) begin
                step <= MOVE;
              end
            end

            MOVE:
              if (stage == KEEP) begin
                if (range_faster || range_slower) begin
                  // the search runs again from its first trial in the next range
                  if (!retune_busy && !retune_change) begin
                    retune_change    <= 1'b1;
                    retune_band_new  <= SEARCH_START_BAND;
                    retune_range_new <= range_faster ? retune_range + 1'b1 : retune_range - 1'b1;
                    retune_ratio_new <= retune_ratio;
                    retune_closed    <= 1'b0;
                    moved_faster     <= moved_faster || range_faster;
                    moved_slower     <= moved_slower || range_slower;
                    range_settle     <= 1'b1;
                    stage            <= TRIALS;
                    code             <= '0;
                    trial_bit        <= 4'b1000;
                    step             <= LAUNCH;
                  end
                end else if (distance(search_count, 8'(FINAL_WINDOW)) >
                             (end_band_last ? END_BAND_COUNTS : CAL_FAIL_COUNTS)) begin
                  next = CAL_FAIL;
                end else if (!retune_busy && !retune_change) begin
                  cal_done         <= 1'b1;
                  retune_change    <= 1'b1;
                  retune_band_new  <= code;
                  retune_range_new <= retune_range;
                  retune_ratio_new <= retune_ratio;
                  retune_closed    <= 1'b1;
                  step             <= LAUNCH;
                end
              end else if (!retune_busy && !retune_change) begin
                retune_change    <= 1'b1;
                retune_band_new  <= move_band;
                retune_range_new <= retune_range;
                retune_ratio_new <= retune_ratio;
                retune_closed    <= 1'b0;
                step             <= LAUNCH;
              end

            LAUNCH: step <= MOVE_WAIT;

            MOVE_WAIT:
              if (!retune_busy) begin
                timer <= '0;
                if (stage == KEEP) next = CLOSE;
                else step <= SETTLE;
              end

            SETTLE:
              if (timer == settle_last) begin
                step         <= COUNT;
                timer        <= '0;
                window_base  <= div_count;
                range_settle <= 1'b0;
              end

            default: step <= MOVE;
          endcase

        CLOSE: begin
          next       = ACQUIRE;
          timer      <= '0;
          lock_count <= '0;
          slip       <= '0;
        end

        ACQUIRE: begin
          if (!late_sync && !rail_sync && slip_ok) begin
            slip       <= slip_sum[2:0];
            lock_count <= lock_count + 1'b1;
            if (lock_count == 6'(LOCK_CYCLES - 1)) begin
              next     = LOCKED;
              failures <= '0;
              late_run <= '0;
              rail_run <= '0;
              slip     <= '0;
            end
          end else begin
            slip       <= '0;
            lock_count <= '0;
          end

          if (timer == 10'(ACQUIRE_TIMEOUT - 1) && next != LOCKED) begin
            if (failures == 2'(SEARCH_TRIES - 1)) begin
              next = CAL_FAIL;
            end else begin
              failures  <= failures + 1'b1;
              go_preset = 1'b1;
              go_search = !(manual || hold);
            end
          end
        end

        LOCKED: begin
          late_run <= late_sync ? late_run + 1'b1 : '0;
          rail_run <= rail_sync ? rail_run + 1'b1 : '0;
          slip     <= slip_sum[2:0];
          if (rail_sync && rail_run == 3'(RAIL_LIMIT - 1)) begin
            lol_toggle <= ~lol_toggle;
            if (manual || hold) begin
              next       = ACQUIRE;
              timer      <= '0;
              lock_count <= '0;
              slip       <= '0;
            end else begin
              go_preset = 1'b1;
            end
          end else if ((late_sync && late_run == 3'(LATE_LIMIT - 1)) || !slip_ok) begin
            lol_toggle <= ~lol_toggle;
            next       = ACQUIRE;
            timer      <= '0;
            lock_count <= '0;
            slip       <= '0;
          end
        end

        CAL_FAIL: timer <= '0;

        // The detector's verdict settles one cycle after the flag and is steady until it clears
        HOLDOVER:
          if (!lor_sync) begin
            timer      <= '0;
            lock_count <= '0;
            slip       <= '0;
            if (return_state == PRESET) begin
              go_preset = 1'b1;
              go_search = search_mode;
            end else begin
              next = return_state;
            end
          end else if (return_state == ACQUIRE && !lor_keep_sync) begin
            return_next = PRESET;
          end

        default: next = OFF;
      endcase

      // Loss of reference: once per flag, from every state in which the detector is armed
      if (!lor_sync) lor_seen <= 1'b0;
      if (lor_sync && !lor_seen && active && current != HOLDOVER) begin
        lor_seen     <= 1'b1;
        next         = HOLDOVER;
        go_preset    = 1'b0;
        if (current == ACQUIRE || current == LOCKED) return_next = ACQUIRE;
        else if (current == CAL_FAIL)                return_next = CAL_FAIL;
        else                                         return_next = PRESET;
      end else if ((start_pending || ratio_pending) && active) begin
        go_preset = 1'b1;
        go_search = !manual;
        failures  <= '0;
      end

      // A move requested in this cycle is dropped when the state changes under it, so the
      // next state's own request is the one that reaches retune
      if (next != current) retune_change <= 1'b0;

      if (go_preset) begin
        retune_change <= 1'b0;
        next          = PRESET;
        step          <= MOVE;
        stage         <= TRIALS;
        timer         <= '0;
        search_mode   <= go_search;
        moved_faster  <= 1'b0;
        moved_slower  <= 1'b0;
        range_settle  <= 1'b0;
        if (ratio_pending) preset_ratio <= ratio_target;
        ratio_pending <= 1'b0;
        start_pending <= 1'b0;
        cal_done      <= 1'b0;
      end

      if (!enable) begin
        retune_change <= 1'b0;
        next          = OFF;
        band_reset    <= (current != OFF);
        failures      <= '0;
        cal_done      <= 1'b0;
        lor_seen      <= 1'b0;
        start_pending <= 1'b0;
        step          <= MOVE;
      end

      // Requests from the register block; a ratio that lands on the PRESET entry cycle stays pending
      if (start_seq != start_seen) begin
        start_seen    <= start_seq;
        start_pending <= enable;
      end
      if (ratio_seq != ratio_seq_seen) begin
        ratio_seq_seen <= ratio_seq;
        ratio_target   <= ratio_next;
        ratio_pending  <= 1'b1;
      end

      current      <= next;
      return_state <= return_next;
      keep_band    <= (next == ACQUIRE) || (next == LOCKED) ||
                      (next == HOLDOVER && return_next == ACQUIRE);
      en_bias <= (next != OFF);
      en_pump <= (next == CLOSE) || (next == ACQUIRE) || (next == LOCKED);
      if (next != HOLDOVER)
        preset <= (next != CLOSE) && (next != ACQUIRE) && (next != LOCKED);
    end
endmodule
