// loopbench: the transistor loop bench of mallard-clock (signoff command bench `loop`).
//
// Run by signoff from the project's root, once a corner, with SIGNOFF_HEADER (models, corner),
// SIGNOFF_NETLIST (the leaf cells), SIGNOFF_DIR (run folder) and SIGNOFF_VDD set. Steps:
//   1. preset: bench/osc.sp (every band at both ends of the pump's compliance) gives the band whose
//      range holds N * fref nearest its middle, and a first vint0 on the straight line between its ends;
//   2. short runs of the loop deck with the detector held reset and no reference edge refine vint0 by
//      Newton steps on the band's slope (at most four runs; the nearest must be within 2 MHz of N * fref),
//      check that the operating point is the running bias, and find the divided clock's first
//      whole-count edge; the detector is enabled before it and the reference's first edge is placed
//      kStartErr ahead of it (a phase error at start);
//   3. the closed loop (bench/loop.sp) from that band and vint0, until tstop;
//   4. measurements (tools/meas): phase error t(div) - t(ref) at the detector's flip-flop clock pins,
//      the lock error over the last 10 reference cycles, the spur and the supply power over the last
//      20 reference cycles.
// Prints `name = number` lines; progress goes to SIGNOFF_DIR/progress.txt and stderr. Exits 1 when a
// simulation fails or a figure can't be measured.
// For development runs outside sign-off only: LOOP_PRESET="band vint" skips the tuning curves, and
// LOOP_TSTOP sets the loop's stop time (default 2.5 us, the sign-off run).
#include "meas.hpp"

#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include <unistd.h>

