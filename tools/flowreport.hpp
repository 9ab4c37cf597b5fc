// Figures of the logic's OpenROAD flow, read from its own reports (tests in tests/test_flowreport.cpp)
#pragma once

#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace flowreport {

struct Error : std::runtime_error {
    explicit Error(const std::string& what) : std::runtime_error(what) {}
};

// Worst slack of one corner, in ns
struct CornerSlack {
    std::string corner;
    double setup = 0;
    double hold = 0;
};

// The per-corner slack report that flow/final_corners.tcl writes in the final stage:
//   corner slow
//   worst slack max 1.2345
//   worst slack min 0.1234
// and the same for each further corner. Every corner needs exactly one max and one min line; a
// line that fits neither form, a number that is not finite, a slack of 1e6 ns or more (nothing
// constrained), a repeated corner or an empty file throws, naming the file and line.
std::vector<CornerSlack> parse_corner_slack(std::istream& in, const std::string& source);
std::vector<CornerSlack> read_corner_slack(const std::string& path);

// Worst setup and hold over the named corners, each of which must be present.
CornerSlack worst_of(const std::vector<CornerSlack>& corners, const std::vector<std::string>& names);

// Violations left by the detailed router: the integer value of the key
// "detailedroute__route__drc_errors" in the route stage's metrics JSON (5_2_route.json), at its last
// appearance (the router runs again after an antenna repair). The value must be a whole
// non-negative number.
long parse_route_violations(std::istream& in, const std::string& source);
long read_route_violations(const std::string& path);

}  // namespace flowreport
