// Integrated jitter from a single-sideband phase-noise table (product code; tests in tests/test_jitter.cpp)
#pragma once

// Table format: whitespace-separated, one header line of column names (the first is `freq_hz`),
// then one row per offset frequency in Hz, strictly ascending; the other columns are L(f) in dBc/Hz,
// single sideband. Every function throws meas::Error on bad input.

#include "meas.hpp"

#include <istream>
#include <string>
#include <vector>

namespace meas {

// A phase-noise table is read as a wrdata table whose first column is freq_hz (meas::parse_columns),
// with frequencies positive and strictly ascending.
using PhaseNoiseTable = Table;

PhaseNoiseTable read_phase_noise(const std::string& path);
PhaseNoiseTable parse_phase_noise(std::istream& in, const std::string& source);

// Integral of 10^(L/10) over [f1, f2] (rad^2 single sideband), L interpolated as a straight line in
// log-log between rows. The table must cover [f1, f2]; frequencies must be positive and ascending.
double integrate_ssb(const std::vector<double>& freq, const std::vector<double>& l_dbc, double f1, double f2);

// RMS jitter (s) at carrier f0 from L(f) over [f1, f2]:
//   sigma_t = sqrt(2 * integral of 10^(L/10) df) / (2 pi f0)
// The factor 2 turns the single-sideband L into the phase spectrum S_phi = 2 L.
double rms_jitter(const std::vector<double>& freq, const std::vector<double>& l_dbc, double f0,
                  double f1 = 10e3, double f2 = 20e6);

}  // namespace meas
