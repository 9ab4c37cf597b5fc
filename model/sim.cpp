// Event engine: reference, detector, pumps, filter, ring, divider and the logic's clocks.
#include "engine.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace mallard {

namespace {

const double kNever = std::numeric_limits<double>::infinity();
const double kMaxSub = 0.5e-9;        // longest stretch of one quadrature

// 3-point Gauss-Legendre on [0, 1]
const double kGx[3] = {0.5 - 0.5 * std::sqrt(0.6), 0.5, 0.5 + 0.5 * std::sqrt(0.6)};
const double kGw[3] = {5.0 / 18, 8.0 / 18, 5.0 / 18};

// divclk = !mo3: high for N - 4 - (N mod 4) ring cycles of each count (40% at N = 10, 80% at N = 20)
int high_cycles_of(int n) { return n - 4 - (n % 4); }

}  // namespace

Model::Impl::Impl(const Params& params, std::unique_ptr<Logic> l) : p(params), logic(std::move(l)) {
    tref = 1.0 / p.fref;
    t_ref_next = tref / 4;
    start_count(count_len, 0);
    t_pclk_next = tpclk / 2;
    fs.vint = 0;
    fs.vcm = 0;
    fs.vdiff = 0;
}

// A count of len ring cycles starts; the divider is at_phase cycles into it. divtap's edges come at
// the fitted number of cycles before the count's end.
void Model::Impl::start_count(int len, double at_phase) {
    const Params::TapEdges& e = p.tap_edges(len);
    if (e.rise.empty() || e.rise.size() != e.fall.size()) throw std::runtime_error("model: divtap's edges are not in the parameters");
    taps.clear();
    for (int c : e.rise) taps.push_back({double(len - c), true});
    for (int c : e.fall) taps.push_back({double(len - c), false});
    for (const TapToggle& x : taps)
        if (!(x.at > 0 && x.at < len)) throw std::runtime_error("model: a divtap edge outside its count");
    std::sort(taps.begin(), taps.end(), [](const TapToggle& a, const TapToggle& b) { return a.at < b.at; });
    tap_next = 0;
    while (tap_next < taps.size() && taps[tap_next].at <= at_phase) ++tap_next;
}

double Model::Impl::freq_at(const FilterState& s, double time) const {
    if (!ring_on) return 0;
    double f = drift * ring_freq(p, out.range, out.band, s.vint, s.vdiff);
    if (t_range_move >= 0) {
        const Curve& c = p.range_move[move_from][move_to];
        const double since = time - t_range_move;
        if (!c.empty() && since >= 0 && since < c.x.back()) f *= c.at(since);
    }
    return f;
}

