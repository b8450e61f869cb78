#include "spectrum.hpp"

#include <cmath>
#include <complex>
#include <stdexcept>

namespace lomvar {

static void fft(std::vector<std::complex<double>>& a) {
    size_t n = a.size();
    for (size_t i = 1, j = 0; i < n; ++i) {
        size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(a[i], a[j]);
    }
    for (size_t len = 2; len <= n; len <<= 1) {
        double ang = -2.0 * M_PI / double(len);
        std::complex<double> wl(std::cos(ang), std::sin(ang));
        for (size_t i = 0; i < n; i += len) {
            std::complex<double> w(1.0);
            for (size_t k = 0; k < len / 2; ++k) {
                auto u = a[i + k], v = a[i + k + len / 2] * w;
                a[i + k] = u + v;
                a[i + k + len / 2] = u - v;
                w *= wl;
            }
        }
    }
}

Spectrum welch(const std::vector<double>& x, double fs, size_t nseg) {
    if (nseg < 16 || (nseg & (nseg - 1)) || x.size() < nseg)
        throw std::runtime_error("welch: bad segment length");
    std::vector<double> win(nseg);
    double wss = 0;
    for (size_t i = 0; i < nseg; ++i) {
        win[i] = 0.5 - 0.5 * std::cos(2.0 * M_PI * double(i) / double(nseg));
        wss += win[i] * win[i];
    }
    Spectrum s;
    s.f_hz.resize(nseg / 2 + 1);
    s.s_phi.assign(nseg / 2 + 1, 0.0);
    for (size_t k = 0; k <= nseg / 2; ++k) s.f_hz[k] = fs * double(k) / double(nseg);
    int count = 0;
    std::vector<std::complex<double>> a(nseg);
    for (size_t start = 0; start + nseg <= x.size(); start += nseg / 2) {
        // remove the segment's line (least squares)
        double sx = 0, sy = 0, sxx = 0, sxy = 0, n = double(nseg);
        for (size_t i = 0; i < nseg; ++i) {
            double t = double(i), y = x[start + i];
            sx += t; sy += y; sxx += t * t; sxy += t * y;
        }
        double b = (n * sxy - sx * sy) / (n * sxx - sx * sx), a0 = (sy - b * sx) / n;
        for (size_t i = 0; i < nseg; ++i)
            a[i] = (x[start + i] - a0 - b * double(i)) * win[i];
        fft(a);
        for (size_t k = 0; k <= nseg / 2; ++k) {
            double p = std::norm(a[k]) / (fs * wss);
            if (k != 0 && k != nseg / 2) p *= 2.0;   // one-sided
            s.s_phi[k] += p;
        }
        ++count;
    }
    for (auto& v : s.s_phi) v /= count;
    return s;
}

std::vector<double> colored_noise(const std::function<double(double)>& psd, double fs, size_t n,
                                  std::mt19937_64& rng) {
    if (n < 16 || (n & (n - 1))) throw std::runtime_error("colored_noise: n not a power of two");
    std::vector<std::complex<double>> a(n, 0.0);
    for (size_t k = 1; k < n / 2; ++k) {
        double amp = std::sqrt(double(n) * fs * psd(fs * double(k) / double(n)) / 2.0 / 2.0);
        double re = std::normal_distribution<double>(0.0, 1.0)(rng);
        double im = std::normal_distribution<double>(0.0, 1.0)(rng);
        a[k] = std::complex<double>(amp * re, amp * im);
        a[n - k] = std::conj(a[k]);
    }
    // inverse transform: conj(fft(conj(X))) / n
    for (auto& v : a) v = std::conj(v);
    fft(a);
    std::vector<double> x(n);
    for (size_t i = 0; i < n; ++i) x[i] = a[i].real() / double(n);
    return x;
}

double integrate(const Spectrum& s, double f1, double f2) {
    double sum = 0;
    for (size_t k = 1; k < s.f_hz.size(); ++k) {
        double a = s.f_hz[k - 1], b = s.f_hz[k];
        if (b <= f1 || a >= f2) continue;
        double lo = std::max(a, f1), hi = std::min(b, f2);
        // linear in each bin
        auto at = [&](double f) { return s.s_phi[k - 1] + (s.s_phi[k] - s.s_phi[k - 1]) * (f - a) / (b - a); };
        sum += 0.5 * (at(lo) + at(hi)) * (hi - lo);
    }
    return sum;
}

}  // namespace lomvar
