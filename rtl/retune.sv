// Band, range and ratio changes with the loss-of-reference limit set first.
// We keep an upper bound of the divtap rate (divtap edges per 32 reference cycles), measured over
// 32-cycle blocks whenever nothing is moving. Before a move the bound is raised to cover both the old
// setting and the fastest the new one can run, the matching limit is sent to the detector and
// acknowledged, and only then do the range, band or ratio move. Once the move has landed the bound
// drops to the new setting's alone, and the limit for it leaves on that edge; the next clean block
// tightens it again. The limit also covers divtap's uneven edges at N = 16..20, where its short
// period is 8 of N cycles.
module retune (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       armed,
  input  logic       change,        // taken only while idle
  input  logic [3:0] band_new,
  input  logic [1:0] range_new,
  input  logic [4:0] ratio_new,
  input  logic       closed_loop,   // the pumps run after this change
  input  logic       band_reset,
  input  logic       measure_restart, // start a fresh block (the ring has just started)
  input  logic [7:0] tap_count,     // divtap edges, synchronised and decoded
  input  logic       limit_synced,
  input  logic       ratio_ack,     // synchronised
  output logic [3:0] band,
  output logic [1:0] range,
  output logic [4:0] ratio,
  output logic       ratio_req,
  output logic [5:0] limit_word,    // {armed, limit}
  output logic       busy,
  output logic       fresh
);
  localparam logic [3:0] BAND_RESET  = 4'd8;
  localparam logic [1:0] RANGE_RESET = 2'd1;
  localparam logic [4:0] RATIO_RESET = 5'd20;
  localparam int         BLOCK       = 32;
  localparam logic [1:0] SKIP        = 2'd3;   // synchroniser delay plus one cycle for the band to land
  localparam logic [5:0] WAIT_MAX    = 6'd63;  // a dead divider must not hang the sequencer
  localparam logic [9:0] RATE_MAX    = 10'h3ff;  // limit 20 or 21 edges, beyond any band

  typedef enum logic [3:0] {
    IDLE, SCALE_RANGE, SCALE_BAND, SCALE_VCO, SCALE_RATIO, SCALE_MARGIN, WAIT_LIMIT, APPLY, WAIT_RATIO
  } step_t;

  step_t       step;
  logic [9:0]  rate_bound;
  logic [9:0]  settled_bound;   // the new setting's alone, taken once the move has landed
  logic        margin_closed;
  logic [3:0]  target_band;
  logic [1:0]  target_range;
  logic [4:0]  target_ratio;
  logic        target_closed;
  logic [5:0]  wait_count;
  logic [1:0]  skip;
  logic [4:0]  block_count;
  logic [7:0]  block_base;
  logic        restart;
  logic [4:0]  limit;
  logic [5:0]  shortfall;       // for every ratio the divider may still run

  // Largest adjacent band step is 11%: 16 * 1.11^steps, rounded up
  function automatic logic [6:0] step_factor(input logic [3:0] steps);
    case (steps)
      4'd0:  step_factor = 7'd16;
      4'd1:  step_factor = 7'd18;
      4'd2:  step_factor = 7'd20;
      4'd3:  step_factor = 7'd22;
      4'd4:  step_factor = 7'd25;
      4'd5:  step_factor = 7'd27;
      4'd6:  step_factor = 7'd30;
      4'd7:  step_factor = 7'd34;
      4'd8:  step_factor = 7'd37;
      4'd9:  step_factor = 7'd41;
      4'd10: step_factor = 7'd46;
      4'd11: step_factor = 7'd51;
      4'd12: step_factor = 7'd56;
      4'd13: step_factor = 7'd63;
      4'd14: step_factor = 7'd69;
      default: step_factor = 7'd77;
    endcase
  endfunction

  // A band step towards a slower band runs the ring at least this much slower: the smallest ratio of
  // band b to band b + k over the model's fits at the three corners (1.015, 1.060, 1.080, 1.148,
  // 1.170, 1.227, 1.254, 1.382, 1.414, 1.487, 1.524, 1.651, 1.692, 1.797, 1.847 for k = 1..15, over
  // the vint window, ff_cold the smallest from k = 2), less 3%: 16 / ratio, rounded up
  function automatic logic [6:0] slower_factor(input logic [3:0] steps);
    case (steps)
      4'd0, 4'd1, 4'd2, 4'd3:  slower_factor = 7'd16;
      4'd4, 4'd5:              slower_factor = 7'd15;
      4'd6, 4'd7:              slower_factor = 7'd14;
      4'd8, 4'd9, 4'd10:       slower_factor = 7'd12;
      4'd11:                   slower_factor = 7'd11;
      4'd12, 4'd13, 4'd14:     slower_factor = 7'd10;
      default:                 slower_factor = 7'd9;
    endcase
  endfunction

  // A range step up runs the ring at most 1.81 times faster (the model's fits at the three corners,
  // over the fitted vint window: nominal against slow at ff_cold, 0.4 V; 1.50 at vcm, ss_hot) and two
  // steps at most 1.81 * 1.32: taken as 2 and 2.44, times 16
  function automatic logic [6:0] range_factor(input logic [1:0] steps);
    case (steps)
      2'd0:    range_factor = 7'd16;
      2'd1:    range_factor = 7'd32;
      default: range_factor = 7'd39;
    endcase
  endfunction

  // divtap periods per VCO period, times 1024, rounded up. divtap is the last cell's output for
  // N = 10..15 (one period per divided period) and cell 3 of four for N = 16..20 (two).
  function automatic logic [7:0] tap_per_vco(input logic [4:0] n);
    case (n)
      5'd10:   tap_per_vco = 8'd103;
      5'd11:   tap_per_vco = 8'd94;
      5'd12:   tap_per_vco = 8'd86;
      5'd13:   tap_per_vco = 8'd79;
      5'd14:   tap_per_vco = 8'd74;
      5'd15:   tap_per_vco = 8'd69;
      5'd16:   tap_per_vco = 8'd128;
      5'd17:   tap_per_vco = 8'd121;
      5'd18:   tap_per_vco = 8'd114;
      5'd19:   tap_per_vco = 8'd108;
      default: tap_per_vco = 8'd103;
    endcase
  endfunction

  // For N = 16..20 divtap's two periods a count are 8 and N - 8 VCO cycles, so a run of k periods can
  // be as short as k - 1 + 16/N mean ones. The shortfall, (1 - 16/N) * 256 rounded up, is added to
  // the gap before it is turned into edges. At N = 10..15 the periods are equal.
  function automatic logic [5:0] short_fall(input logic [4:0] n);
    case (n)
      5'd17:   short_fall = 6'd16;
      5'd18:   short_fall = 6'd29;
      5'd19:   short_fall = 6'd41;
      5'd20:   short_fall = 6'd52;
      default: short_fall = 6'd0;
    endcase
  endfunction

  function automatic logic [9:0] saturate(input logic [22:0] value);
    saturate = (value > 23'(RATE_MAX)) ? RATE_MAX : value[9:0];
  endfunction

  // Scaling steps share one multiplier
  logic [3:0]  faster_steps;
  logic [3:0]  slower_steps;
  logic [1:0]  range_steps;
  logic [14:0] vco_bound;        // VCO periods per reference period, times 32
  logic [14:0] factor_a;
  logic [7:0]  factor_b;
  logic [22:0] product;
  logic [22:0] band_scaled;
  logic [22:0] ratio_scaled;
  logic [14:0] vco_scaled;
  logic [10:0] margin_sum;
  logic [10:0] settled_margin_sum;

  assign faster_steps = (band > target_band) ? band - target_band : 4'd0;
  assign slower_steps = (target_band > band) ? target_band - band : 4'd0;
  assign range_steps  = (target_range > range) ? target_range - range : 2'd0;

  always_comb begin
    factor_a = {5'b0, settled_bound};
    factor_b = (slower_steps != 4'd0) ? {1'b0, slower_factor(slower_steps)} : {1'b0, step_factor(faster_steps)};
    if (step == SCALE_RANGE) begin
      factor_b = {1'b0, range_factor(range_steps)};
    end else if (step == SCALE_VCO) begin
      factor_b = {3'b0, ratio};
    end else if (step == SCALE_RATIO) begin
      factor_a = vco_bound;
      factor_b = tap_per_vco(target_ratio);
    end
  end

  assign product      = factor_a * factor_b;
  assign band_scaled  = (product + 23'd15) >> 4;
  assign ratio_scaled = (product + 23'd1023) >> 10;
  assign vco_scaled   = (ratio >= 5'd16) ? 15'((product + 23'd1) >> 1) : product[14:0];
  assign margin_sum   = {1'b0, rate_bound} + {3'b0, rate_bound[9:2]} + 11'(rate_bound[1:0] != 2'd0);
  assign settled_margin_sum = {1'b0, settled_bound} + {3'b0, settled_bound[9:2]} + 11'(settled_bound[1:0] != 2'd0);

  // Rate measurement
  logic [7:0]  block_edges;
  logic [8:0]  measured;
  logic [10:0] measured_margin;

  assign block_edges     = tap_count - block_base;
  assign measured        = {1'b0, block_edges} + 9'd2;
  assign measured_margin = {2'b0, measured} + {4'b0, measured[8:2]} + 11'(measured[1:0] != 2'd0);

  // The bound and shortfall that this edge leaves, and the limit sent for them: on the edge that
  // lands a move, the new setting's own. The lower limit then leaves with the move itself, and
  // reaches the divtap domain whether or not the reference runs on.
  logic       landing;
  logic       ratio_landing;
  logic [9:0] sent_bound;
  logic [5:0] sent_shortfall;

  assign ratio_landing  = (step == WAIT_RATIO) && (ratio_ack == ratio_req);
  assign landing        = ((step == APPLY) && (target_ratio == ratio)) || ratio_landing;
  assign sent_bound     = (landing && settled_bound < rate_bound) ? settled_bound : rate_bound;
  assign sent_shortfall = ratio_landing ? short_fall(ratio) : shortfall;

  // Both reference edges are watched, so the longest good gap is the longer clock phase, taken as
  // at most 5/8 of a period: limit = floor(5/8 * rate + shortfall) + 1 divtap edges.
  logic [6:0] gap_edges;

  assign gap_edges  = 7'((13'(sent_bound) * 13'd5 + 13'(sent_shortfall)) >> 8);
  assign limit      = (gap_edges >= 7'd30) ? 5'd31 : gap_edges[4:0] + 5'd1;
  assign limit_word = {armed, limit};
  assign busy       = (step != IDLE);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step          <= IDLE;
      rate_bound    <= RATE_MAX;
      settled_bound <= RATE_MAX;
      margin_closed <= 1'b0;
      shortfall     <= short_fall(RATIO_RESET);
      target_band   <= BAND_RESET;
      target_range  <= RANGE_RESET;
      target_ratio  <= RATIO_RESET;
      target_closed <= 1'b0;
      wait_count    <= '0;
      vco_bound     <= '0;
      band          <= BAND_RESET;
      range         <= RANGE_RESET;
      ratio         <= RATIO_RESET;
      ratio_req     <= 1'b0;
      fresh         <= 1'b0;
      skip          <= SKIP;
      block_count   <= '0;
      block_base    <= '0;
      restart       <= 1'b0;
    end else begin
      restart <= 1'b0;

      // Moves
      case (step)
        IDLE:
          if (change && !band_reset) begin
            settled_bound <= rate_bound;   // scaled to the new setting's own in the steps below
            target_band   <= band_new;
            target_range  <= range_new;
            target_ratio  <= ratio_new;
            target_closed <= closed_loop;
            if (range_new != range) step <= SCALE_RANGE;
            else                    step <= SCALE_BAND;
          end
        SCALE_RANGE: begin
          settled_bound <= saturate(band_scaled);
          step          <= SCALE_BAND;
        end
        // The bound covers the old setting and the new one until the move has landed. Through a
        // range step towards the fast range the ring runs below the new range's curve (down to 0.47
        // of it, within 1% after 0.13 us); from the slow range it runs up to 1.27 times it for about
        // 2 ns, which the margin covers (model fits).
        SCALE_BAND: begin
          if (saturate(band_scaled) > rate_bound) rate_bound <= saturate(band_scaled);
          settled_bound <= saturate(band_scaled);
          // the ratio's two steps only run when it moves
          if (target_ratio != ratio) step <= SCALE_VCO;
          else                       step <= SCALE_MARGIN;
        end
        SCALE_VCO: begin
          vco_bound <= vco_scaled;
          step      <= SCALE_RATIO;
        end
        // The old rate can last into the first divided period after the move, so the bound
        // never drops here, and the shortfall covers both ratios until the ratio has landed.
        SCALE_RATIO: begin
          if (target_ratio != ratio && ratio_scaled > 23'(rate_bound))
            rate_bound <= saturate(ratio_scaled);
          settled_bound <= saturate(ratio_scaled);
          if (short_fall(target_ratio) > shortfall)
            shortfall <= short_fall(target_ratio);
          step <= SCALE_MARGIN;
        end
        SCALE_MARGIN: begin
          if (target_closed && !margin_closed) begin
            rate_bound    <= saturate(23'(margin_sum));
            settled_bound <= saturate(23'(settled_margin_sum));
          end
          margin_closed <= target_closed;
          wait_count    <= '0;
          step          <= WAIT_LIMIT;
        end
        WAIT_LIMIT: begin
          wait_count <= wait_count + 1'b1;
          if (limit_synced || wait_count == WAIT_MAX)
            step <= APPLY;
        end
        APPLY: begin
          band  <= target_band;
          range <= target_range;
          if (target_ratio != ratio) begin
            ratio     <= target_ratio;
            ratio_req <= ~ratio_req;
          end
          if (target_band != band || target_range != range || target_ratio != ratio) begin
            fresh   <= 1'b0;
            restart <= 1'b1;
          end
          wait_count <= '0;
          // The band and range land with this edge, and the new setting's limit leaves with it
          if (target_ratio != ratio) begin
            step <= WAIT_RATIO;
          end else begin
            rate_bound <= sent_bound;
            step       <= IDLE;
          end
        end
        // The divider takes the new ratio at the next end of count, before its acknowledgement
        // comes back; a divider that never answers keeps the bound that covers both ratios.
        WAIT_RATIO: begin
          wait_count <= wait_count + 1'b1;
          if (ratio_ack == ratio_req) begin
            rate_bound <= sent_bound;
            shortfall  <= sent_shortfall;
            step       <= IDLE;
          end else if (wait_count == WAIT_MAX) begin
            step <= IDLE;
          end
        end
        default: step <= IDLE;
      endcase

      if (band_reset) begin
        step <= IDLE;
        band <= BAND_RESET;
      end

      // Blocks: skip a few cycles after a move, then count 32 cycles at a time
      if (restart || measure_restart) begin
        skip        <= SKIP;
        block_count <= '0;
        fresh       <= 1'b0;
      end else if (skip != 2'd0) begin
        skip <= skip - 1'b1;
        if (skip == 2'd1) begin
          block_base  <= tap_count;
          block_count <= '0;
        end
      end else begin
        block_count <= block_count + 1'b1;
        if (block_count == 5'(BLOCK - 1)) begin
          block_base <= tap_count;
          if (step == IDLE && !band_reset) begin
            rate_bound <= margin_closed ? saturate(23'(measured_margin)) : {1'b0, measured};
            shortfall  <= short_fall(ratio);
            fresh      <= 1'b1;
          end
        end
      end
    end
endmodule
