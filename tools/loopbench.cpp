// loopbench: the transistor loop bench (signoff command bench `loop`)
#include "balance.hpp"
#include "fit.hpp"
#include "meas.hpp"
#include "model.hpp"
#include "textfile.hpp"

// We pick the range and band as the logic's search would, fit that band's ring and the divider at this
// corner, then settle the loop with those as a behavioural oscillator and divider around the transistor
// detector, pumps, filter and bias. Pre-runs on transistors trim vint, and from the last one's node
// voltages the whole transistor loop runs 40 reference cycles in lock and six more after a small
// reference delay, which show the count and the sign of the correction. On request
// (LOOP_STEPS=1) two step decks start from the same state and take a reference phase or frequency step,
// while the model is fitted at the same corner; the model is re-seeded from the transistors at each step
// and compared with them over the next 40 reference cycles.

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
#include <memory>
#include <mutex>
#include <regex>
#include <sstream>
#include <string>
#include <thread>
#include <vector>

#include <fcntl.h>
#include <sys/resource.h>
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
// The settling run's largest time step (s). At tt, 50 ps ran it about twice as fast as the transistor
// decks' 25 ps with 4.2 ps of cycle-to-cycle noise in the phase error against 2.8 ps (rms of the second
// difference over 0.5..1.0 us); 100 ps ran three times as fast with 6 ps, and its window means wandered
// by 5 ps after settling.
const double kSettleMaxStep = 50e-12;

// charge balance
const double kQuiet = 3e-9;              // vint read this long before each reference edge (s)
const double kBalanceFrom = 0.15e-6;     // comparisons from here on (s)
const double kBalanceErr = 150e-12;      // with |error| up to this (s)

// in lock on transistors
// 20 comparisons of start, then 20 that must show the loop settled: their spread about their mean and
// vint's drift. The lock error is taken over the last kWindow, the spur and power over the last 20.
const std::size_t kLockCycles = 40;      // comparisons from the in-lock start
const std::size_t kSettledCycles = 20;   // the settled figures over the last 20 of them
const std::size_t kSpurCycles = 20;
const std::size_t kProbeCycles = 6;      // comparisons after the probe
const double kProbe = 50e-12;            // reference edges delayed by this after the in-lock cycles (s)
const double kSignRange = 20e-12;        // phase error spread the correction's fit needs (s)
const double kSignSigmas = 4;            // and its slope's distance from zero in standard errors
const double kFreqTol = 0.05e6;          // ring frequency against the fitted one, held reset (Hz)
const double kPreRun = 120e-9;           // each pre-run (s)
const double kPreFreqFrom = 50e-9;       // its frequency from here to its end (s)

// band search, as the logic counts: divided edges over 64 reference cycles at vint = vprop = vcm
const double kCountWindow = 64;
const double kCountTol = 4;              // a band is acceptable within this many counts
const double kRangeMove = 2;             // an end band further off than this moves the range
const double kEndBandTol = 8;            // an end band with no range left that way, within this many

// steps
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
            line.find("unrecognized parameter") != std::string::npos ||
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

std::string band_params(Ctx& c, int range, int band) {
    char buf[200];
    std::snprintf(buf, sizeof buf, ".param bv3=%g bv2=%g bv1=%g bv0=%g rv1=%g rv0=%g\n", (band >> 3 & 1) * c.vdd,
                  (band >> 2 & 1) * c.vdd, (band >> 1 & 1) * c.vdd, (band & 1) * c.vdd, (range >> 1 & 1) * c.vdd,
                  (range & 1) * c.vdd);
    return buf;
}

std::vector<std::string> in_parallel(const std::vector<std::function<void()>>& jobs);

struct Preset {
    int range = mallard::kResetRange, band = 0;
    double vint = 0, fmhz = 0;
    double slope = 0;  // dF/dvint of the band (MHz/V), for the first refining step
    double vcm_mhz = 0, count = 0;
    bool found = false;  // the search's rule found an acceptable band
};

// One point of the osc_core assembly (bench/loop_preset.sp): range, band, and vint (below zero: at vcm,
// read from an operating point of the assembly in that range).
struct BandPoint {
    int range, band;
    double vint;
};

// Frequency at each point (MHz), one transient from its own operating point each.
std::vector<double> band_points(Ctx& c, const std::string& name, const std::vector<BandPoint>& pts) {
    std::string body = body_without_leaves(c.root + "/bench/loop_preset.sp");
    const std::size_t end = body.find("\n.end\n");
    if (end == std::string::npos) throw Fail("bench/loop_preset.sp has no .end line");
    std::string deck = deck_head(c, "band points for the preset") + kit_subckt("sky130_fd_sc_hd__buf_2") +
                       body.substr(0, end + 1) + ".save v(vcm)\n.control\n";
    int range_at_op = -1;
    for (std::size_t k = 0; k < pts.size(); ++k) {
        const int band = pts[k].band, range = pts[k].range;
        deck += "alter vr1 dc = " + fmt("%g", ((range >> 1) & 1) * c.vdd) + "\nalter vr0 dc = " +
                fmt("%g", (range & 1) * c.vdd) + "\n";
        for (int j = 0; j < 4; ++j)
            deck += "alter vb" + std::to_string(3 - j) + " dc = " + fmt("%g", ((band >> (3 - j)) & 1) * c.vdd) + "\n";
        std::string where = "vint " + fmt("%.5f", pts[k].vint);
        if (pts[k].vint < 0) {
            where = "vint = vcm";
            if (range != range_at_op) {
                deck += "op\nlet vcm_op = v(vcm)\necho range" + std::to_string(range) + "_vcm = $&vcm_op\n"
                        "set vcm_now = $&vcm_op\ndestroy $curplot\n";
                range_at_op = range;
            }
            deck += "alter vvint dc = $vcm_now\n";
        } else {
            deck += "alter vvint dc = " + fmt("%.5f", pts[k].vint) + "\n";
        }
        deck += "tran 25p 30n\nlet tper = -1\n";
        deck += "meas tran tper trig v(clkout) val=" + fmt("%g", c.vdd / 2) + " rise=3 targ v(clkout) val=" +
                fmt("%g", c.vdd / 2) + " rise=7\n";
        deck += "if tper <= 0\n  echo \"error: clkout does not oscillate in range " + std::to_string(range) + " band " +
                std::to_string(band) + " at " + where + "\"\n  quit 1\nend\nlet fk = 4 / tper / 1e6\necho point" +
                std::to_string(k) + "_mhz = $&fk\ndestroy $curplot\n";
    }
    deck += "quit 0\n.endc\n.end\n";
    auto g = figures(ngspice(c, name, deck, 0));
    std::vector<double> fs;
    for (std::size_t k = 0; k < pts.size(); ++k) fs.push_back(need(g, "point" + std::to_string(k) + "_mhz", name + ".sp"));
    return fs;
}

