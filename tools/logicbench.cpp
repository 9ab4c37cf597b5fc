// logicbench: self-checking cases of the logic around the loop model (signoff command bench `logic`)
#include "logic_checks.hpp"
#include "model.hpp"

#include <algorithm>
#include <array>
#include <chrono>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <sys/wait.h>

using namespace mallard;
using logiccheck::Level;

namespace {

// Register map
enum Reg { kCtrl = 0, kRatio = 1, kBand = 2, kIcp = 3, kStatus = 4, kState = 5, kCount = 6, kStatus2 = 7 };
enum CtrlBit { kEnable = 1, kStart = 2, kManual = 4, kHold = 8, kClear = 16 };
enum StatusBit {
    kLocked = 1, kLol = 2, kLor = 4, kCalFail = 8, kCalDone = 16, kBusy = 32, kRatioErr = 64, kRatioPending = 128
};
enum Status2Bit { kVintRail = 1, kLorLive = 2, kSearchRetry = 4 };
enum State { kOff, kBias, kPreset, kSearch, kClose, kAcquire, kLockedState, kCalFailState, kHoldover };

const char* state_name(int s) {
    static const char* names[] = {"OFF", "BIAS", "PRESET", "SEARCH", "CLOSE", "ACQUIRE", "LOCKED", "CAL_FAIL", "HOLDOVER"};
    return s >= 0 && s <= 8 ? names[s] : "unknown";
}

const double kPclk = 20e-9;
const double kPoll = 0.2e-6;
// Cold lock is about 15 us; a failed search and its ACQUIRE time-out add about 30 us.
const double kLockTimeout = 80e-6;
const double kLorPeriods = 4;
// With the pumps already off the flag is seen only at irq, which rises on the third pclk edge after it
// (two synchroniser flops, then the sticky flag). irq less two pclk periods is the first pclk edge that
// saw the flag, so it is never earlier than the flag itself.
const double kIrqSync = 2 * kPclk;
const double kReferenceGap = 2e-6;
// An end band with no range left towards the target is kept this many counts of 64 off (sequencer)
const double kEndBandCounts = 8;

std::string fmt(const char* f, ...) __attribute__((format(printf, 1, 2)));
std::string fmt(const char* f, ...) {
    char buf[512];
    va_list ap;
    va_start(ap, f);
    std::vsnprintf(buf, sizeof buf, f, ap);
    va_end(ap);
    return buf;
}

struct RatioMove {
    double t;
    int from, to;
    bool preset, en_pump;
};
using RangeMove = RatioMove;

// One model with its output history and the checks made on it.
class Run {
public:
    explicit Run(const Params& params) : p(params), m(params), tref(1.0 / params.fref) {
        m.on_event([this](const Sample& s) { observe(s); });
        m.reset();
        t_reset = m.now();
    }

    const Params& p;
    Model m;
    const double tref;
    std::vector<std::string> misses;
    std::vector<std::string> notes;

    std::vector<Level> en_pump, preset, irq, en_bias;
    std::vector<RatioMove> ratio_moves;
    std::vector<RangeMove> range_moves;
    LogicOutputs last;
    bool have = false;
    int ctrl = 0;
    int last_state = -1, last_status = 0;
    double t_reset = 0;
    double t_locked = -1;         // when the last lock_at saw LOCKED
    std::vector<std::pair<double, int>> states;   // STATE as polled, with the time of the read

    void observe(const Sample& s) {
        const LogicOutputs& o = s.out;
        auto edge = [&](std::vector<Level>& v, bool now_level, bool before) {
            if (!have || now_level != before) v.push_back({s.t, now_level});
        };
        edge(en_pump, o.en_pump, last.en_pump);
        edge(preset, o.preset, last.preset);
        edge(irq, o.irq, last.irq);
        edge(en_bias, o.en_bias, last.en_bias);
        if (have && o.ratio != last.ratio) ratio_moves.push_back({s.t, last.ratio, o.ratio, o.preset, o.en_pump});
        if (have && o.range != last.range) range_moves.push_back({s.t, last.range, o.range, o.preset, o.en_pump});
        last = o;
        have = true;
    }

    void miss(const std::string& what) { misses.push_back(what); }
    void expect(bool ok, const std::string& what) {
        if (!ok) miss(what);
    }
    void note(const std::string& what) { notes.push_back(what); }

    double now() const { return m.now(); }
    double us() const { return m.now() * 1e6; }
    void run(double dt) {
        if (dt > 0) m.run_for(dt);
    }
    void run_to(double t) { run(t - now()); }
    int read(int addr) { return m.read(addr); }
    bool write(int addr, int value) { return m.write(addr, value); }
    int state() { return read(kState) & 0xf; }

    void set_ctrl(int value) {
        ctrl = value & (kEnable | kManual | kHold);
        expect(write(kCtrl, value), fmt("CTRL write 0x%02x refused", value));
    }
    void clear_flags() { expect(write(kCtrl, ctrl | kClear), "CTRL clear refused"); }

    // Polls STATE and STATUS until pred holds; false at the time-out.
    bool poll(const std::function<bool(int, int)>& pred, double timeout, double step = kPoll) {
        const double end = now() + timeout;
        for (;;) {
            last_state = state();
            states.emplace_back(now(), last_state);
            last_status = read(kStatus);
            if (pred(last_state, last_status)) return true;
            if (now() >= end) return false;
            run(step);
        }
    }
    bool wait_state(int s, double timeout) {
        return poll([s](int state, int) { return state == s; }, timeout);
    }
    bool seen_state(int s, double t0, double t1) const {
        for (const auto& [t, state] : states)
            if (t >= t0 && t <= t1 && state == s) return true;
        return false;
    }
    // A written ratio is in use and no longer pending.
    bool wait_taken(int ratio, double timeout) {
        return poll([&](int, int status) { return !(status & kRatioPending) && (read(kRatio) & 0x1f) == ratio; }, timeout);
    }
    bool wait_locked(double timeout) {
        return poll([](int state, int status) { return state == kLockedState && (status & kLocked); }, timeout);
    }
    std::string seen() const {
        return fmt("state %s, STATUS 0x%02x at %.1f us", state_name(last_state), last_status, us());
    }

    // Ratio written while OFF (taken at the first PRESET), then enable.
    void power_up(int ratio) {
        if (ratio != 20) expect(write(kRatio, ratio), fmt("RATIO write %d refused while OFF", ratio));
        set_ctrl(kEnable);
    }

    bool lock_at(int ratio, const std::string& what) {
        bool ok = wait_locked(kLockTimeout);
        if (!ok) {
            miss(fmt("%s: no lock within %.0f us (%s)", what.c_str(), kLockTimeout * 1e6, seen().c_str()));
            return false;
        }
        t_locked = now();
        check_lock(ratio, what);
        return true;
    }

    // In lock: the ratio in use, equal edge counts over 2 us and a small phase error.
    void check_lock(int ratio, const std::string& what) {
        int r = read(kRatio) & 0x1f;
        expect(r == ratio, fmt("%s: RATIO reads %d, expected %d", what.c_str(), r, ratio));
        expect(last.ratio == ratio, fmt("%s: ratio output %d, expected %d", what.c_str(), last.ratio, ratio));
        int status = read(kStatus);
        expect((status & (kCalDone | kCalFail)) == kCalDone,
               fmt("%s: STATUS 0x%02x in lock (cal_done set, cal_fail clear expected)", what.c_str(), status));

        double t0 = now();
        run(2e-6);
        auto count = [&](const std::vector<double>& v) {
            return std::count_if(v.begin(), v.end(), [&](double t) { return t > t0 && t <= now(); });
        };
        long refs = count(m.ref_edges()), divs = count(m.div_edges());
        expect(std::labs(refs - divs) <= 1,
               fmt("%s: %ld reference and %ld divided edges in 2 us of lock", what.c_str(), refs, divs));
        std::vector<double> errors;
        for (const PhaseRecord& rec : m.phase_log()) errors.push_back(rec.err);
        double worst = logiccheck::worst_recent(errors, 10);
        expect(worst < 0.5e-9, fmt("%s: phase error up to %.0f ps over the last 10 reference edges", what.c_str(), worst * 1e12));
        int still = state();
        expect(still == kLockedState, fmt("%s: lock did not hold for 2 us (state %s)", what.c_str(), state_name(still)));
    }

    // No sticky loss of reference where the reference never went away.
    void check_no_lor(const std::string& what) {
        int status = read(kStatus);
        expect(!(status & kLor), fmt("%s: false loss of reference (STATUS 0x%02x)", what.c_str(), status));
    }

    // The ratio flops reset through a synchronised divclk-domain reset that is low from time zero, so
    // Verilator sees no falling edge and they read 0 until the first divclk edge takes the reset value.
    // That first move from 0 is a property of the simulation, not a hand-off, and is left out.
    static bool reset_artifact(const RatioChange& c, const std::vector<RatioChange>& log) {
        return &c == &log.front() && c.from == 0 && c.to == 20;
    }

    // Every ratio move since t0: right after a rising divclk edge, in PRESET, pumps off.
    void check_ratio_moves(double t0, int from, int to, const std::string& what) {
        int moves = 0;
        for (const RatioChange& c : m.ratio_log()) {
            if (c.t < t0 || reset_artifact(c, m.ratio_log())) continue;
            ++moves;
            expect(c.divclk_high, fmt("%s: ratio moved %d -> %d at %.3f us with divclk low", what.c_str(), c.from, c.to, c.t * 1e6));
            expect(c.from == from && c.to == to,
                   fmt("%s: ratio moved %d -> %d, expected %d -> %d", what.c_str(), c.from, c.to, from, to));
        }
        for (const RatioMove& c : ratio_moves) {
            if (c.t < t0 || (c.from == 0 && &c == &ratio_moves.front())) continue;
            expect(c.preset && !c.en_pump, fmt("%s: ratio moved at %.3f us with preset %d, en_pump %d",
                                              what.c_str(), c.t * 1e6, c.preset, c.en_pump));
            // PRESET lasts over 1 us after the move, so a read 0.2..0.8 us later still shows it.
            int after = -1;
            for (const auto& [t, state] : states)
                if (t >= c.t + 0.2e-6 && t <= c.t + 0.8e-6) {
                    after = state;
                    break;
                }
            expect(after == kPreset, after < 0 ? fmt("%s: no STATE read after the ratio move at %.3f us", what.c_str(), c.t * 1e6)
                                               : fmt("%s: state %s after the ratio move at %.3f us", what.c_str(),
                                                     state_name(after), c.t * 1e6));
        }
        expect(moves == (from == to ? 0 : 1), fmt("%s: ratio moved %d times after the write", what.c_str(), moves));
    }

