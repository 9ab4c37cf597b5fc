// loopbench: the transistor loop bench (signoff command bench `loop`)
#include "balance.hpp"
#include "fit.hpp"
#include "meas.hpp"
#include "model.hpp"
#include "textfile.hpp"

// We find a preset, then run the closed loop from it until its phase error has settled. On request
// (LOOP_STEPS=1) two step decks run beside it, which settle and then take a reference phase or frequency
// step, while the model is fitted at the same corner; the model is re-seeded from the transistors at each
// step and compared with them over the next 40 reference cycles.

#include <algorithm>
#include <chrono>
#include <cerrno>
#include <cmath>
#include <csignal>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <exception>
#include <fstream>
#include <functional>
#include <future>
#include <iostream>
#include <map>
#include <mutex>
#include <regex>
#include <sstream>
#include <string>
#include <thread>
#include <vector>

#include <fcntl.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

namespace {

struct Fail : std::runtime_error {
    explicit Fail(const std::string& w) : std::runtime_error(w) {}
};

const double kFref = 40e6;
const double kTref = 1 / kFref;
const int kN = 20;
const int kCodeInt = mallard::kDefaultCodeInt, kCodeProp = mallard::kDefaultCodeProp;   // written into the deck
const double kStartErr = 1.2e-9;         // reference leads the first divided edge by this (s)
const double kEdge = 0.2e-9;             // reference rise and fall time (s)

// settling
const std::size_t kWindow = 10;          // reference cycles a window
const double kSettleTol = 5e-12;         // drift between two windows (s)
const double kFirstCheck = 1.0e-6;       // first settling check (s)
const double kChunk = 0.1e-6;            // checks after that (s)
const double kCap = 4.0e-6;              // the loop must have settled by then (s)
const double kBiasCheck = 20e-9;         // the bias must be running by then (s)

// charge balance
const double kQuiet = 3e-9;              // vint read this long before each reference edge (s)
const double kBalanceFrom = 0.15e-6;     // comparisons from here on (s)
const double kBalanceErr = 150e-12;      // with |error| up to this (s)

// steps
const double kStepAt = 2.5e-6;           // seed edge: the first reference edge at or after this (s)
const double kPhaseStep = 0.5e-9;        // reference edges delayed by this (s)
const double kFreqStep = 0.005;          // reference frequency raised by this share
const std::size_t kStepCycles = 40;      // cycles compared after the step
const std::size_t kQuietCycles = 20;     // cycles before the step that must be quiet
const double kQuietTol = 10e-12;         // largest distance from their mean (s)

// accuracy rerun
const double kRerun = 0.5e-6;
const double kAccuracyTol = 10e-12;

const std::string kRefCk = "v(xcore.xpfd.ckr)";  // detector flip-flop clock pins (after the
const std::string kDivCk = "v(xcore.xpfd.ckd)";  // identical input buffers)
const char* kLeafCells[] = {"pfd",  "chargepump", "loopfilter", "gm_int", "gm_prop", "ring",
                            "bias", "div23_tspc", "div23",      "divout", "outbuf", "vwin"};

std::mutex g_say;

std::string env(const char* name) {
    const char* v = std::getenv(name);
    if (!v || !*v) throw Fail(std::string("environment variable ") + name + " is not set");
    return v;
}

bool env_is(const char* name, const char* value) {
    const char* v = std::getenv(name);
    return v && std::strcmp(v, value) == 0;
}

using mallard::textfile::fmt;
using mallard::textfile::slurp;
using mallard::textfile::write_file;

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
    std::lock_guard<std::mutex> lock(g_say);
    c.progress << msg << std::endl;
    std::cerr << "loop " << c.corner << ": " << msg << std::endl;
}

double minutes_since(std::chrono::steady_clock::time_point t0) {
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count() / 60;
}

// An error line of ngspice's output, or "".
std::string error_line(const std::string& out) {
    std::istringstream in(out);
    std::string line;
    while (std::getline(in, line)) {
        if (line.rfind("Error", 0) == 0 || line.find("error:") != std::string::npos ||
            line.find("Timestep too small") != std::string::npos ||
            line.find("simulation(s) aborted") != std::string::npos)
            return line;
    }
    return "";
}

// ngspice on a deck file in the run folder, talked to through pipes (-p: commands on stdin, no prompt
// wait). Output is read up to a marker echoed after each batch of commands; "Reference value" lines give
// the progress.
class Spice {
public:
    Spice(Ctx& c, const std::string& name, const std::string& deck, double tstop)
        : c_(c), name_(name), tstop_(tstop), t0_(std::chrono::steady_clock::now()) {
        write_file(c.dir + "/" + name + ".sp", deck);
        // close-on-exec, so that ngspice runs started beside this one hold no end of these pipes
        int in[2], out[2];
        if (pipe2(in, O_CLOEXEC) != 0 || pipe2(out, O_CLOEXEC) != 0) throw Fail("cannot make pipes for ngspice");
        pid_ = fork();
        if (pid_ < 0) throw Fail("cannot fork ngspice");
        if (pid_ == 0) {
            dup2(in[0], 0);
            dup2(out[1], 1);
            dup2(out[1], 2);
            close(in[0]), close(in[1]), close(out[0]), close(out[1]);
            if (chdir(c.dir.c_str()) != 0) _exit(126);
            std::string file = name + ".sp";
            execlp("ngspice", "ngspice", "-p", file.c_str(), static_cast<char*>(nullptr));
            _exit(127);
        }
        close(in[0]), close(out[1]);
        to_ = fdopen(in[1], "w");
        from_ = fdopen(out[0], "r");
        if (!to_ || !from_) throw Fail("cannot open the pipes to ngspice");
    }
    ~Spice() {
        if (pid_ > 0) {
            if (to_) fclose(to_);
            if (from_) fclose(from_);
            kill(pid_, SIGTERM);
            waitpid(pid_, nullptr, 0);
        }
    }

