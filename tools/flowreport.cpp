// Readers of the flow's slack and routing reports
#include "flowreport.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace flowreport {

namespace {

std::string where(const std::string& source, int line) {
    return source + ":" + std::to_string(line);
}

// Whole-string number; anything left over, or a value that is not finite, fails
bool to_number(const std::string& text, double& value) {
    if (text.empty()) return false;
    char* end = nullptr;
    errno = 0;
    value = std::strtod(text.c_str(), &end);
    return errno == 0 && *end == '\0' && std::isfinite(value);
}

std::vector<std::string> words(const std::string& line) {
    std::istringstream s(line);
    std::vector<std::string> out;
    std::string w;
    while (s >> w) out.push_back(w);
    return out;
}

std::ifstream open(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error(path + ": cannot be read");
    return in;
}

}  // namespace

std::vector<CornerSlack> parse_corner_slack(std::istream& in, const std::string& source) {
    std::vector<CornerSlack> out;
    std::vector<int> seen_max, seen_min;
    std::string line;
    int n = 0;
    while (std::getline(in, line)) {
        ++n;
        const auto w = words(line);
        if (w.empty()) continue;

        if (w.size() == 2 && w[0] == "corner") {
            for (const auto& c : out)
                if (c.corner == w[1]) throw Error(where(source, n) + ": corner " + w[1] + " repeated");
            out.push_back({w[1], 0, 0});
            seen_max.push_back(0);
            seen_min.push_back(0);
            continue;
        }

        if (w.size() == 4 && w[0] == "worst" && w[1] == "slack" && (w[2] == "max" || w[2] == "min")) {
            if (out.empty()) throw Error(where(source, n) + ": slack before any corner line");
            double value = 0;
            if (!to_number(w[3], value)) throw Error(where(source, n) + ": garbled slack '" + w[3] + "'");
            // OpenSTA reports 1e30 when nothing is constrained
            if (std::fabs(value) >= 1e6) throw Error(where(source, n) + ": no constrained path (" + w[3] + ")");
            const bool setup = (w[2] == "max");
            int& seen = setup ? seen_max.back() : seen_min.back();
            if (seen) throw Error(where(source, n) + ": second '" + w[2] + "' slack for corner " + out.back().corner);
            seen = 1;
            (setup ? out.back().setup : out.back().hold) = value;
            continue;
        }

        throw Error(where(source, n) + ": unexpected line '" + line + "'");
    }

    if (out.empty()) throw Error(source + ": no corner in the report");
    for (std::size_t k = 0; k < out.size(); ++k) {
        if (!seen_max[k]) throw Error(source + ": corner " + out[k].corner + " has no setup (max) slack");
        if (!seen_min[k]) throw Error(source + ": corner " + out[k].corner + " has no hold (min) slack");
    }
    return out;
}

std::vector<CornerSlack> read_corner_slack(const std::string& path) {
    auto in = open(path);
    return parse_corner_slack(in, path);
}

CornerSlack worst_of(const std::vector<CornerSlack>& corners, const std::vector<std::string>& names) {
    if (names.empty()) throw Error("no corner asked for");
    CornerSlack worst{"worst", 0, 0};
    bool first = true;
    for (const auto& name : names) {
        const CornerSlack* found = nullptr;
        for (const auto& c : corners)
            if (c.corner == name) found = &c;
        if (!found) throw Error("corner " + name + " is missing from the slack report");
        if (first || found->setup < worst.setup) worst.setup = found->setup;
        if (first || found->hold < worst.hold) worst.hold = found->hold;
        first = false;
    }
    return worst;
}

long parse_route_violations(std::istream& in, const std::string& source) {
    const std::string key = "\"detailedroute__route__drc_errors\"";
    std::stringstream buffer;
    buffer << in.rdbuf();
    const std::string text = buffer.str();
    if (text.find_first_not_of(" \t\r\n") == std::string::npos) throw Error(source + ": empty file");

    // The stage routes again after an antenna repair and logs the key once for each pass; the
    // last pass is the routed design.
    const auto at = text.rfind(key);
    if (at == std::string::npos) throw Error(source + ": no " + key);

    std::size_t pos = text.find_first_not_of(" \t\r\n", at + key.size());
    if (pos == std::string::npos || text[pos] != ':') throw Error(source + ": no value after " + key);
    pos = text.find_first_not_of(" \t\r\n", pos + 1);
    const auto end = (pos == std::string::npos) ? pos : text.find_first_of(",}\r\n \t", pos);
    const std::string value = (pos == std::string::npos) ? "" : text.substr(pos, end - pos);

    double number = 0;
    if (!to_number(value, number) || number < 0 || number != std::floor(number))
        throw Error(source + ": garbled violation count '" + value + "'");
    return static_cast<long>(number);
}

long read_route_violations(const std::string& path) {
    auto in = open(path);
    return parse_route_violations(in, path);
}

}  // namespace flowreport