namespace {

struct Fail : std::runtime_error {
    explicit Fail(const std::string& w) : std::runtime_error(w) {}
};

const double kFref = 40e6;             // reference frequency (Hz)
const int kN = 20;                     // ratio of the loop run
const double kStartErr = 1.2e-9;       // reference leads the first divided edge by this (s)
const std::string kRefCk = "v(xcore.xpfd.ckr)";  // detector flip-flop clock pins (after the
const std::string kDivCk = "v(xcore.xpfd.ckd)";  // identical input buffers)
const char* kLeafCells[] = {"pfd",  "chargepump", "loopfilter", "gm_int", "gm_prop", "ring",
                            "bias", "div23_tspc", "div23",      "divout", "outbuf"};

std::string env(const char* name) {
    const char* v = std::getenv(name);
    if (!v || !*v) throw Fail(std::string("environment variable ") + name + " is not set");
    return v;
}

std::string slurp(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Fail("cannot read " + path);
    std::stringstream ss;
    ss << in.rdbuf();
    return ss.str();
}

void write_file(const std::string& path, const std::string& text) {
    std::ofstream out(path);
    if (!out) throw Fail("cannot write " + path);
    out << text;
}

// A bench body with the .include lines of leaf cells dropped (the netlist supplies them).
std::string body_without_leaves(const std::string& path) {
    std::istringstream in(slurp(path));
    std::string line, out;
    while (std::getline(in, line)) {
        bool leaf = false;
        for (const char* c : kLeafCells)
            if (line == std::string(".include cells/") + c + ".spice") leaf = true;
        if (!leaf) out += line + "\n";
    }
    return out;
}

// The kit buffer that stands for the logic's input on divclk, copied out of the kit's cell library.
std::string kit_subckt(const std::string& name) {
    std::string lib = env("PDK_ROOT") + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
    std::istringstream in(slurp(lib));
    std::string line, out;
    bool on = false;
    while (std::getline(in, line)) {
        if (line.rfind(".subckt " + name + " ", 0) == 0) on = true;
        if (on) out += line + "\n";
        if (on && line.rfind(".ends", 0) == 0) return out;
    }
    throw Fail("kit cell " + name + " not found in " + lib);
}

struct Ctx {
    std::string root, dir, header, netlist, corner;
    double vdd = 0;
    int recipe = 0;  // index into kStartRecipes
    std::ofstream progress;
};

void say(Ctx& c, const std::string& msg) {
    c.progress << msg << std::endl;
    std::cerr << "loop " << c.corner << ": " << msg << std::endl;
}

// Runs ngspice on DIR/name.sp (interactive mode with no input, so that it reports the simulated time),
// returns its output. Fails on a non-zero exit or an error line.
std::string ngspice(Ctx& c, const std::string& name, const std::string& deck, double tstop) {
    write_file(c.dir + "/" + name + ".sp", deck);
    std::string cmd = "cd '" + c.dir + "' && ngspice " + name + ".sp < /dev/null 2>&1";
    FILE* p = popen(cmd.c_str(), "r");
    if (!p) throw Fail("cannot start ngspice");
    std::string out, line;
    auto t0 = std::chrono::steady_clock::now();
    double last_report = -1;
    int ch;
    while ((ch = std::fgetc(p)) != EOF) {
        if (ch == '\r' || ch == '\n') {
            if (line.find("Reference value") != std::string::npos && tstop > 0) {
                double t = std::atof(line.substr(line.find(':') + 1).c_str());
                double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
                if (wall - last_report >= 15) {
                    last_report = wall;
                    char buf[160];
                    std::snprintf(buf, sizeof buf, "%s: simulated %.3f of %.3f us (%.0f s)", name.c_str(),
                                  t * 1e6, tstop * 1e6, wall);
                    say(c, buf);
                }
            } else {
                out += line + "\n";
            }
            line.clear();
        } else {
            line += static_cast<char>(ch);
        }
    }
    int rc = pclose(p);
    write_file(c.dir + "/" + name + ".log", out);
    if (rc != 0) throw Fail("ngspice " + name + ".sp exited with status " + std::to_string(rc) + " (see " + name + ".log)");
    std::istringstream in(out);
    while (std::getline(in, line)) {
        if (line.rfind("Error", 0) == 0 || line.find("error:") != std::string::npos ||
            line.find("Timestep too small") != std::string::npos || line.find("simulation(s) aborted") != std::string::npos)
            throw Fail("ngspice " + name + ".sp: " + line);
    }
    return out;
}

// name = number lines of an ngspice run's output.
std::map<std::string, double> figures(const std::string& out) {
    std::map<std::string, double> f;
    std::regex re(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$)");
    std::istringstream in(out);
    std::string line;
    std::smatch m;
    while (std::getline(in, line))
        if (std::regex_match(line, m, re)) f[m[1]] = std::stod(m[2]);
    return f;
}

double need(const std::map<std::string, double>& f, const std::string& k, const std::string& what) {
    auto it = f.find(k);
    if (it == f.end()) throw Fail(what + " printed no " + k);
    return it->second;
}

std::string deck_head(Ctx& c, const std::string& title) {
    std::string s = "* " + title + " (written by tools/loopbench)\n";
    s += slurp(c.header) + "\n";
    s += slurp(c.netlist) + "\n";
    return s;
}

std::string band_params(Ctx& c, int band) {
    char buf[200];
    std::snprintf(buf, sizeof buf, ".param bv3=%g bv2=%g bv1=%g bv0=%g\n", (band >> 3 & 1) * c.vdd,
                  (band >> 2 & 1) * c.vdd, (band >> 1 & 1) * c.vdd, (band & 1) * c.vdd);
    return buf;
}

struct Preset {
    int band;
    double vint, fmhz;
    double slope;  // dF/dvint of the band (MHz/V), for the first refining step
};

// Step 1: band from the tuning curves, then vint by secant steps on that band.
Preset find_preset(Ctx& c) {
    const double target = kN * kFref / 1e6;  // MHz
    say(c, "preset: tuning curves of every band");
    auto f = figures(ngspice(c, "osc", deck_head(c, "tuning curves") + body_without_leaves(c.root + "/bench/osc.sp"), 0));
    const double vlo = 0.4, vhi = c.vdd - 0.45;
    int best = -1;
    double best_score = 1e9;
    for (int b = 0; b < 16; ++b) {
        double lo = need(f, "band" + std::to_string(b) + "_flo_mhz", "osc");
        double hi = need(f, "band" + std::to_string(b) + "_fhi_mhz", "osc");
        if (target < lo || target > hi) continue;
        double score = std::fabs(target - 0.5 * (lo + hi)) / (hi - lo);
        if (score < best_score) best_score = score, best = b;
    }
    if (best < 0) throw Fail("no band reaches " + std::to_string(target) + " MHz");
    double flo = need(f, "band" + std::to_string(best) + "_flo_mhz", "osc");
    double fhi = need(f, "band" + std::to_string(best) + "_fhi_mhz", "osc");
    // first guess: straight line between the band's two ends; refined in the loop's own configuration
    double v = vlo + (target - flo) * (vhi - vlo) / (fhi - flo);
    char buf[160];
    std::snprintf(buf, sizeof buf, "preset: band %d, first vint %.4f V", best, v);
    say(c, buf);
    return {best, v, 0.0, (fhi - flo) / (vhi - vlo)};
}

// Operating-point recipes, tried in this order until the operating point is the running bias: the
// detector, the dynamic divider latches and the buffer chains can leave Newton on a state with every
// inverter at mid-rail and the bias dead (seen at ff_cold); holding the whole ring and both buffer
// outputs at logic levels during the operating point only (released at t = 0) avoids it.
const char* kStartRecipes[] = {
    "",
    ".ic v(xcore.p2)={vdd} v(xcore.n2)=0 v(xcore.p3)=0 v(xcore.n3)={vdd} v(xcore.divck)=0 v(clkout)=0\n",
};

std::string loop_deck(Ctx& c, const Preset& p, double ten, double tref0, double tstop, const std::string& wr) {
    char buf[300];
    std::snprintf(buf, sizeof buf, ".param vint0=%.5f ten=%.6g tref0=%.6g tstop=%.6g tmax=25p\n", p.vint, ten,
                  tref0, tstop);
    std::string s = deck_head(c, "closed loop") + kit_subckt("sky130_fd_sc_hd__buf_2") + band_params(c, p.band) + buf;
    s += body_without_leaves(c.root + "/bench/loop.sp");
    s += kStartRecipes[c.recipe];
    s += ".save v(refin) v(divclk) v(clkout) v(vdd) i(vdd) " + kRefCk + " " + kDivCk +
         " v(xcore.vint) v(xcore.vprop) v(xcore.vcm)\n";
    s += ".control\nset wr_singlescale\nset wr_vecnames\nrun\n";
    s += "wrdata " + wr + " v(divclk) v(clkout) v(vdd) i(vdd) " + kRefCk + " " + kDivCk +
         " v(xcore.vint) v(xcore.vprop) v(xcore.vcm)\nquit 0\n.endc\n.end\n";
    return s;
}

int run() {
    Ctx c;
    c.root = ".";
    c.dir = env("SIGNOFF_DIR");
    c.header = env("SIGNOFF_HEADER");
    c.netlist = env("SIGNOFF_NETLIST");
    c.corner = env("SIGNOFF_CORNER");
    c.vdd = std::atof(env("SIGNOFF_VDD").c_str());
    if (!(c.vdd > 1.0 && c.vdd < 2.5)) throw Fail("SIGNOFF_VDD out of range");
    {
        char cwd[4096];
        if (!getcwd(cwd, sizeof cwd)) throw Fail("getcwd failed");
        c.root = cwd;
    }
    c.progress.open(c.dir + "/progress.txt");
    write_file(c.dir + "/.spiceinit",
               "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '" +
                   c.root + "' )\n");
    auto t_start = std::chrono::steady_clock::now();

    // LOOP_PRESET="band vint" skips the search (for development runs outside sign-off).
    Preset p;
    if (const char* fixed = std::getenv("LOOP_PRESET")) {
        std::istringstream in(fixed);
        if (!(in >> p.band >> p.vint) || p.band < 0 || p.band > 15) throw Fail("LOOP_PRESET is not \"band vint\"");
        p.fmhz = 0;
        p.slope = 200;  // MHz/V, a typical band's slope, for the first refining step
        say(c, "preset given by LOOP_PRESET");
    } else {
        p = find_preset(c);
    }

    // Step 2: runs with the detector held reset and no reference edge refine vint0 (below). The divider
    // starts from its operating-point state, so its first periods may be short; the first edge that ends
    // a whole count (a period within 3% of N / f_preset) starts the loop. The detector is enabled
    // (en_pump, as the logic would) before it, and the reference's first edge is placed kStartErr ahead.
    const double tpre = 150e-9;
    const double target = kN * kFref;  // Hz
    // Newton steps on the band's slope from the tuning curves (a secant through two close runs is
    // thrown off by the run-to-run spread of the operating point, up to about 3 MHz at tt); the run nearest the
    // target is kept, and it must be within 2 MHz (0.25%).
    meas::Table t1;
    {
        double best_err = 1e99, best_v = p.vint;
        for (int it = 0; it < 4; ++it) {
            char buf[200];
            std::snprintf(buf, sizeof buf, "pre-run %d: vint %.5f V", it, p.vint);
            say(c, buf);
            ngspice(c, "first", loop_deck(c, p, 1.0, 1e-6, tpre, "first.txt"), tpre);
            meas::Table t = meas::read_wrdata(c.dir + "/first.txt");
            // the operating point must be the running bias: vcm at vdd / 2 (a dead bias leaves it low)
            double vcm0 = t.col("v(xcore.vcm)").front();
            if (std::fabs(vcm0 - c.vdd / 2) > 0.05 * c.vdd) {
                std::snprintf(buf, sizeof buf, "operating point recipe %d: off the running bias (vcm = %.3f V)",
                              c.recipe, vcm0);
                say(c, buf);
                if (++c.recipe >= int(sizeof kStartRecipes / sizeof kStartRecipes[0]))
                    throw Fail("operating point off the running bias with every recipe: vcm = " + std::to_string(vcm0) + " V at t = 0");
                --it;
                continue;
            }
            double f = meas::freq_duty(t.time(), t.col("v(clkout)"), c.vdd / 2, 50e-9, tpre, 0.1 * c.vdd).freq;
            std::snprintf(buf, sizeof buf, "pre-run %d: %.3f MHz", it, f / 1e6);
            say(c, buf);
            if (std::fabs(f - target) < best_err) {
                best_err = std::fabs(f - target), best_v = p.vint, p.fmhz = f / 1e6;
                t1 = t;
            }
            if (best_err < 0.5e6) break;
            p.vint += (target - f) / (p.slope * 1e6);
            if (p.vint < 0.4 || p.vint > c.vdd - 0.45) throw Fail("the preset left the pump's compliance");
        }
        p.vint = best_v;
        if (best_err > 2e6) throw Fail("the preset came no nearer than " + std::to_string(best_err / 1e6) + " MHz to N * fref");
    }
    auto de = meas::edges(t1.time(), t1.col("v(divclk)"), c.vdd / 2, meas::Dir::Rising, 0.1 * c.vdd);
    const double tcount = kN / (p.fmhz > 0 ? p.fmhz * 1e6 : kN * kFref);
    double tdiv = -1, tprev = -1;
    for (std::size_t k = 1; k < de.size(); ++k)
        if (std::fabs(de[k] - de[k - 1] - tcount) < 0.03 * tcount) { tdiv = de[k], tprev = de[k - 1]; break; }
    if (tdiv < 0) throw Fail("no whole divided count within the first 150 ns");
    const double ten = tdiv - kStartErr - 1e-9;
    if (ten < tprev + 0.2e-9) throw Fail("no room to enable the detector before the first whole count");
    // the reference pulse crosses mid-swing 0.1 ns after its start (0.2 ns edge)
    const double tref0 = tdiv - kStartErr - 0.1e-9;
    {
        char buf[160];
        std::snprintf(buf, sizeof buf, "first whole count ends at %.3f ns; detector on at %.3f ns", tdiv * 1e9, ten * 1e9);
        say(c, buf);
    }

    // Step 3: the closed loop.
    const double tstop = std::atof(std::getenv("LOOP_TSTOP") ? std::getenv("LOOP_TSTOP") : "2.5e-6");
    auto t_loop = std::chrono::steady_clock::now();
    ngspice(c, "loop", loop_deck(c, p, ten, tref0, tstop, "loop.txt"), tstop);
    double loop_min = std::chrono::duration<double>(std::chrono::steady_clock::now() - t_loop).count() / 60;

    // Step 4: measurements.
    meas::Table w = meas::read_wrdata(c.dir + "/loop.txt");
    const auto& tt = w.time();
    double hy = 0.1 * c.vdd;
    auto re = meas::edges(tt, w.col(kRefCk), c.vdd / 2, meas::Dir::Rising, hy);
    auto dv = meas::edges(tt, w.col(kDivCk), c.vdd / 2, meas::Dir::Rising, hy);
    auto series = meas::phase_series(re, dv, tt.front(), tt.back());
    auto lock = meas::lock_error(series, 10);
    {
        std::ofstream ps(c.dir + "/phase.txt");
        ps << "t_ref_s err_ps\n";
        for (auto& q : series) ps << q.t_ref << " " << q.err * 1e12 << "\n";
    }
    // settle: the first reference edge after which |err| stays under 100 ps
    double settle = -1;
    for (std::size_t i = series.size(); i-- > 0;) {
        if (std::fabs(series[i].err) >= 100e-12) break;
        settle = series[i].t_ref;
    }
    std::size_t held = 0;
    for (std::size_t i = series.size(); i-- > 0 && std::fabs(series[i].err) < 100e-12;) ++held;
    // window: the last 20 whole reference periods before the record's end
    double tend = re.back();
    double tw0 = tend - 20 / kFref;
    auto sp = meas::ref_spur(tt, w.col("v(clkout)"), kFref, tw0, tend, kN * kFref);
    double pw = meas::mean_power(tt, w.col("v(vdd)"), w.col("i(vdd)"), tw0, tend);
    auto fo = meas::freq_duty(tt, w.col("v(clkout)"), c.vdd / 2, tw0, tend, hy);
    double total_min = std::chrono::duration<double>(std::chrono::steady_clock::now() - t_start).count() / 60;

    std::printf("preset_band = %d\n", p.band);
    std::printf("preset_vint_v = %.4f\n", p.vint);
    std::printf("preset_mhz = %.3f\n", p.fmhz);
    std::printf("start_err_ps = %.2f\n", lock.start_err * 1e12);
    std::printf("lock_err_ps = %.2f\n", lock.lock_err * 1e12);
    std::printf("settle_us = %.3f\n", settle < 0 ? tstop * 1e6 : settle * 1e6);
    std::printf("locked_cycles = %zu\n", held);
    std::printf("fout_mhz = %.4f\n", fo.freq / 1e6);
    std::printf("duty_pct = %.2f\n", fo.duty * 100);
    std::printf("spur_dbc = %.2f\n", sp.spur_dbc);
    std::printf("spur_lo_dbc = %.2f\n", sp.lo_dbc);
    std::printf("spur_hi_dbc = %.2f\n", sp.hi_dbc);
    std::printf("power_mw = %.3f\n", pw * 1e3);
    std::printf("op_recipe = %d\n", c.recipe);
    std::printf("loop_run_min = %.2f\n", loop_min);
    std::printf("bench_run_min = %.2f\n", total_min);
    say(c, "done");
    return 0;
}

}  // namespace

int main() {
    try {
        return run();
    } catch (const std::exception& e) {
        std::fprintf(stderr, "loopbench: error: %s\n", e.what());
        return 1;
    }
}
