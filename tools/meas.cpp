// Measurements on ngspice wrdata waveforms; definitions are in meas.hpp beside each declaration.
#include "meas.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <functional>
#include <sstream>

namespace meas {

namespace {

std::string num(double x) {
    std::ostringstream s;
    s.precision(9);
    s << x;
    return s.str();
}

bool is_blank(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\n' || c == '\v' || c == '\f'; }

// Split on blanks.
std::vector<std::string> split(const std::string& line) {
    std::vector<std::string> out;
    std::size_t i = 0, n = line.size();
    while (i < n) {
        while (i < n && is_blank(line[i])) ++i;
        std::size_t j = i;
        while (j < n && !is_blank(line[j])) ++j;
        if (j > i) out.push_back(line.substr(i, j - i));
        i = j;
    }
    return out;
}

// Whole token must be a finite number.
bool to_number(const std::string& tok, double& x) {
    const char* b = tok.c_str();
    char* e = nullptr;
    errno = 0;
    x = std::strtod(b, &e);
    if (e == b || *e != '\0') return false;
    if (errno == ERANGE && std::fabs(x) > 1.0) return false;  // overflow; underflow to ~0 is a number
    return std::isfinite(x);
}

void check_same_size(const std::vector<double>& t, const std::vector<double>& v, const char* what) {
    if (t.size() != v.size()) throw Error(std::string(what) + ": time and value columns differ in length");
    if (t.size() < 2) throw Error(std::string(what) + ": fewer than 2 samples");
}

void check_window(const std::vector<double>& t, double t0, double t1, const char* what) {
    if (!(t1 > t0)) throw Error(std::string(what) + ": window needs t1 > t0 (t0 = " + num(t0) + ", t1 = " + num(t1) + ")");
    const double tol = 1e-9 * (t.back() - t.front());  // printed times carry ~9 digits
    if (t0 < t.front() - tol || t1 > t.back() + tol)
        throw Error(std::string(what) + ": window [" + num(t0) + ", " + num(t1) + "] s is outside the record [" +
                    num(t.front()) + ", " + num(t.back()) + "] s");
}

}  // namespace

const std::vector<double>& Table::col(const std::string& name) const {
    std::size_t found = names.size();
    for (std::size_t k = 0; k < names.size(); ++k) {
        if (names[k] != name) continue;
        if (found != names.size()) throw Error(source + ": column '" + name + "' appears more than once");
        found = k;
    }
    if (found == names.size()) {
        std::string have;
        for (const auto& n : names) have += (have.empty() ? "" : " ") + n;
        throw Error(source + ": no column '" + name + "' (columns: " + have + ")");
    }
    return cols[found];
}

Table parse_wrdata(std::istream& in, const std::string& source) {
    return parse_columns(in, source, "time", [](double before, double now) {
        return now < before ? "time goes backwards (" + num(before) + " then " + num(now) + ")" : std::string();
    });
}

Table parse_columns(std::istream& in, const std::string& source, const std::string& first,
                    const std::function<std::string(double, double)>& out_of_order) {
    Table tab;
    tab.source = source;
    std::string line;
    std::size_t lineno = 0;
    bool have_header = false;
    std::size_t blank_at = 0;  // line of the first blank line after data started, 0 = none
    while (std::getline(in, line)) {
        ++lineno;
        std::vector<std::string> tok = split(line);
        if (!have_header) {
            if (tok.empty()) {
                if (blank_at == 0) blank_at = lineno;
                continue;
            }
            if (blank_at != 0)
                throw Error(source + ":" + std::to_string(blank_at) + ": blank line before the header");
            if (tok[0] != first)
                throw Error(source + ":" + std::to_string(lineno) + ": header expected with first column '" + first +
                            "'" + (first == "time" ? " (wrdata with wr_vecnames and wr_singlescale)" : "") +
                            ", found '" + tok[0] + "'");
            if (tok.size() < 2) throw Error(source + ":" + std::to_string(lineno) + ": header has no data column");
            tab.names = tok;
            tab.cols.assign(tok.size(), {});
            have_header = true;
            continue;
        }
        if (tok.empty()) {
            if (blank_at == 0) blank_at = lineno;
            continue;
        }
        if (blank_at != 0)
            throw Error(source + ":" + std::to_string(blank_at) + ": blank line inside the data");
        if (tok.size() != tab.names.size())
            throw Error(source + ":" + std::to_string(lineno) + ": row has " + std::to_string(tok.size()) +
                        " fields, header has " + std::to_string(tab.names.size()));
        for (std::size_t k = 0; k < tok.size(); ++k) {
            double x;
            if (!to_number(tok[k], x))
                throw Error(source + ":" + std::to_string(lineno) + ": field " + std::to_string(k + 1) + " ('" +
                            tab.names[k] + "') is not a finite number: '" + tok[k] + "'");
            tab.cols[k].push_back(x);
        }
        const auto& t = tab.cols[0];
        if (t.size() >= 2) {
            const std::string why = out_of_order(t[t.size() - 2], t.back());
            if (!why.empty()) throw Error(source + ":" + std::to_string(lineno) + ": " + why);
        }
    }
    if (in.bad()) throw Error(source + ": read error");
    if (!have_header) throw Error(source + ": empty file (no header, no data)");
    if (tab.rows() == 0) throw Error(source + ": header but no data rows");
    return tab;
}

Table read_wrdata(const std::string& path) {
    std::ifstream f(path);
    if (!f) throw Error(path + ": cannot open (missing or unreadable file)");
    return parse_wrdata(f, path);
}

std::vector<double> edges(const std::vector<double>& t, const std::vector<double>& v, double th, Dir dir,
                          double hyst) {
    check_same_size(t, v, "edges");
    if (!(hyst >= 0.0) || !std::isfinite(th)) throw Error("edges: threshold must be finite and hysteresis >= 0");
    // Work on u = s*v so both directions are a rising edge of u at s*th.
    const double s = dir == Dir::Rising ? 1.0 : -1.0;
    const double thr = s * th, lo = thr - hyst / 2, hi = thr + hyst / 2;
    auto is_low = [&](double u) { return hyst > 0 ? u <= lo : u < thr; };
    auto is_high = [&](double u) { return u >= hi; };
    enum { Unknown, Low, High } state = Unknown;
    std::vector<double> out;
    double last_cross = 0.0;
    bool have_cross = false;
    for (std::size_t i = 0; i < t.size(); ++i) {
        const double u = s * v[i];
        if (i > 0) {
            const double up = s * v[i - 1];
            if (up < thr && u >= thr) {
                last_cross = t[i - 1] + (thr - up) / (u - up) * (t[i] - t[i - 1]);
                have_cross = true;
            }
        }
        if (state == Low) {
            if (is_high(u)) {
                if (have_cross) out.push_back(last_cross);
                state = High;
            }
        } else if (state == High) {
            if (is_low(u)) {
                state = Low;
                have_cross = false;  // the edge's crossing comes after this point
            }
        } else {
            if (is_low(u)) {
                state = Low;
                have_cross = false;
            } else if (is_high(u)) {
                state = High;
            }
        }
    }
    return out;
}

std::vector<PhasePoint> phase_series(const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                                     double t_first, double t_last, double t0, double t1) {
    if (ref_edges.empty()) throw Error("phase: the reference clock has no rising edge");
    if (div_edges.empty()) throw Error("phase: the divided clock has no rising edge");
    if (!std::is_sorted(div_edges.begin(), div_edges.end())) throw Error("phase: divided edges not in time order");
    std::vector<PhasePoint> out;
    for (double tr : ref_edges) {
        if (tr < t0 || tr > t1) continue;
        auto it = std::lower_bound(div_edges.begin(), div_edges.end(), tr);
        double best = 0.0;
        bool have = false;
        if (it != div_edges.begin()) {  // earlier edge first: ties go to the earlier divided edge
            best = *(it - 1);
            have = true;
        }
        if (it != div_edges.end() && (!have || (*it - tr) < (tr - best))) best = *it;
        const double err = best - tr, d = std::fabs(err);
        if (tr - d < t_first || tr + d > t_last) continue;  // a nearer divided edge could lie outside the record
        out.push_back({tr, err});
    }
    return out;
}

LockResult lock_error(const std::vector<PhasePoint>& series, std::size_t k) {
    if (k == 0) throw Error("lock: the number of cycles must be >= 1");
    if (series.size() < k)
        throw Error("lock: " + std::to_string(series.size()) + " phase comparisons, " + std::to_string(k) +
                    " needed");
    LockResult r{series.front().err, 0.0, 0.0, series.size()};
    for (std::size_t j = series.size() - k; j < series.size(); ++j) {
        if (std::fabs(series[j].err) > r.lock_err) {
            r.lock_err = std::fabs(series[j].err);
            r.lock_worst = series[j].err;
        }
    }
    return r;
}

SettleResult settling(const std::vector<PhasePoint>& series, std::size_t k, double tol) {
    if (k == 0) throw Error("settle: the number of cycles must be >= 1");
    if (!(tol > 0.0)) throw Error("settle: the tolerance must be > 0");
    const std::size_t n = series.size();
    if (n < 2 * k)
        throw Error("settle: " + std::to_string(n) + " phase comparisons, " + std::to_string(2 * k) + " needed");
    for (const auto& p : series)
        if (!std::isfinite(p.err) || !std::isfinite(p.t_ref)) throw Error("settle: a phase comparison is not finite");

    // running sums over the whole series
    std::vector<double> sum(n + 1, 0.0);
    for (std::size_t i = 0; i < n; ++i) sum[i + 1] = sum[i] + series[i].err;
    const double kk = static_cast<double>(k);
    auto drift_at = [&](std::size_t end) {  // end = one past the window's last pair
        return (sum[end] - sum[end - k]) / kk - (sum[end - k] - sum[end - 2 * k]) / kk;
    };

    SettleResult r;
    r.pairs = n;
    r.drift = drift_at(n);
    r.offset = (sum[n] - sum[n - k]) / kk;
    r.settled = std::fabs(r.drift) < tol;
    r.t_settled = -1.0;
    if (r.settled) {
        std::size_t end = n;
        while (end > 2 * k && std::fabs(drift_at(end - 1)) < tol) --end;
        r.t_settled = series[end - 1].t_ref;
    }
    return r;
}

QuietResult quiet_before(const std::vector<PhasePoint>& series, double t_end, std::size_t n) {
    if (n == 0) throw Error("quiet: the number of cycles must be >= 1");
    std::size_t last = 0;  // one past the last pair before t_end
    while (last < series.size() && series[last].t_ref < t_end) ++last;
    if (last < n)
        throw Error("quiet: " + std::to_string(last) + " phase comparisons before " + num(t_end) + " s, " +
                    std::to_string(n) + " needed");
    QuietResult r{0.0, 0.0, 0.0, series[last - 1].t_ref};
    for (std::size_t i = last - n; i < last; ++i) r.mean += series[i].err;
    r.mean /= static_cast<double>(n);
    for (std::size_t i = last - n; i < last; ++i) {
        const double d = series[i].err - r.mean;
        if (std::fabs(d) > r.spread) r.spread = std::fabs(d), r.worst = d;
    }
    if (!std::isfinite(r.mean)) throw Error("quiet: a phase comparison is not finite");
    return r;
}

SpreadResult spread_before(const std::vector<PhasePoint>& series, double t_end, std::size_t n) {
    if (n < 2) throw Error("spread: the number of cycles must be >= 2");
    std::size_t last = 0;
    while (last < series.size() && series[last].t_ref < t_end) ++last;
    if (last < n)
        throw Error("spread: " + std::to_string(last) + " phase comparisons before " + num(t_end) + " s, " +
                    std::to_string(n) + " needed");
    SpreadResult r{0.0, 0.0, series[last - n].t_ref};
    for (std::size_t i = last - n; i < last; ++i) {
        if (!std::isfinite(series[i].err)) throw Error("spread: a phase comparison is not finite");
        r.mean += series[i].err;
    }
    r.mean /= static_cast<double>(n);
    double sum = 0;
    for (std::size_t i = last - n; i < last; ++i) sum += (series[i].err - r.mean) * (series[i].err - r.mean);
    r.rms = std::sqrt(sum / static_cast<double>(n));
    return r;
}

std::vector<PhasePoint> pairs_from(const std::vector<PhasePoint>& series, double t0, std::size_t n) {
    if (n == 0) throw Error("pairs: the number of cycles must be >= 1");
    std::vector<PhasePoint> out;
    for (const auto& p : series)
        if (p.t_ref >= t0 && out.size() < n) out.push_back(p);
    if (out.size() < n)
        throw Error("pairs: " + std::to_string(out.size()) + " phase comparisons from " + num(t0) + " s, " +
                    std::to_string(n) + " needed");
    return out;
}

StepCompare step_compare(const std::vector<double>& a, double a0, const std::vector<double>& b, double b0) {
    if (a.empty() || b.empty()) throw Error("step: an empty response");
    if (a.size() != b.size())
        throw Error("step: responses of " + std::to_string(a.size()) + " and " + std::to_string(b.size()) +
                    " cycles");
    if (!std::isfinite(a0) || !std::isfinite(b0)) throw Error("step: a baseline is not finite");
    StepCompare r{0.0, 0.0, 0.0, 0, 0};
    for (std::size_t k = 0; k < a.size(); ++k) {
        if (!std::isfinite(a[k]) || !std::isfinite(b[k]))
            throw Error("step: cycle " + std::to_string(k) + " is not finite");
        const double da = a[k] - a0, diff = std::fabs(da - (b[k] - b0));
        if (diff > r.max_diff) r.max_diff = diff, r.at = k;
        if (std::fabs(da) > r.peak) r.peak = std::fabs(da), r.peak_at = k;
    }
    if (!(r.peak > 0.0)) throw Error("step: the reference response never leaves its baseline");
    r.pct = 100.0 * r.max_diff / r.peak;
    return r;
}

FreqResult freq_duty(const std::vector<double>& t, const std::vector<double>& v, double th, double t0, double t1,
                     double hyst) {
    check_same_size(t, v, "freq");
    check_window(t, t0, t1, "freq");
    std::vector<double> r, f;
    for (double x : edges(t, v, th, Dir::Rising, hyst))
        if (x >= t0 && x <= t1) r.push_back(x);
    f = edges(t, v, th, Dir::Falling, hyst);
    if (r.size() < 2)
        throw Error("freq: " + std::to_string(r.size()) + " rising edge(s) at " + num(th) + " V in the window, 2 needed");
    double high = 0.0;
    for (std::size_t k = 0; k + 1 < r.size(); ++k) {
        auto it = std::upper_bound(f.begin(), f.end(), r[k]);
        if (it == f.end() || *it >= r[k + 1])
            throw Error("freq: no falling edge between rising edges at " + num(r[k]) + " and " + num(r[k + 1]) + " s");
        high += *it - r[k];
    }
    FreqResult out;
    out.cycles = r.size() - 1;
    out.period = (r.back() - r.front()) / static_cast<double>(out.cycles);
    out.freq = 1.0 / out.period;
    out.duty = high / (r.back() - r.front());
    return out;
}

double interp(const std::vector<double>& t, const std::vector<double>& v, double x) {
    check_same_size(t, v, "interp");
    const double tol = 1e-9 * (t.back() - t.front());  // printed times carry ~9 digits
    if (x < t.front() - tol || x > t.back() + tol) throw Error("interp: time " + num(x) + " s outside the record");
    if (x <= t.front()) return v.front();
    auto it = std::upper_bound(t.begin(), t.end(), x);
    if (it == t.end()) return v.back();
    const std::size_t i = static_cast<std::size_t>(it - t.begin());  // t[i-1] <= x < t[i]
    const double dt = t[i] - t[i - 1];
    if (dt <= 0.0) return v[i];
    return v[i - 1] + (v[i] - v[i - 1]) * (x - t[i - 1]) / dt;
}

double mean_power(const std::vector<double>& t, const std::vector<double>& v, const std::vector<double>& i_source,
                  double t0, double t1) {
    check_same_size(t, v, "power");
    check_same_size(t, i_source, "power");
    check_window(t, t0, t1, "power");
    auto p_at = [&](double x) { return interp(t, v, x) * -interp(t, i_source, x); };
    double acc = 0.0, tp = t0, pp = p_at(t0);
    for (std::size_t k = 0; k < t.size(); ++k) {
        if (t[k] <= t0) continue;
        if (t[k] >= t1) break;
        const double pk = v[k] * -i_source[k];
        acc += 0.5 * (pp + pk) * (t[k] - tp);
        tp = t[k];
        pp = pk;
    }
    acc += 0.5 * (pp + p_at(t1)) * (t1 - tp);
    return acc / (t1 - t0);
}

SpurResult ref_spur(const std::vector<double>& t, const std::vector<double>& v, double fref, double t0, double t1,
                    double fc, double th) {
    check_same_size(t, v, "spur");
    if (!(fref > 0.0) || !std::isfinite(fref)) throw Error("spur: fref must be > 0");
    check_window(t, t0, t1, "spur");
    const double T = t1 - t0, mreal = T * fref;
    const double m = std::round(mreal);
    if (std::fabs(mreal - m) > 1e-6)
        throw Error("spur: window " + num(T) + " s is " + num(mreal) + " reference periods, not a whole number");
    if (m < 20)
        throw Error("spur: window holds " + num(m) + " reference periods, at least 20 needed");
    const std::size_t M = static_cast<std::size_t>(m);

    if (!(fc > 0.0)) {
        // Carrier from the mean period of rising edges inside the window.
        double vmin = 1e300, vmax = -1e300;
        for (std::size_t k = 0; k < t.size(); ++k)
            if (t[k] >= t0 && t[k] <= t1) {
                vmin = std::min(vmin, v[k]);
                vmax = std::max(vmax, v[k]);
            }
        if (!(vmax > vmin)) throw Error("spur: the column is flat in the window, no carrier");
        const double thr = std::isnan(th) ? 0.5 * (vmin + vmax) : th;
        std::vector<double> r;
        for (double x : edges(t, v, thr, Dir::Rising, 0.1 * (vmax - vmin)))
            if (x >= t0 && x <= t1) r.push_back(x);
        if (r.size() < 2) throw Error("spur: fewer than 2 rising edges in the window, no carrier estimate");
        fc = static_cast<double>(r.size() - 1) / (r.back() - r.front());
    }
    if (!(fc > fref)) throw Error("spur: carrier " + num(fc) + " Hz is not above fref " + num(fref) + " Hz");

    const std::size_t K = static_cast<std::size_t>(std::ceil(64.0 * (fc + fref) / fref));
    const std::size_t L = M * K;
    if (L > 200000000u) throw Error("spur: window too long (" + std::to_string(L) + " samples)");
    const double Ts = T / static_cast<double>(L);

    // Resample by linear interpolation, walking the record once; then remove the mean and apply Hann.
    const double two_pi = 2.0 * std::acos(-1.0);
    std::vector<double> x(L);
    std::size_t i = 1;
    double mean = 0.0;
    for (std::size_t n = 0; n < L; ++n) {
        const double tn = t0 + static_cast<double>(n) * Ts;
        while (i + 1 < t.size() && t[i] < tn) ++i;  // now t[i-1] <= tn <= t[i]
        const double dt = t[i] - t[i - 1];
        if (tn <= t[i - 1])
            x[n] = v[i - 1];  // t0 at the record's start
        else if (tn >= t[i] || dt <= 0.0)
            x[n] = v[i];  // t1 at the record's end
        else
            x[n] = v[i - 1] + (v[i] - v[i - 1]) * (tn - t[i - 1]) / dt;
        mean += x[n];
    }
    mean /= static_cast<double>(L);
    for (std::size_t n = 0; n < L; ++n)
        x[n] = (x[n] - mean) * 0.5 * (1.0 - std::cos(two_pi * static_cast<double>(n) / static_cast<double>(L)));

    // Single-frequency DFT magnitude |sum x[n] exp(-j 2 pi f n Ts)|.
    auto dft = [&](double f) {
        double re = 0.0, im = 0.0;
        const double cyc = f * Ts;  // cycles per sample
        for (std::size_t n = 0; n < L; ++n) {
            const double ph = two_pi * std::fmod(cyc * static_cast<double>(n), 1.0);
            re += x[n] * std::cos(ph);
            im -= x[n] * std::sin(ph);
        }
        return std::hypot(re, im);
    };
    const double a_c = dft(fc), a_lo = dft(fc - fref), a_hi = dft(fc + fref);
    if (!(a_c > 0.0)) throw Error("spur: no carrier at " + num(fc) + " Hz");
    auto dbc = [&](double a) { return a > 0.0 ? 20.0 * std::log10(a / a_c) : -400.0; };

    SpurResult out;
    out.carrier = fc;
    out.lo_dbc = dbc(a_lo);
    out.hi_dbc = dbc(a_hi);
    out.spur_dbc = std::max(out.lo_dbc, out.hi_dbc);
    out.fs = 1.0 / Ts;
    out.samples = L;
    out.periods = M;
    return out;
}

int command_main(int argc, char** argv, const char* usage, int min_args, int (*run)(int, char**)) {
    if (argc == 2 && (std::string(argv[1]) == "-h" || std::string(argv[1]) == "--help")) {
        std::fputs(usage, stdout);
        return 0;
    }
    try {
        return run(argc, argv);
    } catch (const std::exception& e) {
        std::fprintf(stderr, "error: %s\n", e.what());
        if (argc < min_args) std::fputs(usage, stderr);
        return 2;
    }
}

}  // namespace meas
