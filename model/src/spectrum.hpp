// Phase spectrum of a sampled output phase: Welch's average of Hann-windowed periodograms.
#pragma once
#include <cstddef>
#include <vector>

namespace lomvar {

struct Spectrum {
    std::vector<double> f_hz;     // bin frequencies
    std::vector<double> s_phi;    // one-sided S_phi(f), rad^2/Hz; L(f) = S_phi / 2
};

// x: phase in rad sampled at fs; segments of nseg (a power of two), half overlapped; each
// segment's linear trend is removed first (the phase of a free-running offset).
Spectrum welch(const std::vector<double>& x, double fs, size_t nseg);

// integral of S_phi from f1 to f2 (trapezoids over the bins inside), rad^2
double integrate(const Spectrum& s, double f1, double f2);

}  // namespace lomvar
