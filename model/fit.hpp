// Block fits of the loop model at one corner, from small ngspice decks.
#pragma once

#include "model.hpp"

#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace mallard {

struct FitError : std::runtime_error {
    explicit FitError(const std::string& what) : std::runtime_error(what) {}
};

struct FitSetup {
    std::string root;       // project root (bench/osc_core.sp, cells/divider.spice)
    std::string dir;        // run folder; decks, logs and waveforms go here
    std::string header;     // $SIGNOFF_HEADER
    std::string netlist;    // $SIGNOFF_NETLIST
    std::string corner;
    double vdd = 1.8;
    int jobs = 2;           // ngspice runs at once (one thread each)
    std::function<void(const std::string&)> log;  // progress lines
    // Ring ranges fitted in full; the others only at the search's two points around vcm.
    std::array<bool, kRanges> full_ranges = {true, true, true};
};

// Every fit below, run as decks in setup.dir; throws FitError when a run fails or a figure is missing.
Params fit_params(const FitSetup& setup);

// ---- pieces, for tests and the loop bench ----

// Whitespace table with a header line (ngspice wrdata with wr_vecnames and wr_singlescale).
struct DataTable {
    std::vector<std::string> names;
    std::vector<std::vector<double>> cols;
    const std::vector<double>& col(const std::string& name) const;
};
DataTable read_table(const std::string& path);

// Mean frequency of v inside [t0, t1] (Hz), from whole periods between its rising and between its
// falling mid-swing crossings; throws when the window holds no whole period.
double mean_freq(const std::vector<double>& t, const std::vector<double>& v, double th, double t0, double t1);

// Rising and falling crossings of th with hysteresis (linear interpolation).
std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v, double th, bool rising,
                              double hyst);

// Detector deck: comparisons every `period` from t0, the divided edge skews[k] after the reference's
// (0 = zero skew; the first comparison is left out). Columns v(up) v(dn) v(late) i(voi) i(vop).
struct DetectorFigures {
    double t_reset = 0;           // s, mean up and dn width at zero skew
    double t_late = 0;            // s, pulse length at which late sets
    double q0_int = 0, q0_prop = 0;  // C, charge into each held output per zero-skew comparison
};
DetectorFigures detector_figures(const DataTable& t, double vdd, double t0, double period,
                                 const std::vector<double>& skews);

// Divider deck: delay from the clock's rising edge to divclk's, and divclk's high time in clock cycles,
// averaged over the divided periods after t_skip. Columns v(clk) v(divclk).
struct DividerFigures {
    double t_div = 0;             // s
    double high_cycles = 0;
};
DividerFigures divider_figures(const DataTable& t, double vdd, double fclk, double t_skip);
// The same deck at ratio n: divtap's rising and falling edges in clock cycles before the next rising
// divclk edge, in order. Every whole divided period after t_skip must give the same cycles; throws
// when none is whole, a period is not n cycles, an edge is off a clock cycle or two periods differ.
// Column v(divtap) as well.
Params::TapEdges tap_edges_of(const DataTable& t, double vdd, double fclk, double t_skip, int n);

// The ring's frequency after a range move at t_move, over its mean in the record's last 100 ns, one
// point a period (rising edges at vdd / 2) against the period's middle less t_move, up to 100 ns
// before the record's end.
Curve range_move_curve(const DataTable& t, double vdd, double t_move);

// Bias deck: time from t_en until the column stays within 5% of its end value (s).
double bias_start(const DataTable& t, const std::string& column, double t_en);

// Runs ngspice on dir/name.sp; returns its output, throws on a failed run or an error line.
std::string run_ngspice(const FitSetup& setup, const std::string& name, const std::string& deck);
// The same, on the deck without the subcircuits it does not reach. A deck that this process has already
// run under the same name and text in setup.dir is not run again: its output and files are taken as
// they are (the model bench's second fit pass). Nothing is kept beyond the process.
std::string run_deck(const FitSetup& setup, const std::string& name, const std::string& deck);

// The deck without the .subckt blocks that no instance reaches (from the top level, through the kept
// blocks); every other line unchanged and in order. Throws FitError on an unbalanced .subckt or .ends.
std::string prune_subckts(const std::string& deck);

// Deck pieces for the noise decks (noise.cpp): the title line with the kit header, the netlist and the
// kit buffer, bench/osc_core.sp with its vint source replaced, a cell instance with ports by name, the
// bias's range inputs held at nominal, and the `name = value` lines of a run's output. The assembly's
// range sources vr1 and vr0 are set for `range`.
std::string deck_head(const FitSetup& setup, const std::string& title);
std::string osc_assembly(const FitSetup& setup, const std::string& vint_source, int range = kResetRange);
std::string cell_instance(const FitSetup& setup, const std::string& name, const std::string& cell,
                          const std::map<std::string, std::string>& nets);
// Nets range1 and range0 at the nominal range (1), each through a kit buffer as the logic drives them.
extern const char* const kNominalRange;
// A cell of the kit's standard-cell library, copied out of its SPICE file under $PDK_ROOT.
std::string kit_subckt(const std::string& name);
std::map<std::string, double> deck_figures(const std::string& output);
// One figure of a run's output; throws FitError naming the deck when it is missing or not finite.
double need_figure(const std::map<std::string, double>& figures, const std::string& key, const std::string& deck);
// Band sources of bench/osc_core.sp, b3 first.
extern const char* const kBandSources[4];
// v at x by linear interpolation inside the record (t ascending); throws FitError outside it.
double meas_level(const std::vector<double>& t, const std::vector<double>& v, double x);

// Writes a parameter set as C++ (for nominal()).
std::string params_as_code(const Params& p);

// ---- behavioural oscillator and divider for the loop bench's settling run ----

// One band of the ring in the osc_core assembly: the frequency at each vint with vprop = vcm, and the
// gain to vprop - vcm from a step of vdiff at each of kvp_vints (each point its own transient from its
// operating point, as in the ring fit).
struct BandFit {
    int band = 0;
    std::vector<double> vint, mhz;      // sorted by vint
    std::vector<double> kvp_vint, kvp;  // MHz/V
};
std::string band_fit_deck(const FitSetup& setup, int band, const std::vector<double>& vints,
                          const std::vector<double>& kvp_vints, double vdiff);
BandFit band_fit(const FitSetup& setup, int band, const std::vector<double>& vints,
                 const std::vector<double>& kvp_vints, double vdiff = 0.05);

// The divider at N = 20 (the model's divider deck): delay, high time, and divclk's 20-80% edge times.
struct DividerFit {
    DividerFigures figures;
    double rise = 0, fall = 0;  // s
};
// 20-80% rise and fall times of divclk after t_skip, averaged; throws with fewer than two of each.
void divclk_edges(const DataTable& t, double vdd, double t_skip, double& rise, double& fall);
DividerFit divider_fit(const FitSetup& setup);

}  // namespace mallard
