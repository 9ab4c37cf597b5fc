// Block fits at one corner: ring, pumps, detector, divider, bias and filter decks.
#include "fit.hpp"
#include "textfile.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <mutex>
#include <regex>
#include <set>
#include <sstream>
#include <thread>

namespace mallard {

const char* const kBandSources[4] = {"vb3", "vb2", "vb1", "vb0"};
const char* const kNominalRange =
    "vr1 r1s 0 0\nvr0 r0s 0 {vdd}\n"
    "xr1 r1s 0 0 vdd vdd range1 sky130_fd_sc_hd__buf_2\nxr0 r0s 0 0 vdd vdd range0 sky130_fd_sc_hd__buf_2\n";

namespace {

// Ring fit points. Each point starts from its own operating point, where the slow nodes already sit at
// their final values: gm_int's lvt mirrors and gm_prop's PMOS mirror settle over 20 to 30 ns after a
// step, which stepped points of a few ns read as a gain two to five times too high. The ring runs at
// its final frequency within a period of its start.
// In the slow range the lowest vint point needs far longer: there the ring's starved rails and its off
// plates settle over tens of ns (the osc bench's band 0 in the slow range ran 2.2% fast after 19 ns and
// 0.7% after 27 ns at ss_hot).
double start_of(int range, int band, double vint) {
    if (range == 0 && vint < 0.45) return 24e-9;
    return band < 8 ? 3e-9 : 4e-9;
}
// Measured: at least 1.5 periods of the slowest band, so that a whole period between rising or between
// falling edges always falls inside (the slow bands reach 270 MHz at ss_hot in the nominal range, and
// 100 MHz in the slow range at the bottom of the compliance).
// The search's points at 0.45 and 0.55 VDD take shorter windows. Their frequencies only steer the search
// through a range that is never kept, and a kept range is fitted again in full. At tt, windows of 8 and
// 11 ns there in the slow range and 4 and 6 ns in the fast range left every printed figure unchanged,
// and the slow range's band 15 runs about 1.5 times faster there than at 0.4 V.
double window_of(int range, int band, bool search = false) {
    if (range == 0) return search ? (band < 8 ? 8e-9 : 11e-9) : (band < 8 ? 12e-9 : 16e-9);
    if (search) return band < 8 ? 4e-9 : 6e-9;
    return band < 8 ? 5e-9 : 8e-9;
}
const double kVdiff = 0.05;      // vprop - vcm step for K_vP (V)
const int kRingPoints = 6;       // vint points over the pump's compliance

using textfile::fmt;
using textfile::slurp;
using textfile::write_file;

}  // namespace

double meas_level(const std::vector<double>& t, const std::vector<double>& v, double x) {
    auto it = std::lower_bound(t.begin(), t.end(), x);
    if (it == t.begin() || it == t.end()) throw FitError("a sample time outside the record");
    std::size_t k = std::size_t(it - t.begin());
    return v[k - 1] + (v[k] - v[k - 1]) * (x - t[k - 1]) / (t[k] - t[k - 1]);
}

std::map<std::string, double> deck_figures(const std::string& out) {
    std::map<std::string, double> f;
    std::regex re(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$)");
    std::istringstream in(out);
    std::string line;
    std::smatch m;
    while (std::getline(in, line))
        if (std::regex_match(line, m, re)) f[m[1]] = std::stod(m[2]);
    return f;
}

double need_figure(const std::map<std::string, double>& f, const std::string& key, const std::string& deck) {
    auto it = f.find(key);
    if (it == f.end() || !std::isfinite(it->second)) throw FitError(deck + " printed no " + key);
    return it->second;
}

std::string kit_subckt(const std::string& name) {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw FitError("environment variable PDK_ROOT is not set");
    const std::string lib = std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
    std::istringstream in(slurp(lib));
    std::string line, out;
    bool on = false;
    while (std::getline(in, line)) {
        if (line.rfind(".subckt " + name + " ", 0) == 0) on = true;
        if (on) out += line + "\n";
        if (on && line.rfind(".ends", 0) == 0) return out;
    }
    throw FitError("kit cell " + name + " not found in " + lib);
}

// Every deck gets the kit buffer, which drives the bias's range inputs in bench/osc_core.sp and here.
std::string deck_head(const FitSetup& s, const std::string& title) {
    return "* " + title + " (written by the model's fits)\n" + slurp(s.header) + "\n" + slurp(s.netlist) + "\n" +
           kit_subckt("sky130_fd_sc_hd__buf_2");
}

// An instance of a leaf cell with its ports connected by name, in the order of the cell's .subckt line in
// the netlist. Cells gain ports as the design moves; a port the deck has no net for stops the fit with
// its name instead of a silently shifted connection.
std::string cell_instance(const FitSetup& s, const std::string& name, const std::string& cell,
                     const std::map<std::string, std::string>& nets) {
    auto lower = [](std::string x) {
        for (auto& ch : x) ch = char(std::tolower(static_cast<unsigned char>(ch)));
        return x;
    };
    std::istringstream in(slurp(s.netlist));
    std::string line, header;
    bool on = false;
    while (std::getline(in, line)) {
        std::string l = lower(line);
        if (!on && l.rfind(".subckt " + cell + " ", 0) == 0) {
            on = true;
            header = l.substr(8 + cell.size());
            continue;
        }
        if (on && !l.empty() && l[0] == '+') {
            header += " " + l.substr(1);
            continue;
        }
        if (on) break;
    }
    if (!on) throw FitError("the netlist has no cell " + cell);
    std::istringstream ports(header);
    std::string port, out = name;
    while (ports >> port) {
        if (port.find('=') != std::string::npos) break;  // parameters follow the ports
        auto it = nets.find(port);
        if (it == nets.end()) throw FitError("cell " + cell + " has a port " + port + " that the fit deck does not drive");
        out += " " + it->second;
    }
    return out + " " + cell + "\n";
}

// bench/osc_core.sp with its vint and range sources replaced; fails if one of them or a band source is
// missing.
std::string osc_assembly(const FitSetup& s, const std::string& vint_source, int range) {
    if (range < 0 || range >= kRanges) throw FitError("osc assembly: no range " + std::to_string(range));
    const std::string hi = fmt("%g", s.vdd);
    std::istringstream in(slurp(s.root + "/bench/osc_core.sp"));
    std::string line, out;
    int found = 0, ranges = 0;
    while (std::getline(in, line)) {
        if (line.rfind("vvint ", 0) == 0) {
            out += vint_source + "\n";
            ++found;
            continue;
        }
        if (line.rfind("vr1 ", 0) == 0 || line.rfind("vr0 ", 0) == 0) {
            const bool msb = line[2] == '1';
            out += std::string(msb ? "vr1 r1s 0 " : "vr0 r0s 0 ") + ((range >> (msb ? 1 : 0)) & 1 ? hi : "0") + "\n";
            ++ranges;
            continue;
        }
        for (const char* b : kBandSources)
            if (line.rfind(std::string(b) + " ", 0) == 0) ++found;
        out += line + "\n";
    }
    if (found != 5) throw FitError("bench/osc_core.sp: vvint or a band source vb3..vb0 is missing");
    if (ranges != 2) throw FitError("bench/osc_core.sp: a range source vr1 or vr0 is missing");
    return out;
}

namespace {

// ---- ring ----

struct RingStep {
    double vint, vdiff;
    std::size_t record;  // ring_band<b>_<record>.txt
};

// K_vP is measured at all three of its points only on the bands at either end of each half of the bank
// (0 and 7 with the top bit off, 8 and 15 with it on), and at the middle point on every band. A band
// in between takes its own middle value and the shape against vint of its half's end bands, interpolated
// by band (ring fit below). The shape differs by a few percent between a half's ends, while the MSB
// moves it by up to 5% at ss_hot, so each half keeps its own ends.
const int kMidPoint = 3;
bool full_kvp_band(int band) { return band == 0 || band == 7 || band == 8 || band == 15; }

// A range that the search only passes through is measured where the search counts: two points around
// vcm (VDD / 2), with vprop at vcm. The slow range's band 15 adds the bottom of the compliance and the
// fast range's band 0 its top, so that the ring's extremes are measured in every range.
const double kSearchLo = 0.45, kSearchHi = 0.55;  // of VDD
std::vector<RingStep> search_steps(double vdd, double vtop, int range, int band) {
    std::vector<RingStep> steps;
    if (range == 0 && band == kBands - 1) steps.push_back({0.4, 0, 2});
    steps.push_back({kSearchLo * vdd, 0, 0});
    steps.push_back({kSearchHi * vdd, 0, 1});
    if (range == 2 && band == 0) steps.push_back({vtop, 0, 2});
    return steps;
}

// the two points around vcm, not the range's extremes
bool search_point(const RingStep& step, bool full) { return !full && step.record < 2; }

// vint points at vprop = vcm, then vprop - vcm = kVdiff at every other point from the second
std::vector<RingStep> ring_steps(double vtop, int band) {
    std::vector<RingStep> steps;
    auto point = [&](int k) { return 0.4 + k * (vtop - 0.4) / (kRingPoints - 1); };
    for (int k = 0; k < kRingPoints; ++k) steps.push_back({point(k), 0, std::size_t(k)});
    for (int k = 1; k < kRingPoints; k += 2)
        if (full_kvp_band(band) || k == kMidPoint) steps.push_back({point(k), kVdiff, std::size_t(kRingPoints + k / 2)});
    return steps;
}

// A range's search points and its full fit write records of their own names, so that neither deck's
// files can stand in for the other's.
std::string ring_record(int range, int band, std::size_t record, bool full) {
    return "ring" + std::to_string(range) + (full ? "" : "_search") + "_band" + std::to_string(band) + "_" +
           std::to_string(record) + ".txt";
}

// one transient a point, each from its operating point
std::string ring_deck(const FitSetup& s, int range, int b0, int b1, double vtop, bool full) {
    std::string d = deck_head(s, "ring frequency against vint and vprop - vcm, every band");
    d += osc_assembly(s, "vvint vint 0 dc 0.4", range);
    d += "vvd vprop vcm dc 0\n";
    d += ".save v(clkout)\n.control\nset wr_singlescale\nset wr_vecnames\n";
    for (int b = b0; b <= b1; ++b) {
        for (int k = 0; k < 4; ++k)
            d += "alter " + std::string(kBandSources[k]) + " dc = " + fmt("%g", ((b >> (3 - k)) & 1) * s.vdd) + "\n";
        for (const RingStep& step : full ? ring_steps(vtop, b) : search_steps(s.vdd, vtop, range, b)) {
            d += "alter vvint dc = " + fmt("%.5f", step.vint) + "\nalter vvd dc = " + fmt("%.5f", step.vdiff) + "\n";
            d += "tran 25p " + fmt("%.4g", start_of(range, b, step.vint) + window_of(range, b, search_point(step, full))) + " 0 25p\n";
            d += "wrdata " + ring_record(range, b, step.record, full) + " v(clkout)\ndestroy all\n";
        }
    }
    d += "echo fit_done = 1\nquit 0\n.endc\n.end\n";
    return d;
}

// ---- range moves ----

// The ring through a move of its current range as the logic drives it, both bits through the kit
// buffers on one edge, at band 8 and vint = VDD / 2 with vprop at vcm. The search moves one range
// step at a time, either way.
const double kMoveAt = 30e-9, kMoveRecord = 400e-9;
const std::pair<int, int> kSearchMoves[] = {{1, 2}, {2, 1}, {1, 0}, {0, 1}};
std::string range_move_name(int from, int to) { return "range_move" + std::to_string(from) + std::to_string(to); }

std::string range_move_deck(const FitSetup& s, int from, int to) {
    std::string d = deck_head(s, "ring frequency through a range move from " + std::to_string(from) + " to " + std::to_string(to));
    std::istringstream in(osc_assembly(s, "vvint vint 0 dc " + fmt("%.5f", s.vdd / 2), from));
    std::string line;
    while (std::getline(in, line)) {
        if (line.rfind("vr1 ", 0) == 0 || line.rfind("vr0 ", 0) == 0) {
            const int bit = line[2] == '1' ? 1 : 0;
            const std::string v0 = ((from >> bit) & 1) ? fmt("%g", s.vdd) : "0", v1 = ((to >> bit) & 1) ? fmt("%g", s.vdd) : "0";
            d += "vr" + std::to_string(bit) + " r" + std::to_string(bit) + "s 0 pwl(0 " + v0 + " " + fmt("%.4g", kMoveAt) + " " + v0 + " " +
                 fmt("%.6g", kMoveAt + 50e-12) + " " + v1 + ")\n";
            continue;
        }
        d += line + "\n";
    }
    d += "vvd vprop vcm dc 0\n";
    d += ".save v(clkout)\n.control\nset wr_singlescale\nset wr_vecnames\n";
    for (int k = 0; k < 4; ++k)
        d += "alter " + std::string(kBandSources[k]) + " dc = " + fmt("%g", ((8 >> (3 - k)) & 1) * s.vdd) + "\n";
    d += "tran 25p " + fmt("%.4g", kMoveAt + kMoveRecord) + " 0 25p\n";
    d += "wrdata " + range_move_name(from, to) + ".txt v(clkout)\necho fit_done = 1\nquit 0\n.endc\n.end\n";
    return d;
}

// ---- pumps, vcm ----

std::string bias_loads(const FitSetup& s) {
    // the bias's other outputs loaded as in the loop: transconductors into a held ictl, vcm into gm_prop
    return std::string(kNominalRange) +
           cell_instance(s, "xbias", "bias", {{"en", "en"}, {"range1", "range1"}, {"range0", "range0"}, {"ib_cpi", "ib_cpi"},
                                              {"ib_cpp", "ib_cpp"}, {"ib_gmi", "ib_gmi"}, {"ib_gmp", "ib_gmp"}, {"imin", "ictl"},
                                              {"vcm", "vcm"}, {"vdd", "vdd"}, {"vss", "0"}}) +
           "vict ictl 0 {vdd - 0.8}\nvgi vgi 0 0.9\n" +
           cell_instance(s, "xgmi", "gm_int", {{"vint", "vgi"}, {"ictl", "ictl"}, {"ibias", "ib_gmi"}, {"vdd", "vdd"}, {"vss", "0"}}) +
           cell_instance(s, "xgmp", "gm_prop", {{"vprop", "vcm"}, {"vcm", "vcm"}, {"ictl", "ictl"}, {"ibias", "ib_gmp"}, {"vdd", "vdd"}, {"vss", "0"}}) +
           "iinj 0 vcm dc 0\n";
}

std::string pump(const FitSetup& s, const std::string& name, const std::string& out, const std::string& ibias,
                 const std::string& c2, const std::string& c1, const std::string& c0) {
    return cell_instance(s, name, "chargepump", {{"up", "up"}, {"upb", "upb"}, {"dn", "dn"}, {"dnb", "dnb"}, {"out", out},
                                            {"ibias", ibias}, {"c2", c2}, {"c1", c1}, {"c0", c0}, {"vdd", "vdd"}, {"vss", "0"}});
}

std::vector<double> pump_grid(double vdd) {
    std::vector<double> g;
    for (double v = 0.2; v <= vdd - 0.2 + 1e-9; v += 0.1) g.push_back(v);
    return g;
}

std::string pump_deck(const FitSetup& s) {
    std::string d = deck_head(s, "pump currents per code against output voltage");
    d += "vdd vdd 0 {vdd}\nven en 0 {vdd}\n" + bias_loads(s);
    d += "vup up 0 0\nvupb upb 0 {vdd}\nvdn dn 0 0\nvdnb dnb 0 {vdd}\n";
    d += "vc2 c2 0 0\nvc1 c1 0 0\nvc0 c0 0 0\n";
    d += pump(s, "xcpi", "outi", "ib_cpi", "c2", "c1", "c0") + pump(s, "xcpp", "outp", "ib_cpp", "c2", "c1", "c0");
    d += "voi outi 0 0.9\nvop outp 0 0.9\n";
    d += ".nodeset v(xbias.pg)={vdd - 1.09} v(xbias.nd)=0.63 v(vcm)={vdd / 2}\n.options rshunt=1e12\n";
    d += ".control\nset wr_singlescale\nset wr_vecnames\n";
    d += "op\nlet vcm0 = v(vcm)\necho vcm_v = $&vcm0\n";
    d += "alter iinj dc = 1u\nop\nlet vcm1 = v(vcm)\necho vcm_inj_v = $&vcm1\nalter iinj dc = 0\n";
    // operating points stepped by alter: a dc sweep of this deck falls back to gmin stepping at every point
    const std::string hi = fmt("%g", s.vdd);
    const auto grid = pump_grid(s.vdd);
    for (int dir = 0; dir < 2; ++dir) {
        d += dir == 0 ? "alter vup dc = " + hi + "\nalter vupb dc = 0\nalter vdn dc = 0\nalter vdnb dc = " + hi + "\n"
                      : "alter vup dc = 0\nalter vupb dc = " + hi + "\nalter vdn dc = " + hi + "\nalter vdnb dc = 0\n";
        for (int code = 0; code < kCodes; ++code) {
            d += "alter vc2 dc = " + fmt("%g", (code >> 2 & 1) * s.vdd) + "\n";
            d += "alter vc1 dc = " + fmt("%g", (code >> 1 & 1) * s.vdd) + "\n";
            d += "alter vc0 dc = " + fmt("%g", (code & 1) * s.vdd) + "\n";
            std::string tag = std::string(dir == 0 ? "up" : "dn") + std::to_string(code);
            for (std::size_t k = 0; k < grid.size(); ++k) {
                std::string v = fmt("%.4f", grid[k]), n = std::to_string(k);
                d += "alter voi dc = " + v + "\nalter vop dc = " + v + "\nop\n";
                d += "let ii = i(voi)\nlet ip = i(vop)\n";
                d += "echo int_" + tag + "_" + n + " = $&ii\necho prop_" + tag + "_" + n + " = $&ip\n";
            }
        }
    }
    d += "echo fit_done = 1\nquit 0\n.endc\n.end\n";
    return d;
}

// ---- detector: reset width, late window, zero-skew charge ----

// The detector is held in reset (en low) through the operating point, as in the pfd bench. With en high
// the operating point may hold up or dn high; vx then starts away from out and the unity-gain buffers
// take about 100 ns to bring it back, which read -4.3 fC at zero skew where the settled pumps give -0.17 fC.
const double kPfdEn = 20e-9;
const double kPfdT0 = 30e-9, kPfdPeriod = 12.5e-9;
const std::vector<double> kPfdSkews = {0, 0, 0, 0.3e-9, 0.5e-9, 0.7e-9, 0.9e-9, 1.1e-9, 1.3e-9, 1.5e-9, 1.7e-9};

std::string pfd_deck(const FitSetup& s) {
    std::string d = deck_head(s, "detector reset width, late window and zero-skew charge");
    d += "vdd vdd 0 {vdd}\nven en 0 {vdd}\n" + bias_loads(s);
    d += "venpfd enpfd 0 pwl(0 0 " + fmt("%.4g", kPfdEn) + " 0 " + fmt("%.4g", kPfdEn + 0.2e-9) + " {vdd})\n";
    d += cell_instance(s, "xpfd", "pfd", {{"refin", "refin"}, {"divin", "divin"}, {"en", "enpfd"}, {"up", "up"}, {"upb", "upb"},
                                     {"dn", "dn"}, {"dnb", "dnb"}, {"late", "late"}, {"vdd", "vdd"}, {"vss", "0"}});
    // default codes 3 / 3
    d += pump(s, "xcpi", "outi", "ib_cpi", "0", "vdd", "vdd") + pump(s, "xcpp", "outp", "ib_cpp", "0", "vdd", "vdd");
    d += "voi outi 0 {vdd / 2}\nvop outp 0 {vdd / 2}\n";
    d += "vref rs 0 pulse(0 {vdd} " + fmt("%.4g", kPfdT0) + " 0.2n 0.2n 6n " + fmt("%.4g", kPfdPeriod) + ")\n";
    d += "rref rs refin 200\n";
    std::string p = "pwl(0 0";
    for (std::size_t k = 0; k < kPfdSkews.size(); ++k) {
        double t = kPfdT0 + k * kPfdPeriod + kPfdSkews[k];
        p += " " + fmt("%.5g", t) + " 0 " + fmt("%.5g", t + 0.2e-9) + " {vdd} " + fmt("%.5g", t + 6.2e-9) +
             " {vdd} " + fmt("%.5g", t + 6.4e-9) + " 0";
    }
    d += "vdiv ds 0 " + p + ")\nrdiv ds divin 200\n";
    // the detector's next stage on late: a kit buffer's input stands for the logic
    d += "clate late 0 2f\n";
    d += ".nodeset v(xbias.pg)={vdd - 1.09} v(xbias.nd)=0.63 v(vcm)={vdd / 2}\n.options rshunt=1e12 method=trap\n";
    d += ".control\nset wr_singlescale\nset wr_vecnames\n";
    d += "tran 5p " + fmt("%.4g", kPfdT0 + kPfdSkews.size() * kPfdPeriod) + " 0 10p\n";
    d += "wrdata pfd.txt v(up) v(dn) v(late) i(voi) i(vop) v(xpfd.ckr) v(xpfd.ckd)\n";
    d += "echo fit_done = 1\nquit 0\n.endc\n.end\n";
    return d;
}

// ---- divider delay, divclk's high phase and divtap's edges at ratio n, composed of the leaf cells ----

const double kDivClk = 800e6;

std::string divider_deck(const FitSetup& s, int n = 20) {
    std::string d = deck_head(s, n == 20 ? "divider delay, duty and divtap at N = 20" : "divider's divtap at N = " + std::to_string(n));
    d += "vdd vdd 0 {vdd}\n";
    for (int bit = 4; bit >= 0; --bit)
        d += "vr" + std::to_string(bit) + " r" + std::to_string(bit) + " 0 " + ((n >> bit) & 1 ? "{vdd}" : "0") + "\n";
    d += "vck cs 0 pulse(0 {vdd} 1n 60p 60p " + fmt("%.4g", 0.5 / kDivClk - 60e-12) + " " + fmt("%.4g", 1 / kDivClk) + ")\n";
    d += "rck cs clk 100\n";
    // the chain as cells/divider.spice composes it
    auto cell23 = [&](const std::string& name, const std::string& clk, const std::string& modin, const std::string& ext,
                      const std::string& pbit, const std::string& rst, const std::string& modout, const std::string& fo) {
        return cell_instance(s, name, "div23", {{"clk", clk}, {"modin", modin}, {"ext", ext}, {"p", pbit}, {"rst", rst},
                                           {"modout", modout}, {"fo", fo}, {"vdd", "vdd"}, {"vss", "0"}});
    };
    d += cell_instance(s, "xc1", "div23_tspc", {{"clk", "clk"}, {"modin", "mo2"}, {"p", "p0"}, {"modout", "mo1"}, {"fo", "fo1"},
                                           {"vdd", "vdd"}, {"vss", "0"}});
    d += cell23("xc2", "fo1", "mo3", "0", "p1", "0", "mo2", "fo2");
    d += cell23("xc3", "fo2", "mo4", "rst4", "p2", "0", "mo3", "fo3");
    d += cell23("xc4", "fo3", "e4", "0", "p3", "rst4", "mo4", "fo4");
    std::map<std::string, std::string> out_nets = {{"clk", "clk"}, {"mo3", "mo3"}, {"mo4", "mo4"}, {"fo3", "fo3"},
                                                   {"e4", "e4"}, {"rst4", "rst4"}, {"divclk", "divclk"},
                                                   {"divtap", "divtap"}, {"vdd", "vdd"}, {"vss", "0"}};
    for (const char* n : {"r4", "r3", "r2", "r1", "r0", "p0", "p1", "p2", "p3"}) out_nets[n] = n;
    d += cell_instance(s, "xout", "divout", out_nets);
    // the logic's input flip-flop on divclk
    d += "cdivld divclk 0 3f\n";
    d += ".options method=trap rshunt=1e12\n";
    // 120 ns holds two rising divclk edges and their high phases after the 40 ns skip wherever the first
    // count ends, which the latches' power-up state sets (95 ns held only one at ff_cold with rshunt 1e12)
    d += ".control\nset wr_singlescale\nset wr_vecnames\ntran 5p 120n 0 10p\n";
    d += "wrdata " + std::string(n == 20 ? "divider" : "divider" + std::to_string(n)) +
         ".txt v(clk) v(divclk) v(divtap)\necho fit_done = 1\nquit 0\n.endc\n.end\n";
    return d;
}

// ---- bias start-up ----

const double kBiasEn = 20e-9;

std::string bias_deck(const FitSetup& s) {
    std::string d = deck_head(s, "bias start-up");
    d += "vdd vdd 0 {vdd}\nven en 0 pwl(0 0 " + fmt("%.4g", kBiasEn) + " 0 " + fmt("%.4g", kBiasEn + 0.2e-9) + " {vdd})\n";
    d += bias_loads(s);
    d += "vcpi ib_cpi 0 0.7\nvcpp ib_cpp 0 0.7\n";
    d += ".options method=trap\n.control\nset wr_singlescale\nset wr_vecnames\ntran 1n 3u 0 2n\n";
    d += "wrdata bias.txt i(vict) v(vcm)\necho fit_done = 1\nquit 0\n.endc\n.end\n";
    return d;
}

// ---- loop filter: C1, R, C2, C3 by small-signal admittance; preset switch resistance ----

std::string filter_deck(const FitSetup& s) {
    std::string d = deck_head(s, "loop filter as simulated");
    d += "vdd vdd 0 {vdd}\n";
    // C1: admittance at vint, vprop and vcm held
    auto filter = [&](const std::string& name, const std::string& vint, const std::string& vprop, const std::string& vcm,
                      const std::string& preset) {
        return cell_instance(s, name, "loopfilter", {{"vint", vint}, {"vprop", vprop}, {"vcm", vcm}, {"preset", preset},
                                                {"vdd", "vdd"}, {"vss", "0"}});
    };
    d += filter("xa", "va", "vpa", "vca", "0") + "vpa vpa 0 0.9\nvca vca 0 0.9\nvaa va 0 dc 0.9 ac 1\n";
    // R and C2: admittance at vprop with vcm held, vint held
    d += filter("xb", "vib", "vb", "vcb", "0") + "vib vib 0 0.9\nvcb vcb 0 0.9\nvbb vb 0 dc 0.9 ac 1\n";
    // C3: admittance at vcm with vint held and vprop free (C2 in series with vprop's wire)
    d += filter("xc", "vic", "vpc", "vc", "0") + "vic vic 0 0.9\nvcc vc 0 dc 0.9 ac 1\n";
    // preset on: current through the switch at 0.1 V
    d += filter("xd", "vid", "vpd", "vcd", "pre") + "vpre pre 0 {vdd}\nvid vid 0 1.0\nvcd vcd 0 0.9\n";
    d += ".control\nop\nlet ipre = abs(i(vid))\necho preset_i = $&ipre\n";
    d += "ac lin 3 1e3 2e6\n";
    // rows: 1 kHz, 1.0005 MHz, 2 MHz
    d += "let ya = -i(vaa)\nlet yb = -i(vbb)\nlet yc = -i(vcc)\n";
    d += "let c1 = imag(ya[2]) / (2 * pi * 2e6)\necho c1_f = $&c1\n";
    d += "let rr = 1 / real(yb[0])\necho r_ohm = $&rr\n";
    d += "let c2 = imag(yb[2]) / (2 * pi * 2e6)\necho c2_f = $&c2\n";
    d += "let c3 = imag(yc[2]) / (2 * pi * 2e6)\necho c3_f = $&c3\n";
    d += "echo fit_done = 1\nquit 0\n.endc\n.end\n";
    return d;
}


// ---- window detector: vint levels at which vlo and vhi trip ----

std::string vwin_deck(const FitSetup& s) {
    std::string d = deck_head(s, "vint window detector trip levels");
    d += "vdd vdd 0 {vdd}\nven en 0 {vdd}\nvint vints 0 {vdd / 2}\nrint vints vint 10k\n";
    d += cell_instance(s, "xwin", "vwin", {{"vint", "vint"}, {"en", "en"}, {"vlo", "vlo"}, {"vhi", "vhi"}, {"vdd", "vdd"}, {"vss", "0"}});
    // the logic's synchroniser inputs
    d += "clo vlo 0 2f\nchi vhi 0 2f\n";
    d += ".control\n";
    d += "dc vint 0.2 " + fmt("%.4f", s.vdd - 0.2) + " 0.5m\n";
    d += "let vlo_trip = -1\nlet vhi_trip = -1\n";
    d += "meas dc vlo_trip when v(vlo)=" + fmt("%.4f", s.vdd / 2) + " fall=1\n";
    d += "meas dc vhi_trip when v(vhi)=" + fmt("%.4f", s.vdd / 2) + " rise=1\n";
    d += "echo vwin_lo_v = $&vlo_trip\necho vwin_hi_v = $&vhi_trip\n";
    d += "echo fit_done = 1\nquit 0\n.endc\n.end\n";
    return d;
}
}  // namespace

// ---- shared helpers ----

const std::vector<double>& DataTable::col(const std::string& name) const {
    for (std::size_t k = 0; k < names.size(); ++k)
        if (names[k] == name) return cols[k];
    throw FitError("no column " + name);
}

DataTable read_table(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw FitError("cannot read " + path);
    DataTable t;
    std::string line;
    if (!std::getline(in, line)) throw FitError(path + " is empty");
    std::istringstream hs(line);
    std::string name;
    while (hs >> name) t.names.push_back(name);
    if (t.names.size() < 2) throw FitError(path + ": header has fewer than two columns");
    t.cols.resize(t.names.size());
    int row = 1;
    while (std::getline(in, line)) {
        ++row;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream ls(line);
        std::string field;
        std::size_t k = 0;
        while (ls >> field) {
            if (k >= t.names.size()) throw FitError(path + ":" + std::to_string(row) + ": more fields than the header");
            char* end = nullptr;
            double v = std::strtod(field.c_str(), &end);
            if (end == field.c_str() || *end || !std::isfinite(v))
                throw FitError(path + ":" + std::to_string(row) + ": not a number: " + field);
            t.cols[k++].push_back(v);
        }
        if (k != t.names.size()) throw FitError(path + ":" + std::to_string(row) + ": fewer fields than the header");
    }
    if (t.cols[0].empty()) throw FitError(path + ": no data");
    return t;
}

std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v, double th, bool rising,
                              double hyst) {
    std::vector<double> out;
    if (t.size() != v.size()) throw FitError("crossings: columns of unequal length");
    bool armed = false;
    double t_cross = -1;
    for (std::size_t i = 1; i < t.size(); ++i) {
        double a = rising ? v[i - 1] : -v[i - 1], b = rising ? v[i] : -v[i], h = rising ? th : -th;
        if (a <= h - hyst / 2) armed = true;
        if (a < h && b >= h) t_cross = t[i - 1] + (h - a) / (b - a) * (t[i] - t[i - 1]);
        if (armed && b >= h + hyst / 2 && t_cross >= 0) {
            out.push_back(t_cross);
            armed = false;
            t_cross = -1;
        }
    }
    return out;
}

