// Charge balance, correction sign and ring count in a loop record (product code; tests in tests/test_balance.cpp)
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


struct Correction {
    double slope;         // step of the held voltage per comparison against the phase error (V/s)
    double slope_sigma;   // its standard error from the fit's residuals (V/s)
    double err_range;     // largest minus smallest phase error fitted (s)
    std::size_t pairs;    // comparisons fitted
};

// The integral pump's net charge in each comparison of the series is read as the step of C1's voltage v
// between samples taken `quiet` before that reference edge and before the next, as in the charge
// balance. The step is fitted against the phase error by least squares over the comparisons with
// t_from <= t_ref <= t_to. The fit only decides when the errors spread over at least min_range and the
// slope is at least `sigmas` standard errors from zero; otherwise, as on fewer than 5 comparisons, a
// next edge not one period (10% either way) later, a sample outside the record or columns of unequal
// length, it throws meas::Error. A decided negative slope is returned as it is: the caller judges it.
Correction correction_slope(const std::vector<double>& t, const std::vector<double>& v,
                        const std::vector<meas::PhasePoint>& series, double period, double quiet, double t_from,
                        double t_to, double min_range, double sigmas);

struct Drift {
    double slope;         // least-squares slope of the held voltage per reference cycle (V)
    double mean;          // mean of the samples (V)
    std::size_t samples;
};

// C1's voltage v sampled `quiet` before each of the last n reference edges of the series that come
// before t_end, where the pumps are off, and its least-squares slope against the edge's time in
// reference periods. Throws meas::Error on n < 3, fewer than n edges, neighbouring edges not one period
// (10% either way) apart, a sample outside the record or columns of unequal length.
Drift held_drift(const std::vector<double>& t, const std::vector<double>& v,
                 const std::vector<meas::PhasePoint>& series, double period, double quiet, double t_end,
                 std::size_t n);

// Ring cycles in each divided period: the clock's rising edges t with start < t <= end between
// neighbouring rising divided edges, over the divided edges inside [t0, t1].
struct Count {
    std::size_t periods;  // divided periods judged
    std::size_t wrong;    // periods whose count is not `expected`
    int lowest, highest;  // smallest and largest count seen
};
// Throws meas::Error on fewer than `min_periods` divided periods, or a clock whose rising edges do not
// reach from before the first divided edge to the last.
Count ring_count(const std::vector<double>& clk_rising, const std::vector<double>& div_rising, double t0,
                 double t1, int expected, std::size_t min_periods);

}  // namespace balance
