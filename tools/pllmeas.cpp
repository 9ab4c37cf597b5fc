// pllmeas: figures from ngspice wrdata files, one `name = number` line each
#include "meas.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <map>
#include <set>
#include <string>

namespace {

const char* kUsage =
    "usage:\n"
    "  pllmeas phase FILE --ref COL --div COL [--th 0.9] [--hyst 0.1] [--last 10] [--t0 S] [--t1 S]\n"
    "                [--series OUT]\n"
    "      phase error t(div) - t(ref) at each reference rising edge (positive = divided edge late);\n"
    "      prints start_err_ps (first pair), lock_err_ps (max |err| over the last N pairs),\n"
    "      lock_worst_ps (that pair, signed), pairs; --series writes t_ref_ns err_ps rows to OUT\n"
    "  pllmeas spur FILE --col COL --fref HZ --t0 S --t1 S [--fc HZ] [--th V]\n"
    "      reference sidebands of the clock over a whole number (>= 20) of reference periods;\n"
    "      prints spur_dbc (larger sideband), spur_lo_dbc, spur_hi_dbc, carrier_mhz, fs_ghz, periods;\n"
    "      without --fc the carrier is 1 / mean period in the window\n"
    "  pllmeas power FILE --i COL (--v COL | --vdd VOLTS) --t0 S --t1 S\n"
    "      mean of V * (-i) over the window (ngspice source current is negative when delivering);\n"
    "      prints power_mw\n"
    "  pllmeas freq FILE --col COL --t0 S --t1 S [--th 0.9] [--hyst 0.1]\n"
    "      prints freq_mhz (1 / mean period), duty_pct, cycles\n"
    "Times in seconds, thresholds in volts. Exit 0 on success, 2 on any error.\n";

struct Args {
    std::string cmd, file;
    std::map<std::string, std::string> opt;

    bool has(const std::string& k) const { return opt.count(k) != 0; }
    std::string str(const std::string& k) const {
        auto it = opt.find(k);
        if (it == opt.end()) throw meas::Error(cmd + ": option --" + k + " is required");
        return it->second;
    }
    double number(const std::string& k) const {
        const std::string s = str(k);
        char* e = nullptr;
        const double x = std::strtod(s.c_str(), &e);
        if (s.empty() || *e != '\0' || !std::isfinite(x))
            throw meas::Error(cmd + ": --" + k + " needs a number, got '" + s + "'");
        return x;
    }
    double number(const std::string& k, double dflt) const { return has(k) ? number(k) : dflt; }
};

Args parse(int argc, char** argv, const std::map<std::string, std::set<std::string>>& allowed) {
    Args a;
    if (argc < 3) throw meas::Error("a subcommand and a FILE are needed");
    a.cmd = argv[1];
    auto al = allowed.find(a.cmd);
    if (al == allowed.end()) throw meas::Error("unknown subcommand '" + a.cmd + "'");
    a.file = argv[2];
    for (int k = 3; k < argc; ++k) {
        std::string s = argv[k];
        if (s.size() < 3 || s.compare(0, 2, "--") != 0) throw meas::Error(a.cmd + ": unexpected argument '" + s + "'");
        s = s.substr(2);
        if (!al->second.count(s)) throw meas::Error(a.cmd + ": unknown option --" + s);
        if (k + 1 >= argc) throw meas::Error(a.cmd + ": option --" + s + " needs a value");
        if (a.opt.count(s)) throw meas::Error(a.cmd + ": option --" + s + " given twice");
        a.opt[s] = argv[++k];
    }
    return a;
}

void put(const char* name, double x) { std::printf("%s = %.6g\n", name, x); }

int run(int argc, char** argv) {
    const std::map<std::string, std::set<std::string>> allowed = {
        {"phase", {"ref", "div", "th", "hyst", "last", "t0", "t1", "series"}},
        {"spur", {"col", "fref", "t0", "t1", "fc", "th"}},
        {"power", {"v", "vdd", "i", "t0", "t1"}},
        {"freq", {"col", "t0", "t1", "th", "hyst"}},
    };
    const Args a = parse(argc, argv, allowed);
    const meas::Table tab = meas::read_wrdata(a.file);
    const auto& t = tab.time();

    if (a.cmd == "phase") {
        const double th = a.number("th", 0.9), hyst = a.number("hyst", 0.1);
        const double last = a.number("last", 10);
        if (last < 1 || last != std::floor(last)) throw meas::Error("phase: --last needs a whole number >= 1");
        const auto ref = meas::edges(t, tab.col(a.str("ref")), th, meas::Dir::Rising, hyst);
        const auto div = meas::edges(t, tab.col(a.str("div")), th, meas::Dir::Rising, hyst);
        const auto ser = meas::phase_series(ref, div, t.front(), t.back(), a.number("t0", -1e300),
                                            a.number("t1", 1e300));
        const auto r = meas::lock_error(ser, static_cast<std::size_t>(last));
        if (a.has("series")) {
            std::ofstream f(a.str("series"));
            if (!f) throw meas::Error("phase: cannot write " + a.str("series"));
            f << "# pllmeas phase series of " << a.file << ": t_ref_ns err_ps (err = t(div) - t(ref))\n";
            char buf[64];
            for (const auto& p : ser) {
                std::snprintf(buf, sizeof buf, "%.6f %.4f\n", p.t_ref * 1e9, p.err * 1e12);
                f << buf;
            }
            if (!f) throw meas::Error("phase: write failed on " + a.str("series"));
        }
        put("start_err_ps", r.start_err * 1e12);
        put("lock_err_ps", r.lock_err * 1e12);
        put("lock_worst_ps", r.lock_worst * 1e12);
        put("pairs", static_cast<double>(r.pairs));
    } else if (a.cmd == "spur") {
        const auto r = meas::ref_spur(t, tab.col(a.str("col")), a.number("fref"), a.number("t0"), a.number("t1"),
                                      a.number("fc", 0.0), a.number("th", std::nan("")));
        put("spur_dbc", r.spur_dbc);
        put("spur_lo_dbc", r.lo_dbc);
        put("spur_hi_dbc", r.hi_dbc);
        put("carrier_mhz", r.carrier * 1e-6);
        put("fs_ghz", r.fs * 1e-9);
        put("periods", static_cast<double>(r.periods));
    } else if (a.cmd == "power") {
        if (a.has("v") == a.has("vdd")) throw meas::Error("power: give exactly one of --v COL and --vdd VOLTS");
        const auto& i = tab.col(a.str("i"));
        std::vector<double> vconst;
        if (a.has("vdd")) vconst.assign(t.size(), a.number("vdd"));
        const auto& v = a.has("v") ? tab.col(a.str("v")) : vconst;
        put("power_mw", meas::mean_power(t, v, i, a.number("t0"), a.number("t1")) * 1e3);
    } else {  // freq
        const auto r = meas::freq_duty(t, tab.col(a.str("col")), a.number("th", 0.9), a.number("t0"),
                                       a.number("t1"), a.number("hyst", 0.1));
        put("freq_mhz", r.freq * 1e-6);
        put("duty_pct", r.duty * 100.0);
        put("cycles", static_cast<double>(r.cycles));
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) { return meas::command_main(argc, argv, kUsage, 3, run); }