double mean_freq(const std::vector<double>& t, const std::vector<double>& v, double th, double t0, double t1) {
    // whole periods between rising edges and between falling edges, pooled: a window of under two
    // periods still holds a whole period of one kind or the other
    double periods = 0, span = 0;
    for (bool rising : {true, false}) {
        std::vector<double> e;
        for (double x : crossings(t, v, th, rising, 0.2 * th))
            if (x >= t0 && x <= t1) e.push_back(x);
        if (e.size() < 2) continue;
        periods += e.size() - 1;
        span += e.back() - e.front();
    }
    if (periods < 1) throw FitError("no whole period in a frequency window");
    return periods / span;
}

std::string run_ngspice(const FitSetup& s, const std::string& name, const std::string& deck) {
    write_file(s.dir + "/" + name + ".sp", deck);
    std::string cmd = "cd '" + s.dir + "' && ngspice -b " + name + ".sp > " + name + ".log 2>&1";
    int rc = std::system(cmd.c_str());
    std::string out = slurp(s.dir + "/" + name + ".log");
    if (rc != 0) throw FitError("ngspice " + name + ".sp exited with status " + std::to_string(rc) + " (see " + name + ".log)");
    std::istringstream in(out);
    std::string line;
    while (std::getline(in, line))
        // control commands print their errors after the analysis' progress on the same line
        if (line.rfind("Error", 0) == 0 || line.find("error:") != std::string::npos || line.find("Error:") != std::string::npos ||
            line.find("Timestep too small") != std::string::npos || line.find("aborted") != std::string::npos)
            throw FitError("ngspice " + name + ".sp: " + line);
    if (deck_figures(out).count("fit_done") == 0) throw FitError("ngspice " + name + ".sp stopped before its end (see " + name + ".log)");
    return out;
}

