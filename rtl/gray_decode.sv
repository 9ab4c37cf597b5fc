// Gray code to binary
module gray_decode #(
  parameter int WIDTH = 8
) (
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] binary
);
  always_comb
    for (int i = 0; i < WIDTH; i++)
      binary[i] = ^(gray >> i);
endmodule
