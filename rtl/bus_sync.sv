// Multi-bit value carried across clock domains by a toggle handshake
module bus_sync #(
  parameter int              WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic [WIDTH-1:0] src_data,
  output logic             src_synced,   // the destination holds src_data
  input  logic             dst_clk,
  input  logic             dst_rst_n,
  output logic [WIDTH-1:0] dst_data,
  output logic             dst_loading,  // dst_data takes dst_next on the next dst_clk edge
  output logic [WIDTH-1:0] dst_next      // stable while dst_loading
);
  logic [WIDTH-1:0] held;
  logic             req;
  logic             ack;
  logic [1:0]       ack_sync;
  logic [1:0]       req_sync;
  logic             idle;

  // Source side: a new value is launched only once the previous one was acknowledged, so held
  // stays stable while the destination copies it.
  assign idle       = (ack_sync[1] == req);
  assign src_synced = idle && (held == src_data);

  always_ff @(posedge src_clk or negedge src_rst_n)
    if (!src_rst_n) begin
      held     <= RESET;
      req      <= 1'b0;
      ack_sync <= '0;
    end else begin
      ack_sync <= {ack_sync[0], ack};
      if (idle && held != src_data) begin
        held <= src_data;
        req  <= ~req;
      end
    end

  // Destination side
  assign dst_loading = (req_sync[1] != ack);
  assign dst_next    = held;

  always_ff @(posedge dst_clk or negedge dst_rst_n)
    if (!dst_rst_n) begin
      req_sync <= '0;
      ack      <= 1'b0;
      dst_data <= RESET;
    end else begin
      req_sync <= {req_sync[0], req};
      if (dst_loading) begin
        dst_data <= held;
        ack      <= req_sync[1];
      end
    end
endmodule