namespace {

std::string lower(std::string x) {
    for (auto& c : x) c = char(std::tolower(static_cast<unsigned char>(c)));
    return x;
}

std::vector<std::string> words(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> w;
    std::string x;
    while (in >> x) w.push_back(x);
    return w;
}

// logical lines: a line and its '+' continuations, with the physical lines kept for output.
struct Logical {
    std::string text;                  // joined, for parsing
    std::vector<std::string> physical;
};

std::vector<Logical> logical_lines(const std::string& deck) {
    std::vector<Logical> out;
    std::istringstream in(deck);
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line[0] == '+' && !out.empty()) {
            out.back().text += " " + line.substr(1);
            out.back().physical.push_back(line);
        } else {
            out.push_back({line, {line}});
        }
    }
    return out;
}

// The subcircuit an instance line calls: the last word before the first parameter (name=value).
std::string called(const std::string& text) {
    auto w = words(text);
    std::string last;
    for (std::size_t k = 1; k < w.size(); ++k) {
        if (w[k].find('=') != std::string::npos) break;
        last = w[k];
    }
    return lower(last);
}

// Decks that this process has run, by folder and name: the text that ran and its output.
std::mutex g_runs_lock;
std::map<std::string, std::pair<std::string, std::string>> g_runs;

}  // namespace

