// Tests of the measurements in tools/meas (usage: test_meas [CASES_DIR])
#include "meas.hpp"
#include "check.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <string>
#include <unistd.h>
#include <vector>

namespace {

const double ps = 1e-12, ns = 1e-9;

// Deterministic generator for non-uniform time steps (fixed seed).
struct Lcg {
    unsigned long long s = 12345;
    double next() {  // uniform in [0, 1)
        s = s * 6364136223846793005ULL + 1442695040888963407ULL;
        return static_cast<double>(s >> 11) / 9007199254740992.0;
    }
};

// Piecewise-linear waveform from corner points.
struct Pwl {
    std::vector<double> t, v;
    void add(double tt, double vv) { t.push_back(tt); v.push_back(vv); }
    double at(double x) const {
        if (x <= t.front()) return v.front();
        if (x >= t.back()) return v.back();
        auto it = std::upper_bound(t.begin(), t.end(), x);
        std::size_t i = static_cast<std::size_t>(it - t.begin());
        return v[i - 1] + (v[i] - v[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1]);
    }
};

// Clock of 0..vdd with linear edges of 10-90%-free width tr, centred on the given 50% crossing times.
Pwl clock_pwl(const std::vector<double>& rise50, double high, double tr, double vdd, double tend) {
    Pwl p;
    p.add(0.0, 0.0);
    for (double r : rise50) {
        p.add(r - tr / 2, 0.0);
        p.add(r + tr / 2, vdd);
        p.add(r + high - tr / 2, vdd);
        p.add(r + high + tr / 2, 0.0);
    }
    p.add(tend, 0.0);
    return p;
}

// Non-uniform grid over [0, tend]: random steps in [dmin, dmax] plus every corner of the given waveforms,
// as a simulator puts time points on breakpoints.
std::vector<double> grid(double tend, double dmin, double dmax, const std::vector<const Pwl*>& pwls) {
    Lcg r;
    std::vector<double> g;
    for (double x = 0.0; x < tend; x += dmin + (dmax - dmin) * r.next()) g.push_back(x);
    g.push_back(tend);
    for (const Pwl* p : pwls)
        for (double x : p->t)
            if (x >= 0.0 && x <= tend) g.push_back(x);
    std::sort(g.begin(), g.end());
    std::vector<double> out;
    for (double x : g)
        if (out.empty() || x - out.back() > 1e-15) out.push_back(x);
    return out;
}

// Writes the ngspice wrdata layout (leading blank, %.8e fields).
std::string write_wrdata(const std::string& path, const std::vector<std::string>& names,
                         const std::vector<std::vector<double>>& cols) {
    FILE* f = std::fopen(path.c_str(), "w");
    if (!f) {
        std::printf("FAIL cannot write %s\n", path.c_str());
        ++g_fail;
        return path;
    }
    for (const auto& n : names) std::fprintf(f, " %-15s", n.c_str());
    std::fprintf(f, "\n");
    for (std::size_t r = 0; r < cols[0].size(); ++r) {
        for (const auto& c : cols) std::fprintf(f, " %.8e ", c[r]);
        std::fprintf(f, "\n");
    }
    std::fclose(f);
    return path;
}

std::vector<double> sample(const std::vector<double>& g, const std::function<double(double)>& fn) {
    std::vector<double> v(g.size());
    for (std::size_t k = 0; k < g.size(); ++k) v[k] = fn(g[k]);
    return v;
}

bool same_times(const std::vector<double>& got, const std::vector<double>& want, double tol) {
    if (got.size() != want.size()) return false;
    for (std::size_t k = 0; k < got.size(); ++k)
        if (std::fabs(got[k] - want[k]) > tol) return false;
    return true;
}

std::string fmt_times(const std::vector<double>& v) {
    std::string s;
    char b[32];
    for (double x : v) {
        std::snprintf(b, sizeof b, "%s%.6g", s.empty() ? "" : " ", x / ns);
        s += b;
    }
    return "[" + s + "] ns";
}

#define CHECK_TIMES(got, ...)                                                                        \
    do {                                                                                             \
        const std::vector<double> w_ = __VA_ARGS__;                                                  \
        report(same_times((got), w_, 1e-15), __FILE__, __LINE__,                                     \
               std::string(#got) + " = " + fmt_times(got) + ", expected " + fmt_times(w_));        \
    } while (0)

// ---------------------------------------------------------------------------------------------------

void test_reader_and_edges(const std::string& cases) {
    const meas::Table tab = meas::read_wrdata(cases + "/edges.txt");
    CHECK(tab.names.size() == 2 && tab.names[0] == "time" && tab.names[1] == "v(a)");
    CHECK(tab.rows() == 19);
    const auto& t = tab.time();
    const auto& v = tab.col("v(a)");
    CHECK_NEAR(t[4], 1.45 * ns, 1e-20);

    using meas::Dir;
    // No hysteresis: the dip at 5.5..5.7 ns counts as fall + rise.
    CHECK_TIMES(meas::edges(t, v, 0.9, Dir::Rising), {1.5 * ns, 5.45 * ns, 5.65 * ns});
    CHECK_TIMES(meas::edges(t, v, 0.9, Dir::Falling), {3.25 * ns, 5.55 * ns});
    // Another threshold on the same ramp: interpolation, not a fixed mid-point.
    CHECK_NEAR(meas::edges(t, v, 0.45, Dir::Rising).at(0), 1.25 * ns, 1e-15);
    CHECK_NEAR(meas::edges(t, v, 0.45, Dir::Falling).at(0), 3.375 * ns, 1e-15);
    // 0.4 V hysteresis (band 0.7..1.1 V): the dip stays inside the band and counts once, at the last
    // upward crossing of 0.9 V before 1.1 V is reached.
    CHECK_TIMES(meas::edges(t, v, 0.9, Dir::Rising, 0.4), {1.5 * ns, 5.65 * ns});
    CHECK_TIMES(meas::edges(t, v, 0.9, Dir::Falling, 0.4), {3.25 * ns});
    // A start above the threshold is not an edge; a start inside the band waits for the signal to leave it.
    {
        const std::vector<double> tt = {0, 1 * ns, 2 * ns, 3 * ns, 4 * ns}, vv = {1.8, 0.0, 1.8, 0.85, 1.8};
        CHECK_TIMES(meas::edges(tt, vv, 0.9, Dir::Rising), {1.5 * ns, 3.0 * ns + (0.05 / 0.95) * ns});
        CHECK_TIMES(meas::edges(tt, vv, 0.9, Dir::Rising, 0.2), {1.5 * ns});
        CHECK_TIMES(meas::edges(tt, vv, 0.9, Dir::Falling), {0.5 * ns, 2.0 * ns + (0.9 / 0.95) * ns});
    }
    CHECK_THROWS(tab.col("v(b)"), "no column 'v(b)'");
}

void test_bad_inputs(const std::string& cases, const std::string& tmp) {
    CHECK_THROWS(meas::read_wrdata(cases + "/no_such_file.txt"), "no_such_file.txt: cannot open");
    CHECK_THROWS(meas::read_wrdata(cases + "/empty.txt"), "empty.txt: empty file");
    CHECK_THROWS(meas::read_wrdata(cases + "/header_only.txt"), "header_only.txt: header but no data rows");
    CHECK_THROWS(meas::read_wrdata(cases + "/garbled.txt"), "garbled.txt:4: field 2");
    CHECK_THROWS(meas::read_wrdata(cases + "/short_row.txt"), "short_row.txt:4: row has 2 fields, header has 3");
    CHECK_THROWS(meas::read_wrdata(cases + "/nan.txt"), "nan.txt:3:");
    CHECK_THROWS(meas::read_wrdata(cases + "/backwards.txt"), "backwards.txt:4: time goes backwards");
    CHECK_THROWS(meas::read_wrdata(cases + "/no_header.txt"), "no_header.txt:1: header expected");
    // A blank line inside the data.
    {
        const std::string p = tmp + "/blank_inside.txt";
        FILE* f = std::fopen(p.c_str(), "w");
        std::fputs(" time v(a)\n 0 0\n\n 1e-9 1\n", f);
        std::fclose(f);
        CHECK_THROWS(meas::read_wrdata(p), "blank_inside.txt:3: blank line inside the data");
    }
    // Missing column in a good file; missing data for the measurements.
    const meas::Table tab = meas::read_wrdata(cases + "/edges.txt");
    CHECK_THROWS(tab.col("v(xcore.xpfd.refck)"), "edges.txt: no column 'v(xcore.xpfd.refck)'");
    CHECK_THROWS(meas::phase_series({}, {1 * ns}, 0, 1, 0, 1), "reference clock has no rising edge");
    CHECK_THROWS(meas::phase_series({1 * ns}, {}, 0, 1, 0, 1), "divided clock has no rising edge");
    CHECK_THROWS(meas::mean_power(tab.time(), tab.col("v(a)"), tab.col("v(a)"), 0, 8 * ns), "outside the record");
}

void test_phase(const std::string& tmp) {
    // 40 MHz reference, 30 rising edges from 5 ns; divided clock late by +37 ps; 0.2 ns edges, 50% duty.
    const double T = 25 * ns, tend = 30 * T + 3 * ns;
    std::vector<double> r, d;
    for (int k = 0; k < 30; ++k) {
        r.push_back(5 * ns + k * T);
        d.push_back(5 * ns + k * T + 37 * ps);
    }
    const Pwl ref = clock_pwl(r, T / 2, 0.2 * ns, 1.8, tend), div = clock_pwl(d, T / 2, 0.2 * ns, 1.8, tend);
    const auto g = grid(tend, 20 * ps, 400 * ps, {&ref, &div});
    const std::string path = write_wrdata(
        tmp + "/phase.txt", {"time", "v(xcore.xpfd.refck)", "v(xcore.xpfd.divck)"},
        {g, sample(g, [&](double x) { return ref.at(x); }), sample(g, [&](double x) { return div.at(x); })});
    const meas::Table tab = meas::read_wrdata(path);
    const auto& t = tab.time();
    const auto re = meas::edges(t, tab.col("v(xcore.xpfd.refck)"), 0.9, meas::Dir::Rising, 0.1);
    const auto de = meas::edges(t, tab.col("v(xcore.xpfd.divck)"), 0.9, meas::Dir::Rising, 0.1);
    CHECK(re.size() == 30 && de.size() == 30);

    const auto s = meas::phase_series(re, de, t.front(), t.back());
    CHECK(s.size() == 30);
    bool all37 = !s.empty();
    for (const auto& p : s) all37 = all37 && std::fabs(p.err - 37 * ps) < 0.01 * ps;
    CHECK(all37);
    const auto lk = meas::lock_error(s, 10);
    CHECK_NEAR(lk.start_err / ps, 37.0, 0.01);
    CHECK_NEAR(lk.lock_err / ps, 37.0, 0.01);
    CHECK_NEAR(lk.lock_worst / ps, 37.0, 0.01);

    // Swapping ref and div flips the sign.
    const auto sw = meas::phase_series(de, re, t.front(), t.back());
    CHECK(sw.size() == 30);
    const auto lks = meas::lock_error(sw, 10);
    CHECK_NEAR(lks.start_err / ps, -37.0, 0.01);
    CHECK_NEAR(lks.lock_err / ps, 37.0, 0.01);
    CHECK_NEAR(lks.lock_worst / ps, -37.0, 0.01);

    // Window on reference edges: only edges 10..19.
    const auto win = meas::phase_series(re, de, t.front(), t.back(), r[10] - 1 * ns, r[19] + 1 * ns);
    CHECK(win.size() == 10 && std::fabs(win.front().t_ref - r[10]) < 0.01 * ps);
    CHECK_THROWS(meas::lock_error(win, 11), "10 phase comparisons, 11 needed");
}

// Series from explicit offsets: reference every 25 ns, divided edge at ref + off[k].
meas::LockResult lock_of(const std::vector<double>& off_ps, std::size_t* pairs = nullptr) {
    std::vector<double> r, d;
    for (std::size_t k = 0; k < off_ps.size(); ++k) {
        r.push_back(10 * ns + 25 * ns * k);
        d.push_back(r.back() + off_ps[k] * ps);
    }
    const auto s = meas::phase_series(r, d, 0.0, r.back() + 20 * ns);
    if (pairs) *pairs = s.size();
    return meas::lock_error(s, 10);
}

void test_lock_worst_pick() {
    // A 1 ns start error, an 800 ps error just outside the last 10, then the last 10 with unequal
    // extremes of both signs in both orders (and at both ends of the window).
    const double big = 800;
    auto run = [&](std::vector<double> last10, double want_abs, double want_signed) {
        std::vector<double> off = {1000, 400, -200, 90, big};
        off.insert(off.end(), last10.begin(), last10.end());
        std::size_t n = 0;
        const auto r = lock_of(off, &n);
        CHECK(n == off.size());
        CHECK_NEAR(r.start_err / ps, 1000.0, 1e-3);
        CHECK_NEAR(r.lock_err / ps, want_abs, 1e-3);
        CHECK_NEAR(r.lock_worst / ps, want_signed, 1e-3);
    };
    run({5, -3, 50, 2, -30, 1, 0, 4, -2, 3}, 50, 50);    // larger positive before smaller negative
    run({5, -3, 30, 2, -50, 1, 0, 4, -2, 3}, 50, -50);   // larger negative after smaller positive
    run({-50, 3, 30, 2, 5, 1, 0, 4, -2, 3}, 50, -50);    // first of the window
    run({5, 3, -30, 2, 5, 1, 0, 4, -2, 50}, 50, 50);     // last of the window
    // Start error negative.
    {
        std::vector<double> off = {-700, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10};
        CHECK_NEAR(lock_of(off).start_err / ps, -700.0, 1e-3);
    }
    // A reference edge whose divided edge has not come before the record ends is dropped, not paired
    // with the previous divided edge 25 ns away.
    {
        std::vector<double> r, d;
        for (int k = 0; k < 12; ++k) r.push_back(10 * ns + 25 * ns * k);
        for (int k = 0; k < 11; ++k) d.push_back(r[k] + 20 * ps);
        const auto s = meas::phase_series(r, d, 0.0, r.back() + 0.5 * ns);
        CHECK(s.size() == 11);
        CHECK_NEAR(meas::lock_error(s, 10).lock_err / ps, 20.0, 1e-3);
    }
}

// Series with reference edges every 25 ns from 10 ns and the given errors (ps).
std::vector<meas::PhasePoint> series_of(const std::vector<double>& err_ps) {
    std::vector<meas::PhasePoint> s;
    for (std::size_t k = 0; k < err_ps.size(); ++k) s.push_back({10 * ns + 25 * ns * k, err_ps[k] * ps});
    return s;
}

void test_settle() {
    // 100 ps for 10 cycles, then 20 ps: the end is settled with a 20 ps offset. With a 5 ps tolerance the
    // window ending at pair 29 is the first one that stays settled (at pair 28 the older window still holds
    // one 100 ps cycle: drift -8 ps); with 10 ps it is pair 28 (at 27: -16 ps).
    {
        std::vector<double> e(40, 20.0);
        for (int k = 0; k < 10; ++k) e[k] = 100.0;
        const auto s = series_of(e);
        const auto r = meas::settling(s, 10, 5 * ps);
        CHECK(r.settled);
        CHECK_NEAR(r.drift / ps, 0.0, 1e-9);
        CHECK_NEAR(r.offset / ps, 20.0, 1e-9);
        CHECK_NEAR(r.t_settled / ns, s[29].t_ref / ns, 1e-9);
        CHECK(r.pairs == 40);
        CHECK_NEAR(meas::settling(s, 10, 10 * ps).t_settled / ns, s[28].t_ref / ns, 1e-9);
    }
    // A ramp of -2 ps a cycle drifts -20 ps between windows of 10 (and +20 ps the other way); not settled.
    {
        std::vector<double> down, up;
        for (int k = 0; k < 30; ++k) down.push_back(-2.0 * k), up.push_back(2.0 * k);
        const auto r = meas::settling(series_of(down), 10, 5 * ps);
        CHECK(!r.settled);
        CHECK_NEAR(r.drift / ps, -20.0, 1e-9);
        CHECK_NEAR(r.offset / ps, -49.0, 1e-9);
        CHECK_NEAR(r.t_settled, -1.0, 0.0);
        const auto u = meas::settling(series_of(up), 10, 5 * ps);
        CHECK_NEAR(u.drift / ps, 20.0, 1e-9);
        CHECK(!u.settled);
        // windows of 5 halve the drift and the ramp then passes a 15 ps tolerance
        const auto h = meas::settling(series_of(up), 5, 15 * ps);
        CHECK_NEAR(h.drift / ps, 10.0, 1e-9);
        CHECK(h.settled);
    }
    // A drift just under and just over the tolerance, both signs.
    {
        std::vector<double> a(20, 0.0), b(20, 0.0);
        for (int k = 10; k < 20; ++k) a[k] = 4.9, b[k] = -5.1;
        CHECK(meas::settling(series_of(a), 10, 5 * ps).settled);
        CHECK(!meas::settling(series_of(b), 10, 5 * ps).settled);
    }
    CHECK_THROWS(meas::settling(series_of(std::vector<double>(19, 0.0)), 10, 5 * ps), "19 phase comparisons, 20 needed");
    CHECK_THROWS(meas::settling(series_of(std::vector<double>(30, 0.0)), 0, 5 * ps), "must be >= 1");
    CHECK_THROWS(meas::settling(series_of(std::vector<double>(30, 0.0)), 10, 0.0), "tolerance must be > 0");
    CHECK_THROWS(meas::settling({}, 10, 5 * ps), "0 phase comparisons");
}

void test_quiet() {
    // 30 cycles; the step comes at pair 25, so pairs 5..24 are the 20 before it. Errors outside them
    // (500 ps at pair 2, 1000 ps at pair 26) must not count.
    auto make = [](double e7, double e15) {
        std::vector<double> e(30, 0.0);
        e[2] = 500, e[7] = e7, e[15] = e15, e[26] = 1000;
        return series_of(e);
    };
    const auto s1 = make(12, -30);
    const auto q1 = meas::quiet_before(s1, s1[25].t_ref, 20);
    CHECK_NEAR(q1.mean / ps, -0.9, 1e-9);
    CHECK_NEAR(q1.spread / ps, 29.1, 1e-9);
    CHECK_NEAR(q1.worst / ps, -29.1, 1e-9);
    CHECK_NEAR(q1.t_last / ns, s1[24].t_ref / ns, 1e-9);
    const auto q2 = meas::quiet_before(make(-30, 12), s1[25].t_ref, 20);
    CHECK_NEAR(q2.spread / ps, 29.1, 1e-9);
    CHECK_NEAR(q2.worst / ps, -29.1, 1e-9);
    const auto q3 = meas::quiet_before(make(30, -12), s1[25].t_ref, 20);
    CHECK_NEAR(q3.mean / ps, 0.9, 1e-9);
    CHECK_NEAR(q3.worst / ps, 29.1, 1e-9);
    CHECK_THROWS(meas::quiet_before(s1, s1[10].t_ref, 20), "10 phase comparisons before");
    CHECK_THROWS(meas::quiet_before(s1, s1[25].t_ref, 0), "must be >= 1");

    const auto p = meas::pairs_from(s1, s1[25].t_ref, 5);
    CHECK(p.size() == 5 && std::fabs(p.front().t_ref - s1[25].t_ref) < 1e-18);
    CHECK_NEAR(p[1].err / ps, 1000.0, 1e-9);
    CHECK_THROWS(meas::pairs_from(s1, s1[25].t_ref, 6), "5 phase comparisons from");
}

void test_spread() {
    // 30 cycles, the last 20 before pair 25 alternate 10 ps above and below a 5 ps mean; pairs outside
    // them (500 ps at pair 2, 1000 ps at pair 26) must not count
    std::vector<double> e(30, 0.0);
    for (int k = 5; k < 25; ++k) e[k] = k % 2 ? 15 : -5;
    e[2] = 500, e[26] = 1000;
    const auto s = series_of(e);
    const auto r = meas::spread_before(s, s[25].t_ref, 20);
    CHECK_NEAR(r.mean / ps, 5.0, 1e-9);
    CHECK_NEAR(r.rms / ps, 10.0, 1e-9);
    CHECK_NEAR(r.t_first / ns, s[5].t_ref / ns, 1e-9);
    // a single 40 ps excursion in 20 cycles: rms 40 * sqrt(19) / 20
    std::vector<double> one(20, 0.0);
    one[7] = 40;
    CHECK_NEAR(meas::spread_before(series_of(one), 1, 20).rms / ps, 40 * std::sqrt(19.0) / 20, 1e-9);
    one[7] = -40;
    CHECK_NEAR(meas::spread_before(series_of(one), 1, 20).rms / ps, 40 * std::sqrt(19.0) / 20, 1e-9);
    CHECK_THROWS(meas::spread_before(s, s[10].t_ref, 20), "10 phase comparisons before");
    CHECK_THROWS(meas::spread_before(s, s[25].t_ref, 1), "must be >= 2");
    CHECK_THROWS(meas::spread_before({}, 1, 20), "0 phase comparisons");
    auto bad = s;
    bad[12].err = std::nan("");
    CHECK_THROWS(meas::spread_before(bad, s[25].t_ref, 20), "not finite");
}

void test_step_compare() {
    // Reference response 500, 400, 300, 200 ps above its -20 ps baseline; the other response from 0.
    const std::vector<double> a = {480 * ps, 380 * ps, 280 * ps, 180 * ps};
    {
        const auto r = meas::step_compare(a, -20 * ps, {490 * ps, 330 * ps, 310 * ps, 200 * ps}, 0.0);
        CHECK_NEAR(r.max_diff / ps, 70.0, 1e-9);
        CHECK(r.at == 1);
        CHECK_NEAR(r.peak / ps, 500.0, 1e-9);
        CHECK(r.peak_at == 0);
        CHECK_NEAR(r.pct, 14.0, 1e-9);
    }
    // The larger difference later and of the other sign.
    {
        const auto r = meas::step_compare(a, -20 * ps, {500 * ps, 410 * ps, 220 * ps, 200 * ps}, 0.0);
        CHECK_NEAR(r.max_diff / ps, 80.0, 1e-9);
        CHECK(r.at == 2);
        CHECK_NEAR(r.pct, 16.0, 1e-9);
    }
    // Baselines count: the same response shifted by its own baseline matches exactly.
    CHECK_NEAR(meas::step_compare(a, -20 * ps, {530 * ps, 430 * ps, 330 * ps, 230 * ps}, 30 * ps).pct, 0.0, 1e-9);
    // The share is of the first response's peak: swapped, the peak is 600 ps.
    {
        const auto r = meas::step_compare({600 * ps, 300 * ps}, 0.0, {450 * ps, 300 * ps}, 0.0);
        CHECK_NEAR(r.pct, 25.0, 1e-9);
        const auto w = meas::step_compare({450 * ps, 300 * ps}, 0.0, {600 * ps, 300 * ps}, 0.0);
        CHECK_NEAR(w.pct, 100.0 * 150.0 / 450.0, 1e-9);
    }
    // A negative response: the peak is its magnitude.
    CHECK_NEAR(meas::step_compare({-100 * ps, -400 * ps}, 0.0, {-100 * ps, -300 * ps}, 0.0).pct, 25.0, 1e-9);
    CHECK_THROWS(meas::step_compare({}, 0.0, {}, 0.0), "empty response");
    CHECK_THROWS(meas::step_compare(a, 0.0, {1 * ps}, 0.0), "responses of 4 and 1 cycles");
    CHECK_THROWS(meas::step_compare({5 * ps, 5 * ps}, 5 * ps, {1 * ps, 2 * ps}, 0.0), "never leaves its baseline");
    CHECK_THROWS(meas::step_compare(a, 0.0, {1 * ps, NAN, 1 * ps, 1 * ps}, 0.0), "cycle 1 is not finite");
}

void test_freq(const std::string& tmp) {
    // 800 MHz, 40% duty (high 0.5 ns), 0.1 ns edges, over 100 ns; window 10..90 ns.
    const double P = 1.25 * ns, tend = 100 * ns;
    std::vector<double> r;
    for (double x = 0.3 * ns; x < tend - P; x += P) r.push_back(x);
    const Pwl ck = clock_pwl(r, 0.4 * P, 0.1 * ns, 1.8, tend);
    const auto g = grid(tend, 10 * ps, 60 * ps, {&ck});
    const std::string path =
        write_wrdata(tmp + "/freq.txt", {"time", "v(clkout)"}, {g, sample(g, [&](double x) { return ck.at(x); })});
    const meas::Table tab = meas::read_wrdata(path);
    const auto f = meas::freq_duty(tab.time(), tab.col("v(clkout)"), 0.9, 10 * ns, 90 * ns, 0.1);
    CHECK_NEAR(f.freq / 1e6, 800.0, 1e-4);
    CHECK_NEAR(f.duty * 100, 40.0, 1e-4);
    CHECK(f.cycles == 63 || f.cycles == 64);
    CHECK_THROWS(meas::freq_duty(tab.time(), tab.col("v(clkout)"), 0.9, 10 * ns, 11 * ns, 0.1), "1 rising edge");
}

void test_power(const std::string& tmp) {
    // Supply 1.8 V; source current ramps 0 -> -10 mA over 0..1 us (negative = delivering).
    const double tend = 1000 * ns;
    Pwl i;
    i.add(0, 0);
    i.add(tend, -10e-3);
    Pwl vstep;  // 2.0 V, then 1.0 V from 0.5 us (1 ps step)
    vstep.add(0, 2.0);
    vstep.add(500 * ns, 2.0);
    vstep.add(500 * ns + 1 * ps, 1.0);
    vstep.add(tend, 1.0);
    const auto g = grid(tend, 0.3 * ns, 9 * ns, {&i, &vstep});
    const std::string path = write_wrdata(
        tmp + "/power.txt", {"time", "v(vdd)", "i(vdd)", "v(vstep)", "i(vconst)"},
        {g, sample(g, [](double) { return 1.8; }), sample(g, [&](double x) { return i.at(x); }),
         sample(g, [&](double x) { return vstep.at(x); }), sample(g, [](double) { return -5e-3; })});
    const meas::Table tab = meas::read_wrdata(path);
    const auto& t = tab.time();
    // Mean current 2.5 mA over 0..0.5 us -> 4.5 mW; 6 mA over 0.2..1 us -> 10.8 mW.
    CHECK_NEAR(meas::mean_power(t, tab.col("v(vdd)"), tab.col("i(vdd)"), 0, 500 * ns) * 1e3, 4.5, 1e-6);
    CHECK_NEAR(meas::mean_power(t, tab.col("v(vdd)"), tab.col("i(vdd)"), 200 * ns, tend) * 1e3, 10.8, 1e-6);
    // Window ends between samples.
    CHECK_NEAR(meas::mean_power(t, tab.col("v(vdd)"), tab.col("i(vdd)"), 123.4567 * ns, 876.5433 * ns) * 1e3,
               1.8 * 5.0, 1e-6);
    // Varying V, constant 5 mA: (2.0 * 0.5 + 1.0 * 0.5) * 5 mA = 7.5 mW.
    CHECK_NEAR(meas::mean_power(t, tab.col("v(vstep)"), tab.col("i(vconst)"), 0, tend) * 1e3, 7.5, 1e-5);
    CHECK_THROWS(meas::mean_power(t, tab.col("v(vdd)"), tab.col("i(vdd)"), 500 * ns, 500 * ns), "t1 > t0");
}

// Clock-shaped carrier 0.9 + 0.9 (1 + m cos wm t) tanh(3 cos th) / tanh(3), th = wc t + beta sin wm t.
// Near fc only the fundamental of the shape counts, so the sidebands relative to the carrier are
//   upper = |J1(b) + (m/2)(J0(b) + J2(b))| / J0(b),  lower = |-J1(b) + (m/2)(J0(b) + J2(b))| / J0(b)
// (for m = 0 and small beta both are beta/2, i.e. 20 log10(beta/2) dBc).
struct Spur {
    double lo, hi;
};
Spur expected(double beta, double m) {
    const double j0 = std::cyl_bessel_j(0.0, beta), j1 = std::cyl_bessel_j(1.0, beta),
                 j2 = std::cyl_bessel_j(2.0, beta);
    return {20 * std::log10(std::fabs(-j1 + 0.5 * m * (j0 + j2)) / j0),
            20 * std::log10(std::fabs(j1 + 0.5 * m * (j0 + j2)) / j0)};
}

std::string write_modulated(const std::string& path, double beta, double m, double fc = 800e6) {
    const double fm = 40e6, tend = 600 * ns, two_pi = 2 * std::acos(-1.0);
    const auto g = grid(tend, 6 * ps, 20 * ps, {});
    auto x = [&](double t) {
        const double th = two_pi * fc * t + beta * std::sin(two_pi * fm * t);
        return 0.9 + 0.9 * (1 + m * std::cos(two_pi * fm * t)) * std::tanh(3 * std::cos(th)) / std::tanh(3.0);
    };
    return write_wrdata(path, {"time", "v(clkout)"}, {g, sample(g, x)});
}

void test_spur(const std::string& tmp) {
    const double fref = 40e6, t0 = 50 * ns, t1 = 550 * ns;  // 20 reference periods
    // Pure PM, beta = 0.02 rad: both sidebands 20 log10(0.01) = -40 dBc.
    {
        const meas::Table tab = meas::read_wrdata(write_modulated(tmp + "/pm.txt", 0.02, 0.0));
        const auto& t = tab.time();
        const auto& v = tab.col("v(clkout)");
        const auto r = meas::ref_spur(t, v, fref, t0, t1, 800e6);
        CHECK_NEAR(r.lo_dbc, -40.0, 0.05);
        CHECK_NEAR(r.hi_dbc, -40.0, 0.05);
        CHECK_NEAR(r.spur_dbc, expected(0.02, 0.0).hi, 0.05);
        CHECK_NEAR(r.carrier / 1e6, 800.0, 1e-9);
        CHECK(r.periods == 20 && r.fs >= 64 * (800e6 + fref));
        // A carrier figure off by a quarter and a half of a 2 MHz bin still reads the sidebands: the Hann
        // window keeps the carrier's leakage (19.5 bins away) out of them; a rectangular one reads -29 dBc.
        CHECK_NEAR(meas::ref_spur(t, v, fref, t0, t1, 800.5e6).spur_dbc, -40.0, 0.1);
        CHECK_NEAR(meas::ref_spur(t, v, fref, t0, t1, 801e6).spur_dbc, -40.0, 0.1);
        // Carrier estimated from the mean period.
        const auto e = meas::ref_spur(t, v, fref, t0, t1);
        CHECK_NEAR(e.carrier / 1e6, 800.0, 0.01);
        CHECK_NEAR(e.spur_dbc, -40.0, 0.05);
        // Window checks: 19 periods, a non-whole number, outside the record.
        CHECK_THROWS(meas::ref_spur(t, v, fref, t0, t0 + 19 / fref, 800e6), "19 reference periods, at least 20");
        CHECK_THROWS(meas::ref_spur(t, v, fref, t0, t0 + 20.4 / fref, 800e6), "not a whole number");
        CHECK_THROWS(meas::ref_spur(t, v, fref, 100 * ns, 100 * ns + 25 / fref, 800e6), "outside the record");
    }
    // Carrier off the DFT bins (801.3 MHz, not a multiple of fref), given and estimated.
    {
        const meas::Table tab = meas::read_wrdata(write_modulated(tmp + "/pm_off.txt", 0.02, 0.0, 801.3e6));
        const auto& t = tab.time();
        const auto& v = tab.col("v(clkout)");
        const auto r = meas::ref_spur(t, v, fref, t0, t1, 801.3e6);
        CHECK_NEAR(r.lo_dbc, -40.0, 0.1);
        CHECK_NEAR(r.hi_dbc, -40.0, 0.1);
        const auto e = meas::ref_spur(t, v, fref, t0, t1);
        CHECK_NEAR(e.carrier / 1e6, 801.3, 0.01);
        CHECK_NEAR(e.spur_dbc, -40.0, 0.1);
    }
    // AM + PM with unequal sidebands, larger upper then larger lower.
    {
        const Spur w = expected(0.03, 0.02);  // upper about -32 dBc, lower about -46 dBc
        CHECK(w.hi > w.lo + 10);
        const meas::Table tab = meas::read_wrdata(write_modulated(tmp + "/ampm_hi.txt", 0.03, 0.02));
        const auto r = meas::ref_spur(tab.time(), tab.col("v(clkout)"), fref, t0, t1, 800e6);
        CHECK_NEAR(r.hi_dbc, w.hi, 0.05);
        CHECK_NEAR(r.lo_dbc, w.lo, 0.1);
        CHECK_NEAR(r.spur_dbc, w.hi, 0.05);
    }
    {
        const Spur w = expected(0.03, -0.02);  // lower about -32 dBc, upper about -46 dBc
        CHECK(w.lo > w.hi + 10);
        const meas::Table tab = meas::read_wrdata(write_modulated(tmp + "/ampm_lo.txt", 0.03, -0.02));
        const auto r = meas::ref_spur(tab.time(), tab.col("v(clkout)"), fref, t0, t1, 800e6);
        CHECK_NEAR(r.lo_dbc, w.lo, 0.05);
        CHECK_NEAR(r.hi_dbc, w.hi, 0.1);
        CHECK_NEAR(r.spur_dbc, w.lo, 0.05);
    }
}

}  // namespace

int main(int argc, char** argv) {
    const std::string cases = argc > 1 ? argv[1] : "tests/cases";
    const char* tmpenv = std::getenv("TMPDIR");
    std::string tmpl = std::string(tmpenv && *tmpenv ? tmpenv : "/tmp") + "/test_meas.XXXXXX";
    std::vector<char> buf(tmpl.begin(), tmpl.end());
    buf.push_back('\0');
    if (!mkdtemp(buf.data())) {
        std::printf("FAIL cannot make a temporary directory from %s\n", tmpl.c_str());
        std::printf("0 passed, 1 failed\n");
        return 1;
    }
    const std::string tmp = buf.data();

    const std::vector<std::pair<const char*, std::function<void()>>> tests = {
        {"reader_and_edges", [&] { test_reader_and_edges(cases); }},
        {"bad_inputs", [&] { test_bad_inputs(cases, tmp); }},
        {"phase", [&] { test_phase(tmp); }},
        {"lock_worst_pick", [] { test_lock_worst_pick(); }},
        {"settle", [] { test_settle(); }},
        {"quiet", [] { test_quiet(); }},
        {"spread", [] { test_spread(); }},
        {"step_compare", [] { test_step_compare(); }},
        {"freq", [&] { test_freq(tmp); }},
        {"power", [&] { test_power(tmp); }},
        {"spur", [&] { test_spur(tmp); }},
    };
    for (const auto& tc : tests) {
        const int f0 = g_fail;
        try {
            tc.second();
        } catch (const std::exception& e) {
            ++g_fail;
            std::printf("FAIL %s: unexpected exception: %s\n", tc.first, e.what());
        }
        std::printf("%s %s\n", g_fail == f0 ? "ok  " : "FAIL", tc.first);
    }

    for (const char* f : {"blank_inside.txt", "phase.txt", "freq.txt", "power.txt", "pm.txt", "pm_off.txt", "ampm_hi.txt",
                          "ampm_lo.txt"})
        std::remove((tmp + "/" + f).c_str());
    rmdir(tmp.c_str());

    std::printf("%d passed, %d failed\n", g_pass, g_fail);
    return g_fail == 0 ? 0 : 1;
}
