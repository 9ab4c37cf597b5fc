// Phase noise by source at the locked point: ring ISF from charge kicks, device noise from .noise.
//
// ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
// here is an estimate built from simulated sensitivities and small-signal noise at frozen bias points.
// Spectra are one-sided: S_i in A^2/Hz, S_phi in rad^2/Hz, L = S_phi / 2 single sideband.
#include "noise.hpp"
#include "textfile.hpp"

#include <algorithm>
#include <array>
#include <chrono>
#include <cmath>
#include <complex>
#include <fstream>
#include <map>
#include <sstream>
#include <thread>
#include <mutex>

namespace mallard {

const std::vector<std::string> kNoiseSources = {"ring", "pump_int", "pump_prop", "res", "gm_int",
                                                "gm_prop", "bias", "buffer"};

namespace {

using textfile::fmt;

const char* kRingNodes[6] = {"p1", "n1", "p2", "n2", "p3", "n3"};

// kicks
const double kSettle = 10e-9;     // s before the first kick: bias, vprop and the ring's swing settle
const double kKickQ = 3e-15;      // C, about 5% of a node's swing charge
const double kKickWidth = 10e-12; // s, triangle
const int kKicksP = 20, kKicksN = 20;
const int kSegments2q = 3;        // transients of the 2q train, side by side
// Kicks are 4 + 0.382 periods apart, so their phases step by the golden ratio's fraction and spread
// evenly over the cycle for any small error in the period estimate. A kick's shift is read from 2
// periods on, when the ring's swing has recovered.
const double kSpacing = 4.3819660112501051, kSettleAfter = 2.0, kWindow = 1.8;

const int kPhases = 24;           // frozen points of the cycle
const char* kNoiseSweep = "dec 5 1e3 1e9";
const double kTopHz = 1e9;

std::string level(const FitSetup& s, int band, int k) { return fmt("%g", ((band >> (3 - k)) & 1) * s.vdd); }

struct Kick {
    std::string node;
    double t, q;
};

// p1 and n1 in turn, each `delays[k]` later than its place in the train
std::vector<Kick> kicks(double period, double spacing, double q, const std::vector<double>& delays = {}) {
    std::vector<Kick> out;
    for (int k = 0; k < kKicksP + kKicksN; ++k) {
        const double late = k < int(delays.size()) ? delays[k] : 0.0;
        out.push_back({k % 2 == 0 ? "p1" : "n1", kSettle + k * spacing * period + late, q});
    }
    return out;
}

std::string pwl(const std::vector<Kick>& ks, const std::string& node) {
    std::string s = "pwl(0 0";
    for (const Kick& k : ks) {
        if (k.node != node) continue;
        const double peak = 2 * k.q / kKickWidth;
        s += " " + fmt("%.6g", k.t) + " 0 " + fmt("%.6g", k.t + kKickWidth / 2) + " " + fmt("%.6g", peak) + " " +
             fmt("%.6g", k.t + kKickWidth) + " 0";
    }
    return s + ")";
}

const char* kIsfSignals = "v(clkout) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(ictl) v(xbuf.ro) v(xbuf.rb) v(xbuf.c1) "
                          "v(xbuf.c2) v(xbuf.d1) v(divck)";

std::string isf_deck(const FitSetup& s, int range, int band, double vint, double period, const std::vector<Kick>& ks, double t_end,
                     const std::string& file) {
    std::string d = deck_head(s, "ring impulse sensitivity: charge kicks into p1 and n1 at the locked point");
    d += osc_assembly(s, "vvint vint 0 dc " + fmt("%.5f", vint), range);
    d += "ikp 0 p1 " + pwl(ks, "p1") + "\n";
    d += "ikn 0 n1 " + pwl(ks, "n1") + "\n";
    d += std::string(".save ") + kIsfSignals + "\n.control\nset wr_singlescale\nset wr_vecnames\n";
    for (int k = 0; k < 4; ++k) d += "alter " + std::string(kBandSources[k]) + " dc = " + level(s, band, k) + "\n";
    // 200 steps a period
    const std::string step = fmt("%.4g", period / 200);
    d += "tran " + step + " " + fmt("%.9g", t_end) + " 0 " + step + "\n";
    d += "wrdata " + file + " " + kIsfSignals + "\necho fit_done = 1\nquit 0\n.endc\n.end\n";
    return d;
}

double last_before(const std::vector<double>& e, double x) {
    auto it = std::lower_bound(e.begin(), e.end(), x);
    if (it == e.begin()) throw FitError("noise: no edge before " + fmt("%.4g", x) + " s");
    return *(it - 1);
}

// periodic linear interpolation of y(x), x in [0, 1) sorted
double periodic_at(const std::vector<std::pair<double, double>>& pts, double x) {
    x -= std::floor(x);
    const std::size_t n = pts.size();
    for (std::size_t k = 0; k < n; ++k) {
        const auto& a = pts[k];
        const auto& b = pts[(k + 1) % n];
        double xa = a.first, xb = b.first + (k + 1 == n ? 1.0 : 0.0);
        double xx = x < xa ? x + 1 : x;
        if (xx >= xa && xx <= xb) return a.second + (b.second - a.second) * (xx - xa) / (xb - xa);
    }
    return pts.front().second;
}

// log-log interpolation of a positive spectrum, clamped at the ends
double spectrum_at(const std::vector<double>& f, const std::vector<double>& s, double x) {
    if (x <= f.front()) return s.front();
    if (x >= f.back()) return s.back();
    auto it = std::upper_bound(f.begin(), f.end(), x);
    std::size_t k = std::size_t(it - f.begin());
    const double w = std::log(x / f[k - 1]) / std::log(f[k] / f[k - 1]);
    return std::exp(std::log(s[k - 1]) + w * (std::log(s[k]) - std::log(s[k - 1])));
}

NoiseSpectrum read_spectrum(const std::string& path, const std::string& column) {
    DataTable t = read_table(path);
    NoiseSpectrum out;
    out.f = t.cols[0];
    for (double v : t.col(column)) {
        if (!(v > 0)) throw FitError(path + ": a noise density that is not positive");
        out.s.push_back(v * v);
    }
    if (out.f.size() < 10 || out.f.back() < 0.99 * kTopHz) throw FitError(path + ": the noise sweep is short");
    return out;
}

std::string noise_cmd(const std::string& out_node, const std::string& input, const std::string& file, bool every_device) {
    // plots are numbered across the run: with every earlier plot gone the densities are noise1
    // a summary every point (the trailing 1) makes ngspice keep each device's share
    std::string d = "destroy all\nnoise v(" + out_node + ") " + input + " " + kNoiseSweep + (every_device ? " 1" : "") + "\n";
    if (every_device) d += "setplot noise1\nwrdata " + file + " all\n";
    else d += "wrdata " + file + " noise1.onoise_spectrum\n";
    return d + "destroy all\n";
}

// held node with a 1 Ohm current sense: v(s<name>) = current into the node from the circuit
std::string hold(const std::string& tag, const std::string& node, double v) {
    return "vh" + tag + " " + node + " 0 dc " + fmt("%.6f", v) + "\nhs" + tag + " s" + tag + " 0 vh" + tag + " 1\n";
}

// ---- ring: the six nodes and ictl held at frozen points of the cycle ----

std::string ring_deck(const FitSetup& s, int band, double ictl, const std::vector<std::array<double, 6>>& v) {
    std::string d = deck_head(s, "ring device noise into p1 and n1 at frozen points of the cycle");
    d += "vdd vdd 0 {vdd}\n";
    for (int k = 0; k < 4; ++k) d += std::string(kBandSources[k]) + " b" + std::to_string(3 - k) + " 0 " + level(s, band, k) + "\n";
    std::map<std::string, std::string> nets = {{"ictl", "ictl"}, {"b3", "b3"}, {"b2", "b2"}, {"b1", "b1"}, {"b0", "b0"},
                                               {"vdd", "vdd"}, {"vss", "0"}};
    for (const char* n : kRingNodes) nets[n] = n;
    d += cell_instance(s, "xring", "ring", nets);
    d += "vhctl ictl 0 dc " + fmt("%.6f", ictl) + "\n";
    for (int j = 0; j < 6; ++j) d += hold(kRingNodes[j], kRingNodes[j], v[0][j]);
    d += "vnin nin 0 dc 0 ac 1\nrnin nin 0 1k\n";
    d += ".control\nset wr_singlescale\nset wr_vecnames\n";
    for (std::size_t k = 0; k < v.size(); ++k) {
        for (int j = 0; j < 6; ++j) d += "alter vh" + std::string(kRingNodes[j]) + " dc = " + fmt("%.6f", v[k][j]) + "\n";
        d += noise_cmd("sp1", "vnin", "ring_noise_p1_" + std::to_string(k) + ".txt", false);
        d += noise_cmd("sn1", "vnin", "ring_noise_n1_" + std::to_string(k) + ".txt", false);
    }
    return d + "echo fit_done = 1\nquit 0\n.endc\n.end\n";
}

// ---- ictl: the assembly with ictl held at its running mean; every device's share ----

std::string ictl_deck(const FitSetup& s, int range, int band, double vint, double ictl) {
    std::string d = deck_head(s, "current noise into ictl at the locked bias, by device");
    d += osc_assembly(s, "vvint vint 0 dc " + fmt("%.5f", vint), range);
    d += "vvd vprop vcm dc 0\n";
    d += hold("ctl", "ictl", ictl);
    // The ring's own operating point is its unstable balance at mid-rail, which gmin and source stepping
    // miss without rshunt's 1 GOhm; from mid-rail Newton lands on it at once.
    d += ".nodeset";
    for (const char* n : kRingNodes) d += std::string(" v(") + n + ")={vdd / 2}";
    d += "\n";
    d += "vnin nin 0 dc 0 ac 1\nrnin nin 0 1k\n";
    d += ".control\nset wr_singlescale\nset wr_vecnames\n";
    for (int k = 0; k < 4; ++k) d += "alter " + std::string(kBandSources[k]) + " dc = " + level(s, band, k) + "\n";
    // the transconductances into the held node, for the ring's current gain
    d += "op\nlet i0 = i(vhctl)\necho ictl_i0 = $&i0\n";
    d += "alter vvint dc = " + fmt("%.5f", vint + 0.01) + "\nop\nlet i1 = i(vhctl)\necho ictl_i_vint = $&i1\n";
    d += "alter vvint dc = " + fmt("%.5f", vint) + "\nalter vvd dc = 0.01\nop\nlet i2 = i(vhctl)\necho ictl_i_vprop = $&i2\n";
    d += "alter vvd dc = 0\n";
    d += noise_cmd("sctl", "vnin", "ictl_noise.txt", true);
    return d + "echo fit_done = 1\nquit 0\n.endc\n.end\n";
}

// ---- pumps on (reset pulse), both outputs held; R alone with its ends held ----

std::string pump_deck(const FitSetup& s, double vint, double vcm, int code_int, int code_prop) {
    std::string d = deck_head(s, "pump and filter resistor noise at the locked bias");
    d += "vdd vdd 0 {vdd}\nven en 0 {vdd}\n";
    d += kNominalRange;
    d += cell_instance(s, "xbias", "bias", {{"en", "en"}, {"range1", "range1"}, {"range0", "range0"}, {"ib_cpi", "ib_cpi"},
                                           {"ib_cpp", "ib_cpp"}, {"ib_gmi", "ib_gmi"}, {"ib_gmp", "ib_gmp"}, {"imin", "ictl"},
                                           {"vcm", "vcm"}, {"vdd", "vdd"}, {"vss", "0"}});
    d += "vict ictl 0 {vdd - 0.8}\nvgi vgi 0 " + fmt("%.5f", vint) + "\n";
    d += cell_instance(s, "xgmi", "gm_int", {{"vint", "vgi"}, {"ictl", "ictl"}, {"ibias", "ib_gmi"}, {"vdd", "vdd"}, {"vss", "0"}});
    d += cell_instance(s, "xgmp", "gm_prop", {{"vprop", "vcm"}, {"vcm", "vcm"}, {"ictl", "ictl"}, {"ibias", "ib_gmp"}, {"vdd", "vdd"}, {"vss", "0"}});
    auto bit = [&](int code, int b) { return (code >> b & 1) ? std::string("vdd") : std::string("0"); };
    auto pump = [&](const std::string& name, const std::string& out, const std::string& ibias, int code) {
        return cell_instance(s, name, "chargepump", {{"up", "vdd"}, {"upb", "0"}, {"dn", "vdd"}, {"dnb", "0"}, {"out", out},
                                                     {"ibias", ibias}, {"c2", bit(code, 2)}, {"c1", bit(code, 1)},
                                                     {"c0", bit(code, 0)}, {"vdd", "vdd"}, {"vss", "0"}});
    };
    d += pump("xcpi", "outi", "ib_cpi", code_int) + pump("xcpp", "outp", "ib_cpp", code_prop);
    d += hold("int", "outi", vint) + hold("prop", "outp", vcm);
    d += cell_instance(s, "xlf", "loopfilter", {{"vint", "fint"}, {"vprop", "fprop"}, {"vcm", "fcm"}, {"preset", "0"},
                                               {"vdd", "vdd"}, {"vss", "0"}});
    d += "vfint fint 0 dc " + fmt("%.5f", vint) + "\nvfcm fcm 0 dc " + fmt("%.5f", vcm) + "\n" + hold("res", "fprop", vcm);
    d += "vnin nin 0 dc 0 ac 1\nrnin nin 0 1k\n";
    d += ".nodeset v(xbias.pg)={vdd - 1.09} v(xbias.nd)=0.63 v(vcm)={vdd / 2}\n.options rshunt=1e12\n";
    d += ".control\nset wr_singlescale\nset wr_vecnames\n";
    d += noise_cmd("sint", "vnin", "pump_int_noise.txt", false);
    d += noise_cmd("sprop", "vnin", "pump_prop_noise.txt", false);
    d += noise_cmd("sres", "vnin", "res_noise.txt", false);
    return d + "echo fit_done = 1\nquit 0\n.endc\n.end\n";
}

// ---- output buffer: every node held at the instant one stage's output crosses mid-swing ----

const char* kBufNodes[9] = {"p3", "n3", "xbuf.ro", "xbuf.rb", "xbuf.c1", "xbuf.c2", "clkout", "xbuf.d1", "divck"};
// the clkout chain for a rising clkout: ro falls, c1 rises, c2 falls, clkout rises
struct Stage {
    const char* node;
    const char* column;
    bool rising;
};
const Stage kStages[4] = {{"xbuf.ro", "v(xbuf.ro)", false}, {"xbuf.c1", "v(xbuf.c1)", true},
                          {"xbuf.c2", "v(xbuf.c2)", false}, {"clkout", "v(clkout)", true}};

std::string buffer_deck(const FitSetup& s, const std::vector<std::array<double, 9>>& v) {
    std::string d = deck_head(s, "output buffer noise at each stage's crossing");
    d += "vdd vdd 0 {vdd}\n";
    d += cell_instance(s, "xbuf", "outbuf", {{"inp", "p3"}, {"inn", "n3"}, {"out", "clkout"}, {"divck", "divck"},
                                             {"vdd", "vdd"}, {"vss", "0"}});
    for (int j = 0; j < 9; ++j) d += hold("b" + std::to_string(j), kBufNodes[j], v[0][j]);
    d += "vnin nin 0 dc 0 ac 1\nrnin nin 0 1k\n";
    d += ".control\nset wr_singlescale\nset wr_vecnames\n";
    for (int k = 0; k < 4; ++k) {
        for (int j = 0; j < 9; ++j) d += "alter vhb" + std::to_string(j) + " dc = " + fmt("%.6f", v[k][j]) + "\n";
        int j = 0;
        while (std::string(kBufNodes[j]) != kStages[k].node) ++j;
        const std::string tag = "b" + std::to_string(j);
        d += "op\nlet ib = i(vh" + tag + ")\necho buffer_i" + std::to_string(k) + " = $&ib\n";
        d += noise_cmd("s" + tag, "vnin", "buffer_noise_" + std::to_string(k) + ".txt", false);
    }
    return d + "echo fit_done = 1\nquit 0\n.endc\n.end\n";
}

}  // namespace

double NoiseSpectrum::at(double x) const { return spectrum_at(f, s, x); }

double respaced_kicks(const std::vector<double>& x, double spacing) {
    if (x.size() < 2) throw FitError("ISF: fewer than two kicks to respace");
    const double step = spacing - std::floor(spacing);
    double walk = 0;
    for (std::size_t k = 1; k < x.size(); ++k) {
        double d = x[k] - x[k - 1] - step;
        walk += d - std::round(d);
    }
    return spacing - walk / double(x.size() - 1);
}

KickLinearity kick_linearity(const std::vector<KickPoint>& once, const std::vector<KickPoint>& twice, double rms,
                             double max_dx) {
    if (!(rms > 0) || !std::isfinite(rms)) throw FitError("ISF linearity: the 1q ISF's rms is not positive");
    if (once.size() != twice.size()) throw FitError("ISF linearity: the 1q and 2q trains differ in length");
    if (once.size() < 3) throw FitError("ISF linearity: fewer than three kicks");
    std::map<std::string, std::vector<std::pair<double, double>>> curve;
    for (const auto* train : {&once, &twice})
        for (const KickPoint& k : *train)
            if (!std::isfinite(k.gamma) || !(k.x >= 0 && k.x < 1))
                throw FitError("ISF linearity: a kick at x = " + fmt("%.4g", k.x) + " with Gamma " + fmt("%.4g", k.gamma));
    for (const KickPoint& k : once) curve[k.node].push_back({k.x, k.gamma});
    for (auto& [node, c] : curve) {
        if (c.size() < 3) throw FitError("ISF linearity: fewer than three 1q kicks into " + node);
        std::sort(c.begin(), c.end());
    }

    KickLinearity out;
    double worst = -1;
    for (std::size_t k = 0; k < once.size(); ++k) {
        const KickPoint &a = once[k], &b = twice[k];
        if (a.node != b.node) throw FitError("ISF linearity: kick " + std::to_string(k) + " went into " + a.node + " and " + b.node);
        const double dx = b.x - a.x - std::round(b.x - a.x);
        if (std::fabs(dx) > max_dx)
            throw FitError("ISF linearity: kick " + std::to_string(k) + " landed " + fmt("%.3f", dx) + " of a period from its 1q pair");
        const auto& c = curve.at(a.node);
        const double at_b = a.gamma + periodic_at(c, b.x) - periodic_at(c, a.x);
        const double d = std::fabs(b.gamma - at_b);
        if (d > worst) worst = d, out.worst = k;
    }
    out.share = worst / rms;
    return out;
}

KickShift kick_shift(const std::vector<double>& rise, const std::vector<double>& fall, double tc, double period) {
    // unknowns: a_rise, a_fall, b, c (a period drifting linearly), D
    const int n = 5;
    double a[n][n + 1] = {};
    int used[2] = {0, 0};
    for (int pol = 0; pol < 2; ++pol) {
        const auto& e = pol == 0 ? rise : fall;
        // Edges are counted in whole periods from this polarity's last edge before the kick. Rounding x
        // itself would miscount by one period where the edges sit near half a period from the kick and
        // the kick or the drift carries the later ones across.
        double ref = 0;
        for (double t : e)
            if ((t - tc) / period < -0.1) ref = (t - tc) / period;
        for (std::size_t m = 0; m < e.size(); ++m) {
            const double x = (e[m] - tc) / period;
            bool before = x > -kWindow - 0.1 && x < -0.1, after = x > kSettleAfter && x < kSettleAfter + kWindow;
            if (!before && !after) continue;
            // periods from the kick and times from tc keep the normal equations well scaled
            const double mm = std::round(ref) + std::round(x - ref);
            double row[n + 1] = {pol == 0 ? 1.0 : 0.0, pol == 1 ? 1.0 : 0.0, mm, mm * mm, after ? 1.0 : 0.0, e[m] - tc};
            for (int i = 0; i < n; ++i)
                for (int j = 0; j <= n; ++j) a[i][j] += row[i] * row[j];
            used[after]++;
        }
    }
    if (used[0] < 3 || used[1] < 3) throw FitError("ISF: fewer than three edges on a side of a kick at " + fmt("%.4g", tc) + " s");
    for (int c = 0; c < n; ++c) {
        int piv = c;
        for (int r = c + 1; r < n; ++r)
            if (std::fabs(a[r][c]) > std::fabs(a[piv][c])) piv = r;
        std::swap(a[c], a[piv]);
        if (std::fabs(a[c][c]) < 1e-30) throw FitError("ISF: singular edge fit");
        for (int r = 0; r < n; ++r) {
            if (r == c) continue;
            const double f = a[r][c] / a[c][c];
            for (int j = c; j <= n; ++j) a[r][j] -= f * a[c][j];
        }
    }
    return {a[4][n] / a[4][4], a[2][n] / a[2][2]};
}

std::map<std::string, NoiseSpectrum> noise_by_instance(const std::string& path, const std::map<std::string, std::string>& groups) {
    DataTable t = read_table(path);
    std::vector<std::string> devices;
    for (const auto& n : t.names)
        if (n.rfind("onoise", 0) == 0 && n != "onoise_spectrum") devices.push_back(n);
    std::sort(devices.begin(), devices.end());
    std::map<std::string, NoiseSpectrum> out;
    for (const auto& g : groups) out[g.second] = {t.cols[0], std::vector<double>(t.cols[0].size(), 0.0)};
    std::vector<double> sum(t.cols[0].size(), 0.0);
    for (const auto& n : devices) {
        bool part = false;
        for (const auto& m : devices)
            if (m.size() < n.size() && n.compare(0, m.size(), m) == 0 && (n[m.size()] == '_' || n[m.size()] == '.')) part = true;
        if (part) continue;
        const auto& c = t.col(n);
        for (std::size_t k = 0; k < c.size(); ++k) sum[k] += c[k] * c[k];
        std::string lower = n;
        for (auto& ch : lower) ch = char(std::tolower(static_cast<unsigned char>(ch)));
        for (const auto& g : groups)
            if (lower.find("." + g.first + ".") != std::string::npos) {
                for (std::size_t k = 0; k < c.size(); ++k) out[g.second].s[k] += c[k] * c[k];
                break;
            }
    }
    // the devices' shares must add up to the total
    const auto& total = t.col("onoise_spectrum");
    for (std::size_t k = 0; k < total.size(); ++k)
        if (std::fabs(sum[k] - total[k] * total[k]) > 0.02 * total[k] * total[k])
            throw FitError(path + ": the devices' noise does not add up to the total at " + fmt("%.3g", t.cols[0][k]) + " Hz");
    return out;
}

PhaseNoise phase_noise(const FitSetup& s, const Params& p, const LoopPoint& op, double fout, int n, int code_int,
                       int code_prop) {
    auto say = [&](const std::string& m) { if (s.log) s.log(m); };
    PhaseNoise out;
    std::mutex lock;
    auto timed = [&](const std::string& name, const std::string& deck) {
        auto t0 = std::chrono::steady_clock::now();
        std::string log = run_deck(s, name, deck);
        double sec = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
        std::lock_guard<std::mutex> g(lock);
        out.deck_seconds.push_back({name, sec});
        say("noise deck " + name + ": " + fmt("%.1f", sec) + " s");
        return log;
    };
    // decks s.jobs at a time, in the order given; the logs by name
    auto run_all = [&](const std::vector<std::pair<std::string, std::string>>& decks) {
        std::map<std::string, std::string> logs;
        std::vector<std::string> errors;
        std::size_t next = 0;
        auto worker = [&] {
            for (;;) {
                std::size_t k;
                {
                    std::lock_guard<std::mutex> g(lock);
                    if (next >= decks.size() || !errors.empty()) return;
                    k = next++;
                }
                try {
                    std::string log = timed(decks[k].first, decks[k].second);
                    std::lock_guard<std::mutex> g(lock);
                    logs[decks[k].first] = log;
                } catch (const std::exception& e) {
                    std::lock_guard<std::mutex> g(lock);
                    errors.push_back(e.what());
                }
            }
        };
        std::vector<std::thread> pool;
        for (int j = 0; j < std::max(1, s.jobs); ++j) pool.emplace_back(worker);
        for (auto& th : pool) th.join();
        if (!errors.empty()) throw FitError(errors.front());
        return logs;
    };
    const double vcm = p.vcm;
    const double t_est = 1.0 / ring_freq(p, op.range, op.band, op.vint, 0);

    // ---- ISF: phase shift per charge kick ----
    // One kick transient: its edges, the unkicked period before the first kick, and each kick's phase,
    // Gamma and edge delay
    struct Train {
        DataTable rec;
        std::vector<double> rise, fall, p1_rise;
        double period = 0;
        std::vector<KickPoint> points;
        std::vector<double> delays, periods;
    };
    const double th = s.vdd / 2, hy = 0.1 * s.vdd;
    auto train_deck = [&](const std::string& name, const std::vector<Kick>& ks) {
        const double t_end = ks.back().t + (kSettleAfter + kWindow + 1.5) * t_est;
        return isf_deck(s, op.range, op.band, op.vint, t_est, ks, t_end, name + ".txt");
    };
    auto read_train = [&](const std::string& name, const std::vector<Kick>& ks) {
        Train tr;
        const double t_end = ks.back().t + (kSettleAfter + kWindow + 1.5) * t_est;
        tr.rec = read_table(s.dir + "/" + name + ".txt");
        const auto& tm = tr.rec.cols[0];
        if (tm.back() < t_end - 0.5 * t_est) throw FitError("ISF: the record of " + name + " ends early");
        tr.rise = crossings(tm, tr.rec.col("v(clkout)"), th, true, hy);
        tr.fall = crossings(tm, tr.rec.col("v(clkout)"), th, false, hy);
        tr.p1_rise = crossings(tm, tr.rec.col("v(p1)"), th, true, hy);

        // the unkicked period just before the first kick
        std::vector<double> quiet;
        for (double e : tr.rise)
            if (e > kSettle - 4 * t_est && e < kSettle) quiet.push_back(e);
        if (quiet.size() < 3) throw FitError("ISF: fewer than three edges before the first kick");
        tr.period = (quiet.back() - quiet.front()) / (quiet.size() - 1);

        // Gamma(x) = dphi / q, dphi = -2 pi D / T (a later edge is a phase lag), x from p1's rising crossing
        for (const Kick& k : ks) {
            const double tc = k.t + kKickWidth / 2;
            KickShift sh = kick_shift(tr.rise, tr.fall, tc, tr.period);
            double x = (tc - last_before(tr.p1_rise, tc - 0.2 * tr.period)) / sh.period;
            x -= std::floor(x);
            tr.points.push_back({k.node, x, -2 * M_PI * sh.delay / sh.period / k.q});
            tr.delays.push_back(sh.delay);
            tr.periods.push_back(sh.period);
        }
        return tr;
    };
    auto run_train = [&](const std::string& name, const std::vector<Kick>& ks) {
        timed(name, train_deck(name, ks));
        return read_train(name, ks);
    };
    auto point_lines = [](const Train& tr, double q) {
        std::string lines;
        for (const KickPoint& k : tr.points)
            lines += k.node + fmt(" %.4f", k.x) + fmt(" %.6f", k.gamma * 1e-15) + fmt(" %.2f\n", q * 1e15);
        return lines;
    };

    // The kicks' own phase shifts (the ISF's mean) walk the phases they land on. Where that leaves a
    // gap, the train is run once more with its spacing corrected for the walk seen in the first run.
    double spacing = kSpacing, gmax = 0;
    Train once;
    std::vector<std::pair<double, double>> gp, gn;
    for (int pass = 0;; ++pass) {
        once = run_train(pass == 0 ? "noise_isf" : "noise_isf_respaced", kicks(t_est, spacing, kKickQ));
        if (std::fabs(once.period * fout - 1) > 0.03)
            say("ISF: the ring runs at " + fmt("%.1f", 1e-6 / once.period) + " MHz at the locked point, not " + fmt("%.1f", fout / 1e6) + " MHz");
        gp.clear(), gn.clear();
        std::vector<double> x_order;
        for (const KickPoint& k : once.points) {
            x_order.push_back(k.x);
            (k.node == "n1" ? gn : gp).push_back({k.x, k.gamma});
        }
        double widest = 0;
        gmax = 0;
        for (auto* g : {&gp, &gn}) {
            std::sort(g->begin(), g->end());
            for (std::size_t k = 0; k < g->size(); ++k) {
                widest = std::max(widest, (k + 1 < g->size() ? (*g)[k + 1].first : (*g)[0].first + 1) - (*g)[k].first);
                gmax = std::max(gmax, std::fabs((*g)[k].second));
            }
        }
        if (widest <= 0.15) break;
        if (pass > 0) throw FitError("ISF: the kicks leave a gap of " + fmt("%.2f", widest) + " of a period");
        spacing = respaced_kicks(x_order, spacing);
        say("ISF: the kicks leave a gap of " + fmt("%.2f", widest) + " of a period; run again " + fmt("%.4f", spacing) +
            " periods apart");
    }

    // The 2q train for linearity, in segments that run beside the noise decks below. Each segment starts
    // from the same unkicked ring as the 1q train, so its first kick goes within a period of the 1q
    // train's first kick, moved by their phase difference at the local period there. Every later kick
    // is delayed by the 1q shifts before it in the segment, because the 2q kicks walk the ring twice as
    // far and would otherwise land at other phases.
    std::vector<std::pair<std::string, std::vector<Kick>>> segments;
    {
        const auto ks = kicks(t_est, spacing, kKickQ);
        for (int g = 0; g < kSegments2q; ++g) {
            const std::size_t k0 = ks.size() * g / kSegments2q, k1 = ks.size() * (g + 1) / kSegments2q;
            const double dx = once.points[k0].x - once.points[0].x;
            const double t0 = ks[0].t + (dx - std::floor(dx)) * once.periods[0];
            std::vector<Kick> seg;
            double late = 0;
            for (std::size_t k = k0; k < k1; ++k) {
                seg.push_back({ks[k].node, t0 + ks[k].t - ks[k0].t + late, 2 * kKickQ});
                late += once.delays[k];
            }
            segments.push_back({"noise_isf_2q_" + std::to_string(g), seg});
        }
    }

    const DataTable& rec = once.rec;
    const auto& tm = rec.cols[0];
    const auto& out_rise = once.rise;
    const auto& p1_rise = once.p1_rise;
    const double period = once.period;
    {
        double d2 = 0, r2 = 0;
        for (const auto& g : gn) d2 += std::pow(g.second - periodic_at(gp, g.first + 0.5), 2);
        for (const auto& g : gp) r2 += g.second * g.second;
        out.isf_symmetry = std::sqrt(d2 / gn.size()) / std::sqrt(r2 / gp.size());
    }

    // frozen points: one unkicked cycle from a p1 rising crossing
    const double e0 = last_before(p1_rise, kSettle - 1.2 * period);
    std::vector<std::array<double, 6>> ring_v(kPhases);
    std::vector<double> gamma_p(kPhases), gamma_n(kPhases);
    double ictl = 0;
    for (int k = 0; k < kPhases; ++k) {
        const double x = double(k) / kPhases, t = e0 + x * period;
        for (int j = 0; j < 6; ++j) ring_v[k][j] = meas_level(tm, rec.col(std::string("v(") + kRingNodes[j] + ")"), t);
        ictl += meas_level(tm, rec.col("v(ictl)"), t) / kPhases;
        gamma_p[k] = periodic_at(gp, x);
        gamma_n[k] = periodic_at(gn, x);
        out.gamma_rms += (gamma_p[k] * gamma_p[k] + gamma_n[k] * gamma_n[k]) / (2 * kPhases);
        out.gamma_dc += (gamma_p[k] + gamma_n[k]) / (2 * kPhases);
    }
    out.gamma_rms = std::sqrt(out.gamma_rms);

    say("ISF: " + std::to_string(gp.size()) + " kicks into p1 and " + std::to_string(gn.size()) + " into n1 of " +
        fmt("%.1f", kKickQ * 1e15) + " fC, largest " + fmt("%.4f", gmax * 1e-15) + " rad/fC, rms " +
        fmt("%.4f", out.gamma_rms * 1e-15) + " rad/fC; n1 against p1 half a period on differs by " +
        fmt("%.0f", 100 * out.isf_symmetry) + "% rms");

    // buffer: each stage's crossing on the way to the last clkout rising edge before the kicks
    std::vector<std::array<double, 9>> buf_v(4);
    std::array<double, 4> buf_window{};
    {
        const double t_out = last_before(out_rise, kSettle - 0.3 * period);
        for (int k = 0; k < 4; ++k) {
            const auto& v = rec.col(kStages[k].column);
            auto e = crossings(tm, v, th, kStages[k].rising, hy);
            const double tk = last_before(e, t_out + 1e-15);
            if (t_out - tk > period / 2) throw FitError(std::string("buffer: no crossing of ") + kStages[k].node + " before clkout's edge");
            for (int j = 0; j < 9; ++j) buf_v[k][j] = meas_level(tm, rec.col(std::string("v(") + kBufNodes[j] + ")"), tk);
            // noise counts while the node travels from its rail to mid-swing: half its 20-80% time over 0.6
            auto lo = crossings(tm, v, 0.2 * s.vdd, kStages[k].rising, 0.05 * s.vdd);
            auto hi = crossings(tm, v, 0.8 * s.vdd, kStages[k].rising, 0.05 * s.vdd);
            const double t20 = kStages[k].rising ? last_before(lo, tk) : last_before(hi, tk);
            const auto& later = kStages[k].rising ? hi : lo;
            auto it = std::upper_bound(later.begin(), later.end(), tk);
            if (it == later.end()) throw FitError(std::string("buffer: ") + kStages[k].node + " has no full edge");
            buf_window[k] = 0.5 * (*it - t20) / 0.6;
        }
    }

    // ---- 2q segments and noise decks ----
    std::vector<std::pair<std::string, std::string>> decks;
    for (const auto& [name, seg] : segments) decks.push_back({name, train_deck(name, seg)});
    decks.push_back({"noise_ring", ring_deck(s, op.band, ictl, ring_v)});
    decks.push_back({"noise_ictl", ictl_deck(s, op.range, op.band, op.vint, ictl)});
    decks.push_back({"noise_pumps", pump_deck(s, op.vint, vcm, code_int, code_prop)});
    decks.push_back({"noise_buffer", buffer_deck(s, buf_v)});
    auto logs = run_all(decks);
    const std::string ictl_log = logs.at("noise_ictl"), buf_log = logs.at("noise_buffer");

    // kick linearity against the rms of the 1q ISF
    {
        Train twice;
        for (const auto& [name, seg] : segments) {
            Train part = read_train(name, seg);
            twice.points.insert(twice.points.end(), part.points.begin(), part.points.end());
        }
        textfile::write_file(s.dir + "/isf_points.txt",
                             "node x gamma_rad_per_fc q_fc\n" + point_lines(once, kKickQ) + point_lines(twice, 2 * kKickQ));
        const KickLinearity lin = kick_linearity(once.points, twice.points, out.gamma_rms);
        out.isf_linearity = lin.share;
        const KickPoint &a = once.points[lin.worst], &b = twice.points[lin.worst];
        say("ISF linearity: the 2q train against the 1q train differs by at most " + fmt("%.2f", 100 * lin.share) +
            "% of the rms, at the " + a.node + " kick " + std::to_string(lin.worst) + " (x = " + fmt("%.3f", a.x) + " and " +
            fmt("%.3f", b.x) + ", " + fmt("%.5f", a.gamma * 1e-15) + " and " + fmt("%.5f", b.gamma * 1e-15) + " rad/fC)");
    }

    // ring gain to ictl current: K_I = K_vI / G_int, G_int the short-circuit transconductance into ictl
    auto fi = deck_figures(ictl_log);
    const double g_int = std::fabs(need_figure(fi, "ictl_i_vint", "noise_ictl") - need_figure(fi, "ictl_i0", "noise_ictl")) / 0.01;
    const double g_prop = std::fabs(need_figure(fi, "ictl_i_vprop", "noise_ictl") - need_figure(fi, "ictl_i0", "noise_ictl")) / 0.01;
    if (!(g_int > 0 && g_prop > 0)) throw FitError("noise: no transconductance into ictl");
    out.k_i_hz_per_a = op.k_vi / g_int;
    say("ring gain to ictl: K_vI / G_int = " + fmt("%.4g", out.k_i_hz_per_a * 1e-12) + " MHz/uA, K_vP / G_prop = " +
        fmt("%.4g", op.k_vp / g_prop * 1e-12) + " MHz/uA");

    // ---- spectra at the table's offsets ----
    for (double f = 1e3; f <= 1.0001e8; f *= std::pow(10.0, 0.1)) out.freq.push_back(f);
    const std::size_t nf = out.freq.size();
    std::map<std::string, std::vector<double>> src;
    for (const auto& name : kNoiseSources) src[name].assign(nf, 0.0);
    out.ring_free.assign(nf, 0.0);

    // Ring, cyclostationary (x = phase over [0, 1) from p1's rising crossing; Gamma_p, Gamma_n the ISFs
    // of p1 and n1 in rad/C; S_p, S_n the current noise into p1 and n1 frozen at x):
    //   white:   S_phi(f) = 3 <Gamma_p^2 S_w,p + Gamma_n^2 S_w,n> / (2 pi f)^2
    //   flicker: S_phi(f) = 3 (<Gamma_p sqrt(S_fl,p(f))> + <Gamma_n sqrt(S_fl,n(f))>)^2 / (2 pi f)^2
    // with S_fl(f) = S(f) - S_w and S_w the level at 1 GHz, near the carrier's harmonics that fold the
    // white noise down. The three stages are taken as alike (p2, p3 as p1; n2, n3 as n1), their noise
    // independent. Flicker into a stage's p and n node is taken as fully correlated: it is for the
    // shared starved rails, and it bounds the inverters' own devices from above.
    std::vector<NoiseSpectrum> sp_p, sp_n;
    for (int k = 0; k < kPhases; ++k) {
        sp_p.push_back(read_spectrum(s.dir + "/ring_noise_p1_" + std::to_string(k) + ".txt", "noise1.onoise_spectrum"));
        sp_n.push_back(read_spectrum(s.dir + "/ring_noise_n1_" + std::to_string(k) + ".txt", "noise1.onoise_spectrum"));
    }
    double white = 0;
    for (int k = 0; k < kPhases; ++k)
        white += (gamma_p[k] * gamma_p[k] * sp_p[k].white() + gamma_n[k] * gamma_n[k] * sp_n[k].white()) / kPhases;
    std::vector<double> ring_nodes(nf), ring_uncorrelated(nf);
    for (std::size_t i = 0; i < nf; ++i) {
        const double f = out.freq[i], w2 = std::pow(2 * M_PI * f, 2);
        double fp = 0, fn = 0;
        for (int k = 0; k < kPhases; ++k) {
            fp += gamma_p[k] * std::sqrt(std::max(sp_p[k].at(f) - sp_p[k].white(), 0.0)) / kPhases;
            fn += gamma_n[k] * std::sqrt(std::max(sp_n[k].at(f) - sp_n[k].white(), 0.0)) / kPhases;
        }
        ring_nodes[i] = 3 * (white + (fp + fn) * (fp + fn)) / w2;
        ring_uncorrelated[i] = 3 * (white + fp * fp + fn * fn) / w2;
        out.ring_free[i] = ring_nodes[i];
    }

    // ictl current noise by block: S_phi(f) = K_I^2 S_i(f) / f^2 (2 pi K_I i / s in phase). The ring's
    // own ictl diode belongs to the ring.
    auto ictl_src = noise_by_instance(s.dir + "/ictl_noise.txt",
                                  {{"xgmi", "gm_int"}, {"xgmp", "gm_prop"}, {"xbias", "bias"}, {"xring", "ring"}});
    for (std::size_t i = 0; i < nf; ++i) {
        const double f = out.freq[i], k2 = std::pow(out.k_i_hz_per_a / f, 2);
        for (const char* name : {"gm_int", "gm_prop", "bias"}) src[name][i] = k2 * ictl_src[name].at(f);
        out.ring_free[i] += k2 * ictl_src["ring"].at(f);
    }
    {
        std::size_t k1 = 0;
        while (k1 + 1 < nf && out.freq[k1] < 0.999e6) ++k1;
        say("free-running ring at 1 MHz: " + fmt("%.1f", 10 * std::log10(out.ring_free[k1] / 2)) + " dBc/Hz, of which its nodes " +
            fmt("%.1f", 10 * std::log10(ring_nodes[k1] / 2)) + " dBc/Hz (white part " +
            fmt("%.1f", 10 * std::log10(3 * white / std::pow(2 * M_PI * 1e6, 2) / 2)) + " dBc/Hz; " +
            fmt("%.1f", 10 * std::log10(ring_uncorrelated[k1] / 2)) + " dBc/Hz with p and n flicker uncorrelated)");
    }

    // Loop shaping, with A the forward gain from a current into the filter to output phase:
    //   ring, ictl:  phi_out = phi / (1 + L)
    //   pump_int:    phi_out = A_I i / (1 + L),  A_I = 2 pi K_vI / (s^2 C1)
    //   pump_prop, R: phi_out = A_P i / (1 + L), A_P = 2 pi K_vP R / (s (1 + s R C2))
    // The pumps run only for the reset pulse each reference period (duty d = t_reset fref): their white
    // noise counts d times, their flicker d^2 times (the baseband of the switching waveform). R's noise
    // is the current into the held vprop (4kT/R and the resistor's flicker).
    const NoiseSpectrum pint = read_spectrum(s.dir + "/pump_int_noise.txt", "noise1.onoise_spectrum");
    const NoiseSpectrum pprop = read_spectrum(s.dir + "/pump_prop_noise.txt", "noise1.onoise_spectrum");
    const NoiseSpectrum res = read_spectrum(s.dir + "/res_noise.txt", "noise1.onoise_spectrum");
    const double duty = p.t_reset * p.fref;
    if (!(duty > 0 && duty < 0.5)) throw FitError("noise: the pumps' duty from t_reset is out of range");
    auto switched = [&](const NoiseSpectrum& sp, double f) { return duty * sp.white() + duty * duty * std::max(sp.at(f) - sp.white(), 0.0); };
    for (std::size_t i = 0; i < nf; ++i) {
        const double f = out.freq[i];
        const std::complex<double> sj(0, 2 * M_PI * f);
        const std::complex<double> l = open_loop(f, op.i_int, op.k_vi, op.i_prop, op.k_vp, p.r, p.c1, p.c2, n, p.fref);
        const double hp = std::norm(1.0 / (1.0 + l));
        const double a_i = std::norm(2 * M_PI * op.k_vi / (sj * sj * p.c1));
        const double a_p = std::norm(2 * M_PI * op.k_vp * p.r / (sj * (1.0 + sj * p.r * p.c2)));
        src["ring"][i] = out.ring_free[i] * hp;
        for (const char* name : {"gm_int", "gm_prop", "bias"}) src[name][i] *= hp;
        src["pump_int"][i] = a_i * switched(pint, f) * hp;
        src["pump_prop"][i] = a_p * switched(pprop, f) * hp;
        src["res"][i] = a_p * res.at(f) * hp;
    }

    // Buffer, per clkout stage k frozen at its crossing (I_k its charging current there, tau_k the
    // time it spends reaching mid-swing): white sigma_t^2 = S_w tau / (2 I^2) a stage, one sample an
    // edge, so S_phi = (2 pi f0)^2 2 sigma_t^2 / f0 over 0..f0/2; flicker moves every edge alike,
    // S_phi(f) = (2 pi f0)^2 S_fl(f) tau^2 / I^2. The clkout branch is outside the loop, and the
    // receiver shared with divck is taken as outside too: no loop shaping (the larger estimate).
    auto fb = deck_figures(buf_log);
    for (int k = 0; k < 4; ++k) {
        const NoiseSpectrum sp = read_spectrum(s.dir + "/buffer_noise_" + std::to_string(k) + ".txt", "noise1.onoise_spectrum");
        const double ib = std::fabs(need_figure(fb, "buffer_i" + std::to_string(k), "noise_buffer"));
        if (!(ib > 1e-6)) throw FitError(std::string("buffer: no charging current at ") + kStages[k].node + "'s crossing");
        const double tau = buf_window[k], w0 = std::pow(2 * M_PI * fout, 2);
        const double sigma2 = sp.white() * tau / (2 * ib * ib);
        for (std::size_t i = 0; i < nf; ++i)
            src["buffer"][i] += w0 * (2 * sigma2 / fout + std::max(sp.at(out.freq[i]) - sp.white(), 0.0) * tau * tau / (ib * ib));
    }

    for (const auto& name : kNoiseSources) {
        for (double v : src[name])
            if (!(v > 0) || !std::isfinite(v)) throw FitError("noise: source " + name + " has no positive spectrum");
        out.s_phi.push_back(src[name]);
    }
    say("phase noise: reference assumed noiseless; divider and detector noise not included");
    return out;
}

std::string phase_noise_table(const PhaseNoise& pn) {
    std::ostringstream o;
    o << "freq_hz total";
    for (const auto& name : kNoiseSources) o << " " << name;
    o << "\n";
    for (std::size_t i = 0; i < pn.freq.size(); ++i) {
        double total = 0;
        for (const auto& s : pn.s_phi) total += s[i];
        o << fmt("%.6e", pn.freq[i]) << " " << fmt("%.3f", 10 * std::log10(total / 2));
        for (const auto& s : pn.s_phi) o << " " << fmt("%.3f", 10 * std::log10(s[i] / 2));
        o << "\n";
    }
    return o.str();
}

}  // namespace mallard
