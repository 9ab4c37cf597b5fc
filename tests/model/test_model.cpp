// Unit tests of the model's pure parts: RC steps, ring phase, loop figures, fit and noise measurements.
#include "engine.hpp"
#include "fit.hpp"
#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <string>
#include <unistd.h>
#include <stdexcept>
#include <cstdlib>

using namespace mallard;

namespace {

int failures = 0;

void check(bool ok, const std::string& what) {
    if (!ok) {
        ++failures;
        std::printf("FAIL %s\n", what.c_str());
    } else {
        std::printf("ok   %s\n", what.c_str());
    }
}

void near(double got, double want, double tol, const std::string& what) {
    char buf[200];
    std::snprintf(buf, sizeof buf, "%s (got %.9g, want %.9g)", what.c_str(), got, want);
    check(std::fabs(got - want) <= tol, buf);
}

bool throws(const std::function<void()>& f) {
    try {
        f();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

// Straight-line blocks: every band F = f0 (1 - 0.06 b) + 300 MHz/V (vint - 0.4), pumps (code + 1) x unit.
Params test_params() {
    Params p;
    p.corner = "test";
    p.vdd = 1.8;
    p.c1 = 20e-12, p.c2 = 3.2e-12, p.c3 = 11.7e-12, p.r = 4.7e3;
    p.vcm = 0.9, p.r_vcm = 5e3, p.r_preset = 1.2e3;
    for (int k = 0; k < kCodes; ++k) {
        p.int_up[k] = p.int_dn[k] = {{0.2, 1.6}, {5e-6 * (k + 1), 5e-6 * (k + 1)}};
        p.prop_up[k] = p.prop_dn[k] = {{0.2, 1.6}, {10e-6 * (k + 1), 10e-6 * (k + 1)}};
    }
    for (int b = 0; b < kBands; ++b) {
        double f0 = 950e6 * (1 - 0.06 * b);
        p.ring_f[kResetRange][b] = {{0.4, 1.35}, {f0, f0 + 300e6 * 0.95}};
        p.ring_kp[kResetRange][b] = {{0.4, 1.35}, {0.8e9, 0.8e9}};
    }
    p.t_reset = 0.2e-9, p.t_late = 1.5e-9, p.t_div = 0.55e-9, p.t_bias = 0.3e-6;
    p.tap_short = {{6}, {2}};
    p.tap_long = {{14, 6}, {10, 2}};
    p.vint_lo = 0.4, p.vint_hi = 1.35;
    return p;
}

void test_curve() {
    Curve c{{0, 1, 3}, {0, 2, 3}};
    near(c.at(0.5), 1.0, 1e-12, "curve: inside the first segment");
    near(c.at(2), 2.5, 1e-12, "curve: inside the second segment");
    near(c.at(4), 3.5, 1e-12, "curve: extended past the last point");
    near(c.at(-1), -2, 1e-12, "curve: extended before the first point");
    near(c.slope(2), 0.5, 1e-12, "curve: slope");
    check(throws([] { Curve{{1}, {1}}.at(0); }), "curve: one point throws");
}

void test_filter() {
    Params p = test_params();
    FilterState s{0.9, 0.0, 0.9};
    FilterInputs in;
    in.i_prop = 40e-6;
    in.vcm_target = 0.9;
    double tau2 = p.r * p.c2;
    FilterState o = filter_step(p, s, in, tau2);
    // vd = I R (1 - 1/e) = 40 uA x 4.7 kOhm x 0.632121 = 0.118839 V
    near(o.vdiff, 0.118839, 2e-6, "filter: vprop - vcm one R C2 after a 40 uA step");

    in = FilterInputs{};
    in.i_int = 20e-6;
    in.vcm_target = 0.9;
    o = filter_step(p, s, in, 10e-9);
    // 20 uA x 10 ns / 20 pF = 10 mV
    near(o.vint - s.vint, 0.010, 1e-9, "filter: vint ramp under 20 uA for 10 ns");
    in.i_int = -20e-6;
    o = filter_step(p, s, in, 10e-9);
    near(o.vint - s.vint, -0.010, 1e-9, "filter: vint ramp under -20 uA (sign)");

    in = FilterInputs{};
    in.vcm_target = 0.9;
    FilterState low{0.9, 0.0, 0.8};
    o = filter_step(p, low, in, p.r_vcm * p.c3);
    // 0.9 - 0.1 / e
    near(o.vcm, 0.863212, 2e-6, "filter: vcm back to the bias one r_vcm C3 later");

    // preset: the 2x2 solution against a fine explicit integration
    in = FilterInputs{};
    in.preset = true;
    in.vcm_target = 0.9;
    FilterState a{0.4, 0.0, 0.9};
    FilterState e = a;
    const double dt = 1e-12, tend = 50e-9;
    for (double t = 0; t < tend - dt / 2; t += dt) {
        double ip = (e.vcm - e.vint) / p.r_preset;
        double dv1 = ip / p.c1;
        double dv3 = (-ip + (0.9 - e.vcm) / p.r_vcm) / p.c3;
        e.vint += dv1 * dt, e.vcm += dv3 * dt;
    }
    o = filter_step(p, a, in, tend);
    near(o.vint, e.vint, 1e-4, "filter: preset vint against an explicit integration");
    near(o.vcm, e.vcm, 1e-4, "filter: preset vcm against an explicit integration");
    o = filter_step(p, a, in, 10e-6);
    near(o.vint, 0.9, 1e-6, "filter: preset settles vint at vcm");
}

// A model with its ring running free from vint at ratio n: no reference, no bus, outputs o.
void free_ring(Model::Impl& m, const LogicOutputs& o, double vint, int n) {
    m.out = o;
    m.have_outputs = true;
    m.ring_on = true;
    m.ref_running = false;
    m.t_pclk_next = 1;
    m.fs = {vint, 0.0, 0.9};
    m.count_len = m.next_len = n;
    m.start_count(n, 0);
}

// Ring phase: preset pulls vint to vcm as 0.9 - 0.5 e^(-t/tau) (vcm pinned by a tiny r_vcm), the ring
// follows F = f0 + k (vint - 0.4), so the phase is f0 t + k (0.5 t - 0.5 tau (1 - e^(-t/tau))).
void test_phase() {
    Params p = test_params();
    p.r_vcm = 1e-3;
    p.c3 = 1e-6;
    const double f0 = 500e6, k = 300e6;
    for (int b = 0; b < kBands; ++b) {
        p.ring_f[kResetRange][b] = {{0.4, 1.4}, {f0, f0 + k}};
        p.ring_kp[kResetRange][b] = {{0.4, 1.4}, {0, 0}};
    }
    p.t_div = 0.5e-9;
    LogicOutputs o;
    o.en_bias = true, o.en_pump = false, o.preset = true, o.band = 0, o.ratio = 20;
    Model::Impl m(p, std::make_unique<FixedLogic>(o));
    free_ring(m, o, 0.4, 20);
    m.run_for(400e-9);

    const double tau = p.r_preset * p.c1;
    auto phase = [&](double t) { return f0 * t + k * (0.5 * t - 0.5 * tau * (1 - std::exp(-t / tau))); };
    bool all = m.divs.size() >= 5;
    double worst = 0;
    for (std::size_t j = 0; j < m.divs.size(); ++j) {
        double target = 20.0 * (j + 1);
        double lo = 0, hi = 1e-6;
        for (int it = 0; it < 200; ++it) {
            double mid = 0.5 * (lo + hi);
            (phase(mid) < target ? lo : hi) = mid;
        }
        worst = std::max(worst, std::fabs(m.divs[j] - (lo + p.t_div)));
    }
    check(all, "phase: at least five divided edges in 400 ns");
    near(worst, 0, 1e-14, "phase: divided edges against the closed form, within 10 fs (s)");
}

// A logic stand-in that records the times one of its inputs rose and fell.
struct InputRecorder : Logic {
    const Model::Impl* m = nullptr;
    bool LogicInputs::*input = nullptr;
    bool last = false;
    std::vector<double> rises, falls;
    LogicOutputs o;
    explicit InputRecorder(bool LogicInputs::*which) : input(which) {}
    void eval(const LogicInputs& in) override {
        if (m && in.*input != last) (in.*input ? rises : falls).push_back(m->t);
        last = in.*input;
    }
    LogicOutputs outputs() const override { return o; }
    int prdata() const override { return 0; }
};

// divtap in the engine: a ring held at 800 MHz, divtap rising 14 and 6 cycles before each count's end
// at N = 20 (8 and 12 cycles apart) and 6 before it at N = 15, t_div after the ring's edge as divclk.
void test_divtap() {
    for (int n : {20, 15}) {
        Params p = test_params();
        for (int b = 0; b < kBands; ++b) {
            p.ring_f[kResetRange][b] = {{0.4, 1.4}, {800e6, 800e6}};
            p.ring_kp[kResetRange][b] = {{0.4, 1.4}, {0, 0}};
        }
        LogicOutputs o;
        o.en_bias = true, o.en_pump = false, o.preset = true, o.band = 0, o.ratio = n;
        auto rec = std::make_unique<InputRecorder>(&LogicInputs::divtap);
        rec->o = o;
        InputRecorder* r = rec.get();
        Model::Impl m(p, std::move(rec));
        r->m = &m;
        free_ring(m, o, 0.9, n);
        m.run_for(200e-9);
        const double tc = 1.25e-9;
        const std::string at = " at N = " + std::to_string(n);
        check(m.divs.size() >= 4 && r->rises.size() >= 6, "divtap: edges counted" + at);
        if (m.divs.size() < 4 || r->rises.size() < 6) continue;
        // the first rise after the second divided edge, and the intervals from there
        auto it = std::upper_bound(r->rises.begin(), r->rises.end(), m.divs[1]);
        near((*it - m.divs[1]) / tc, n - (n >= 16 ? 14 : 6), 1e-3, "divtap: first rise after a divided edge, cycles" + at);
        near((*(it + 1) - *it) / tc, n >= 16 ? 8 : n, 1e-3, "divtap: next interval, cycles" + at);
        near((*(it + 2) - *(it + 1)) / tc, n >= 16 ? 12 : n, 1e-3, "divtap: the interval after, cycles" + at);
    }
    Params p = test_params();
    p.tap_long = {};
    LogicOutputs o;
    check(throws([&] { Model::Impl m(p, std::make_unique<FixedLogic>(o)); }), "divtap: parameters without divtap's edges throw");
}

// The reference's stops at 37.5% duty (25 ns period, high for 9.375 ns), its edges recorded as the logic
// sees them: held low lets a fall already due come and no rise after; held high lets a rise due come
// and no fall after it; the first missing edge is the one the stop removed.
void test_reference_hold() {
    const double tr = 25e-9, high = 0.375 * tr;
    struct Case { const char* name; double at; Model::Hold hold; double missing; int rises, falls; };
    // stops 40 ns (high, 2.5 ns after the rise at 37.5 ns) or 50 ns (low) after the start; rises at
    // 12.5, 37.5, 62.5 ns, falls 9.375 ns after each
    const Case cases[] = {
        {"held high while high", 40e-9, Model::Hold::High, 37.5e-9 + high, 2, 1},
        {"held high while low", 50e-9, Model::Hold::High, 62.5e-9 + high, 3, 2},
        {"held low while high", 40e-9, Model::Hold::Low, 62.5e-9, 2, 2},
        {"held low while low", 50e-9, Model::Hold::Low, 62.5e-9, 2, 2},
    };
    for (const Case& c : cases) {
        Params p = test_params();
        LogicOutputs o;
        auto rec = std::make_unique<InputRecorder>(&LogicInputs::refclk);
        rec->o = o;
        InputRecorder* r = rec.get();
        Model::Impl m(p, std::move(rec));
        r->m = &m;
        m.ref_duty = 0.375;
        m.t_pclk_next = 1;
        m.t_ref_next = 12.5e-9;
        m.run_for(c.at);
        m.stop_reference(c.hold);
        m.run_for(200e-9);
        const std::string at = std::string(" (") + c.name + ")";
        near(m.t_first_missing, c.missing, 1e-15, "reference: first missing edge, s" + at);
        check(int(r->rises.size()) == c.rises && int(r->falls.size()) == c.falls,
              "reference: " + std::to_string(c.rises) + " rises and " + std::to_string(c.falls) + " falls" + at);
        // back one period after the restart; a reference held high falls first, (1 - duty) before it
        const double t_back = m.t;
        m.restart_reference();
        m.run_for(30e-9);
        check(!r->rises.empty() && std::fabs(r->rises.back() - (t_back + tr)) < 1e-15, "reference: rises one period after the restart" + at);
        if (c.hold == Model::Hold::High)
            check(!r->falls.empty() && std::fabs(r->falls.back() - (t_back + tr - high)) < 1e-15,
                  "reference: a held-high reference falls before its restart's rise" + at);
    }
}

void test_loop_figures() {
    // proportional path only, no delay: first order, fc = I K R / (2 pi N), PM 90, bw = fc
    const double fc = 40e-6 * 0.77e9 * 4.7e3 / (2 * M_PI * 20);
    LoopFigures a = loop_figures(0, 0, 40e-6, 0.77e9, 4.7e3, 20e-12, 1e-22, 20, 1e12);
    near(a.fc_hz, fc, fc * 1e-4, "loop: crossover of a first-order loop (1.152 MHz)");
    near(a.bw_hz, fc, fc * 1e-3, "loop: bandwidth of a first-order loop");
    near(a.pm_deg, 90, 0.01, "loop: phase margin of a first-order loop");
    // same loop with the detector's half-period delay at 40 MHz: 90 - 180 fc / fref
    LoopFigures b = loop_figures(0, 0, 40e-6, 0.77e9, 4.7e3, 20e-12, 1e-22, 20, 40e6);
    near(b.pm_deg, 90 - 180 * fc / 40e6, 0.01, "loop: phase margin with the sampling delay (84.82 deg)");
    // the architecture's dual-path example: 20 / 40 uA, 0.22 / 0.77 GHz/V gives about 1.76 MHz, 67 deg
    LoopFigures c = loop_figures(20e-6, 0.22e9, 40e-6, 0.77e9, 4.7e3, 20e-12, 3.2e-12, 20, 40e6);
    near(c.bw_hz, 1.76e6, 0.05 * 1.76e6, "loop: dual-path example bandwidth");
    near(c.pm_deg, 67, 3, "loop: dual-path example phase margin");
    // integral path alone with the delay: -180 deg from the double integration, so the margin is
    // -180 fc / fref and negative; a wrapped phase would read about 357 deg
    const double fc2 = std::sqrt(20e-6 * 0.5e9 / (33e-12 * 20)) / (2 * M_PI);
    LoopFigures d = loop_figures(20e-6, 0.5e9, 0, 0, 4.7e3, 33e-12, 2.4e-12, 20, 40e6);
    near(d.fc_hz, fc2, fc2 * 1e-3, "loop: crossover of the integral path alone (619 kHz)");
    near(d.pm_deg, -180 * fc2 / 40e6, 0.01, "loop: negative margin of the integral path alone (-2.79 deg)");
}

void test_operating_point() {
    Params p = test_params();
    LoopPoint lp = operating_point(p, kResetRange, 800e6, 3, 3);
    check(lp.band >= 0, "operating point: a band reaches 800 MHz");
    near(ring_freq(p, lp.range, lp.band, lp.vint, 0), 800e6, 1e3, "operating point: vint gives 800 MHz");
    near(lp.i_int, 20e-6, 1e-12, "operating point: integral current at code 3");
    near(lp.i_prop, 40e-6, 1e-12, "operating point: proportional current at code 3");
    check(operating_point(p, kResetRange, 2e9, 3, 3).band < 0, "operating point: none above every band");
}

void test_step() {
    Params p = test_params();
    LoopPoint lp = operating_point(p, kResetRange, 800e6, 3, 3);
    StepSeed seed;
    seed.vint = lp.vint, seed.vprop = seed.vcm = p.vcm;
    seed.band = lp.band, seed.n = 20;
    seed.code_int = 3, seed.code_prop = 3;  // the hand figures below are at codes 3 and 3
    seed.fvco = 800e6;
    seed.phase_err = 0;
    auto flat = step_response(p, seed, StepKind::Phase, 0, 40);
    double worst = 0;
    for (double e : flat) worst = std::max(worst, std::fabs(e));
    near(worst, 0, 5e-12, "step run: no step keeps the phase error near zero");

    // The seed is the locked loop's equilibrium: its error is held without a step, either sign. This
    // seed has vprop = vcm, where a loop locked 0.3 ns off carries the proportional pulse's tail, so
    // the first cycles move by about 12 ps before they settle back.
    for (double e0 : {-0.3e-9, 0.3e-9}) {
        seed.phase_err = e0;
        auto r = step_response(p, seed, StepKind::Phase, 0, 40);
        double off = 0;
        for (double e : r) off = std::max(off, std::fabs(e - e0));
        near(off, 0, 15e-12, e0 < 0 ? "step run: a seed error of -0.3 ns is held without a step"
                                   : "step run: a seed error of +0.3 ns is held without a step");
    }
    seed.phase_err = 0;

    // One comparison of 0.5 ns moves the next divided edge back by
    //   proportional: 0.5 ns I_P R K_vP (1 - e^(-T / R C2)) / f = 0.5 ns x 0.188 x 0.810 = 76.1 ps
    //   integral:     0.5 ns I_I / C1 x K_vI x T / f = 0.5 mV x 300 MHz/V x 25 ns / 800 MHz = 4.7 ps
    // so the second edge after a 0.5 ns reference step reads -0.5 ns + 80.8 ps = -419.2 ps.
    auto ph = step_response(p, seed, StepKind::Phase, 0.5e-9, 40);
    near(ph.front(), -0.5e-9, 30e-12, "step run: reference 0.5 ns later reads -0.5 ns first");
    near(ph[1], -419.2e-12, 5e-12, "step run: second edge after one correction of the 0.5 ns step");
    check(std::fabs(ph.back()) < 0.25 * std::fabs(ph.front()), "step run: phase step decays within 40 edges");

    // the same step from a seed error of -0.3 ns moves about that error as it does about zero
    seed.phase_err = -0.3e-9;
    auto shifted = step_response(p, seed, StepKind::Phase, 0.5e-9, 40);
    double apart = 0;
    for (std::size_t k = 0; k < ph.size(); ++k) apart = std::max(apart, std::fabs((shifted[k] + 0.3e-9) - ph[k]));
    near(apart, 0, 15e-12, "step run: a phase step from a seed of -0.3 ns follows the one from zero");
    seed.phase_err = 0;

    auto fr = step_response(p, seed, StepKind::Frequency, 0.005, 40);
    near(fr[0], 0.005 / 1.005 * 25e-9, 2e-12, "step run: first edge of a +0.5% reference comes T (1 - 1/1.005) early");
    check(fr[2] > fr[0], "step run: faster reference leaves the divided edge further behind at first");
}

void test_measurements() {
    // known answer: 500 MHz sine sampled every 10 ps
    std::vector<double> t, v, sq;
    for (int k = 0; k < 4000; ++k) {
        t.push_back(k * 10e-12);
        v.push_back(0.9 - 0.9 * std::cos(2 * M_PI * 500e6 * t.back()));
    }
    near(mean_freq(t, v, 0.9, 1e-9, 39e-9), 500e6, 5e4, "measure: frequency of a 500 MHz sine");
    auto r = crossings(t, v, 0.9, true, 0.18), f = crossings(t, v, 0.9, false, 0.18);
    check(!r.empty() && !f.empty() && std::fabs(f[0] - r[0] - 1e-9) < 1e-12, "measure: falling edge half a period after rising");
    check(r.size() > 1 && std::fabs(r[0] - 0.5e-9) < 1e-12 && std::fabs(r[1] - 2.5e-9) < 1e-12, "measure: rising edges at whole periods (not the falling ones)");
    near(mean_freq(t, v, 0.9, 1.2e-9, 3.6e-9), 500e6, 5e4, "measure: one whole period between falling edges only");
    check(throws([&] { mean_freq(t, v, 0.9, 0.4e-9, 2.0e-9); }), "measure: a window with no whole period throws");

    const std::string dir = "build/test_model";
    std::system(("mkdir -p " + dir).c_str());
    {
        std::ofstream o(dir + "/good.txt");
        o << "time v(a)\n0 1\n1e-9 2\n";
    }
    {
        std::ofstream o(dir + "/garbled.txt");
        o << "time v(a)\n0 1\n1e-9 x2\n";
    }
    {
        std::ofstream o(dir + "/short.txt");
        o << "time v(a)\n0 1\n1e-9\n";
    }
    DataTable g = read_table(dir + "/good.txt");
    near(g.col("v(a)")[1], 2, 0, "table: reads a good file");
    check(throws([&] { read_table(dir + "/garbled.txt"); }), "table: a garbled number throws");
    check(throws([&] { read_table(dir + "/short.txt"); }), "table: a short row throws");
    check(throws([&] { read_table(dir + "/missing.txt"); }), "table: a missing file throws");
    check(throws([&] { g.col("v(b)"); }), "table: a missing column throws");
}

// Synthetic detector record: comparisons every 12.5 ns, up from the reference edge and dn from the
// divided edge, both reset 0.2 ns after the later one; late set after a pulse longer than 1.0 ns;
// 10 uA for 0.1 ns into the integral output and -20 uA into the proportional one at each comparison.
DataTable detector_record(const std::vector<double>& skews, bool flip_late) {
    DataTable t;
    t.names = {"time", "v(up)", "v(dn)", "v(late)", "i(voi)", "i(vop)"};
    t.cols.resize(6);
    const double t0 = 10e-9, period = 12.5e-9, dt = 5e-12;
    const double tend = t0 + (skews.size() + 1) * period;
    for (double x = 0; x < tend; x += dt) {
        int k = int(std::floor((x - t0) / period));
        double up = 0, dn = 0, late = 0, ii = 1e-6, ip = 0;
        if (k >= 0 && k < int(skews.size())) {
            double tk = t0 + k * period, sk = skews[k], end = tk + sk + 0.2e-9;
            up = (x >= tk && x < end) ? 1.8 : 0;
            dn = (x >= tk + sk && x < end) ? 1.8 : 0;
            if (x >= tk && x < tk + 0.1e-9) ii += 10e-6, ip -= 20e-6;
            bool l = sk + 0.2e-9 > 1.0e-9;
            if (flip_late) l = !l;
            late = (x >= end && l) ? 1.8 : 0;
        }
        double v[6] = {x, up, dn, late, ii, ip};
        for (int c = 0; c < 6; ++c) t.cols[c].push_back(v[c]);
    }
    return t;
}

void test_fit_measurements() {
    const std::vector<double> skews = {0, 0, 0, 0.3e-9, 0.5e-9, 0.7e-9, 0.9e-9, 1.1e-9, 1.3e-9};
    DetectorFigures d = detector_figures(detector_record(skews, false), 1.8, 10e-9, 12.5e-9, skews);
    near(d.t_reset, 0.2e-9, 2e-12, "detector: reset width at zero skew");
    // late first at skew 0.9 ns (1.1 ns pulse), not at 0.7 ns (0.9 ns): window 0.8 + 0.2 ns
    near(d.t_late, 1.0e-9, 2e-12, "detector: late window");
    near(d.q0_int, 1e-15, 0.02e-15, "detector: zero-skew charge, integral output (+1 fC)");
    near(d.q0_prop, -2e-15, 0.04e-15, "detector: zero-skew charge, proportional output (-2 fC)");
    check(throws([&] { detector_figures(detector_record(skews, true), 1.8, 10e-9, 12.5e-9, skews); }),
          "detector: late set at short pulses and clear at long ones throws");
    DataTable cut = detector_record(skews, false);
    cut.names[3] = "v(other)";
    check(throws([&] { detector_figures(cut, 1.8, 10e-9, 12.5e-9, skews); }), "detector: a missing column throws");
    check(throws([&] { detector_figures(detector_record({0, 0}, false), 1.8, 10e-9, 12.5e-9, skews); }),
          "detector: a record shorter than the comparisons throws");

    // divider: clk at 800 MHz, divclk up 0.5 ns after every 20th rising clk edge, high 16 cycles
    auto divider_record = [](bool invert) {
        DataTable t;
        t.names = {"time", "v(clk)", "v(divclk)"};
        t.cols.resize(3);
        const double tc = 1.25e-9;
        for (double x = 0; x < 200e-9; x += 5e-12) {
            double ph = std::fmod(x, tc) / tc;
            double clk = ph < 0.5 ? 1.8 : 0;
            double since = std::fmod(x - 0.5e-9 + 25e-9, 25e-9);
            bool high = since < 16 * tc;
            if (invert) high = !high;
            t.cols[0].push_back(x), t.cols[1].push_back(clk), t.cols[2].push_back(high ? 1.8 : 0);
        }
        return t;
    };
    DividerFigures dv = divider_figures(divider_record(false), 1.8, 800e6, 40e-9);
    near(dv.t_div, 0.5e-9, 2e-12, "divider: delay from the clock edge");
    near(dv.high_cycles, 16, 0.01, "divider: divclk high 16 of 20 cycles");
    near(divider_figures(divider_record(true), 1.8, 800e6, 40e-9).high_cycles, 4, 0.01,
         "divider: an inverted divclk reads 4 high cycles (caught by the fit's check)");

    // divtap at N = 20: rising 14 and 6 cycles before each divclk rise, falling 10 and 2 before it
    auto tap_record = [](int n, const std::vector<int>& rise_before, const std::vector<int>& fall_before, int odd_period) {
        DataTable t;
        t.names = {"time", "v(clk)", "v(divclk)", "v(divtap)"};
        t.cols.resize(4);
        const double tc = 1.25e-9, td = 0.5e-9;
        const double period = n * tc;
        for (double x = 0; x < 120e-9; x += 5e-12) {
            double ph = std::fmod(x, tc) / tc;
            double since = std::fmod(x - td + period, period);  // time since the last divclk rise
            int k = int(std::floor((x - td) / period));
            // divtap level: the last of its edges before x, within this count
            bool tap = false;
            double last = -1;
            for (int pass = 0; pass < 2; ++pass)
                for (int c : (pass == 0 ? rise_before : fall_before)) {
                    double at = period - (c + (k == odd_period && pass == 0 ? 1 : 0)) * tc;  // cycles before the next rise
                    double rel = since >= at ? since - at : since - at + period;
                    if (last < 0 || rel < last) last = rel, tap = pass == 0;
                }
            t.cols[0].push_back(x), t.cols[1].push_back(ph < 0.5 ? 1.8 : 0);
            t.cols[2].push_back(since < (n - 4) * tc ? 1.8 : 0), t.cols[3].push_back(tap ? 1.8 : 0);
        }
        return t;
    };
    {
        Params::TapEdges e = tap_edges_of(tap_record(20, {14, 6}, {10, 2}, -99), 1.8, 800e6, 40e-9, 20);
        check(e.rise == std::vector<int>({14, 6}) && e.fall == std::vector<int>({10, 2}),
              "divider: divtap rises 14 and 6 and falls 10 and 2 cycles before divclk at N = 20");
        Params::TapEdges inv = tap_edges_of(tap_record(20, {10, 2}, {14, 6}, -99), 1.8, 800e6, 40e-9, 20);
        check(inv.rise == std::vector<int>({10, 2}) && inv.fall == std::vector<int>({14, 6}),
              "divider: an inverted divtap reads its rises and falls swapped");
        Params::TapEdges e15 = tap_edges_of(tap_record(15, {6}, {2}, -99), 1.8, 800e6, 40e-9, 15);
        check(e15.rise == std::vector<int>({6}) && e15.fall == std::vector<int>({2}), "divider: divtap rises 6 cycles before divclk at N = 15");
        check(throws([&] { tap_edges_of(tap_record(20, {14, 6}, {10, 2}, 3), 1.8, 800e6, 40e-9, 20); }),
              "divider: divtap's edges moving between periods throw");
        check(throws([&] { tap_edges_of(tap_record(20, {14, 6}, {10, 2}, -99), 1.8, 800e6, 40e-9, 15); }),
              "divider: a record at N = 20 read as N = 15 throws");
        DataTable cut = tap_record(20, {14, 6}, {10, 2}, -99);
        cut.names[3] = "v(other)";
        check(throws([&] { tap_edges_of(cut, 1.8, 800e6, 40e-9, 20); }), "divider: a record without divtap throws");
        DataTable flat = tap_record(20, {14, 6}, {10, 2}, -99);
        for (double& v : flat.cols[3]) v = 0;
        check(throws([&] { tap_edges_of(flat, 1.8, 800e6, 40e-9, 20); }), "divider: a divtap that never moves throws");
    }

    // bias: 50 uA (1 - e^(-t/100 ns)) from 20 ns on, within 5% after 3 tau = 299.6 ns
    for (double sign : {1.0, -1.0}) {
        DataTable t;
        t.names = {"time", "i(vict)"};
        t.cols.resize(2);
        for (double x = 0; x < 3e-6; x += 1e-9)
            t.cols[0].push_back(x), t.cols[1].push_back(sign * (x < 20e-9 ? 0 : 50e-6 * (1 - std::exp(-(x - 20e-9) / 100e-9))));
        near(bias_start(t, "i(vict)", 20e-9), 299.6e-9, 1.5e-9, sign > 0 ? "bias: start-up time" : "bias: start-up time of a sunk current");
    }
    // range move at 30 ns: a ring at 400 MHz, then 200 MHz for 40 ns, then 500 MHz to 430 ns
    auto ring_record = [](double t_end) {
        DataTable t;
        t.names = {"time", "v(clkout)"};
        t.cols.resize(2);
        double phase = 0, x = 0;
        const double dt = 2e-12;
        for (; x < t_end; x += dt) {
            const double f = x < 30e-9 ? 400e6 : x < 70e-9 ? 200e6 : 500e6;
            t.cols[0].push_back(x), t.cols[1].push_back(std::fmod(phase, 1.0) < 0.5 ? 1.8 : 0);
            phase += f * dt;
        }
        return t;
    };
    {
        const Curve c = range_move_curve(ring_record(430e-9), 1.8, 30e-9);
        near(c.at(20e-9), 0.4, 0.005, "range move: 200 MHz 20 ns after the move reads 0.4 of the final 500 MHz");
        near(c.at(200e-9), 1.0, 0.005, "range move: the final frequency reads 1");
        check(c.x.front() >= 0 && c.x.front() < 5e-9 && c.y.front() < 0.85, "range move: the first point is the period across the move");
        near(c.x.back(), 300e-9, 2e-9, "range move: the curve ends 100 ns before the record");
        check(throws([&] { range_move_curve(ring_record(150e-9), 1.8, 30e-9); }), "range move: a record ending 120 ns after the move throws");
        DataTable cut = ring_record(430e-9);
        cut.names[1] = "v(other)";
        check(throws([&] { range_move_curve(cut, 1.8, 30e-9); }), "range move: a record without clkout throws");
        DataTable flat = ring_record(430e-9);
        for (double& v : flat.cols[1]) v = 0;
        check(throws([&] { range_move_curve(flat, 1.8, 30e-9); }), "range move: a ring that never runs throws");
    }

    DataTable dead;
    dead.names = {"time", "i(vict)"};
    dead.cols = {{0, 1e-6, 2e-6, 3e-6}, {0, 0, 0, 0}};
    check(throws([&] { bias_start(dead, "i(vict)", 20e-9); }), "bias: no current throws");
}

}  // namespace

// Edges of a 1.25 ns clock whose period grows by 0.5 ps a cycle (a ring still settling), rising at
// whole periods and falling 0.6 ns later, every edge from tc on moved by `delay`
void kicked_edges(double tc, double delay, std::vector<double>& rise, std::vector<double>& fall) {
    double t = 0, period = 1.25e-9;
    for (int k = 0; k < 60; ++k) {
        rise.push_back(t + (t >= tc ? delay : 0));
        fall.push_back(t + 0.6e-9 + (t + 0.6e-9 >= tc ? delay : 0));
        t += period;
        period += 0.5e-12;
    }
}

void test_pruning() {
    const std::string deck =
        "* title\n"
        ".subckt used a b\n"
        "xinner a b\n"
        "+ inner\n"
        ".ends\n"
        ".subckt inner a b\n"
        "r1 a b 1k\n"
        ".ends\n"
        ".subckt unused a b\n"
        "+ w=1\n"
        "r2 a b 2k\n"
        ".ends\n"
        ".SUBCKT KitCell a y vdd\n"
        "r3 a y 3k\n"
        ".ENDS\n"
        "x1 n1 0 used\n"
        "x2 n1 n2 vdd KITCELL w=2\n"
        ".control\n"
        "tran 1n 10n\n"
        "wrdata wave.txt v(n1)\n"
        ".endc\n"
        ".end\n";
    const std::string p = prune_subckts(deck);
    auto has = [&](const std::string& part) { return p.find(part) != std::string::npos; };
    check(has(".subckt inner a b\n"), "prune: a block reached through a kept block's continuation line stays");
    check(has(".SUBCKT KitCell a y vdd\n"), "prune: names compare without case, parameters after the name");
    check(!has("unused") && !has("+ w=1"), "prune: an unreached block goes with its continuation lines");

    // every other line kept, in order
    std::string want = deck;
    const std::string dropped = ".subckt unused a b\n+ w=1\nr2 a b 2k\n.ends\n";
    want.erase(want.find(dropped), dropped.size());
    check(p == want, "prune: the deck less the unreached block");
    check(prune_subckts(p) == p, "prune: a pruned deck is unchanged");
    check(throws([] { prune_subckts(".subckt open a\nr1 a 0 1\n"); }), "prune: a block without .ends throws");
    check(throws([] { prune_subckts(".ends\n"); }), "prune: .ends outside a block throws");
    check(throws([] { prune_subckts(".subckt a x\n.subckt b y\n.ends\n.ends\n"); }), "prune: a block inside a block throws");
}

// run_deck with a stand-in ngspice that counts its runs in the folder
void test_run_once() {
    const std::string dir = "build/test_model/run_once";
    std::system(("rm -rf " + dir + " && mkdir -p " + dir + "/bin").c_str());
    {
        std::ofstream sim(dir + "/bin/ngspice");
        sim << "#!/bin/sh\necho run >> runs.txt\necho 'fit_done = 1'\n";
    }
    std::system(("chmod +x " + dir + "/bin/ngspice").c_str());
    char cwd[4096];
    if (!getcwd(cwd, sizeof cwd)) throw std::runtime_error("getcwd failed");
    const std::string path = std::getenv("PATH") ? std::getenv("PATH") : "";
    setenv("PATH", (std::string(cwd) + "/" + dir + "/bin:" + path).c_str(), 1);
    auto runs = [&] {
        std::ifstream in(dir + "/runs.txt");
        int n = 0;
        std::string line;
        while (std::getline(in, line)) ++n;
        return n;
    };

    FitSetup fs;
    fs.dir = dir;
    const std::string deck = "* a\nr1 a 0 1k\n.end\n";
    run_deck(fs, "d", deck);
    run_deck(fs, "d", deck);
    check(runs() == 1, "run once: the same deck twice in one process runs once");
    run_deck(fs, "d", deck + "* changed\n");
    check(runs() == 2, "run once: a changed text runs again");
    run_deck(fs, "d", deck);
    check(runs() == 3, "run once: a deck whose file another text has replaced runs again");
    run_deck(fs, "e", deck);
    check(runs() == 4, "run once: the same text under another name runs");
    setenv("PATH", path.c_str(), 1);
}

void test_noise_measurements() {
    for (double delay : {5e-12, -3e-12}) {
        std::vector<double> rise, fall;
        const double tc = 30.3e-9;
        kicked_edges(tc, delay, rise, fall);
        KickShift sh = kick_shift(rise, fall, tc, 1.25e-9);
        near(sh.delay * 1e12, delay * 1e12, 0.02, "noise: a kick's edge delay read through a drifting period");
        near(sh.period * 1e12, 1250 + 0.5 * 24, 1.0, "noise: the local period around the kick");
    }
    // rising edges half a period either side of the kick, the later ones pushed across by the delay
    for (double delay : {15e-12, -15e-12}) {
        std::vector<double> rise, fall;
        const double period = 1.25e-9, tc = (10.5 + (delay > 0 ? 0.005 : -0.005)) * period;
        for (int k = 0; k < 30; ++k) {
            rise.push_back(k * period + (k * period >= tc ? delay : 0));
            fall.push_back(k * period + 0.6e-9 + (k * period + 0.6e-9 >= tc ? delay : 0));
        }
        near(kick_shift(rise, fall, tc, period).delay * 1e12, delay * 1e12, 0.02, "noise: edges half a period from the kick");
    }
    {
        std::vector<double> rise, fall;
        kicked_edges(1e-9, 5e-12, rise, fall);
        check(throws([&] { kick_shift(rise, fall, 1e-9, 1.25e-9); }), "noise: a kick with too few edges before it throws");
    }

    // kicks that walk by w a kick, over the wrap of [0, 1): the new spacing takes w back out
    for (double walk : {-0.0065, 0.011}) {
        std::vector<double> x;
        for (int k = 0; k < 41; ++k) {
            double v = 0.93 + k * (0.382 + walk);
            x.push_back(v - std::floor(v));
        }
        near(respaced_kicks(x, 4.382), 4.382 - walk, 1e-9, "noise: respaced kicks cancel the walk");
    }
    check(throws([&] { respaced_kicks({0.2}, 4.382); }), "noise: one kick cannot be respaced");

    // kick linearity: 1q kicks at golden-ratio phases on a sine, the 2q train at the same phases
    {
        std::vector<KickPoint> once;
        for (int k = 0; k < 40; ++k) {
            const double x = std::fmod(0.1 + 0.382 * k, 1.0);
            once.push_back({k % 2 ? "n1" : "p1", x, std::sin(2 * M_PI * x) + (k % 2 ? 0.2 : 0.0)});
        }
        const double rms = 0.5;
        auto twice = once;
        twice[7].gamma += 0.03;
        twice[30].gamma -= 0.01;
        KickLinearity lin = kick_linearity(once, twice, rms);
        near(lin.share, 0.06, 1e-12, "linearity: one 2q kick 0.03 off reads 6% of an rms of 0.5");
        check(lin.worst == 7, "linearity: the worst pair is named");

        // a worst at either end of the train, and a negative one, is found
        for (std::size_t at : {std::size_t(0), std::size_t(39)}) {
            auto t = once;
            t[at].gamma -= 0.04;
            t[20].gamma += 0.02;
            lin = kick_linearity(once, t, rms);
            near(lin.share, 0.08, 1e-12, "linearity: the larger of two differences, either order");
            check(lin.worst == at, "linearity: the larger difference's pair");
        }

        // 2q responses not halved: every difference is Gamma itself
        auto doubled = once;
        double largest = 0;
        for (auto& k : doubled) k.gamma *= 2;
        for (const auto& k : once) largest = std::max(largest, std::fabs(k.gamma));
        near(kick_linearity(once, doubled, rms).share, largest / rms, 1e-12, "linearity: a factor of 2 reads the whole ISF");
        near(kick_linearity(once, once, rms).share, 0, 1e-15, "linearity: equal trains read 0");

        // a 2q kick 0.004 later than its pair on a straight stretch of its node's 1q curve counts nothing
        std::vector<KickPoint> line, moved;
        for (int k = 0; k < 5; ++k) line.push_back({"p1", 0.1 + 0.2 * k, 1.0 + 2.0 * k});
        moved = line;
        moved[1].x += 0.004;
        moved[1].gamma += 0.004 * 10;
        near(kick_linearity(line, moved, 1.0).share, 0, 1e-12, "linearity: a small walk along the 1q curve counts nothing");
        moved[1].gamma -= 0.004 * 10;
        near(kick_linearity(line, moved, 1.0).share, 0.04, 1e-12, "linearity: the same walk without the curve's slope");

        // missing, garbled or misaligned input throws
        auto shorter = twice;
        shorter.pop_back();
        check(throws([&] { kick_linearity(once, shorter, rms); }), "linearity: trains of unequal length throw");
        check(throws([&] { kick_linearity({}, {}, rms); }), "linearity: empty trains throw");
        auto bad = twice;
        bad[3].gamma = std::nan("");
        check(throws([&] { kick_linearity(once, bad, rms); }), "linearity: a Gamma that is not a number throws");
        bad = twice;
        bad[3].x = 1.2;
        check(throws([&] { kick_linearity(once, bad, rms); }), "linearity: a phase outside [0, 1) throws");
        bad = twice;
        bad[3].x = std::fmod(bad[3].x + 0.05, 1.0);
        check(throws([&] { kick_linearity(once, bad, rms); }), "linearity: a 2q kick 0.05 of a period from its pair throws");
        bad = twice;
        std::swap(bad[3], bad[4]);
        check(throws([&] { kick_linearity(once, bad, rms); }), "linearity: trains in another node order throw");
        check(throws([&] { kick_linearity(once, twice, 0); }), "linearity: an rms of 0 throws");
    }

    // one MOSFET (parts after '.') and one resistor (parts after '_'): 3 and 4 make a total of 5
    const std::string dir = "build/test_model";
    std::system(("mkdir -p " + dir).c_str());
    auto write = [&](const std::string& name, double total) {
        std::ofstream o(dir + "/" + name);
        o << "frequency frequency inoise_spectrum onoise.m.xa.xm1.mn onoise.m.xa.xm1.mn.id onoise.m.xa.xm1.mn.1overf "
             "onoise_r.xb.xr.rbody onoise_r.xb.xr.rbody_thermal onoise_spectrum\n";
        for (double f : {1e3, 1e6, 1e9}) o << f << " " << f << " 1 3e-12 2e-12 2.236e-12 4e-12 4e-12 " << total << "\n";
    };
    write("noise_devices.txt", 5e-12);
    write("noise_devices_bad.txt", 6e-12);
    auto g = noise_by_instance(dir + "/noise_devices.txt", {{"xa", "a"}, {"xb", "b"}});
    near(g["a"].at(1e6) * 1e24, 9, 1e-9, "noise: a MOSFET's total, not its parts, goes to its instance");
    near(g["b"].at(1e6) * 1e24, 16, 1e-9, "noise: a resistor's total goes to its instance");
    near(g["b"].at(3e4) * 1e24, 16, 1e-9, "noise: interpolated between sweep points");
    check(throws([&] { noise_by_instance(dir + "/noise_devices_bad.txt", {{"xa", "a"}}); }),
          "noise: devices that do not add up to the total throw");

    // L = S_phi / 2 in dBc/Hz, total first
    PhaseNoise pn;
    pn.freq = {1e3, 1e6};
    for (std::size_t k = 0; k < kNoiseSources.size(); ++k) pn.s_phi.push_back({2e-10, k == 0 ? 2e-8 : 2e-12});
    std::string table = phase_noise_table(pn);
    check(table.rfind("freq_hz total ring pump_int pump_prop res gm_int gm_prop bias buffer\n", 0) == 0, "noise: table header");
    check(table.find("1.000000e+06 -79.997 -80.000 -120.000") != std::string::npos, "noise: table row in dBc/Hz, single sideband");
}

int main() {
    test_curve();
    test_filter();
    test_phase();
    test_divtap();
    test_reference_hold();
    test_loop_figures();
    test_operating_point();
    test_step();
    test_measurements();
    test_fit_measurements();
    test_pruning();
    test_run_once();
    test_noise_measurements();
    std::printf("%d failure(s)\n", failures);
    return failures ? 1 : 0;
}
