// Tests of the charge-balance measurement in tools/balance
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
    std::printf("%d passed, %d failed\n", g_pass, g_fail);
    return g_fail == 0 ? 0 : 1;
}
