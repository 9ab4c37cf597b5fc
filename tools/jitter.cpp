// Integrated jitter from a phase-noise table
#include "jitter.hpp"

#include <cmath>
#include <fstream>

namespace meas {

PhaseNoiseTable read_phase_noise(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read " + path);
    return parse_phase_noise(in, path);
}

PhaseNoiseTable parse_phase_noise(std::istream& in, const std::string& source) {
    PhaseNoiseTable t = parse_columns(in, source, "freq_hz", [](double before, double now) {
        return now > before ? std::string() : std::string("frequencies not ascending");
    });
    if (!(t.cols[0].front() > 0)) throw Error(source + ": frequency not positive");
    return t;
}

double integrate_ssb(const std::vector<double>& freq, const std::vector<double>& l_dbc, double f1, double f2) {
    if (freq.size() != l_dbc.size()) throw Error("phase noise: columns of unequal length");
    if (freq.size() < 2) throw Error("phase noise: fewer than two rows");
    if (!(f1 > 0 && f2 > f1)) throw Error("phase noise: integration band is not 0 < f1 < f2");
    for (std::size_t k = 0; k < freq.size(); ++k) {
        if (!std::isfinite(freq[k]) || !std::isfinite(l_dbc[k])) throw Error("phase noise: a value is not finite");
        if (!(freq[k] > 0)) throw Error("phase noise: frequency not positive");
        if (k > 0 && !(freq[k] > freq[k - 1])) throw Error("phase noise: frequencies not ascending");
    }
    if (freq.front() > f1 || freq.back() < f2) throw Error("phase noise: the table does not cover the integration band");

    // each segment as a power law P(f) = Pa (f / fa)^s, integrated in closed form over its part of [f1, f2]
    double sum = 0;
    for (std::size_t k = 1; k < freq.size(); ++k) {
        const double fa = freq[k - 1], fb = freq[k];
        const double lo = std::max(fa, f1), hi = std::min(fb, f2);
        if (!(hi > lo)) continue;
        const double pa = std::pow(10.0, l_dbc[k - 1] / 10), pb = std::pow(10.0, l_dbc[k] / 10);
        const double s = std::log(pb / pa) / std::log(fb / fa);
        const double plo = pa * std::pow(lo / fa, s);
        if (std::fabs(s + 1) < 1e-9) sum += plo * lo * std::log(hi / lo);
        else sum += plo * lo / (s + 1) * (std::pow(hi / lo, s + 1) - 1);
    }
    return sum;
}

double rms_jitter(const std::vector<double>& freq, const std::vector<double>& l_dbc, double f0, double f1, double f2) {
    if (!(f0 > 0)) throw Error("phase noise: carrier frequency not positive");
    return std::sqrt(2 * integrate_ssb(freq, l_dbc, f1, f2)) / (2 * M_PI * f0);
}

}  // namespace meas