    // Sends commands, then reads until they are done. Returns their output; fails on an error line.
    std::string run(const std::string& commands) {
        const std::string marker = "@@done" + std::to_string(++batch_);
        std::fputs((commands + "echo " + marker + "\n").c_str(), to_);
        std::fflush(to_);
        std::string out, line;
        int ch;
        while ((ch = std::fgetc(from_)) != EOF) {
            if (ch != '\r' && ch != '\n') {
                line += static_cast<char>(ch);
                continue;
            }
            if (line == marker) break;
            if (line.find("Reference value") != std::string::npos) {
                report(std::atof(line.substr(line.find(':') + 1).c_str()));
            } else {
                out += line + "\n";
            }
            line.clear();
        }
        log_ += out;
        write_file(c_.dir + "/" + name_ + ".log", log_);
        if (ch == EOF) throw Fail("ngspice " + name_ + ".sp ended early (see " + name_ + ".log)");
        std::string err = error_line(out);
        if (!err.empty()) throw Fail("ngspice " + name_ + ".sp: " + err);
        return out;
    }

    void quit() {
        std::fputs("quit\n", to_);
        std::fclose(to_);
        to_ = nullptr;
        int ch;
        std::string rest;
        while ((ch = std::fgetc(from_)) != EOF) rest += static_cast<char>(ch);
        std::fclose(from_);
        from_ = nullptr;
        int status = 0;
        waitpid(pid_, &status, 0);
        pid_ = -1;
        log_ += rest;
        write_file(c_.dir + "/" + name_ + ".log", log_);
        if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
            throw Fail("ngspice " + name_ + ".sp exited with status " + std::to_string(status));
    }

    double minutes() const { return minutes_since(t0_); }

private:
    void report(double t) {
        double wall = minutes() * 60;
        if (wall - last_report_ < 30) return;
        last_report_ = wall;
        char buf[160];
        std::snprintf(buf, sizeof buf, "%s: simulated %.3f of %.3f us (%.0f s)", name_.c_str(), t * 1e6,
                      tstop_ * 1e6, wall);
        say(c_, buf);
    }

    Ctx& c_;
    std::string name_;
    double tstop_;
    std::chrono::steady_clock::time_point t0_;
    pid_t pid_ = -1;
    FILE* to_ = nullptr;
    FILE* from_ = nullptr;
    int batch_ = 0;
    double last_report_ = -1e9;
    std::string log_;
};

