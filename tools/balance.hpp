// Charge balance of the integral path in a loop record (product code; tests in tests/test_balance.cpp)
#pragma once

#include "meas.hpp"

#include <cstddef>
#include <vector>

namespace balance {

struct Result {
    double offset;        // phase error at which the held voltage stops moving (s)
    double slope;         // its step per reference cycle against the phase error (V/s), > 0
    std::size_t pairs;    // comparisons in the fit
};

// The integral pump's charge per comparison is read from C1's voltage v, sampled `quiet` before each
// reference edge of the series and again before the next one; a comparison with a positive error (the
// divided edge late) must raise v. The step is fitted against the error by least squares over the
// comparisons at or after t_from whose |error| is at most max_err, and its zero is the offset. It is
// independent of C1 and of how far the loop has settled. Throws meas::Error on fewer than 10 such
// comparisons, a sample outside the record, t and v of unequal length, a next edge not one period
// (10% either way) later, or a slope that is not positive.
Result charge_balance(const std::vector<double>& t, const std::vector<double>& v,
                      const std::vector<meas::PhasePoint>& series, double period, double quiet, double t_from,
                      double max_err);

}  // namespace balance
