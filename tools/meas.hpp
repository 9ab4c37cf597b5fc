// Measurements on ngspice waveforms (product code; tests in tests/test_meas.cpp)
#pragma once

// Input format: what ngspice writes after `set wr_singlescale`, `set wr_vecnames` and
// `wrdata FILE vec1 vec2 ...`: one line of column names (the first is `time`), then one row of
// numbers per time point, separated by blanks. Time steps are non-uniform.
// Every function throws meas::Error on bad input; nothing returns a stale or default figure.

#include <cstddef>
#include <functional>
#include <istream>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

struct Error : std::runtime_error {
    explicit Error(const std::string& what) : std::runtime_error(what) {}
};

// One wrdata file: column names and columns of equal length; column 0 is time.
struct Table {
    std::string source;                       // file name, for messages
    std::vector<std::string> names;           // names[0] == "time"
    std::vector<std::vector<double>> cols;    // cols[k][row]

    std::size_t rows() const { return cols.empty() ? 0 : cols[0].size(); }
    const std::vector<double>& time() const { return cols.at(0); }
    // Column by exact name; throws if it is absent or appears twice.
    const std::vector<double>& col(const std::string& name) const;
};

// Strict reader. Errors (naming file and line): missing or unreadable file, empty file, first column
// not `time`, header with no data row, a row whose field count differs from the header's, a field that
// is not a finite number, time going backwards, a blank line followed by more data.
Table read_wrdata(const std::string& path);
Table parse_wrdata(std::istream& in, const std::string& source);

// The same reader for any such table whose first column is named `first`: out_of_order(before, now)
// judges each first-column value against the row before and returns why it is refused ("" when it is not).
Table parse_columns(std::istream& in, const std::string& source, const std::string& first,
                    const std::function<std::string(double, double)>& out_of_order);

// ---- Edges ----
enum class Dir { Rising, Falling };

// Times where v crosses th in direction dir, linearly interpolated between samples.
// Hysteresis hyst (V, >= 0) makes a Schmitt trigger: a rising edge counts only once the signal has
// been at or below th - hyst/2 and then reaches th + hyst/2; its time is the last upward crossing of th
// before it reaches th + hyst/2. A falling edge is the mirror image. The first sample only sets the
// starting state (no edge at t[0]); a start inside the band waits until the signal leaves it.
// Ringing that stays within the band around th therefore counts once.
std::vector<double> edges(const std::vector<double>& t, const std::vector<double>& v, double th,
                          Dir dir, double hyst = 0.0);

// ---- Phase error ----
struct PhasePoint {
    double t_ref;   // reference rising edge (s)
    double err;     // t(div) - t(ref) (s): positive = divided edge late
};

// Phase error series: for each reference rising edge t_ref, the rising edge t_div of the divided clock
// nearest to it (smallest |t_div - t_ref|; a tie goes to the earlier edge), err = t_div - t_ref. Taken
// at the detector's flip-flop clock pins it equals up width minus dn width. A pair is kept only when the
// record covers t_ref +- |err|, so no divided edge outside the record could be nearer. Reference edges
// outside [t0, t1] are skipped. Throws if either clock has no rising edge.
std::vector<PhasePoint> phase_series(const std::vector<double>& ref_edges,
                                     const std::vector<double>& div_edges, double t_first,
                                     double t_last, double t0 = -1e300, double t1 = 1e300);

struct LockResult {
    double start_err;     // err of the first pair (s, signed)
    double lock_err;      // max |err| over the last k pairs (s, >= 0)
    double lock_worst;    // the signed err that sets lock_err (s)
    std::size_t pairs;    // pairs in the series
};
// Lock error over the last k reference cycles (k >= 1); throws if the series has fewer than k pairs.
LockResult lock_error(const std::vector<PhasePoint>& series, std::size_t k = 10);

// ---- Settling ----
struct SettleResult {
    double drift;         // mean err of the last k pairs minus the mean of the k before them (s, signed)
    double offset;        // mean err of the last k pairs (s): the static offset once settled
    bool settled;         // |drift| < tol
    double t_settled;     // t_ref of the last pair of the earliest window from which |drift| stays below
                          // tol to the end of the series (s); -1 when the end itself is not settled
    std::size_t pairs;    // pairs in the series
};
// Settling over windows of k reference cycles (k >= 1, tol > 0): drift at a window ending with pair e is
// mean(err[e-k+1..e]) - mean(err[e-2k+1..e-k]). Throws if the series has fewer than 2k pairs.
SettleResult settling(const std::vector<PhasePoint>& series, std::size_t k, double tol);

struct QuietResult {
    double mean;          // mean err of the n pairs (s)
    double spread;        // max |err - mean| over them (s, >= 0)
    double worst;         // the signed err - mean that sets spread (s)
    double t_last;        // t_ref of the last of them (s)
};
// The last n pairs (n >= 1) whose reference edge comes before t_end: how far the error strays from its
// own mean there. Throws if fewer than n pairs come before t_end.
QuietResult quiet_before(const std::vector<PhasePoint>& series, double t_end, std::size_t n);

