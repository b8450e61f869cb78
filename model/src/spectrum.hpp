// Phase spectrum of a sampled output phase: Welch's average of Hann-windowed periodograms.
#pragma once
#include <cstddef>
#include <functional>
#include <random>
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

// A real Gaussian sequence of n samples (a power of two) at fs whose one-sided PSD is psd(f):
// each bin k (0 < k < n/2) gets a complex Gaussian of E|X_k|^2 = n fs psd(f_k) / 2 and its
// mirror, the inverse FFT is the sequence (variance = the PSD's integral to fs/2; no DC bin).
// The sequence is periodic in n: its lowest frequency is fs / n.
std::vector<double> colored_noise(const std::function<double(double)>& psd, double fs, size_t n,
                                  std::mt19937_64& rng);

}  // namespace lomvar