// Phase of the ring between events. The filter's state is exact at any time (filter_step); the
// ring's phase is the integral of f(vint(t), vdiff(t)) by 3-point Gauss-Legendre over stretches of at
// most 0.5 ns, which is exact for the quadratic and smooth exponential parts to far below a
// femtosecond at these time constants. A ring milestone (end of count, divclk's fall, a divtap toggle)
// inside a stretch is found by Newton steps on the same quadrature.
void Model::Impl::advance(double t_end) {
    while (t < t_end) {
        bool up_on = up && out.en_pump, dn_on = dn && out.en_pump;
        FilterInputs fi;
        fi.preset = out.preset;
        fi.vcm_target = out.en_bias ? p.vcm : 0.0;
        fi.i_int = pump_current(p.int_up, p.int_dn, out.icp_int, up_on, dn_on, fs.vint);
        fi.i_prop = pump_current(p.prop_up, p.prop_dn, out.icp_prop, up_on, dn_on, fs.vcm + fs.vdiff);
        if (vint_forced) fi.i_int = 0;

        double h = std::min(kMaxSub, t_end - t);
        FilterState s0 = fs;
        auto f_at = [&](double tau) { return freq_at(filter_step(p, s0, fi, tau), t + tau); };
        auto integral = [&](double tau) {
            double sum = 0;
            for (int k = 0; k < 3; ++k) sum += kGw[k] * f_at(kGx[k] * tau);
            return sum * tau;
        };

        // cycles to the next milestone
        double to_count = count_len - phase;
        double to_fall = divclk_fall_pending ? high_cycles - phase : kNever;
        double to_tap = tap_next < taps.size() ? taps[tap_next].at - phase : kNever;
        double need = std::min({to_count, to_fall, to_tap});

        double dphi = ring_on ? integral(h) : 0.0;
        bool hit = ring_on && dphi >= need;
        if (hit) {
            double tau = std::min(h, need / std::max(f_at(0), 1.0));
            for (int it = 0; it < 20; ++it) {
                double err = integral(tau) - need;
                double step = err / std::max(f_at(tau), 1.0);
                tau = std::clamp(tau - step, 0.0, h);
                if (std::fabs(step) < 1e-16) break;
            }
            h = tau;
            dphi = need;
        }

        fs = filter_step(p, s0, fi, h);
        if (vint_forced) fs.vint = vint_force;
        t += h;
        phase += dphi;

        if (hit) {
            const double eps = 1e-9;
            if (to_tap - need < eps) {
                delayed.push_back({t + p.t_div, 1, taps[tap_next].level});
                ++tap_next;
            }
            if (divclk_fall_pending && to_fall - need < eps) {
                divclk_fall_pending = false;
                delayed.push_back({t + p.t_div, 0, false});
            }
            if (to_count - need < eps) {
                phase = 0;
                count_len = next_len;
                high_cycles = high_cycles_of(count_len);
                start_count(count_len, 0);
                divclk_fall_pending = true;
                delayed.push_back({t + p.t_div, 0, true});
            }
            std::stable_sort(delayed.begin(), delayed.end(), [](const Delayed& a, const Delayed& b) { return a.t < b.t; });
            return;  // the new delayed edge may come before t_end
        }
    }
}

void Model::Impl::sync_outputs() {
    LogicOutputs o = logic->outputs();
    bool bias_rise = o.en_bias && !out.en_bias;
    bool bias_fall = !o.en_bias && out.en_bias;
    bool pump_fall = !o.en_pump && out.en_pump;
    if (have_outputs && (o.band != out.band || o.range != out.range)) bands.push_back(t);
    if (have_outputs && o.range != out.range) {
        t_range_move = t;
        move_from = std::clamp(out.range, 0, kRanges - 1);
        move_to = std::clamp(o.range, 0, kRanges - 1);
    }
    if (have_outputs && o.ratio != out.ratio) ratios.push_back({t, out.ratio, o.ratio, in.divclk});
    if (o.lor && !out.lor) lors.push_back(t);
    have_outputs = true;
    out = o;
    if (bias_rise) t_bias_ready = t + p.t_bias;
    if (bias_fall) { ring_on = false; t_bias_ready = -1; }
    if (pump_fall) { up = dn = false; t_reset_end = -1; }
}

void Model::Impl::eval_logic() {
    in.late = late;
    bool wen = out.vwin_en;
    in.vlo = wen && fs.vint < p.vwin_lo;
    in.vhi = wen && fs.vint > p.vwin_hi;
    logic->eval(in);
    sync_outputs();
}

void Model::Impl::pfd_rise(bool is_ref, double when) {
    if (!out.en_pump) return;
    if (is_ref && !up) up = true, t_up = when;
    if (!is_ref && !dn) dn = true, t_dn = when;
    if (up && dn && t_reset_end < 0) t_reset_end = when + p.t_reset;
}