std::string prune_subckts(const std::string& deck) {
    auto lines = logical_lines(deck);
    // blocks by name, and the calls of each block and of the top level
    std::map<std::string, std::set<std::string>> calls;
    std::set<std::string> top;
    std::vector<std::string> owner(lines.size());  // subckt name, or "" at the top level
    std::string in_block;
    bool in_control = false;
    for (std::size_t k = 0; k < lines.size(); ++k) {
        std::string l = lower(lines[k].text);
        std::size_t s = l.find_first_not_of(" \t");
        std::string t = s == std::string::npos ? "" : l.substr(s);
        if (t.rfind(".control", 0) == 0) in_control = true;
        if (t.rfind(".subckt ", 0) == 0 && !in_control) {
            auto w = words(t);
            if (w.size() < 2) throw FitError("prune: a .subckt line without a name");
            if (!in_block.empty()) throw FitError("prune: .subckt " + w[1] + " inside " + in_block);
            in_block = w[1];
            calls[in_block];
            owner[k] = in_block;
            continue;
        }
        owner[k] = in_block;
        if (t.rfind(".ends", 0) == 0 && !in_control) {
            if (in_block.empty()) throw FitError("prune: .ends outside a subcircuit");
            in_block.clear();
            continue;
        }
        if (t.rfind(".endc", 0) == 0) in_control = false;
        if (!in_control && !t.empty() && t[0] == 'x') (in_block.empty() ? top : calls[in_block]).insert(called(t));
    }
    if (!in_block.empty()) throw FitError("prune: .subckt " + in_block + " has no .ends");

    std::set<std::string> keep;
    std::vector<std::string> todo(top.begin(), top.end());
    while (!todo.empty()) {
        std::string n = todo.back();
        todo.pop_back();
        if (!keep.insert(n).second) continue;
        auto it = calls.find(n);
        if (it != calls.end()) todo.insert(todo.end(), it->second.begin(), it->second.end());
    }
    std::string out;
    for (std::size_t k = 0; k < lines.size(); ++k) {
        if (!owner[k].empty() && !keep.count(owner[k])) continue;
        for (const auto& p : lines[k].physical) out += p + "\n";
    }
    return out;
}