// The range and band as the logic's search keeps them: bands are counted at vint = vprop = vcm from the
// nominal range, and the band nearest the target is kept. Bands are measured around the one that 1/f
// (close to linear in the band code) names, until both neighbours of the nearest are measured. An end
// band more than kRangeMove counts off moves the range one step that way, once, and the search runs
// again there. Where no band comes within kCountTol counts (kEndBandTol for an end band with no range left
// that way), the nearest one is run and the miss printed.
// Both ends of the kept band then give a first vint, on the line between them.
Preset find_preset(Ctx& c, std::ostringstream& notes) {
    const double target = kN * kFref / 1e6;  // MHz
    const double vlo = 0.4, vhi = c.vdd - 0.45;
    auto count_of = [&](double mhz) { return kCountWindow * mhz / target; };

    Preset p;
    int range = mallard::kResetRange;
    bool moved_faster = false, moved_slower = false;
    for (;;) {
        std::map<int, double> f;
        const std::string tag = "range" + std::to_string(range);
        say(c, "band search, range " + std::to_string(range) + ": bands 0 and 15 at vcm");
        auto pair = band_points(c, "search_" + tag, {{range, 0, -1}, {range, 15, -1}});
        f[0] = pair[0], f[15] = pair[1];
        if (!(f[0] > f[15])) throw Fail("band 0 does not run faster than band 15 at vcm in range " + std::to_string(range));
        const double g0 = 1 / f[0], g15 = 1 / f[15];
        const int guess = std::clamp(int(std::lround((1 / target - g0) / ((g15 - g0) / 15))), 0, 15);
        std::vector<int> want = {guess};
        for (int round = 0;; ++round) {
            std::vector<BandPoint> pts;
            for (int b : want)
                if (!f.count(b)) pts.push_back({range, b, -1});
            if (!pts.empty()) {
                auto got = band_points(c, "search_" + tag + "_" + std::to_string(round), pts);
                for (std::size_t k = 0; k < pts.size(); ++k) f[pts[k].band] = got[k];
            }
            int best = -1;
            for (const auto& [b, mhz] : f)
                if (best < 0 || std::fabs(mhz - target) < std::fabs(f[best] - target)) best = b;
            want.clear();
            if (best > 0 && !f.count(best - 1)) want.push_back(best - 1);
            if (best < 15 && !f.count(best + 1)) want.push_back(best + 1);
            if (want.empty()) {
                p.range = range, p.band = best, p.vcm_mhz = f[best], p.count = count_of(f[best]);
                break;
            }
        }
        for (const auto& [b, mhz] : f) notes << tag << "_band" << b << "_vcm_mhz = " << fmt("%.3f", mhz) << "\n";
        const bool faster = p.band == 0 && p.count < kCountWindow - kRangeMove && range < mallard::kRanges - 1 &&
                            !moved_slower;
        const bool slower = p.band == 15 && p.count > kCountWindow + kRangeMove && range > 0 && !moved_faster;
        if (!faster && !slower) break;
        say(c, "band search: band " + std::to_string(p.band) + " of range " + std::to_string(range) + " counts " +
                   fmt("%.2f", p.count) + ", so the range moves " + (faster ? "up" : "down"));
        range += faster ? 1 : -1;
        moved_faster = moved_faster || faster;
        moved_slower = moved_slower || slower;
    }
    const bool end_band_last = (p.band == 0 && p.count < kCountWindow && !(range < mallard::kRanges - 1 && !moved_slower)) ||
                               (p.band == 15 && p.count > kCountWindow && !(range > 0 && !moved_faster));
    const double tol = end_band_last ? kEndBandTol : kCountTol;
    p.found = std::fabs(p.count - kCountWindow) <= tol;
    if (!p.found)
        say(c, "band search: no band within " + fmt("%.0f", tol) + " counts of 64; band " + std::to_string(p.band) +
                   " of range " + std::to_string(p.range) + " counts " + fmt("%.2f", p.count) + " and is run");

    auto ends = band_points(c, "preset_ends", {{p.range, p.band, vlo}, {p.range, p.band, vhi}});
    notes << "preset_flo_mhz = " << fmt("%.3f", ends[0]) << "\npreset_fhi_mhz = " << fmt("%.3f", ends[1]) << "\n";
    if (!(ends[1] > ends[0])) throw Fail("band " + std::to_string(p.band) + " does not rise with vint");
    if (target < ends[0] || target > ends[1])
        throw Fail("band " + std::to_string(p.band) + " of range " + std::to_string(p.range) + " spans " +
                   fmt("%.1f", ends[0]) + " to " + fmt("%.1f", ends[1]) + " MHz and misses " + fmt("%.1f", target) + " MHz");
    p.slope = (ends[1] - ends[0]) / (vhi - vlo);
    p.vint = vlo + (target - ends[0]) / p.slope;
    say(c, "preset: range " + std::to_string(p.range) + " band " + std::to_string(p.band) + " (" + fmt("%.1f", p.vcm_mhz) +
               " MHz at vcm), vint " + fmt("%.4f", p.vint) + " V on the line between its ends");
    return p;
}

// ---- the behavioural oscillator and divider ----

struct Behaviour {
    mallard::BandFit band;
    mallard::DividerFit div;
    double kvp = 0;   // MHz/V at the preset
};

double curve_at(const std::vector<double>& x, const std::vector<double>& y, double v) {
    if (x.size() < 2) throw Fail("a curve of fewer than two points");
    std::size_t k = std::upper_bound(x.begin(), x.end(), v) - x.begin();
    k = std::clamp<std::size_t>(k, 1, x.size() - 1);
    return y[k - 1] + (y[k] - y[k - 1]) * (v - x[k - 1]) / (x[k] - x[k - 1]);
}

// The preset band's curve at the model's six points over the pump's compliance and at seven points
// 40 mV apart around the line's vint, K_vP at that vint, and the divider at N = 20.
// The model's fit decks at this corner, one ngspice at a time, in their own folder of the run.
mallard::FitSetup fit_setup(Ctx& c, const std::string& sub) {
    mallard::FitSetup fs;
    fs.root = c.root;
    fs.dir = c.dir + "/" + sub;
    fs.header = c.header;
    fs.netlist = c.netlist;
    fs.corner = c.corner;
    fs.vdd = c.vdd;
    fs.jobs = 1;
    if (mkdir(fs.dir.c_str(), 0755) != 0 && errno != EEXIST) throw Fail("cannot make " + fs.dir);
    write_file(fs.dir + "/.spiceinit", "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n");
    return fs;
}

// mallard::band_fit holds the nominal range, so we run its deck with the range sources set and read its
// records the same way: the mean frequency over the same window of every point.
mallard::BandFit band_fit_in_range(const mallard::FitSetup& fs, int range, int band, const std::vector<double>& vints,
                                   const std::vector<double>& kvp_vints) {
    const double vdiff = 0.05;
    std::string deck = mallard::band_fit_deck(fs, band, vints, kvp_vints, vdiff);
    const std::size_t at = deck.find("\n.control\n");
    if (at == std::string::npos) throw Fail("the band fit's deck has no .control block");
    deck.insert(at + 10, "alter vr1 dc = " + fmt("%g", ((range >> 1) & 1) * fs.vdd) + "\nalter vr0 dc = " +
                             fmt("%g", (range & 1) * fs.vdd) + "\n");
    mallard::run_ngspice(fs, "band_fit", deck);
    const double start = band < 8 ? 3e-9 : 4e-9, window = band < 8 ? 5e-9 : 8e-9, t1 = start + window;
    auto freq = [&](const std::string& name) {
        mallard::DataTable t = mallard::read_table(fs.dir + "/" + name);
        if (t.cols[0].back() < t1 - 1e-12) throw Fail("band fit: " + name + " ends early");
        return mallard::mean_freq(t.cols[0], t.col("v(clkout)"), fs.vdd / 2, t1 - window, t1) / 1e6;
    };
    mallard::BandFit out;
    out.band = band;
    std::vector<std::pair<double, double>> pts;
    for (std::size_t k = 0; k < vints.size(); ++k) pts.push_back({vints[k], freq("band_f" + std::to_string(k) + ".txt")});
    std::sort(pts.begin(), pts.end());
    for (std::size_t k = 0; k < pts.size(); ++k) {
        if (k > 0 && !(pts[k].first > pts[k - 1].first)) throw Fail("band fit: two points at one vint");
        out.vint.push_back(pts[k].first), out.mhz.push_back(pts[k].second);
    }
    if (!(out.mhz.back() > out.mhz.front())) throw Fail("band fit: band " + std::to_string(band) + " does not rise with vint");
    for (std::size_t k = 0; k < kvp_vints.size(); ++k) {
        const double g = (freq("band_k" + std::to_string(k) + "b.txt") - freq("band_k" + std::to_string(k) + "a.txt")) / vdiff;
        if (!(g > 0)) throw Fail("band fit: band " + std::to_string(band) + " does not rise with vprop");
        out.kvp_vint.push_back(kvp_vints[k]), out.kvp.push_back(g);
    }
    return out;
}

