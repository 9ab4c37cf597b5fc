// Divider bench: ratio requests into the logic's hand-off, for d_cosim (Icarus)
`timescale 1ns / 1ps

// d_cosim maps one input and one output vector, most significant bit first in the instance line.
module divider_cosim (
  input  logic [2:0] in,    // {rst_n, refclk, divclk}
  output logic [6:0] out    // {done, window, ratio[4:0]}
);

  localparam int SWITCHES = 8;

  logic       rst_n, refclk, divclk;
  logic       req, ack, done, window, seen_first;
  logic [1:0] ack_sync;
  logic [4:0] ratio_in, ratio;
  int         step, wait_cycles;

  assign {rst_n, refclk, divclk} = in;
  assign out = {done, window, ratio};

  ratio_handoff handoff (
    .divclk(divclk), .rst_n(rst_n), .req(req), .ratio_in(ratio_in), .ack(ack), .ratio(ratio)
  );

  function automatic logic [4:0] target(input int k);
    return (k % 2 == 0) ? 5'd15 : 5'd16;
  endfunction

  // Reference side: step 0 takes the ratio from its reset value to 15, then it alternates 16, 15.
  // ratio_in moves one reference cycle before req toggles. After request k the bench waits a further
  // k mod 4 cycles, so the time spent at each ratio, and the phase at which the next request meets
  // the divided clock, keep changing.
  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      ack_sync    <= '0;
      req         <= 1'b0;
      ratio_in    <= 5'd20;
      step        <= 0;
      wait_cycles <= 0;
      done        <= 1'b0;
    end else begin
      ack_sync <= {ack_sync[0], ack};
      if (ack_sync[1] == req && !done) begin
        if (step > SWITCHES)
          done <= 1'b1;
        else if (ratio_in != target(step))
          ratio_in <= target(step);
        else if (wait_cycles > 0)
          wait_cycles <= wait_cycles - 1;
        else begin
          req         <= ~req;
          step        <= step + 1;
          wait_cycles <= step % 4;
        end
      end
    end

  // Divided side: the window opens one divided period after the first move to 15, so the first
  // period counted is a whole count at the new ratio.
  always_ff @(posedge divclk or negedge rst_n)
    if (!rst_n) begin
      seen_first <= 1'b0;
      window     <= 1'b0;
    end else begin
      if (ratio == 5'd15) seen_first <= 1'b1;
      window <= seen_first;
    end

endmodule
