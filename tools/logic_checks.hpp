// Measurements of the logic bench on the model's event logs
#pragma once

#include <algorithm>
#include <cmath>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

namespace logiccheck {

struct Level {
    double t;
    bool high;
};

// First edge to the given level strictly after t0; -1 when there is none.
inline double first_edge_after(const std::vector<Level>& levels, bool high, double t0) {
    for (const Level& l : levels)
        if (l.t > t0 && l.high == high) return l.t;
    return -1;
}

// Rising edges in (t0, t1].
inline int rises_between(const std::vector<Level>& levels, double t0, double t1) {
    return int(std::count_if(levels.begin(), levels.end(),
                             [&](const Level& l) { return l.high && l.t > t0 && l.t <= t1; }));
}

// Times in [t0, t1].
inline int count_between(const std::vector<double>& times, double t0, double t1) {
    return int(std::count_if(times.begin(), times.end(), [&](double t) { return t >= t0 && t <= t1; }));
}

// Reference periods from the first missing edge to the flag; -1 with no flag or one before the edge.
inline double flag_periods(double t_flag, double t_missing, double tref) {
    if (t_flag < 0 || t_missing < 0 || !(tref > 0) || t_flag < t_missing) return -1;
    return (t_flag - t_missing) / tref;
}

// Largest magnitude among the last n values; 0 for none.
inline double worst_recent(const std::vector<double>& values, std::size_t n) {
    double worst = 0;
    for (std::size_t k = values.size() > n ? values.size() - n : 0; k < values.size(); ++k)
        worst = std::max(worst, std::fabs(values[k]));
    return worst;
}

// One read of STATUS.locked, with the live loss-of-reference flag as STATUS2 read just before it.
struct LockRead {
    double t;
    bool locked;
    bool lor_live;
};

// STATUS.locked through one loss of reference, from reads in time order and the time the reference
// came back. The gap runs from the first read with the flag up to the return.
struct LockThroughLor {
    bool ok = false;
    std::string why;
    int gap_reads = 0;
    int gap_locked = 0;
    int locked_with_flag = 0;   // reads anywhere with both bits set
    double flag_down = -1;      // first read after the return with the flag down
    double relock = -1;         // first locked read after the return
};

// No reads, reads out of order, no flag before the return or no read after it give ok false.
inline LockThroughLor lock_through_lor(const std::vector<LockRead>& reads, double t_back) {
    LockThroughLor r;
    if (reads.empty() || !std::isfinite(t_back)) {
        r.why = "no STATUS reads";
        return r;
    }
    double t_flag = -1, last = -1e300;
    for (const LockRead& read : reads) {
        if (!std::isfinite(read.t) || read.t <= last) {
            r.why = "STATUS reads out of time order";
            return r;
        }
        last = read.t;
        if (read.locked && read.lor_live) ++r.locked_with_flag;
        if (read.t < t_back) {
            if (read.lor_live && t_flag < 0) t_flag = read.t;
            if (t_flag >= 0) {
                ++r.gap_reads;
                if (read.locked) ++r.gap_locked;
            }
        } else {
            if (!read.lor_live && r.flag_down < 0) r.flag_down = read.t;
            if (read.locked && r.relock < 0) r.relock = read.t;
        }
    }
    if (t_flag < 0) {
        r.why = "the live flag was never read before the reference returned";
        return r;
    }
    if (last < t_back) {
        r.why = "no STATUS read after the reference returned";
        return r;
    }
    r.ok = true;
    return r;
}

// The two bands that bracket a target, from each band's count against it (counts fall as the band
// code rises): the slowest band counting at least the target, or band 0 when none does, and the band
// after it (the last band twice when every band counts more). Empty or non-finite counts give ok false.
struct Bracket {
    bool ok = false;
    int faster = -1, slower = -1;
};

inline Bracket bracket(const std::vector<double>& counts, double target) {
    Bracket b;
    if (counts.empty() || !std::isfinite(target)) return b;
    for (double c : counts)
        if (!std::isfinite(c)) return b;
    const int last = int(counts.size()) - 1;
    b.faster = 0;
    while (b.faster < last && counts[b.faster + 1] >= target) ++b.faster;
    b.slower = std::min(b.faster + 1, last);
    b.ok = true;
    return b;
}

// How much further from the target the kept band counts than the nearer band of the bracket; negative
// when the kept band is outside the bracket and nearer still, NaN for a bracket that is not ok.
inline double bracket_excess(const std::vector<double>& counts, const Bracket& b, int kept, double target) {
    if (!b.ok || kept < 0 || kept >= int(counts.size())) return std::nan("");
    const double nearer = std::min(std::fabs(counts[b.faster] - target), std::fabs(counts[b.slower] - target));
    return std::fabs(counts[kept] - target) - nearer;
}

// The Icarus reset test prints exactly one `reset_unknown = N` line. A missing, repeated or garbled
// line fails, and so does a failed run that claims no unknown output.
struct ResetResult {
    bool ok = false;
    int unknown = -1;
    std::string why;
};

inline ResetResult parse_reset_test(const std::string& output, int exit_status) {
    ResetResult r;
    const std::regex line_re(R"(^reset_unknown = ([0-9]+)\s*$)");
    std::istringstream in(output);
    std::string line;
    int found = 0;
    while (std::getline(in, line)) {
        std::smatch m;
        if (std::regex_match(line, m, line_re)) {
            r.unknown = std::stoi(m[1]);
            ++found;
        } else if (line.find("reset_unknown") != std::string::npos) {
            r.why = "unparsed reset test line: " + line;
            return r;
        }
    }
    if (found != 1) {
        r.why = "reset test printed " + std::to_string(found) + " reset_unknown lines (exit " +
                std::to_string(exit_status) + ")";
        return r;
    }
    if (exit_status != 0 && r.unknown == 0) {
        r.why = "reset test exited " + std::to_string(exit_status) + " with reset_unknown 0";
        return r;
    }
    r.ok = true;
    return r;
}

}  // namespace logiccheck