Behaviour fit_behaviour(Ctx& c, Preset& p) {
    mallard::FitSetup fs = fit_setup(c, "behaviour");
    const double vlo = 0.4, vhi = c.vdd - 0.45;
    std::vector<double> vs;
    for (int k = 0; k < 6; ++k) vs.push_back(vlo + k * (vhi - vlo) / 5);
    for (int k = -3; k <= 3; ++k) {
        double v = std::clamp(p.vint + 0.04 * k, vlo, vhi);
        bool near = false;
        for (double x : vs) near = near || std::fabs(x - v) < 5e-3;
        if (!near) vs.push_back(v);
    }
    Behaviour b;
    say(c, "fits: range " + std::to_string(p.range) + " band " + std::to_string(p.band) + " at " +
               std::to_string(vs.size()) + " points, and the divider");
    // one after the other, so that three corners at once never run more than three ngspice processes
    try {
        b.band = band_fit_in_range(fs, p.range, p.band, vs, {p.vint});
        b.div = mallard::divider_fit(fs);
    } catch (const std::exception& e) {
        throw Fail(std::string("behavioural fit: ") + e.what());
    }
    b.kvp = b.band.kvp.at(0);
    const auto& x = b.band.vint;
    const auto& y = b.band.mhz;
    const double target = kN * kFref / 1e6;
    for (std::size_t k = 1; k < x.size(); ++k)
        if (y[k - 1] <= target && target <= y[k] && y[k] > y[k - 1]) {
            p.slope = (y[k] - y[k - 1]) / (x[k] - x[k - 1]);
            p.vint = x[k - 1] + (target - y[k - 1]) / p.slope;
            p.fmhz = target;
            say(c, "preset: vint " + fmt("%.4f", p.vint) + " V from the fitted curve (" + fmt("%.0f", p.slope) + " MHz/V)");
            return b;
        }
    throw Fail("the fitted curve of band " + std::to_string(p.band) + " does not reach " + fmt("%.1f", target) + " MHz");
}

// The fitted ring and divider as one subcircuit: a control of F(vint) + K_vP (vprop - vcm) in MHz as
// volts into an XSPICE oscillator (0..2000 -> 0..2 GHz), a divide-by-20 with the divider's high count and
// delay, and a bridge with divclk's edge times.
std::string osc_behav(Ctx& c, const Behaviour& b) {
    std::string table;
    for (std::size_t k = 0; k < b.band.vint.size(); ++k)
        table += ", " + fmt("%.6g", b.band.vint[k]) + ", " + fmt("%.6g", b.band.mhz[k]);
    // the bridge's ramp spans the whole swing: 20-80% is 0.6 of it
    std::string s = ".subckt osc_behav vint vprop vcm divclk vdd vss\n";
    s += "bctl ctl vss v = pwl(v(vint)" + table + ") + " + fmt("%.6g", b.kvp) + " * (v(vprop) - v(vcm))\n";
    s += "aosc ctl osc mosc\n";
    s += ".model mosc d_osc(cntl_array=[0 2000] freq_array=[0 2e9] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 "
         "fall_delay=1e-12)\n";
    s += "adiv osc divd mdiv\n";
    s += ".model mdiv d_fdiv(div_factor=" + std::to_string(kN) + " high_cycles=" +
         std::to_string(int(std::lround(b.div.figures.high_cycles))) + " i_count=0 rise_delay=" +
         fmt("%.5g", b.div.figures.t_div) + " fall_delay=" + fmt("%.5g", b.div.figures.t_div) + ")\n";
    s += "abr [divd] [divclk] mdac\n";
    s += ".model mdac dac_bridge(out_low=0 out_high=" + fmt("%g", c.vdd) + " out_undef=" + fmt("%g", c.vdd / 2) +
         " input_load=1e-15 t_rise=" + fmt("%.5g", b.div.rise / 0.6) + " t_fall=" + fmt("%.5g", b.div.fall / 0.6) + ")\n";
    return s + ".ends osc_behav\n";
}

// Operating-point recipes of the transistor decks, tried in this order until the operating point is the
// running bias: the detector, the dynamic divider latches and the buffer chains can leave Newton on a
// state with every inverter at mid-rail and the bias dead (seen at ff_cold). Holding the whole ring and
// both buffer outputs at logic levels during the operating point only (released at t = 0) avoids it.
// The bias core itself starts from the settling run's node voltages.
const std::string kRingHold =
    ".ic v(xcore.p2)={vdd} v(xcore.n2)=0 v(xcore.p3)=0 v(xcore.n3)={vdd} v(xcore.divck)=0 v(clkout)=0\n";
const std::string kStartRecipes[] = {"", kRingHold};
const int kRecipes = int(sizeof kStartRecipes / sizeof kStartRecipes[0]);

// Reference rising edges (start of each 0.2 ns ramp) and the period that follows each. A step deck's
// seed edge is the first edge at or after step_at; as in the model's step run, the step starts with the
// interval that follows it (the next edge 0.5 ns later, or every period from it on shorter by 0.5%).
// The in-lock run delays every edge after probe_at by probe, so that the correction can be seen.
struct RefPlan {
    enum Kind { None, Phase, Freq } kind = None;
    double first = 0;          // first rising edge (s)
    double step_at = 0;        // (s)
    double probe_at = -1;      // (s)
    double probe = 0;          // (s)
    double seed_edge = -1;     // set by plan_edges (s)
};

struct RefEdge {
    double rise, period;
};

