// Tests of the divided-period count and pulse width (tools/divcount)
#include "divcount.hpp"
#include "check.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <string>
#include <unistd.h>
#include <vector>

namespace {

const double ns = 1e-9, tclk = 1.25 * ns, latency = 0.55 * ns;

// Edges of an 800 MHz clock from 1 ns, and of a divided clock built from whole counts: each divided
// period starts `latency` after an input edge and stays high for the given number of input cycles.
struct Edges {
    std::vector<double> clk, rise, fall;
};

Edges make_edges(const std::vector<int>& counts, const std::vector<double>& high_cycles) {
    Edges e;
    int total = 4;
    for (int n : counts) total += n;
    for (int k = 0; k < total + 4; ++k) e.clk.push_back(1 * ns + k * tclk);
    int at = 2;
    for (std::size_t k = 0; k < counts.size(); ++k) {
        const double start = e.clk[at] + latency;
        e.rise.push_back(start);
        e.fall.push_back(start + high_cycles[k] * tclk);
        at += counts[k];
    }
    e.rise.push_back(e.clk[at] + latency);
    e.fall.push_back(e.clk[at] + latency + 6 * tclk);
    return e;
}

void test_counts() {
    // The first period (20) starts before t_from and is left out.
    const std::vector<int> counts = {20, 15, 15, 16, 16, 15, 8, 16, 15};
    const std::vector<double> high = {12, 8, 8, 12, 12, 8, 3, 12, 8};
    const Edges e = make_edges(counts, high);
    const auto p = meas::divided_periods(e.clk, e.rise, e.fall, e.rise[0] + 1 * ns);
    CHECK(p.size() == 8);
    std::vector<int> got;
    for (const auto& x : p) got.push_back(x.cycles);
    CHECK((got == std::vector<int>{15, 15, 16, 16, 15, 8, 16, 15}));
    CHECK_NEAR(p[0].high / ns, 8 * 1.25, 1e-9);
    CHECK_NEAR(p[0].start, e.rise[1], 1e-18);
    CHECK_NEAR(p[0].end, e.rise[2], 1e-18);

    const double period = meas::mean_period(e.clk, p.front().start, p.back().end);
    CHECK_NEAR(period / ns, 1.25, 1e-9);
    const auto r = meas::ratio_check(p, {15, 16}, period);
    CHECK(r.periods == 8);
    CHECK(r.bad == 1);
    CHECK(r.switches == 5);
    CHECK_NEAR(r.min_pulse_share * 100, 37.5, 1e-6);
    CHECK(r.min_pulse_at == 5);

    // A gate before every edge counts the 20 as bad too.
    const auto all = meas::divided_periods(e.clk, e.rise, e.fall, 0.0);
    CHECK(all.size() == 9 && all[0].cycles == 20);
    CHECK(meas::ratio_check(all, {15, 16}, period).bad == 2);
}

void test_swapped_edges() {
    // With falling edges given as rising ones, each period runs falling to falling and its pulse is the
    // low time: 7 of 15 cycles, not 8.
    const Edges e = make_edges({15, 15, 15, 15}, {8, 8, 8, 8});
    const auto good = meas::ratio_check(meas::divided_periods(e.clk, e.rise, e.fall, 0.0), {15}, tclk);
    CHECK_NEAR(good.min_pulse_share * 100, 800.0 / 15, 1e-6);
    std::vector<double> fall_first(e.fall.begin(), e.fall.end() - 1);
    const auto swapped = meas::ratio_check(meas::divided_periods(e.clk, fall_first, e.rise, 0.0), {15}, tclk);
    CHECK_NEAR(swapped.min_pulse_share * 100, 700.0 / 15, 1e-6);
    CHECK(swapped.bad == 0);
}

void test_worst_pick_both_orders() {
    // Two short pulses, 6.5 of 15 (43.33%) and 7 of 16 (43.75%), in both orders.
    const auto pick = [](const std::vector<int>& counts, const std::vector<double>& high) {
        const Edges e = make_edges(counts, high);
        return meas::ratio_check(meas::divided_periods(e.clk, e.rise, e.fall, 0.0), {15, 16}, tclk);
    };
    const auto a = pick({16, 15, 16, 16, 15}, {12, 6.5, 12, 7, 8});
    CHECK_NEAR(a.min_pulse_share * 100, 650.0 / 15, 1e-6);
    CHECK(a.min_pulse_at == 1);
    const auto b = pick({16, 16, 15, 16, 15}, {12, 7, 8, 12, 6.5});
    CHECK_NEAR(b.min_pulse_share * 100, 650.0 / 15, 1e-6);
    CHECK(b.min_pulse_at == 4);
    // The longer count with the shorter share: 6 of 16 (37.5%) before and after 6 of 15 (40%).
    const auto c = pick({16, 15}, {6, 6});
    CHECK_NEAR(c.min_pulse_share * 100, 37.5, 1e-6);
    CHECK(c.min_pulse_at == 0);
    const auto d = pick({15, 16}, {6, 6});
    CHECK_NEAR(d.min_pulse_share * 100, 37.5, 1e-6);
    CHECK(d.min_pulse_at == 1);
}

void test_bad_inputs() {
    const Edges e = make_edges({15, 16, 15}, {8, 12, 8});
    CHECK_THROWS(meas::divided_periods(e.clk, {}, e.fall, 0.0), "fewer than 2 rising edges");
    CHECK_THROWS(meas::divided_periods(e.clk, e.rise, e.fall, e.rise.back()), "fewer than 2 rising edges");
    CHECK_THROWS(meas::divided_periods({}, e.rise, e.fall, 0.0), "input clock has no rising edge");
    CHECK_THROWS(meas::divided_periods(e.clk, e.rise, {}, 0.0), "has no falling edge");
    {
        std::vector<double> late(e.clk.begin() + 5, e.clk.end());
        CHECK_THROWS(meas::divided_periods(late, e.rise, e.fall, 0.0), "after the first divided edge");
        std::vector<double> early(e.clk.begin(), e.clk.begin() + 20);
        CHECK_THROWS(meas::divided_periods(early, e.rise, e.fall, 0.0), "before the last divided edge");
    }
    CHECK_THROWS(meas::ratio_check({}, {15}, tclk), "no divided period");
    const auto p = meas::divided_periods(e.clk, e.rise, e.fall, 0.0);
    CHECK_THROWS(meas::ratio_check(p, {}, tclk), "no allowed ratio");
    CHECK_THROWS(meas::ratio_check(p, {15}, 0.0), "must be positive");
    CHECK_THROWS(meas::mean_period(e.clk, 0.0, 1.5 * ns), "fewer than 2 rising edges");
}

// Waveform of the bench's four columns in the ngspice wrdata layout, 0.1 ns edges, 10 ps steps.
std::string write_bench(const std::string& path, const std::vector<int>& counts, const std::vector<double>& high,
                        double gate_at, double vdd, bool drop_gate = false) {
    const Edges e = make_edges(counts, high);
    const double tr = 0.1 * ns, tend = e.clk.back() + 1 * ns;
    auto pulse = [&](const std::vector<double>& up, const std::vector<double>& down, double t) {
        double v = 0;
        for (std::size_t k = 0; k < up.size(); ++k) {
            const double a = std::fmin(1, std::fmax(0, (t - up[k]) / tr + 0.5));
            const double b = std::fmin(1, std::fmax(0, (t - down[k]) / tr + 0.5));
            v += a - b;
        }
        return vdd * v;
    };
    std::vector<double> clk_fall;
    for (double c : e.clk) clk_fall.push_back(c + tclk / 2);
    FILE* f = std::fopen(path.c_str(), "w");
    if (!f) return path;
    std::fprintf(f, " time v(divck) v(divclk) %s v(vdd)\n", drop_gate ? "v(other)" : "v(window)");
    for (double t = 0; t <= tend; t += 10e-12) {
        const double gate = t > gate_at ? vdd : 0.0;
        std::fprintf(f, " %.9e %.9e %.9e %.9e %.9e\n", t, pulse(e.clk, clk_fall, t), pulse(e.rise, e.fall, t), gate, vdd);
    }
    std::fclose(f);
    return path;
}

void test_waveform(const std::string& tmp) {
    const std::vector<int> counts = {20, 15, 16, 15, 28, 16};
    const std::vector<double> high = {12, 8, 12, 8, 24, 12};
    const std::string good = write_bench(tmp + "/bench.txt", counts, high, 10 * ns, 1.71);
    const meas::Table tab = meas::read_wrdata(good);
    std::vector<meas::DividedPeriod> periods;
    const auto r = meas::divider_figures(tab, "v(divck)", "v(divclk)", "v(window)", "v(vdd)", {15, 16}, &periods);
    CHECK(periods.size() == 5);
    CHECK(r.bad == 1);
    CHECK(r.switches == 4);
    CHECK_NEAR(r.tclk / ns, 1.25, 1e-4);
    CHECK_NEAR(r.min_pulse_share * 100, 800.0 / 15, 0.05);

    // A gate that never rises, a missing column, and a supply column of zeros all fail.
    const meas::Table no_gate = meas::read_wrdata(write_bench(tmp + "/no_gate.txt", counts, high, 1.0, 1.8));
    CHECK_THROWS(meas::divider_figures(no_gate, "v(divck)", "v(divclk)", "v(window)", "v(vdd)", {15, 16}),
                 "never rises");
    const meas::Table other = meas::read_wrdata(write_bench(tmp + "/other.txt", counts, high, 30 * ns, 1.8, true));
    CHECK_THROWS(meas::divider_figures(other, "v(divck)", "v(divclk)", "v(window)", "v(vdd)", {15, 16}),
                 "no column 'v(window)'");
    const meas::Table dead = meas::read_wrdata(write_bench(tmp + "/dead.txt", counts, high, 30 * ns, 0.0));
    CHECK_THROWS(meas::divider_figures(dead, "v(divck)", "v(divclk)", "v(window)", "v(vdd)", {15, 16}),
                 "supply column v(vdd) averages");
}

}  // namespace