// One event time: everything due at t, in a fixed order.
void Model::Impl::process_events() {
    const double due = t + 1e-15;

    if (t_bias_ready >= 0 && t_bias_ready <= due) {
        t_bias_ready = -1;
        ring_on = out.en_bias;
    }

    if (t_reset_end >= 0 && t_reset_end <= due) {
        // zero-skew charge beyond the (up - dn) overlap, as an instant charge
        double vprop = fs.vcm + fs.vdiff;
        double q_int = p.q0_int + q_trim_int - pump_current(p.int_up, p.int_dn, out.icp_int, true, true, fs.vint) * p.t_reset;
        double q_prop = p.q0_prop - pump_current(p.prop_up, p.prop_dn, out.icp_prop, true, true, vprop) * p.t_reset;
        if (!vint_forced) fs.vint += q_int / p.c1;
        fs.vdiff += q_prop / p.c2;
        fs.vcm += q_prop / p.c3;
        late = (t_reset_end - std::min(t_up, t_dn)) > p.t_late;
        up = dn = false;
        t_reset_end = -1;
        eval_logic();
    }

    while (!delayed.empty() && delayed.front().t <= due) {
        Delayed d = delayed.front();
        delayed.pop_front();
        if (d.what == 1) {
            in.divtap = d.level;
            eval_logic();
        } else if (d.level) {
            in.divclk = true;
            divs.push_back(t);
            pfd_rise(false, t);
            eval_logic();
        } else {
            in.divclk = false;
            eval_logic();
            next_len = std::clamp(out.ratio, 10, 31);
        }
    }

    if (ref_running && t_ref_next <= due) {
        in.refclk = true;
        refs.push_back(t);
        t_ref_fall = t + ref_duty * tref;
        t_ref_next += tref;
        if (stop_after_rise) {
            stop_after_rise = false;
            ref_running = false;
            t_ref_fall = -1;
        }
        pfd_rise(true, t);
        eval_logic();
    }
    if (t_ref_fall >= 0 && t_ref_fall <= due) {
        t_ref_fall = -1;
        in.refclk = false;
        eval_logic();
    }

    if (t_pclk_next <= due) {
        t_pclk_next += tpclk / 2;
        bool rising = !in.pclk;
        if (rising) {
            if (bus.active && bus.phase == 2) {
                bus.rdata = logic->prdata();
                bus.done = true;
                bus.phase = 3;
                bus.err = out.pslverr;
            }
            in.pclk = true;
        } else {
            in.pclk = false;
            if (bus.active) {
                if (bus.phase == 0) {
                    in.psel = true, in.penable = false;
                    in.paddr = bus.addr, in.pwdata = bus.data, in.pwrite = bus.write;
                    bus.phase = 1;
                } else if (bus.phase == 1) {
                    in.penable = true;
                    bus.phase = 2;
                } else if (bus.phase == 3) {
                    in.psel = in.penable = false;
                    bus.active = false;
                }
            }
        }
        eval_logic();
    }

    if (observer) observer({t, fs.vint, fs.vcm + fs.vdiff, fs.vcm, freq_at(fs, t), out.range, out.band, out});
}

void Model::Impl::run_for(double dt) {
    const double t_stop = t + dt;
    while (t < t_stop) {
        double tn = t_stop;
        if (ref_running) tn = std::min(tn, t_ref_next);
        if (t_ref_fall >= 0) tn = std::min(tn, t_ref_fall);
        if (t_reset_end >= 0) tn = std::min(tn, t_reset_end);
        if (t_bias_ready >= 0) tn = std::min(tn, t_bias_ready);
        if (!delayed.empty()) tn = std::min(tn, delayed.front().t);
        tn = std::min(tn, t_pclk_next);
        advance(tn);
        process_events();
    }
}

// ---- Model, common to both logic kinds ----

Model::~Model() = default;

void Model::run_for(double seconds) { impl_->run_for(seconds); }

bool Model::run_until(const std::function<bool()>& pred, double timeout) {
    const double t_stop = impl_->t + timeout;
    while (impl_->t < t_stop) {
        if (pred()) return true;
        impl_->run_for(std::min(impl_->tref / 8, t_stop - impl_->t));
    }
    return pred();
}

double Model::now() const { return impl_->t; }

void Model::reset() {
    impl_->in.rst_n = false;
    impl_->eval_logic();
    impl_->run_for(4 * impl_->tpclk);
    impl_->in.rst_n = true;
    impl_->eval_logic();
    impl_->run_for(4 * impl_->tpclk);
}

namespace {
void bus_transfer(Model::Impl& m, bool write, int addr, int data) {
    if (m.bus.active) throw std::logic_error("bus transfer while one is running");
    m.bus = Model::Impl::Bus{};
    m.bus.active = true;
    m.bus.write = write;
    m.bus.addr = addr & 0xf;
    m.bus.data = data & 0xff;
    double timeout = m.t + 20 * m.tpclk;
    while (m.bus.active) {
        if (m.t > timeout) throw std::runtime_error("register transfer did not complete");
        m.run_for(m.tpclk / 2);
    }
}
}  // namespace

