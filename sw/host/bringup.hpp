// The C bring-up sequence run against the loop model.
#pragma once

#include "model.hpp"

#include <string>
#include <vector>

namespace mallard {

struct BringupStep {
    std::string name;
    std::string result;   // the driver's error name, "ok" when the step passed
    std::string detail;   // what the step read back, where it reads something
    bool passed = false;
    double t_us = 0;      // model time at the end of the step
};

// Reset, an invalid ratio refused, ratio 15, band search and lock, the range and band read, the same pair
// written in manual mode and locked, range 3 refused, back to the search, 15 -> 16 -> 15 with lock each
// time, then a lost reference seen and recovered. Every step runs even after a failed one.
// Throws when the model itself fails.
std::vector<BringupStep> run_bringup(const Params& params);

// Failed steps of run_bringup (model.bringup_failures).
int bringup_failures(const Params& params);

}  // namespace mallard
