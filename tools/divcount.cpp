// Divided-clock period count and pulse width; definitions in divcount.hpp
#include "divcount.hpp"

#include <algorithm>
#include <sstream>
#include <string>

namespace meas {

namespace {

std::string ns(double t) {
    std::ostringstream s;
    s.precision(9);
    s << t * 1e9 << " ns";
    return s.str();
}

}  // namespace

std::vector<DividedPeriod> divided_periods(const std::vector<double>& clk_rising,
                                           const std::vector<double>& div_rising,
                                           const std::vector<double>& div_falling, double t_from) {
    auto first = std::lower_bound(div_rising.begin(), div_rising.end(), t_from);
    if (div_rising.end() - first < 2)
        throw Error("divided clock: fewer than 2 rising edges after " + ns(t_from));
    if (clk_rising.empty()) throw Error("input clock has no rising edge");
    if (clk_rising.front() >= *first)
        throw Error("input clock starts at " + ns(clk_rising.front()) + ", after the first divided edge " + ns(*first));
    if (clk_rising.back() < div_rising.back())
        throw Error("input clock ends at " + ns(clk_rising.back()) + ", before the last divided edge " +
                    ns(div_rising.back()));

    std::vector<DividedPeriod> out;
    for (auto it = first; it + 1 != div_rising.end(); ++it) {
        DividedPeriod p{*it, *(it + 1), 0, 0.0};
        auto fall = std::upper_bound(div_falling.begin(), div_falling.end(), p.start);
        if (fall == div_falling.end() || *fall >= p.end)
            throw Error("divided period at " + ns(p.start) + " has no falling edge");
        p.high = *fall - p.start;
        auto c0 = std::upper_bound(clk_rising.begin(), clk_rising.end(), p.start);
        auto c1 = std::upper_bound(clk_rising.begin(), clk_rising.end(), p.end);
        p.cycles = static_cast<int>(c1 - c0);
        if (p.cycles == 0) throw Error("divided period at " + ns(p.start) + " holds no input clock edge");
        out.push_back(p);
    }
    return out;
}

RatioResult ratio_check(const std::vector<DividedPeriod>& periods, const std::vector<int>& allowed,
                        double tclk) {
    if (periods.empty()) throw Error("ratio check: no divided period");
    if (allowed.empty()) throw Error("ratio check: no allowed ratio");
    if (!(tclk > 0)) throw Error("ratio check: input clock period must be positive");

    RatioResult r{periods.size(), 0, 0, 2.0, 0, tclk};
    for (std::size_t k = 0; k < periods.size(); ++k) {
        const DividedPeriod& p = periods[k];
        if (std::find(allowed.begin(), allowed.end(), p.cycles) == allowed.end()) ++r.bad;
        if (k > 0 && p.cycles != periods[k - 1].cycles) ++r.switches;
        const double share = p.high / (p.cycles * tclk);
        if (share < r.min_pulse_share) {
            r.min_pulse_share = share;
            r.min_pulse_at = k;
        }
    }
    return r;
}

double mean_period(const std::vector<double>& rising, double t0, double t1) {
    auto a = std::lower_bound(rising.begin(), rising.end(), t0);
    auto b = std::upper_bound(rising.begin(), rising.end(), t1);
    if (b - a < 2) throw Error("mean period: fewer than 2 rising edges in [" + ns(t0) + ", " + ns(t1) + "]");
    return (*(b - 1) - *a) / static_cast<double>(b - a - 1);
}

RatioResult divider_figures(const Table& tab, const std::string& clk, const std::string& div,
                            const std::string& gate, const std::string& vdd, const std::vector<int>& allowed,
                            std::vector<DividedPeriod>* periods_out) {
    const auto& t = tab.time();
    const auto& supply = tab.col(vdd);
    double mean = 0;
    for (double v : supply) mean += v;
    mean /= static_cast<double>(supply.size());
    if (!(mean > 0.5)) throw Error("supply column " + vdd + " averages " + std::to_string(mean) + " V");
    const double th = mean / 2, hyst = 0.1 * mean;

    const auto gate_rising = edges(t, tab.col(gate), th, Dir::Rising, hyst);
    if (gate_rising.empty()) throw Error("gate " + gate + " never rises");
    const auto& divclk = tab.col(div);
    const auto clk_rising = edges(t, tab.col(clk), th, Dir::Rising, hyst);
    const auto periods = divided_periods(clk_rising, edges(t, divclk, th, Dir::Rising, hyst),
                                         edges(t, divclk, th, Dir::Falling, hyst), gate_rising.front());
    const double tclk = mean_period(clk_rising, periods.front().start, periods.back().end);
    if (periods_out) *periods_out = periods;
    return ratio_check(periods, allowed, tclk);
}

}  // namespace meas