bool Model::write(int addr, int data) {
    bus_transfer(*impl_, true, addr, data);
    return !impl_->bus.err;
}

int Model::read(int addr) {
    bus_transfer(*impl_, false, addr, 0);
    return impl_->bus.rdata & 0xff;
}

void Model::Impl::stop_reference(Model::Hold hold) {
    if (!ref_running || stop_after_rise) return;
    if (hold == Model::Hold::Low) {
        ref_running = false;
        t_first_missing = t_ref_next;
    } else if (t_ref_fall >= 0) {
        ref_running = false;
        t_first_missing = t_ref_fall;
        t_ref_fall = -1;
    } else {
        stop_after_rise = true;
        t_first_missing = t_ref_next + ref_duty * tref;
    }
}

void Model::Impl::restart_reference() {
    stop_after_rise = false;
    if (ref_running) return;
    ref_running = true;
    t_ref_next = t + tref;
    if (in.refclk) t_ref_fall = t + (1 - ref_duty) * tref;
}

void Model::stop_reference(Hold hold) { impl_->stop_reference(hold); }

void Model::restart_reference() { impl_->restart_reference(); }

void Model::set_reference_duty(double duty) {
    if (!(duty > 0 && duty < 1)) throw std::invalid_argument("reference duty must lie between 0 and 1");
    impl_->ref_duty = duty;
}

void Model::phase_step(double seconds) { impl_->t_ref_next += seconds; }

void Model::frequency_step(double ratio) {
    double last = impl_->refs.empty() ? impl_->t : impl_->refs.back();
    impl_->tref /= ratio;
    impl_->t_ref_next = std::max(last + impl_->tref, impl_->t);
}

double Model::first_missing_edge() const { return impl_->t_first_missing; }

void Model::force_vint(double volts) { impl_->vint_forced = true, impl_->vint_force = volts, impl_->fs.vint = volts; }
void Model::release_vint() { impl_->vint_forced = false; }
void Model::set_drift(double multiplier) { impl_->drift = multiplier; }

FilterState Model::filter() const { return impl_->fs; }
double Model::fvco() const { return impl_->freq_at(impl_->fs, impl_->t); }
const LogicOutputs& Model::outputs() const { return impl_->out; }
bool Model::late() const { return impl_->late; }

// t(div) - t(ref) for each reference edge, to the nearest divided edge (ties to the earlier); a pair
// is kept only once no later divided edge could be nearer.
const std::vector<PhaseRecord>& Model::phase_log() const {
    auto& m = *impl_;
    m.phases.clear();
    for (double tr : m.refs) {
        auto it = std::lower_bound(m.divs.begin(), m.divs.end(), tr);
        bool have = false;
        double best = 0;
        if (it != m.divs.begin()) best = *(it - 1), have = true;
        if (it != m.divs.end() && (!have || (*it - tr) < (tr - best))) best = *it, have = true;
        if (!have) continue;
        double err = best - tr;
        if (tr + std::fabs(err) > m.t) continue;
        m.phases.push_back({tr, err});
    }
    return m.phases;
}

const std::vector<RatioChange>& Model::ratio_log() const { return impl_->ratios; }
const std::vector<double>& Model::ref_edges() const { return impl_->refs; }
const std::vector<double>& Model::div_edges() const { return impl_->divs; }
std::vector<double> Model::band_changes() const { return impl_->bands; }
const std::vector<double>& Model::lor_flags() const { return impl_->lors; }
void Model::on_event(std::function<void(const Sample&)> observer) { impl_->observer = std::move(observer); }

// ---- Seeded step run ----

