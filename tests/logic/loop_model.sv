// Ideal loop stand-in for the smoke test: a ring set by range and band, a divider and an instant lock
`timescale 1ns / 1ps
module loop_model (
  input  logic       refclk,
  input  logic       en_bias,
  input  logic       en_pump,
  input  logic       preset,
  input  logic [3:0] band,
  input  logic [1:0] range,
  input  logic [4:0] ratio,
  input  real        band_scale,    // multiplies every band's frequency
  input  int         tap_shift,     // VCO cycles by which divtap comes later than the divider's
  input  logic       force_late,    // a loop that never settles (held off frequency)
  input  logic       force_rail,    // vint pinned at the lower compliance edge
  output logic       divclk,
  output logic       divtap,
  output logic       late,
  output logic       vlo,
  output logic       vhi
);
  localparam real BAND0_MHZ  = 1100.0;
  localparam real BAND_RATIO = 0.935;   // 6.5% steps, band 15 near 400 MHz
  localparam real HALF_RANGE = 0.17;
  localparam real SLOW_SCALE = 0.7;     // current ranges against the nominal one
  localparam real FAST_SCALE = 1.25;
  localparam real SLOWING_MHZ = 145.0;  // proportional path with dn held high, once a reference edge is missed

  logic vco = 1'b0;
  int   pull = 0;        // -1, 0, +1: lock-mode frequency nudge while the phase is pulled in
  int   count = 0;
  real  band_mhz;
  real  target_mhz;
  real  vco_mhz;
  logic reachable;
  logic locked_mode;
  int   length;

  always_comb begin
    band_mhz    = band_scale * BAND0_MHZ * (BAND_RATIO ** band) *
                  ((range == 2'd0) ? SLOW_SCALE : (range == 2'd1) ? 1.0 : FAST_SCALE);
    length      = (ratio >= 10 && ratio <= 20) ? int'(ratio) : 20;
    target_mhz  = 40.0 * length;
    reachable   = (band_mhz / target_mhz < 1.0 + HALF_RANGE) &&
                  (band_mhz / target_mhz > 1.0 - HALF_RANGE);
    locked_mode = en_bias && en_pump && !preset && reachable;
    if (locked_mode)        vco_mhz = target_mhz * (1.0 + 0.02 * pull);
    else if (!en_pump || preset) vco_mhz = band_mhz;
    else if (band_mhz > target_mhz) vco_mhz = band_mhz * (1.0 - HALF_RANGE);
    else                    vco_mhz = band_mhz * (1.0 + HALF_RANGE);
  end

  realtime last_ref = 0.0;
  always @(posedge refclk) last_ref = $realtime;

  // Edges are placed on an exact time line, so the rounding of each delay to the time precision
  // never adds up and a locked VCO runs at exactly N times the reference
  realtime next_edge = 0.0;
  always begin
    if (en_bias !== 1'b1 || vco_mhz <= SLOWING_MHZ) begin
      #1 vco = 1'b0;
      next_edge = $realtime;
    end else begin
      if (locked_mode && en_pump && $realtime - last_ref > 26.0) next_edge += 500.0 / (vco_mhz - SLOWING_MHZ);
      else next_edge += 500.0 / vco_mhz;
      #(next_edge - $realtime) vco = ~vco;
    end
  end

  // In lock the divided phase is pulled onto the reference edge at 2% of frequency until it is
  // within one VCO cycle, then left there. The count is never moved: a jump of the count gives
  // divtap a pulse one VCO cycle long that a real divider never makes, and at N = 10..15, where
  // the loss-of-reference limit is one divtap edge, that pulse reads as a missing reference.
  always @(posedge vco) count = (count + 1) % length;
  always @(posedge refclk)
    if (!locked_mode) pull = 0;
    else if (count == 0 || count == 1 || count == length - 1) pull = 0;
    else pull = (count < length / 2) ? -1 : 1;

  // divtap as the divider deck gives it: rising 6 cycles before divclk and falling 2 before, and for
  // N = 16..20 also rising 14 and falling 10 before (periods of 8 and N - 8 cycles)
  int tap_at;
  always_comb begin
    divclk = (count < (length * 3) / 5);
    tap_at = (count - tap_shift % length + length) % length;
    divtap = (tap_at >= length - 6 && tap_at < length - 2) ||
             (length >= 16 && tap_at >= length - 14 && tap_at < length - 10);
  end

  assign late = en_bias && en_pump && !preset && (!reachable || force_late || pull != 0);
  assign vlo  = force_rail;
  assign vhi  = 1'b0;
endmodule
