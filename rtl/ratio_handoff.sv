// Divide-ratio hand-off into the divided-clock domain
module ratio_handoff (
  input  logic       divclk, rst_n,
  input  logic       req,         // toggles once per new ratio (ref domain), ratio_in stable before it
  input  logic [4:0] ratio_in,
  output logic       ack,         // toggles back once ratio moved (to be synchronised by the ref side)
  output logic [4:0] ratio        // reset value 20; moves only on a rising divclk edge
);

  localparam logic [4:0] RATIO_RESET = 5'd20;

  logic [1:0] reset_stages;
  logic       rst_div_n;
  logic [1:0] req_sync;

  // Own reset synchroniser, so the divider bench can compile this file alone
  always_ff @(posedge divclk or negedge rst_n)
    if (!rst_n) reset_stages <= '0;
    else        reset_stages <= {reset_stages[0], 1'b1};

  assign rst_div_n = reset_stages[1];

  // ratio_in has been stable since before req toggled, so it is taken without its own synchroniser
  always_ff @(posedge divclk or negedge rst_div_n)
    if (!rst_div_n) begin
      req_sync <= '0;
      ack      <= 1'b0;
      ratio    <= RATIO_RESET;
    end else begin
      req_sync <= {req_sync[0], req};
      if (req_sync[1] != ack) begin
        ratio <= ratio_in;
        ack   <= req_sync[1];
      end
    end

endmodule
