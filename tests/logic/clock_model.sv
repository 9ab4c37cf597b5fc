// Divider stand-in for the logic testbenches: divclk and divtap from a VCO-cycle counter
module clock_model (
  input  logic       vco,
  input  logic [4:0] ratio,
  output logic       divclk,
  output logic       divtap
);
  int count = 0;
  int length;
  int since;

  // divclk is high for the last 60% of the count, as divout's high phase is N - L3 cycles.
  // divtap is cell 3's output, as the divider deck gives it: it rises 6 cycles before divclk and
  // falls 2 before, and for N = 16..20 also rises 14 and falls 10 before (periods of 8 and N - 8).
  always @(posedge vco) begin
    length = (ratio >= 10 && ratio <= 20) ? ratio : 20;
    count  = (count + 1) % length;
    since  = (count - (length * 2) / 5 + length) % length;
    divclk <= (count >= (length * 2) / 5);
    divtap <= (since >= length - 6 && since < length - 2) ||
              (length >= 16 && since >= length - 14 && since < length - 10);
  end
endmodule
