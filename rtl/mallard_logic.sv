// mallard-clock control logic (top)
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
  output logic [2:0] icp_int,
  output logic [2:0] icp_prop,
  output logic [4:0] ratio,
  output logic       vwin_en,
  output logic       irq
);

  // Placeholder body: outputs at their reset values until the full logic lands
  logic ratio_ack;

  assign prdata   = '0;
  assign pready   = 1'b1;
  assign pslverr  = 1'b0;
  assign en_bias  = 1'b0;
  assign en_pump  = 1'b0;
  assign preset   = 1'b1;
  assign band     = 4'd8;
  assign icp_int  = 3'd3;
  assign icp_prop = 3'd3;
  assign vwin_en  = 1'b0;
  assign irq      = 1'b0;

  ratio_handoff handoff (
    .divclk(divclk), .rst_n(rst_n), .req(1'b0), .ratio_in(5'd20), .ack(ratio_ack), .ratio(ratio)
  );

endmodule