std::vector<double> step_response(const Params& p, const StepSeed& seed, StepKind kind, double amount,
                                  int edges) {
    LogicOutputs o;
    o.en_bias = o.en_pump = true;
    o.preset = false;
    o.range = seed.range;
    o.band = seed.band;
    o.icp_int = seed.code_int;
    o.icp_prop = seed.code_prop;
    o.ratio = seed.n;

    const double f0 = ring_freq(p, seed.range, seed.band, seed.vint, seed.vprop - seed.vcm);
    if (!(f0 > 0)) throw std::runtime_error("step run: the ring's fit gives no frequency at the seed");

    // The seed is a locked transistor loop, so its phase error is the loop's static offset. The model's
    // own offset differs (the transistors' is not explained by the pumps' zero-skew charge, LR-10), so
    // the integral path gets the charge per comparison that makes the seed's error its equilibrium.
    const double err0 = seed.phase_err;
    const int ci = std::clamp(seed.code_int, 0, kCodes - 1);
    const double q_skew = err0 > 0 ? p.int_up[ci].at(seed.vint) * err0 : p.int_dn[ci].at(seed.vint) * err0;
    const double q_trim = -(p.q0_int + q_skew);

    auto run = [&](double drift, double step, int count) {
        Model::Impl m(p, std::make_unique<FixedLogic>(o));
        m.out = o;
        m.have_outputs = true;
        m.ring_on = true;
        m.q_trim_int = q_trim;
        m.fs = {seed.vint, seed.vprop - seed.vcm, seed.vcm};
        m.count_len = m.next_len = seed.n;
        m.high_cycles = high_cycles_of(seed.n);
        m.tpclk = 1e-3;  // no bus in this run
        m.t_pclk_next = kNever;
        m.drift = drift;
        const double f = drift * f0;

        // start 2 ns before the earlier of the two edges; the count ends t_div before the divided edge
        const double t0 = 0;
        m.t = std::min(t0, t0 + err0) - 2e-9;
        m.t_ref_next = t0;
        const double t_count_end = t0 + err0 - p.t_div;
        m.phase = seed.n - f * (t_count_end - m.t);
        m.divclk_fall_pending = false;
        if (m.phase < 0) throw std::runtime_error("step run: phase error too large for the seed");
        m.start_count(seed.n, m.phase);

        m.run_for(t0 - m.t + 1e-12);
        if (m.refs.empty()) throw std::runtime_error("step run: the seed's reference edge was not reached");
        if (kind == StepKind::Phase) {
            m.t_ref_next += step;
        } else {
            m.tref /= (1.0 + step);
            m.t_ref_next = t0 + m.tref;
        }
        m.run_for((count + 1.5) * m.tref);

        std::vector<double> out;
        for (double tr : m.refs) {
            if (tr <= t0 + 1e-12) continue;
            auto it = std::lower_bound(m.divs.begin(), m.divs.end(), tr);
            double best = 0;
            bool have = false;
            if (it != m.divs.begin()) best = *(it - 1), have = true;
            if (it != m.divs.end() && (!have || (*it - tr) < (tr - best))) best = *it, have = true;
            if (!have) throw std::runtime_error("step run: no divided edge");
            out.push_back(best - tr);
            if (int(out.size()) == count) break;
        }
        if (int(out.size()) < count) throw std::runtime_error("step run: fewer reference edges than asked");
        return out;
    };

    // Frequency trim: the locked loop's mean frequency is N fref, so the ring's fit is scaled until the
    // model, left without a step, holds the seed's error. The transistors' frequency over a few ns before
    // the seed is only the start: it is read over part of a period, and the proportional path's pulse
    // moves the ring within one.
    const int hold = 12;
    auto wander = [&](double drift) {
        auto e = run(drift, 0.0, hold);
        double mean = 0;
        for (int k = hold - 4; k < hold; ++k) mean += e[k] / 4;
        return mean - err0;
    };
    double d0 = seed.fvco > 0 ? seed.fvco / f0 : 1.0, d1 = d0 * (1 + 1e-4);
    double g0 = wander(d0), g1 = wander(d1);
    for (int it = 0; it < 8 && std::fabs(g1) > 0.05e-12 && g1 != g0; ++it) {
        double d2 = d1 - g1 * (d1 - d0) / (g1 - g0);
        d0 = d1, g0 = g1;
        d1 = d2, g1 = wander(d1);
    }
    if (!(std::fabs(g1) <= 1e-12))
        throw std::runtime_error("step run: no ring trim holds the seed's phase error (" + std::to_string(g1 * 1e12) + " ps left)");

    return run(d1, amount, edges);
}

}  // namespace mallard
