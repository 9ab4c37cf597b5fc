// Two-flop synchroniser whose first flop samples on the falling clock edge
module sync_fall #(
  parameter int WIDTH = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);
  logic [WIDTH-1:0] meta;

  // In lock the divided edges sit on the rising reference edge, so sampling half a period
  // away keeps them out of the aperture. The second flop still resolves anything else.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) meta <= '0;
    else        meta <= d;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) q <= '0;
    else        q <= meta;
endmodule