    // Every range move of the case, checked after its body: pumps off and preset on, range 0..2.
    void check_range_moves() {
        for (const RangeMove& c : range_moves) {
            expect(c.preset && !c.en_pump, fmt("range moved %d -> %d at %.3f us with preset %d, en_pump %d", c.from, c.to,
                                              c.t * 1e6, c.preset, c.en_pump));
            expect(c.to >= 0 && c.to < kRanges, fmt("range %d driven at %.3f us", c.to, c.t * 1e6));
        }
    }
    int range_moves_between(double t0, double t1) const {
        return int(std::count_if(range_moves.begin(), range_moves.end(),
                                 [&](const RangeMove& c) { return c.t >= t0 && c.t <= t1; }));
    }

    int band_changes_between(double t0, double t1) const { return logiccheck::count_between(m.band_changes(), t0, t1); }
    static int rises_between(const std::vector<Level>& v, double t0, double t1) {
        return logiccheck::rises_between(v, t0, t1);
    }
    static double first_edge_after(const std::vector<Level>& v, bool high, double t0) {
        return logiccheck::first_edge_after(v, high, t0);
    }
};

// Timeline of a cold start, from one run with the same calls as the cases that use it. PRESET is
// entered exactly 80 reference cycles after en_bias rises (BIAS), and the polled states confirm it.
// STATE reads HOLDOVER over any other state while the loss-of-reference flag is up.
struct Timeline {
    double t_enable = 0, t_bias = -1, t_preset = -1, t_close = -1, t_lock = -1;
    double t_range = -1;            // the range move, when the ring's drift asks for one
    std::vector<double> switches;   // band changes during the search
    bool ok = false;
    std::string why;
};

Timeline cold_timeline(const Params& p, int ratio, double drift = 1.0) {
    Run r(p);
    Timeline timeline;
    r.m.set_drift(drift);
    r.power_up(ratio);
    timeline.t_enable = r.now();
    bool locked = r.wait_locked(kLockTimeout);
    timeline.t_lock = r.now();
    timeline.t_bias = Run::first_edge_after(r.en_bias, true, timeline.t_enable);
    timeline.t_preset = timeline.t_bias + 80 * r.tref;
    timeline.t_close = Run::first_edge_after(r.en_pump, true, timeline.t_enable);
    for (double t : r.m.band_changes())
        if (t > timeline.t_preset && t < timeline.t_close) timeline.switches.push_back(t);
    if (!r.range_moves.empty()) timeline.t_range = r.range_moves.front().t;
    // BIAS is read up to the entry of PRESET (plus the status synchroniser) and never after it
    double last_bias = -1, first_search = -1;
    for (const auto& [t, state] : r.states) {
        if (state == kBias) last_bias = t;
        if (state == kSearch && first_search < 0) first_search = t;
    }
    if (!locked) timeline.why = "no lock";
    else if (timeline.t_bias < 0 || timeline.t_close < 0) timeline.why = "no en_bias or en_pump edge";
    else if (!(last_bias > timeline.t_preset - 0.5e-6 && last_bias < timeline.t_preset + 0.3e-6))
        timeline.why = fmt("BIAS last read at %.3f us, PRESET expected from %.3f us", last_bias * 1e6, timeline.t_preset * 1e6);
    else if (timeline.switches.empty() || first_search < 0) timeline.why = "no band switch in the search";
    timeline.ok = timeline.why.empty();
    return timeline;
}

// Band extremes of the fitted ring, for targets out of reach.
struct Reach {
    double fmax = 0, fmin = 1e30;
};
// Fastest band at v_top and slowest at v_bottom, over every fitted range.
Reach band_reach(const Params& p, double v_top, double v_bottom) {
    Reach r;
    for (int range = 0; range < kRanges; ++range)
        if (p.range_fitted(range))
            for (int b = 0; b < kBands; ++b) {
                r.fmax = std::max(r.fmax, ring_freq(p, range, b, v_top, 0));
                r.fmin = std::min(r.fmin, ring_freq(p, range, b, v_bottom, 0));
            }
    return r;
}
Reach reach(const Params& p) { return band_reach(p, p.vint_hi, p.vint_lo); }

// What the search can find: it counts every band at vint = vcm, in every range it can move to.
Reach search_reach(const Params& p) { return band_reach(p, p.vcm, p.vcm); }

// vint at which a band of a range runs at f (ring rises with vint); < 0 outside the fitted range.
double vint_for(const Params& p, int range, int band, double f) {
    double a = p.vint_lo, b = p.vint_hi;
    if (ring_freq(p, range, band, a, 0) > f || ring_freq(p, range, band, b, 0) < f) return -1;
    for (int i = 0; i < 60; ++i) {
        double mid = 0.5 * (a + b);
        (ring_freq(p, range, band, mid, 0) < f ? a : b) = mid;
    }
    return 0.5 * (a + b);
}

// ---- cases ----

using Body = std::function<void(Run&)>;
struct Case {
    std::string name;
    Body body;
};

void cold_start(Run& r, int n) {
    r.power_up(n);
    double t0 = r.now();
    if (r.lock_at(n, "cold start"))
        r.note(fmt("LOCKED read %.1f us after enable, range %d, band %d", (r.t_locked - t0) * 1e6, r.last.range,
                   r.last.band));
    r.check_no_lor("cold start");
    r.check_ratio_moves(r.t_reset, 20, n, "cold start");
}

// A cold start with the reference at one end of the datasheet's duty range and the ring scaled by
// drift: the detector's flag must never rise, up to the lock and its 2 us check.
void cold_start_duty(Run& r, int n, double duty, double drift) {
    r.m.set_reference_duty(duty);
    r.m.set_drift(drift);
    const double t0 = r.now();
    cold_start(r, n);
    const auto& flags = r.m.lor_flags();
    r.expect(flags.empty(), fmt("%zu loss-of-reference flags with the reference running, the first %.2f us after the power-up writes",
                                flags.size(), flags.empty() ? 0.0 : (flags.front() - t0) * 1e6));
}

// Polls until CAL_FAIL is flagged; seen_lock records any LOCKED on the way.
bool wait_cal_fail(Run& r, bool& seen_lock) {
    return r.poll([&](int state, int status) {
        if ((status & kLocked) || state == kLockedState) seen_lock = true;
        return state == kCalFailState && (status & kCalFail);
    }, 2 * kLockTimeout);
}

// A target out of reach: one range move towards it, then CAL_FAIL flagged, never locked, pumps off from then on.
void calibration_fails(Run& r, int n, double drift, int last_range) {
    r.m.set_drift(drift);
    r.power_up(n);
    bool seen_lock = false;
    bool flagged = wait_cal_fail(r, seen_lock);
    r.expect(flagged, fmt("CAL_FAIL not flagged (%s)", r.seen().c_str()));
    double t_flag = r.now();
    r.poll([&](int state, int status) {
        if ((status & kLocked) || state == kLockedState) seen_lock = true;
        return false;
    }, 10e-6);
    r.expect(!seen_lock, "lock claimed with the target out of reach");
    int status = r.read(kStatus);
    r.expect((status & (kCalFail | kLocked)) == kCalFail, fmt("STATUS 0x%02x after CAL_FAIL", status));
    r.expect(!r.last.en_pump, "pumps on in CAL_FAIL");
    r.expect(Run::rises_between(r.en_pump, t_flag - 0.5e-6, r.now()) == 0, "pumps turned on after CAL_FAIL");
    int moves = r.range_moves_between(r.t_reset, r.now());
    r.expect(moves == 1 && r.last.range == last_range,
             fmt("range %d after %d range moves, expected %d after one", r.last.range, moves, last_range));
    r.note(fmt("CAL_FAIL at %.1f us, drift x%.2f, range %d", t_flag * 1e6, drift, r.last.range));
}

// The model bench's targets beyond every band, reached by moving the reference, over bias start-up
// times of 0.90 to 1.00 us in 2 ns steps. With the reference 15% slow the loss-of-reference flag can
// rise at the end of BIAS while the ratio written before enable is still pending.
void cal_fail_bias_sweep(Run& r, const Reach& extremes) {
    Params p = r.p;
    struct Target {
        int n;
        double fout;
    };
    int runs = 0;
    for (int k = 0; k <= 50; ++k) {
        p.t_bias = 0.90e-6 + k * 2e-9;
        for (Target target : {Target{20, 1.15 * extremes.fmax}, Target{10, 0.85 * extremes.fmin}}) {
            Model m(p);
            m.frequency_step(target.fout / target.n / p.fref);
            m.reset();
            r.expect(m.write(kRatio, target.n), fmt("RATIO write %d refused", target.n));
            m.write(kCtrl, kEnable);
            const double t0 = m.now();
            bool locked = false;
            while (m.now() - t0 < kLockTimeout && !locked) {
                m.run_for(kPoll);
                locked = m.read(kStatus) & kLocked;
            }
            int status = m.read(kStatus), state = m.read(kState) & 0xf, ratio = m.read(kRatio) & 0x1f;
            r.expect(!locked && (status & kCalFail) && state == kCalFailState,
                     fmt("start-up %.0f ns, %.1f MHz at N = %d: state %s, STATUS 0x%02x, RATIO %d", p.t_bias * 1e9,
                         target.fout / 1e6, target.n, state_name(state), status, ratio));
            ++runs;
        }
    }
    r.note(fmt("%d cold starts, bias start-up 900..1000 ns", runs));
}

// DR-4: reference and divided edges swept through each other in lock, no loss of reference.
void edge_sweep(Run& r, int n) {
    r.power_up(n);
    if (!r.lock_at(n, "before the sweep")) return;
    r.clear_flags();
    r.run(0.5e-6);
    double t0 = r.now();
    const double step = 25e-12;
    for (int sign : {+1, -1, -1, +1})
        for (int k = 0; k < 40; ++k) {
            r.m.phase_step(sign * step);
            r.run(2 * r.tref);
        }
    for (double s : {0.3e-9, -0.3e-9, 0.8e-9, -0.8e-9}) {
        r.m.phase_step(s);
        r.run(3e-6);
    }
    double lo = 0, hi = 0;
    for (const PhaseRecord& rec : r.m.phase_log())
        if (rec.t_ref > t0) lo = std::min(lo, rec.err), hi = std::max(hi, rec.err);
    r.expect(lo < -100e-12 && hi > 100e-12, fmt("the sweep reached only %.0f..%.0f ps", lo * 1e12, hi * 1e12));
    double t_off = Run::first_edge_after(r.en_pump, false, t0);
    r.expect(t_off < 0, fmt("pumps turned off at %.3f us during the sweep", t_off * 1e6));
    int status = r.read(kStatus), status2 = r.read(kStatus2);
    r.expect(!(status & kLor) && !(status2 & kLorLive), fmt("false loss of reference in the sweep (STATUS 0x%02x, STATUS2 0x%02x)", status, status2));
    r.expect(r.band_changes_between(t0, r.now()) == 0, "band moved during the sweep");
    r.lock_at(n, "after the sweep");
    r.note(fmt("phase error swept %.0f..%.0f ps", lo * 1e12, hi * 1e12));
}

// DR-6: a loop held 2% off never reports lock and raises loss of lock.
void held_off(Run& r, double offset, int n) {
    r.power_up(n);
    if (!r.lock_at(n, "before holding the loop off")) return;
    r.set_ctrl(kEnable | kHold);
    int band = r.last.band;
    double v = vint_for(r.p, r.last.range, band, (1 + offset) * n * r.p.fref);
    if (v < 0) {
        r.miss(fmt("band %d cannot run %.0f%% off within the fitted vint range", band, offset * 100));
        return;
    }
    r.clear_flags();
    r.m.force_vint(v);
    double t0 = r.now();
    r.run(1e-6);
    bool seen_lock = false;
    r.poll([&](int state, int status) {
        if ((status & kLocked) || state == kLockedState) seen_lock = true;
        return false;
    }, 14e-6);
    r.expect(!seen_lock, fmt("lock reported with the loop held %+.0f%% off (vint %.3f V)", offset * 100, v));
    int status = r.read(kStatus);
    r.expect(status & kLol, fmt("no loss of lock with the loop held %+.0f%% off (STATUS 0x%02x)", offset * 100, status));
    r.m.release_vint();
    r.note(fmt("vint held at %.3f V on band %d from %.1f us", v, band, t0 * 1e6));
}

// Stops the reference at time t, measures the flag, restarts after the gap and checks the recovery.
struct LorPlan {
    double t_stop;
    bool pumps_on;          // the pumps run at the stop, so the flag shows as en_pump falling
    bool keeps_band;        // from ACQUIRE or LOCKED the band is kept through the relock
    int ratio = 20;
};

void lor_at(Run& r, const LorPlan& plan) {
    r.run_to(plan.t_stop - 150e-9);
    r.clear_flags();
    r.run_to(plan.t_stop);
    r.expect(!r.last.irq, "irq still high after clear, flag time can't be read");
    bool pumps = r.last.en_pump;
    if (pumps != plan.pumps_on)
        r.miss(fmt("en_pump %d at the stop, the case expects %d", pumps, plan.pumps_on));
    int band_at_stop = r.last.band;
    r.m.stop_reference();
    double t_miss = r.m.first_missing_edge();

    r.run_to(t_miss + 12 * r.tref);
    // The detector's own flag is timed; en_pump falls with it, and irq follows through the pclk
    // synchroniser and the sticky bit, two to three pclk cycles later.
    double t_flag = -1;
    for (double t : r.m.lor_flags())
        if (t > t_miss - r.tref) {
            t_flag = t;
            break;
        }
    double t_pump = pumps ? Run::first_edge_after(r.en_pump, false, t_miss - r.tref) : -1;
    double t_irq = Run::first_edge_after(r.irq, true, t_miss - r.tref);
    const double periods = logiccheck::flag_periods(t_flag, t_miss, r.tref);
    r.expect(periods >= 0 && periods <= kLorPeriods,
             periods < 0 ? std::string("no flag after the reference stopped")
                         : fmt("flag %.2f reference periods after the first missing edge", periods));
    if (pumps)
        r.expect(t_flag >= 0 && t_pump >= t_flag && t_pump - t_flag < 1e-12,
                 t_pump < 0 ? std::string("pumps not turned off after the reference stopped")
                            : fmt("pumps off %.2f ns after the flag", (t_pump - t_flag) * 1e9));
    r.expect(t_irq >= 0 && t_flag >= 0 && t_irq >= t_flag && t_irq - t_flag <= kIrqSync + kPclk + 1e-9,
             t_irq < 0 ? std::string("no irq after the reference stopped")
                       : fmt("irq %.1f ns after the flag, more than three pclk cycles", (t_irq - t_flag) * 1e9));
    int status = r.read(kStatus), status2 = r.read(kStatus2);
    r.expect(status & kLor, fmt("sticky lor not set (STATUS 0x%02x)", status));
    r.expect(!(status & kLocked), fmt("locked set with the reference away (STATUS 0x%02x)", status));
    r.expect(status2 & kLorLive, fmt("live lor not set (STATUS2 0x%02x)", status2));

    r.run_to(t_miss + kReferenceGap);
    double t_back = r.now();
    r.m.restart_reference();
    bool cleared = false;
    const double clear_by = t_back + 10 * r.tref + 0.3e-6;
    while (r.now() < clear_by && !cleared) cleared = !(r.read(kStatus2) & kLorLive);
    r.expect(cleared, fmt("live lor still set %.2f us after the reference returned", (r.now() - t_back) * 1e6));
    double t_held = t_back + 7.5 * r.tref;
    r.run_to(t_held);
    r.expect(Run::rises_between(r.en_pump, t_miss, t_held) == 0,
             "pumps on before eight good reference cycles had passed");
    int moved = r.band_changes_between(t_miss, t_held);
    r.expect(moved == 0, fmt("band moved %d times while the reference was away", moved));
    r.expect(r.last.band == band_at_stop, fmt("band %d after the gap, %d at the stop", r.last.band, band_at_stop));

    if (!r.lock_at(plan.ratio, "after the reference returned")) return;
    if (!plan.keeps_band) {
        bool preset_read = r.seen_state(kPreset, t_back, r.now());
        int moves = r.band_changes_between(t_back, r.now());
        r.expect(preset_read && moves > 0,
                 fmt("no new search from PRESET after the reference returned (PRESET %s, %d band moves before relock)",
                     preset_read ? "read" : "never read", moves));
    } else {
        int moves = r.band_changes_between(t_miss, r.now());
        r.expect(moves == 0, fmt("band moved %d times before relock from ACQUIRE", moves));
        r.expect(Run::rises_between(r.preset, t_miss, r.now()) == 0, "a new search after loss of reference in lock");
    }
    r.note(fmt("flag %.2f periods after the first missing edge, irq %.1f ns after the flag", periods, (t_irq - t_flag) * 1e9));
}

// Loss of reference twice, the second while still in HOLDOVER.
void lor_in_holdover(Run& r) {
    const int n = 20;
    r.power_up(n);
    if (!r.lock_at(n, "before the loss of reference")) return;
    r.clear_flags();
    int band = r.last.band;
    r.m.stop_reference();
    double t_miss = r.m.first_missing_edge();
    r.run_to(t_miss + 1e-6);
    int status2 = r.read(kStatus2);
    r.expect(status2 & kLorLive, fmt("live lor not set in the first gap (STATUS2 0x%02x)", status2));

    // four good edges, fewer than the eight that clear the flag
    r.m.restart_reference();
    r.run(4.5 * r.tref);
    r.m.stop_reference();
    double t_miss2 = r.m.first_missing_edge();
    r.run_to(t_miss2 + 1e-6);
    status2 = r.read(kStatus2);
    r.expect(status2 & kLorLive, fmt("live lor cleared by four reference edges (STATUS2 0x%02x)", status2));
    r.expect(Run::rises_between(r.en_pump, t_miss, r.now()) == 0, "pumps turned on during HOLDOVER");

    r.m.restart_reference();
    double t_held = r.now() + 7.5 * r.tref;
    r.run_to(t_held);
    r.expect(r.band_changes_between(t_miss, t_held) == 0, "band moved while the reference came and went");
    if (!r.lock_at(n, "after the reference returned")) return;
    r.expect(r.last.band == band, fmt("band %d after relock, %d before", r.last.band, band));
}

// STATUS.locked through a loss of reference (CR-5). The reference stays away 5 us, as long as it took
// the open ring to drift 1.2 to 2% off. A new lock needs at least the flag's 4 recovery cycles and the
// detector's 32 clean ones after the return.
const double kStatusGap = 5e-6;
const int kRelockCycles = 4 + 32;

struct StatusThroughLor {
    int status_in_gap = -1;
    double t_back = 0;
    logiccheck::LockThroughLor reads;
};

// Reads STATUS2 and STATUS in turn until t_end, or until locked reads 1 when until_locked.
void read_lock(Run& r, std::vector<logiccheck::LockRead>& reads, double t_end, bool until_locked) {
    while (r.now() < t_end) {
        bool live = r.read(kStatus2) & kLorLive;
        double t = r.now();
        bool locked = r.read(kStatus) & kLocked;
        reads.push_back({t, locked, live});
        if (until_locked && locked) return;
    }
}

StatusThroughLor status_through_lor(Run& r, int n, const std::string& what) {
    StatusThroughLor result;
    std::vector<logiccheck::LockRead> reads;
    r.m.stop_reference();
    const double t_miss = r.m.first_missing_edge();
    read_lock(r, reads, t_miss + kStatusGap - 2 * kPclk, false);
    r.run_to(t_miss + kStatusGap);
    result.status_in_gap = r.read(kStatus);
    r.expect((result.status_in_gap & (kLor | kLocked)) == kLor,
             fmt("%s: STATUS 0x%02x %.0f us after the stop (lor set, locked clear expected)", what.c_str(),
                 result.status_in_gap, kStatusGap * 1e6));

    const double t_back = r.now();
    result.t_back = t_back;
    r.m.restart_reference();
    read_lock(r, reads, t_back + kLockTimeout, true);
    result.reads = logiccheck::lock_through_lor(reads, t_back);
    const logiccheck::LockThroughLor& s = result.reads;
    if (!s.ok) {
        r.miss(fmt("%s: %s", what.c_str(), s.why.c_str()));
        return result;
    }
    r.expect(s.gap_locked == 0, fmt("%s: locked read in %d of %d reads with the reference away", what.c_str(),
                                    s.gap_locked, s.gap_reads));
    r.expect(s.locked_with_flag == 0, fmt("%s: locked read beside the live flag %d times", what.c_str(), s.locked_with_flag));
    r.expect(s.relock >= t_back + kRelockCycles * r.tref,
             s.relock < 0 ? fmt("%s: locked not read within %.0f us of the return", what.c_str(), kLockTimeout * 1e6)
                          : fmt("%s: locked read %.0f ns after the return, a new lock takes at least %d cycles",
                                what.c_str(), (s.relock - t_back) * 1e9, kRelockCycles));
    if (s.relock < 0) return result;
    const int state = r.state();
    r.expect(state == kLockedState, fmt("%s: STATE %s beside the first locked read", what.c_str(), state_name(state)));
    r.t_locked = r.now();
    r.check_lock(n, what);
    return result;
}

// In lock: STATUS.locked clears with the flag and comes back with the new lock.
void lor_status_locked(Run& r) {
    const int n = 20;
    r.power_up(n);
    if (!r.lock_at(n, "before the loss of reference")) return;
    r.run(3e-6);
    r.clear_flags();
    StatusThroughLor s = status_through_lor(r, n, "after the reference returned");
    if (r.misses.empty())
        r.note(fmt("STATUS 0x%02x %.0f us after the stop; flag read down %.0f ns and locked %.2f us after the return",
                   s.status_in_gap, kStatusGap * 1e6, (s.reads.flag_down - s.t_back) * 1e9,
                   (s.reads.relock - s.t_back) * 1e6));
}

// The last edges of ACQUIRE: the reference stopped after each reference edge from 10 before the first
// LOCKED read to that read. On some the sequencer has entered LOCKED while STATE still reads ACQUIRE,
// and the snapshot carries LOCKED across during the gap or just after the return.
void lor_status_acquire_end(Run& r) {
    const int n = 20;
    Run probe(r.p);
    probe.power_up(n);
    probe.m.run_until([&] { return probe.last.en_pump; }, kLockTimeout);
    double t_seen = -1;
    while (probe.now() < kLockTimeout && t_seen < 0)
        if (probe.state() == kLockedState) t_seen = probe.now();
    if (t_seen < 0) {
        r.miss(fmt("case not set up: no lock at N = %d within %.0f us", n, kLockTimeout * 1e6));
        return;
    }
    std::vector<double> stops;
    for (double edge : probe.m.ref_edges())
        if (edge > t_seen - 10.5 * r.tref && edge < t_seen) stops.push_back(edge + 0.25 * r.tref);

    int read_acquire = 0;
    double earliest_relock = 1;
    for (double t_stop : stops) {
        Run run(r.p);
        run.power_up(n);
        run.run_to(t_stop - 6 * kPclk);
        run.clear_flags();
        const int state = run.state();
        if (run.now() > t_stop) {
            r.miss(fmt("case not set up: the reads before the stop at %.3f us ran to %.3f us", t_stop * 1e6, run.now() * 1e6));
            continue;
        }
        run.run_to(t_stop);
        if (state == kAcquire) ++read_acquire;
        const std::string what = fmt("stop at %.3f us (STATE %s)", t_stop * 1e6, state_name(state));
        StatusThroughLor s = status_through_lor(run, n, what);
        for (const std::string& m : run.misses) r.miss(m);
        if (run.misses.empty()) earliest_relock = std::min(earliest_relock, s.reads.relock - s.t_back);
    }
    r.expect(read_acquire > 0, "no stop with STATE reading ACQUIRE");
    if (r.misses.empty())
        r.note(fmt("%zu stops, %d with STATE reading ACQUIRE; locked read again %.2f us after the return at the earliest",
                   stops.size(), read_acquire, earliest_relock * 1e6));
}

// A ratio written while OFF is still pending at the end of BIAS when the reference stops there. The
// flag can then be up on the cycle PRESET is entered, and the ratio must still be taken after HOLDOVER.
void lor_ratio_pending(Run& r, double t_preset, int cycles, int n) {
    r.power_up(n);
    r.run_to(t_preset - (cycles - 0.5) * r.tref);
    int state = r.state();
    r.m.stop_reference();
    double t_miss = r.m.first_missing_edge();
    r.run_to(t_miss + kReferenceGap);
    r.m.restart_reference();
    r.run(12 * r.tref);
    int status = r.read(kStatus);
    r.expect(status & kLor, fmt("no loss of reference for a stop in %s (STATUS 0x%02x)", state_name(state), status));

    if (!r.wait_taken(n, 30e-6)) {
        r.miss(fmt("ratio %d not taken within 30 us of the reference's return (%s, RATIO %d)", n, r.seen().c_str(),
                   r.read(kRatio) & 0x1f));
        return;
    }
    if (!r.lock_at(n, "after the reference returned")) return;
    r.check_ratio_moves(r.t_reset, 20, n, "ratio pending through the loss of reference");
    r.note(fmt("reference stopped %d cycle%s before PRESET, flag seen, ratio %d taken", cycles, cycles == 1 ? "" : "s", n));
}

// Ratio written in one state; the new ratio must be taken in PRESET after a rising divclk edge and locked.
enum class At { Off, Bias, Preset, SearchFirst, SearchLast, Close, Acquire, Locked, Holdover, CalFail };

const char* at_name(At a) {
    switch (a) {
    case At::Off: return "off";
    case At::Bias: return "bias";
    case At::Preset: return "preset";
    case At::SearchFirst: return "write_search_first";
    case At::SearchLast: return "write_search_last";
    case At::Close: return "close";
    case At::Acquire: return "acquire";
    case At::Locked: return "locked";
    case At::Holdover: return "holdover";
    case At::CalFail: return "cal_fail";
    }
    return "?";
}

void ratio_write(Run& r, At at, int from, int to, const Timeline& timeline) {
    double t_write = -1;
    bool expect_cal_fail = false;
    // Sticky flags from before are cleared, so that the checks below judge the write alone.
    auto write_ratio = [&] {
        r.clear_flags();
        t_write = r.now();
        r.expect(r.write(kRatio, to), fmt("RATIO write %d refused", to));
        int status = r.read(kStatus);
        r.expect((status & kRatioPending) || (r.read(kRatio) & 0x1f) == to,
                 fmt("ratio_pending not set after the write (STATUS 0x%02x)", status));
    };

    switch (at) {
    case At::Off:
    case At::Bias:
        r.power_up(from);
        if (!r.lock_at(from, "before the write")) return;
        r.set_ctrl(0);
        r.expect(r.wait_state(kOff, 2e-6), fmt("OFF not reached (%s)", r.seen().c_str()));
        if (at == At::Off) {
            write_ratio();
            r.set_ctrl(kEnable);
        } else {
            r.set_ctrl(kEnable);
            r.run(0.5e-6);
            write_ratio();
        }
        break;
    case At::Preset:
    case At::SearchFirst:
    case At::SearchLast:
    case At::Close:
    case At::Acquire: {
        if (!timeline.ok) {
            r.miss("no cold-start timeline to place the write: " + timeline.why);
            return;
        }
        r.power_up(from);
        double t = 0;
        if (at == At::Preset) t = timeline.t_preset + 0.5e-6;
        if (at == At::SearchFirst) t = timeline.switches[0] - 20 * r.tref;
        if (at == At::SearchLast) t = timeline.switches.back() + 2 * r.tref;
        if (at == At::Close) t = timeline.t_close + 0.1 * r.tref;
        if (at == At::Acquire) t = 0.5 * (timeline.t_close + timeline.t_lock - kPoll);
        r.run_to(t);
        write_ratio();
        break;
    }
    case At::Locked:
        r.power_up(from);
        if (!r.lock_at(from, "before the write")) return;
        write_ratio();
        break;
    case At::Holdover:
        r.power_up(from);
        if (!r.lock_at(from, "before the write")) return;
        r.m.stop_reference();
        r.run(1e-6);
        write_ratio();
        r.run(1e-6);
        r.m.restart_reference();
        break;
    case At::CalFail: {
        // Drift puts the old target out of the search's reach. Between 10 and 20 the new one is then in
        // reach; between 15 and 16 both are out of reach, and the new ratio must still be taken by a new
        // search. The reach is that of the search, every range's bands at vint = vcm, where the end bands
        // are kept up to 8 counts of 64 off: the ends of the compliance reach further, and with the slow
        // and fast ranges a drift set from them put both targets out of the search's reach.
        const Reach found = search_reach(r.p);
        double f_from = from * r.p.fref, f_to = to * r.p.fref, mid = 0.5 * (f_from + f_to);
        double drift = f_from > f_to ? mid / found.fmax : mid / found.fmin;
        if (std::abs(from - to) == 1) drift = 0.85 * std::min(f_from, f_to) / found.fmax;
        bool to_reachable = drift * found.fmin * 64 / (64 + kEndBandCounts) < f_to &&
                            f_to < drift * found.fmax * 64 / (64 - kEndBandCounts);
        expect_cal_fail = !to_reachable;
        r.m.set_drift(drift);
        r.power_up(from);
        if (!r.wait_state(kCalFailState, 2 * kLockTimeout)) {
            r.miss(fmt("CAL_FAIL not reached at drift x%.2f (%s)", drift, r.seen().c_str()));
            return;
        }
        r.note(fmt("drift x%.2f", drift));
        write_ratio();
        break;
    }
    }

    std::string what = fmt("after the write %d -> %d", from, to);
    if (!r.wait_taken(to, 30e-6)) {
        r.miss(fmt("%s: ratio not taken within 30 us (%s)", what.c_str(), r.seen().c_str()));
    } else if (expect_cal_fail) {
        bool failed = r.poll([](int state, int status) { return state == kCalFailState && (status & kCalFail); }, 2 * kLockTimeout);
        r.expect(failed, fmt("CAL_FAIL not reached again (%s)", r.seen().c_str()));
        r.expect(r.band_changes_between(t_write, r.now()) > 0, "no new search after the ratio write in CAL_FAIL");
    } else {
        r.lock_at(to, what);
        r.expect(r.band_changes_between(t_write, r.now()) > 0, "no search after the ratio write");
    }
    r.expect(r.seen_state(kPreset, t_write, r.now()), "no PRESET read after the ratio write");
    int status = r.read(kStatus);
    r.expect(!(status & kRatioPending), fmt("ratio_pending still set (STATUS 0x%02x)", status));
    r.check_ratio_moves(t_write, from, to, what);
    if (at != At::Holdover) r.check_no_lor(what);
}

// A ratio jump raises no flag, and the detector is armed again for the new rate afterwards.
void ratio_jump_lor(Run& r, int from, int to) {
    r.power_up(from);
    if (!r.lock_at(from, "before the jump")) return;
    r.clear_flags();
    double t_write = r.now();
    r.expect(r.write(kRatio, to), fmt("RATIO write %d refused", to));
    if (!r.wait_taken(to, 30e-6)) {
        r.miss(fmt("ratio %d not taken within 30 us (%s)", to, r.seen().c_str()));
        return;
    }
    if (!r.lock_at(to, "after the jump")) return;
    r.check_no_lor("ratio jump");
    r.check_ratio_moves(t_write, from, to, "ratio jump");
    LorPlan plan{r.now() + 3e-6, true, true, to};
    lor_at(r, plan);
}

// Invalid ratio in lock: pslverr and ratio_err, nothing else changes.
void invalid_ratio(Run& r, int value) {
    const int n = 15;
    r.power_up(n);
    if (!r.lock_at(n, "before the write")) return;
    r.clear_flags();
    r.run(0.5e-6);
    std::array<int, 8> before{};
    for (int a = 0; a < 8; ++a) before[a] = r.read(a);
    LogicOutputs out_before = r.last;
    double t0 = r.now();
    bool accepted = r.write(kRatio, value);
    r.expect(!accepted, fmt("RATIO write %d gave no pslverr", value));
    r.run(2e-6);
    std::array<int, 8> after{};
    for (int a = 0; a < 8; ++a) after[a] = r.read(a);
    r.expect(after[kStatus] & kRatioErr, fmt("ratio_err not set (STATUS 0x%02x)", after[kStatus]));
    r.expect(!(after[kStatus] & kRatioPending), "ratio_pending set by an invalid write");
    after[kStatus] &= ~kRatioErr;
    for (int a = 0; a < 8; ++a)
        r.expect(after[a] == before[a], fmt("register %d moved 0x%02x -> 0x%02x", a, before[a], after[a]));
    r.expect(r.last.ratio == out_before.ratio && r.last.band == out_before.band && r.last.en_pump == out_before.en_pump,
             "logic outputs moved after the invalid write");
    r.expect(r.m.ratio_log().empty() || r.m.ratio_log().back().t < t0, "ratio output moved");
    r.expect(Run::first_edge_after(r.irq, true, t0) > 0, "no irq for ratio_err");
    r.clear_flags();
    r.run(0.2e-6);
    int status = r.read(kStatus);
    r.expect(!(status & kRatioErr), fmt("ratio_err not cleared (STATUS 0x%02x)", status));
}

// Writes to read-only and unknown addresses: pslverr, registers unchanged.
void bus_errors(Run& r) {
    const int n = 20;
    r.power_up(n);
    if (!r.lock_at(n, "before the writes")) return;
    r.clear_flags();
    r.run(0.5e-6);
    std::array<int, 8> before{};
    for (int a = 0; a < 8; ++a) before[a] = r.read(a);
    for (int a : {int(kStatus), int(kState), int(kCount), int(kStatus2), 8, 15})
        r.expect(!r.write(a, 0x5a), fmt("write to address %d gave no pslverr", a));
    r.run(1e-6);
    for (int a = 0; a < 8; ++a) {
        int v = r.read(a);
        r.expect(v == before[a], fmt("register %d moved 0x%02x -> 0x%02x after refused writes", a, before[a], v));
    }
    int icp = 0x52;
    r.expect(r.write(kIcp, icp), "ICP write refused");
    r.run(0.2e-6);
    int back = r.read(kIcp);
    r.expect(back == icp, fmt("ICP reads 0x%02x after writing 0x%02x", back, icp));
    r.expect(r.last.icp_int == 2 && r.last.icp_prop == 5,
             fmt("pump codes %d/%d after ICP 0x%02x", r.last.icp_int, r.last.icp_prop, icp));
}

// RV-2: vint driven to a compliance edge while locked ends in loss of lock and a new search.
void vint_rail(Run& r, double volts) {
    const int n = 20;
    r.power_up(n);
    if (!r.lock_at(n, "before driving vint")) return;
    r.clear_flags();
    r.run(0.3e-6);
    double t0 = r.now();
    r.m.force_vint(volts);
    bool searched = r.m.run_until([&] { return Run::rises_between(r.preset, t0, r.m.now()) > 0; }, 10e-6);
    double t_search = r.now();
    r.m.release_vint();
    bool lol = r.poll([](int, int status) { return status & kLol; }, 1e-6);
    r.expect(lol, fmt("no loss of lock with vint at %.2f V (%s)", volts, r.seen().c_str()));
    r.expect(searched, fmt("no new search within 10 us with vint at %.2f V", volts));
    if (searched) r.note(fmt("new search %.2f us after vint went to %.2f V", (t_search - t0) * 1e6, volts));
    r.lock_at(n, "after the new search");
    r.check_no_lor("vint at a rail");
}

// Drift ramp while locked: the loop ends locked.
void drift_ramp(Run& r, const std::vector<double>& points, int n) {
    r.power_up(n);
    if (!r.lock_at(n, "before the drift")) return;
    r.clear_flags();
    double d = 1.0;
    const double step_time = 0.25e-6, rate = 0.004 / 1e-6;   // 0.4% a microsecond
    for (double target : points) {
        while (std::fabs(target - d) > 1e-9) {
            double dd = std::clamp(target - d, -rate * step_time, rate * step_time);
            d += dd;
            r.m.set_drift(d);
            r.run(step_time);
        }
    }
    if (r.lock_at(n, fmt("after the drift to x%.2f", d))) r.note(fmt("locked at %.1f us", r.us()));
    r.check_no_lor("drift");
}

// ---- current range ----

// Cold lock with one range move, against the 20 us that the sequencer's timing is laid out for
const double kRangeLockTarget = 20e-6;

// The band of a range whose 64-cycle count at vint = vcm comes nearest 64, and that count.
struct Placement {
    int band = -1;
    double count = 0;
};
Placement placement(const Params& p, int range, int n, double drift) {
    Placement best;
    for (int b = 0; b < kBands; ++b) {
        double count = 64 * drift * ring_freq(p, range, b, p.vcm, 0) / (n * p.fref);
        if (best.band < 0 || std::fabs(count - 64) < std::fabs(best.count - 64)) best = {b, count};
    }
    return best;
}

// Ring drift that runs an end band of a range 7 to 16% off the target at vint = vcm (band 0 slow, band 15
// fast), the first that leaves a band of the next range that way within 2 counts. The search then keeps
// the end band at least 4 counts off, moves the range once and finds the target there. 0 when none fits.
double end_band_drift(const Params& p, int n, int range, bool faster) {
    const int band = faster ? 0 : kBands - 1, next = range + (faster ? 1 : -1);
    if (!p.range_fitted(range) || !p.range_fitted(next)) return 0;
    const double f = ring_freq(p, range, band, p.vcm, 0);
    for (int k = 0; k <= 45; ++k) {
        const double off = 0.07 + 0.002 * k;
        const double drift = (faster ? 1 - off : 1 + off) * n * p.fref / f;
        if (std::fabs(placement(p, next, n, drift).count - 64) <= 2) return drift;
    }
    return 0;
}

// A drift that places the target within 2 counts of a band of the range, or the case misses with the reason.
bool placed(Run& r, int range, int n, double drift) {
    if (drift <= 0) {
        r.miss(fmt("case not set up: no drift moves the range towards range %d at N = %d", range, n));
        return false;
    }
    Placement at = placement(r.p, range, n, drift);
    if (std::fabs(at.count - 64) <= 2) return true;
    r.miss(fmt("case not set up: range %d has no band within 2 counts at N = %d, drift x%.3f (band %d, %.1f counts)",
               range, n, drift, at.band, at.count));
    return false;
}

// BAND reads the range and band in use, and COUNT is within 4 of 64.
void check_kept(Run& r, const std::string& what) {
    int band = r.read(kBand), count = r.read(kCount);
    r.expect(band == (r.last.range << 4 | r.last.band),
             fmt("%s: BAND reads 0x%02x with range %d, band %d in use", what.c_str(), band, r.last.range, r.last.band));
    r.expect(std::abs(count - 64) <= 4, fmt("%s: COUNT %d", what.c_str(), count));
}

// The nominal range's end band misses by about 6 counts: one move towards the target and lock.
void range_move_cold_start(Run& r, int n, bool faster) {
    const int to = kResetRange + (faster ? 1 : -1);
    const double drift = end_band_drift(r.p, n, kResetRange, faster);
    if (!placed(r, to, n, drift)) return;
    r.m.set_drift(drift);
    r.power_up(n);
    const double t0 = r.now();
    if (!r.lock_at(n, "after the range move")) return;
    const double took = r.t_locked - t0;
    r.expect(took <= kRangeLockTarget, fmt("LOCKED read %.1f us after enable, over %.0f us", took * 1e6, kRangeLockTarget * 1e6));
    int moves = r.range_moves_between(t0, r.now());
    r.expect(moves == 1 && r.last.range == to,
             fmt("%d range moves, range %d in lock, expected one move to %d", moves, r.last.range, to));
    check_kept(r, "after the range move");
    r.check_no_lor("range move");
    r.check_ratio_moves(r.t_reset, 20, n, "range move");
    r.note(fmt("drift x%.3f: range %d, band %d, COUNT %d, LOCKED read %.1f us after enable", drift, r.last.range,
               r.last.band, r.read(kCount), took * 1e6));
}

// A calibration starts in the range the last one kept: CTRL.start at the same drift moves no range.
void range_kept_for_start(Run& r) {
    const int n = 20;
    const double drift = end_band_drift(r.p, n, kResetRange, true);
    if (!placed(r, kResetRange + 1, n, drift)) return;
    r.m.set_drift(drift);
    r.power_up(n);
    if (!r.lock_at(n, "before the start")) return;
    const int range = r.last.range;
    r.expect(range == kResetRange + 1, fmt("range %d in lock before the start", range));
    const double t0 = r.now();
    r.set_ctrl(kEnable | kStart);
    r.expect(r.wait_state(kSearch, 5e-6), fmt("no search after CTRL.start (%s)", r.seen().c_str()));
    if (!r.lock_at(n, "after the start")) return;
    r.expect(r.band_changes_between(t0, r.now()) > 0, "no band moved in the search after CTRL.start");
    int moves = r.range_moves_between(t0, r.now());
    r.expect(moves == 0 && r.last.range == range, fmt("%d range moves after the start, range %d", moves, r.last.range));
    check_kept(r, "after the start");
    r.note(fmt("searched and locked again in range %d, band %d", r.last.range, r.last.band));
}

// Locks at `from` with the ring scaled by `drift` and checks the range in lock, then scales the ring by
// `drift_after`, writes `to` and waits for the new lock; false, with a miss, when a step does not come.
bool lock_then_write(Run& r, int from, int to, double drift, double drift_after, int range_in_lock, double& t_write) {
    r.m.set_drift(drift);
    r.power_up(from);
    if (!r.lock_at(from, "before the write")) return false;
    r.expect(r.last.range == range_in_lock, fmt("range %d in lock before the write", r.last.range));
    r.m.set_drift(drift_after);
    t_write = r.now();
    r.expect(r.write(kRatio, to), fmt("RATIO write %d refused", to));
    if (!r.wait_taken(to, 30e-6)) {
        r.miss(fmt("ratio %d not taken within 30 us (%s)", to, r.seen().c_str()));
        return false;
    }
    return r.lock_at(to, "after the write");
}

// Calibrated in the fast range at N = 20, then at N = 10 with the fast range's band 15 7 to 16% fast: the
// new search starts in the fast range and moves once, to the nominal one.
void range_left_then_slower(Run& r) {
    const int from = 20, to = 10, fast = kResetRange + 1;
    const double drift = end_band_drift(r.p, from, kResetRange, true);
    const double drift_after = end_band_drift(r.p, to, fast, false);
    if (!placed(r, fast, from, drift) || !placed(r, kResetRange, to, drift_after)) return;
    double t_write = 0;
    if (!lock_then_write(r, from, to, drift, drift_after, fast, t_write)) return;
    std::vector<RangeMove> after;
    for (const RangeMove& c : r.range_moves)
        if (c.t > t_write) after.push_back(c);
    r.expect(after.size() == 1 && after[0].from == fast && after[0].to == kResetRange,
             fmt("%zu range moves after the write, range %d in lock, expected one from %d to %d", after.size(), r.last.range,
                 fast, kResetRange));
    if (!after.empty())
        r.expect(r.band_changes_between(t_write, after[0].t - 1e-9) > 0, "no band counted in the fast range before the move");
    check_kept(r, "after the write");
    r.check_ratio_moves(t_write, from, to, "range left from N = 20");
    r.check_no_lor("range left from N = 20");
    r.note(fmt("drift x%.3f then x%.3f: locked at N = %d in range %d, band %d", drift, drift_after, to, r.last.range,
               r.last.band));
}

// Left in the slow range by a calibration at N = 10, a calibration at N = 20 with band 0 of the nominal
// range 10% slow moves twice, through the nominal range to the fast one, and locks.
void range_two_moves(Run& r) {
    const int from = 10, to = 20;
    const double drift = end_band_drift(r.p, from, kResetRange, false);
    const double drift_after = end_band_drift(r.p, to, kResetRange, true);
    if (!placed(r, kResetRange - 1, from, drift) || !placed(r, kResetRange + 1, to, drift_after)) return;
    double t_write = 0;
    if (!lock_then_write(r, from, to, drift, drift_after, kResetRange - 1, t_write)) return;
    std::string path = fmt("%d", kResetRange - 1);
    for (const RangeMove& c : r.range_moves)
        if (c.t > t_write) path += fmt(" -> %d", c.to);
    r.expect(path == fmt("%d -> %d -> %d", kResetRange - 1, kResetRange, kResetRange + 1),
             "ranges after the write " + path + ", expected one step at a time to the fast range");
    check_kept(r, "after two moves");
    r.check_no_lor("two range moves");
    r.note(fmt("ranges %s, locked at N = %d on band %d", path.c_str(), to, r.last.band));
}

// After a move to the fast range the ring drifts so that the fast range's band 15 runs fast at vcm by
// `off`: the range never moves back. Within the end band's 8 counts the band is kept and the loop locks
// on it; beyond them the calibration fails.
void range_never_back(Run& r, const Timeline& timeline, double drift, double off, bool locks) {
    const int n = 20, fast = kResetRange + 1;
    if (!timeline.ok || timeline.t_range < 0) {
        r.miss("no range move in the timeline: " + timeline.why);
        return;
    }
    const double drift_after = (1 + off) * n * r.p.fref / ring_freq(r.p, fast, kBands - 1, r.p.vcm, 0);
    r.m.set_drift(drift);
    r.power_up(n);
    r.run_to(timeline.t_range + 2 * r.tref);
    r.expect(r.last.range == fast, fmt("range %d after the move", r.last.range));
    r.m.set_drift(drift_after);
    const double t_change = r.now();
    const std::string what = fmt("the fast range's band 15 %.1f%% fast", 100 * off);
    if (locks) {
        r.lock_at(n, what);
    } else {
        bool failed = r.poll([](int state, int status) { return state == kCalFailState && (status & kCalFail); }, kLockTimeout);
        r.expect(failed, fmt("no CAL_FAIL with %s (%s)", what.c_str(), r.seen().c_str()));
    }
    int moves = r.range_moves_between(t_change, r.now());
    r.expect(moves == 0 && r.last.range == fast, fmt("%d range moves after the move to the fast range, range %d", moves, r.last.range));
    r.expect(r.last.band == kBands - 1, fmt("band %d kept, band 15 expected", r.last.band));
    r.note(fmt("drift x%.3f then x%.3f: %s in range %d, band %d, COUNT %d", drift, drift_after, locks ? "locked" : "CAL_FAIL",
               r.last.range, r.last.band, r.read(kCount)));
}

// The fast range's band 0 runs 10% slow at vcm (a slow die at the top ratio): the band is kept within
// the end band's 8 counts and the loop locks on it.
void end_band_slow_locks(Run& r) {
    const int n = 20, fast = kResetRange + 1;
    const double drift = 0.9 * n * r.p.fref / ring_freq(r.p, fast, 0, r.p.vcm, 0);
    r.m.set_drift(drift);
    r.power_up(n);
    if (!r.lock_at(n, "slow die")) return;
    r.expect(r.last.range == fast && r.last.band == 0, fmt("range %d, band %d in lock", r.last.range, r.last.band));
    r.note(fmt("drift x%.3f: locked in range %d, band %d, COUNT %d", drift, r.last.range, r.last.band, r.read(kCount)));
}

// The fast range's band 0 kept 10% slow at vcm (within the end band's 8 counts) on a ring whose band 0
// no longer tunes: vint rails, and the calibration ends in CAL_FAIL after the second search, never locked.
void end_band_out_of_reach(Run& r) {
    const int n = 20, fast = kResetRange + 1;
    Params q = r.p;
    for (double& f : q.ring_f[fast][0].y) f = ring_freq(r.p, fast, 0, r.p.vcm, 0);
    const double drift = 0.9 * n * r.p.fref / ring_freq(r.p, fast, 0, r.p.vcm, 0);
    Run run(q);
    run.m.set_drift(drift);
    run.power_up(n);
    bool seen_lock = false;
    bool flagged = wait_cal_fail(run, seen_lock);
    r.expect(flagged, fmt("CAL_FAIL not flagged (%s)", run.seen().c_str()));
    r.expect(!seen_lock, "lock claimed on a band that can't reach");
    r.expect(run.last.range == fast && run.last.band == 0, fmt("range %d, band %d at CAL_FAIL", run.last.range, run.last.band));
    r.expect(run.read(kStatus2) & kSearchRetry, "CAL_FAIL without a second search");
    r.expect(!run.last.en_pump, "pumps on in CAL_FAIL");
    r.note(fmt("drift x%.3f: CAL_FAIL at %.1f us, COUNT %d", drift, run.now() * 1e6, run.read(kCount)));
}

// A RATIO write during the search in the fast range restarts at PRESET, in the range in use.
void ratio_in_second_search(Run& r, const Timeline& timeline, double drift) {
    const int from = 20, to = 15;
    if (!timeline.ok || timeline.t_range < 0) {
        r.miss("no range move in the timeline: " + timeline.why);
        return;
    }
    r.m.set_drift(drift);
    r.power_up(from);
    r.run_to(0.5 * (timeline.t_range + timeline.t_close));
    r.expect(r.last.range == kResetRange + 1 && r.last.preset && !r.last.en_pump,
             fmt("range %d, preset %d, en_pump %d at the write", r.last.range, r.last.preset, r.last.en_pump));
    const double t_write = r.now();
    r.expect(r.write(kRatio, to), fmt("RATIO write %d refused", to));
    if (!r.wait_taken(to, 30e-6)) {
        r.miss(fmt("ratio %d not taken within 30 us (%s)", to, r.seen().c_str()));
        return;
    }
    if (!r.lock_at(to, "after the write")) return;
    r.expect(r.seen_state(kPreset, t_write, r.now()), "no PRESET read after the write");
    r.expect(r.band_changes_between(t_write, r.now()) > 0, "no search after the write");
    check_kept(r, "after the write");
    r.check_ratio_moves(t_write, from, to, "write in the second search");
    r.check_no_lor("write in the second search");
    r.note(fmt("written %.2f us after the range move, locked at N = %d in range %d, band %d",
               (t_write - timeline.t_range) * 1e6, to, r.last.range, r.last.band));
}

// Cold starts at N = 15 over a fine sweep of the ring's drift. At vint = vcm the target lies between the
// slowest band still faster than it and the next band: the kept band is one of those two, it is the
// nearer within the rounding of the two 64-cycle counts (one count each), and COUNT is its count.
void search_nearest_band(Run& r) {
    const int n = 15, points = 41;
    double worst = 0;
    for (int k = 0; k < points; ++k) {
        const double drift = 0.90 + 0.20 * k / (points - 1);
        Model m(r.p);
        m.set_drift(drift);
        m.reset();
        m.write(kRatio, n);
        m.write(kCtrl, kEnable);
        const double t0 = m.now();
        int state = 0;
        while (m.now() - t0 < kLockTimeout && state != kLockedState && state != kCalFailState) {
            m.run_for(kPoll);
            state = m.read(kState) & 0xf;
        }
        std::vector<double> counts;
        for (int b = 0; b < kBands; ++b)
            counts.push_back(64 * drift * ring_freq(r.p, kResetRange, b, r.p.vcm, 0) / (n * r.p.fref));
        const logiccheck::Bracket pair = logiccheck::bracket(counts, 64);
        const int kept = m.outputs().band, range = m.outputs().range, count = m.read(kCount);
        const double excess = logiccheck::bracket_excess(counts, pair, kept, 64);
        const bool in_pair = kept == pair.faster || kept == pair.slower;
        if (in_pair) worst = std::max(worst, excess);
        r.expect(state == kLockedState && range == kResetRange && in_pair && excess < 2 && std::fabs(count - counts[kept]) < 1,
                 fmt("drift x%.3f: state %s, range %d, band %d kept (%.1f counts, COUNT %d), target between bands %d and %d "
                     "(%.1f and %.1f counts)",
                     drift, state_name(state), range, kept, counts[kept], count, pair.faster, pair.slower,
                     counts[pair.faster], counts[pair.slower]));
    }
    r.note(fmt("%d cold starts at drift x0.90..1.10, kept band at most %.2f counts further off than the nearer of the pair",
               points, worst));
}

// Manual mode runs no search, so it never sets cal_done: lock is LOCKED read and held for 2 us.
bool manual_lock(Run& r, const std::string& what) {
    if (!r.wait_locked(kLockTimeout)) {
        r.miss(fmt("%s: no lock within %.0f us (%s)", what.c_str(), kLockTimeout * 1e6, r.seen().c_str()));
        return false;
    }
    r.run(2e-6);
    int state = r.state();
    r.expect(state == kLockedState, fmt("%s: lock did not hold for 2 us (state %s)", what.c_str(), state_name(state)));
    return state == kLockedState;
}

// Manual range and band in one BAND write, then a write of range 3 refused with nothing changed.
void manual_range_band(Run& r) {
    const int n = 20, range = kResetRange + 1;
    const LoopPoint op = operating_point(r.p, range, n * r.p.fref, kDefaultCodeInt, kDefaultCodeProp);
    if (op.band < 0) {
        r.miss(fmt("case not set up: no band of range %d reaches %d MHz", range, n * 40));
        return;
    }
    const int value = range << 4 | op.band;
    r.expect(r.write(kBand, value), fmt("BAND write 0x%02x refused", value));
    r.set_ctrl(kEnable | kManual);
    const double t0 = r.now();
    if (!manual_lock(r, "manual range and band")) return;
    r.expect(r.last.range == range && r.last.band == op.band,
             fmt("range %d, band %d in lock, written %d and %d", r.last.range, r.last.band, range, op.band));
    int band_reg = r.read(kBand);
    r.expect(band_reg == value, fmt("BAND reads 0x%02x, written 0x%02x", band_reg, value));
    int moves = r.band_changes_between(t0, r.now());
    r.expect(moves == 1, fmt("%d band or range moves in manual mode, expected the one in PRESET", moves));

    r.clear_flags();
    r.run(0.5e-6);
    std::array<int, 8> before{};
    for (int a = 0; a < 8; ++a) before[a] = r.read(a);
    const LogicOutputs out_before = r.last;
    const int refused = 3 << 4 | ((op.band + 1) % kBands);
    const double t_refused = r.now();
    r.expect(!r.write(kBand, refused), fmt("BAND write 0x%02x gave no pslverr", refused));
    r.run(2e-6);
    for (int a = 0; a < 8; ++a) {
        int v = r.read(a);
        r.expect(v == before[a], fmt("register %d moved 0x%02x -> 0x%02x after the refused write", a, before[a], v));
    }
    r.expect(r.last.range == out_before.range && r.last.band == out_before.band && r.last.en_pump == out_before.en_pump,
             "logic outputs moved after the refused write");
    r.expect(r.band_changes_between(t_refused, r.now()) == 0, "band or range moved after the refused write");

    // a new manual start loads the BAND register, which the refused write left alone
    r.set_ctrl(kEnable | kManual | kStart);
    r.expect(r.wait_state(kPreset, 2e-6), fmt("no PRESET after CTRL.start (%s)", r.seen().c_str()));
    if (!manual_lock(r, "manual start after the refused write")) return;
    r.expect(r.last.range == range && r.last.band == op.band,
             fmt("range %d, band %d after the manual start, expected %d and %d", r.last.range, r.last.band, range, op.band));
    r.note(fmt("range %d, band %d written and locked; 0x%02x refused", range, op.band, refused));
}

// ---- reset test ----

// Runs the logic's Icarus reset test; its one `reset_unknown = N` line is the figure.
logiccheck::ResetResult reset_test() {
    FILE* pipe = popen("make -s --no-print-directory reset-test 2>&1", "r");
    if (!pipe) {
        logiccheck::ResetResult r;
        r.why = "cannot start make reset-test";
        return r;
    }
    std::string out;
    char buf[512];
    while (std::fgets(buf, sizeof buf, pipe)) out += buf;
    int status = pclose(pipe);
    logiccheck::ResetResult r = logiccheck::parse_reset_test(out, WIFEXITED(status) ? WEXITSTATUS(status) : 128);
    if (!r.ok) r.why += "\n" + out.substr(0, 1000);
    return r;
}

}  // namespace

