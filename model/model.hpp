// Event-driven loop model of mallard-clock with the Verilated logic inside.
#pragma once

#include <array>
#include <complex>
#include <cstdint>
#include <functional>
#include <memory>
#include <string>
#include <vector>

namespace mallard {

constexpr int kBands = 16;
constexpr int kCodes = 8;
// Ring current ranges: 0 slow, 1 nominal (after reset), 2 fast
constexpr int kRanges = 3;
constexpr int kResetRange = 1;
// Pump codes after reset (the logic's ICP register)
constexpr int kDefaultCodeInt = 3, kDefaultCodeProp = 4;

// Piecewise-linear table y(x), x ascending; the end segments are extended beyond the table.
struct Curve {
    std::vector<double> x, y;
    double at(double v) const;
    double slope(double v) const;
    bool empty() const { return x.empty(); }
};

// Block parameters fitted at one corner (fit.hpp makes them from ngspice runs).
struct Params {
    std::string corner;            // corner name
    std::string source;            // the run the figures come from
    double vdd = 1.8;
    double fref = 40e6;            // Hz

    // Loop filter as simulated
    double c1 = 0, c2 = 0, c3 = 0; // F
    double r = 0;                  // Ohm, R across C2
    double vcm = 0;                // V, settled bias output
    double r_vcm = 0;              // Ohm, vcm's source resistance
    double r_preset = 0;           // Ohm, preset switch on-resistance

    // Pumps: magnitude of the sourced (up) and sunk (dn) current against output voltage, per code
    std::array<Curve, kCodes> int_up, int_dn, prop_up, prop_dn;
    double q0_int = 0, q0_prop = 0;  // C, net charge into the output per comparison at zero skew

    // Detector, divider, bias
    double t_reset = 0;            // s, reset pulse: both pumps on for this long at every comparison
    double t_late = 0;             // s, late flag when a pulse outlasts this window
    double t_div = 0;              // s, divider delay from the ring's edge to divclk (divtap's too)
    // divtap's edges in ring cycles before the end of a count (the edge whose divclk rise comes t_div
    // later). Cell 3 is the last cell for N = 10..15, one divtap period a count, and feeds cell 4 for
    // N = 16..20, two periods of 8 and N - 8 cycles. Fitted at N = 15 and N = 20.
    struct TapEdges { std::vector<int> rise, fall; };
    TapEdges tap_short, tap_long;
    const TapEdges& tap_edges(int n) const { return n >= 16 ? tap_long : tap_short; }
    double t_bias = 0;             // s, en_bias to running currents

    // Ring, per current range: frequency at vprop = vcm against vint, and K_vP = df/d(vprop - vcm)
    // against vint. A range that was not fitted at the corner has no curves.
    std::array<std::array<Curve, kBands>, kRanges> ring_f;   // Hz
    std::array<std::array<Curve, kBands>, kRanges> ring_kp;  // Hz/V
    bool range_fitted(int range) const { return range >= 0 && range < kRanges && !ring_f[range][0].empty(); }
    // A range fitted only at the search's two points around vcm (K_vP not measured) is not full; the loop
    // may search in it but must not lock there.
    std::array<bool, kRanges> ring_full{};
    // The ring through a move of its current range: frequency over the new range's against the time
    // since the logic's edge (s), for a move from range a to range b (range_move[a][b]); 1 from the
    // curve's end on, and an empty curve moves at once. Fitted for the search's one-step moves at
    // band 8, vint = VDD / 2, and taken for every band and vint.
    std::array<std::array<Curve, kRanges>, kRanges> range_move;
    double vint_lo = 0.4, vint_hi = 1.35;  // V, pump compliance over which the ring was fitted
    // V, vint below which vlo and above which vhi is asserted; nominal() predates the window's fit and
    // keeps the levels written into the model before it (0.45 V and VDD - 0.5 V)
    double vwin_lo = 0.45, vwin_hi = 1.30;
};

// Typed-in parameters from a recorded tt fit (the run is named in Params::source).
Params nominal();

// Ring frequency (Hz) at a range, band, vint and vprop - vcm; throws for a range without a fit.
double ring_freq(const Params& p, int range, int band, double vint, double vdiff);

// Pump current into the node (A): +up - dn at output voltage v, pump code 0..7.
double pump_current(const std::array<Curve, kCodes>& up, const std::array<Curve, kCodes>& dn, int code,
                    bool up_on, bool dn_on, double v);

// Linear loop at one operating point.
struct LoopPoint {
    int range = kResetRange;
    int band = -1;
    double vint = 0;               // V where the band gives the target
    double k_vi = 0, k_vp = 0;     // Hz/V
    double i_int = 0, i_prop = 0;  // A, mean of up and dn at the operating point
};
struct LoopFigures {
    double bw_hz = 0;              // closed-loop -3 dB of the phase transfer
    double pm_deg = 0;             // open-loop phase margin, sampling delay included
    double fc_hz = 0;              // unity-gain frequency of the open loop
};

// Band of the range nearest its middle for fout, and vint on it; band < 0 when no band reaches.
LoopPoint operating_point(const Params& p, int range, double fout, int code_int, int code_prop);
// The same at the kept band: vint where it gives fout; band < 0 when the band does not reach.
LoopPoint operating_point_at(const Params& p, int range, int band, double fout, int code_int, int code_prop);

// L(s) = [I_I K_vI / (s C1) + I_P K_vP R / (1 + s R C2)] e^(-s T_ref/2) / (N s), at s = j 2 pi f
std::complex<double> open_loop(double f, double i_int, double k_vi, double i_prop, double k_vp, double r, double c1,
                               double c2, int n, double fref);
LoopFigures loop_figures(double i_int, double k_vi, double i_prop, double k_vp, double r, double c1,
                         double c2, int n, double fref);

// Filter state under constant currents over dt: exact RC solution (filter.cpp).
struct FilterState {
    double vint = 0, vdiff = 0, vcm = 0;  // vdiff = vprop - vcm
};
struct FilterInputs {
    double i_int = 0, i_prop = 0;  // A into vint and into vprop
    bool preset = false;           // vint tied to vcm through r_preset
    double vcm_target = 0;         // V, bias output (0 while the bias is off)
};
FilterState filter_step(const Params& p, const FilterState& s, const FilterInputs& in, double dt);

// What the logic drives, after each evaluation.
struct LogicOutputs {
    bool en_bias = false, en_pump = false, preset = false, vwin_en = false, irq = false;
    int range = kResetRange, band = 0, icp_int = 0, icp_prop = 0, ratio = 20;
    bool pslverr = false;
    bool lor = false;              // the loss-of-reference detector's flag (observed, not a port)
};

struct PhaseRecord {
    double t_ref;   // s, reference rising edge
    double err;     // s, t(div) - t(ref), nearest divided edge
};
struct RatioChange {
    double t;       // s
    int from, to;
    bool divclk_high;  // divclk level when ratio moved
};
struct Sample {
    double t, vint, vprop, vcm, fvco;
    int range, band;
    LogicOutputs out;
};

// The loop: ring, divider, detector, pumps, filter, reference and the Verilated logic.
class Model {
public:
    explicit Model(const Params& p);
    ~Model();
    Model(const Model&) = delete;
    Model& operator=(const Model&) = delete;