// A deck run start to end: its own .control block runs it and quits (interactive mode with no input, so
// that ngspice reports the simulated time).
std::string ngspice(Ctx& c, const std::string& name, const std::string& deck, double tstop) {
    write_file(c.dir + "/" + name + ".sp", deck);
    std::string cmd = "cd '" + c.dir + "' && ngspice " + name + ".sp < /dev/null 2>&1";
    FILE* p = popen(cmd.c_str(), "r");
    if (!p) throw Fail("cannot start ngspice");
    std::string out, line;
    auto t0 = std::chrono::steady_clock::now();
    double last_report = -1e9;
    int ch;
    while ((ch = std::fgetc(p)) != EOF) {
        if (ch != '\r' && ch != '\n') {
            line += static_cast<char>(ch);
            continue;
        }
        if (line.find("Reference value") != std::string::npos && tstop > 0) {
            double t = std::atof(line.substr(line.find(':') + 1).c_str());
            double wall = minutes_since(t0) * 60;
            if (wall - last_report >= 30) {
                last_report = wall;
                char buf[160];
                std::snprintf(buf, sizeof buf, "%s: simulated %.3f of %.3f us (%.0f s)", name.c_str(), t * 1e6,
                              tstop * 1e6, wall);
                say(c, buf);
            }
        } else {
            out += line + "\n";
        }
        line.clear();
    }
    int rc = pclose(p);
    write_file(c.dir + "/" + name + ".log", out);
    if (rc != 0) throw Fail("ngspice " + name + ".sp exited with status " + std::to_string(rc) + " (see " + name + ".log)");
    std::string err = error_line(out);
    if (!err.empty()) throw Fail("ngspice " + name + ".sp: " + err);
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

// Band from the ends of every band (bench/loop_preset.sp, the osc bench's tuning-curve runs without its
// drift and gain runs), and a first vint on the straight line between the band's two ends.
Preset find_preset(Ctx& c) {
    const double target = kN * kFref / 1e6;  // MHz
    say(c, "preset: both ends of every band");
    auto f = figures(
        ngspice(c, "preset", deck_head(c, "band ends") + body_without_leaves(c.root + "/bench/loop_preset.sp"), 0));
    const double vlo = 0.4, vhi = c.vdd - 0.45;
    int best = -1, bands = 0;
    double best_score = 1e9;
    for (int b = 0; f.count("band" + std::to_string(b) + "_flo_mhz"); ++b, ++bands) {
        double lo = f["band" + std::to_string(b) + "_flo_mhz"];
        double hi = need(f, "band" + std::to_string(b) + "_fhi_mhz", "the preset deck");
        if (target < lo || target > hi) continue;
        double score = std::fabs(target - 0.5 * (lo + hi)) / (hi - lo);
        if (score < best_score) best_score = score, best = b;
    }
    if (bands == 0) throw Fail("the preset deck printed no band figures");
    if (best < 0) throw Fail("none of " + std::to_string(bands) + " bands reaches " + std::to_string(target) + " MHz");
    double flo = need(f, "band" + std::to_string(best) + "_flo_mhz", "the preset deck");
    double fhi = need(f, "band" + std::to_string(best) + "_fhi_mhz", "the preset deck");
    double v = vlo + (target - flo) * (vhi - vlo) / (fhi - flo);
    say(c, "preset: band " + std::to_string(best) + ", vint " + fmt("%.4f", v) + " V on the line between its ends");
    Preset p{best, v, 0.0, (fhi - flo) / (vhi - vlo)};

    // The band's curve bends (gm_int leaves little current at the bottom of the range), so the line is up
    // to 5% off. Seven points on the same small assembly around it place vint within a few MHz, which
    // saves whole-loop pre-runs.
    std::string body = body_without_leaves(c.root + "/bench/loop_preset.sp");
    const std::size_t ctl = body.find("\n.control\n");
    if (ctl == std::string::npos) throw Fail("bench/loop_preset.sp has no .control block");
    std::string deck = deck_head(c, "band curve near the preset") + body.substr(0, ctl + 1) + ".control\n";
    for (int k = 0; k < 4; ++k)
        deck += "alter vb" + std::to_string(3 - k) + " dc = " + fmt("%g", ((best >> (3 - k)) & 1) * c.vdd) + "\n";
    std::vector<double> vs;
    for (int k = -3; k <= 3; ++k) vs.push_back(std::clamp(v + 0.04 * k, vlo, vhi));
    for (std::size_t k = 0; k < vs.size(); ++k) {
        deck += "alter vvint dc = " + fmt("%.5f", vs[k]) + "\ntran 20p 14n\nlet tper = -1\n";
        deck += "meas tran tper trig v(clkout) val=" + fmt("%g", c.vdd / 2) + " rise=3 targ v(clkout) val=" +
                fmt("%g", c.vdd / 2) + " rise=7\n";
        deck += "if tper <= 0\n  echo \"error: clkout does not oscillate at vint " + fmt("%.5f", vs[k]) +
                "\"\n  quit 1\nend\nlet fk = 4 / tper / 1e6\necho point" + std::to_string(k) +
                "_mhz = $&fk\ndestroy $curplot\n";
    }
    deck += ".endc\n.end\n";
    auto g = figures(ngspice(c, "preset_band", deck, 0));
    std::vector<double> fs;
    for (std::size_t k = 0; k < vs.size(); ++k) fs.push_back(need(g, "point" + std::to_string(k) + "_mhz", "the band deck"));
    for (std::size_t k = 1; k < vs.size(); ++k)
        if (fs[k - 1] <= target && target <= fs[k] && fs[k] > fs[k - 1] && vs[k] > vs[k - 1]) {
            p.slope = (fs[k] - fs[k - 1]) / (vs[k] - vs[k - 1]);
            p.vint = vs[k - 1] + (target - fs[k - 1]) / p.slope;
            say(c, "preset: vint " + fmt("%.4f", p.vint) + " V from the band's curve (" + fmt("%.0f", p.slope) + " MHz/V)");
            return p;
        }
    say(c, "preset: 800 MHz is not between two points of the band's curve, the line's vint stays");
    return p;
}

// Operating-point recipes, tried in this order for every pre-run until the operating point is the running
// bias: the detector, the dynamic divider latches and the buffer chains can leave Newton on a state with
// every inverter at mid-rail and the bias dead (seen at ff_cold). Holding the whole ring and both buffer
// outputs at logic levels during the operating point only (released at t = 0) avoids it for most vint0.
// The drawn ring at ff_cold needed more: with those holds alone Newton found the beta multiplier off
// (pg at vdd) and the start-up node s held high by its pfet's leakage against rshunt, a state the
// start-up circuit never leaves because s only falls while en is low. The third recipe also holds the
// core near its running levels with s high, as after a real start-up.
// Where neither converges, vint0 is moved by a millivolt or two (about 1 MHz), which changes Newton's path.
const std::string kRingHold =
    ".ic v(xcore.p2)={vdd} v(xcore.n2)=0 v(xcore.p3)=0 v(xcore.n3)={vdd} v(xcore.divck)=0 v(clkout)=0\n";
const std::string kStartRecipes[] = {
    "",
    kRingHold,
    kRingHold + ".ic v(xcore.xbias.pg)={vdd - 1.15} v(xcore.xbias.nd)=0.6 v(xcore.xbias.s)={vdd}\n",
};
const int kRecipes = int(sizeof kStartRecipes / sizeof kStartRecipes[0]);
const double kNudges[] = {0, 1e-3, -1e-3, 2e-3};  // V

// Reference rising edges (start of each 0.2 ns ramp) and the period that follows each. A step deck's
// seed edge is the first edge at or after kStepAt; as in the model's step run, the step starts with the
// interval that follows it (the next edge 0.5 ns later, or every period from it on shorter by 0.5%).
struct RefPlan {
    enum Kind { None, Phase, Freq } kind = None;
    double first = 0;          // first rising edge (s)
    double seed_edge = -1;     // set by plan_edges (s)
};

struct RefEdge {
    double rise, period;
};

std::vector<RefEdge> plan_edges(RefPlan& p, double tend) {
    std::vector<RefEdge> e;
    double t = p.first;
    bool stepped = false;
    while (t < tend + 2 * kTref) {
        double period = kTref;
        if (p.kind != RefPlan::None && !stepped && t >= kStepAt) {
            stepped = true;
            p.seed_edge = t;
            if (p.kind == RefPlan::Phase) period += kPhaseStep;
        }
        if (stepped && p.kind == RefPlan::Freq) period = kTref / (1 + kFreqStep);
        e.push_back({t, period});
        t += period;
    }
    if (p.kind != RefPlan::None && !stepped) throw Fail("the run ends before its step");
    return e;
}

// The reference source (0.2 ns edges, half a period high) as a PWL, seen from t_from on as time zero.
std::string ref_source(Ctx& c, const std::vector<RefEdge>& edges, double t_from) {
    std::vector<std::pair<double, double>> pts = {{0.0, 0.0}};
    for (const auto& e : edges) {
        pts.push_back({e.rise, 0.0});
        pts.push_back({e.rise + kEdge, c.vdd});
        pts.push_back({e.rise + e.period / 2, c.vdd});
        pts.push_back({e.rise + e.period / 2 + kEdge, 0.0});
    }
    std::vector<std::pair<double, double>> shifted;
    for (std::size_t k = 0; k < pts.size(); ++k) {
        if (pts[k].first < t_from) continue;
        if (shifted.empty() && pts[k].first > t_from && k > 0) {
            const auto& a = pts[k - 1];
            const auto& b = pts[k];
            shifted.push_back({0.0, a.second + (b.second - a.second) * (t_from - a.first) / (b.first - a.first)});
        }
        shifted.push_back({pts[k].first - t_from, pts[k].second});
    }
    std::string s = "vref refsrc 0 pwl(";
    for (std::size_t k = 0; k < shifted.size(); ++k) {
        char buf[64];
        std::snprintf(buf, sizeof buf, "%s%.6e %.4g", k % 6 == 0 ? "\n+ " : " ", shifted[k].first, shifted[k].second);
        s += buf;
    }
    return s + ")\n";
}

struct Start {
    double ten;    // detector enabled (s)
    double tref0;  // first reference rising edge (s)
};

struct DeckOpts {
    std::string title = "closed loop";
    RefPlan ref;
    double tstop = 0, tstep = 10e-12, tmax = 25e-12;
    double t_from = 0;            // rerun: this time of the original run is the deck's zero
    std::string ic;               // rerun: .ic lines of every node (the body's own .ic and .nodeset go)
    bool fine = false;            // rerun: reltol 1e-4 and no bypass
    std::string control;          // .control block, without .control and .endc
    bool save_all = false;        // every node (the accuracy rerun's start)
};

const char* kSaved = " v(refin) v(divclk) v(clkout) v(vdd) i(vdd) v(xcore.xpfd.ckr) v(xcore.xpfd.ckd)"
                     " v(xcore.vint) v(xcore.vprop) v(xcore.vcm)";

std::string loop_deck(Ctx& c, const Preset& p, const Start& st, DeckOpts o) {
    auto edges = plan_edges(o.ref, o.t_from + o.tstop);
    char buf[300];
    std::snprintf(buf, sizeof buf, ".param vint0=%.5f tstep=%.6g tstop=%.6g tmax=%.6g code_int=%d code_prop=%d\n",
                  p.vint, o.tstep, o.tstop, o.tmax, kCodeInt, kCodeProp);
    std::string s = deck_head(c, o.title) + kit_subckt("sky130_fd_sc_hd__buf_2") + band_params(c, p.band) + buf;
    if (o.ic.empty()) {
        std::snprintf(buf, sizeof buf, "ven ensrc 0 pwl(0 0 %.12g 0 %.12g %g)\n", st.ten, st.ten + 0.1e-9, c.vdd);
    } else {
        std::snprintf(buf, sizeof buf, "ven ensrc 0 dc %g\n", c.vdd);
    }
    s += buf;
    s += ref_source(c, edges, o.t_from);

    std::istringstream in(body_without_leaves(c.root + "/bench/loop.sp"));
    std::string line;
    bool have_options = false;
    while (std::getline(in, line)) {
        if (!o.ic.empty() && (line.rfind(".ic", 0) == 0 || line.rfind(".nodeset", 0) == 0)) continue;
        if (line.rfind(".options", 0) == 0) {
            have_options = true;
            if (o.fine) {
                if (line.find("bypass=1") == std::string::npos) throw Fail("bench/loop.sp: no bypass=1 in its .options");
                line.replace(line.find("bypass=1"), 8, "bypass=0 reltol=1e-4");
            }
        }
        s += line + "\n";
    }
    if (!have_options) throw Fail("bench/loop.sp has no .options line");
    s += o.ic.empty() ? kStartRecipes[c.recipe] : o.ic;
    if (!o.save_all) s += std::string(".save") + kSaved + "\n";
    s += ".control\n" + o.control + ".endc\n.end\n";
    return s;
}

std::string write_control(const std::string& file) {
    return std::string("set wr_singlescale\nset wr_vecnames\nrun\nwrdata ") + file + kSaved + "\nquit 0\n";
}

// ---- measurements on a record ----

struct Record {
    meas::Table w;
    std::vector<double> ref, div;
    std::vector<meas::PhasePoint> series;
};

Record read_record(Ctx& c, const std::string& path, double t_shift = 0) {
    Record r;
    r.w = meas::read_wrdata(path);
    if (t_shift != 0)
        for (double& t : r.w.cols[0]) t += t_shift;
    const auto& t = r.w.time();
    const double hy = 0.1 * c.vdd;
    r.ref = meas::edges(t, r.w.col(kRefCk), c.vdd / 2, meas::Dir::Rising, hy);
    r.div = meas::edges(t, r.w.col(kDivCk), c.vdd / 2, meas::Dir::Rising, hy);
    r.series = meas::phase_series(r.ref, r.div, t.front(), t.back());
    return r;
}

void write_series(const std::string& path, const std::vector<meas::PhasePoint>& s) {
    std::ofstream out(path);
    if (!out) throw Fail("cannot write " + path);
    out << "t_ref_s err_ps\n";
    for (const auto& q : s) out << q.t_ref << " " << q.err * 1e12 << "\n";
}

// ---- the runs ----

struct MainResult {
    Record rec;
    meas::SettleResult settle;
    double tend = 0, minutes = 0;
    bool capped = false;
    std::string ic;     // with every node saved: .ic lines of the node voltages at t_ic
    double t_ic = 0;
};

// Node voltages at row `row` of the run's record as .ic lines, read back with print (every node must have
// been saved). Device-internal nodes are left out.
std::string ic_at(Spice& s, std::size_t row, double& t_row) {
    std::string out = s.run("display\n");
    // a name of 20 characters or more runs straight into its colon
    std::regex vec(R"(^\s+([^\s:]+)\s*: voltage, real, \d+ long)");
    std::vector<std::string> names;
    std::istringstream in(out);
    std::string line;
    std::smatch mt;
    while (std::getline(in, line))
        if (std::regex_search(line, mt, vec) && mt[1].str().find('#') == std::string::npos) names.push_back(mt[1]);
    if (names.size() < 10) throw Fail("the loop run lists only " + std::to_string(names.size()) + " node voltages");

    std::string cmd = "set numdgt=12\nprint time[" + std::to_string(row) + "]\n";
    for (std::size_t k = 0; k < names.size(); k += 16) {
        cmd += "print";
        for (std::size_t j = k; j < std::min(names.size(), k + 16); ++j)
            cmd += " v(" + names[j] + ")[" + std::to_string(row) + "]";
        cmd += "\n";
    }
    std::regex val(R"(^(\S+)\[\d+\] = (\S+)\s*$)");
    std::map<std::string, double> got;
    std::istringstream vals(s.run(cmd));
    while (std::getline(vals, line))
        if (std::regex_match(line, mt, val)) got[mt[1]] = std::stod(mt[2]);
    if (!got.count("time")) throw Fail("the loop run printed no time at row " + std::to_string(row));
    t_row = got["time"];
    std::string ic;
    for (const auto& n : names) {
        auto it = got.find("v(" + n + ")");
        if (it == got.end()) throw Fail("the loop run printed no value of " + n);
        ic += ".ic v(" + n + ")=" + fmt("%.12g", it->second) + "\n";
    }
    return ic;
}

// The closed loop in chunks: a settling check at kFirstCheck, then every kChunk, until settled or kCap.
// With all_nodes, every node is saved and the node voltages kRerun before the end are kept as .ic lines.
MainResult run_main(Ctx& c, const Preset& p, const Start& st, bool all_nodes) {
    DeckOpts o;
    o.ref.first = st.tref0;
    o.tstop = kCap;
    o.save_all = all_nodes;
    o.control = "set wr_singlescale\nset wr_vecnames\n";
    Spice s(c, "loop", loop_deck(c, p, st, o), kCap);
    MainResult m;
    s.run("");
    double t = kFirstCheck;
    for (bool first = true;; first = false) {
        bool last = t >= kCap - 1e-12;
        std::string cmd = first ? "" : "delete all\n";
        if (!last) cmd += "stop when time > " + fmt("%.6e", t) + "\n";
        cmd += first ? "run\n" : "resume\n";
        cmd += "wrdata check.txt " + kRefCk + " " + kDivCk + "\n";
        s.run(cmd);
        Record r = read_record(c, c.dir + "/check.txt");
        const double tend = r.w.time().back();
        if (tend < std::min(t, kCap) - 1e-12) throw Fail("the loop run stopped at " + fmt("%.4g", tend) + " s");
        auto st2 = meas::settling(r.series, kWindow, kSettleTol);
        say(c, "loop: at " + fmt("%.3f", tend * 1e6) + " us drift " + fmt("%.2f", st2.drift * 1e12) + " ps, mean " +
                   fmt("%.2f", st2.offset * 1e12) + " ps");
        if (st2.settled || last) {
            m.capped = !st2.settled;
            m.tend = tend;
            break;
        }
        t = std::min(t + kChunk, kCap);
    }
    s.run("wrdata loop.txt" + std::string(kSaved) + "\n");
    m.rec = read_record(c, c.dir + "/loop.txt");
    if (all_nodes) {
        const auto& t = m.rec.w.time();
        std::size_t row = std::lower_bound(t.begin(), t.end(), m.tend - kRerun) - t.begin();
        if (row == 0 || row >= t.size()) throw Fail("the loop run is shorter than the rerun");
        m.ic = ic_at(s, row, m.t_ic);
        if (std::fabs(m.t_ic - t[row]) > 1e-15 + 1e-9 * t[row])
            throw Fail("the loop run's row " + std::to_string(row) + " is at " + fmt("%.9g", m.t_ic) + " s, not " +
                       fmt("%.9g", t[row]) + " s");
    }
    s.quit();
    m.minutes = s.minutes();
    m.settle = meas::settling(m.rec.series, kWindow, kSettleTol);
    write_series(c.dir + "/phase.txt", m.rec.series);
    return m;
}

struct StepResult {
    std::string name;
    RefPlan ref;
    Record rec;
    meas::QuietResult quiet{};
    std::vector<meas::PhasePoint> after;
    double t_seed = 0;  // the seed edge at the detector's pin (s)
    double vint = 0, vprop = 0, vcm = 0, fvco = 0, err0 = 0, minutes = 0;
};

StepResult run_step(Ctx& c, const Preset& p, const Start& st, RefPlan::Kind kind) {
    StepResult r;
    r.name = kind == RefPlan::Phase ? "phase_step" : "freq_step";
    r.ref.kind = kind;
    r.ref.first = st.tref0;
    plan_edges(r.ref, kStepAt + 2 * kTref);
    DeckOpts o;
    o.title = kind == RefPlan::Phase ? "closed loop, reference phase step" : "closed loop, reference frequency step";
    o.ref = r.ref;
    const double period = kind == RefPlan::Freq ? kTref / (1 + kFreqStep) : kTref;
    o.tstop = r.ref.seed_edge + (kStepCycles + 1.5) * period + (kind == RefPlan::Phase ? kPhaseStep : 0);
    o.control = write_control(r.name + ".txt");
    auto t0 = std::chrono::steady_clock::now();
    ngspice(c, r.name, loop_deck(c, p, st, o), o.tstop);
    r.minutes = minutes_since(t0);
    r.rec = read_record(c, c.dir + "/" + r.name + ".txt");
    write_series(c.dir + "/" + r.name + "_phase.txt", r.rec.series);

    // the seed: the comparison at the seed edge, the control voltages there, and the ring's frequency
    // over the 10 ns before it (before the comparison's pump pulses)
    const double between = r.ref.seed_edge + kTref / 2;
    r.quiet = meas::quiet_before(r.rec.series, between, kQuietCycles);
    const auto seed = meas::quiet_before(r.rec.series, between, 1);
    r.err0 = seed.mean;
    r.t_seed = seed.t_last;
    if (std::fabs(r.t_seed - r.ref.seed_edge) > 2e-9)
        throw Fail(r.name + ": no comparison at the seed edge " + fmt("%.4f", r.ref.seed_edge * 1e6) + " us");
    const auto& t = r.rec.w.time();
    r.vint = meas::interp(t, r.rec.w.col("v(xcore.vint)"), r.t_seed);
    r.vprop = meas::interp(t, r.rec.w.col("v(xcore.vprop)"), r.t_seed);
    r.vcm = meas::interp(t, r.rec.w.col("v(xcore.vcm)"), r.t_seed);
    r.fvco = meas::freq_duty(t, r.rec.w.col("v(clkout)"), c.vdd / 2, r.t_seed - 10e-9, r.t_seed, 0.1 * c.vdd).freq;
    r.after = meas::pairs_from(r.rec.series, between, kStepCycles);
    std::ofstream out(c.dir + "/" + r.name + "_after.txt");
    out << "cycle t_ref_s err_ps\n";
    for (std::size_t k = 0; k < r.after.size(); ++k) out << k + 1 << " " << r.after[k].t_ref << " " << r.after[k].err * 1e12 << "\n";
    return r;
}

// The model re-seeded from the transistors' state at the seed edge, over the same 40 cycles.
struct Comparison {
    std::vector<double> model;
    meas::StepCompare cmp{};
};

Comparison compare_step(Ctx& c, const mallard::Params& params, const Preset& p, const StepResult& r) {
    mallard::StepSeed seed;
    seed.vint = r.vint, seed.vprop = r.vprop, seed.vcm = r.vcm;
    seed.band = p.band, seed.n = kN, seed.code_int = kCodeInt, seed.code_prop = kCodeProp;
    seed.phase_err = r.err0;
    seed.fvco = r.fvco;
    const bool phase = r.ref.kind == RefPlan::Phase;
    Comparison out;
    out.model = mallard::step_response(params, seed, phase ? mallard::StepKind::Phase : mallard::StepKind::Frequency,
                                       phase ? kPhaseStep : kFreqStep, int(kStepCycles));
    std::vector<double> tr;
    for (const auto& q : r.after) tr.push_back(q.err);
    // both responses from the seed's error, so the share is of the transistors' excursion from it
    out.cmp = meas::step_compare(tr, r.err0, out.model, r.err0);
    std::ofstream f(c.dir + "/" + r.name + "_compare.txt");
    f << "cycle t_ref_s transistors_ps model_ps\n";
    for (std::size_t k = 0; k < tr.size(); ++k)
        f << k + 1 << " " << r.after[k].t_ref << " " << tr[k] * 1e12 << " " << out.model[k] * 1e12 << "\n";
    return out;
}

// Runs the jobs side by side; returns each job's failure ("" when it ran through).
std::vector<std::string> in_parallel(const std::vector<std::function<void()>>& jobs) {
    std::vector<std::exception_ptr> errs(jobs.size());
    std::vector<std::thread> th;
    for (std::size_t k = 0; k < jobs.size(); ++k)
        th.emplace_back([&, k] {
            try {
                jobs[k]();
            } catch (...) {
                errs[k] = std::current_exception();
            }
        });
    for (auto& x : th) x.join();
    std::vector<std::string> out(jobs.size());
    for (std::size_t k = 0; k < jobs.size(); ++k) {
        if (!errs[k]) continue;
        try {
            std::rethrow_exception(errs[k]);
        } catch (const std::exception& e) {
            out[k] = e.what();
        } catch (...) {
            out[k] = "unknown failure";
        }
    }
    return out;
}

// The detector is enabled and the reference placed from short runs with the detector held reset. vint0
// is refined by Newton steps on the band's slope (a secant through two close runs is thrown off by the
// run-to-run spread of the operating point, up to about 3 MHz at tt); the run nearest the target is kept,
// and it must be within 2 MHz (0.25%). The divider starts from its operating-point state, so its first
// periods may be short: the first edge that ends a whole count (a period within 3% of N / f_preset) starts
// the loop.
Start find_start(Ctx& c, Preset& p) {
    const double tpre = 150e-9;
    const double target = kN * kFref;
    meas::Table t1;
    double best_err = 1e99, best_v = p.vint;
    int best_recipe = 0;
    for (int it = 0; it < 4; ++it) {
        say(c, "pre-run " + std::to_string(it) + ": vint " + fmt("%.5f", p.vint) + " V");
        DeckOpts o;
        o.title = "closed loop, detector held reset";
        o.ref.first = 1e-6;
        o.tstop = tpre;
        o.control = "set wr_singlescale\nset wr_vecnames\n";
        // The operating point must be the running bias: vcm near vdd / 2 once the recipe's holds are
        // released (a dead bias leaves it low). Which recipe converges depends on vint0, so every pre-run
        // tries them from the first. The run pauses at the check, so a dead start costs 20 ns, not 150.
        meas::Table t;
        auto running = [&] {
            Spice s(c, "first", loop_deck(c, p, {1.0, 1e-6}, o), tpre);
            s.run("");
            s.run("stop when time > " + fmt("%.6e", kBiasCheck) + "\nrun\nwrdata check.txt v(xcore.vcm)\n");
            meas::Table early = meas::read_wrdata(c.dir + "/check.txt");
            if (early.time().back() < kBiasCheck) throw Fail("the pre-run stopped before its bias check");
            double vcm = meas::interp(early.time(), early.col("v(xcore.vcm)"), kBiasCheck);
            if (std::fabs(vcm - c.vdd / 2) <= 0.05 * c.vdd) {
                s.run("delete all\nresume\nwrdata first.txt" + std::string(kSaved) + "\n");
                s.quit();
                t = meas::read_wrdata(c.dir + "/first.txt");
                if (t.time().back() < tpre * (1 - 1e-6)) throw Fail("the pre-run stopped at " + fmt("%.4g", t.time().back()) + " s");
                return true;
            }
            say(c, "operating point recipe " + std::to_string(c.recipe) + " at vint " + fmt("%.5f", p.vint) +
                       " V: off the running bias (vcm = " + fmt("%.3f", vcm) + " V at " +
                       fmt("%.0f", kBiasCheck * 1e9) + " ns)");
            return false;
        };
        const double asked = p.vint;
        bool started = false;
        for (double nudge : kNudges) {
            p.vint = asked + nudge;
            for (c.recipe = 0; c.recipe < kRecipes; ++c.recipe)
                if ((started = running())) break;
            if (started) break;
        }
        if (!started)
            throw Fail("operating point off the running bias with every recipe near vint0 " + fmt("%.5f", asked) + " V");
        double f = meas::freq_duty(t.time(), t.col("v(clkout)"), c.vdd / 2, 50e-9, tpre, 0.1 * c.vdd).freq;
        say(c, "pre-run " + std::to_string(it) + ": " + fmt("%.3f", f / 1e6) + " MHz");
        if (std::fabs(f - target) < best_err) {
            best_err = std::fabs(f - target), best_v = p.vint, best_recipe = c.recipe, p.fmhz = f / 1e6;
            t1 = t;
        }
        if (best_err < 0.5e6) break;
        p.vint += (target - f) / (p.slope * 1e6);
        if (p.vint < 0.4 || p.vint > c.vdd - 0.45) throw Fail("the preset left the pump's compliance");
    }
    c.recipe = best_recipe;
    p.vint = best_v;
    if (best_err > 2e6) throw Fail("the preset came no nearer than " + fmt("%.3f", best_err / 1e6) + " MHz to N * fref");

    auto de = meas::edges(t1.time(), t1.col("v(divclk)"), c.vdd / 2, meas::Dir::Rising, 0.1 * c.vdd);
    const double tcount = kN / (p.fmhz * 1e6);
    double tdiv = -1, tprev = -1;
    for (std::size_t k = 1; k < de.size(); ++k)
        if (std::fabs(de[k] - de[k - 1] - tcount) < 0.03 * tcount) {
            tdiv = de[k], tprev = de[k - 1];
            break;
        }
    if (tdiv < 0) throw Fail("no whole divided count within the first 150 ns");
    Start st;
    st.ten = tdiv - kStartErr - 1e-9;
    if (st.ten < tprev + 0.2e-9) throw Fail("no room to enable the detector before the first whole count");
    // the reference crosses mid-swing 0.1 ns after its ramp starts
    st.tref0 = tdiv - kStartErr - kEdge / 2;
    say(c, "first whole count ends at " + fmt("%.3f", tdiv * 1e9) + " ns; detector on at " + fmt("%.3f", st.ten * 1e9) +
               " ns");
    return st;
}

// LR-8: the last kRerun of the run again from its node voltages, once as before and once with the time
// step halved, reltol 1e-4 and no bypass.
void accuracy_rerun(Ctx& c, const Preset& p, const Start& st, const MainResult& m) {
    const double t1 = m.t_ic;
    const std::string& ic = m.ic;
    if (ic.empty()) throw Fail("the loop run kept no node voltages for the rerun");
    auto rerun = [&](const std::string& name, bool fine) {
        DeckOpts o;
        o.title = fine ? "closed loop rerun, fine step" : "closed loop rerun, sign-off step";
        o.ref.first = st.tref0;
        o.t_from = t1;
        o.tstop = m.tend - t1;
        o.ic = ic;
        o.fine = fine;
        if (fine) o.tstep = 5e-12, o.tmax = 12.5e-12;
        o.control = write_control(name + ".txt");
        ngspice(c, name, loop_deck(c, p, st, o), o.tstop);
    };
    auto t0 = std::chrono::steady_clock::now();
    for (const auto& e : in_parallel({[&] { rerun("rerun_fine", true); }, [&] { rerun("rerun_same", false); }}))
        if (!e.empty()) throw Fail(e);
    double minutes = minutes_since(t0);

    Record fine = read_record(c, c.dir + "/rerun_fine.txt", t1);
    Record same = read_record(c, c.dir + "/rerun_same.txt", t1);
    auto lk_main = meas::lock_error(m.rec.series, kWindow);
    auto lk_fine = meas::lock_error(fine.series, kWindow);
    auto lk_same = meas::lock_error(same.series, kWindow);
    // cycle by cycle over the last window, matched by reference edge
    auto cycle_diff = [&](const Record& r) {
        double worst = 0;
        std::size_t n = 0;
        for (std::size_t i = m.rec.series.size() - kWindow; i < m.rec.series.size(); ++i)
            for (const auto& q : r.series)
                if (std::fabs(q.t_ref - m.rec.series[i].t_ref) < 1e-9)
                    worst = std::max(worst, std::fabs(q.err - m.rec.series[i].err)), ++n;
        if (n != kWindow) throw Fail("the rerun's reference edges do not match the run's last window");
        return worst;
    };
    double moved = std::fabs(lk_fine.lock_err - lk_main.lock_err);
    std::printf("accuracy_from_us = %.4f\n", t1 * 1e6);
    std::printf("accuracy_lock_err_ps = %.2f\n", lk_fine.lock_err * 1e12);
    std::printf("accuracy_lock_moved_ps = %.2f\n", moved * 1e12);
    std::printf("accuracy_cycle_diff_ps = %.2f\n", cycle_diff(fine) * 1e12);
    std::printf("accuracy_restart_lock_err_ps = %.2f\n", lk_same.lock_err * 1e12);
    std::printf("accuracy_restart_cycle_diff_ps = %.2f\n", cycle_diff(same) * 1e12);
    std::printf("accuracy_run_min = %.2f\n", minutes);
    if (!(moved < kAccuracyTol))
        throw Fail("the fine rerun moved the lock error by " + fmt("%.2f", moved * 1e12) + " ps (limit 10 ps)");
}

int run() {
    Ctx c;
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
    // Never set by sign-off: LOOP_STEPS=1 adds the two step decks and the model comparison (make
    // loop-steps; together they take about 40 minutes beyond the settling run, over the bench's budget),
    // LOOP_ACCURACY=1 adds the rerun of the last 0.5 us once the decks are done (make loop-accuracy), and
    // LOOP_PRESET="band vint" skips the band-end runs.
    const bool accuracy = env_is("LOOP_ACCURACY", "1");
    const bool steps = env_is("LOOP_STEPS", "1");

    // the model's fit at this corner runs beside the preset and the decks
    mallard::Params params;
    std::string fit_err;
    double fit_min = 0;
    std::thread fit;
    std::promise<void> fit_done;
    std::shared_future<void> fit_ready = fit_done.get_future().share();
    struct Joiner {
        std::thread& t;
        ~Joiner() {
            if (t.joinable()) t.join();
        }
    } fit_joiner{fit};
    if (steps) {
        mallard::FitSetup fs;
        fs.root = c.root;
        fs.dir = c.dir + "/fit";
        fs.header = c.header;
        fs.netlist = c.netlist;
        fs.corner = c.corner;
        fs.vdd = c.vdd;
        fs.jobs = 1;
        fs.log = [&c](const std::string& m) { say(c, "model: " + m); };
        if (mkdir(fs.dir.c_str(), 0755) != 0 && errno != EEXIST) throw Fail("cannot make " + fs.dir);
        write_file(fs.dir + "/.spiceinit", "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n");
        fit = std::thread([&params, &fit_err, &fit_min, &fit_done, fs] {
            auto t0 = std::chrono::steady_clock::now();
            try {
                params = mallard::fit_params(fs);
            } catch (const std::exception& e) {
                fit_err = e.what();
            }
            fit_min = minutes_since(t0);
            fit_done.set_value();
        });
    } else {
        fit_done.set_value();
    }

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
    Start st = find_start(c, p);
    const double preset_min = minutes_since(t_start);

    MainResult m;
    StepResult ph, fr;
    std::vector<std::function<void()>> jobs = {[&] { m = run_main(c, p, st, accuracy); }};
    // The step decks start once the fit is done, so that a corner never runs more than three ngspice
    // processes at once.
    if (steps) {
        jobs.push_back([&] {
            fit_ready.wait();
            ph = run_step(c, p, st, RefPlan::Phase);
        });
        jobs.push_back([&] {
            fit_ready.wait();
            fr = run_step(c, p, st, RefPlan::Freq);
        });
    }
    auto job_errs = in_parallel(jobs);
    if (!job_errs[0].empty()) throw Fail(job_errs[0]);

    // closed loop
    const auto& w = m.rec.w;
    const auto& tt = w.time();
    const double hy = 0.1 * c.vdd;
    auto lock = meas::lock_error(m.rec.series, kWindow);
    double tend = m.rec.ref.back();
    double tw0 = tend - 20 * kTref;
    auto sp = meas::ref_spur(tt, w.col("v(clkout)"), kFref, tw0, tend, kN * kFref);
    double pw = meas::mean_power(tt, w.col("v(vdd)"), w.col("i(vdd)"), tw0, tend);
    auto fo = meas::freq_duty(tt, w.col("v(clkout)"), c.vdd / 2, tw0, tend, hy);

    std::printf("preset_band = %d\n", p.band);
    std::printf("preset_vint_v = %.4f\n", p.vint);
    std::printf("preset_mhz = %.3f\n", p.fmhz);
    std::printf("op_recipe = %d\n", c.recipe);
    std::printf("start_err_ps = %.2f\n", lock.start_err * 1e12);
    std::printf("settle_drift_ps = %.2f\n", m.settle.drift * 1e12);
    std::printf("static_offset_ps = %.2f\n", m.settle.offset * 1e12);
    std::printf("settled_us = %.3f\n", m.settle.settled ? m.settle.t_settled * 1e6 : -1.0);
    std::printf("run_end_us = %.3f\n", m.tend * 1e6);
    std::printf("lock_err_ps = %.2f\n", lock.lock_err * 1e12);
    std::printf("fout_mhz = %.4f\n", fo.freq / 1e6);
    std::printf("duty_pct = %.2f\n", fo.duty * 100);
    std::printf("spur_dbc = %.2f\n", sp.spur_dbc);
    std::printf("spur_lo_dbc = %.2f\n", sp.lo_dbc);
    std::printf("spur_hi_dbc = %.2f\n", sp.hi_dbc);
    std::printf("power_mw = %.3f\n", pw * 1e3);

    std::vector<std::string> failures;
    // The static offset above is a mean over the last cycles and still carries the integral path's slow
    // tail when the settling check passes; the charge balance on vint over the whole run is not.
    try {
        auto bal = balance::charge_balance(tt, w.col("v(xcore.vint)"), m.rec.series, kTref, kQuiet, kBalanceFrom,
                                           kBalanceErr);
        std::printf("balance_offset_ps = %.2f\n", bal.offset * 1e12);
        std::printf("balance_pairs = %zu\n", bal.pairs);
    } catch (const std::exception& e) {
        failures.push_back(e.what());
    }
    if (m.capped)
        failures.push_back("the loop had not settled by its cap of " + fmt("%.2f", kCap * 1e6) + " us (drift " +
                           fmt("%.2f", m.settle.drift * 1e12) + " ps)");

    // step decks: the state the model is seeded from, and the transistors' response
    for (std::size_t k = 1; k < job_errs.size(); ++k) {
        StepResult* r = k == 1 ? &ph : &fr;
        if (!job_errs[k].empty()) {
            failures.push_back(job_errs[k]);
            continue;
        }
        const std::string& n = r->name;
        std::printf("%s_at_us = %.4f\n", n.c_str(), r->t_seed * 1e6);
        std::printf("%s_quiet_ps = %.2f\n", n.c_str(), r->quiet.spread * 1e12);
        std::printf("%s_seed_err_ps = %.2f\n", n.c_str(), r->err0 * 1e12);
        std::printf("%s_seed_vint_v = %.5f\n", n.c_str(), r->vint);
        std::printf("%s_seed_vprop_v = %.5f\n", n.c_str(), r->vprop);
        std::printf("%s_seed_vcm_v = %.5f\n", n.c_str(), r->vcm);
        std::printf("%s_seed_fvco_mhz = %.4f\n", n.c_str(), r->fvco / 1e6);
        double peak = 0;
        for (const auto& q : r->after) peak = std::max(peak, std::fabs(q.err - r->err0));
        std::printf("%s_peak_ps = %.2f\n", n.c_str(), peak * 1e12);
        std::printf("%s_run_min = %.2f\n", n.c_str(), r->minutes);
        if (!(r->quiet.spread <= kQuietTol))
            failures.push_back(n + ": the phase error strayed " + fmt("%.2f", r->quiet.spread * 1e12) +
                               " ps from its mean in the 20 cycles before the step (limit 10 ps)");
    }
    if (steps) {
        std::printf("seed_band = %d\nseed_n = %d\nseed_icp_int = %d\nseed_icp_prop = %d\n", p.band, kN, kCodeInt,
                    kCodeProp);
        std::fflush(stdout);
        say(c, "waiting for the model's fit");
        fit.join();
        std::printf("fit_run_min = %.2f\n", fit_min);
        if (!fit_err.empty()) failures.push_back("model fit: " + fit_err);
        for (std::size_t k = 1; fit_err.empty() && k < job_errs.size(); ++k) {
            if (!job_errs[k].empty()) continue;
            const StepResult& r = k == 1 ? ph : fr;
            const std::string n = k == 1 ? "phase" : "freq";
            try {
                Comparison cm = compare_step(c, params, p, r);
                double model_peak = 0;
                for (double e : cm.model) model_peak = std::max(model_peak, std::fabs(e - r.err0));
                std::printf("%s_step_model_peak_ps = %.2f\n", n.c_str(), model_peak * 1e12);
                std::printf("%s_step_worst_cycle = %zu\n", n.c_str(), cm.cmp.at + 1);
                std::printf("%s_step_err_pct = %.2f\n", n.c_str(), cm.cmp.pct);
            } catch (const std::exception& e) {
                failures.push_back(n + " step comparison: " + e.what());
            }
        }
    }

    if (accuracy) {
        std::fflush(stdout);
        try {
            accuracy_rerun(c, p, st, m);
        } catch (const std::exception& e) {
            failures.push_back(std::string("accuracy rerun: ") + e.what());
        }
    }

    std::printf("preset_min = %.2f\n", preset_min);
    std::printf("loop_run_min = %.2f\n", m.minutes);
    std::printf("bench_run_min = %.2f\n", minutes_since(t_start));
    std::fflush(stdout);
    for (const auto& f : failures) std::fprintf(stderr, "loopbench: error: %s\n", f.c_str());
    say(c, failures.empty() ? "done" : "failed");
    return failures.empty() ? 0 : 1;
}

}  // namespace

int main() {
    try {
        return run();
    } catch (const std::exception& e) {
        std::fflush(stdout);
        std::fprintf(stderr, "loopbench: error: %s\n", e.what());
        return 1;
    }
}
