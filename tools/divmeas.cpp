// divmeas: divided-period count and pulse width of the divider bench's waveform
#include "divcount.hpp"
#include "meas.hpp"

#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

const char* kUsage =
    "usage: divmeas FILE [--clk COL] [--div COL] [--gate COL] [--vdd COL] [--ratios 15,16] [--periods OUT]\n"
    "  Counts the input clock's rising edges in each divided period (rising divclk to rising divclk)\n"
    "  from the first divclk rising edge after the gate's first rise, and prints bad_periods (counts\n"
    "  not in --ratios), min_pulse_pct (shortest divclk high time over its period's cycles times the\n"
    "  mean input period), periods, switches, periods_N for each ratio and tclk_ps. Thresholds are half\n"
    "  the mean of the supply column, with 10% of it as hysteresis. A relative FILE or OUT is taken in\n"
    "  $SIGNOFF_DIR when that is set. Defaults: v(divck), v(divclk), v(window), v(vdd), 15,16,\n"
    "  divider_periods.txt. Exit 0 on success, 2 on any error.\n";

std::string in_run_dir(const std::string& path) {
    const char* dir = std::getenv("SIGNOFF_DIR");
    if (path.empty() || path[0] == '/' || !dir || !*dir) return path;
    return std::string(dir) + "/" + path;
}

std::vector<int> parse_ratios(const std::string& text) {
    std::vector<int> out;
    std::stringstream s(text);
    std::string item;
    while (std::getline(s, item, ',')) {
        char* end = nullptr;
        const long n = std::strtol(item.c_str(), &end, 10);
        if (item.empty() || *end != '\0' || n < 1 || n > 1000) throw meas::Error("--ratios: bad ratio '" + item + "'");
        out.push_back(static_cast<int>(n));
    }
    if (out.empty()) throw meas::Error("--ratios: empty");
    return out;
}

int run(int argc, char** argv) {
    if (argc < 2) throw meas::Error("a FILE is needed");
    std::map<std::string, std::string> opt = {{"clk", "v(divck)"},   {"div", "v(divclk)"},
                                              {"gate", "v(window)"}, {"vdd", "v(vdd)"},
                                              {"ratios", "15,16"},   {"periods", "divider_periods.txt"}};
    const std::string file = in_run_dir(argv[1]);
    for (int k = 2; k < argc; k += 2) {
        const std::string key = argv[k];
        if (key.size() < 3 || key.compare(0, 2, "--") != 0 || !opt.count(key.substr(2)))
            throw meas::Error("unknown option '" + key + "'");
        if (k + 1 >= argc) throw meas::Error("option " + key + " needs a value");
        opt[key.substr(2)] = argv[k + 1];
    }
    const std::vector<int> ratios = parse_ratios(opt["ratios"]);

    const meas::Table tab = meas::read_wrdata(file);
    std::vector<meas::DividedPeriod> periods;
    const meas::RatioResult r =
        meas::divider_figures(tab, opt["clk"], opt["div"], opt["gate"], opt["vdd"], ratios, &periods);
    const double tclk = r.tclk;

    const std::string out_path = in_run_dir(opt["periods"]);
    std::ofstream out(out_path);
    if (!out) throw meas::Error("cannot write " + out_path);
    out << "# divmeas periods of " << file << ": start_ns cycles high_ns high_pct\n";
    char line[128];
    for (const auto& p : periods) {
        std::snprintf(line, sizeof line, "%.4f %d %.4f %.2f\n", p.start * 1e9, p.cycles, p.high * 1e9,
                      100.0 * p.high / (p.cycles * tclk));
        out << line;
    }
    if (!out) throw meas::Error("write failed on " + out_path);

    std::printf("bad_periods = %zu\n", r.bad);
    std::printf("min_pulse_pct = %.4f\n", 100.0 * r.min_pulse_share);
    std::printf("periods = %zu\n", r.periods);
    std::printf("switches = %zu\n", r.switches);
    for (int n : ratios) {
        std::size_t count = 0;
        for (const auto& p : periods) count += p.cycles == n;
        std::printf("periods_%d = %zu\n", n, count);
    }
    std::printf("tclk_ps = %.4f\n", tclk * 1e12);
    return 0;
}

}  // namespace

int main(int argc, char** argv) { return meas::command_main(argc, argv, kUsage, 2, run); }
