// Charge balance, correction sign and ring count in a loop record
#include "balance.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace balance {

namespace {

// The step of v over each comparison kept by `keep` (from `quiet` before its reference edge to `quiet`
// before the next), beside its phase error.
template <class Keep>
void comparisons(const std::vector<double>& t, const std::vector<double>& v,
                 const std::vector<meas::PhasePoint>& series, double period, double quiet, const std::string& what,
                 Keep keep, std::vector<double>& err, std::vector<double>& step) {
    if (t.size() != v.size()) throw meas::Error(what + ": time and voltage columns differ in length");
    if (t.size() < 2) throw meas::Error(what + ": the record has fewer than two samples");
    if (!(period > 0) || !(quiet > 0) || quiet >= period) throw meas::Error(what + ": bad period or quiet time");
    for (std::size_t k = 0; k + 1 < series.size(); ++k) {
        const auto& p = series[k];
        if (!keep(p)) continue;
        const double next = series[k + 1].t_ref;
        if (std::fabs(next - p.t_ref - period) > 0.1 * period)
            throw meas::Error(what + ": the reference edge after " + std::to_string(p.t_ref) +
                              " s is not one period later");
        const double a = p.t_ref - quiet, b = next - quiet;
        if (a < t.front() || b > t.back()) throw meas::Error(what + ": a quiet sample lies outside the record");
        if (!std::isfinite(p.err)) throw meas::Error(what + ": a phase error is not a number");
        err.push_back(p.err);
        step.push_back(meas::interp(t, v, b) - meas::interp(t, v, a));
    }
}

// least-squares line step = intercept + slope err; see is the spread of err about its mean
struct Line {
    double intercept, slope, see, mean_err;
};
Line fit_line(const std::vector<double>& err, const std::vector<double>& step) {
    const double n = static_cast<double>(err.size());
    double me = 0, ms = 0;
    for (std::size_t k = 0; k < err.size(); ++k) me += err[k], ms += step[k];
    me /= n, ms /= n;
    double see = 0, ses = 0;
    for (std::size_t k = 0; k < err.size(); ++k) see += (err[k] - me) * (err[k] - me), ses += (err[k] - me) * (step[k] - ms);
    const double slope = see > 0 ? ses / see : 0.0;
    return {ms - slope * me, slope, see, me};
}

}  // namespace

Result charge_balance(const std::vector<double>& t, const std::vector<double>& v,
                      const std::vector<meas::PhasePoint>& series, double period, double quiet, double t_from,
                      double max_err) {
    std::vector<double> err, step;
    comparisons(t, v, series, period, quiet, "charge balance",
                [&](const meas::PhasePoint& p) { return p.t_ref >= t_from && std::fabs(p.err) <= max_err; }, err,
                step);
    if (err.size() < 10) throw meas::Error("charge balance: fewer than 10 comparisons to fit");
    const Line l = fit_line(err, step);
    const auto [lo, hi] = std::minmax_element(err.begin(), err.end());
    if (!(*hi > *lo) || !(l.see > 0))
        throw meas::Error("charge balance: the phase error does not vary over the comparisons");
    if (!(l.slope > 0)) throw meas::Error("charge balance: the held voltage does not rise with the phase error");
    return {-l.intercept / l.slope, l.slope, err.size()};
}

