// Pure parts of the model: tables, ring and pump curves, the RC filter's exact step, linear loop analysis.
#include "model.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <stdexcept>

namespace mallard {

namespace {

std::size_t segment(const Curve& c, double v) {
    if (c.x.size() < 2 || c.x.size() != c.y.size()) throw std::runtime_error("curve with fewer than two points");
    auto it = std::upper_bound(c.x.begin(), c.x.end(), v);
    std::size_t k = it == c.x.begin() ? 0 : std::size_t(it - c.x.begin()) - 1;
    return std::min(k, c.x.size() - 2);
}

}  // namespace

double Curve::at(double v) const {
    std::size_t k = segment(*this, v);
    double u = (v - x[k]) / (x[k + 1] - x[k]);
    return y[k] + u * (y[k + 1] - y[k]);
}

double Curve::slope(double v) const {
    std::size_t k = segment(*this, v);
    return (y[k + 1] - y[k]) / (x[k + 1] - x[k]);
}

// f = F_b(vint) + K_vP,b(vint) (vprop - vcm), never below zero. Below the fitted range the curves are
// held at their lower end instead of extended, because gm_int's current falls away there and a
// straight line would stop the ring (seen during BIAS, when vint still sits near ground).
double ring_freq(const Params& p, int range, int band, double vint, double vdiff) {
    if (!p.range_fitted(range))
        throw std::runtime_error("ring: range " + std::to_string(range) + " was not fitted at corner " + p.corner);
    band = std::clamp(band, 0, kBands - 1);
    vint = std::max(vint, p.vint_lo);
    double f = p.ring_f[range][band].at(vint) + p.ring_kp[range][band].at(vint) * vdiff;
    return std::max(f, 0.0);
}

double pump_current(const std::array<Curve, kCodes>& up, const std::array<Curve, kCodes>& dn, int code,
                    bool up_on, bool dn_on, double v) {
    code = std::clamp(code, 0, kCodes - 1);
    double i = 0;
    if (up_on) i += std::max(up[code].at(v), 0.0);
    if (dn_on) i -= std::max(dn[code].at(v), 0.0);
    return i;
}

LoopPoint operating_point(const Params& p, int range, double fout, int code_int, int code_prop) {
    if (!p.range_fitted(range))
        throw std::runtime_error("operating point: range " + std::to_string(range) + " was not fitted at corner " + p.corner);
    int band = -1;
    double best = 1e9;
    for (int b = 0; b < kBands; ++b) {
        double lo = p.ring_f[range][b].at(p.vint_lo), hi = p.ring_f[range][b].at(p.vint_hi);
        if (fout < lo || fout > hi) continue;
        double score = std::fabs(fout - 0.5 * (lo + hi)) / (hi - lo);
        if (score < best) best = score, band = b;
    }
    if (band < 0) {
        LoopPoint lp;
        lp.range = range;
        return lp;
    }
    return operating_point_at(p, range, band, fout, code_int, code_prop);
}

LoopPoint operating_point_at(const Params& p, int range, int band, double fout, int code_int, int code_prop) {
    if (!p.range_fitted(range))
        throw std::runtime_error("operating point: range " + std::to_string(range) + " was not fitted at corner " + p.corner);
    LoopPoint lp;
    lp.range = range;
    const Curve& f = p.ring_f[range][band];
    if (fout < f.at(p.vint_lo) || fout > f.at(p.vint_hi)) return lp;
    lp.band = band;

    // vint on the band by bisection, from the top down: the curve may be flat or dip slightly at the
    // bottom of the range, and the loop settles on its rising part
    double a = p.vint_lo, b = p.vint_hi;
    for (double v = p.vint_hi; v >= p.vint_lo; v -= 0.01)
        if (f.at(v) < fout) {
            a = v;
            break;
        }
    for (int i = 0; i < 60; ++i) {
        double m = 0.5 * (a + b);
        (f.at(m) < fout ? a : b) = m;
    }
    lp.vint = 0.5 * (a + b);
    lp.k_vi = f.slope(lp.vint);
    lp.k_vp = p.ring_kp[range][band].at(lp.vint);
    lp.i_int = 0.5 * (p.int_up[code_int].at(lp.vint) + p.int_dn[code_int].at(lp.vint));
    lp.i_prop = 0.5 * (p.prop_up[code_prop].at(p.vcm) + p.prop_dn[code_prop].at(p.vcm));
    return lp;
}

// Open loop in the phase domain (rad/rad):
//   L(s) = [I_I K_vI / (s C1) + I_P K_vP R / (1 + s R C2)] e^(-s T_ref/2) / (N s)
// with I in A, K in Hz/V: a phase error theta gives a mean current I theta / 2 pi, and the ring's
// phase is 2 pi K v / s, so the 2 pi cancel. The detector samples once a period: e^(-s T/2) stands for
// its zero-order hold. Closed loop H = L / (1 + L); bw is the highest frequency with |H| >= 1/sqrt 2.
std::complex<double> open_loop(double f, double i_int, double k_vi, double i_prop, double k_vp, double r, double c1,
                               double c2, int n, double fref) {
    using cd = std::complex<double>;
    cd s(0, 2 * M_PI * f);
    cd z = i_int * k_vi / (s * c1) + i_prop * k_vp * r / (1.0 + s * r * c2);
    return z * std::exp(-s / (2.0 * fref)) / (double(n) * s);
}

LoopFigures loop_figures(double i_int, double k_vi, double i_prop, double k_vp, double r, double c1,
                         double c2, int n, double fref) {
    using cd = std::complex<double>;
    auto open = [&](double f) { return open_loop(f, i_int, k_vi, i_prop, k_vp, r, c1, c2, n, fref); };

    LoopFigures out;
    // unity gain: |L| falls monotonically over the band of interest; bisection on log f
    double lo = 1e3, hi = fref / 2;
    if (std::abs(open(lo)) < 1 || std::abs(open(hi)) > 1) throw std::runtime_error("loop gain has no crossover below fref/2");
    for (int i = 0; i < 200; ++i) {
        double m = std::sqrt(lo * hi);
        (std::abs(open(m)) > 1 ? lo : hi) = m;
    }
    out.fc_hz = std::sqrt(lo * hi);
    // Phase summed by parts, because arg(L) wraps past -180 degrees and would pass an unstable loop
    // with a margin near 360. The filter term lies between -90 and 0 degrees, then 1/s and the delay.
    const cd s_c(0, 2 * M_PI * out.fc_hz);
    const cd filter = i_int * k_vi / (s_c * c1) + i_prop * k_vp * r / (1.0 + s_c * r * c2);
    out.pm_deg = 180.0 + std::arg(filter) * 180.0 / M_PI - 90.0 - 180.0 * out.fc_hz / fref;

    // -3 dB of the closed loop: scan up in fine log steps, then bisect the last crossing
    auto closed = [&](double f) { cd l = open(f); return std::abs(l / (1.0 + l)); };
    const double lim = 1.0 / std::sqrt(2.0);
    double f = 1e3, last_above = -1;
    while (f < fref / 2) {
        if (closed(f) >= lim) last_above = f;
        f *= 1.01;
    }
    if (last_above < 0) throw std::runtime_error("closed loop never reaches -3 dB band");
    double a = last_above, b = last_above * 1.01;
    for (int i = 0; i < 100; ++i) {
        double m = 0.5 * (a + b);
        (closed(m) >= lim ? a : b) = m;
    }
    out.bw_hz = 0.5 * (a + b);
    return out;
}

// Filter between events, currents constant:
//   C2 dvd/dt = I_P - vd / R                          (vd = vprop - vcm)
//   C3 dvcm/dt = I_P + (vcm_target - vcm) / r_vcm [+ (vint - vcm) / r_preset]
//   C1 dvint/dt = I_I [+ (vcm - vint) / r_preset]
// All of the proportional pump's current passes R || C2 into vcm (vprop has no other path). Without
// preset each line is a first-order step; with preset (vint, vcm) is a 2x2 system solved through
// its eigenvalues (distinct and real for an RC network).
FilterState filter_step(const Params& p, const FilterState& s, const FilterInputs& in, double dt) {
    FilterState o = s;
    const double tau2 = p.r * p.c2;
    const double vd_inf = in.i_prop * p.r;
    o.vdiff = vd_inf + (s.vdiff - vd_inf) * std::exp(-dt / tau2);

    const double gv = 1.0 / p.r_vcm;
    if (!in.preset) {
        const double tau3 = p.r_vcm * p.c3;
        const double vcm_inf = in.vcm_target + in.i_prop * p.r_vcm;
        o.vcm = vcm_inf + (s.vcm - vcm_inf) * std::exp(-dt / tau3);
        o.vint = s.vint + in.i_int * dt / p.c1;
        return o;
    }

    const double g = 1.0 / p.r_preset;
    const double a11 = -g / p.c1, a12 = g / p.c1;
    const double a21 = g / p.c3, a22 = -(g + gv) / p.c3;
    const double b1 = in.i_int / p.c1, b2 = (in.i_prop + gv * in.vcm_target) / p.c3;
    // steady state x = -A^-1 b
    const double det = a11 * a22 - a12 * a21;
    const double x1 = -(a22 * b1 - a12 * b2) / det;
    const double x2 = -(-a21 * b1 + a11 * b2) / det;
    const double tr = a11 + a22;
    const double disc = std::sqrt(std::max(tr * tr / 4 - det, 0.0));
    const double l1 = tr / 2 + disc, l2 = tr / 2 - disc;
    const double e1 = std::exp(l1 * dt), e2 = std::exp(l2 * dt);
    // e^(At) = [e1 (A - l2 I) - e2 (A - l1 I)] / (l1 - l2)
    const double d1 = s.vint - x1, d2 = s.vcm - x2;
    const double k = 1.0 / (l1 - l2);
    const double m11 = k * (e1 * (a11 - l2) - e2 * (a11 - l1));
    const double m12 = k * (e1 - e2) * a12;
    const double m21 = k * (e1 - e2) * a21;
    const double m22 = k * (e1 * (a22 - l2) - e2 * (a22 - l1));
    o.vint = x1 + m11 * d1 + m12 * d2;
    o.vcm = x2 + m21 * d1 + m22 * d2;
    return o;
}

}  // namespace mallard
