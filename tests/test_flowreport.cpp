// Tests of the flow bench's report readers (tools/flowreport)
#include "flowreport.hpp"
#include "check.hpp"

#include <cstdio>
#include <exception>
#include <sstream>
#include <string>

namespace {

const std::string cases = "tests/cases/";
const std::string fixtures = "tests/fixtures/";

#define CHECK_FLOW_THROWS(expr, needle) CHECK_THROWS_AS(expr, flowreport::Error, needle)

flowreport::CornerSlack worst_in(const std::string& text) {
    std::istringstream in(text);
    return flowreport::worst_of(flowreport::parse_corner_slack(in, "text"), {"slow", "fast"});
}

void test_known_slack() {
    const auto corners = flowreport::read_corner_slack(cases + "flow_slack.rpt");
    CHECK(corners.size() == 2);
    CHECK(corners[0].corner == "slow");
    CHECK_NEAR(corners[0].setup, 1.25, 1e-9);
    CHECK_NEAR(corners[0].hold, 0.30, 1e-9);
    CHECK_NEAR(corners[1].setup, 4.10, 1e-9);
    CHECK_NEAR(corners[1].hold, 0.05, 1e-9);

    // Setup from slow, hold from fast
    const auto w = flowreport::worst_of(corners, {"slow", "fast"});
    CHECK_NEAR(w.setup, 1.25, 1e-9);
    CHECK_NEAR(w.hold, 0.05, 1e-9);

    // Fast listed first, a negative setup slack at fast and the worse hold at slow
    const auto v = flowreport::worst_of(flowreport::read_corner_slack(cases + "flow_slack_fast_first.rpt"),
                                        {"slow", "fast"});
    CHECK_NEAR(v.setup, -0.40, 1e-9);
    CHECK_NEAR(v.hold, 0.02, 1e-9);
}

void test_both_orders() {
    const std::string slow = "corner slow\nworst slack max 0.7000\nworst slack min 0.0900\n";
    const std::string fast = "corner fast\nworst slack max 2.1000\nworst slack min 0.0400\n";
    for (const auto& text : {slow + fast, fast + slow}) {
        const auto w = worst_in(text);
        CHECK_NEAR(w.setup, 0.70, 1e-9);
        CHECK_NEAR(w.hold, 0.04, 1e-9);
    }

    // The same values with the corners' roles swapped
    const std::string slow2 = "corner slow\nworst slack max 2.1000\nworst slack min 0.0400\n";
    const std::string fast2 = "corner fast\nworst slack max 0.7000\nworst slack min 0.0900\n";
    for (const auto& text : {slow2 + fast2, fast2 + slow2}) {
        const auto w = worst_in(text);
        CHECK_NEAR(w.setup, 0.70, 1e-9);
        CHECK_NEAR(w.hold, 0.04, 1e-9);
    }
}

void test_bad_slack() {
    CHECK_FLOW_THROWS(flowreport::read_corner_slack(cases + "flow_slack_empty.rpt"), "no corner");
    CHECK_FLOW_THROWS(flowreport::read_corner_slack(cases + "flow_slack_garbled.rpt"), "flow_slack_garbled.rpt:3");
    CHECK_FLOW_THROWS(flowreport::read_corner_slack(cases + "flow_slack_no_min.rpt"), "fast has no hold");
    CHECK_FLOW_THROWS(flowreport::read_corner_slack(cases + "flow_slack_unconstrained.rpt"), "no constrained path");
    CHECK_FLOW_THROWS(flowreport::worst_of(flowreport::read_corner_slack(cases + "flow_slack_no_fast.rpt"),
                                           {"slow", "fast"}),
                      "corner fast is missing");
    CHECK_FLOW_THROWS(flowreport::read_corner_slack(cases + "no_such_file.rpt"), "cannot be read");
    CHECK_FLOW_THROWS(worst_in("worst slack max 1.0\n"), "before any corner");
    CHECK_FLOW_THROWS(worst_in("corner slow\nworst slack max 1.0\nworst slack max 2.0\n"), "second 'max'");
    CHECK_FLOW_THROWS(worst_in("corner slow\ncorner slow\n"), "repeated");
    CHECK_FLOW_THROWS(worst_in("corner slow\nworst slack max nan\nworst slack min 0.1\n"), "garbled");
    CHECK_FLOW_THROWS(worst_in("corner slow\nworst slack max\n"), "unexpected line");
}

void test_route() {
    CHECK(flowreport::read_route_violations(cases + "flow_route_seven.json") == 7);
    CHECK(flowreport::read_route_violations(fixtures + "flow_5_2_route.json") == 0);
    CHECK_FLOW_THROWS(flowreport::read_route_violations(cases + "flow_route_garbled.json"), "garbled violation count '7x'");
    CHECK_FLOW_THROWS(flowreport::read_route_violations(cases + "flow_route_missing.json"), "no \"detailedroute");
    CHECK_FLOW_THROWS(flowreport::read_route_violations(cases + "flow_route_empty.json"), "empty file");
    CHECK_FLOW_THROWS(flowreport::read_route_violations(cases + "no_such_file.json"), "cannot be read");

    std::istringstream negative("{\"detailedroute__route__drc_errors\": -3}");
    CHECK_FLOW_THROWS(flowreport::parse_route_violations(negative, "text"), "garbled");
    std::istringstream fraction("{\"detailedroute__route__drc_errors\": 2.5}");
    CHECK_FLOW_THROWS(flowreport::parse_route_violations(fraction, "text"), "garbled");

    // A second routing pass after an antenna repair: its count is the one that stands
    std::istringstream later_clean("{\"detailedroute__route__drc_errors\": 4, \"detailedroute__route__drc_errors\": 0}");
    CHECK(flowreport::parse_route_violations(later_clean, "text") == 0);
    std::istringstream later_dirty("{\"detailedroute__route__drc_errors\": 0, \"detailedroute__route__drc_errors\": 4}");
    CHECK(flowreport::parse_route_violations(later_dirty, "text") == 4);
    std::istringstream per_iteration("{\"detailedroute__route__drc_errors__iter:0\": 9}");
    CHECK_FLOW_THROWS(flowreport::parse_route_violations(per_iteration, "text"), "no \"detailedroute");
}

void test_fixture_slack() {
    // Written by flow/final_corners.tcl in a run of flow/run.sh
    const auto corners = flowreport::read_corner_slack(fixtures + "flow_6_corner_slack.rpt");
    CHECK(corners.size() == 2);
    const auto w = flowreport::worst_of(corners, {"slow", "fast"});
    CHECK_NEAR(w.setup, -2.9377, 1e-9);
    CHECK_NEAR(w.hold, 0.0834, 1e-9);
}

}  // namespace

int main() {
    test_known_slack();
    test_both_orders();
    test_bad_slack();
    test_route();
    test_fixture_slack();
    std::printf("test_flowreport: %d passed, %d failed\n", g_pass, g_fail);
    return g_fail ? 1 : 0;
}
