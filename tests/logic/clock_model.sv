// Divider stand-in for the logic testbenches: divclk and divtap from a VCO-cycle counter
module clock_model (
  input  logic       vco,
  input  logic [4:0] ratio,
  output logic       divclk,
  output logic       divtap
);
  int count = 0;
  int length;

  // divclk is high for the last 60% of the count, as divout's high phase is N - L3 cycles.
  // divtap is the last cell's output for N = 10..15 and the third of four cells above.
  always @(posedge vco) begin
    length = (ratio >= 10 && ratio <= 20) ? ratio : 20;
    count  = (count + 1) % length;
    divclk <= (count >= (length * 2) / 5);
    if (length >= 16) divtap <= ((count % (length / 2)) < (length / 4));
    else              divtap <= (count < length / 2);
  end
endmodule