std::string run_deck(const FitSetup& s, const std::string& name, const std::string& deck) {
    const std::string pruned = prune_subckts(deck);
    const std::string key = s.dir + "/" + name;
    {
        // the deck file still holding this text means no other deck has run under its name since
        std::lock_guard<std::mutex> g(g_runs_lock);
        auto it = g_runs.find(key);
        if (it != g_runs.end() && it->second.first == pruned) {
            std::ifstream in(key + ".sp");
            std::stringstream text;
            text << in.rdbuf();
            if (in && text.str() == pruned) {
                if (s.log) s.log("deck " + name + ": this run's earlier result, same text");
                return it->second.second;
            }
        }
    }
    std::string out = run_ngspice(s, name, pruned);
    std::lock_guard<std::mutex> g(g_runs_lock);
    g_runs[key] = {pruned, out};
    return out;
}

// ---- measurements on the fit decks' records ----

Curve range_move_curve(const DataTable& t, double vdd, double t_move) {
    const auto& time = t.cols[0];
    const auto& v = t.col("v(clkout)");
    const double t_end = time.back(), last = t_end - 100e-9;
    if (!(last > t_move + 100e-9)) throw FitError("range move: the record ends " + fmt("%.1f", (t_end - t_move) * 1e9) + " ns after the move");
    const double f_final = mean_freq(time, v, vdd / 2, last, t_end);
    const std::vector<double> e = crossings(time, v, vdd / 2, true, 0.1 * vdd);
    Curve c;
    for (std::size_t k = 1; k < e.size(); ++k) {
        if (e[k] <= t_move) continue;
        const double mid = 0.5 * (e[k - 1] + e[k]) - t_move;
        if (mid > last - t_move) break;
        c.x.push_back(std::max(mid, c.x.empty() ? 0.0 : c.x.back() + 1e-12));
        c.y.push_back(1 / (e[k] - e[k - 1]) / f_final);
    }
    if (c.x.size() < 20) throw FitError("range move: " + std::to_string(c.x.size()) + " ring periods after the move");
    for (double y : c.y)
        if (!(y > 0.1 && y < 10)) throw FitError("range move: a period " + fmt("%.3f", y) + " times the final one");
    return c;
}

DetectorFigures detector_figures(const DataTable& t, double vdd, double t0, double period,
                                 const std::vector<double>& skews) {
    const auto& tm = t.cols[0];
    const double th = vdd / 2, hy = 0.1 * vdd;
    auto ur = crossings(tm, t.col("v(up)"), th, true, hy), uf = crossings(tm, t.col("v(up)"), th, false, hy);
    auto dr = crossings(tm, t.col("v(dn)"), th, true, hy), df = crossings(tm, t.col("v(dn)"), th, false, hy);
    const auto& ii = t.col("i(voi)");
    const auto& ip = t.col("i(vop)");
    const auto& lv = t.col("v(late)");

    // pulse width: first rising edge in [a, b) to the next falling edge
    auto width = [](const std::vector<double>& r, const std::vector<double>& f, double a, double b) {
        for (double x : r)
            if (x >= a && x < b)
                for (double y : f)
                    if (y > x) return y - x;
        throw FitError("detector fit: no pulse in a comparison window");
    };
    auto charge = [&](const std::vector<double>& i, double a, double b, double base) {
        double q = 0;
        for (std::size_t k = 1; k < tm.size(); ++k) {
            double x0 = std::max(tm[k - 1], a), x1 = std::min(tm[k], b);
            if (x1 <= x0) continue;
            q += 0.5 * (i[k - 1] + i[k] - 2 * base) * (x1 - x0);
        }
        return q;
    };
    auto mean = [&](const std::vector<double>& i, double a, double b) {
        double sum = 0, n = 0;
        for (std::size_t k = 0; k < tm.size(); ++k)
            if (tm[k] >= a && tm[k] <= b) sum += i[k], ++n;
        if (n == 0) throw FitError("detector fit: empty window");
        return sum / n;
    };

    DetectorFigures out;
    double wsum = 0, qi = 0, qp = 0;
    int nz = 0;
    std::vector<double> skew;
    std::vector<int> late;
    for (std::size_t k = 0; k < skews.size(); ++k) {
        double tk = t0 + k * period;
        if (tk + period - 1e-9 > tm.back()) throw FitError("detector fit: the record ends before comparison " + std::to_string(k));
        double a = tk - 1e-9, b = tk + 6e-9;
        // the first comparison starts from the operating point and is left out
        if (k >= 1 && skews[k] == 0) {
            wsum += 0.5 * (width(ur, uf, a, b) + width(dr, df, a, b));
            // what the pumps deliver enters the held output's source at its + node, so the charge
            // a capacitor there would get is +i(source); baseline from the quiet stretch before
            qi += charge(ii, a, tk + 5e-9, mean(ii, tk - 5e-9, tk - 1.5e-9));
            qp += charge(ip, a, tk + 5e-9, mean(ip, tk - 5e-9, tk - 1.5e-9));
            ++nz;
        }
        if (skews[k] > 0) {
            skew.push_back(skews[k]);
            // late is held until the next comparison: read it just before that one
            late.push_back(meas_level(tm, lv, tk + period - 1e-9) > th ? 1 : 0);
        }
    }
    if (nz == 0) throw FitError("detector fit: no zero-skew comparison");
    out.t_reset = wsum / nz;
    out.q0_int = qi / nz;
    out.q0_prop = qp / nz;

    // late window: the pulse length (skew + reset) midway between the last skew without late and
    // the first with it
    double sk = -1;
    for (std::size_t k = 0; k < skew.size(); ++k)
        if (late[k] == 1) {
            if (k == 0) throw FitError("detector fit: late already set at the smallest skew");
            sk = 0.5 * (skew[k - 1] + skew[k]);
            for (std::size_t j = k; j < skew.size(); ++j)
                if (late[j] != 1) throw FitError("detector fit: late not monotonic in skew");
            break;
        }
    if (sk < 0) throw FitError("detector fit: late never set up to the largest skew");
    out.t_late = sk + out.t_reset;
    return out;
}