Correction correction_slope(const std::vector<double>& t, const std::vector<double>& v,
                        const std::vector<meas::PhasePoint>& series, double period, double quiet, double t_from,
                        double t_to, double min_range, double sigmas) {
    if (!(min_range > 0) || !(sigmas > 0)) throw meas::Error("correction: bad decision limits");
    std::vector<double> err, step;
    comparisons(t, v, series, period, quiet, "correction",
                [&](const meas::PhasePoint& p) { return p.t_ref >= t_from && p.t_ref <= t_to; }, err, step);
    const std::size_t n = err.size();
    if (n < 5) throw meas::Error("correction: fewer than 5 comparisons to fit");

    const Line l = fit_line(err, step);
    const double range = *std::max_element(err.begin(), err.end()) - *std::min_element(err.begin(), err.end());
    if (!(range >= min_range) || !(l.see > 0))
        throw meas::Error("correction: the phase error spans " + std::to_string(range * 1e12) + " ps, under the " +
                          std::to_string(min_range * 1e12) + " ps needed to decide");
    double rss = 0;
    for (std::size_t k = 0; k < n; ++k) {
        const double r = step[k] - l.intercept - l.slope * err[k];
        rss += r * r;
    }
    const double sigma = std::sqrt(rss / (n - 2) / l.see);
    if (!(std::fabs(l.slope) >= sigmas * sigma))
        throw meas::Error("correction: the slope is within " + std::to_string(sigmas) +
                          " standard errors of zero, too noisy to decide");
    return {l.slope, sigma, range, n};
}

Drift held_drift(const std::vector<double>& t, const std::vector<double>& v,
                 const std::vector<meas::PhasePoint>& series, double period, double quiet, double t_end,
                 std::size_t n) {
    if (t.size() != v.size()) throw meas::Error("drift: time and voltage columns differ in length");
    if (t.size() < 2) throw meas::Error("drift: the record has fewer than two samples");
    if (!(period > 0) || !(quiet > 0) || quiet >= period) throw meas::Error("drift: bad period or quiet time");
    if (n < 3) throw meas::Error("drift: the number of cycles must be >= 3");
    std::size_t last = 0;
    while (last < series.size() && series[last].t_ref < t_end) ++last;
    if (last < n)
        throw meas::Error("drift: " + std::to_string(last) + " reference edges before the end, " + std::to_string(n) +
                          " needed");
    std::vector<double> x, y;
    const double t0 = series[last - n].t_ref;
    for (std::size_t k = last - n; k < last; ++k) {
        const double at = series[k].t_ref - quiet;
        if (k > last - n && std::fabs(series[k].t_ref - series[k - 1].t_ref - period) > 0.1 * period)
            throw meas::Error("drift: the reference edge after " + std::to_string(series[k - 1].t_ref) +
                              " s is not one period later");
        if (at < t.front() || at > t.back()) throw meas::Error("drift: a quiet sample lies outside the record");
        x.push_back((series[k].t_ref - t0) / period);
        y.push_back(meas::interp(t, v, at));
    }
    const Line l = fit_line(x, y);
    if (!(l.see > 0) || !std::isfinite(l.slope)) throw meas::Error("drift: the samples do not span a cycle");
    return {l.slope, l.intercept + l.slope * l.mean_err, n};
}

Count ring_count(const std::vector<double>& clk_rising, const std::vector<double>& div_rising, double t0,
                 double t1, int expected, std::size_t min_periods) {
    std::vector<double> div;
    for (double e : div_rising)
        if (e >= t0 && e <= t1) div.push_back(e);
    if (div.size() < min_periods + 1 || div.size() < 2)
        throw meas::Error("ring count: " + std::to_string(div.size() < 1 ? 0 : div.size() - 1) +
                          " divided periods, fewer than " + std::to_string(min_periods));
    if (clk_rising.empty() || clk_rising.front() >= div.front() || clk_rising.back() < div.back())
        throw meas::Error("ring count: the clock's edges do not cover the divided periods");
    Count out{0, 0, 1 << 30, -1};
    for (std::size_t k = 0; k + 1 < div.size(); ++k) {
        if (!(div[k + 1] > div[k])) throw meas::Error("ring count: divided edges out of order");
        auto a = std::upper_bound(clk_rising.begin(), clk_rising.end(), div[k]);
        auto b = std::upper_bound(clk_rising.begin(), clk_rising.end(), div[k + 1]);
        const int n = int(b - a);
        ++out.periods;
        if (n != expected) ++out.wrong;
        out.lowest = std::min(out.lowest, n), out.highest = std::max(out.highest, n);
    }
    return out;
}

}  // namespace balance
