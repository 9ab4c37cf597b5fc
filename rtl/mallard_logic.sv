// mallard-clock control logic.
// Four clock domains: pclk (registers), refclk (sequencer, search, lock detector), divclk (ratio
// hand-off, divided-edge count) and divtap (loss-of-reference detector, its rate count). Levels
// cross by two-flop synchronisers, counts as Gray code and multi-bit values by toggle handshakes.
module mallard_logic (
  input  logic       rst_n,
  input  logic       pclk,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,
  output logic       pslverr,
  input  logic       refclk,
  input  logic       divclk,
  input  logic       divtap,
  input  logic       late,
  input  logic       vlo,
  input  logic       vhi,
  output logic       en_bias,
  output logic       en_pump,
  output logic       preset,
  output logic [3:0] band,
  output logic [1:0] range,
  output logic [2:0] icp_int,
  output logic [2:0] icp_prop,
  output logic [4:0] ratio,
  output logic       vwin_en,
  output logic       irq
);
  localparam int CONFIG_BITS = 26;
  localparam int STATUS_BITS = 36;

  // Domain resets
  logic rst_pclk_n;
  logic rst_ref_n;
  logic rst_div_n;
  logic rst_tap_n;

  reset_sync reset_pclk (.clk(pclk),   .rst_n(rst_n), .rst_sync_n(rst_pclk_n));
  reset_sync reset_ref  (.clk(refclk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  reset_sync reset_div  (.clk(divclk), .rst_n(rst_n), .rst_sync_n(rst_div_n));
  reset_sync reset_tap  (.clk(divtap), .rst_n(rst_n), .rst_sync_n(rst_tap_n));

  // Configuration, pclk to ref
  logic       cfg_enable, cfg_manual, cfg_hold;
  logic [3:0] cfg_band;
  logic [1:0] cfg_range;
  logic [2:0] cfg_icp_int, cfg_icp_prop;
  logic [4:0] cfg_ratio;
  logic [3:0] cfg_ratio_seq;
  logic [1:0] cfg_start_seq;
  logic       ref_enable, ref_manual, ref_hold;
  logic [3:0] ref_band_manual;
  logic [1:0] ref_range_manual;
  logic [4:0] ref_ratio_next;
  logic [3:0] ref_ratio_seq;
  logic [1:0] ref_start_seq;

  // Only the detector limit needs to know when its value has landed
  /* verilator lint_off PINCONNECTEMPTY */
  bus_sync #(
    .WIDTH(CONFIG_BITS),
    .RESET({1'b0, 1'b0, 1'b0, 4'd8, 2'd1, 3'd3, 3'd3, 5'd20, 4'd0, 2'd0})
  ) config_sync (
    .src_clk(pclk), .src_rst_n(rst_pclk_n),
    .src_data({cfg_enable, cfg_manual, cfg_hold, cfg_band, cfg_range, cfg_icp_int, cfg_icp_prop,
               cfg_ratio, cfg_ratio_seq, cfg_start_seq}),
    .src_synced(),
    .dst_clk(refclk), .dst_rst_n(rst_ref_n),
    .dst_data({ref_enable, ref_manual, ref_hold, ref_band_manual, ref_range_manual, icp_int, icp_prop,
               ref_ratio_next, ref_ratio_seq, ref_start_seq}),
    .dst_loading(), .dst_next()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // Divided-edge count, sampled on the falling reference edge
  logic [7:0] div_gray;
  logic [7:0] div_gray_ref;
  logic [7:0] div_count;

  gray_counter #(.WIDTH(8)) div_counter (.clk(divclk), .rst_n(rst_div_n), .gray(div_gray));
  sync_fall #(.WIDTH(8)) div_count_sync (
    .clk(refclk), .rst_n(rst_ref_n), .d(div_gray), .q(div_gray_ref)
  );
  gray_decode #(.WIDTH(8)) div_count_decode (.gray(div_gray_ref), .binary(div_count));

  // divtap edge count for the detector's rate
  logic [7:0] tap_gray;
  logic [7:0] tap_gray_ref;
  logic [7:0] tap_count;

  gray_counter #(.WIDTH(8)) tap_counter (.clk(divtap), .rst_n(rst_tap_n), .gray(tap_gray));
  sync_level #(.WIDTH(8)) tap_count_sync (
    .clk(refclk), .rst_n(rst_ref_n), .d(tap_gray), .q(tap_gray_ref)
  );
  gray_decode #(.WIDTH(8)) tap_count_decode (.gray(tap_gray_ref), .binary(tap_count));

  // Reference-domain observations
  logic       late_sync;
  logic [1:0] window_sync;
  logic       lor_flag;
  logic       lor_sync;
  logic       lor_keep;
  logic       lor_keep_sync;
  logic       ratio_ack;
  logic       ratio_ack_sync;

  sync_fall  #(.WIDTH(1)) late_input (.clk(refclk), .rst_n(rst_ref_n), .d(late), .q(late_sync));
  sync_level #(.WIDTH(2)) window_input (
    .clk(refclk), .rst_n(rst_ref_n), .d({vhi, vlo}), .q(window_sync)
  );
  sync_level #(.WIDTH(1)) lor_input (.clk(refclk), .rst_n(rst_ref_n), .d(lor_flag), .q(lor_sync));
  sync_level #(.WIDTH(1)) lor_keep_input (
    .clk(refclk), .rst_n(rst_ref_n), .d(lor_keep), .q(lor_keep_sync)
  );
  sync_level #(.WIDTH(1)) ratio_ack_input (
    .clk(refclk), .rst_n(rst_ref_n), .d(ratio_ack), .q(ratio_ack_sync)
  );

  // Sequencer and moves
  logic       retune_busy, retune_fresh, retune_change, retune_closed, band_reset, armed;
  logic       keep_band;
  logic       measure_restart;
  logic [3:0] retune_band_new;
  logic [1:0] retune_range_new;
  logic [4:0] retune_ratio_new;
  logic [4:0] ratio_ref;
  logic       ratio_req;
  logic [5:0] limit_word;
  logic       limit_synced;
  logic       seq_en_pump;
  logic [3:0] state;
  logic [7:0] search_count;
  logic       cal_fail, cal_done, busy, search_retry, lol_toggle, ratio_pending_ref;
  logic [3:0] ratio_seq_seen;

  sequencer sequence_control (
    .clk(refclk), .rst_n(rst_ref_n),
    .enable(ref_enable), .manual(ref_manual), .hold(ref_hold), .band_manual(ref_band_manual),
    .range_manual(ref_range_manual),
    .ratio_next(ref_ratio_next), .ratio_seq(ref_ratio_seq), .start_seq(ref_start_seq),
    .div_count(div_count), .late_sync(late_sync), .rail_sync(window_sync[1] || window_sync[0]),
    .lor_sync(lor_sync), .lor_keep_sync(lor_keep_sync),
    .retune_busy(retune_busy), .retune_fresh(retune_fresh), .retune_band(band),
    .retune_range(range), .retune_ratio(ratio_ref), .limit_synced(limit_synced),
    .retune_change(retune_change), .retune_band_new(retune_band_new),
    .retune_range_new(retune_range_new), .retune_ratio_new(retune_ratio_new),
    .retune_closed(retune_closed),
    .band_reset(band_reset), .measure_restart(measure_restart), .armed(armed),
    .keep_band(keep_band),
    .en_bias(en_bias), .en_pump(seq_en_pump), .preset(preset),
    .state(state), .search_count(search_count), .cal_fail(cal_fail), .cal_done(cal_done),
    .busy(busy), .search_retry(search_retry), .lol_toggle(lol_toggle),
    .ratio_pending(ratio_pending_ref), .ratio_seq_seen(ratio_seq_seen)
  );

  retune band_ratio_moves (
    .clk(refclk), .rst_n(rst_ref_n),
    .armed(armed), .change(retune_change), .band_new(retune_band_new),
    .range_new(retune_range_new), .ratio_new(retune_ratio_new), .closed_loop(retune_closed),
    .band_reset(band_reset),
    .measure_restart(measure_restart),
    .tap_count(tap_count), .limit_synced(limit_synced), .ratio_ack(ratio_ack_sync),
    .band(band), .range(range), .ratio(ratio_ref), .ratio_req(ratio_req), .limit_word(limit_word),
    .busy(retune_busy), .fresh(retune_fresh)
  );

  ratio_handoff handoff (
    .divclk(divclk), .rst_n(rst_n), .req(ratio_req), .ratio_in(ratio_ref),
    .ack(ratio_ack), .ratio(ratio)
  );

  // Loss of reference
  logic [1:0] ref_gray;
  logic       ref_fall_toggle;
  logic       tap_armed;
  logic [4:0] tap_limit;
  logic       tap_limit_loading;
  logic [4:0] tap_limit_next;
  /* verilator lint_off UNUSEDSIGNAL */
  logic       tap_armed_next;  // only the limit's rise matters to the detector
  /* verilator lint_on UNUSEDSIGNAL */
  logic       keep_band_tap;

  gray_counter #(.WIDTH(2)) ref_counter (.clk(refclk), .rst_n(rst_ref_n), .gray(ref_gray));

  always_ff @(negedge refclk or negedge rst_ref_n)
    if (!rst_ref_n) ref_fall_toggle <= 1'b0;
    else            ref_fall_toggle <= ~ref_fall_toggle;

  bus_sync #(.WIDTH(6), .RESET({1'b0, 5'd31})) limit_sync (
    .src_clk(refclk), .src_rst_n(rst_ref_n), .src_data(limit_word), .src_synced(limit_synced),
    .dst_clk(divtap), .dst_rst_n(rst_tap_n), .dst_data({tap_armed, tap_limit}),
    .dst_loading(tap_limit_loading), .dst_next({tap_armed_next, tap_limit_next})
  );

  // The flag latches this level as it rises. The reference domain reads the latched bit a cycle
  // after it sees the flag, because both change on the same divtap edge.
  sync_level #(.WIDTH(1)) keep_band_input (
    .clk(divtap), .rst_n(rst_tap_n), .d(keep_band), .q(keep_band_tap)
  );

  lor_detector reference_watch (
    .divtap(divtap), .rst_n(rst_tap_n), .ref_code({ref_fall_toggle, ref_gray}), .armed(tap_armed),
    .limit(tap_limit), .limit_loading(tap_limit_loading),
    .limit_next(tap_limit_next), .keep_band(keep_band_tap), .lor(lor_flag),
    .lor_keep(lor_keep)
  );

  // Flags the reference domain has seen, for the register block's lock mask
  logic       lor_sync_last;
  logic [1:0] lor_count;

  always_ff @(posedge refclk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      lor_sync_last <= 1'b0;
      lor_count     <= '0;
    end else begin
      lor_sync_last <= lor_sync;
      if (lor_sync && !lor_sync_last) lor_count <= lor_count + 1'b1;
    end

  // The flag turns the pumps off directly, because the reference domain has no clock to do it
  assign en_pump = seq_en_pump && !lor_flag;
  assign vwin_en = en_bias;

  // Status, ref to pclk
  logic [3:0] snap_state, snap_band;
  logic [1:0] snap_range;
  logic [7:0] snap_count;
  logic [4:0] snap_ratio;
  logic       snap_cal_fail, snap_cal_done, snap_busy, snap_retry, snap_lol, snap_pending;
  logic [3:0] snap_seq;
  logic       snap_armed;
  logic [1:0] snap_lor_count;

  /* verilator lint_off PINCONNECTEMPTY */
  bus_sync #(
    .WIDTH(STATUS_BITS),
    .RESET({4'd0, 4'd8, 2'd1, 8'd0, 5'd20, 6'd0, 4'd0, 1'b0, 2'd0})
  ) status_sync (
    .src_clk(refclk), .src_rst_n(rst_ref_n),
    .src_data({state, band, range, search_count, ratio_ref, cal_fail, cal_done, busy, search_retry,
               lol_toggle, ratio_pending_ref, ratio_seq_seen, armed, lor_count}),
    .src_synced(),
    .dst_clk(pclk), .dst_rst_n(rst_pclk_n),
    .dst_data({snap_state, snap_band, snap_range, snap_count, snap_ratio, snap_cal_fail, snap_cal_done,
               snap_busy, snap_retry, snap_lol, snap_pending, snap_seq, snap_armed, snap_lor_count}),
    .dst_loading(), .dst_next()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  registers register_block (
    .pclk(pclk), .rst_n(rst_pclk_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr), .irq(irq),
    .enable(cfg_enable), .manual(cfg_manual), .hold(cfg_hold), .band_manual(cfg_band),
    .range_manual(cfg_range),
    .icp_int(cfg_icp_int), .icp_prop(cfg_icp_prop), .ratio_next(cfg_ratio),
    .ratio_seq(cfg_ratio_seq), .start_seq(cfg_start_seq),
    .state(snap_state), .band(snap_band), .range(snap_range), .search_count(snap_count),
    .ratio(snap_ratio),
    .cal_fail(snap_cal_fail), .cal_done(snap_cal_done), .busy(snap_busy),
    .search_retry(snap_retry), .lol_toggle(snap_lol), .ratio_pending_ref(snap_pending),
    .ratio_seq_seen(snap_seq), .armed(snap_armed), .lor_count(snap_lor_count),
    .lor_flag(lor_flag), .vlo(vlo), .vhi(vhi)
  );

endmodule
