// Loss-of-reference detector in the divtap domain.
// The reference advances a two-bit Gray count on each rising edge and toggles a flop on each
// falling edge, and we sample all three bits on divtap. A run of `limit` divtap edges with no change
// raises the flag, which clears again after 8 changes that each came within the limit. The flag
// latches whether the reference domain was keeping the band, so that HOLDOVER can tell a stop in
// CLOSE from one in ACQUIRE even when the reference domain has moved on before it sees the flag.
module lor_detector (
  input  logic       divtap,
  input  logic       rst_n,        // divtap-domain reset
  input  logic [2:0] ref_code,     // {falling-edge toggle, rising-edge Gray count}, reference-domain flops
  input  logic       armed,
  input  logic [4:0] limit,        // divtap edges, at least 1
  input  logic       limit_loading, // the limit takes limit_next on the next divtap edge
  input  logic [4:0] limit_next,
  input  logic       keep_band,    // reference-domain level, synchronised on divtap
  output logic       lor,
  output logic       lor_keep      // band kept through this loss of reference, steady while lor is set
);
  localparam int RECOVERY_CHANGES = 8;

  logic [2:0] sample;
  logic [2:0] sample_last;
  logic       change;
  logic [4:0] run;
  logic [2:0] good;
  logic [4:0] limit_used;
  logic       expiring;       // run + 1 >= limit, for the run now held
  logic       overrun;        // run >= limit, for the run now held
  logic       limit_rose;     // the limit rose on the last edge, after those two were made

  // The sample is compared on the next rising edge, a whole divtap period after it was taken, which
  // is its resolution time. A compare on the falling edge would save half a sample of latency, but
  // at the slow corner its logic does not fit in half a divtap period once the ring runs above 1 GHz.
  // The run's two comparisons with the limit are made a cycle ahead and registered, so the limit's
  // adder is off the flag's path. The limit moves only under the retune handshake, ahead of the
  // band or ratio that needs it, so it is read a divtap cycle late, and a comparison made on the edge
  // that raised the limit is not acted on: the limit sent before arming comes from a ring still
  // starting, and a comparison with it could set the flag as the armed limit arrived. Whether the
  // limit rises is registered from the synchroniser's next value, so the limit stays off the flag's
  // path.
  always_ff @(posedge divtap or negedge rst_n)
    if (!rst_n) sample <= '0;
    else        sample <= ref_code;

  assign change     = (sample != sample_last);
  assign limit_used = (limit == 5'd0) ? 5'd1 : limit;

  always_ff @(posedge divtap or negedge rst_n)
    if (!rst_n) begin
      sample_last <= '0;
      run         <= '0;
      expiring    <= 1'b0;
      overrun     <= 1'b0;
      limit_rose  <= 1'b0;
      good        <= '0;
      lor         <= 1'b0;
      lor_keep    <= 1'b0;
    end else begin
      sample_last <= sample;

      if (change)             run <= '0;
      else if (run != 5'd31)  run <= run + 1'b1;

      // comparisons for the next run: 0 after a change, else run + 1 (31 stays 31)
      expiring <= change ? (limit_used == 5'd1) : ({1'b0, run} + 6'd2 >= {1'b0, limit_used});
      overrun  <= !change && ({1'b0, run} + 6'd1 >= {1'b0, limit_used});
      limit_rose <= limit_loading && (((limit_next == 5'd0) ? 5'd1 : limit_next) > limit_used);

      if (!armed) begin
        lor  <= 1'b0;
        good <= '0;
      end else if (!change && expiring && !limit_rose) begin
        lor  <= 1'b1;
        good <= '0;
        if (!lor) lor_keep <= keep_band;
      end else if (change && lor) begin
        if (overrun) begin
          good <= '0;
        end else if (good == 3'(RECOVERY_CHANGES - 1)) begin
          lor  <= 1'b0;
          good <= '0;
        end else begin
          good <= good + 1'b1;
        end
      end
    end
endmodule