// An argument runs only the cases whose names contain it, without the reset test (development runs).
int main(int argc, char** argv) {
    std::string only = argc > 1 ? argv[1] : "";
    const auto wall0 = std::chrono::steady_clock::now();

    if (only.empty()) {
        logiccheck::ResetResult reset = reset_test();
        if (!reset.ok) {
            std::fprintf(stderr, "logicbench: %s\n", reset.why.c_str());
            return 1;
        }
        std::printf("reset_unknown = %d\n", reset.unknown);
        std::fflush(stdout);
    }

    Params p;
    try {
        p = nominal();
    } catch (const std::exception& e) {
        std::fprintf(stderr, "logicbench: no nominal parameters: %s\n", e.what());
        return 1;
    }
    const Reach extremes = reach(p);

    std::vector<Case> cases;
    for (int n : {10, 15, 16, 20})
        cases.push_back({fmt("cold_start_n%d", n), [n](Run& r) { cold_start(r, n); }});
    // The reference at 37.5 and 62.5% duty at every ratio, with the ring as fitted and at 80 and 75% of
    // it, where the search at N = 20 passes bands of 512 to 612 MHz: there divtap's short period of 8
    // cycles is shorter than the longer reference phase while the limit would be one edge on evenly
    // spaced edges (the logic as landed flags there, and at 70%, and never locks at N = 20).
    for (double drift : {1.0, 0.8, 0.75})
        for (int n = 10; n <= 20; ++n)
            for (double duty : {0.375, 0.625})
                cases.push_back({fmt("cold_start_duty%03.0f_n%d%s", 1000 * duty, n, drift == 1.0 ? "" : fmt("_ring%.0fpct", 100 * drift).c_str()),
                                 [n, duty, drift](Run& r) { cold_start_duty(r, n, duty, drift); }});

    // above every band at N = 20, below every band at N = 10
    const double d_high = 0.9 * 20 * p.fref / extremes.fmax, d_low = 1.1 * 10 * p.fref / extremes.fmin;
    cases.push_back({"cal_fail_above_bands", [d_high](Run& r) { calibration_fails(r, 20, d_high, kResetRange + 1); }});
    cases.push_back({"cal_fail_below_bands", [d_low](Run& r) { calibration_fails(r, 10, d_low, kResetRange - 1); }});
    cases.push_back({"cal_fail_bias_startup_sweep", [extremes](Run& r) { cal_fail_bias_sweep(r, extremes); }});

    for (int n : {20, 10})
        cases.push_back({fmt("edge_sweep_n%d", n), [n](Run& r) { edge_sweep(r, n); }});
    for (int n : {20, 10}) {
        const std::string at = n == 20 ? "" : "_n10";
        cases.push_back({"held_2pct_fast" + at, [n](Run& r) { held_off(r, +0.02, n); }});
        cases.push_back({"held_2pct_slow" + at, [n](Run& r) { held_off(r, -0.02, n); }});
    }

    std::map<int, Timeline> timelines;
    for (int n : {10, 15, 16, 20}) timelines[n] = cold_timeline(p, n);
    const Timeline& timeline = timelines[20];
    auto lor_case = [&](const std::string& name, double t, bool pumps, bool keeps) {
        LorPlan plan{t, pumps, keeps, 20};
        cases.push_back({name, [plan](Run& r) {
                             r.power_up(plan.ratio);
                             lor_at(r, plan);
                         }});
    };
    if (timeline.ok) {
        const double tr = 1.0 / p.fref;
        // the last edge seen is the one that ends BIAS
        lor_case("lor_bias_end", timeline.t_preset + 0.5 * tr, false, false);
        lor_case("lor_preset", timeline.t_preset + 0.5e-6, false, false);
        // the first trial counts from the end of PRESET, with no band move before it
        lor_case("lor_during_search_trial0", timeline.switches[0] - 20 * tr, false, false);
        for (std::size_t k = 0; k < timeline.switches.size(); ++k) {
            double next = k + 1 < timeline.switches.size() ? timeline.switches[k + 1] : timeline.t_close;
            lor_case(fmt("lor_during_search_switch%zu", k + 1), timeline.switches[k] + 0.5 * tr, false, false);
            lor_case(fmt("lor_during_search_trial%zu", k + 1), 0.5 * (timeline.switches[k] + next), false, false);
        }
        lor_case("lor_close", timeline.t_close + 0.5 * tr, true, false);
        lor_case("lor_acquire", 0.5 * (timeline.t_close + timeline.t_lock - kPoll), true, true);
        lor_case("lor_locked", timeline.t_lock + 3e-6, true, true);
    } else {
        std::string why = timeline.why;
        cases.push_back({"lor_timeline", [why](Run& r) { r.miss("no timeline for the loss-of-reference cases: " + why); }});
    }
    cases.push_back({"lor_holdover", [](Run& r) { lor_in_holdover(r); }});
    cases.push_back({"lor_status_locked", [](Run& r) { lor_status_locked(r); }});
    cases.push_back({"lor_status_acquire_end", [](Run& r) { lor_status_acquire_end(r); }});

    // Current range: a move each way, then the reference lost at the move and in the search after it
    cases.push_back({"range_move_faster_n20", [](Run& r) { range_move_cold_start(r, 20, true); }});
    cases.push_back({"range_move_slower_n10", [](Run& r) { range_move_cold_start(r, 10, false); }});
    cases.push_back({"range_kept_for_start", [](Run& r) { range_kept_for_start(r); }});
    cases.push_back({"range_left_then_slower", [](Run& r) { range_left_then_slower(r); }});
    cases.push_back({"range_two_moves_up", [](Run& r) { range_two_moves(r); }});
    cases.push_back({"manual_range_band", [](Run& r) { manual_range_band(r); }});
    cases.push_back({"search_nearest_band", [](Run& r) { search_nearest_band(r); }});
    for (bool faster : {true, false}) {
        const int n = faster ? 20 : 10;
        const double drift = end_band_drift(p, n, kResetRange, faster);
        const Timeline moved = cold_timeline(p, n, drift > 0 ? drift : 1.0);
        const std::string way = faster ? "faster" : "slower";
        auto lor_range_case = [&](const std::string& name, double t) {
            LorPlan plan{t, false, false, n};
            cases.push_back({name, [plan, drift](Run& r) {
                                 r.m.set_drift(drift);
                                 r.power_up(plan.ratio);
                                 lor_at(r, plan);
                             }});
        };
        std::vector<double> after;
        for (double t : moved.switches)
            if (t > moved.t_range) after.push_back(t);
        if (!moved.ok || moved.t_range < 0 || after.size() < 2) {
            std::string why = moved.ok ? fmt("%zu band switches after the range move", after.size()) : moved.why;
            cases.push_back({"lor_range_move_" + way, [why](Run& r) { r.miss("no range move in the timeline: " + why); }});
            continue;
        }
        const double tr = 1.0 / p.fref;
        lor_range_case("lor_range_move_" + way, moved.t_range + 0.5 * tr);
        lor_range_case("lor_second_search_trial_" + way, 0.5 * (after[0] + after[1]));
        lor_range_case("lor_second_search_final_" + way, 0.5 * (after.back() + moved.t_close));
        if (faster) {
            cases.push_back({"ratio_write_second_search_20_to_15",
                             [moved, drift](Run& r) { ratio_in_second_search(r, moved, drift); }});
            cases.push_back({"range_never_back", [moved, drift](Run& r) { range_never_back(r, moved, drift, 0.125, true); }});
            cases.push_back({"end_band_slow_locks", [](Run& r) { end_band_slow_locks(r); }});
            cases.push_back({"end_band_out_of_reach", [](Run& r) { end_band_out_of_reach(r); }});
            cases.push_back({"range_never_back_cal_fail",
                             [moved, drift](Run& r) { range_never_back(r, moved, drift, 0.20, false); }});
        }
    }

    // Ratio 10 pending from OFF, the reference stopped one to four cycles before PRESET. Earlier stops
    // fall before the detector is armed and raise no flag.
    const Timeline& timeline_10 = timelines[10];
    if (timeline_10.ok) {
        const double t_preset = timeline_10.t_preset;
        for (int k = 1; k <= 4; ++k)
            cases.push_back({fmt("lor_bias_end_ratio_pending_%d", k),
                             [t_preset, k](Run& r) { lor_ratio_pending(r, t_preset, k, 10); }});
    } else {
        std::string why = timeline_10.why;
        cases.push_back({"lor_bias_end_ratio_pending", [why](Run& r) { r.miss("no timeline at N = 10: " + why); }});
    }

    const std::vector<std::pair<int, int>> pairs = {{10, 20}, {20, 10}, {15, 16}, {16, 15}};
    for (At at : {At::Off, At::Bias, At::Preset, At::SearchFirst, At::SearchLast, At::Close, At::Acquire,
                  At::Locked, At::Holdover, At::CalFail})
        for (auto [from, to] : pairs) {
            const Timeline* t = &timelines[from];
            cases.push_back({fmt("ratio_%s_%d_to_%d", at_name(at), from, to),
                             [at, from, to, t](Run& r) { ratio_write(r, at, from, to, *t); }});
        }
    for (auto [from, to] : std::vector<std::pair<int, int>>{{10, 20}, {20, 10}, {15, 16}, {16, 15}})
        cases.push_back({fmt("ratio_jump_lor_%d_to_%d", from, to), [from, to](Run& r) { ratio_jump_lor(r, from, to); }});
    for (int v : {9, 21, 0, 31})
        cases.push_back({fmt("ratio_invalid_%d", v), [v](Run& r) { invalid_ratio(r, v); }});
    cases.push_back({"bus_errors", [](Run& r) { bus_errors(r); }});

    const double vdd = p.vdd;
    cases.push_back({"vint_low_edge", [](Run& r) { vint_rail(r, 0.40); }});
    cases.push_back({"vint_high_edge", [vdd](Run& r) { vint_rail(r, vdd - 0.40); }});
    // calibrated cold and run hot, the reverse, and a small swing both ways, at both ends of the range
    for (int n : {20, 10}) {
        const std::string at = n == 20 ? "" : "_n10";
        cases.push_back({"drift_up_19pct" + at, [n](Run& r) { drift_ramp(r, {1.19}, n); }});
        cases.push_back({"drift_down_16pct" + at, [n](Run& r) { drift_ramp(r, {1 / 1.19}, n); }});
        cases.push_back({"drift_4pct_both_ways" + at, [n](Run& r) { drift_ramp(r, {1.04, 0.96, 1.0}, n); }});
    }

    int failures = 0, run_cases = 0;
    for (const Case& c : cases) {
        if (!only.empty() && c.name.find(only) == std::string::npos) continue;
        ++run_cases;
        Run r(p);
        try {
            c.body(r);
        } catch (const std::exception& e) {
            r.miss(std::string("model error: ") + e.what());
        }
        r.check_range_moves();
        if (r.misses.empty()) {
            std::string notes;
            for (const std::string& n : r.notes) notes += (notes.empty() ? "" : "; ") + n;
            std::printf("pass %s: %s\n", c.name.c_str(), notes.empty() ? "ok" : notes.c_str());
        } else {
            ++failures;
            std::string text;
            for (const std::string& m : r.misses) text += (text.empty() ? "" : "; ") + m;
            std::printf("miss %s: %s\n", c.name.c_str(), text.c_str());
        }
        std::fflush(stdout);
    }

    double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - wall0).count();
    std::printf("cases = %d\n", run_cases);
    std::printf("failures = %d\n", failures);
    std::fprintf(stderr, "logicbench: %d cases in %.0f s\n", run_cases, wall);
    return 0;
}
