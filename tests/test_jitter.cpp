// Tests of the integrated jitter in tools/jitter (usage: test_jitter [CASES_DIR])
#include "jitter.hpp"
#include "check.hpp"

#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

namespace {

const double kF0 = 800e6, kTwoPiF0 = 2 * M_PI * kF0;

// L = -100 dBc/Hz everywhere: sigma_t = sqrt(2 * 1e-10 * (20 MHz - 10 kHz)) / (2 pi 800 MHz) = 12.579 ps
void test_flat(const std::string& cases) {
    auto t = meas::read_phase_noise(cases + "/pn_flat.txt");
    const double expected = std::sqrt(2 * 1e-10 * (20e6 - 10e3)) / kTwoPiF0;
    CHECK_NEAR(expected * 1e12, 12.5786, 1e-3);
    CHECK_NEAR(meas::rms_jitter(t.col("freq_hz"), t.col("total"), kF0) * 1e12, 12.5786, 1e-3);
    // 1 dB lower is 10^-0.05 in rms
    CHECK_NEAR(meas::rms_jitter(t.col("freq_hz"), t.col("ring"), kF0) / expected, std::pow(10.0, -0.05), 1e-6);
    CHECK_NEAR(meas::integrate_ssb(t.col("freq_hz"), t.col("total"), 10e3, 20e6), 1e-10 * (20e6 - 10e3), 1e-16);
}

// L = -60 dBc/Hz at 1 kHz falling 20 dB a decade: P = 1e-6 (1 kHz / f)^2, so the integral from f1 to
// f2 is 1 (1/f1 - 1/f2); over 10 kHz..20 MHz sigma_t = sqrt(2 * 9.995e-5) / (2 pi 800 MHz) = 2.8128 ps.
// The band's ends fall inside rows in the second case.
void test_slope(const std::string& cases) {
    auto t = meas::read_phase_noise(cases + "/pn_slope.txt");
    CHECK_NEAR(meas::rms_jitter(t.col("freq_hz"), t.col("total"), kF0) * 1e12, 2.81279, 1e-4);
    CHECK_NEAR(meas::integrate_ssb(t.col("freq_hz"), t.col("total"), 2e4, 5e6), 1.0 / 2e4 - 1.0 / 5e6, 1e-10);
    CHECK_NEAR(meas::rms_jitter(t.col("freq_hz"), t.col("total"), 400e6) * 1e12, 2 * 2.81279, 2e-4);
}

// -10 dB a decade (the segment's power law has exponent -1): P = 1e-8 * 1 kHz / f, integral 1e-5 ln(f2/f1)
void test_one_over_f() {
    const std::vector<double> f = {1e3, 1e5, 1e8}, l = {-80, -100, -130};
    CHECK_NEAR(meas::integrate_ssb(f, l, 10e3, 20e6), 1e-5 * std::log(2000.0), 1e-12);
}

void test_bad(const std::string& cases) {
    CHECK_THROWS(meas::read_phase_noise(cases + "/pn_empty.txt"), "empty file");
    CHECK_THROWS(meas::read_phase_noise(cases + "/pn_garbled.txt"), "pn_garbled.txt:3");
    CHECK_THROWS(meas::read_phase_noise(cases + "/pn_nan.txt"), "pn_nan.txt:3");
    CHECK_THROWS(meas::read_phase_noise(cases + "/pn_backwards.txt"), "pn_backwards.txt:4: frequencies not ascending");
    CHECK_THROWS(meas::read_phase_noise(cases + "/pn_short_row.txt"), "pn_short_row.txt:3: row has 1 fields, header has 2");
    CHECK_THROWS(meas::read_phase_noise(cases + "/pn_missing.txt"), "cannot read");
    CHECK_THROWS(meas::read_phase_noise(cases + "/pn_slope.txt").col("ring"), "no column 'ring'");
    auto narrow = meas::read_phase_noise(cases + "/pn_narrow.txt");
    CHECK_THROWS(meas::rms_jitter(narrow.col("freq_hz"), narrow.col("total"), kF0), "does not cover");
    // the same checks on columns handed over directly
    CHECK_THROWS(meas::rms_jitter({1e3, 1e8, 1e6}, {-100, -100, -100}, kF0), "not ascending");
    CHECK_THROWS(meas::rms_jitter({1e3, 1e6, 1e8}, {-100, NAN, -100}, kF0), "not finite");
    CHECK_THROWS(meas::rms_jitter({1e3, 1e8}, {-100}, kF0), "unequal length");
    CHECK_THROWS(meas::rms_jitter({2e4, 1e8}, {-100, -100}, kF0), "does not cover");
}

}  // namespace

int main(int argc, char** argv) {
    const std::string cases = argc > 1 ? argv[1] : "tests/cases";
    for (auto test : {test_flat, test_slope, test_bad}) {
        try {
            test(cases);
        } catch (const std::exception& e) {
            report(false, __FILE__, __LINE__, std::string("unexpected exception: ") + e.what());
        }
    }
    try {
        test_one_over_f();
    } catch (const std::exception& e) {
        report(false, __FILE__, __LINE__, std::string("unexpected exception: ") + e.what());
    }
    std::printf("test_jitter: %d passed, %d failed\n", g_pass, g_fail);
    return g_fail == 0 ? 0 : 1;
}