std::vector<RefEdge> plan_edges(RefPlan& p, double tend) {
    std::vector<RefEdge> e;
    double t = p.first;
    bool stepped = false, probed = false;
    while (t < tend + 2 * kTref) {
        double period = kTref;
        if (p.probe_at >= 0 && !probed && t >= p.probe_at) {
            probed = true;
            period += p.probe;
        }
        if (p.kind != RefPlan::None && !stepped && t >= p.step_at) {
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
    std::string ic;               // .ic lines of every node (the body's own .ic and .nodeset go)
    bool enabled = false;         // rerun: the detector enabled from the start
    std::string state;            // pre-runs: .ic lines of the settling run's end, beside the recipe's
    bool fine = false;            // rerun: reltol 1e-4
    std::string control;          // .control block, without .control and .endc
    bool save_all = false;        // every node (the accuracy rerun's start)
};

const char* kSaved = " v(refin) v(divclk) v(clkout) v(vdd) i(vdd) v(xcore.xpfd.ckr) v(xcore.xpfd.ckd)"
                     " v(xcore.vint) v(xcore.vprop) v(xcore.vcm) v(xcore.divck)";

std::string loop_deck(Ctx& c, const Preset& p, const Start& st, DeckOpts o) {
    auto edges = plan_edges(o.ref, o.t_from + o.tstop);
    char buf[300];
    std::snprintf(buf, sizeof buf, ".param vint0=%.5f tstep=%.6g tstop=%.6g tmax=%.6g code_int=%d code_prop=%d\n",
                  p.vint, o.tstep, o.tstop, o.tmax, kCodeInt, kCodeProp);
    std::string s = deck_head(c, o.title) + kit_subckt("sky130_fd_sc_hd__buf_2") + band_params(c, p.range, p.band) + buf;
    if (!o.enabled) {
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
            if (line.find("bypass") != std::string::npos) throw Fail("bench/loop.sp sets bypass in its .options");
            if (o.fine) line += " reltol=1e-4";
        }
        s += line + "\n";
    }
    if (!have_options) throw Fail("bench/loop.sp has no .options line");
    s += o.ic.empty() ? kStartRecipes[c.recipe] + o.state : o.ic;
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
    RefPlan plan;
    bool probed = false;
    double tend = 0, minutes = 0;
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

// ---- the settling run: behavioural oscillator and divider ----

const char* kSettleSaved =
    " v(refin) v(divclk) v(xcore.xpfd.ckr) v(xcore.xpfd.ckd) v(xcore.vint) v(xcore.vprop) v(xcore.vcm)";
// With the drawn ring at ff_cold Newton found the beta multiplier off (pg at vdd) and the start-up node s
// held high by its pfet's leakage against rshunt, a state the start-up circuit never leaves because s
// only falls while en is low. Where the settling deck lands there, the bias core is held near its running
// levels with s high for the operating point, as after a real start-up.
const std::string kBiasHold = ".ic v(xcore.xbias.pg)={vdd - 1.15} v(xcore.xbias.nd)=0.6 v(xcore.xbias.s)={vdd}\n";

std::string settle_deck(Ctx& c, const Preset& p, const Behaviour& b, const Start& st, DeckOpts o,
                        const std::string& hold, const std::string& saved = "") {
    auto edges = plan_edges(o.ref, o.tstop);
    char buf[300];
    std::snprintf(buf, sizeof buf, ".param vint0=%.5f tstep=%.6g tstop=%.6g tmax=%.6g code_int=%d code_prop=%d\n",
                  p.vint, o.tstep, o.tstop, o.tmax, kCodeInt, kCodeProp);
    std::string s = deck_head(c, o.title) + kit_subckt("sky130_fd_sc_hd__buf_2") + osc_behav(c, b) +
                    band_params(c, p.range, p.band) + buf;
    std::snprintf(buf, sizeof buf, "ven ensrc 0 pwl(0 0 %.12g 0 %.12g %g)\n", st.ten, st.ten + 0.1e-9, c.vdd);
    s += buf;
    s += ref_source(c, edges, 0);
    const std::string body = body_without_leaves(c.root + "/bench/loop_settle.sp");
    if (body.find("bypass") != std::string::npos) throw Fail("bench/loop_settle.sp sets bypass");
    s += body;
    s += hold;
    if (!o.save_all) s += std::string(".save") + kSettleSaved + saved + "\n";
    return s + ".control\n" + o.control + ".endc\n.end\n";
}

// The detector enabled and the reference placed `lead` before the divided edge that ends the first
// whole count (a period within 3% of N / f): the divider starts from its operating-point state, so its
// first periods may be short.
Start align(Ctx& c, const meas::Table& t, double fmhz, double lead, double& tdiv) {
    auto de = meas::edges(t.time(), t.col("v(divclk)"), c.vdd / 2, meas::Dir::Rising, 0.1 * c.vdd);
    const double tcount = kN / (fmhz * 1e6);
    double tprev = -1;
    tdiv = -1;
    for (std::size_t k = 1; k < de.size(); ++k)
        if (std::fabs(de[k] - de[k - 1] - tcount) < 0.03 * tcount) {
            tdiv = de[k], tprev = de[k - 1];
            break;
        }
    if (tdiv < 0) throw Fail("no whole divided count in the pre-run");
    Start st;
    st.tref0 = tdiv - lead;
    st.ten = std::min(tdiv, st.tref0 + kEdge / 2) - 1e-9;
    if (st.ten < tprev + 0.2e-9) throw Fail("no room to enable the detector before the first whole count");
    say(c, "first whole count ends at " + fmt("%.3f", tdiv * 1e9) + " ns; detector on at " + fmt("%.3f", st.ten * 1e9) +
               " ns");
    return st;
}

// The cells and nets that the transistor loop deck shares with the settling deck. The detector starts
// reset in both and is left out; vint goes by vint0.
bool carried(const std::string& name) {
    static const char* cells[] = {"xcore.xbias.", "xcore.xcpi.", "xcore.xcpp.", "xcore.xlf.", "xcore.xwin."};
    static const char* nets[] = {"xcore.vprop", "xcore.vcm", "xcore.ib_cpi", "xcore.ib_cpp", "xcore.ib_gmi", "xcore.ib_gmp"};
    bool keep = false;
    for (const char* p : cells) keep = keep || name.rfind(p, 0) == 0;
    for (const char* n : nets) keep = keep || name == n;
    return keep && name.find('#') == std::string::npos;
}

// A short run with the detector held reset: the bias must be running (vcm near vdd / 2 at kBiasCheck),
// else the bias hold is tried.
Start settle_start(Ctx& c, const Preset& p, const Behaviour& b, std::string& hold, std::string& saved) {
    const double tpre = 150e-9;
    for (const std::string& h : {std::string(), kBiasHold}) {
        DeckOpts o;
        o.title = "closed loop, behavioural oscillator, detector held reset";
        o.ref.first = 1e-6;
        o.tstop = tpre;
        o.save_all = true;
        o.control = "set wr_singlescale\nset wr_vecnames\nrun\nwrdata settle_first.txt v(divclk) v(xcore.vcm)\n"
                    "display\nquit 0\n";
        std::string out = ngspice(c, "settle_first", settle_deck(c, p, b, {1.0, 1e-6}, o, h), tpre);
        meas::Table t = meas::read_wrdata(c.dir + "/settle_first.txt");
        if (t.time().back() < tpre * (1 - 1e-6)) throw Fail("the settling pre-run stopped early");
        double vcm = meas::interp(t.time(), t.col("v(xcore.vcm)"), kBiasCheck);
        if (std::fabs(vcm - c.vdd / 2) > 0.05 * c.vdd) {
            say(c, "settling pre-run: bias off (vcm = " + fmt("%.3f", vcm) + " V)");
            continue;
        }
        hold = h;
        // the node voltages to carry over, so that the long run saves only those
        std::regex vec(R"(^\s+([^\s:]+)\s*: voltage, real, \d+ long)");
        std::istringstream in(out);
        std::string line, names;
        std::smatch mt;
        std::size_t n = 0;
        while (std::getline(in, line))
            if (std::regex_search(line, mt, vec) && carried(mt[1])) names += " v(" + mt[1].str() + ")", ++n;
        if (n < 20) throw Fail("only " + std::to_string(n) + " nodes of the settling deck carry over");
        saved = names;
        double tdiv;
        return align(c, t, p.fmhz, kStartErr + kEdge / 2, tdiv);
    }
    throw Fail("the settling run's operating point is off the running bias with and without the bias hold");
}

struct SettleRun {
    Record rec;
    meas::SettleResult settle{};
    bool capped = false;
    double tend = 0, t_state = 0, minutes = 0;
    std::string state;      // .ic lines of the cells both decks share, at t_state
    std::size_t carried = 0;
    double vint = 0;        // at t_state
    double dv = 0;          // mean vprop - vcm over the last window
    double d_ref = 0;       // reference ramp start to the detector's clock pin
};

std::string carry_over(const std::string& ic, std::size_t& kept) {
    std::istringstream in(ic);
    std::string line, out;
    kept = 0;
    while (std::getline(in, line)) {
        auto a = line.find("v("), b = line.find(")=");
        if (a == std::string::npos || b == std::string::npos) throw Fail("an unreadable state line: " + line);
        if (carried(line.substr(a + 2, b - a - 2))) out += line + "\n", ++kept;
    }
    return out;
}

// The behavioural loop from the 1.2 ns start, checked as the transistor loop was: at kFirstCheck, then
// every kChunk, until the mean error of the last window is within kSettleTol of the one before, or kCap.
// It then runs on to kQuiet before the next reference edge, where the pumps are off, and keeps the node
// voltages there.
SettleRun run_settle(Ctx& c, const Preset& p, const Behaviour& b, const Start& st, const std::string& hold,
                     const std::string& saved) {
    DeckOpts o;
    o.title = "closed loop, behavioural oscillator and divider";
    o.ref.first = st.tref0;
    o.tstop = kCap + 2 * kTref;
    o.tmax = kSettleMaxStep;
    o.control = "set wr_singlescale\nset wr_vecnames\n";
    Spice s(c, "settle", settle_deck(c, p, b, st, o, hold, saved), kCap);
    SettleRun r;
    s.run("");
    double t = kFirstCheck;
    for (bool first = true;; first = false) {
        bool last = t >= kCap - 1e-12;
        std::string cmd = first ? "" : "delete all\n";
        cmd += "stop when time > " + fmt("%.6e", t) + "\n";
        cmd += first ? "run\n" : "resume\n";
        cmd += "wrdata settle_check.txt " + kRefCk + " " + kDivCk + "\n";
        s.run(cmd);
        Record rc = read_record(c, c.dir + "/settle_check.txt");
        const double tend = rc.w.time().back();
        if (tend < t - 1e-12) throw Fail("the settling run stopped at " + fmt("%.4g", tend) + " s");
        auto st2 = meas::settling(rc.series, kWindow, kSettleTol);
        say(c, "settling run: at " + fmt("%.3f", tend * 1e6) + " us drift " + fmt("%.2f", st2.drift * 1e12) +
                   " ps, mean " + fmt("%.2f", st2.offset * 1e12) + " ps");
        if (st2.settled || last) {
            r.capped = !st2.settled;
            r.tend = tend;
            break;
        }
        t = std::min(t + kChunk, kCap);
    }
    RefPlan plan = o.ref;
    auto edges = plan_edges(plan, o.tstop);
    double t_quiet = -1;
    for (const auto& e : edges)
        if (e.rise - kQuiet > r.tend) {
            t_quiet = e.rise - kQuiet;
            break;
        }
    if (t_quiet < 0) throw Fail("no reference edge after the settling run's end");
    s.run("delete all\nstop when time > " + fmt("%.6e", t_quiet) + "\nresume\nwrdata settle.txt" +
          std::string(kSettleSaved) + "\n");
    r.rec = read_record(c, c.dir + "/settle.txt");
    const auto& tm = r.rec.w.time();
    if (tm.back() < t_quiet) throw Fail("the settling run stopped before its quiet point");
    std::string all = ic_at(s, r.rec.w.rows() - 1, r.t_state);
    s.quit();
    r.minutes = s.minutes();
    r.state = carry_over(all, r.carried);
    if (r.carried < 20) throw Fail("only " + std::to_string(r.carried) + " node voltages carry over from the settling run");
    r.settle = meas::settling(r.rec.series, kWindow, kSettleTol);
    r.vint = meas::interp(tm, r.rec.w.col("v(xcore.vint)"), r.t_state);
    write_series(c.dir + "/settle_phase.txt", r.rec.series);

    // mean vprop - vcm over the last window, on a 50 ps grid
    const double w1 = r.rec.series.back().t_ref, w0 = w1 - kWindow * kTref;
    double sum = 0;
    int n = 0;
    for (double x = w0; x < w1; x += 50e-12, ++n)
        sum += meas::interp(tm, r.rec.w.col("v(xcore.vprop)"), x) - meas::interp(tm, r.rec.w.col("v(xcore.vcm)"), x);
    r.dv = sum / n;

    // the reference's own delay to the detector pin, from the source's ramp start
    double dsum = 0;
    int dn = 0;
    for (double e : r.rec.ref) {
        double best = -1;
        for (const auto& x : edges)
            if (x.rise <= e && e - x.rise < 2e-9) best = x.rise;
        if (best >= 0) dsum += e - best, ++dn;
    }
    if (dn < 10) throw Fail("the settling run's reference edges do not match its source");
    r.d_ref = dsum / dn;
    return r;
}

// ---- the in-lock transistor run ----

// The operating point of a transistor loop deck as .ic lines of every node. Without device bypass, Newton,
// gmin and source stepping all fail on the whole loop at tt and ff_cold, and ngspice's transient
// operating point then ran for over 8 minutes. We solve it with bypass in a deck that takes a single
// 1 ps step (op itself would ignore the deck's .ic lines), and start the real deck from every node of it.
std::string op_state(Ctx& c, const std::string& name, std::string deck) {
    const std::size_t at = deck.find("\n.options ");
    if (at == std::string::npos) throw Fail("the loop deck has no .options line");
    deck.insert(deck.find('\n', at + 1), " bypass=1");
    Spice s(c, name, deck, 0);
    s.run("");
    s.run("tran 1p 2p\n");
    double t;
    std::string ic = ic_at(s, 0, t);
    s.quit();
    return ic;
}

struct LockStart {
    Start st;                 // in the in-lock deck's time
    double tdiv = 0;          // the divided edge of the first comparison, in the in-lock deck's time (s)
    double t_cut = 0;         // the last pre-run's time that is the in-lock deck's zero (s)
    std::string ic;           // every node of the last pre-run at t_cut
    double f_target = 0, f_first = 0, f_best = 0;   // Hz
    double d_div = 0;   // divclk to the detector's clock pin (s)
    int runs = 0;
};

// Short transistor runs with the detector held reset from the settling run's end state. The ring runs
// slightly off its fitted curve, so vint is moved until the ring runs within kFreqTol of the behavioural
// oscillator's frequency at the settled vint (vprop = vcm). The in-lock run then starts from every node of the last pre-run,
// one divided period before its last whole count, so that it does not repeat the pre-run's own start
// (the ring and the transconductors' outputs settling from their operating point). The reference is
// placed so that the first comparison, at that count's divided edge, sees the settled phase error at
// the detector's clock pins.
LockStart find_lock_start(Ctx& c, Preset& p, const Behaviour& b, const SettleRun& sr) {
    LockStart ls;
    ls.f_target = curve_at(b.band.vint, b.band.mhz, sr.vint) * 1e6;
    p.vint = sr.vint;
    meas::Table t1;
    std::unique_ptr<Spice> run;
    double f_last = 0, v_last = 0;
    double err = 1e99;
    for (int it = 0; it < 4; ++it) {
        say(c, "in-lock pre-run " + std::to_string(it) + ": vint " + fmt("%.5f", p.vint) + " V");
        DeckOpts o;
        o.title = "closed loop from the settling run's state, detector held reset";
        o.ref.first = 1e-6;
        o.tstop = kPreRun;
        o.state = sr.state;
        o.save_all = true;
        o.control = "set wr_singlescale\nset wr_vecnames\n";
        bool started = false;
        for (c.recipe = 0; c.recipe < kRecipes && !started; ++c.recipe) {
            run.reset();
            DeckOpts op = o;
            op.ic.clear();
            op.title = "operating point of the pre-run";
            o.ic = op_state(c, "first_op", loop_deck(c, p, {1.0, 1e-6}, op));
            run = std::make_unique<Spice>(c, "first", loop_deck(c, p, {1.0, 1e-6}, o), kPreRun);
            run->run("");
            run->run("run\nwrdata first.txt" + std::string(kSaved) + "\n");
            ++ls.runs;
            t1 = meas::read_wrdata(c.dir + "/first.txt");
            if (t1.time().back() < kPreRun * (1 - 1e-6)) throw Fail("the in-lock pre-run stopped early");
            double vcm = meas::interp(t1.time(), t1.col("v(xcore.vcm)"), kBiasCheck);
            started = std::fabs(vcm - c.vdd / 2) <= 0.05 * c.vdd;
            if (!started) say(c, "in-lock pre-run: recipe " + std::to_string(c.recipe) + " off the running bias");
        }
        if (!started) throw Fail("the in-lock pre-run is off the running bias with both ring holds");
        --c.recipe;
        double f = meas::freq_duty(t1.time(), t1.col("v(clkout)"), c.vdd / 2, kPreFreqFrom, kPreRun, 0.1 * c.vdd).freq;
        if (it == 0) ls.f_first = f;
        ls.f_best = f;
        err = std::fabs(f - ls.f_target);
        say(c, "in-lock pre-run " + std::to_string(it) + ": " + fmt("%.4f", f / 1e6) + " MHz against " +
                   fmt("%.4f", ls.f_target / 1e6) + " MHz fitted");
        if (err < kFreqTol) break;
        if (it == 3) break;
        // the fitted slope first, then the secant through the last two runs
        double slope = p.slope * 1e6;
        if (it > 0 && std::fabs(p.vint - v_last) > 1e-5 && (f - f_last) / (p.vint - v_last) > 0)
            slope = (f - f_last) / (p.vint - v_last);
        f_last = f, v_last = p.vint;
        p.vint += (ls.f_target - f) / slope;
        if (p.vint < 0.4 || p.vint > c.vdd - 0.45) throw Fail("the in-lock vint left the pump's compliance");
    }
    if (err > 1e6) throw Fail("the ring came no nearer than " + fmt("%.3f", err / 1e6) + " MHz to its fitted frequency");

    // divclk to ckd, over the pre-run's divided edges
    const double hy = 0.1 * c.vdd;
    const auto& tm = t1.time();
    auto dc = meas::edges(tm, t1.col("v(divclk)"), c.vdd / 2, meas::Dir::Rising, hy);
    auto dk = meas::edges(tm, t1.col(kDivCk), c.vdd / 2, meas::Dir::Rising, hy);
    double dsum = 0;
    int dn = 0;
    for (double e : dc) {
        auto it = std::lower_bound(dk.begin(), dk.end(), e);
        if (it != dk.end() && *it - e < 1e-9) dsum += *it - e, ++dn;
    }
    if (dn < 2) throw Fail("the in-lock pre-run's divided edges do not reach the detector's pin");
    ls.d_div = dsum / dn;

    // the last divided edge with room after it, and the cut 1 ns after the one before
    const double tcount = kN / ls.f_best;
    std::size_t k = dc.size();
    while (k > 1 && dc[k - 1] > kPreRun - 3e-9) --k;
    if (k < 2 || std::fabs(dc[k - 1] - dc[k - 2] - tcount) > 0.03 * tcount)
        throw Fail("no whole divided count at the end of the in-lock pre-run");
    const double tdiv = dc[k - 1], tprev = dc[k - 2];
    const std::size_t row = std::lower_bound(tm.begin(), tm.end(), tprev + 1e-9) - tm.begin();
    if (row == 0 || row >= tm.size()) throw Fail("the in-lock pre-run has no row after its divided edge");
    ls.ic = ic_at(*run, row, ls.t_cut);
    if (std::fabs(ls.t_cut - tm[row]) > 1e-15 + 1e-9 * tm[row])
        throw Fail("the in-lock pre-run's row " + std::to_string(row) + " is at " + fmt("%.9g", ls.t_cut) + " s, not " +
                   fmt("%.9g", tm[row]) + " s");
    run->quit();

    const double lead = sr.settle.offset + sr.d_ref - ls.d_div;
    ls.tdiv = tdiv - ls.t_cut;
    ls.st.tref0 = ls.tdiv - lead;
    ls.st.ten = std::min(ls.tdiv, ls.st.tref0 + kEdge / 2) - 1e-9;
    if (ls.st.ten < 0.2e-9) throw Fail("no room to enable the detector before the first comparison");
    say(c, "in-lock start: the pre-run's nodes at " + fmt("%.3f", ls.t_cut * 1e9) + " ns; first divided edge at " +
               fmt("%.3f", ls.tdiv * 1e9) + " ns, detector on at " + fmt("%.3f", ls.st.ten * 1e9) + " ns");
    return ls;
}

// kLockCycles comparisons from the in-lock start. Where they leave the correction's sign undecided (too
// little spread of the phase error), the run goes on for kProbeCycles more after the reference is delayed
// by kProbe. With all_nodes, every node is saved and the node voltages kRerun before the end are kept as
// .ic lines.
MainResult run_lock(Ctx& c, const Preset& p, const Start& st, const std::string& ic, bool all_nodes) {
    DeckOpts o;
    o.title = "closed loop on transistors, started in lock";
    o.ref.first = st.tref0;
    o.ref.probe_at = st.tref0 + (kLockCycles - 1.5) * kTref;
    o.ref.probe = kProbe;
    o.tstop = st.tref0 + (kLockCycles + kProbeCycles) * kTref + kProbe + 5e-9;
    o.ic = ic;
    o.save_all = all_nodes;
    o.control = "set wr_singlescale\nset wr_vecnames\n";
    RefPlan plan = o.ref;
    const double t_probe = plan_edges(plan, o.tstop).at(kLockCycles).rise;
    const double t_first = t_probe + 2e-9;
    Spice s(c, "loop", loop_deck(c, p, st, o), o.tstop);
    MainResult m;
    m.plan = o.ref;
    s.run("");
    s.run("stop when time > " + fmt("%.6e", t_first) + "\nrun\nwrdata loop.txt" + std::string(kSaved) + "\n");
    m.rec = read_record(c, c.dir + "/loop.txt");
    try {
        balance::correction_slope(m.rec.w.time(), m.rec.w.col("v(xcore.vint)"), m.rec.series, kTref, kQuiet,
                                  st.tref0 - 1e-9, t_probe - 1e-9, kSignRange, kSignSigmas);
    } catch (const meas::Error& e) {
        say(c, "in-lock run: " + std::string(e.what()) + "; the probe follows");
        m.probed = true;
        s.run("delete all\nresume\nwrdata loop.txt" + std::string(kSaved) + "\n");
        m.rec = read_record(c, c.dir + "/loop.txt");
    }
    // without the probe, its first delayed comparison is left out
    if (!m.probed) {
        auto& s2 = m.rec.series;
        s2.erase(std::remove_if(s2.begin(), s2.end(), [&](const meas::PhasePoint& q) { return q.t_ref >= t_probe; }),
                 s2.end());
    }
    const double t_end = m.probed ? o.tstop : t_first;
    m.tend = m.rec.w.time().back();
    if (m.tend < t_end - 0.1e-9) throw Fail("the in-lock run stopped at " + fmt("%.6g", m.tend) + " s");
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

// From the same in-lock start as the in-lock run; the step comes after kQuietCycles + 2 comparisons.
StepResult run_step(Ctx& c, const Preset& p, const Start& st, const std::string& ic, RefPlan::Kind kind) {
    StepResult r;
    r.name = kind == RefPlan::Phase ? "phase_step" : "freq_step";
    r.ref.kind = kind;
    r.ref.first = st.tref0;
    r.ref.step_at = st.tref0 + (kQuietCycles + 1.5) * kTref;
    plan_edges(r.ref, r.ref.step_at + 2 * kTref);
    DeckOpts o;
    o.ic = ic;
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
    seed.range = p.range, seed.band = p.band, seed.n = kN, seed.code_int = kCodeInt, seed.code_prop = kCodeProp;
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

// LR-8: the last kRerun of the run again from its node voltages, once as before and once with the time
// step halved, reltol 1e-4 and no bypass.
void accuracy_rerun(Ctx& c, const Preset& p, const Start& st, const MainResult& m) {
    const double t1 = m.t_ic;
    const std::string& ic = m.ic;
    if (ic.empty()) throw Fail("the loop run kept no node voltages for the rerun");
    auto rerun = [&](const std::string& name, bool fine) {
        DeckOpts o;
        o.title = fine ? "closed loop rerun, fine step" : "closed loop rerun, sign-off step";
        o.ref = m.plan;
        o.t_from = t1;
        o.tstop = m.tend - t1;
        o.ic = ic;
        o.enabled = true;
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
    // the in-lock comparisons before the probe, as the lock error row takes them
    RefPlan plan = m.plan;
    const double t_probe = plan_edges(plan, m.tend).at(kLockCycles).rise - 1e-9;
    Record main = m.rec;
    for (Record* r : {&main, &fine, &same})
        r->series.erase(std::remove_if(r->series.begin(), r->series.end(),
                                       [&](const meas::PhasePoint& q) { return q.t_ref > t_probe; }),
                        r->series.end());
    auto lk_main = meas::lock_error(main.series, kWindow);
    auto lk_fine = meas::lock_error(fine.series, kWindow);
    auto lk_same = meas::lock_error(same.series, kWindow);
    auto mean_main = meas::quiet_before(main.series, t_probe, kWindow).mean;
    auto mean_fine = meas::quiet_before(fine.series, t_probe, kWindow).mean;
    // cycle by cycle over the last window, matched by reference edge
    auto cycle_diff = [&](const Record& r) {
        double worst = 0;
        std::size_t n = 0;
        for (std::size_t i = main.series.size() - kWindow; i < main.series.size(); ++i)
            for (const auto& q : r.series)
                if (std::fabs(q.t_ref - main.series[i].t_ref) < 1e-9)
                    worst = std::max(worst, std::fabs(q.err - main.series[i].err)), ++n;
        if (n != kWindow) throw Fail("the rerun's reference edges do not match the run's last window");
        return worst;
    };
    double moved = std::fabs(lk_fine.lock_err - lk_main.lock_err);
    std::printf("accuracy_from_us = %.4f\n", t1 * 1e6);
    std::printf("accuracy_lock_err_ps = %.2f\n", lk_fine.lock_err * 1e12);
    std::printf("accuracy_lock_moved_ps = %.2f\n", moved * 1e12);
    std::printf("accuracy_offset_ps = %.2f\n", mean_fine * 1e12);
    std::printf("accuracy_offset_moved_ps = %.2f\n", (mean_fine - mean_main) * 1e12);
    std::printf("accuracy_cycle_diff_ps = %.2f\n", cycle_diff(fine) * 1e12);
    std::printf("accuracy_restart_lock_err_ps = %.2f\n", lk_same.lock_err * 1e12);
    std::printf("accuracy_restart_cycle_diff_ps = %.2f\n", cycle_diff(same) * 1e12);
    std::printf("accuracy_run_min = %.2f\n", minutes);
    if (!(moved < kAccuracyTol))
        throw Fail("the fine rerun moved the lock error by " + fmt("%.2f", moved * 1e12) + " ps (limit 10 ps)");
}

double cpu_minutes() {
    struct rusage u;
    if (getrusage(RUSAGE_CHILDREN, &u) != 0) throw Fail("getrusage failed");
    return (u.ru_utime.tv_sec + u.ru_stime.tv_sec + 1e-6 * (u.ru_utime.tv_usec + u.ru_stime.tv_usec)) / 60;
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
    // loop-steps; about 1.6 us of the transistor loop each, near 40 CPU-minutes together, beside the
    // model's fit), and
    // LOOP_ACCURACY=1 adds the rerun of the last 0.5 us once the decks are done (make loop-accuracy).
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
        mallard::FitSetup fs = fit_setup(c, "fit");
        fs.log = [&c](const std::string& m) { say(c, "model: " + m); };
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

    // Stage CPU time is that of the ngspice processes ended within the stage; with LOOP_STEPS the
    // model's fit runs beside the stages and falls into whichever stage it ends in.
    double cpu0 = cpu_minutes();
    auto stage_cpu = [&cpu0] {
        double now = cpu_minutes(), d = now - cpu0;
        cpu0 = now;
        return d;
    };

    // preset and fits
    std::ostringstream preset_notes;
    Preset p = find_preset(c, preset_notes);
    const double cpu_preset = stage_cpu();
    Behaviour beh = fit_behaviour(c, p);
    const double cpu_fits = stage_cpu();
    const double preset_vint = p.vint;

    // settling run
    std::string hold, saved;
    Start sst = settle_start(c, p, beh, hold, saved);
    SettleRun sr = run_settle(c, p, beh, sst, hold, saved);
    const double cpu_settle = stage_cpu();
    balance::Result sbal{};
    std::string sbal_err;
    try {
        sbal = balance::charge_balance(sr.rec.w.time(), sr.rec.w.col("v(xcore.vint)"), sr.rec.series, kTref, kQuiet,
                                       kBalanceFrom, kBalanceErr);
    } catch (const std::exception& e) {
        sbal_err = e.what();
    }

    // in-lock start on transistors
    LockStart ls = find_lock_start(c, p, beh, sr);
    const double cpu_start = stage_cpu();

    MainResult m;
    StepResult ph, fr;
    std::vector<std::function<void()>> jobs = {[&] { m = run_lock(c, p, ls.st, ls.ic, accuracy); }};
    // The step decks start once the fit is done, so that a corner never runs more than three ngspice
    // processes at once.
    if (steps) {
        jobs.push_back([&] {
            fit_ready.wait();
            ph = run_step(c, p, ls.st, ls.ic, RefPlan::Phase);
        });
        jobs.push_back([&] {
            fit_ready.wait();
            fr = run_step(c, p, ls.st, ls.ic, RefPlan::Freq);
        });
    }
    auto job_errs = in_parallel(jobs);
    if (!job_errs[0].empty()) throw Fail(job_errs[0]);
    const double cpu_lock = stage_cpu();

    std::vector<std::string> failures;

    // preset and fits
    std::printf("%s", preset_notes.str().c_str());
    std::printf("preset_range = %d\n", p.range);
    std::printf("preset_band = %d\n", p.band);
    std::printf("band_vcm_mhz = %.3f\n", p.vcm_mhz);
    std::printf("band_count = %.2f\n", p.count);
    std::printf("band_found = %d\n", p.found ? 1 : 0);
    std::printf("preset_vint_v = %.4f\n", preset_vint);
    std::printf("fit_points = %zu\n", beh.band.vint.size());
    std::printf("fit_kvp_mhz_per_v = %.2f\n", beh.kvp);
    std::printf("fit_slope_mhz_per_v = %.2f\n", p.slope);
    std::printf("fit_div_delay_ps = %.2f\n", beh.div.figures.t_div * 1e12);
    std::printf("fit_div_high_cycles = %.3f\n", beh.div.figures.high_cycles);
    std::printf("fit_divclk_rise_ps = %.2f\n", beh.div.rise * 1e12);
    std::printf("fit_divclk_fall_ps = %.2f\n", beh.div.fall * 1e12);

    // settling run (behavioural oscillator and divider)
    std::printf("settle_bias_hold = %d\n", hold.empty() ? 0 : 1);
    std::printf("settle_start_err_ps = %.2f\n", sr.rec.series.front().err * 1e12);
    std::printf("settle_us = %.3f\n", sr.settle.settled ? sr.settle.t_settled * 1e6 : -1.0);
    std::printf("settle_end_us = %.3f\n", sr.tend * 1e6);
    std::printf("settle_drift_ps = %.2f\n", sr.settle.drift * 1e12);
    std::printf("settle_offset_ps = %.2f\n", sr.settle.offset * 1e12);
    std::printf("settle_vint_v = %.5f\n", sr.vint);
    std::printf("settle_vprop_mv = %.3f\n", sr.dv * 1e3);
    std::printf("settle_state_nodes = %zu\n", sr.carried);
    if (sbal_err.empty()) {
        std::printf("settle_balance_offset_ps = %.2f\n", sbal.offset * 1e12);
        std::printf("settle_balance_slope_uv_per_ps = %.4f\n", sbal.slope * 1e-6 * 1e-12 * 1e12);
    } else {
        failures.push_back("settling run charge balance: " + sbal_err);
    }
    if (sr.capped)
        failures.push_back("the settling run had not settled by its cap of " + fmt("%.2f", kCap * 1e6) + " us (drift " +
                           fmt("%.2f", sr.settle.drift * 1e12) + " ps)");

    // in-lock start
    std::printf("lock_fit_mhz = %.4f\n", ls.f_target / 1e6);
    std::printf("lock_first_mhz = %.4f\n", ls.f_first / 1e6);
    std::printf("lock_start_mhz = %.4f\n", ls.f_best / 1e6);
    std::printf("lock_vint_v = %.5f\n", p.vint);
    std::printf("lock_vint_shift_mv = %.3f\n", (p.vint - sr.vint) * 1e3);
    std::printf("lock_pre_runs = %d\n", ls.runs);
    std::printf("lock_cut_ns = %.3f\n", ls.t_cut * 1e9);
    std::printf("op_recipe = %d\n", c.recipe);

    // transistor run: the in-lock cycles, then the probe
    const auto& w = m.rec.w;
    const auto& tt = w.time();
    const double hy = 0.1 * c.vdd;
    RefPlan plan = m.plan;
    auto edges = plan_edges(plan, m.tend);
    if (edges.size() < kLockCycles + 1) throw Fail("the in-lock run's plan has too few reference edges");
    const double t_probe = edges[kLockCycles].rise;     // the first delayed edge
    std::vector<meas::PhasePoint> in_lock;
    for (const auto& q : m.rec.series)
        if (q.t_ref > ls.st.tref0 - 1e-9 && q.t_ref < t_probe) in_lock.push_back(q);
    if (in_lock.size() != kLockCycles)
        throw Fail("the in-lock run has " + std::to_string(in_lock.size()) + " comparisons before the probe, not " +
                   std::to_string(kLockCycles));
    auto whole = meas::lock_error(in_lock, kLockCycles);
    auto last = meas::lock_error(in_lock, kWindow);
    // means of the last window and of the one before: the error has stopped moving when they agree
    double mean_last = 0, mean_before = 0;
    for (std::size_t k = in_lock.size() - kWindow; k < in_lock.size(); ++k) mean_last += in_lock[k].err;
    for (std::size_t k = in_lock.size() - 2 * kWindow; k < in_lock.size() - kWindow; ++k) mean_before += in_lock[k].err;
    mean_last /= kWindow;
    mean_before /= kWindow;
    const double tw1 = ls.st.tref0 + kEdge / 2 + kLockCycles * kTref, tw0 = tw1 - kSpurCycles * kTref;
    auto sp = meas::ref_spur(tt, w.col("v(clkout)"), kFref, tw0, tw1, kN * kFref);
    double pw = meas::mean_power(tt, w.col("v(vdd)"), w.col("i(vdd)"), tw0, tw1);
    auto fo = meas::freq_duty(tt, w.col("v(clkout)"), c.vdd / 2, tw0, tw1, hy);

    // settled: the last kSettledCycles before the probe
    try {
        auto sp20 = meas::spread_before(in_lock, t_probe, kSettledCycles);
        auto sp_start = meas::spread_before(in_lock, in_lock[kLockCycles - kSettledCycles].t_ref, kLockCycles - kSettledCycles);
        std::printf("start_spread_ps = %.2f\n", sp_start.rms * 1e12);
        std::printf("settled_mean_ps = %.2f\n", sp20.mean * 1e12);
        std::printf("settled_spread_ps = %.2f\n", sp20.rms * 1e12);
    } catch (const std::exception& e) {
        failures.push_back(std::string("settled spread: ") + e.what());
    }
    try {
        auto d = balance::held_drift(tt, w.col("v(xcore.vint)"), in_lock, kTref, kQuiet, t_probe, kSettledCycles);
        std::printf("settled_vint_v = %.5f\n", d.mean);
        std::printf("vint_drift_uv = %.3f\n", d.slope * 1e6);
    } catch (const std::exception& e) {
        failures.push_back(std::string("vint drift: ") + e.what());
    }

    // the start: the first reference cycle against the pre-run, and the output's cycle-to-cycle move
    {
        const double a = ls.st.tref0, b = a + kTref;
        auto f1 = meas::freq_duty(tt, w.col("v(clkout)"), c.vdd / 2, a, b, hy);
        double dvp = 0;
        int n = 0;
        for (double x = a; x < b; x += 50e-12, ++n)
            dvp += meas::interp(tt, w.col("v(xcore.vprop)"), x) - meas::interp(tt, w.col("v(xcore.vcm)"), x);
        std::printf("first_cycle_mhz = %.4f\n", f1.freq / 1e6);
        std::printf("first_cycle_vprop_mv = %.3f\n", dvp / n * 1e3);
        double move = 0, prev = -1;
        for (std::size_t k = 0; k < kSettledCycles; ++k) {
            const double x0 = tw0 + k * kTref;
            const double f = meas::freq_duty(tt, w.col("v(clkout)"), c.vdd / 2, x0, x0 + kTref, hy).freq;
            if (prev > 0) move = std::max(move, std::fabs(f - prev));
            prev = f;
        }
        std::printf("fout_cycle_move_mhz = %.4f\n", move / 1e6);
    }

    std::printf("start_err_ps = %.2f\n", whole.start_err * 1e12);
    std::printf("lock_cycles = %zu\n", in_lock.size());
    std::printf("probe_used = %d\n", m.probed ? 1 : 0);
    std::printf("lock_err_ps = %.2f\n", last.lock_err * 1e12);
    std::printf("lock_err_from_start_ps = %.2f\n", whole.lock_err * 1e12);
    std::printf("lock_drift_ps = %.2f\n", (mean_last - mean_before) * 1e12);
    std::printf("static_offset_ps = %.2f\n", mean_last * 1e12);
    std::printf("fout_mhz = %.4f\n", fo.freq / 1e6);
    std::printf("duty_pct = %.2f\n", fo.duty * 100);
    std::printf("spur_dbc = %.2f\n", sp.spur_dbc);
    std::printf("spur_lo_dbc = %.2f\n", sp.lo_dbc);
    std::printf("spur_hi_dbc = %.2f\n", sp.hi_dbc);
    std::printf("power_mw = %.3f\n", pw * 1e3);

    // the count: ring cycles (the divider's clock) in every divided period from the first whole count
    try {
        auto ring = meas::edges(tt, w.col("v(xcore.divck)"), c.vdd / 2, meas::Dir::Rising, hy);
        auto div = meas::edges(tt, w.col("v(divclk)"), c.vdd / 2, meas::Dir::Rising, hy);
        auto cnt = balance::ring_count(ring, div, ls.tdiv - 0.5e-9, m.tend, kN, kLockCycles);
        std::printf("count_periods = %zu\n", cnt.periods);
        std::printf("count_wrong = %zu\n", cnt.wrong);
        std::printf("count_ok = %d\n", cnt.wrong == 0 ? 1 : 0);
        if (cnt.wrong != 0)
            failures.push_back(std::to_string(cnt.wrong) + " divided periods hold other than " + std::to_string(kN) +
                               " ring cycles (" + std::to_string(cnt.lowest) + " to " + std::to_string(cnt.highest) + ")");
    } catch (const std::exception& e) {
        std::printf("count_ok = 0\n");
        failures.push_back(std::string("ring count: ") + e.what());
    }

    // the correction: each comparison's step of vint against its phase error, from the in-lock start
    // through the probe, against the same slope over the settling run (the same pumps and filter)
    try {
        auto cs = balance::correction_slope(tt, w.col("v(xcore.vint)"), m.rec.series, kTref, kQuiet, ls.st.tref0 - 1e-9,
                                            m.tend, kSignRange, kSignSigmas);
        const double ratio = sbal_err.empty() ? cs.slope / sbal.slope : std::nan("");
        const bool ok = cs.slope > 0 && ratio >= 0.5 && ratio <= 2.0;
        std::printf("correction_pairs = %zu\n", cs.pairs);
        std::printf("correction_range_ps = %.2f\n", cs.err_range * 1e12);
        std::printf("correction_slope_uv_per_ps = %.4f\n", cs.slope * 1e-6);
        std::printf("correction_sigma_uv_per_ps = %.4f\n", cs.slope_sigma * 1e-6);
        std::printf("correction_ratio = %.3f\n", ratio);
        std::printf("correction_ok = %d\n", ok ? 1 : 0);
        if (!ok)
            failures.push_back("the correction's slope is " + fmt("%.4f", cs.slope * 1e-6) + " uV/ps, " +
                               fmt("%.3f", ratio) + " of the settling run's (0.5 to 2 needed)");
    } catch (const std::exception& e) {
        std::printf("correction_ok = 0\n");
        failures.push_back(std::string("correction sign: ") + e.what());
    }
    try {
        auto bal = balance::charge_balance(tt, w.col("v(xcore.vint)"), m.rec.series, kTref, kQuiet, ls.st.tref0 - 1e-9,
                                           kBalanceErr);
        std::printf("balance_offset_ps = %.2f\n", bal.offset * 1e12);
        std::printf("balance_pairs = %zu\n", bal.pairs);
    } catch (const std::exception& e) {
        failures.push_back(e.what());
    }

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
            accuracy_rerun(c, p, ls.st, m);
        } catch (const std::exception& e) {
            failures.push_back(std::string("accuracy rerun: ") + e.what());
        }
    }

    std::printf("preset_cpu_min = %.2f\n", cpu_preset);
    std::printf("fit_cpu_min = %.2f\n", cpu_fits);
    std::printf("settle_cpu_min = %.2f\n", cpu_settle);
    std::printf("lock_start_cpu_min = %.2f\n", cpu_start);
    std::printf("lock_cpu_min = %.2f\n", cpu_lock);
    std::printf("settle_run_min = %.2f\n", sr.minutes);
    std::printf("loop_run_min = %.2f\n", m.minutes);
    std::printf("bench_cpu_min = %.2f\n", cpu_minutes());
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
