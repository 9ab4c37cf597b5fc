// Phase-noise estimate of the locked loop from the ring's impulse sensitivity and .noise decks.
#pragma once

#include "fit.hpp"
#include "model.hpp"

#include <map>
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
    double isf_linearity = 0;                 // largest 2q/1q difference over the 1q ISF's rms (kick_linearity)
    double isf_symmetry = 0;                  // rms of Gamma_n1(x) - Gamma_p1(x + 1/2) over rms Gamma_p1
    double gamma_rms = 0, gamma_dc = 0;       // rad/C at p1
    std::vector<std::pair<std::string, double>> deck_seconds;
};

// One noise run's density squared (A^2/Hz through a 1 Ohm sense), with log-log interpolation clamped
// at the ends; white() is the level at the top of the sweep (1 GHz), where flicker has died out.
struct NoiseSpectrum {
    std::vector<double> f, s;
    double at(double x) const;
    double white() const { return s.back(); }
};

// Per-device noise table (wrdata of the density plot after `noise ... 1`) summed by instance: a
// device counts for the first group whose instance name (".x<name>.") it holds. Throws when the
// devices do not add up to onoise_spectrum within 2%.
std::map<std::string, NoiseSpectrum> noise_by_instance(const std::string& path,
                                                       const std::map<std::string, std::string>& groups);

// A kick's effect on the edges around its centre tc: least squares of t = a_pol + b m + c m^2 + D [after]
// over the rising and falling edges from 1.9 periods before to 0.1 before, and from 2 to 3.8 periods
// after (m the edge's period count from the kick, a_pol one for each polarity, c a drifting period).
// D > 0 is a later edge, a phase lag; period is b at the kick.
struct KickShift {
    double delay = 0, period = 0;  // s
};
KickShift kick_shift(const std::vector<double>& rise, const std::vector<double>& fall, double tc, double period);

// Kick spacing (periods) that brings the phase step between successive kicks back to the fractional
// part of `spacing`: x holds each kick's phase in [0, 1) in the order they were given, one spacing apart.
double respaced_kicks(const std::vector<double>& x, double spacing);

// One kick's result: the node it went into, its phase x in [0, 1) and Gamma = dphi / q (rad/C).
struct KickPoint {
    std::string node;
    double x = 0, gamma = 0;
};

// Linearity of the kicks: the 2q train lands at the 1q train's phases, and each 2q kick's Gamma (its
// phase shift halved) is set against its 1q pair's. The 1q value is carried to the 2q kick's phase
// along its node's 1q curve (periodic, linear between kicks), so a small walk between the trains does
// not count. share = the largest |Gamma_2q - Gamma_1q| over rms, at pair `worst`. Throws FitError
// when the trains differ in length or node order, a pair's phases differ by more than max_dx, a value
// is not finite, x is outside [0, 1), a node has fewer than three kicks, or rms is not positive.
struct KickLinearity {
    double share = 0;
    std::size_t worst = 0;
};
KickLinearity kick_linearity(const std::vector<KickPoint>& once, const std::vector<KickPoint>& twice, double rms,
                             double max_dx = 0.03);

// Runs the noise decks at the locked point (band, vint; vprop = vcm) for output frequency fout and
// ratio n, and shapes every source by the loop. Throws FitError when a deck fails or a figure is missing.
PhaseNoise phase_noise(const FitSetup& setup, const Params& p, const LoopPoint& op, double fout, int n,
                       int code_int, int code_prop);

// Single-sideband table (dBc/Hz) as written to phase_noise.txt: header `freq_hz total <sources>`.
std::string phase_noise_table(const PhaseNoise& pn);

}  // namespace mallard