    // Power-on reset: rst_n low for a few pclk cycles, then released.
    void reset();

    // Register bus (pclk 50 MHz, two-cycle transfer); time advances by the transfer.
    // write returns false on pslverr.
    bool write(int addr, int data);
    int read(int addr);

    void run_for(double seconds);
    // Runs until pred() is true (checked at every event) or the time-out; true when pred() held.
    bool run_until(const std::function<bool()>& pred, double timeout);
    double now() const;

    // Reference controls
    // A stop held low lets a falling edge already due come, and no rising edge after now; one held high
    // lets the next rising edge come if the reference is low now, and no falling edge after it.
    enum class Hold { Low, High };
    void stop_reference(Hold hold = Hold::Low);
    void restart_reference();              // next rising edge one period after now (a held-high reference falls first)
    void phase_step(double seconds);       // later edges move by seconds (+ = reference later)
    void frequency_step(double ratio);     // period divided by ratio from the next edge on
    double first_missing_edge() const;     // s, the edge the stop removed (-1 before a stop)
    void set_reference_duty(double duty);  // high phase over the period (0.5 after construction)

    // Analog controls
    void force_vint(double volts);         // held until release_vint()
    void release_vint();
    void set_drift(double multiplier);     // ring frequency multiplier (temperature, supply)

    // Observers
    FilterState filter() const;
    double fvco() const;                   // Hz
    const LogicOutputs& outputs() const;
    bool late() const;
    const std::vector<PhaseRecord>& phase_log() const;
    const std::vector<RatioChange>& ratio_log() const;
    const std::vector<double>& ref_edges() const;
    const std::vector<double>& div_edges() const;
    std::vector<double> band_changes() const;   // s, times the band or range code moved
    const std::vector<double>& lor_flags() const;  // s, times the loss-of-reference flag rose
    // Called at every event with the model's state; nullptr turns it off.
    void on_event(std::function<void(const Sample&)> observer);

    struct Impl;
private:
    std::unique_ptr<Impl> impl_;
};

// Seeded step run for the loop bench, logic bypassed (bias up, pumps on, band, ratio and codes fixed).
// The seed is the transistor state at one reference edge t0 (phase_err is the error there); the model
// starts at t0 from that state and the reference is stepped from the next edge on.
struct StepSeed {
    double vint = 0, vprop = 0, vcm = 0;   // V
    int range = kResetRange, band = 0, n = 20, code_int = kDefaultCodeInt, code_prop = kDefaultCodeProp;
    double phase_err = 0;                  // s, t(div) - t(ref) at the first compared edge
    double fvco = 0;                       // Hz, used to trim the ring's fit at the seed
};
enum class StepKind { Phase, Frequency };
// Phase: reference 0.5 ns later (amount in s). Frequency: reference period / (1 + amount).
// Returns t(div) - t(ref) at each of the next `edges` reference edges (t0 + T, t0 + 2T, ...).
std::vector<double> step_response(const Params& p, const StepSeed& seed, StepKind kind, double amount,
                                  int edges = 40);

}  // namespace mallard