DividerFigures divider_figures(const DataTable& t, double vdd, double fclk, double t_skip) {
    const auto& tm = t.cols[0];
    const double th = vdd / 2, hy = 0.1 * vdd;
    auto ck = crossings(tm, t.col("v(clk)"), th, true, hy);
    auto dr = crossings(tm, t.col("v(divclk)"), th, true, hy);
    auto df = crossings(tm, t.col("v(divclk)"), th, false, hy);
    double dsum = 0, hsum = 0;
    int n = 0;
    for (double e : dr) {
        if (e < t_skip) continue;  // the first counts after power-up may be short
        auto it = std::lower_bound(ck.begin(), ck.end(), e);
        if (it == ck.begin()) continue;
        auto fall = std::upper_bound(df.begin(), df.end(), e);
        if (fall == df.end()) continue;
        dsum += e - *(it - 1), hsum += (*fall - e) * fclk, ++n;
    }
    if (n < 2) throw FitError("divider fit: fewer than two whole divided periods");
    return {dsum / n, hsum / n};
}

Params::TapEdges tap_edges_of(const DataTable& t, double vdd, double fclk, double t_skip, int n) {
    const auto& tm = t.cols[0];
    const double th = vdd / 2, hy = 0.1 * vdd;
    auto dr = crossings(tm, t.col("v(divclk)"), th, true, hy);
    const auto& tap = t.col("v(divtap)");
    const std::array<std::vector<double>, 2> edges = {crossings(tm, tap, th, true, hy), crossings(tm, tap, th, false, hy)};
    auto cycles_before = [&](double e, double end) {
        double c = (end - e) * fclk;
        if (std::fabs(c - std::round(c)) > 0.25) throw FitError("divider fit: a divtap edge " + fmt("%.2f", c) + " cycles before divclk, off a clock cycle");
        return int(std::lround(c));
    };
    Params::TapEdges out;
    int whole = 0;
    for (std::size_t k = 1; k < dr.size(); ++k) {
        const double a = dr[k - 1], b = dr[k];
        if (a < t_skip) continue;  // the first counts after power-up may be short
        if (std::fabs((b - a) * fclk - n) > 0.25)
            throw FitError("divider fit: a divided period of " + fmt("%.2f", (b - a) * fclk) + " cycles at N = " + std::to_string(n));
        // the edges from half a cycle after the period's divclk rise to half a cycle after the next
        Params::TapEdges here;
        for (int dir = 0; dir < 2; ++dir)
            for (double e : edges[dir])
                if (e >= a + 0.5 / fclk && e < b + 0.5 / fclk) (dir == 0 ? here.rise : here.fall).push_back(cycles_before(e, b));
        if (whole > 0 && (here.rise != out.rise || here.fall != out.fall))
            throw FitError("divider fit: divtap's edges differ between divided periods at N = " + std::to_string(n));
        out = here;
        ++whole;
    }
    if (whole == 0) throw FitError("divider fit: no whole divided period at N = " + std::to_string(n));
    if (out.rise.empty() || out.rise.size() != out.fall.size())
        throw FitError("divider fit: divtap rises " + std::to_string(out.rise.size()) + " and falls " + std::to_string(out.fall.size()) +
                       " times a divided period at N = " + std::to_string(n));
    return out;
}

double bias_start(const DataTable& t, const std::string& column, double t_en) {
    const auto& tm = t.cols[0];
    const auto& i = t.col(column);
    double fin = i.back();
    if (!(std::fabs(fin) > 1e-6)) throw FitError("bias fit: no current at the end of the start-up run");
    // the last time the current was more than 5% away from its end value
    double ready = -1;
    for (std::size_t k = tm.size(); k-- > 0;) {
        if (std::fabs(i[k] - fin) > 0.05 * std::fabs(fin)) break;
        ready = tm[k];
    }
    if (ready < 0 || ready > tm.back() - 0.5e-6) throw FitError("bias fit: the bias did not settle");
    return std::max(ready - t_en, 0.0);
}

// ---- the fits ----

