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
    test_reset_output();
    std::printf("test_logicbench: %d failed\n", failed);
    return failed == 0 ? 0 : 1;
}
