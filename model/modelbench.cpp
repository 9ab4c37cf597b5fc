// modelbench: the loop model's sign-off bench (command bench `model`).
#include "fit.hpp"
#include "jitter.hpp"
#include "model.hpp"
#include "noise.hpp"

#include <algorithm>
#include <array>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <mutex>
#include <string>
#include <sys/resource.h>
#include <unistd.h>

// The C bring-up (sw/) is linked in when its host harness is on the include path; without it the bench
// prints no bringup_failures, and the bringup row reads "not measured".
#if __has_include("bringup.hpp")
#include "bringup.hpp"
#define MODELBENCH_BRINGUP 1
#endif

using namespace mallard;

namespace {

// registers
enum { kCtrl = 0, kRatio = 1, kStatus = 4, kState = 5, kCount = 6 };
enum { kCtrlEnable = 1 };
enum { kLocked = 1, kLor = 4, kCalFail = 8 };
enum { kStateCalFail = 7, kStateHoldover = 8 };

const char* state_name(int s) {
    static const char* names[] = {"OFF", "BIAS", "PRESET", "SEARCH", "CLOSE", "ACQUIRE", "LOCKED", "CAL_FAIL", "HOLDOVER"};
    return s >= 0 && s <= 8 ? names[s] : "unknown";
}

const double kLockTimeout = 60e-6;
const double kPoll = 0.1e-6;
const double kSlowSample = 0.951;

std::string env(const char* name) {
    const char* v = std::getenv(name);
    if (!v || !*v) throw std::runtime_error(std::string("environment variable ") + name + " is not set");
    return v;
}

struct Bench {
    Params p;
    std::ofstream progress;
    std::mutex lock;  // the fits log from their worker threads
    void say(const std::string& m) {
        std::lock_guard<std::mutex> g(lock);
        progress << m << std::endl;
        std::cerr << "model " << p.corner << ": " << m << std::endl;
    }
};

// The datasheet's reference duty range (high phase over the period)
const double kDutyLow = 0.375, kDutyHigh = 0.625;

// The detector's flags of a cold start, for a progress line: how many, and the first after the enable.
std::string flags_text(const std::vector<double>& flags, double t_enable) {
    char buf[120];
    std::snprintf(buf, sizeof buf, "%zu loss-of-reference flags", flags.size());
    std::string text = buf;
    if (!flags.empty()) {
        std::snprintf(buf, sizeof buf, ", the first %.2f us after the enable", (flags.front() - t_enable) * 1e6);
        text += buf;
    }
    return text;
}

// Reset, RATIO = n and the enable write; returns the enable write's time.
double enable(Model& m, int n) {
    m.reset();
    if (!m.write(kRatio, n)) throw std::runtime_error("RATIO write refused for N = " + std::to_string(n));
    const double t0 = m.now();
    m.write(kCtrl, kCtrlEnable);
    return t0;
}

// Enable with ratio n from reset; returns the time from the enable write to STATUS.locked, or -1. The
// enable write's time goes to t_enable when given.
double cold_start(Model& m, int n, double timeout, double* t_enable = nullptr) {
    const double t0 = enable(m, n);
    if (t_enable) *t_enable = t0;
    while (m.now() - t0 < timeout) {
        m.run_for(kPoll);
        if (m.read(kStatus) & kLocked) return m.now() - t0;
    }
    return -1;
}

// The cold start at ratio n again, with every change of range, band, pump enable or preset written to
// path (time from the enable write, vint, ring frequency); returns the number of range moves.
int cold_start_trace(const Params& p, int n, const std::string& path) {
    Model m(p);
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << "t_us range band en_pump preset vint_v fvco_mhz\n";
    std::vector<Sample> changes;
    double t0 = -1;  // set by cold_start before its enable write
    m.on_event([&](const Sample& s) {
        if (t0 < 0) return;
        const auto& o = s.out;
        if (!changes.empty()) {
            const auto& q = changes.back().out;
            if (o.range == q.range && o.band == q.band && o.en_pump == q.en_pump && o.preset == q.preset) return;
        }
        changes.push_back(s);
    });
    cold_start(m, n, kLockTimeout, &t0);
    m.on_event(nullptr);
    int moves = 0, last_range = -1;
    for (const Sample& s : changes) {
        if (last_range >= 0 && s.out.range != last_range) ++moves;
        last_range = s.out.range;
        char buf[160];
        std::snprintf(buf, sizeof buf, "%.3f %d %d %d %d %.4f %.2f\n", (s.t - t0) * 1e6, s.out.range, s.out.band,
                      s.out.en_pump ? 1 : 0, s.out.preset ? 1 : 0, s.vint, s.fvco / 1e6);
        out << buf;
    }
    return moves;
}

// The range each cold start's search keeps, N = 10..20; a range fitted only at the search's points
// serves to find them.
std::array<bool, kRanges> kept_ranges(const Params& p) {
    std::array<bool, kRanges> kept{};
    for (int n = 10; n <= 20; ++n) {
        Model m(p);
        cold_start(m, n, kLockTimeout);
        kept[std::clamp(m.outputs().range, 0, kRanges - 1)] = true;
    }
    return kept;
}

// A lock in a range fitted only at the search's points would rest on a curve without K_vP.
void need_full(const Params& p, int range, const std::string& what) {
    if (!p.ring_full[std::clamp(range, 0, kRanges - 1)])
        throw std::runtime_error(what + " locked in range " + std::to_string(range) + ", which was fitted only at the search's points");
}

struct LorCase {
    bool ran = false;      // false when the loop was not in lock when the reference stopped
    double periods = -1;   // from the first missing edge to the flag
    int band_moves = 0;
    bool holdover = false, relocked = false;
};

// Locked at ratio n, the reference stops `offset` into a period; the flag is en_pump's fall.
LorCase lor_case(const Params& p, int n, double offset) {
    LorCase c;
    Model m(p);
    if (cold_start(m, n, kLockTimeout) < 0) return c;
    m.run_for(2e-6);
    // the case is about a loop in lock: one that lost it again is not run
    if (!(m.read(kStatus) & kLocked) || !m.outputs().en_pump) return c;
    c.ran = true;
    double tref = 1.0 / p.fref;
    double target = m.ref_edges().back() + offset;
    while (target <= m.now()) target += tref;
    m.run_for(target - m.now());
    m.stop_reference();
    double t_missing = m.first_missing_edge();
    std::size_t bands_before = m.band_changes().size();
    m.run_until([&] { return !m.outputs().en_pump; }, 40 * tref);
    if (!m.outputs().en_pump) c.periods = (m.now() - t_missing) / tref;
    m.run_for(2e-6);
    int status = m.read(kStatus);
    c.holdover = (status & kLor) && m.read(kState) == kStateHoldover;
    c.band_moves = int(m.band_changes().size() - bands_before);
    m.restart_reference();
    double t_back = m.now();
    while (m.now() - t_back < kLockTimeout) {
        m.run_for(kPoll);
        if (m.read(kStatus) & kLocked) { c.relocked = true; break; }
    }
    return c;
}

// The ring under mismatch: every ring curve scaled to the slowest of ten mismatch samples of band 0 of
// the fast range at vcm (osc_band0 bench, 4.9% under the nominal ring).
Params slow_ring(const Params& p) {
    Params slow = p;
    for (auto& range : slow.ring_f)
        for (auto& band : range)
            for (double& f : band.y) f *= kSlowSample;
    for (auto& range : slow.ring_kp)
        for (auto& band : range)
            for (double& k : band.y) k *= kSlowSample;
    return slow;
}

// Loss of reference just after a range move: cold starts at the ratios given, at each end of the duty
// range and at 50%, the reference stopped every 12.5 ns through the first `span` after each move of
// the search's range, held low (a falling edge already due still comes) and held high (a rising edge
// due still comes). The flag is the detector's own, timed from the first missing edge.
struct MoveLor {
    int cases = 0, late = 0, running_flags = 0, band_moves = 0;
    double worst = 0;
};

MoveLor lor_after_range_moves(Bench& b, const Params& p, std::initializer_list<int> ratios, double span, const char* ring) {
    MoveLor r;
    const double tref = 1.0 / p.fref, step = 12.5e-9;
    auto start = [&](Model& m, int n, double duty) {
        m.set_reference_duty(duty);
        return enable(m, n);
    };
    for (int n : ratios)
        for (double duty : {kDutyLow, 0.5, kDutyHigh}) {
            // the moves of this cold start, from its enable write
            std::vector<double> moves;
            {
                Model m(p);
                int last = -1;
                m.on_event([&](const Sample& s) {
                    if (last >= 0 && s.out.range != last) moves.push_back(s.t);
                    last = s.out.range;
                });
                const double t0 = start(m, n, duty);
                m.run_for(kLockTimeout);
                for (double& t : moves) t -= t0;
            }
            for (double t_move : moves) {
                int late = 0, stops = 0;
                double worst = 0;
                for (int k = 0; k * step < span; ++k)
                    for (Model::Hold hold : {Model::Hold::Low, Model::Hold::High}) {
                        Model m(p);
                        const double t0 = start(m, n, duty);
                        m.run_for(t0 + t_move + k * step - m.now());
                        r.running_flags += int(m.lor_flags().size());
                        m.stop_reference(hold);
                        const std::size_t flags = m.lor_flags().size();
                        const double t_missing = m.first_missing_edge();
                        m.run_until([&] { return m.lor_flags().size() > flags; }, 20 * tref);
                        double periods = 20;  // no flag within 20 periods counts as late
                        if (m.lor_flags().size() > flags) periods = (m.lor_flags()[flags] - t_missing) / tref;
                        // before the first missing edge the reference was still running
                        if (periods < 0) ++r.running_flags;
                        m.run_for(0.5e-6);
                        const double t_last = m.ref_edges().back();
                        for (double t : m.band_changes()) r.band_moves += t > t_last;
                        ++stops;
                        late += periods > 4;
                        worst = std::max(worst, periods);
                    }
                char buf[240];
                std::snprintf(buf, sizeof buf, "range move at %.2f us, N = %d, reference duty %.1f%%, %s: %d stops, worst flag %.2f periods after the first missing edge, %d later than 4",
                              t_move * 1e6, n, 100 * duty, ring, stops, worst, late);
                b.say(buf);
                r.cases += stops;
                r.late += late;
                r.worst = std::max(r.worst, worst);
            }
        }
    return r;
}

double cpu_seconds() {
    double sum = 0;
    for (int who : {RUSAGE_SELF, RUSAGE_CHILDREN}) {
        rusage u{};
        getrusage(who, &u);
        sum += u.ru_utime.tv_sec + u.ru_stime.tv_sec + 1e-6 * (u.ru_utime.tv_usec + u.ru_stime.tv_usec);
    }
    return sum;
}

// Random-jitter estimate at 800 MHz, N = 20, at tt only (the row's corner): phase noise by source into
// phase_noise.txt, then the same table integrated 10 kHz..20 MHz. A failed deck throws.
int jitter(Bench& b, const FitSetup& s, const LoopPoint& op) {
    if (s.corner != "tt") {
        b.say("jitter: estimated at tt only");
        return 0;
    }
    const double cpu0 = cpu_seconds();
    PhaseNoise pn = phase_noise(s, b.p, op, 800e6, 20, kDefaultCodeInt, kDefaultCodeProp);
    const std::string path = s.dir + "/phase_noise.txt";
    std::ofstream(path) << phase_noise_table(pn);
    meas::PhaseNoiseTable t = meas::read_phase_noise(path);

    const double sigma = meas::rms_jitter(t.col("freq_hz"), t.col("total"), 800e6);
    if (!(sigma > 0)) throw std::runtime_error("jitter: no integrated jitter");
    std::printf("jitter_ps = %.3f\n", sigma * 1e12);
    for (const auto& name : kNoiseSources)
        std::printf("jitter_%s_ps = %.3f\n", name.c_str(), meas::rms_jitter(t.col("freq_hz"), t.col(name), 800e6) * 1e12);

    // 1 MHz is a row of the table (10 a decade from 1 kHz)
    const auto& f = t.col("freq_hz");
    std::size_t k1 = 0;
    while (k1 < f.size() && std::fabs(f[k1] / 1e6 - 1) > 1e-6) ++k1;
    if (k1 == f.size()) throw std::runtime_error("jitter: no 1 MHz row in phase_noise.txt");
    std::printf("pn_1mhz_dbc = %.2f\n", t.col("total")[k1]);
    std::printf("pn_ring_free_1mhz_dbc = %.2f\n", 10 * std::log10(pn.ring_free[k1] / 2));
    std::printf("isf_gamma_rms_rad_per_fc = %.4f\n", pn.gamma_rms * 1e-15);
    std::printf("isf_gamma_dc_rad_per_fc = %.5f\n", pn.gamma_dc * 1e-15);
    std::printf("isf_linearity_pct = %.2f\n", 100 * pn.isf_linearity);
    std::printf("isf_symmetry_pct = %.2f\n", 100 * pn.isf_symmetry);
    std::printf("k_ictl_mhz_per_ua = %.4f\n", pn.k_i_hz_per_a * 1e-12);
    for (const auto& [deck, sec] : pn.deck_seconds) std::printf("%s_s = %.1f\n", deck.c_str(), sec);
    std::printf("jitter_min = %.2f\n", (cpu_seconds() - cpu0) / 60);
    std::fflush(stdout);
    return 0;
}

int run() {
    Bench b;
    std::string dir = env("SIGNOFF_DIR");
    b.progress.open(dir + "/progress.txt");
    auto t_start = std::chrono::steady_clock::now();

    FitSetup s;
    char cwd[4096];
    if (!getcwd(cwd, sizeof cwd)) throw std::runtime_error("getcwd failed");
    s.root = cwd;
    s.dir = dir;
    s.header = env("SIGNOFF_HEADER");
    s.netlist = env("SIGNOFF_NETLIST");
    s.corner = env("SIGNOFF_CORNER");
    s.vdd = std::atof(env("SIGNOFF_VDD").c_str());
    if (!(s.vdd > 1.0 && s.vdd < 2.5)) throw std::runtime_error("SIGNOFF_VDD out of range");
    std::ofstream(dir + "/.spiceinit") << "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n";
    // Four decks at a time, one thread each (the fits, and at tt the 2q kick train beside the noise
    // decks). The planted pump fault reruns this bench at three corners after every other bench has
    // ended, when most cores are idle, and the ff_cold rerun is then the last to end.
    s.jobs = 4;
    s.log = [&](const std::string& m) { b.say(m); };

    // Fits at this corner. MODEL_NOMINAL=1 takes nominal() instead, and MODEL_JITTER_ONLY=1 skips the
    // cold starts, calibration and loss of reference (development runs outside sign-off).
    const bool jitter_only = std::getenv("MODEL_JITTER_ONLY") != nullptr;
    if (std::getenv("MODEL_NOMINAL")) {
        b.p = nominal();
        b.say("parameters from nominal(): " + b.p.source);
    } else {
        // The nominal range in full and the others at the search's points first. The cold starts then
        // name the ranges that the search keeps, and those are fitted in full. The second pass runs only
        // the new decks and takes the first pass's runs of the others (run_deck).
        s.full_ranges = {false, true, false};
        b.p = fit_params(s);
        const auto kept = kept_ranges(b.p);
        if (kept[0] || kept[2]) {
            s.full_ranges = {kept[0], true, kept[2]};
            b.say(std::string("the search keeps") + (kept[0] ? " the slow range" : "") + (kept[0] && kept[2] ? " and" : "") +
                  (kept[2] ? " the fast range" : "") + " at some ratio: fitted in full");
            b.p = fit_params(s);
        }
        std::ofstream(dir + "/params.cpp") << params_as_code(b.p);
    }
    const Params& p = b.p;
    double fit_min = std::chrono::duration<double>(std::chrono::steady_clock::now() - t_start).count() / 60;

    // Linear loop at 800 MHz, N = 20, default codes (the logic's ICP reset value), at the range and band
    // that the search keeps in a cold start; without a lock there, the nominal range's middle band
    int range_800 = kResetRange, band_800 = -1;
    {
        Model m(p);
        if (cold_start(m, 20, kLockTimeout) >= 0) {
            need_full(p, m.outputs().range, "the cold start at N = 20");
            range_800 = m.outputs().range;
            band_800 = m.outputs().band;
        } else {
            b.say("no lock at N = 20: the loop figures are taken at the nominal range's band nearest its middle");
        }
    }
    LoopPoint op = band_800 >= 0 ? operating_point_at(p, range_800, band_800, 800e6, kDefaultCodeInt, kDefaultCodeProp)
                                 : operating_point(p, kResetRange, 800e6, kDefaultCodeInt, kDefaultCodeProp);
    if (op.band < 0) throw std::runtime_error("no band of range " + std::to_string(op.range) + " reaches 800 MHz");
    LoopFigures lf = loop_figures(op.i_int, op.k_vi, op.i_prop, op.k_vp, p.r, p.c1, p.c2, 20, p.fref);

    // the code pair whose bandwidth is nearest the middle of 1..3 MHz (geometric), phase margin >= 55
    int ci_best = -1, cp_best = -1;
    double best = 1e99, bw_centre = 0, pm_centre = 0;
    for (int ci = 0; ci < kCodes; ++ci)
        for (int cp = 0; cp < kCodes; ++cp) {
            LoopPoint q = operating_point_at(p, op.range, op.band, 800e6, ci, cp);
            LoopFigures g = loop_figures(q.i_int, q.k_vi, q.i_prop, q.k_vp, p.r, p.c1, p.c2, 20, p.fref);
            double score = std::fabs(std::log(g.bw_hz / std::sqrt(1e6 * 3e6)));
            if (g.pm_deg >= 55 && score < best) best = score, ci_best = ci, cp_best = cp, bw_centre = g.bw_hz, pm_centre = g.pm_deg;
        }

    std::printf("bw_mhz = %.4f\n", lf.bw_hz / 1e6);
    // pairs near the default, for the choice of codes (integral, proportional)
    const std::pair<int, int> pairs[] = {{3, 3}, {3, 4}, {3, 5}, {2, 3}, {1, 3}};
    for (auto [ci, cp] : pairs) {
        LoopPoint q = operating_point_at(p, op.range, op.band, 800e6, ci, cp);
        LoopFigures g = loop_figures(q.i_int, q.k_vi, q.i_prop, q.k_vp, p.r, p.c1, p.c2, 20, p.fref);
        std::printf("bw_mhz_i%d_p%d = %.4f\n", ci, cp, g.bw_hz / 1e6);
        std::printf("pm_deg_i%d_p%d = %.2f\n", ci, cp, g.pm_deg);
    }
    std::printf("pm_deg = %.2f\n", lf.pm_deg);
    std::printf("fc_mhz = %.4f\n", lf.fc_hz / 1e6);
    std::printf("range_800 = %d\n", op.range);
    std::printf("band_800 = %d\n", op.band);
    std::printf("vint_800_v = %.4f\n", op.vint);
    std::printf("k_vi_ghz_per_v = %.4f\n", op.k_vi / 1e9);
    std::printf("k_vp_ghz_per_v = %.4f\n", op.k_vp / 1e9);
    std::printf("i_int_ua = %.3f\n", op.i_int * 1e6);
    std::printf("i_prop_ua = %.3f\n", op.i_prop * 1e6);
    std::printf("r_kohm = %.4f\n", p.r / 1e3);
    std::printf("c1_pf = %.4f\n", p.c1 * 1e12);
    std::printf("c2_pf = %.4f\n", p.c2 * 1e12);
    std::printf("c3_pf = %.4f\n", p.c3 * 1e12);
    std::printf("t_reset_ps = %.1f\n", p.t_reset * 1e12);
    std::printf("t_late_ns = %.3f\n", p.t_late * 1e9);
    std::printf("t_div_ns = %.3f\n", p.t_div * 1e9);
    std::printf("t_bias_us = %.3f\n", p.t_bias * 1e6);
    std::printf("q0_int_fc = %.4f\n", p.q0_int * 1e15);
    std::printf("q0_prop_fc = %.4f\n", p.q0_prop * 1e15);
    if (ci_best >= 0) {
        std::printf("icp_centre_int = %d\n", ci_best);
        std::printf("icp_centre_prop = %d\n", cp_best);
        std::printf("bw_centre_mhz = %.4f\n", bw_centre / 1e6);
        std::printf("pm_centre_deg = %.2f\n", pm_centre);
    } else {
        b.say("no code pair keeps the phase margin at 55 deg");
    }
    std::fflush(stdout);
    if (jitter_only) {
        b.say("development run: cold starts, calibration and loss of reference skipped");
        return jitter(b, s, op);
    }

    // Cold start over N = 10..20, band search included. At lock, the room from the locked vint to each
    // window trip, as frequency on the kept range and band (lock_room).
    double worst = 0, worst_err = 0, offset_20 = 0, room = 1e9;
    int no_lock = 0, worst_n = 10, false_flags = 0;
    std::array<bool, 21> locked{};
    for (int n = 10; n <= 20; ++n) {
        Model m(p);
        double t_enable = 0;
        double t = cold_start(m, n, kLockTimeout, &t_enable);
        char buf[200];
        // every flag of the detector with the reference running is false, up to the lock and 2 us on
        const int flags_at_lock = int(m.lor_flags().size());
        if (flags_at_lock > 0)
            b.say("cold start N = " + std::to_string(n) + ": " + flags_text(m.lor_flags(), t_enable) + " with the reference running");
        false_flags += flags_at_lock;
        if (t < 0) {
            // the kept band's count tells a band that misses the target from a loop that never settles
            int state = m.read(kState), count = m.read(kCount);
            std::snprintf(buf, sizeof buf, "cold start N = %d: no lock in %.0f us, state %s, kept band's count %d of 64, range %d, band %d",
                          n, kLockTimeout * 1e6, state_name(state), count, m.outputs().range, m.outputs().band);
            b.say(buf);
            std::printf("lock_us_n%d = %.3f\n", n, kLockTimeout * 1e6);
            ++no_lock;
            worst = kLockTimeout;
            worst_n = n;
            continue;
        }
        locked[n] = true;
        std::printf("lock_us_n%d = %.3f\n", n, t * 1e6);
        // phase error over the last 10 reference cycles, 2 us after the lock flag
        m.run_for(2e-6);
        false_flags += int(m.lor_flags().size()) - flags_at_lock;
        const auto& log = m.phase_log();
        if (log.size() < 10) throw std::runtime_error("fewer than 10 phase comparisons after lock");
        double err = 0, mean = 0;
        for (std::size_t k = log.size() - 10; k < log.size(); ++k) err = std::max(err, std::fabs(log[k].err)), mean += log[k].err / 10;
        const int range = m.outputs().range, band = m.outputs().band;
        need_full(p, range, "the cold start at N = " + std::to_string(n));
        const double vint = m.filter().vint;
        const double f_lock = ring_freq(p, range, band, vint, 0);
        const double room_lo = 100 * (f_lock - ring_freq(p, range, band, p.vwin_lo, 0)) / f_lock;
        const double room_hi = 100 * (ring_freq(p, range, band, p.vwin_hi, 0) - f_lock) / f_lock;
        room = std::min({room, room_lo, room_hi});
        std::printf("lock_room_lo_pct_n%d = %.2f\nlock_room_hi_pct_n%d = %.2f\n", n, room_lo, n, room_hi);
        std::snprintf(buf, sizeof buf, "cold start N = %d: locked after %.2f us, range %d, band %d, vint %.3f V, error %.1f ps (mean %.1f ps) 2 us later; room to the window trips %.1f%% down, %.1f%% up",
                      n, t * 1e6, range, band, vint, err * 1e12, mean * 1e12, room_lo, room_hi);
        b.say(buf);
        if (t > worst) worst = t, worst_n = n;
        worst_err = std::max(worst_err, err);
        if (n == 20) offset_20 = mean;
    }
    std::printf("lock_us = %.3f\n", worst * 1e6);
    {
        const int moves = cold_start_trace(p, worst_n, dir + "/cold_start_trace.txt");
        b.say("cold start trace at N = " + std::to_string(worst_n) + " (the slowest): " + std::to_string(moves) +
              " range moves, written to cold_start_trace.txt");
    }
    std::printf("lock_misses = %d\n", no_lock);

    // The ring under mismatch at ss_hot, where band 0 of the fast range is the search's last band for
    // 800 MHz: a cold start at N = 20 on the slow ring.
    if (s.corner == "ss_hot") {
        const Params slow = slow_ring(p);
        Model m(slow);
        const double t = cold_start(m, 20, kLockTimeout);
        const int range = m.outputs().range, band = m.outputs().band;
        char buf[240];
        std::snprintf(buf, sizeof buf, "cold start N = 20, ring x%.3f: %s after %.2f us, range %d, band %d, kept band's count %d of 64",
                      kSlowSample, t < 0 ? "no lock" : "locked", (t < 0 ? kLockTimeout : t) * 1e6, range, band, m.read(kCount));
        b.say(buf);
        if (t >= 0) {
            need_full(slow, range, "the cold start with the slow ring");
            m.run_for(2e-6);
            const double vint = m.filter().vint, f_lock = ring_freq(slow, range, band, vint, 0);
            const double room_hi = 100 * (ring_freq(slow, range, band, slow.vwin_hi, 0) - f_lock) / f_lock;
            std::snprintf(buf, sizeof buf, "  vint %.3f V 2 us later, room to the upper window trip %.1f%%", vint, room_hi);
            b.say(buf);
        }
        std::printf("lock_us_slow_ring = %.3f\n", (t < 0 ? kLockTimeout : t) * 1e6);
    }
    // The reference at the ends of the datasheet's duty range: the detector watches both of its edges,
    // so the longer phase is the longest good gap. A cold start at every ratio at each end, each flag
    // of the detector counted up to the lock (or the time-out) and 2 us on.
    {
        double worst_duty = 0;
        for (double duty : {kDutyLow, kDutyHigh}) {
            int flags_n20 = 0;
            for (int n = 10; n <= 20; ++n) {
                Model m(p);
                m.set_reference_duty(duty);
                double t_enable = 0;
                const double t = cold_start(m, n, kLockTimeout, &t_enable);
                if (t >= 0) m.run_for(2e-6);
                const auto& f = m.lor_flags();
                char buf[240];
                std::snprintf(buf, sizeof buf, "cold start N = %d, reference duty %.1f%%: %s after %.2f us, ", n, 100 * duty,
                              t < 0 ? "no lock" : "locked", (t < 0 ? kLockTimeout : t) * 1e6);
                std::string line = buf + flags_text(f, t_enable);
                if (t < 0) line += std::string(", state ") + state_name(m.read(kState));
                b.say(line);
                false_flags += int(f.size());
                worst_duty = std::max(worst_duty, t < 0 ? kLockTimeout : t);
                if (n == 20) {
                    flags_n20 = int(f.size());
                    std::printf("lock_us_duty%03.0f_n20 = %.3f\n", 1000 * duty, (t < 0 ? kLockTimeout : t) * 1e6);
                }
            }
            std::printf("lor_flags_duty%03.0f_n20 = %d\n", 1000 * duty, flags_n20);
        }
        std::printf("lock_us_duty = %.3f\n", worst_duty * 1e6);
        std::printf("lor_false_flags = %d\n", false_flags);
    }
    std::printf("locked_err_ps = %.2f\n", worst_err * 1e12);
    // the room is judged only when every ratio locked
    if (no_lock == 0) std::printf("lock_room_pct = %.2f\n", room);
    else b.say("lock room not judged: " + std::to_string(no_lock) + " ratios did not lock");
    // no offset is printed when N = 20 never locked
    if (locked[20]) std::printf("static_offset_ps = %.2f\n", offset_20 * 1e12);
    else b.say("static offset at N = 20 not measured: no lock");
    std::fflush(stdout);

    // Calibration that can't succeed: the reference moved so that N fref lies 15% above band 0's top in
    // the fast range (N = 20) or 15% below band 15's bottom in the slow range (N = 10)
    int flagged = 0;
    {
        double top = 0, bottom = 1e99;
        // the measured points only: a range fitted at the search's points carries its extreme band's end
        for (int r = 0; r < kRanges; ++r)
            if (p.range_fitted(r))
                for (int k = 0; k < kBands; ++k)
                    for (double f : p.ring_f[r][k].y) top = std::max(top, f), bottom = std::min(bottom, f);
        struct Target { int n; double fout; const char* name; };
        for (Target tg : {Target{20, 1.15 * top, "above"}, Target{10, 0.85 * bottom, "below"}}) {
            Model m(p);
            m.frequency_step(tg.fout / tg.n / p.fref);
            double t = cold_start(m, tg.n, kLockTimeout);
            int status = m.read(kStatus), state = m.read(kState);
            bool ok = t < 0 && (status & kCalFail) && state == kStateCalFail;
            char buf[160];
            std::snprintf(buf, sizeof buf, "target %.1f MHz %s every band: state %d, status 0x%02x: %s", tg.fout / 1e6,
                          tg.name, state, status, ok ? "CAL_FAIL" : "not flagged");
            b.say(buf);
            flagged += ok;
        }
    }
    std::printf("calfail_flag = %d\n", flagged == 2 ? 1 : 0);
    std::fflush(stdout);

    // Loss of reference while locked: N = 10, 15 and 20, the reference stopped at twelve points of a
    // period, because the flag's latency depends on where the stop falls against divtap and divclk.
    // Where the cold start at that ratio does not lock (its miss stands in lock_us), the cases run at the
    // nearest ratio that does and that gives divtap the same rate: the last divider cell at N = 10..15,
    // the third of four at N = 16..20.
    double lor_worst = 0;
    int moves = 0, not_held = 0, not_relocked = 0, missed = 0, not_run = 0;
    for (int wanted : {10, 15, 20}) {
        const int lo = wanted <= 15 ? 10 : 16, hi = wanted <= 15 ? 15 : 20;
        int n = -1;
        for (int d = 0; d <= hi - lo && n < 0; ++d) {
            if (wanted - d >= lo && locked[wanted - d]) n = wanted - d;
            else if (wanted + d <= hi && locked[wanted + d]) n = wanted + d;
        }
        std::printf("lor_n_for_n%d = %d\n", wanted, n);
        if (n < 0) {
            b.say("loss of reference for N = " + std::to_string(wanted) + ": not run, no ratio from " + std::to_string(lo) +
                  " to " + std::to_string(hi) + " locks from a cold start");
            not_run += 12;
            continue;
        }
        if (n != wanted)
            b.say("loss of reference for N = " + std::to_string(wanted) + ": run at N = " + std::to_string(n) +
                  ", the nearest ratio whose cold start locks");
        for (int k = 0; k < 12; ++k) {
            const double frac = (k + 0.5) / 12;
            LorCase c = lor_case(p, n, frac / p.fref);
            char buf[160];
            if (!c.ran) {
                std::snprintf(buf, sizeof buf, "loss of reference N = %d at %.2f of a period: not run, not in lock 2 us after the lock flag", n, frac);
                b.say(buf);
                ++not_run;
                continue;
            }
            std::snprintf(buf, sizeof buf, "loss of reference N = %d at %.2f of a period: flag after %.2f periods, %d band moves%s%s", n,
                          frac, c.periods, c.band_moves, c.holdover ? "" : ", not in HOLDOVER", c.relocked ? "" : ", no lock after");
            b.say(buf);
            if (c.periods < 0) ++missed, c.periods = 40;
            lor_worst = std::max(lor_worst, c.periods);
            moves += c.band_moves;
            not_held += !c.holdover;
            not_relocked += !c.relocked;
        }
    }
    // a case that could not run leaves both rows unmeasured rather than judged on the others
    if (not_run == 0) {
        std::printf("lor_ref_periods = %.3f\n", lor_worst);
        std::printf("lor_band_moves = %d\n", moves);
    }
    std::printf("lor_cases_not_run = %d\n", not_run);
    // no range move, no figure: a row that expects one at this corner then reads unmeasured
    auto print_moves = [&](const MoveLor& mv, const std::string& key, const std::string& none) {
        std::printf("lor_move%s_cases = %d\n", key.c_str(), mv.cases);
        if (mv.cases == 0) {
            b.say("loss of reference after a range move: " + none);
            return;
        }
        std::printf("lor_move%s_late_flags = %d\n", key.c_str(), mv.late);
        std::printf("lor_move%s_worst_periods = %.3f\n", key.c_str(), mv.worst);
        std::printf("lor_move%s_running_flags = %d\n", key.c_str(), mv.running_flags);
        std::printf("lor_move%s_band_moves = %d\n", key.c_str(), mv.band_moves);
    };
    print_moves(lor_after_range_moves(b, p, {10, 17, 20}, 1.2e-6, "ring as fitted"), "",
                "no cold start at N = 10, 17 or 20 moved its range");
    // The same at ss_hot and N = 20 with the ring at the slowest mismatch sample (as cold_lock_slow_ring),
    // through the first 0.3 us after each move, where the ring dips on its way to the new range
    if (s.corner == "ss_hot")
        print_moves(lor_after_range_moves(b, slow_ring(p), {20}, 0.3e-6, "slow ring"), "_slow_ring",
                    "the cold start at N = 20 with the slow ring did not move its range");
    std::printf("lor_unflagged = %d\n", missed);
    std::printf("lor_not_holdover = %d\n", not_held);
    std::printf("lor_not_relocked = %d\n", not_relocked);

#ifdef MODELBENCH_BRINGUP
    std::printf("bringup_failures = %d\n", bringup_failures(p));
#endif

    if (int rc = jitter(b, s, op)) return rc;

    std::printf("fit_min = %.2f\n", fit_min);
    std::printf("bench_min = %.2f\n", std::chrono::duration<double>(std::chrono::steady_clock::now() - t_start).count() / 60);
    b.say("done");
    return 0;
}

}  // namespace

int main() {
    try {
        return run();
    } catch (const std::exception& e) {
        std::fprintf(stderr, "modelbench: error: %s\n", e.what());
        return 1;
    }
}
