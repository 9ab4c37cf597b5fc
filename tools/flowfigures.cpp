// flowfigures: the flow bench's figures from the routed design's reports
#include "flowreport.hpp"

#include <cstdio>
#include <exception>
#include <string>

int main(int argc, char** argv) {
    if (argc != 3) {
        std::fprintf(stderr,
                     "usage: flowfigures CORNER_SLACK_RPT ROUTE_JSON\n"
                     "  Prints route_violations, setup_slack_ns and hold_slack_ns (worst of the slow and fast\n"
                     "  corners). Exit 0 on success, 2 on any missing or unreadable report.\n");
        return 2;
    }
    try {
        const auto corners = flowreport::read_corner_slack(argv[1]);
        const auto worst = flowreport::worst_of(corners, {"slow", "fast"});
        const long violations = flowreport::read_route_violations(argv[2]);
        for (const auto& c : corners)
            std::printf("# corner %s: setup %.4f ns, hold %.4f ns\n", c.corner.c_str(), c.setup, c.hold);
        std::printf("route_violations = %ld\n", violations);
        std::printf("setup_slack_ns = %.4f\n", worst.setup);
        std::printf("hold_slack_ns = %.4f\n", worst.hold);
    } catch (const std::exception& e) {
        std::fprintf(stderr, "flowfigures: %s\n", e.what());
        return 2;
    }
    return 0;
}