struct SpreadResult {
    double mean;          // mean err of the n pairs (s)
    double rms;           // rms of err - mean over them (s, >= 0)
    double t_first;       // t_ref of the first of them (s)
};
// The last n pairs (n >= 2) whose reference edge comes before t_end: the rms spread of the error about
// its own mean there. Throws if fewer than n pairs come before t_end or an error is not finite.
SpreadResult spread_before(const std::vector<PhasePoint>& series, double t_end, std::size_t n);

// The first n pairs (n >= 1) whose reference edge is at or after t0, in order. Throws if there are fewer.
std::vector<PhasePoint> pairs_from(const std::vector<PhasePoint>& series, double t0, std::size_t n);

// ---- Step response comparison ----
struct StepCompare {
    double max_diff;      // max_k |(a_k - a0) - (b_k - b0)| (s)
    double peak;          // max_k |a_k - a0| (s)
    double pct;           // 100 * max_diff / peak
    std::size_t at;       // k of max_diff (first on a tie)
    std::size_t peak_at;  // k of peak (first on a tie)
};
// Response b (with its own baseline b0) against the reference response a (baseline a0), cycle by cycle:
// the largest difference as a share of a's peak. Both series must be non-empty, of equal length and
// finite, and a's peak must be above zero.
StepCompare step_compare(const std::vector<double>& a, double a0, const std::vector<double>& b, double b0);

// ---- Period and duty ----
struct FreqResult {
    double period;        // mean period (s) = (last rising - first rising) / cycles
    double freq;          // 1 / period (Hz)
    double duty;          // sum of high times / sum of periods over whole cycles (0..1)
    std::size_t cycles;   // whole cycles (rising to rising) inside [t0, t1]
};
// Over the rising edges inside [t0, t1]; high time of a cycle = first falling edge after its rising
// edge minus that rising edge. Throws unless there is at least one whole cycle with a falling edge.
FreqResult freq_duty(const std::vector<double>& t, const std::vector<double>& v, double th,
                     double t0, double t1, double hyst = 0.0);

// ---- Power ----
// Mean power delivered by a supply over [t0, t1]:
//   P = 1/(t1 - t0) * integral_{t0}^{t1} V(t) * I_delivered(t) dt,  I_delivered = -i_source
// (ngspice gives a source's current negative when the source delivers), integrated by the trapezoid
// rule on the simulator's own non-uniform grid, with V and i linearly interpolated at t0 and t1.
// The window must lie inside the record and t1 > t0. Here and below, "inside the record" allows 1e-9 of
// the record's span beyond either end (wrdata prints 9 digits), where the end value is held.
double mean_power(const std::vector<double>& t, const std::vector<double>& v,
                  const std::vector<double>& i_source, double t0, double t1);

// ---- Linear interpolation helper: value of (t, v) at time x, t non-decreasing, x inside the record.
double interp(const std::vector<double>& t, const std::vector<double>& v, double x);

// ---- Reference spur ----
struct SpurResult {
    double carrier;       // fc used (Hz): given, or 1 / mean period in the window
    double lo_dbc;        // 20 log10 |X(fc - fref)| / |X(fc)|
    double hi_dbc;        // 20 log10 |X(fc + fref)| / |X(fc)|
    double spur_dbc;      // max(lo_dbc, hi_dbc)
    double fs;            // uniform sample rate used (Hz)
    std::size_t samples;  // samples in the window
    std::size_t periods;  // reference periods in the window
};
// Window [t0, t1] must be a whole number M >= 20 of reference periods (to 1e-6 of a period) inside
// the record. The column is resampled by linear interpolation onto L = M*K uniform points
// t0 + n*T/L (n = 0..L-1, T = t1 - t0), K = ceil(64 (fc + fref) / fref), so fs = K*fref >= 64 (fc + fref):
// fc + fref sits below 1/64 of fs (1/32 of Nyquist), and only content above about 60 fc can fold
// onto fc or fc +- fref. The mean is removed, a periodic Hann window
// w[n] = 0.5 (1 - cos(2 pi n / L)) applied, and X(f) = sum w[n] x[n] exp(-j 2 pi f n T/L) taken at
// fc, fc - fref and fc + fref. With fc a multiple of fref every one of them is a DFT bin and the Hann
// main lobe (+-2 bins) is far narrower than fref (M bins). fc <= 0 means: estimate it from the mean
// period of rising edges at th (th NaN: midway between min and max in the window; hysteresis 10% of
// the swing). Needs fref < fc.
SpurResult ref_spur(const std::vector<double>& t, const std::vector<double>& v, double fref, double t0,
                    double t1, double fc = 0.0, double th = std::numeric_limits<double>::quiet_NaN());

// Common main of the measurement commands: -h or --help prints the usage; an error is printed with the
// usage (when fewer than min_args arguments came) and gives exit code 2.
int command_main(int argc, char** argv, const char* usage, int min_args, int (*run)(int, char**));

}  // namespace meas
