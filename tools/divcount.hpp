// Divided-clock period count and pulse width (divider bench)
#pragma once

#include "meas.hpp"

#include <cstddef>
#include <string>
#include <vector>

namespace meas {

// One divided period: from a rising divclk edge to the next.
struct DividedPeriod {
    double start;   // rising divclk edge (s)
    double end;     // next rising divclk edge (s)
    int cycles;     // input clock rising edges t with start < t <= end
    double high;    // first falling divclk edge after start, minus start (s)
};

// Every whole period whose rising edge lies at or after t_from. The edge lists must be sorted.
// Throws when fewer than two rising divclk edges follow t_from, when a period holds no falling
// edge or no input clock edge, or when the input clock's rising edges do not reach from before the
// first period to the end of the last.
std::vector<DividedPeriod> divided_periods(const std::vector<double>& clk_rising,
                                           const std::vector<double>& div_rising,
                                           const std::vector<double>& div_falling, double t_from);

struct RatioResult {
    std::size_t periods;       // periods judged
    std::size_t bad;           // periods whose cycle count is not in the allowed set
    std::size_t switches;      // changes of count between neighbouring periods
    double min_pulse_share;    // smallest high / (cycles * tclk) over all periods (0..1)
    std::size_t min_pulse_at;  // index of that period
    double tclk;               // mean input clock period (s), given
};

// bad counts each period whose cycles are not one of `allowed`; the pulse share of a period is its
// high time over its own nominal length, cycles * tclk. Throws on no period, an empty allowed set or
// tclk <= 0.
RatioResult ratio_check(const std::vector<DividedPeriod>& periods, const std::vector<int>& allowed,
                        double tclk);

// Mean period of sorted rising edges over [t0, t1]: (last - first) / (count - 1) of the edges
// inside. Throws with fewer than two edges there.
double mean_period(const std::vector<double>& rising, double t0, double t1);

// The divider bench's figures from one wrdata table: thresholds at half the mean of column vdd with
// 10% of it as hysteresis, periods from the first rising divclk edge after the gate's first rise,
// tclk the mean input period over those periods. periods_out, if given, receives the periods.
// Throws on a missing column, a supply under 0.5 V, a gate that never rises, and as above.
RatioResult divider_figures(const Table& tab, const std::string& clk, const std::string& div,
                            const std::string& gate, const std::string& vdd, const std::vector<int>& allowed,
                            std::vector<DividedPeriod>* periods_out = nullptr);

}  // namespace meas
