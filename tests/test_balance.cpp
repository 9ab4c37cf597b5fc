// Tests of the loop record measurements in tools/balance
#include "balance.hpp"
#include "check.hpp"

#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

namespace {

const double ps = 1e-12, ns = 1e-9, T = 25 * ns;

// A loop record: reference edges every T from 10 ns, errors swinging through +-120 ps, and a held
// voltage that steps by gain * (err - offset) 1 ns after each edge, sampled every 0.5 ns.
struct Record {
    std::vector<double> t, v;
    std::vector<meas::PhasePoint> series;
};

Record make(double offset, double gain, int cycles = 40) {
    Record r;
    for (int k = 0; k < cycles; ++k) r.series.push_back({10 * ns + k * T, 120 * ps * std::cos(0.37 * k)});
    double level = 0.9;
    std::size_t next = 0;
    for (double x = 0; x < 10 * ns + cycles * T; x += 0.5 * ns) {
        while (next < r.series.size() && x >= r.series[next].t_ref + 1 * ns) level += gain * (r.series[next++].err - offset);
        r.t.push_back(x), r.v.push_back(level);
    }
    return r;
}

struct Lcg {
    unsigned long long s = 4242;
    double next() {  // uniform in [-1, 1)
        s = s * 6364136223846793005ULL + 1442695040888963407ULL;
        return 2.0 * static_cast<double>(s >> 11) / 9007199254740992.0 - 1.0;
    }
};

// Ten comparisons from 10 ns with errors from `first` falling by `fall` a cycle, and a held voltage that
// steps by gain * err + q (plus up to `noise` volts) 1 ns after each edge, sampled every 0.5 ns.

Record ramp(double gain, double first, double fall, double noise = 0, int cycles = 11) {
    Record r;
    for (int k = 0; k < cycles; ++k) r.series.push_back({10 * ns + k * T, first - fall * k});
    Lcg rnd;
    double level = 0.9;
    std::size_t next = 0;
    for (double x = 0; x < 10 * ns + cycles * T; x += 0.5 * ns) {
        while (next < r.series.size() && x >= r.series[next].t_ref + 1 * ns)
            level += gain * r.series[next++].err + 2e-6 + noise * rnd.next();
        r.t.push_back(x), r.v.push_back(level);
    }
    return r;
}

balance::Correction fit(const Record& r, double min_range = 10 * ps) {
    return balance::correction_slope(r.t, r.v, r.series, T, 3 * ns, 0, 1e-6, min_range, 4);
}

// Clock edges every tclk from 1 ns, and divided edges every `ratio` of them.
struct Clocks {
    std::vector<double> clk, rise;
};

Clocks clocks(double tclk, const std::vector<int>& ratios) {
    Clocks c;
    double t = 1 * ns;
    for (int k = 0; k < 2000; ++k) c.clk.push_back(t + k * tclk);
    std::size_t at = 5;
    for (int r : ratios) {
        c.rise.push_back(c.clk[at] + 0.2 * ns);
        at += r;
    }
    c.rise.push_back(c.clk[at] + 0.2 * ns);
    return c;
}

}  // namespace

