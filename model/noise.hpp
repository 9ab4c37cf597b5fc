// Phase-noise estimate of the locked loop from the ring's impulse sensitivity and .noise decks.
#pragma once

#include "fit.hpp"
#include "model.hpp"

#include <string>
#include <vector>

namespace mallard {

// Sources in the order of phase_noise.txt's columns after freq_hz and total
extern const std::vector<std::string> kNoiseSources;

struct PhaseNoise {
    std::vector<double> freq;                 // Hz, 10 points a decade, 1 kHz..100 MHz
    std::vector<std::vector<double>> s_phi;   // rad^2/Hz at the output, after the loop, by source
    std::vector<double> ring_free;            // rad^2/Hz, the free-running ring (ring column before the loop)
    double k_i_hz_per_a = 0;                  // ring gain to a current into ictl
    double isf_linearity = 0;                 // 2q kick against twice the 1q sensitivity there, minus 1
    double isf_symmetry = 0;                  // rms of Gamma_n1(x) - Gamma_p1(x + 1/2) over rms Gamma_p1
    double gamma_rms = 0, gamma_dc = 0;       // rad/C at p1
    std::vector<std::pair<std::string, double>> deck_seconds;
};

// Runs the noise decks at the locked point (band, vint; vprop = vcm) for output frequency fout and
// ratio n, and shapes every source by the loop. Throws FitError when a deck fails or a figure is missing.
PhaseNoise phase_noise(const FitSetup& setup, const Params& p, const LoopPoint& op, double fout, int n,
                       int code_int, int code_prop);

// Single-sideband table (dBc/Hz) as written to phase_noise.txt: header `freq_hz total <sources>`.
std::string phase_noise_table(const PhaseNoise& pn);

}  // namespace mallard
