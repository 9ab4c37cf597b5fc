// Register block on the APB-style bus (pclk domain)
module registers (
  input  logic       pclk,
  input  logic       rst_n,          // pclk-domain reset
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,
  output logic       pslverr,
  output logic       irq,

  // Configuration for the reference domain
  output logic       enable,
  output logic       manual,
  output logic       hold,
  output logic [3:0] band_manual,
  output logic [1:0] range_manual,
  output logic [2:0] icp_int,
  output logic [2:0] icp_prop,
  output logic [4:0] ratio_next,
  output logic [3:0] ratio_seq,
  output logic [1:0] start_seq,

  // Snapshot of the reference domain
  input  logic [3:0] state,
  input  logic [3:0] band,
  input  logic [1:0] range,
  input  logic [7:0] search_count,
  input  logic [4:0] ratio,
  input  logic       cal_fail,
  input  logic       cal_done,
  input  logic       busy,
  input  logic       search_retry,
  input  logic       lol_toggle,
  input  logic       ratio_pending_ref,
  input  logic [3:0] ratio_seq_seen,
  input  logic       armed,
  input  logic [1:0] lor_count,      // flags the reference domain has seen

  // Asynchronous levels
  input  logic       lor_flag,       // divtap-domain flop
  input  logic       vlo,
  input  logic       vhi
);
  localparam logic [3:0] ADDR_CTRL    = 4'd0;
  localparam logic [3:0] ADDR_RATIO   = 4'd1;
  localparam logic [3:0] ADDR_BAND    = 4'd2;
  localparam logic [3:0] ADDR_ICP     = 4'd3;
  localparam logic [3:0] ADDR_STATUS  = 4'd4;
  localparam logic [3:0] ADDR_STATE   = 4'd5;
  localparam logic [3:0] ADDR_COUNT   = 4'd6;
  localparam logic [3:0] ADDR_STATUS2 = 4'd7;

  localparam logic [3:0] STATE_LOCKED   = 4'd6;
  localparam logic [3:0] STATE_HOLDOVER = 4'd8;
  localparam logic [7:0] RATIO_MIN      = 8'd10;
  localparam logic [7:0] RATIO_MAX      = 8'd20;
  localparam logic [1:0] RANGE_REFUSED  = 2'd3;

  logic       write;
  logic       ratio_valid;
  logic       range_valid;
  logic [2:0] live;
  logic       lor_live;
  logic       lor_stale;
  logic [1:0] lor_mark;
  logic       vint_rail;
  logic       locked;
  logic       locked_last;
  logic       lol_seen;
  logic       lock_event;
  logic       lol_sticky;
  logic       lor_sticky;
  logic       ratio_err;
  logic       ratio_pending;

  sync_level #(.WIDTH(3)) live_sync (
    .clk(pclk), .rst_n(rst_n), .d({lor_flag, vhi, vlo}), .q(live)
  );

  // The detector flag can stay set while the ring is off, so it only counts once armed
  assign lor_live  = live[2] && armed;
  assign vint_rail = live[1] || live[0];

  // The lock bit comes from the reference domain, which has no clock while the reference is away, so
  // it is masked from the flag on. The mask holds until the snapshot's flag count has moved, because
  // until the sequencer has seen the flag its state can be stale. The flag can clear here before that
  // snapshot arrives, and in its first cycles after the return the sequencer can still finish a lock
  // count on stale divided counts.
  assign locked    = (state == STATE_LOCKED) && !lor_live && !lor_stale;

  assign write       = psel && penable && pwrite;
  assign ratio_valid = (pwdata >= RATIO_MIN) && (pwdata <= RATIO_MAX);
  assign range_valid = (pwdata[5:4] != RANGE_REFUSED);
  assign pready      = 1'b1;
  assign pslverr     = write && (paddr > ADDR_ICP || (paddr == ADDR_RATIO && !ratio_valid) ||
                                 (paddr == ADDR_BAND && !range_valid));

  assign ratio_pending = (ratio_seq != ratio_seq_seen) || ratio_pending_ref;
  assign irq           = lock_event || lol_sticky || lor_sticky || ratio_err;

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      enable       <= 1'b0;
      manual       <= 1'b0;
      hold         <= 1'b0;
      band_manual  <= 4'd8;
      range_manual <= 2'd1;
      icp_int      <= 3'd3;
      icp_prop     <= 3'd4;
      ratio_next   <= 5'd20;
      ratio_seq    <= '0;
      start_seq    <= '0;
      lor_stale    <= 1'b0;
      lor_mark     <= '0;
      locked_last  <= 1'b0;
      lol_seen     <= 1'b0;
      lock_event   <= 1'b0;
      lol_sticky   <= 1'b0;
      lor_sticky   <= 1'b0;
      ratio_err    <= 1'b0;
    end else begin
      // Status events
      if (lor_live && !lor_stale) begin
        lor_stale <= 1'b1;
        lor_mark  <= lor_count;
      end else if (!lor_live && lor_count != lor_mark) begin
        lor_stale <= 1'b0;
      end
      locked_last <= locked;
      lol_seen    <= lol_toggle;
      if (locked && !locked_last) lock_event <= 1'b1;
      if (lol_toggle != lol_seen) lol_sticky <= 1'b1;
      if (lor_live)               lor_sticky <= 1'b1;

      // Writes
      if (write)
        case (paddr)
          ADDR_CTRL: begin
            enable <= pwdata[0];
            manual <= pwdata[2];
            hold   <= pwdata[3];
            if (pwdata[1]) start_seq <= start_seq + 1'b1;
            if (pwdata[4]) begin
              lock_event <= 1'b0;
              lol_sticky <= 1'b0;
              lor_sticky <= 1'b0;
              ratio_err  <= 1'b0;
            end
          end
          ADDR_RATIO:
            if (ratio_valid) begin
              ratio_next <= pwdata[4:0];
              ratio_seq  <= ratio_seq + 1'b1;
            end else begin
              ratio_err <= 1'b1;
            end
          ADDR_BAND:
            if (range_valid) begin
              band_manual  <= pwdata[3:0];
              range_manual <= pwdata[5:4];
            end
          ADDR_ICP: begin
            icp_int  <= pwdata[2:0];
            icp_prop <= pwdata[6:4];
          end
          default: ;
        endcase
    end

  always_comb
    case (paddr)
      ADDR_CTRL:    prdata = {4'b0, hold, manual, 1'b0, enable};
      ADDR_RATIO:   prdata = {3'b0, ratio};
      ADDR_BAND:    prdata = {2'b0, range, band};
      ADDR_ICP:     prdata = {1'b0, icp_prop, 1'b0, icp_int};
      ADDR_STATUS:  prdata = {ratio_pending, ratio_err, busy, cal_done, cal_fail,
                              lor_sticky, lol_sticky, locked};
      ADDR_STATE:   prdata = {4'b0, (lor_live || lor_stale) ? STATE_HOLDOVER : state};
      ADDR_COUNT:   prdata = search_count;
      ADDR_STATUS2: prdata = {5'b0, search_retry, lor_live, vint_rail};
      default:      prdata = 8'd0;
    endcase
endmodule