int main() {
    const char* tmpenv = std::getenv("TMPDIR");
    std::string tmpl = std::string(tmpenv && *tmpenv ? tmpenv : "/tmp") + "/test_divcount.XXXXXX";
    std::vector<char> buf(tmpl.begin(), tmpl.end());
    buf.push_back('\0');
    if (!mkdtemp(buf.data())) {
        std::printf("FAIL cannot make a temporary directory from %s\n0 passed, 1 failed\n", tmpl.c_str());
        return 1;
    }
    const std::string tmp = buf.data();

    const std::vector<std::pair<const char*, std::function<void()>>> tests = {
        {"counts", test_counts},
        {"swapped_edges", test_swapped_edges},
        {"worst_pick_both_orders", test_worst_pick_both_orders},
        {"bad_inputs", test_bad_inputs},
        {"waveform", [&] { test_waveform(tmp); }},
    };
    for (const auto& tc : tests) {
        const int before = g_fail;
        try {
            tc.second();
        } catch (const std::exception& e) {
            ++g_fail;
            std::printf("FAIL %s: unexpected exception: %s\n", tc.first, e.what());
        }
        std::printf("%s %s\n", g_fail == before ? "ok  " : "FAIL", tc.first);
    }
    for (const char* f : {"bench.txt", "no_gate.txt", "other.txt", "dead.txt"}) std::remove((tmp + "/" + f).c_str());
    rmdir(tmp.c_str());
    std::printf("%d passed, %d failed\n", g_pass, g_fail);
    return g_fail == 0 ? 0 : 1;
}
