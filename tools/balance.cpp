// Charge balance of the integral path in a loop record
#include "balance.hpp"

#include <cmath>
#include <string>

namespace balance {

Result charge_balance(const std::vector<double>& t, const std::vector<double>& v,
                      const std::vector<meas::PhasePoint>& series, double period, double quiet, double t_from,
                      double max_err) {
    if (t.size() != v.size()) throw meas::Error("charge balance: time and voltage columns differ in length");
    if (t.size() < 2) throw meas::Error("charge balance: the record has fewer than two samples");
    if (!(period > 0) || !(quiet > 0) || quiet >= period) throw meas::Error("charge balance: bad period or quiet time");

    // sums for the least-squares line step = a + b err
    double n = 0, se = 0, sd = 0, see = 0, sed = 0;
    for (std::size_t k = 0; k + 1 < series.size(); ++k) {
        const auto& p = series[k];
        if (p.t_ref < t_from || std::fabs(p.err) > max_err) continue;
        const double next = series[k + 1].t_ref;
        if (std::fabs(next - p.t_ref - period) > 0.1 * period)
            throw meas::Error("charge balance: the reference edge after " + std::to_string(p.t_ref) +
                              " s is not one period later");
        const double a = p.t_ref - quiet, b = next - quiet;
        if (a < t.front() || b > t.back()) throw meas::Error("charge balance: a quiet sample lies outside the record");
        const double step = meas::interp(t, v, b) - meas::interp(t, v, a);
        n += 1, se += p.err, sd += step, see += p.err * p.err, sed += p.err * step;
    }
    if (n < 10) throw meas::Error("charge balance: fewer than 10 comparisons to fit");
    const double var = see - se * se / n;
    if (!(var > 0)) throw meas::Error("charge balance: the phase error does not vary over the comparisons");
    const double slope = (sed - se * sd / n) / var;
    if (!(slope > 0)) throw meas::Error("charge balance: the held voltage does not rise with the phase error");
    const double intercept = (sd - slope * se) / n;
    return {-intercept / slope, slope, static_cast<std::size_t>(n)};
}

}  // namespace balance
