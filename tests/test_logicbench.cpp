// Tests of the logic bench's measurements
#include "logic_checks.hpp"

#include <cmath>
#include <cstdio>
#include <string>

using namespace logiccheck;

namespace {

int failed = 0;

void check(bool ok, const std::string& what) {
    if (!ok) {
        ++failed;
        std::printf("FAIL %s\n", what.c_str());
    }
}

void test_edges() {
    const std::vector<Level> pump = {{0.0, true}, {1.0, false}, {2.0, true}, {3.0, false}};
    check(first_edge_after(pump, false, 0.5) == 1.0, "falling edge after 0.5");
    check(first_edge_after(pump, true, 0.5) == 2.0, "rising edge after 0.5, the falling one skipped");
    check(first_edge_after(pump, false, 1.0) == 3.0, "an edge at t0 is not after it");
    check(first_edge_after(pump, true, 3.5) < 0, "no edge after the last");
    check(rises_between(pump, -1, 3) == 2, "two rises");
    check(rises_between(pump, 0, 3) == 1, "a rise at t0 is left out");
    check(rises_between(pump, 0.5, 1.5) == 0, "a fall is not a rise");
    check(count_between({0.5, 1.0, 2.5}, 1.0, 2.5) == 2, "both ends counted");
}

void test_flag_periods() {
    const double tref = 25e-9, t_missing = 1e-6;
    check(std::fabs(flag_periods(t_missing + 2.5 * tref, t_missing, tref) - 2.5) < 1e-9, "flag 2.5 periods late");
    check(std::fabs(flag_periods(t_missing + 5 * tref, t_missing, tref) - 5) < 1e-9, "flag 5 periods late, not halved");
    check(flag_periods(t_missing - tref, t_missing, tref) < 0, "flag before the missing edge is no flag");
    check(flag_periods(-1, t_missing, tref) < 0, "no flag");
    check(flag_periods(t_missing, -1, tref) < 0, "no missing edge");
    check(flag_periods(t_missing + tref, t_missing, 0) < 0, "no period");
}

void test_worst() {
    check(std::fabs(worst_recent({0.1, -0.3, 0.2}, 10) - 0.3) < 1e-12, "worst of three, negative largest");
    check(std::fabs(worst_recent({0.2, -0.3, 0.1}, 10) - 0.3) < 1e-12, "worst of three, other order");
    check(std::fabs(worst_recent({5.0, 0.1, 0.2}, 2) - 0.2) < 1e-12, "only the last two");
    check(worst_recent({}, 10) == 0, "none");
}

void test_bracket() {
    Bracket b = bracket({70, 66, 62, 58}, 64);
    check(b.ok && b.faster == 1 && b.slower == 2, "bracket between bands 1 and 2");
    b = bracket({70, 68}, 64);
    check(b.ok && b.faster == 1 && b.slower == 1, "every band faster: the last band twice");
    b = bracket({60, 55}, 64);
    check(b.ok && b.faster == 0 && b.slower == 1, "every band slower: bands 0 and 1");
    b = bracket({70, 64, 60}, 64);
    check(b.ok && b.faster == 1 && b.slower == 2, "a band on the target counts as the faster one");
    check(!bracket({}, 64).ok, "no counts fail");
    check(!bracket({70, std::nan(""), 60}, 64).ok, "a garbled count fails");

    const std::vector<double> counts = {70, 67, 62.5, 58};
    b = bracket(counts, 64);
    check(std::fabs(bracket_excess(counts, b, 1, 64) - 1.5) < 1e-12, "band 1 kept, 1.5 counts further off than band 2");
    check(std::fabs(bracket_excess(counts, b, 2, 64)) < 1e-12, "band 2 kept, the nearer one");
    check(std::fabs(bracket_excess(counts, b, 0, 64) - 4.5) < 1e-12, "band 0 kept, outside the bracket");
    const std::vector<double> other = {70, 65.5, 61, 58};
    b = bracket(other, 64);
    check(std::fabs(bracket_excess(other, b, 2, 64) - 1.5) < 1e-12, "other order: band 2 kept, 1.5 further off than band 1");
    check(std::isnan(bracket_excess(other, b, 4, 64)), "a kept band beyond the counts fails");
    check(std::isnan(bracket_excess(other, Bracket{}, 1, 64)), "a bracket that is not ok fails");
}

void test_lock_through_lor() {
    // flag read at 1 and 2, reference back at 3, flag down at 3.5, locked again at 5
    const std::vector<LockRead> good = {{0.5, true, false}, {1.0, false, true}, {2.0, false, true},
                                        {3.2, false, true}, {3.5, false, false}, {5.0, true, false}};
    LockThroughLor r = lock_through_lor(good, 3.0);
    check(r.ok && r.gap_reads == 2 && r.gap_locked == 0 && r.locked_with_flag == 0, "clean loss of reference");
    check(r.flag_down == 3.5 && r.relock == 5.0, "flag down at 3.5, locked again at 5");
    check(std::fabs(r.relock - 3.0 - 2.0) < 1e-12, "relock 2 after the return, not 2.5 or 1.5");

    // locked read beside the flag in the gap, and again before the flag clears
    std::vector<LockRead> stale = good;
    stale[2].locked = true;
    stale[3].locked = true;
    r = lock_through_lor(stale, 3.0);
    check(r.ok && r.gap_locked == 1 && r.locked_with_flag == 2 && r.relock == 3.2, "stale lock in the gap and after it");

    // a locked read before the flag is not in the gap
    r = lock_through_lor(good, 3.0);
    check(r.gap_reads == 2, "the read at 0.5 is before the flag");

    // locked after the return with the flag already down counts only as the relock
    std::vector<LockRead> early = good;
    early[4].locked = true;
    r = lock_through_lor(early, 3.0);
    check(r.ok && r.locked_with_flag == 0 && r.relock == 3.5, "early relock at 3.5");

    check(!lock_through_lor({}, 3.0).ok, "no reads fail");
    std::vector<LockRead> swapped = good;
    std::swap(swapped[1], swapped[2]);
    check(!lock_through_lor(swapped, 3.0).ok, "reads out of order fail");
    std::vector<LockRead> no_flag = {{1.0, true, false}, {4.0, true, false}};
    check(!lock_through_lor(no_flag, 3.0).ok, "no flag before the return fails");
    std::vector<LockRead> no_after(good.begin(), good.begin() + 3);
    check(!lock_through_lor(no_after, 3.0).ok, "no read after the return fails");
    std::vector<LockRead> garbled = good;
    garbled[3].t = std::nan("");
    check(!lock_through_lor(garbled, 3.0).ok, "a garbled time fails");
}

void test_reset_output() {
    ResetResult r = parse_reset_test("compiling\nreset_unknown = 0\n", 0);
    check(r.ok && r.unknown == 0, "clean reset test");
    r = parse_reset_test("reset_unknown = 3\n", 1);
    check(r.ok && r.unknown == 3, "unknown outputs with a failing exit status are a figure");
    r = parse_reset_test("", 1);
    check(!r.ok, "no output fails");
    r = parse_reset_test("reset_unknown = x\n", 0);
    check(!r.ok, "garbled line fails");
    r = parse_reset_test("reset_unknown = 1\nreset_unknown = 0\n", 0);
    check(!r.ok, "two result lines fail");
    r = parse_reset_test("reset_unknown = 0\n", 2);
    check(!r.ok, "a failed run claiming no unknown output fails");
}

}  // namespace

int main() {
    test_edges();
    test_flag_periods();
    test_worst();
    test_bracket();
    test_lock_through_lor();
    test_reset_output();
    std::printf("test_logicbench: %d failed\n", failed);
    return failed == 0 ? 0 : 1;
}