Params fit_params(const FitSetup& s) {
    Params p;
    p.corner = s.corner;
    p.source = "model fits at " + s.corner;
    p.vdd = s.vdd;
    p.vint_lo = 0.4;
    p.vint_hi = s.vdd - 0.45;
    auto say = [&](const std::string& m) { if (s.log) s.log(m); };

    // decks, s.jobs at a time, the longest first
    std::vector<std::pair<std::string, std::string>> decks = {
        {"pumps", pump_deck(s)},  {"pfd", pfd_deck(s)},
        {"divider", divider_deck(s)}, {"divider15", divider_deck(s, 15)}, {"bias", bias_deck(s)}, {"filter", filter_deck(s)},
        {"vwin", vwin_deck(s)}};
    for (auto [a, b] : kSearchMoves) decks.insert(decks.begin(), {range_move_name(a, b), range_move_deck(s, a, b)});
    // The ring's decks first, the slow range's (the longest) at the head. A range in full goes as four
    // decks of four bands, so that the second pass's one or two new ranges still keep every job busy.
    auto full_range = [&](int r) { return s.full_ranges[r] || r == kResetRange; };
    for (int r : {1, 2, 0}) {
        const std::string tag = "ring" + std::to_string(r);
        if (full_range(r)) {
            for (int b0 : {0, 4, 8, 12})
                decks.insert(decks.begin(), {tag + "_bands" + std::to_string(b0), ring_deck(s, r, b0, b0 + 3, p.vint_hi, true)});
        } else {
            decks.insert(decks.begin(), {tag + "_search", ring_deck(s, r, 0, 15, p.vint_hi, false)});
        }
    }
    std::map<std::string, std::string> outputs;
    std::vector<std::string> errors;
    std::mutex lock;
    std::size_t next = 0;
    auto worker = [&]() {
        for (;;) {
            std::size_t k;
            {
                std::lock_guard<std::mutex> g(lock);
                if (next >= decks.size() || !errors.empty()) return;
                k = next++;
            }
            say("fit deck " + decks[k].first);
            try {
                std::string out = run_deck(s, decks[k].first, decks[k].second);
                std::lock_guard<std::mutex> g(lock);
                outputs[decks[k].first] = out;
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

    auto fit_ring = [&](int range) {
        const bool full = full_range(range);
        p.ring_full[range] = full;
        // ring: F_b(vint) at vprop = vcm, K_vP = (f(vint, +dv) - f(vint, 0)) / dv at the K points
        std::array<std::map<std::size_t, double>, kBands> kp_at;  // K_vP by vint point
        for (int b = 0; b < kBands; ++b) {
            std::vector<double> fz, vz;
            for (const RingStep& step : full ? ring_steps(p.vint_hi, b) : search_steps(s.vdd, p.vint_hi, range, b)) {
                const double window = window_of(range, b, search_point(step, full));
                const double t1 = start_of(range, b, step.vint) + window;
                double f;
                try {
                    DataTable t = read_table(s.dir + "/" + ring_record(range, b, step.record, full));
                    if (t.cols[0].back() < t1 - 1e-12) throw FitError("the record ends early");
                    f = mean_freq(t.cols[0], t.col("v(clkout)"), s.vdd / 2, t1 - window, t1);
                } catch (const FitError& e) {
                    throw FitError("ring fit, range " + std::to_string(range) + ", band " + std::to_string(b) + ", vint " + fmt("%.3f", step.vint) +
                                   " V, vprop - vcm " + fmt("%.3f", step.vdiff) + " V: " + e.what());
                }
                if (step.vdiff == 0) {
                    vz.push_back(step.vint), fz.push_back(f);
                    continue;
                }
                auto at = std::find(vz.begin(), vz.end(), step.vint);
                if (at == vz.end()) throw FitError("ring fit: a vprop step before its vint point");
                kp_at[b][std::size_t(at - vz.begin())] = (f - fz[at - vz.begin()]) / step.vdiff;
            }
            // a flat stretch is real (gm_int off at the bottom of the range) and reads a little up or down;
            // a fall of over 1% between points is not
            for (std::size_t k = 1; k < fz.size(); ++k)
                if (fz[k] < 0.99 * fz[k - 1]) throw FitError("ring fit, range " + std::to_string(range) + ": band " + std::to_string(b) + " falls with vint");
            if (!(fz.back() > fz.front())) throw FitError("ring fit, range " + std::to_string(range) + ": band " + std::to_string(b) + " does not rise with vint");
            p.ring_f[range][b] = {vz, fz};
            if (!full) p.ring_kp[range][b] = {vz, std::vector<double>(vz.size(), 0.0)};
        }
        if (!full) {
            say("ring fit, range " + std::to_string(range) + ": at the search's points only (" + fmt("%.3f", p.ring_f[range][0].x.front()) +
                " and " + fmt("%.3f", p.ring_f[range][0].x.back()) + " V), no K_vP");
            return;
        }

        // K_vP / F at each K point against the middle one, on the bands that have all three
        auto shape = [&](int b, std::size_t k) {
            const auto& f = p.ring_f[range][b].y;
            return (kp_at[b].at(k) / f[k]) / (kp_at[b].at(kMidPoint) / f[kMidPoint]);
        };
        std::string shapes;
        for (int b = 0; b < kBands; ++b)
            if (full_kvp_band(b)) shapes += " " + std::to_string(b) + ":" + fmt(" %.3f", shape(b, 1)) + fmt(" %.3f", shape(b, kRingPoints - 1));
        say("ring fit, range " + std::to_string(range) + ": K_vP / F against the middle point, low and top, by band:" + shapes);

        for (int b = 0; b < kBands; ++b) {
            if (!full_kvp_band(b)) {
                int lo = b, hi = b;
                while (!full_kvp_band(lo)) --lo;
                while (!full_kvp_band(hi)) ++hi;
                const double w = double(b - lo) / (hi - lo);
                const auto& f = p.ring_f[range][b].y;
                for (std::size_t k = 1; k < std::size_t(kRingPoints); k += 2)
                    if (k != std::size_t(kMidPoint))
                        kp_at[b][k] = kp_at[b].at(kMidPoint) / f[kMidPoint] * f[k] * ((1 - w) * shape(lo, k) + w * shape(hi, k));
            }
            std::vector<double> vk, kp;
            for (const auto& [k, value] : kp_at[b]) vk.push_back(p.ring_f[range][b].x[k]), kp.push_back(value);
            for (double k : kp)
                if (!(k > 0)) throw FitError("ring fit, range " + std::to_string(range) + ": band " + std::to_string(b) + " does not rise with vprop");
            p.ring_kp[range][b] = {vk, kp};
        }
    };
    for (int r = 0; r < kRanges; ++r) fit_ring(r);

    // pumps
    {
        auto f = deck_figures(outputs["pumps"]);
        const auto grid = pump_grid(s.vdd);
        for (int code = 0; code < kCodes; ++code)
            for (int which = 0; which < 2; ++which)
                for (int dir = 0; dir < 2; ++dir) {
                    std::string pump = which == 0 ? "int" : "prop";
                    std::string tag = pump + "_" + (dir == 0 ? "up" : "dn") + std::to_string(code);
                    Curve c;
                    c.x = grid;
                    // a sourced current enters the held output's source at its + node: i > 0 for up
                    for (std::size_t k = 0; k < grid.size(); ++k) {
                        double i = need_figure(f, tag + "_" + std::to_string(k), "pumps");
                        c.y.push_back(dir == 0 ? i : -i);
                    }
                    if (!(c.at(s.vdd / 2) > 0)) throw FitError("pump fit: " + tag + " has the wrong sign");
                    auto& dst = which == 0 ? (dir == 0 ? p.int_up : p.int_dn) : (dir == 0 ? p.prop_up : p.prop_dn);
                    dst[code] = c;
                }
    }
    {
        auto f = deck_figures(outputs["pumps"]);
        p.vcm = need_figure(f, "vcm_v", "pumps");
        p.r_vcm = (need_figure(f, "vcm_inj_v", "pumps") - p.vcm) / 1e-6;
        if (!(p.r_vcm > 0)) throw FitError("pump deck: vcm does not rise with injected current");
    }

    // detector
    {
        DetectorFigures d = detector_figures(read_table(s.dir + "/pfd.txt"), s.vdd, kPfdT0, kPfdPeriod, kPfdSkews);
        p.t_reset = d.t_reset, p.t_late = d.t_late, p.q0_int = d.q0_int, p.q0_prop = d.q0_prop;
    }

    // divider
    {
        DividerFigures d = divider_figures(read_table(s.dir + "/divider.txt"), s.vdd, kDivClk, 40e-9);
        p.t_div = d.t_div;
        if (std::fabs(d.high_cycles - 16) > 0.5)
            throw FitError("divider fit: divclk high for " + std::to_string(d.high_cycles) + " cycles at N = 20, the model assumes 16");
        // divtap, cell 3's output: one period a count at N = 15, two at N = 20 (8 and 12 cycles)
        p.tap_long = tap_edges_of(read_table(s.dir + "/divider.txt"), s.vdd, kDivClk, 40e-9, 20);
        p.tap_short = tap_edges_of(read_table(s.dir + "/divider15.txt"), s.vdd, kDivClk, 40e-9, 15);
        if (p.tap_long.rise.size() != 2 || p.tap_short.rise.size() != 1)
            throw FitError("divider fit: divtap rises " + std::to_string(p.tap_long.rise.size()) + " times a count at N = 20 and " +
                           std::to_string(p.tap_short.rise.size()) + " at N = 15; cell 3 gives two and one");
    }

    // range moves
    for (auto [a, b] : kSearchMoves) {
        try {
            p.range_move[a][b] = range_move_curve(read_table(s.dir + "/" + range_move_name(a, b) + ".txt"), s.vdd, kMoveAt);
        } catch (const FitError& e) {
            throw FitError("range move fit, " + std::to_string(a) + " to " + std::to_string(b) + ": " + e.what());
        }
        const Curve& c = p.range_move[a][b];
        const auto low = std::min_element(c.y.begin(), c.y.end());
        say("range move " + std::to_string(a) + " to " + std::to_string(b) + ": the ring at " + fmt("%.3f", c.y.front()) +
            " of its final frequency in the first period, " + fmt("%.3f", *low) + " at the lowest (" +
            fmt("%.1f", c.x[std::size_t(low - c.y.begin())] * 1e9) + " ns), " + fmt("%.4f", c.y.back()) + " at " +
            fmt("%.0f", c.x.back() * 1e9) + " ns");
    }

    // bias start-up
    p.t_bias = bias_start(read_table(s.dir + "/bias.txt"), "i(vict)", kBiasEn);

    // filter
    {
        auto f = deck_figures(outputs["filter"]);
        p.c1 = need_figure(f, "c1_f", "filter");
        p.r = need_figure(f, "r_ohm", "filter");
        p.c2 = need_figure(f, "c2_f", "filter");
        p.c3 = need_figure(f, "c3_f", "filter");
        p.r_preset = 0.1 / need_figure(f, "preset_i", "filter");
        if (!(p.c1 > 0 && p.r > 0 && p.c2 > 0 && p.c3 > 0 && p.r_preset > 0)) throw FitError("filter fit: a value is not positive");
    }

    // window detector; a failed measure leaves its preset -1
    {
        auto f = deck_figures(outputs["vwin"]);
        p.vwin_lo = need_figure(f, "vwin_lo_v", "vwin");
        p.vwin_hi = need_figure(f, "vwin_hi_v", "vwin");
        if (!(p.vwin_lo > 0.2 && p.vwin_lo < p.vwin_hi && p.vwin_hi < s.vdd - 0.2))
            throw FitError("vwin fit: trip levels " + fmt("%.3f", p.vwin_lo) + " and " + fmt("%.3f", p.vwin_hi) + " V are not a window");
    }
    return p;
}

std::string params_as_code(const Params& p) {
    std::ostringstream o;
    o.precision(6);
    auto curve = [&](const std::string& name, const Curve& c) {
        o << "    " << name << " = {{";
        for (std::size_t k = 0; k < c.x.size(); ++k) o << (k ? ", " : "") << c.x[k];
        o << "}, {";
        for (std::size_t k = 0; k < c.y.size(); ++k) o << (k ? ", " : "") << c.y[k];
        o << "}};\n";
    };
    o << "    p.corner = \"" << p.corner << "\";\n    p.source = \"" << p.source << "\";\n";
    o << "    p.vdd = " << p.vdd << ";\n    p.fref = " << p.fref << ";\n";
    o << "    p.c1 = " << p.c1 << ";\n    p.c2 = " << p.c2 << ";\n    p.c3 = " << p.c3 << ";\n    p.r = " << p.r << ";\n";
    o << "    p.vcm = " << p.vcm << ";\n    p.r_vcm = " << p.r_vcm << ";\n    p.r_preset = " << p.r_preset << ";\n";
    o << "    p.q0_int = " << p.q0_int << ";\n    p.q0_prop = " << p.q0_prop << ";\n";
    o << "    p.t_reset = " << p.t_reset << ";\n    p.t_late = " << p.t_late << ";\n";
    o << "    p.t_div = " << p.t_div << ";\n    p.t_bias = " << p.t_bias << ";\n";
    auto ints = [&](const std::vector<int>& v) {
        std::string x = "{";
        for (std::size_t k = 0; k < v.size(); ++k) x += (k ? ", " : "") + std::to_string(v[k]);
        return x + "}";
    };
    o << "    p.tap_short = {" << ints(p.tap_short.rise) << ", " << ints(p.tap_short.fall) << "};\n";
    o << "    p.tap_long = {" << ints(p.tap_long.rise) << ", " << ints(p.tap_long.fall) << "};\n";
    o << "    p.vint_lo = " << p.vint_lo << ";\n    p.vint_hi = " << p.vint_hi << ";\n";
    o << "    p.vwin_lo = " << p.vwin_lo << ";\n    p.vwin_hi = " << p.vwin_hi << ";\n";
    for (int k = 0; k < kCodes; ++k) {
        curve("p.int_up[" + std::to_string(k) + "]", p.int_up[k]);
        curve("p.int_dn[" + std::to_string(k) + "]", p.int_dn[k]);
        curve("p.prop_up[" + std::to_string(k) + "]", p.prop_up[k]);
        curve("p.prop_dn[" + std::to_string(k) + "]", p.prop_dn[k]);
    }
    o << "    p.ring_full = {" << p.ring_full[0] << ", " << p.ring_full[1] << ", " << p.ring_full[2] << "};\n";
    for (int a = 0; a < kRanges; ++a)
        for (int b = 0; b < kRanges; ++b)
            if (!p.range_move[a][b].empty()) curve("p.range_move[" + std::to_string(a) + "][" + std::to_string(b) + "]", p.range_move[a][b]);
    for (int r = 0; r < kRanges; ++r) {
        if (!p.range_fitted(r)) continue;
        for (int b = 0; b < kBands; ++b) {
            const std::string at = "[" + std::to_string(r) + "][" + std::to_string(b) + "]";
            curve("p.ring_f" + at, p.ring_f[r][b]);
            curve("p.ring_kp" + at, p.ring_kp[r][b]);
        }
    }
    return o.str();
}

// ---- behavioural oscillator and divider for the loop bench's settling run ----

std::string band_fit_deck(const FitSetup& s, int band, const std::vector<double>& vints,
                          const std::vector<double>& kvp_vints, double vdiff) {
    const double start = band < 8 ? 3e-9 : 4e-9, window = band < 8 ? 5e-9 : 8e-9;
    std::string d = deck_head(s, "ring frequency against vint and vprop - vcm, band " + std::to_string(band));
    d += osc_assembly(s, "vvint vint 0 dc 0.4");
    d += "vvd vprop vcm dc 0\n";
    d += ".save v(clkout)\n.control\nset wr_singlescale\nset wr_vecnames\n";
    for (int k = 0; k < 4; ++k)
        d += "alter " + std::string(kBandSources[k]) + " dc = " + fmt("%g", ((band >> (3 - k)) & 1) * s.vdd) + "\n";
    auto point = [&](const std::string& name, double vint, double dv) {
        d += "alter vvint dc = " + fmt("%.5f", vint) + "\nalter vvd dc = " + fmt("%.5f", dv) + "\n";
        d += "tran 25p " + fmt("%.4g", start + window) + " 0 25p\n";
        d += "wrdata " + name + " v(clkout)\ndestroy all\n";
    };
    for (std::size_t k = 0; k < vints.size(); ++k) point("band_f" + std::to_string(k) + ".txt", vints[k], 0);
    for (std::size_t k = 0; k < kvp_vints.size(); ++k) {
        point("band_k" + std::to_string(k) + "a.txt", kvp_vints[k], 0);
        point("band_k" + std::to_string(k) + "b.txt", kvp_vints[k], vdiff);
    }
    d += "echo fit_done = 1\nquit 0\n.endc\n.end\n";
    return d;
}

BandFit band_fit(const FitSetup& s, int band, const std::vector<double>& vints, const std::vector<double>& kvp_vints,
                 double vdiff) {
    if (vints.size() < 2 || !(vdiff > 0)) throw FitError("band fit: fewer than two vint points or no vprop step");
    run_ngspice(s, "band_fit", band_fit_deck(s, band, vints, kvp_vints, vdiff));
    const double start = band < 8 ? 3e-9 : 4e-9, window = band < 8 ? 5e-9 : 8e-9, t1 = start + window;
    auto freq = [&](const std::string& name) {
        DataTable t = read_table(s.dir + "/" + name);
        if (t.cols[0].back() < t1 - 1e-12) throw FitError("band fit: " + name + " ends early");
        return mean_freq(t.cols[0], t.col("v(clkout)"), s.vdd / 2, t1 - window, t1) / 1e6;
    };
    BandFit out;
    out.band = band;
    std::vector<std::pair<double, double>> pts;
    for (std::size_t k = 0; k < vints.size(); ++k) pts.push_back({vints[k], freq("band_f" + std::to_string(k) + ".txt")});
    std::sort(pts.begin(), pts.end());
    for (std::size_t k = 0; k < pts.size(); ++k) {
        if (k > 0 && !(pts[k].first > pts[k - 1].first)) throw FitError("band fit: two points at one vint");
        out.vint.push_back(pts[k].first), out.mhz.push_back(pts[k].second);
    }
    if (!(out.mhz.back() > out.mhz.front())) throw FitError("band fit: band " + std::to_string(band) + " does not rise with vint");
    for (std::size_t k = 0; k < kvp_vints.size(); ++k) {
        double g = (freq("band_k" + std::to_string(k) + "b.txt") - freq("band_k" + std::to_string(k) + "a.txt")) / vdiff;
        if (!(g > 0)) throw FitError("band fit: band " + std::to_string(band) + " does not rise with vprop at vint " +
                                     fmt("%.3f", kvp_vints[k]) + " V");
        out.kvp_vint.push_back(kvp_vints[k]), out.kvp.push_back(g);
    }
    return out;
}

void divclk_edges(const DataTable& t, double vdd, double t_skip, double& rise, double& fall) {
    const auto& tm = t.cols[0];
    const auto& v = t.col("v(divclk)");
    double sum[2] = {0, 0};
    int n[2] = {0, 0};
    for (int dir = 0; dir < 2; ++dir) {
        const bool up = dir == 0;
        auto lo = crossings(tm, v, 0.2 * vdd, up, 0.05 * vdd);
        auto hi = crossings(tm, v, 0.8 * vdd, up, 0.05 * vdd);
        // each edge from its first level to the nearest later crossing of the other
        const auto& first = up ? lo : hi;
        const auto& second = up ? hi : lo;
        for (double a : first) {
            if (a < t_skip) continue;
            auto it = std::upper_bound(second.begin(), second.end(), a);
            if (it == second.end()) continue;
            if (*it - a > 1e-9) throw FitError("divider fit: a divclk edge slower than 1 ns");
            sum[dir] += *it - a, ++n[dir];
        }
    }
    if (n[0] < 2 || n[1] < 2) throw FitError("divider fit: fewer than two divclk edges of each kind");
    rise = sum[0] / n[0], fall = sum[1] / n[1];
}

DividerFit divider_fit(const FitSetup& s) {
    run_ngspice(s, "divider", divider_deck(s));
    DataTable t = read_table(s.dir + "/divider.txt");
    DividerFit out;
    out.figures = divider_figures(t, s.vdd, kDivClk, 40e-9);
    divclk_edges(t, s.vdd, 40e-9, out.rise, out.fall);
    return out;
}

}  // namespace mallard