int main() {
    // known answer: 20 ps, and a factor of two or a sign would show
    {
        Record r = make(20 * ps, 1e6);
        auto b = balance::charge_balance(r.t, r.v, r.series, T, 3 * ns, 0, 150 * ps);
        CHECK_NEAR(b.offset, 20 * ps, 0.01 * ps);
        CHECK_NEAR(b.slope, 1e6, 1);
        CHECK_NEAR(double(b.pairs), 39, 0);
    }
    {
        Record r = make(-35 * ps, 2.5e5);
        CHECK_NEAR(balance::charge_balance(r.t, r.v, r.series, T, 3 * ns, 0, 150 * ps).offset, -35 * ps, 0.01 * ps);
    }
    // only comparisons after t_from and inside max_err count
    {
        Record r = make(10 * ps, 1e6);
        auto b = balance::charge_balance(r.t, r.v, r.series, T, 3 * ns, 300 * ns, 80 * ps);
        CHECK_NEAR(b.offset, 10 * ps, 0.01 * ps);
        std::size_t want = 0;
        for (std::size_t k = 0; k + 1 < r.series.size(); ++k)
            want += r.series[k].t_ref >= 300 * ns && std::fabs(r.series[k].err) <= 80 * ps;
        CHECK_NEAR(double(b.pairs), double(want), 0);
    }
    // a voltage that falls with the error (swapped pump or swapped edges) is refused
    {
        Record r = make(20 * ps, -1e6);
        CHECK_THROWS(balance::charge_balance(r.t, r.v, r.series, T, 3 * ns, 0, 150 * ps), "does not rise");
    }
    // missing or garbled input
    {
        Record r = make(20 * ps, 1e6);
        std::vector<double> shorter(r.v.begin(), r.v.end() - 1);
        CHECK_THROWS(balance::charge_balance(r.t, shorter, r.series, T, 3 * ns, 0, 150 * ps), "differ in length");
        CHECK_THROWS(balance::charge_balance({}, {}, r.series, T, 3 * ns, 0, 150 * ps), "fewer than two samples");
        CHECK_THROWS(balance::charge_balance(r.t, r.v, {}, T, 3 * ns, 0, 150 * ps), "fewer than 10");
        CHECK_THROWS(balance::charge_balance(r.t, r.v, r.series, T, 3 * ns, 900 * ns, 150 * ps), "fewer than 10");
        auto gap = r.series;
        gap.erase(gap.begin() + 5);
        CHECK_THROWS(balance::charge_balance(r.t, r.v, gap, T, 3 * ns, 0, 150 * ps), "not one period later");
        auto early = r.series;
        for (auto& p : early) p.t_ref -= 8 * ns;
        CHECK_THROWS(balance::charge_balance(r.t, r.v, early, T, 3 * ns, 0, 150 * ps), "outside the record");
        auto flat = r.series;
        for (auto& p : flat) p.err = 5 * ps;
        CHECK_THROWS(balance::charge_balance(r.t, r.v, flat, T, 3 * ns, 0, 150 * ps), "does not vary");
        CHECK_THROWS(balance::charge_balance(r.t, r.v, r.series, T, 0, 0, 150 * ps), "bad period");
    }
    // known answer: 0.8 uV/ps over 40 ps of error; half or twice the gain would be far outside
    {
        Record r = ramp(0.8e6, 30 * ps, 4 * ps);
        auto c = fit(r);
        CHECK_NEAR(c.slope, 0.8e6, 1);
        CHECK_NEAR(c.err_range, 36 * ps, 0.01 * ps);
        CHECK_NEAR(double(c.pairs), 10, 0);
    }
    {
        Record r = ramp(0.4e6, -10 * ps, -3 * ps, 0.5e-6);
        auto c = fit(r);
        CHECK_NEAR(c.slope, 0.4e6, 0.05e6);
        CHECK(c.slope_sigma > 0);
    }
    // a swapped pump (or swapped edges) is decided as a negative slope
    {
        Record r = ramp(-0.8e6, 30 * ps, 4 * ps, 0.5e-6);
        CHECK(fit(r).slope < 0);
    }
    // too small a range, or too much noise, is undecided and throws
    {
        Record r = ramp(0.8e6, 5 * ps, 0.5 * ps);
        CHECK_THROWS(fit(r), "needed to decide");
        Record flat = ramp(0.8e6, 5 * ps, 0);
        CHECK_THROWS(fit(flat), "needed to decide");
        Record noisy = ramp(0.8e6, 30 * ps, 4 * ps, 40e-6);
        CHECK_THROWS(fit(noisy), "too noisy");
    }
    // missing or garbled input
    {
        Record r = ramp(0.8e6, 30 * ps, 4 * ps);
        std::vector<double> shorter(r.v.begin(), r.v.end() - 1);
        CHECK_THROWS(balance::correction_slope(r.t, shorter, r.series, T, 3 * ns, 0, 1e-6, 10 * ps, 4), "differ in length");
        CHECK_THROWS(balance::correction_slope({}, {}, r.series, T, 3 * ns, 0, 1e-6, 10 * ps, 4), "fewer than two samples");
        CHECK_THROWS(balance::correction_slope(r.t, r.v, {}, T, 3 * ns, 0, 1e-6, 10 * ps, 4), "fewer than 5");
        auto gap = r.series;
        gap.erase(gap.begin() + 4);
        CHECK_THROWS(balance::correction_slope(r.t, r.v, gap, T, 3 * ns, 0, 1e-6, 10 * ps, 4), "not one period later");
        auto early = r.series;
        for (auto& p : early) p.t_ref -= 8 * ns;
        CHECK_THROWS(balance::correction_slope(r.t, r.v, early, T, 3 * ns, 0, 1e-6, 10 * ps, 4), "outside the record");
        auto nan = r.series;
        nan[3].err = std::nan("");
        CHECK_THROWS(balance::correction_slope(r.t, r.v, nan, T, 3 * ns, 0, 1e-6, 10 * ps, 4), "not a number");
        CHECK_THROWS(balance::correction_slope(r.t, r.v, r.series, T, 0, 0, 1e-6, 10 * ps, 4), "bad period");
    }

    // drift: a held voltage rising 5 uV a cycle under the pumps' steps, read only where they are off
    {
        Record r = make(0, 1e6, 30);
        for (std::size_t k = 0; k < r.t.size(); ++k) r.v[k] += 5e-6 * (r.t[k] - 10 * ns) / T;
        const double end = r.series[25].t_ref;
        Record flat = make(0, 0, 30);
        for (std::size_t k = 0; k < flat.t.size(); ++k) flat.v[k] += 5e-6 * (flat.t[k] - 10 * ns) / T;
        auto d = balance::held_drift(flat.t, flat.v, flat.series, T, 3 * ns, end, 20);
        CHECK_NEAR(d.slope, 5e-6, 1e-12);
        CHECK_NEAR(double(d.samples), 20, 0);
        CHECK_NEAR(d.mean, 0.9 + 5e-6 * (14.5 - 3 * ns / T), 1e-12);
        Record down = make(0, 0, 30);
        for (std::size_t k = 0; k < down.t.size(); ++k) down.v[k] -= 12e-6 * (down.t[k] - 10 * ns) / T;
        CHECK_NEAR(balance::held_drift(down.t, down.v, down.series, T, 3 * ns, end, 20).slope, -12e-6, 1e-12);
        // the pumps' own steps read as they are: the quiet samples see each step once
        auto dr = balance::held_drift(r.t, r.v, r.series, T, 3 * ns, end, 20);
        double sx = 0, sy = 0, sxx = 0, sxy = 0, level = 0.9;
        for (int k = 0; k < 25; ++k) {
            if (k > 0) level += 1e6 * r.series[k - 1].err;
            if (k < 5) continue;
            const double x = k - 5, y = level + 5e-6 * (k - 3 * ns / T);
            sx += x, sy += y, sxx += x * x, sxy += x * y;
        }
        CHECK_NEAR(dr.slope, (20 * sxy - sx * sy) / (20 * sxx - sx * sx), 1e-12);
        std::vector<double> shorter(r.v.begin(), r.v.end() - 1);
        CHECK_THROWS(balance::held_drift(r.t, shorter, r.series, T, 3 * ns, end, 20), "differ in length");
        CHECK_THROWS(balance::held_drift({}, {}, r.series, T, 3 * ns, end, 20), "fewer than two samples");
        CHECK_THROWS(balance::held_drift(r.t, r.v, r.series, T, 3 * ns, r.series[10].t_ref, 20), "20 needed");
        CHECK_THROWS(balance::held_drift(r.t, r.v, {}, T, 3 * ns, end, 20), "20 needed");
        CHECK_THROWS(balance::held_drift(r.t, r.v, r.series, T, 3 * ns, end, 2), "must be >= 3");
        auto gap = r.series;
        gap.erase(gap.begin() + 12);
        CHECK_THROWS(balance::held_drift(r.t, r.v, gap, T, 3 * ns, end, 20), "not one period later");
        std::vector<double> t_late(r.t.begin() + 400, r.t.end()), v_late(r.v.begin() + 400, r.v.end());
        CHECK_THROWS(balance::held_drift(t_late, v_late, r.series, T, 3 * ns, end, 20), "outside the record");
        CHECK_THROWS(balance::held_drift(r.t, r.v, r.series, T, 0, end, 20), "bad period");
    }

    // the loop's count: 20 ring cycles in every divided period; a short or long period, a divided clock
    // read on the wrong edge of a 10-cycle count, or missing edges are caught
    {
        const double tclk = 1.25 * ns;
        Clocks good = clocks(tclk, std::vector<int>(12, 20));
        auto r = balance::ring_count(good.clk, good.rise, 0, 1, 20, 10);
        CHECK_NEAR(double(r.periods), 12, 0);
        CHECK_NEAR(double(r.wrong), 0, 0);
        CHECK_NEAR(double(r.lowest), 20, 0);
        std::vector<int> mixed(12, 20);
        mixed[4] = 10, mixed[9] = 40;
        Clocks bad = clocks(tclk, mixed);
        auto rb = balance::ring_count(bad.clk, bad.rise, 0, 1, 20, 10);
        CHECK_NEAR(double(rb.wrong), 2, 0);
        CHECK_NEAR(double(rb.lowest), 10, 0);
        CHECK_NEAR(double(rb.highest), 40, 0);
        Clocks half = clocks(tclk, std::vector<int>(24, 10));
        std::vector<double> both;
        for (std::size_t k = 0; k < half.rise.size(); ++k) both.push_back(half.rise[k]);
        CHECK_NEAR(double(balance::ring_count(half.clk, both, 0, 1, 20, 10).wrong), 24, 0);
        CHECK_THROWS(balance::ring_count(good.clk, {}, 0, 1, 20, 10), "fewer than 10");
        CHECK_THROWS(balance::ring_count(good.clk, good.rise, 0, 100 * ns, 20, 10), "fewer than 10");
        CHECK_THROWS(balance::ring_count({}, good.rise, 0, 1, 20, 10), "do not cover");
        std::vector<double> late(good.clk.begin() + 10, good.clk.end());
        CHECK_THROWS(balance::ring_count(late, good.rise, 0, 1, 20, 10), "do not cover");
    }
    std::printf("%d passed, %d failed\n", g_pass, g_fail);
    return g_fail == 0 ? 0 : 1;
}
