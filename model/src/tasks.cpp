// The model's tasks. Run lengths are counts of reference cycles (T = 4 ns); seeds are fixed.
#include "tasks.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <sys/stat.h>
#include <tuple>
#include <vector>

#include "loop.hpp"
#include "spectrum.hpp"
#include "tables.hpp"

namespace lomvar {

namespace {

constexpr double FREF = 250e6;

// ---------------------------------------------------------------- printing
std::string g_prefix;   // "preset_" when the table rows come from the model, not the logic
void figure(const std::string& name, double v) {
    std::printf("%s%s = %.6g\n", g_prefix.c_str(), name.c_str(), v);
    std::fflush(stdout);
}
void progress(const std::string& s) { std::fprintf(stderr, "model: %s\n", s.c_str()); }

// Every noise source on: the ring's thermal and flicker FM, the reference's phase noise and
// vreg's noise (the regulator's and vref's) through the ring's supply gain.
void all_noise_on(Loop& L) { L.noise.thermal = L.noise.flicker = L.noise.reference = L.noise.regulator = true; }

// ---------------------------------------------------------------- run lengths (ref cycles)
constexpr long CAL_MAX = 3'000'000;          // start-up, 12 ms at most (plan: about 3.5 ms), polled every 1,000
constexpr long LOCK_MAX = 2'500;             // 10 us for a relock to be counted
constexpr long RESEARCH_MAX = 250'000;       // 1 ms: lock after a re-search
constexpr long SETTLE = 1'000;
constexpr long RAMP = 250'000;               // 1 ms
constexpr long SUPPLY_HOLD = 25'000;         // 100 us at each supply level
constexpr size_t JIT_SAMPLES = 1u << 18;     // 1.05 ms of output phase
constexpr size_t JIT_SEG = 1u << 16;         // 3.8 kHz bins
constexpr double MOD_AMP_PS = 20.0;          // reference phase modulation, 2.8 TDC steps at tt
constexpr int MON_WINDOW = 2048;

// ---------------------------------------------------------------- logic helpers
void check_contract_map(Loop& L) {
    unsigned ctrl = L.read(reg::CTRL), tsel = L.read(reg::TSEL), ratio = L.read(reg::RATIO);
    if (ctrl != 0x0010 || (tsel & 0x1F) != 20 || (ratio & 0x1F) != 20) {
        char b[256];
        std::snprintf(b, sizeof b,
                      "the Verilated lomvar_core does not hold the contract's register map after reset "
                      "(CTRL 0x%04x, expected 0x0010; TSEL 0x%04x and RATIO 0x%04x, expected 20)",
                      ctrl, tsel, ratio);
        throw std::runtime_error(b);
    }
}

void wait_lock(Loop& L, long max_cycles, const std::string& what) {
    if (L.locked()) return;
    if (!L.run_until([&] { return L.locked(); }, max_cycles))
        throw std::runtime_error("no lock " + what);
}

// Write RATIO and return the relock time in ns (RATIO write to the `locked` port's rise), or
// a negative number if it did not lock within max_cycles.
double change_ratio(Loop& L, int n, long max_cycles) {
    L.write(reg::RATIO, unsigned(n));
    double tw = L.t_last_write();
    long r1 = L.lock_rises();   // a rise in the write's own evaluation does not count
    bool ok = L.run_until([&] { return L.lock_rises() > r1 && L.locked(); }, max_cycles);
    if (!ok) return -1;
    return (L.t_lock_rise() - tw) * 1e-3;
}

// Run at ratio n, locked: a ratio change if needed.
void go_to_ratio(Loop& L, int n) {
    if (L.ratio() == n) { wait_lock(L, RESEARCH_MAX, "at N = " + std::to_string(n)); return; }
    if (change_ratio(L, n, RESEARCH_MAX) < 0) throw std::runtime_error("no lock at N = " + std::to_string(n));
}

// a relock that never came: a figure that fails any relock limit
constexpr double UNLOCKED_NS = 1e9;

std::string state_text(Loop& L) {
    char b[160];
    std::snprintf(b, sizeof b, "STATUS 0x%04x FAULTS 0x%04x LIVE 0x%04x INTEG 0x%04x E_RB 0x%04x",
                  L.read(reg::STATUS), L.read(reg::FAULTS), L.read(reg::LIVE), L.read(reg::INTEG),
                  L.read(reg::E_RB));
    return b;
}

std::string join(const std::string& dir, const std::string& f) { return dir + "/" + f; }

// ---------------------------------------------------------------- calibration
struct Calibrated {
    std::string file;
    Loop::State st;
    double t_cal_us = 0;
    unsigned bandfail = 0;
};

Calibrated calibrate(Loop& L, const Options& opt) {
    L.reset();
    check_contract_map(L);
    L.write(reg::RATIO, 20);
    L.write(reg::CTRL, reg::RUN | reg::CAL | reg::TRACK);
    double t0 = L.t_ps();
    progress("calibrating (the logic's start-up: band search and gain normalization, N = 10..20)");
    bool done = false;
    // each ratio's measured values, taken from MEAS as its calibration stores them (MEAS holds
    // the last calibration's only); a ratio's calibration takes about 300 us, a poll 4 us
    Loop::Meas meas_of[21] = {};
    for (long k = 0; k < CAL_MAX && !done; k += 1000) {
        L.run_cycles(1000);
        Loop::Meas m = L.meas();
        if (m.n_full >= 10 && m.n_full <= 20) meas_of[m.n_full] = m;
        unsigned st = L.read(reg::STATUS);
        done = (st & reg::ST_CAL_DONE) && !(st & reg::ST_CALIBRATING);
    }
    if (!done) throw std::runtime_error("calibration did not finish within 12 ms (STATUS.calibration done never set)");
    Calibrated c;
    c.t_cal_us = (L.t_ps() - t0) * 1e-6;
    c.bandfail = L.read(reg::BANDFAIL) & 0x7FF;
    // the table the logic stored, with its measured K_fine, G and tau
    {
        std::ofstream o(join(opt.out, "cal_table.csv"));
        o << "n,coarse,fine,kp,ki,offset,kfine_count,g,tau_ps,fine_cal\n";
        for (int n = 10; n <= 20; ++n) {
            L.write(reg::TSEL, unsigned(n));
            unsigned co = L.read(reg::COARSE), fi = L.read(reg::FINE), kp = L.read(reg::KP),
                     ki = L.read(reg::KI), of = L.read(reg::OFFSET);
            const Loop::Meas& mo = meas_of[n];
            unsigned meas[4] = {mo.kc, mo.g, mo.tau, mo.fcal};
            o << n << "," << (co & 63) << "," << (fi & 63) + ((fi >> 8) & 255) / 256.0 << "," << kp / 4096.0 << ","
              << ki / 65536.0 << "," << int16_t(of) / 256.0 << "," << meas[0] << "," << meas[1] / 4096.0 << ","
              << meas[2] / 256.0 << "," << meas[3] / 256.0 << "\n";
        }
        L.write(reg::TSEL, 20);
    }
    {
        char b[200];
        std::snprintf(b, sizeof b, "calibration done after %.0f us: STATUS 0x%04x FAULTS 0x%04x BANDFAIL 0x%03x LIVE 0x%04x",
                      c.t_cal_us, L.read(reg::STATUS), L.read(reg::FAULTS), c.bandfail, L.read(reg::LIVE));
        progress(b);
    }
    wait_lock(L, 10 * LOCK_MAX, "at N = 20 after calibration");
    L.run_cycles(SETTLE);
    c.file = join(opt.out, "cal.vlt");
    c.st = L.save(c.file);
    return c;
}

// The sampled loop. Divided edge k gives e_k; the ckr edge a reference cycle later (at
// (k + 1 + a) T, a = ckr's delay after the reference rise in periods) takes the new code, whose
// frequency step moves divided edge k + 2 by (1 - a) of a cycle's worth and every later one by a
// whole one:
//     P(z) = G z^-2 ((1 - a) + a z^-1) / (1 - z^-1),   L = (Kp + Ki / (1 - z^-1)) P,   H = L / (1 + L).
// a = 1/2 + (retime_cycles + 1/2) / N + retime_delay / T (the mean wait for the first DCO edge is
// half a DCO cycle).
double ckr_delay_periods(const Corner& c, int n) {
    return 0.5 + (c.retime_cycles + 0.5) / n + c.retime_delay_ps / T_REF_PS;
}

double sampled_loop_db(double g, double kp, double ki, double f, double a) {
    std::complex<double> zi = std::polar(1.0, -2 * M_PI * f / FREF);
    std::complex<double> p = g * zi * zi * ((1.0 - a) + a * zi) / (1.0 - zi);
    std::complex<double> l = (kp + ki / (1.0 - zi)) * p;
    return 20 * std::log10(std::abs(l / (1.0 + l)));
}

double design_bw_hz(double g, double kp, double ki, double a) {
    for (double f = 1e5; f < 1.2e8; f *= 1.002)
        if (sampled_loop_db(g, kp, ki, f, a) < -3.0103) return f;
    return 1.2e8;
}

// One table row as the plan's calibration means it (section 4), from the corner's tables:
// the band is the highest coarse code still fast at fine k_s = 11 (the logic's band search,
// rtl/band_search.sv); the lock code k solves
// f(c, k) = N fref; K_fine = -df/dk there; G = K_fine / (N fref^2 tau); at zeta = 1.2
// (continuous-time type-II loop) Ki = (w_n / fref)^2 / G, Kp = 2 zeta sqrt(Ki / G), with w_n set
// so that the sampled loop (design_bw_hz) has its -3 dB point at 10 MHz; offset = k - k' with
// f(c + 1, k') = f(c, k).
struct Row { int c = 0; double k = 0, kf = 0, g = 0, kp = 0, ki = 0, off = 0; };

Row design_row(const Corner& corner, const Env& e0, int n) {
    auto f = [&](int c, double k) {
        int k0 = std::clamp(int(std::floor(k)), 0, 62);
        double w = k - k0;
        return corner.dco_f(c, k0, e0) * (1 - w) + corner.dco_f(c, k0 + 1, e0) * w;   // extrapolates outside
    };
    auto solve = [&](int c, double target) {
        double lo = -20, hi = 83;
        for (int i = 0; i < 60; ++i) {
            double mid = 0.5 * (lo + hi);
            (f(c, mid) > target ? lo : hi) = mid;
        }
        return 0.5 * (lo + hi);
    };
    Row r;
    const double zeta = 1.2, wn = 2 * M_PI * 10e6 / 2.81;
    double target = n * FREF;
    for (int cc = 0; cc < 64; ++cc) if (corner.dco_f(cc, 11, e0) >= target) r.c = cc;
    r.k = std::clamp(solve(r.c, target), 0.0, 63.0);
    r.kf = (f(r.c, r.k - 2) - f(r.c, r.k + 2)) / 4;
    r.g = r.kf / (n * FREF * FREF * corner.tdc_tau_ps * 1e-12);
    double scale = 1.0, lo = 0.2, hi = 1.5;
    for (int i = 0; i < 30; ++i) {
        scale = 0.5 * (lo + hi);
        double w = wn * scale, ki_t = (w / FREF) * (w / FREF) / r.g;
        (design_bw_hz(r.g, 2 * zeta * std::sqrt(ki_t / r.g), ki_t, ckr_delay_periods(corner, n)) > 10e6 ? hi : lo) = scale;
    }
    double w = wn * scale;
    r.ki = (w / FREF) * (w / FREF) / r.g;
    r.kp = 2 * zeta * std::sqrt(r.ki / r.g);
    r.off = r.c < 63 ? r.k - solve(r.c + 1, f(r.c, r.k)) : 0.0;
    return r;
}

void write_row(Loop& L, int n, const Row& r) {
    int ki_i = int(std::floor(r.k));
    int fr = std::min(255, int(std::lround((r.k - ki_i) * 256)));
    L.write(reg::TSEL, unsigned(n));
    L.write(reg::COARSE, unsigned(r.c));
    L.write(reg::FINE, unsigned((fr << 8) | ki_i));
    L.write(reg::KP, unsigned(std::lround(r.kp * 4096)));
    L.write(reg::KI, unsigned(std::lround(r.ki * 65536)));
    L.write(reg::OFFSET, unsigned(int(std::lround(r.off * 256)) & 0xFFFF));
}

// Preset start (cal = 0) with every row from design_row, then run at N = 20.
Calibrated preset_start(Loop& L, const Options& opt, const Corner& corner) {
    L.reset();
    check_contract_map(L);
    std::ofstream o(join(opt.out, "preset_table.csv"));
    o << "n,coarse,fine,kfine_mhz,g,kp,ki,offset\n";
    for (int n = 10; n <= 20; ++n) {
        Row r = design_row(corner, L.env, n);
        write_row(L, n, r);
        o << n << "," << r.c << "," << r.k << "," << r.kf * 1e-6 << "," << r.g << "," << r.kp << "," << r.ki << ","
          << r.off << "\n";
    }
    L.write(reg::RATIO, 20);
    L.write(reg::CTRL, reg::RUN | reg::TRACK);
    Calibrated c;
    wait_lock(L, 10 * LOCK_MAX, "at N = 20 from the preset start");
    L.run_cycles(SETTLE);
    c.file = join(opt.out, "preset.vlt");
    c.st = L.save(c.file);
    return c;
}

void restore(Loop& L, const Calibrated& c, const Corner& corner) {
    L.restore(c.file, c.st);
    Env e;
    e.temp_c = corner.temp_c;
    e.vdd_v = corner.vdd_v;
    L.noise = Noise{};
    L.on_ref_rise = nullptr;
    L.on_sample = nullptr;
    L.on_window = nullptr;
    L.set_modulation(0, 0);
    L.set_env(e);
}

// ---------------------------------------------------------------- bandwidth
struct Bw {
    double bw_mhz = 0, peak_db = 0;
    bool crossed = false;
    std::vector<std::pair<double, std::complex<double>>> h;
};

// Closed-loop transfer from reference phase to output phase by lock-in: the reference edges
// move by m_k = A sin(w (kT - t0)); the output's time deviation at the nominal instants is
// x_k = kT - phi_k T / N; H(fm) = sum x_k e^{-jw(kT-t0)} / sum m_k e^{-jw(kT-t0)} over whole
// periods (at least 8,000 reference cycles a frequency, after 2 periods or 300 cycles to settle).
Bw measure_bw(Loop& L) {
    Noise keep = L.noise;
    // the ring's own noise stays on: it dithers the TDC as on silicon; without it the noiseless
    // loop sits in the TDC's 9 ps zero bin and reads up to +1 dB at 0.5 MHz (a dead zone, not H)
    L.noise.thermal = true;
    L.noise.flicker = true;
    static const int M[] = {500, 250, 125, 80, 50, 40, 32, 25, 20, 16, 13, 10, 8, 6, 5};
    Bw r;
    int N = L.ratio();
    for (int m : M) {
        double fm = FREF / m;
        L.set_modulation(MOD_AMP_PS, fm);
        long k0 = long(std::llround(std::ceil(L.t_ps() / T_REF_PS)));
        long settle = std::max<long>(300, 2 * m);
        long periods = std::max<long>(4, (8000 + m - 1) / m);
        long kstart = k0 + settle, kend = kstart + periods * m;
        std::complex<double> X = 0, R = 0;
        double w = 2.0 * M_PI * fm * 1e-12;
        double t0 = double(k0) * T_REF_PS;
        L.on_sample = [&](long k, double phi) {
            if (k < kstart || k >= kend) return;
            double tk = double(k) * T_REF_PS;
            double x = tk - phi * T_REF_PS / N;
            double mk = MOD_AMP_PS * std::sin(w * (tk - t0));
            std::complex<double> e = std::polar(1.0, -w * (tk - t0));
            X += x * e;
            R += mk * e;
        };
        L.run_cycles(kend - k0 + 2);
        L.on_sample = nullptr;
        r.h.push_back({fm, X / R});
    }
    L.set_modulation(0, 0);
    L.noise = keep;
    r.peak_db = -1e9;
    for (auto& p : r.h) r.peak_db = std::max(r.peak_db, 20 * std::log10(std::abs(p.second)));
    r.bw_mhz = r.h.back().first * 1e-6;
    for (size_t i = 1; i < r.h.size(); ++i) {
        double a = 20 * std::log10(std::abs(r.h[i - 1].second)), b = 20 * std::log10(std::abs(r.h[i].second));
        if (a >= -3.0103 && b < -3.0103) {
            double la = std::log(r.h[i - 1].first), lb = std::log(r.h[i].first);
            r.bw_mhz = std::exp(la + (lb - la) * (-3.0103 - a) / (b - a)) * 1e-6;
            r.crossed = true;
            break;
        }
    }
    return r;
}

void write_bw_csv(const std::string& path, const std::map<int, Bw>& m) {
    std::ofstream o(path);
    o << "n,fm_hz,h_mag_db,h_phase_deg\n";
    for (auto& [n, b] : m)
        for (auto& p : b.h)
            o << n << "," << p.first << "," << 20 * std::log10(std::abs(p.second)) << ","
              << std::arg(p.second) * 180 / M_PI << "\n";
}

// ---------------------------------------------------------------- relock over all 110 pairs
// An Euler circuit of the complete directed graph on N = 10..20 visits every ordered pair once,
// each change starting from the DCO's true phase where the last relock left it.
std::vector<int> euler_circuit(int start) {
    std::map<int, std::vector<int>> out;
    for (int a = 10; a <= 20; ++a)
        for (int b = 20; b >= 10; --b)
            if (a != b) out[a].push_back(b);
    std::vector<int> stack{start}, path;
    while (!stack.empty()) {
        int v = stack.back();
        if (!out[v].empty()) {
            int u = out[v].back();
            out[v].pop_back();
            stack.push_back(u);
        } else {
            path.push_back(v);
            stack.pop_back();
        }
    }
    std::reverse(path.begin(), path.end());
    return path;
}

struct Relock {
    double max_ns = 0;
    std::vector<double> ns;              // every pair's relock time (a time-out counts as LOCK_MAX)
    int timeouts = 0; int pairs = 0; int worst_from = 0, worst_to = 0; bool stuck = false;
    double least() const { return ns.empty() ? 0.0 : *std::min_element(ns.begin(), ns.end()); }
    double median() const {              // the middle pair (the mean of the two middle ones)
        if (ns.empty()) return 0.0;
        std::vector<double> v = ns;
        std::sort(v.begin(), v.end());
        size_t m = v.size() / 2;
        return v.size() % 2 ? v[m] : 0.5 * (v[m - 1] + v[m]);
    }
};

// the relock spread over the pairs: least, median and most
void relock_figures(const std::string& prefix, const Relock& r) {
    figure(prefix + "_min_ns", r.least());
    figure(prefix + "_median_ns", r.median());
    figure(prefix + "_max_ns", r.max_ns);
    figure(prefix + "_timeouts", r.timeouts);
    figure(prefix + "_pairs", r.pairs);
}

Relock relock_all(Loop& L, uint64_t seed, const std::string& label, std::ofstream* csv) {
    Relock r;
    auto path = euler_circuit(L.ratio());
    std::mt19937_64 rng(seed);
    std::uniform_int_distribution<long> dwell(100, 400);
    for (size_t i = 1; i < path.size(); ++i) {
        int from = path[i - 1], to = path[i];
        double ns = change_ratio(L, to, LOCK_MAX);
        ++r.pairs;
        if (ns < 0) {
            ++r.timeouts;
            ns = LOCK_MAX * T_REF_PS * 1e-3;
            if (!L.run_until([&] { return L.locked(); }, RESEARCH_MAX)) {
                // the chain cannot go on: a failing figure, and the rest of the pairs untried
                progress("no lock within 1 ms after the relock " + std::to_string(from) + " -> " + std::to_string(to) +
                         " timed out (" + label + "): " + state_text(L) + "; the chain stops");
                if (csv) *csv << label << "," << from << "," << to << "," << UNLOCKED_NS << "\n";
                r.max_ns = UNLOCKED_NS;
                r.worst_from = from;
                r.worst_to = to;
                r.stuck = true;
                return r;
            }
        }
        if (csv) *csv << label << "," << from << "," << to << "," << ns << "\n";
        r.ns.push_back(ns);
        if (ns > r.max_ns) { r.max_ns = ns; r.worst_from = from; r.worst_to = to; }
        L.run_cycles(dwell(rng));
    }
    return r;
}

// ---------------------------------------------------------------- jitter
struct Jitter { double rms_ps = 0; Spectrum s; };

Jitter jitter_run(Loop& L, const Noise& n) {
    L.noise = n;
    int N = L.ratio();
    L.run_cycles(4000);
    std::vector<double> th;
    th.reserve(JIT_SAMPLES);
    long k0 = -1;
    double phi0 = 0;
    L.on_sample = [&](long k, double phi) {
        if (th.size() >= JIT_SAMPLES) return;
        if (k0 < 0) { k0 = k; phi0 = phi; }
        th.push_back(2.0 * M_PI * ((phi - phi0) - double(N) * double(k - k0)));
    };
    L.run_cycles(long(JIT_SAMPLES) + 2);
    L.on_sample = nullptr;
    L.noise = Noise{};
    if (th.size() < JIT_SAMPLES) throw std::runtime_error("jitter run short of samples");
    Jitter j;
    j.s = welch(th, FREF, JIT_SEG);
    double f0 = N * FREF;
    j.rms_ps = std::sqrt(integrate(j.s, 1e4, 1e8)) / (2.0 * M_PI * f0) * 1e12;
    return j;
}

void write_pn_csv(const std::string& path, const std::vector<std::string>& names, const std::vector<Spectrum>& s) {
    std::ofstream o(path);
    o << "f_hz";
    for (auto& n : names) o << ",L_" << n << "_dbc_hz";
    o << "\n";
    // 20 bins a decade from 10 kHz to 125 MHz, S_phi averaged over the FFT bins in each
    const auto& f = s[0].f_hz;
    for (double lo = 1e4; lo < 1.25e8; lo *= std::pow(10.0, 0.05)) {
        double hi = lo * std::pow(10.0, 0.05);
        std::vector<double> sum(s.size(), 0.0);
        int cnt = 0;
        for (size_t k = 1; k < f.size(); ++k)
            if (f[k] >= lo && f[k] < hi) {
                for (size_t i = 0; i < s.size(); ++i) sum[i] += s[i].s_phi[k];
                ++cnt;
            }
        if (!cnt) continue;
        o << std::sqrt(lo * hi);
        for (size_t i = 0; i < s.size(); ++i) o << "," << 10 * std::log10(sum[i] / cnt / 2.0);
        o << "\n";
    }
}

// ---------------------------------------------------------------- monitor
unsigned mon_count(Loop& L) { return (L.read(reg::MONCNT) >> 12) & 0xF; }

// Runs until the monitor has judged one more window, then 8 reference cycles for its flag to
// reach FAULTS; returns false after max_cycles.
bool next_judgment(Loop& L, long max_cycles) {
    unsigned c0 = mon_count(L);
    if (!L.run_until([&] { return mon_count(L) != c0; }, max_cycles)) return false;
    L.run_cycles(8);
    return true;
}

// One detection trial: races from the onset of a 0.5 % error to FAULTS[5]. The window running at
// the onset is counted only if it flags; 99 = not flagged within 6 windows.
int detect_trial(Loop& L, const Corner& corner, bool held, int sign, long onset_offset) {
    unsigned ctrl = held ? (reg::RUN | reg::MANUAL) : reg::RUN;   // tracking off in both
    L.write(reg::CTRL, ctrl);
    L.run_cycles(3 * SETTLE);
    L.write(reg::CTRL, ctrl | reg::CLEAR);
    if (!next_judgment(L, 3 * MON_WINDOW)) throw std::runtime_error("monitor judged no window in 3 windows");
    L.run_cycles(onset_offset);
    if (L.read(reg::FAULTS) & reg::F_MONITOR) throw std::runtime_error("monitor flagged before the error was applied");
    // the error: the DCO scaled so that the reachable end (loop closed: the fine end the code
    // runs to; held: the held code) misses N fref by 0.5 %
    Env e = L.env;
    double target = L.ratio() * FREF * (1.0 - sign * 0.005);
    int end_code = held ? L.fine() : (sign > 0 ? 0 : 63);
    e.fscale = target / corner.dco_f(L.coarse(), end_code, L.env);
    L.set_env(e);
    for (int j = 1; j <= 6; ++j) {
        if (!next_judgment(L, 2 * MON_WINDOW)) throw std::runtime_error("monitor stopped judging windows");
        if (L.read(reg::FAULTS) & reg::F_MONITOR) return (j == 1 || onset_offset == 0) ? j : j - 1;
    }
    return 99;
}

// ---------------------------------------------------------------- monitor characterization
// (task monchar; model/README.md, "monchar"). Every window the monitor takes is seen through
// Loop::on_window: judged with its count, or discarded. A judged count outside 2,043..2,053
// is a flag (freq_monitor); the first one of each trial is checked against FAULTS[5].
constexpr int MC_LO = 2043, MC_HI = 2053;
const std::vector<double> MC_GRID = {0.05, 0.1, 0.2, 0.25, 0.3, 0.4, 0.5, 1.0, 2.0};   // |error| in %
const std::vector<double> MC_GRID_QUICK = {0.2, 0.3, 0.5};                            // --quick (ctest)
constexpr int MC_ONSETS = 8;          // onsets spread over a window, seeded
constexpr int MC_JUDGE = 5;           // complete judged windows after the onset's window
constexpr int MC_NEVER = 99;          // races to flag: none within the trial's windows
constexpr long MC_FALSE_CHG = 1024;   // judged windows with ratio changes (every 16th)
constexpr long MC_FALSE_FIXED = 192;  // judged windows at each of N = 10, 15, 20, no change

bool mc_flag(unsigned count) { return int(count) < MC_LO || int(count) > MC_HI; }

struct Win { double t_ps; bool judged; unsigned count; };

// Runs until `n` more windows are judged (or stop() says so after a window); the windows
// (discarded ones too) go to `out`. Throws when no window is judged within max_cycles.
void mc_windows(Loop& L, int n, std::vector<Win>& out, long max_cycles, const std::function<bool()>& stop = nullptr) {
    long j0 = L.windows_judged();
    bool halt = false;
    L.on_window = [&](bool judged, unsigned count) {
        out.push_back({L.t_last_ckr(), judged, count});
        if (stop && stop()) halt = true;
    };
    bool ok = L.run_until([&] { return halt || L.windows_judged() - j0 >= n; }, max_cycles);
    L.on_window = nullptr;
    if (!ok) throw std::runtime_error("monchar: the monitor judged fewer than " + std::to_string(n) + " windows in " +
                                      std::to_string(max_cycles) + " reference cycles");
}

// After a window with a flagging count, FAULTS[5] must follow (the logic's sticky fault).
// The false-flag runs' ratio changes: at the 8th of every 16 judged windows, a seeded N in
// 10..20 other than the running one.
template <class Count>
void ratio_change_at_16th(Loop& L, std::mt19937_64& rng, Count judged, Count& changes) {
    if (judged % 16 != 8) return;
    std::uniform_int_distribution<int> pick(10, 20);
    int n = pick(rng);
    if (n == L.ratio()) n = n == 20 ? 10 : n + 1;
    L.write(reg::RATIO, unsigned(n));
    ++changes;
}

// The 100 C ramp of tasks drift and monchar, hooked on every reference edge: the temperature moves
// linearly over RAMP reference cycles from edge k0, from the corner's own toward the other end of
// -40..125 C, then holds there.
std::function<void()> temperature_ramp(Loop& L, const Corner& corner, long k0) {
    return [&L, &corner, k0, e = L.env]() mutable {
        double x = std::min(1.0, double(L.ref_count() - k0) / double(RAMP));
        e.temp_c = corner.temp_c + (corner.temp_end_c - corner.temp_c) * x;
        L.env = e;
    };
}

void mc_check_fault(Loop& L, const std::string& what) {
    L.run_cycles(4);
    if (!(L.read(reg::FAULTS) & reg::F_MONITOR))
        throw std::runtime_error("monchar: a judged count out of range left FAULTS[5] clear (" + what + ")");
}

// the table at the environment, without any injected error
double mc_f1(const Corner& c, const Loop& L, int coarse, int fine) {
    Env e = L.env;
    e.fscale = 1.0;
    return c.dco_f(coarse, fine, e);
}

// the detection trials: the ring's white FM and the reference on, the ring's flicker off (its
// frequency wander within a trial's 50 us is about 0.01 % rms at the corners, a fifth of the
// grid's smallest step; the 13-pole bank is most of the model's wall time)
void mc_noise_detect(Loop& L) {
    L.noise = Noise{};
    L.noise.thermal = L.noise.reference = true;
}

// A trial's ready state, one judged window after the loop settled with no error: the mode's
// reachable code (closed: the fine end the code runs to; held: the held code) and the table
// scale that puts that state at N fref exactly.
struct McSnap {
    std::string file;
    Loop::State st;
    Env env;
    int n = 20, coarse = 0, end = 0;
    bool held = false;
};

McSnap mc_prepare(Loop& L, const Calibrated& cal, const Corner& corner, const Options& opt, int n, bool held, bool fast) {
    restore(L, cal, corner);
    go_to_ratio(L, n);
    mc_noise_detect(L);
    unsigned ctrl = held ? (reg::RUN | reg::MANUAL) : reg::RUN;   // tracking off in both
    L.write(reg::CTRL, ctrl);
    L.run_cycles(16);
    McSnap s;
    s.n = n;
    s.held = held;
    s.coarse = L.coarse();
    Env e = L.env;
    if (held) {
        // held: the row's code, no dither; the table scaled so that it gives N fref
        s.end = L.fine();
        e.fscale = n * FREF / mc_f1(corner, L, s.coarse, s.end);
    } else {
        // closed: the loop is first brought to lock one LSB inside the end it will run to, so
        // that the onset is a step of the error alone (a slew of one LSB, not of the whole range)
        s.end = fast ? 63 : 0;
        e.fscale = n * FREF / mc_f1(corner, L, s.coarse, fast ? 62 : 1);
        // moved there slowly (a few % over 80 us): a step of several % saturates the TDC both
        // ways and the PI never pulls in (tracking and the re-search are off)
        Env r = L.env;
        for (int i = 1; i <= 100; ++i) {
            r.fscale = 1.0 + (e.fscale - 1.0) * i / 100.0;
            L.set_env(r);
            L.run_cycles(200);
        }
    }
    L.set_env(e);
    L.run_cycles(3 * SETTLE);
    if (!held) {
        if (!L.run_until([&] { return L.locked(); }, 10 * LOCK_MAX))
            throw std::runtime_error("monchar: no lock next to the fine range's end at N " + std::to_string(n) +
                                     " (coarse " + std::to_string(L.coarse()) + ", fine " + std::to_string(L.fine()) +
                                     "; " + state_text(L) + ")");
        L.run_cycles(SETTLE);
        if (L.coarse() != s.coarse) throw std::runtime_error("monchar: the band moved with tracking off");
    }
    L.write(reg::CTRL, ctrl | reg::CLEAR);
    std::vector<Win> w;
    mc_windows(L, 1, w, 3 * MON_WINDOW);
    if (mc_flag(w.back().count) || (L.read(reg::FAULTS) & reg::F_MONITOR))
        throw std::runtime_error("monchar: the monitor flagged with no error at N " + std::to_string(n) +
                                 " (count " + std::to_string(w.back().count) + ")");
    s.env = L.env;
    s.file = join(opt.out, "monchar_" + std::to_string(n) + (held ? "_held" : fast ? "_fast" : "_slow") + ".vlt");
    s.st = L.save(s.file);
    return s;
}

struct McTrial { int races = MC_NEVER; int judged = 0, flagged = 0; int first_count = 0, cmin = 4096, cmax = 0; };

// From the ready state: `offset` cycles into the window, the DCO's reachable code misses N fref
// by err (signed: + fast); the onset's window and MC_JUDGE complete windows are judged.
McTrial mc_trial(Loop& L, const McSnap& s, const Corner& corner, long offset, double err) {
    L.restore(s.file, s.st);
    L.set_env(s.env);
    mc_noise_detect(L);
    L.run_cycles(offset);
    Env e = L.env;
    e.fscale = s.n * FREF * (1.0 + err) / mc_f1(corner, L, s.coarse, s.end);
    L.set_env(e);
    std::vector<Win> w;
    mc_windows(L, MC_JUDGE + 1, w, long(MC_JUDGE + 3) * MON_WINDOW);
    McTrial r;
    int j = 0;
    for (auto& x : w) {
        if (!x.judged) throw std::runtime_error("monchar: a window discarded with no ratio change");
        ++j;
        bool f = mc_flag(x.count);
        if (f && r.races == MC_NEVER) r.races = j == 1 ? 1 : j - 1;
        if (j >= 2) {
            ++r.judged;
            r.flagged += f;
            r.cmin = std::min(r.cmin, int(x.count));
            r.cmax = std::max(r.cmax, int(x.count));
            if (j == 2) r.first_count = int(x.count);
        }
    }
    if (r.races != MC_NEVER) mc_check_fault(L, "detection trial");
    return r;
}

struct McCase { int n; bool held; double err_pct; int onsets = 0, judged = 0, flagged = 0, cmin = 4096, cmax = 0; std::vector<int> races; };

int run_monchar(Loop& L, const Calibrated& cal, const Corner& corner, const Options& opt) {
    // ---- 1. detection against error, N = 10, 15, 20, held and closed, both signs ----
    std::vector<McCase> cases;
    double margin_0p5 = 1e9;                 // counts beyond the threshold, first complete window, 0.5 %
    std::mt19937_64 rng(opt.seed + 31);
    std::uniform_real_distribution<double> u01(0.0, 1.0);
    const std::vector<int> NS = opt.quick ? std::vector<int>{20} : std::vector<int>{10, 15, 20};
    const std::vector<double>& grid = opt.quick ? MC_GRID_QUICK : MC_GRID;
    for (int n : NS) {
        for (bool held : {true, false}) {
            for (bool fast : {false, true}) {
                McSnap s = mc_prepare(L, cal, corner, opt, n, held, fast);
                progress(std::string("monchar detection at N ") + std::to_string(n) + (held ? ", loop held" : ", loop closed") +
                         (fast ? ", DCO fast" : ", DCO slow") + " (coarse " + std::to_string(s.coarse) + ", fine " +
                         std::to_string(s.end) + ")");
                std::vector<long> offs;
                for (int i = 0; i < MC_ONSETS; ++i)
                    offs.push_back(long((i + u01(rng)) * (MON_WINDOW - 1) / MC_ONSETS));
                for (double a : grid) {
                    McCase c{n, held, fast ? a : -a, 0, 0, 0, 4096, 0, {}};
                    for (long o : offs) {
                        McTrial t = mc_trial(L, s, corner, o, c.err_pct * 0.01);
                        ++c.onsets;
                        c.judged += t.judged;
                        c.flagged += t.flagged;
                        c.cmin = std::min(c.cmin, t.cmin);
                        c.cmax = std::max(c.cmax, t.cmax);
                        c.races.push_back(t.races);
                        if (a == 0.5) {
                            int dev = std::abs(t.first_count - 2048);
                            margin_0p5 = std::min(margin_0p5, double(dev - (2048 - MC_LO)));
                        }
                    }
                    cases.push_back(c);
                }
            }
        }
    }
    {
        std::ofstream o(join(opt.out, "monchar.csv"));
        o << "n,mode,error_pct,onsets,races_judged,share_flagged,races_to_flag_mean,races_to_flag_max,count_min,count_max\n";
        for (auto& c : cases) {
            double sum = 0;
            int nf = 0, mx = 0;
            for (int r : c.races) {
                if (r != MC_NEVER) { sum += r; ++nf; }
                mx = std::max(mx, r);
            }
            o << c.n << "," << (c.held ? "held" : "closed") << "," << c.err_pct << "," << c.onsets << "," << c.judged << ","
              << double(c.flagged) / c.judged << "," << (nf ? sum / nf : double(MC_NEVER)) << "," << mx << "," << c.cmin
              << "," << c.cmax << "\n";
        }
    }
    // summary over the grid: every case at |e| flags in every judged race (and every larger |e|
    // too); no case at |e| flags at all, the onset's window included (and every smaller |e| too)
    // mode: 0 both, 1 held, 2 closed
    auto all_at = [&](double a, int mode, const std::function<bool(const McCase&)>& p) {
        for (auto& c : cases)
            if (std::abs(std::abs(c.err_pct) - a) < 1e-9 && (mode == 0 || c.held == (mode == 1)) && !p(c)) return false;
        return true;
    };
    auto always_of = [&](int mode) {
        double always = -1;
        for (int i = int(grid.size()) - 1; i >= 0; --i) {
            if (!all_at(grid[i], mode, [](const McCase& c) { return c.flagged == c.judged; })) break;
            always = grid[i];
        }
        return always < 0 ? 99.0 : always;   // 99: no error of the grid always flags
    };
    auto never_of = [&](int mode) {
        double never = -1;
        for (double a : grid) {
            if (!all_at(a, mode, [](const McCase& c) {
                    return c.flagged == 0 && std::all_of(c.races.begin(), c.races.end(), [](int r) { return r == MC_NEVER; });
                }))
                break;
            never = a;
        }
        return never < 0 ? 0.0 : never;      // 0: even the grid's smallest error flags somewhere
    };
    auto worst_at = [&](double a) {
        int mx = 0;
        for (auto& c : cases)
            if (std::abs(std::abs(c.err_pct) - a) < 1e-9)
                for (int r : c.races) mx = std::max(mx, r);
        return mx;
    };
    figure("monchar_cases", double(cases.size()));
    figure("monchar_min_err_always_pct", always_of(0));
    figure("monchar_max_err_never_pct", never_of(0));
    figure("monchar_min_err_always_held_pct", always_of(1));
    figure("monchar_max_err_never_held_pct", never_of(1));
    figure("monchar_min_err_always_closed_pct", always_of(2));
    figure("monchar_max_err_never_closed_pct", never_of(2));
    figure("monchar_races_to_flag_max_0p3", worst_at(0.3));
    figure("monchar_races_to_flag_max_0p5", worst_at(0.5));
    figure("monchar_races_to_flag_max_1", worst_at(1.0));
    figure("monchar_margin_0p5_counts", margin_0p5);

    // ---- 2. false flags: every noise source on, tracking on ----
    long judged_all = 0, flags_all = 0;
    {
        restore(L, cal, corner);
        all_noise_on(L);
        L.write(reg::CTRL, reg::RUN | reg::TRACK | reg::CLEAR);
        std::mt19937_64 rc(opt.seed + 32);
        long judged = 0, flags = 0, changes = 0, d0 = L.windows_discarded();
        progress("monchar false flags: " + std::to_string(MC_FALSE_CHG) + " judged windows, a ratio change every 16th");
        const long target = opt.quick ? MC_FALSE_CHG / 8 : MC_FALSE_CHG;
        while (judged < target) {
            std::vector<Win> w;
            mc_windows(L, 1, w, 3 * MON_WINDOW);
            ++judged;
            if (mc_flag(w.back().count)) {
                ++flags;
                progress("monchar: false flag, count " + std::to_string(w.back().count) + " at N " + std::to_string(L.ratio()));
                mc_check_fault(L, "false flag");
                L.write(reg::CTRL, reg::RUN | reg::TRACK | reg::CLEAR);
            }
            ratio_change_at_16th(L, rc, judged, changes);
        }
        if (!flags && (L.read(reg::FAULTS) & reg::F_MONITOR))
            throw std::runtime_error("monchar: FAULTS[5] set with no judged count out of range");
        figure("monchar_false_flags_chg", flags);
        figure("monchar_windows_judged_chg", judged);
        figure("monchar_windows_discarded_chg", L.windows_discarded() - d0);
        figure("monchar_ratio_changes", changes);
        judged_all += judged;
        flags_all += flags;
    }
    for (int n : NS) {
        restore(L, cal, corner);
        go_to_ratio(L, n);
        all_noise_on(L);
        L.write(reg::CTRL, reg::RUN | reg::TRACK | reg::CLEAR);
        progress("monchar false flags at N " + std::to_string(n) + ", no ratio change");
        std::vector<Win> w;
        const long fixed = opt.quick ? MC_FALSE_FIXED / 4 : MC_FALSE_FIXED;
        mc_windows(L, int(fixed), w, (fixed + 4) * MON_WINDOW);
        long flags = 0, judged = 0;
        for (auto& x : w)
            if (x.judged) { ++judged; flags += mc_flag(x.count); }
        if (flags) mc_check_fault(L, "false flag");
        else if (L.read(reg::FAULTS) & reg::F_MONITOR)
            throw std::runtime_error("monchar: FAULTS[5] set with no judged count out of range");
        figure("monchar_false_flags_n" + std::to_string(n), flags);
        judged_all += judged;
        flags_all += flags;
    }
    figure("monchar_false_flags", flags_all);
    figure("monchar_windows_judged", judged_all);

    // ---- 3a. blind after a ratio change: a 1 % error at the write and after it ----
    {
        restore(L, cal, corner);
        go_to_ratio(L, 20);
        all_noise_on(L);
        L.write(reg::CTRL, reg::RUN);                 // tracking off: the error stays
        L.run_cycles(SETTLE);
        L.write(reg::CTRL, reg::RUN | reg::CLEAR);
        std::vector<Win> w0;
        mc_windows(L, 1, w0, 3 * MON_WINDOW);
        std::string f0 = join(opt.out, "monchar_ratio.vlt");
        Loop::State s0 = L.save(f0);
        Env env0 = L.env;
        std::ofstream o(join(opt.out, "monchar_blind.csv"));
        o << "from,to,write_offset_cycles,delay_us,error_pct,first_judged_us,first_judged_windows,flag_us,flag_windows\n";
        std::mt19937_64 rb(opt.seed + 33);
        double blind_us = 0, flag_us = 0;
        int blind_win = 0, flag_win = 0, band_miss = 0;
        const int targets[] = {10, 15, 12, 18};
        for (int i = 0; i < (opt.quick ? 1 : 4); ++i) {
            int to = targets[i];
            long off = long((i + u01(rb)) * (MON_WINDOW - 1) / 4);
            // the band the change lands in, from the same start with no error
            L.restore(f0, s0);
            L.set_env(env0);
            all_noise_on(L);
            L.run_cycles(off);
            L.write(reg::RATIO, unsigned(to));
            L.run_cycles(200);
            int band = L.coarse();
            progress("monchar blind windows: 20 -> " + std::to_string(to) + " (band " + std::to_string(band) + ")");
            struct Tr { long delay; double err; };
            std::vector<Tr> trs = {{-1, 0.0}};        // -1: no error (the blank ends at the new lock)
            for (long d : {0L, 250L, 500L, 1000L})
                for (double x : {-0.01, 0.01}) trs.push_back({d, x});
            for (auto& tr : trs) {
                L.restore(f0, s0);
                L.set_env(env0);
                all_noise_on(L);
                L.run_cycles(off);
                std::vector<Win> w;
                L.on_window = [&](bool judged, unsigned count) { w.push_back({L.t_last_ckr(), judged, count}); };
                L.write(reg::RATIO, unsigned(to));
                double tw = L.t_last_write();
                w.erase(std::remove_if(w.begin(), w.end(), [&](const Win& x) { return x.t_ps <= tw; }), w.end());
                if (tr.delay > 0) L.run_cycles(tr.delay);
                if (tr.delay >= 0) {
                    Env e = L.env;
                    e.fscale = to * FREF * (1.0 + tr.err) / mc_f1(corner, L, band, tr.err < 0 ? 0 : 63);
                    L.set_env(e);
                }
                long j0 = L.windows_judged();
                bool flagged = false;
                L.run_until([&] {
                    for (auto& x : w) if (x.judged && mc_flag(x.count)) flagged = true;
                    return flagged || L.windows_judged() - j0 >= MC_JUDGE;
                }, long(MC_JUDGE + 4) * MON_WINDOW);
                L.on_window = nullptr;
                if (tr.delay >= 0 && L.coarse() != band) ++band_miss;
                double fj = -1, ff = -1;
                int wj = 0, wf = 0, k = 0;
                for (auto& x : w) {
                    ++k;
                    if (x.judged && fj < 0) { fj = (x.t_ps - tw) * 1e-6; wj = k; }
                    if (x.judged && mc_flag(x.count) && ff < 0) { ff = (x.t_ps - tw) * 1e-6; wf = k; }
                }
                if (fj < 0) throw std::runtime_error("monchar: no window judged after a ratio change");
                if (tr.delay >= 0 && ff < 0) { ff = 1e3; wf = MC_NEVER; }
                if (tr.delay < 0 && ff >= 0) throw std::runtime_error("monchar: a ratio change with no error flagged");
                if (tr.delay >= 0 && wf != MC_NEVER) mc_check_fault(L, "ratio change");
                blind_us = std::max(blind_us, fj);
                blind_win = std::max(blind_win, wj);
                if (tr.delay >= 0) {
                    flag_us = std::max(flag_us, ff);
                    flag_win = std::max(flag_win, wf);
                }
                o << 20 << "," << to << "," << off << "," << (tr.delay < 0 ? -1.0 : tr.delay * T_REF_PS * 1e-6) << ","
                  << tr.err * 100 << "," << fj << "," << wj << "," << (tr.delay < 0 ? -1.0 : ff) << "," << (tr.delay < 0 ? 0 : wf)
                  << "\n";
            }
        }
        figure("monchar_blind_ratio_us_max", blind_us);
        figure("monchar_blind_ratio_windows_max", blind_win);
        figure("monchar_ratio_flag_us_max", flag_us);
        figure("monchar_ratio_flag_windows_max", flag_win);
        figure("monchar_ratio_band_misses", band_miss);
    }

    // ---- 3b. through tracking hops: the temperature ramp of task drift, tracking on ----
    {
        long hops_all = 0, judged_all_r = 0, disc_all = 0, flags_r = 0, flags_unl = 0, losses_all = 0, moves_all = 0;
        int hop_races = 0, hop_trials = 0;
        std::ofstream o(join(opt.out, "monchar_hops.csv"));
        o << "n,hop,t_us,coarse,error_pct,races_to_flag\n";
        for (int n : NS) {
            restore(L, cal, corner);
            go_to_ratio(L, n);
            all_noise_on(L);
            L.write(reg::CTRL, reg::RUN | reg::TRACK | reg::CLEAR);
            L.run_cycles(SETTLE);
            {
                // the ramp starts after a judged window: the change's own discarded window is not the ramp's
                std::vector<Win> w;
                mc_windows(L, 1, w, 3 * MON_WINDOW);
            }
            progress("monchar: temperature ramp at N " + std::to_string(n) + ", tracking on");
            long k0 = L.ref_count(), j0 = L.windows_judged(), d0 = L.windows_discarded(), flags = 0, hops = 0;
            long flags_u = 0, moves = 0, lf0 = L.lock_falls();
            // a window is "locked throughout" when `locked` was high at its start and end and
            // did not fall in it; a flag there is a false flag, a flag in a window where the
            // loop lost lock (a re-search's races included) is the monitor seeing a real error
            long lf_prev = L.lock_falls();
            bool lk_prev = L.locked();
            L.on_ref_rise = temperature_ramp(L, corner, k0);
            L.on_window = [&](bool judged, unsigned count) {
                bool held_lock = lk_prev && L.locked() && L.lock_falls() == lf_prev;
                lf_prev = L.lock_falls();
                lk_prev = L.locked();
                if (judged && mc_flag(count)) {
                    if (held_lock) {
                        ++flags;
                        progress("monchar: false flag during the ramp (locked throughout), count " + std::to_string(count));
                    } else {
                        ++flags_u;
                    }
                }
            };
            struct Hop { std::string file; Loop::State st; Env env; double t_us; int coarse; };
            std::vector<Hop> saved;
            long end = k0 + RAMP + SETTLE;
            int c_last = L.coarse();
            bool was_locked = L.locked();
            while (L.ref_count() < end) {
                if (!L.run_until([&] {
                        if (L.coarse() != c_last) return true;
                        was_locked = L.locked();
                        return false;
                    }, end - L.ref_count()))
                    break;
                // a tracking hop: one band, from a locked loop; any other move of the coarse
                // code is a search's (after a loss of lock)
                bool hop = was_locked && std::abs(L.coarse() - c_last) == 1;
                c_last = L.coarse();
                was_locked = L.locked();
                if (!hop) { ++moves; continue; }
                ++hops;
                if (saved.size() < 2) {
                    Hop h;
                    h.file = join(opt.out, "monchar_hop" + std::to_string(n) + "_" + std::to_string(saved.size()) + ".vlt");
                    h.st = L.save(h.file);
                    h.env = L.env;
                    h.t_us = double(L.ref_count() - k0) * T_REF_PS * 1e-6;
                    h.coarse = c_last;
                    saved.push_back(h);
                }
            }
            L.on_ref_rise = nullptr;
            L.on_window = nullptr;
            long judged = L.windows_judged() - j0, disc = L.windows_discarded() - d0;
            figure("monchar_hops_n" + std::to_string(n), hops);
            figure("monchar_hop_lock_losses_n" + std::to_string(n), L.lock_falls() - lf0);
            hops_all += hops;
            judged_all_r += judged;
            disc_all += disc;
            flags_r += flags;
            flags_unl += flags_u;
            losses_all += L.lock_falls() - lf0;
            moves_all += moves;
            // a 1 % error at a hop's edge: tracking is switched off at the next ckr edge so that
            // the tracker does not hop the error away; the temperature stays where the hop was
            for (size_t i = 0; i < saved.size(); ++i)
                for (double x : {-0.01, 0.01}) {
                    L.restore(saved[i].file, saved[i].st);
                    L.set_env(saved[i].env);
                    L.noise = Noise{};
                    all_noise_on(L);
                    L.on_ref_rise = nullptr;
                    std::vector<Win> w;
                    L.on_window = [&](bool judged, unsigned count) { w.push_back({L.t_last_ckr(), judged, count}); };
                    L.write(reg::CTRL, reg::RUN);
                    Env ev = L.env;
                    ev.fscale = n * FREF * (1.0 + x) / mc_f1(corner, L, L.coarse(), x < 0 ? 0 : 63);
                    L.set_env(ev);
                    long jj = L.windows_judged();
                    L.run_until([&] {
                        for (auto& y : w) if (y.judged && mc_flag(y.count)) return true;
                        return L.windows_judged() - jj >= MC_JUDGE + 1;
                    }, long(MC_JUDGE + 4) * MON_WINDOW);
                    L.on_window = nullptr;
                    int r = MC_NEVER, k = 0;
                    for (auto& y : w) {
                        if (!y.judged) continue;
                        ++k;
                        if (mc_flag(y.count)) { r = k == 1 ? 1 : k - 1; break; }
                    }
                    if (r != MC_NEVER) mc_check_fault(L, "hop");
                    hop_races = std::max(hop_races, r);
                    ++hop_trials;
                    o << n << "," << i << "," << saved[i].t_us << "," << saved[i].coarse << "," << x * 100 << "," << r << "\n";
                }
        }
        figure("monchar_hops", hops_all);
        figure("monchar_hop_windows_judged", judged_all_r);
        figure("monchar_hop_windows_discarded", disc_all);
        figure("monchar_hop_false_flags", flags_r);
        figure("monchar_hop_flags_unlocked", flags_unl);
        figure("monchar_hop_lock_losses", losses_all);
        figure("monchar_hop_search_moves", moves_all);
        figure("monchar_hop_trials", hop_trials);
        figure("monchar_hop_races_to_flag_max", hop_trials ? hop_races : MC_NEVER);
    }
    return 0;
}

// ---------------------------------------------------------------- activity
// (task activity; model/README.md, "activity"). The logic's own switching over a window of the
// loop in use, as SAIF, for the flow bench's power: the per-ratio table and the registers still,
// the loop path at every ckr edge. From the calibrated state (the calibration itself is not in the
// window), every noise source on, tracking on:
//   1. locked at N = 20, ACT_LOCKED cycles;
//   2. RATIO = 15, then back to 20, each followed by ACT_DWELL cycles after its lock;
//   3. the temperature ramp of task drift (100 C in RAMP cycles from the corner's temperature),
//      up to the first hop of the coarse code by one from a locked loop and ACT_DWELL cycles after
//      it; no hop within RAMP cycles ends the run.
constexpr long ACT_LOCKED = 25'000;   // 100 us
constexpr long ACT_DWELL = 5'000;     // 20 us

int run_activity(Loop& L, const Calibrated& cal, const Corner& corner, const Options& opt) {
    restore(L, cal, corner);
    wait_lock(L, RESEARCH_MAX, "at N = 20 before the activity window");
    all_noise_on(L);
    std::string file = opt.saif.empty() ? join(opt.out, "lomvar_core.saif") : opt.saif;
    long k_open = L.ref_count(), falls0 = L.lock_falls();
    progress("activity window opened: " + file);
    L.activity_open(file);

    // 1. locked at N = 20
    L.run_cycles(ACT_LOCKED);
    double t_locked = ACT_LOCKED * T_REF_PS;

    // 2. a ratio change and back (its own falls of `locked` are not losses)
    long falls = L.lock_falls() - falls0;
    double relock_ns[2] = {};
    int i = 0;
    for (int n : {15, 20}) {
        relock_ns[i] = change_ratio(L, n, RESEARCH_MAX);
        if (relock_ns[i] < 0) throw std::runtime_error("activity: no lock at N = " + std::to_string(n) + ": " + state_text(L));
        L.run_cycles(ACT_DWELL);
        ++i;
    }

    // 3. the temperature ramp up to the first tracking hop
    long k0 = L.ref_count(), falls1 = L.lock_falls();
    double temp0 = L.env.temp_c;
    L.on_ref_rise = temperature_ramp(L, corner, k0);
    int c_last = L.coarse(), hops = 0, moves = 0;
    bool was_locked = L.locked();
    while (hops == 0) {
        if (!L.run_until([&] {
                if (L.coarse() != c_last) return true;
                was_locked = L.locked();
                return false;
            }, RAMP - (L.ref_count() - k0)))
            throw std::runtime_error("activity: no tracking hop within the ramp (" + state_text(L) + ")");
        // a hop: one band, from a locked loop; any other move is a search's
        if (was_locked && std::abs(L.coarse() - c_last) == 1) ++hops; else ++moves;
        c_last = L.coarse();
        was_locked = L.locked();
    }
    L.run_cycles(ACT_DWELL);
    L.on_ref_rise = nullptr;
    double drift_us = double(L.ref_count() - k0) * T_REF_PS * 1e-6, drift_c = L.env.temp_c - temp0;
    long ref_cycles = L.ref_count() - k_open;
    falls += L.lock_falls() - falls1;
    double window_ps = L.activity_close();
    progress("activity window closed: " + file);

    figure("activity_window_us", window_ps * 1e-6);
    figure("activity_ref_cycles", double(ref_cycles));
    figure("activity_locked_n20_us", t_locked * 1e-6);
    figure("activity_ratio_changes", 2);
    figure("activity_relock_n15_ns", relock_ns[0]);
    figure("activity_relock_n20_ns", relock_ns[1]);
    figure("activity_drift_us", drift_us);
    figure("activity_drift_temp_c", drift_c);
    figure("activity_hops", hops);
    figure("activity_search_moves", moves);
    figure("activity_lock_losses", double(falls));
    return 0;
}

}  // namespace

// ====================================================================== tasks
int run_tasks(const Options& opt) {
    auto wall0 = std::chrono::steady_clock::now();
    mkdir(opt.out.c_str(), 0755);
    Corner corner;
    if (opt.step_tables && opt.task != "step" && opt.task != "calstate")
        throw std::runtime_error("--tables step holds only what tasks step and calstate read");
    corner.load(opt.data, opt.step_tables);
    progress("corner " + corner.name + " loaded from " + opt.data);
    const std::string& task = opt.task;
    bool all = task == "all";
    // --quick shortens monchar for the ctest; with any other task its figures would pass for the
    // characterization's
    if (opt.quick && task != "monchar") throw std::runtime_error("--quick is for --task monchar only");
    // activity needs the logic Verilated with --trace-saif; say so before a calibration
    if (task == "activity" && !Loop::records_activity())
        throw std::runtime_error("task activity runs in lomvar_model_saif (the logic Verilated with --trace-saif)");
    if (!opt.saif.empty() && task != "activity") throw std::runtime_error("--saif is for --task activity only");
    int rc = 0;

    if (task == "step") {
        // ---- the compare bench's ratio step from a preset start (cal = 0) ----
        // State file (key = value, '#' comments), the compare bench's keys: coarseN fineN kpN kiN
        // offsetN for N = --from and --to (fine and offset in fine LSB, Kp in fine LSB per TDC
        // LSB, Ki the same per cycle), phase_ps (first divided edge less its reference edge),
        // step_cycles (the RATIO write, reference cycles after the run write).
        if (opt.state.empty()) throw std::runtime_error("--task step needs --state FILE");
        std::map<std::string, double> kv;
        {
            std::ifstream in(opt.state);
            if (!in) throw std::runtime_error("cannot read " + opt.state);
            std::string line;
            while (std::getline(in, line)) {
                auto h = line.find('#');
                if (h != std::string::npos) line = line.substr(0, h);
                auto eq = line.find('=');
                if (eq == std::string::npos) {
                    if (line.find_first_not_of(" \t\r") != std::string::npos)
                        throw std::runtime_error("unparsed line in " + opt.state + ": " + line);
                    continue;
                }
                std::string k = line.substr(0, eq), v = line.substr(eq + 1);
                k.erase(0, k.find_first_not_of(" \t"));
                k.erase(k.find_last_not_of(" \t\r") + 1);
                char* end = nullptr;
                double x = std::strtod(v.c_str(), &end);
                if (end == v.c_str() || v.find_first_not_of(" \t\r", size_t(end - v.c_str())) != std::string::npos)
                    throw std::runtime_error("unparsed value in " + opt.state + ": " + line);
                kv[k] = x;
            }
        }
        auto need = [&](const std::string& k) {
            auto it = kv.find(k);
            if (it == kv.end()) throw std::runtime_error("state file lacks '" + k + "'");
            return it->second;
        };
        auto fine_reg = [](double v) {
            int i = int(std::floor(v));
            int fr = int(std::lround((v - i) * 256));
            if (fr == 256) { ++i; fr = 0; }
            return unsigned((fr << 8) | (i & 0x3F));
        };
        double step_cycles = need("step_cycles");
        Loop L(corner, opt.seed);
        L.reset();
        check_contract_map(L);
        for (int n : {opt.to, opt.from}) {
            std::string sn = std::to_string(n);
            L.write(reg::TSEL, unsigned(n));
            L.write(reg::COARSE, unsigned(need("coarse" + sn)));
            L.write(reg::FINE, fine_reg(need("fine" + sn)));
            L.write(reg::KP, unsigned(std::lround(need("kp" + sn) * 4096)));
            L.write(reg::KI, unsigned(std::lround(need("ki" + sn) * 65536)));
            L.write(reg::OFFSET, unsigned(int(std::lround(need("offset" + sn) * 256)) & 0xFFFF));
        }
        L.write(reg::RATIO, unsigned(opt.from));
        L.write(reg::CTRL, reg::RUN | reg::TRACK);
        L.align_first_divided_edge(need("phase_ps"));
        // output frequency averaged over each reference cycle
        // and the last divided edge less its reference edge at the cycle's end (the phase error the
        // TDC read last), so the compare bench can set the two runs' phase trajectories side by side
        std::vector<std::tuple<long, double, double>> fk;
        double last_phi = 0;
        long last_k = -1;
        L.on_sample = [&](long k, double phi) {
            if (last_k >= 0) fk.push_back({last_k, (phi - last_phi) / T_REF_PS * 1e3, L.last_div_dt()});   // GHz, ps
            last_k = k;
            last_phi = phi;
        };
        L.run_cycles(long(std::lround(step_cycles)));
        double ns = change_ratio(L, opt.to, 2 * LOCK_MAX);
        double tw = L.t_last_write();
        L.run_cycles(100);
        L.on_sample = nullptr;
        std::ofstream o(join(opt.out, "step.csv"));
        o << "t_ns,f_ghz,dt_ps\n";
        for (auto& [k, f, dt] : fk) o << (double(k) * T_REF_PS + T_REF_PS / 2 - tw) * 1e-3 << "," << f << "," << dt << "\n";
        if (ns < 0) {
            progress("the step did not relock within 20 us: " + state_text(L));
            figure("step_relock_timeout", 1);
            rc = 1;
        } else {
            figure("relock_ns", ns);
        }
    } else if (task == "calstate") {
        // ---- the calibrated rows of --from and --to and the locked phase, for the compare bench ----
        Loop L(corner, opt.seed);
        Calibrated cal = calibrate(L, opt);
        restore(L, cal, corner);
        go_to_ratio(L, opt.from);
        L.run_cycles(SETTLE);
        // the locked phase at --from: the mean over 256 cycles of the divided edge less its
        // reference edge, as the TDC sees it
        double sum = 0;
        long cnt = 0;
        L.on_ref_rise = [&] { sum += L.last_div_dt(); ++cnt; };
        L.run_cycles(256);
        L.on_ref_rise = nullptr;
        std::ofstream o(join(opt.out, "state.txt"));
        o << "# calibrated rows " << opt.from << " and " << opt.to << " read from the logic after its start-up "
          << "(lomvar_model --task calstate), corner " << corner.name << "\n";
        for (int n : {opt.from, opt.to}) {
            L.write(reg::TSEL, unsigned(n));
            unsigned co = L.read(reg::COARSE), fi = L.read(reg::FINE), kp = L.read(reg::KP), ki = L.read(reg::KI),
                     of = L.read(reg::OFFSET);
            o << "coarse" << n << " = " << (co & 63) << "\n"
              << "fine" << n << " = " << (fi & 63) + ((fi >> 8) & 255) / 256.0 << "\n"
              << "kp" << n << " = " << kp / 4096.0 << "\n"
              << "ki" << n << " = " << ki / 65536.0 << "\n"
              << "offset" << n << " = " << int16_t(of) / 256.0 << "\n";
        }
        // step_cycles: the write two cycles after run
        o << "phase_ps = " << sum / std::max<long>(cnt, 1) << "\n";
        o << "step_cycles = 2\n";
        figure("calstate_ok", 1);
    } else if (task == "selftest") {
        // ---- the model's own checks on a corner folder, no calibration needed ----
        int fails = 0;
        auto check = [&](const std::string& name, bool ok, const std::string& why) {
            std::fprintf(stderr, "%s %s%s%s\n", ok ? "PASS" : "FAIL", name.c_str(), ok ? "" : ": ", ok ? "" : why.c_str());
            if (!ok) ++fails;
        };
        // the tables reproduce their measured points
        Env e0 = corner.env0();
        check("tdc_zero_eight_ones", __builtin_popcount(corner.tdc(0.0)) == 8 && (corner.tdc(0.0) & 1),
              "q(0 ps) is not 8 ones in the rising window");
        check("tdc_early_is_low", (corner.tdc(-500.0) & 1) == 0, "q0 set 500 ps before the reference rises");
        check("dco_code_slows", corner.dco_f(8, 63, e0) < corner.dco_f(8, 0, e0) &&
                                    corner.dco_f(9, 0, e0) < corner.dco_f(8, 0, e0),
              "a higher code is not slower (R1)");
        Env hot = e0;
        hot.temp_c = corner.temp_end_c;
        hot.vreg_v = corner.vreg_v;   // the tables' own supply (e0's is the regulator's DC value)
        check("dco_ramp_end_table", std::abs(corner.dco_f(20, 32, hot) / corner.ramp.f(20, 32) - 1) < 1e-12,
              "the ramp's end does not return its table");
        {
            Env lo = e0, hi = e0;
            lo.vreg_v = corner.vreg_lo_v;
            hi.vreg_v = corner.vreg_hi_v;
            check("dco_vreg_tables", std::abs(corner.dco_f(20, 32, lo) / corner.vlo.f(20, 32) - 1) < 1e-12 &&
                                         std::abs(corner.dco_f(20, 32, hi) / corner.vhi.f(20, 32) - 1) < 1e-12,
                  "vreg at the supply tables' points does not return their tables");
            check("dco_vreg_gain_positive", corner.dco_dfdv(20, 32) > 0, "df/dvreg not positive (a slower ring at a higher vreg)");
        }
        {
            // the regulator: a vdd step from the corner's vdd to 0.735 V: vreg at each reference
            // edge is the measured response there (linear between its samples), and the DC value
            // once the response's span has passed
            Loop R(corner, opt.seed);
            R.run_cycles(2);
            Env e = R.env;
            e.vdd_v = 0.735;
            double ts = R.t_ps(), dv = 0.735 - corner.vdd_v, worst = 0;
            const auto& h = corner.ldo.h_up;
            double span = T_REF_PS * double(h.size() - 1);
            R.on_ref_rise = [&] {
                double x = (R.t_ps() - ts) / T_REF_PS, want = corner.ldo.vdc(0.735);
                if (x < double(h.size() - 1)) {
                    size_t i = size_t(x);
                    want += (h[i] + (x - double(i)) * (h[i + 1] - h[i]) - h.back()) * dv / corner.ldo.step_dvdd;
                }
                worst = std::max(worst, std::abs(R.env.vreg_v - want));
            };
            R.set_env(e);
            R.run_cycles(long(span / T_REF_PS) + 4);
            R.on_ref_rise = nullptr;
            char b[200];
            std::snprintf(b, sizeof b, "vreg off the measured response by up to %.3g V; at the end %.6f V, DC value %.6f V",
                          worst, R.env.vreg_v, corner.ldo.vdc(0.735));
            check("regulator_follows_step", dv <= 0 || (worst < 1e-9 && R.env.vreg_v == corner.ldo.vdc(0.735)), b);
        }
        // R1 in the loop: a preset start with the first divided edge 30 ps late lowers the code
        Loop L(corner, opt.seed);
        L.reset();
        check_contract_map(L);
        Row r20 = design_row(corner, L.env, 20);
        write_row(L, 20, r20);
        L.write(reg::RATIO, 20);
        L.write(reg::CTRL, reg::RUN);
        L.align_first_divided_edge(30.0);
        L.run_cycles(4);
        double integ = (L.read(reg::INTEG) & 0x3FFF) / 256.0;
        check("r1_late_lowers_code", integ < r20.k - 0.01 && L.fine() <= int(r20.k),
              "integrator " + std::to_string(integ) + ", code " + std::to_string(L.fine()) + " after a late edge from " +
                  std::to_string(r20.k));
        bool lk = L.run_until([&] { return L.locked(); }, 5000);
        check("preset_start_locks", lk, "no lock in 20 us from a preset start near 5 GHz");
        // lock holds, with no fault, over 10,000 cycles with every noise source on
        all_noise_on(L);
        {
            long falls = L.lock_falls();
            L.run_cycles(10000);
            char b[120];
            std::snprintf(b, sizeof b, "lock fell %ld times; %s", L.lock_falls() - falls, state_text(L).c_str());
            check("lock_holds_10000", L.lock_falls() == falls && L.read(reg::FAULTS) == 0, b);
        }
        // the measured closed-loop transfer against the sampled loop of the same G, Kp, Ki
        {
            Bw b = measure_bw(L);
            double a20 = ckr_delay_periods(corner, 20);
            double want = design_bw_hz(r20.g, r20.kp, r20.ki, a20) * 1e-6, worst = 0;
            for (auto& p : b.h)
                if (p.first <= 2e7)
                    worst = std::max(worst, std::abs(20 * std::log10(std::abs(p.second)) -
                                                     sampled_loop_db(r20.g, r20.kp, r20.ki, p.first, a20)));
            char msg[160];
            std::snprintf(msg, sizeof msg, "measured %.2f MHz against %.2f; largest |H| difference to 20 MHz %.2f dB",
                          b.bw_mhz, want, worst);
            progress(msg);
            check("bw_matches_sampled_loop", std::abs(b.bw_mhz / want - 1) < 0.15 && worst < 0.6, msg);
        }
        // a restored snapshot runs the same events again, bit for bit
        auto snap = L.save(join(opt.out, "selftest.vlt"));
        L.run_cycles(2000);
        double phi1 = L.phi();
        unsigned live1 = L.read(reg::LIVE);
        L.restore(join(opt.out, "selftest.vlt"), snap);
        L.run_cycles(2000);
        check("snapshot_repeats", L.phi() == phi1 && L.read(reg::LIVE) == live1, "a restored run differs");
        figure("selftest_failures", fails);
        rc = fails ? 1 : 0;
    } else {
        // ---- calibrated tasks ----
        static const std::vector<std::string> known = {"all", "cal", "bw", "relock", "drift", "jitter", "monitor",
                                                       "monchar", "activity"};
        if (std::find(known.begin(), known.end(), task) == known.end())
            throw std::runtime_error("unknown task " + task);
        Loop L(corner, opt.seed);
        Calibrated cal;
        if (opt.start == "cal") {
            double t_pu = L.t_ps();   // the model's t = 0 is power-up (vdd at its level)
            cal = calibrate(L, opt);
            figure("cal_time_us", cal.t_cal_us);
            // start-up (design review P2): the first band-search race against vreg's settling
            // from power-up to within a race step (0.2 mV), as the model bench measured it
            if (L.t_first_band_search() < 0) throw std::runtime_error("no band-search race seen in the calibration");
            double t_bs = (L.t_first_band_search() - t_pu) * 1e-6;
            figure("startup_band_search_us", t_bs);
            figure("startup_vreg_settle_us", corner.ldo.settle_ns * 1e-3);
            figure("startup_vreg_margin_us", t_bs - corner.ldo.settle_ns * 1e-3);
            figure("band_fail_count", __builtin_popcount(cal.bandfail));
        } else if (opt.start == "preset") {
            g_prefix = "preset_";
            progress("preset start: every table row from the corner's tables, not the logic's calibration");
            cal = preset_start(L, opt, corner);
        } else {
            throw std::runtime_error("--start is cal or preset");
        }
        std::ofstream relock_csv(join(opt.out, "relock.csv"));
        relock_csv << "condition,from,to,relock_ns\n";

        if (all || task == "bw") {
            std::map<int, Bw> bws;
            double bmin = 1e9, bmax = 0, pk = -1e9;
            for (int n : {10, 15, 20}) {
                restore(L, cal, corner);
                go_to_ratio(L, n);
                L.run_cycles(SETTLE);
                progress("bandwidth at N = " + std::to_string(n));
                Bw b = measure_bw(L);
                if (!b.crossed) progress("no -3 dB crossing below 50 MHz at N = " + std::to_string(n));
                bws[n] = b;
                figure("bw_n" + std::to_string(n) + "_mhz", b.bw_mhz);
                figure("peaking_n" + std::to_string(n) + "_db", b.peak_db);
                bmin = std::min(bmin, b.bw_mhz);
                bmax = std::max(bmax, b.bw_mhz);
                pk = std::max(pk, b.peak_db);
            }
            write_bw_csv(join(opt.out, "bw.csv"), bws);
            figure("bw_min_mhz", bmin);
            figure("bw_max_mhz", bmax);
            figure("peaking_max_db", pk);
        }

        double relock_max = 0;
        int relock_timeouts = 0;
        if (all || task == "relock") {
            restore(L, cal, corner);
            progress("relock: 110 ratio pairs after calibration");
            Relock r = relock_all(L, opt.seed + 11, "cal", &relock_csv);
            relock_figures("relock_cal", r);
            relock_max = std::max(relock_max, r.max_ns);
            relock_timeouts += r.timeouts;
        }

        if (all || task == "drift") {
            long ramp_losses = 0, supply_losses = 0;
            double vreg_dev = 0, vreg_min = 1e9, vreg_max = -1e9;
            int unlocked_end = 0;
            double bwe_min = 1e9, bwe_max = 0;
            for (int n : {10, 15, 20}) {
                // temperature ramp: 100 C in 1 ms, from the corner's temperature toward the other end
                restore(L, cal, corner);
                go_to_ratio(L, n);
                L.run_cycles(SETTLE);
                progress("temperature ramp at N = " + std::to_string(n));
                long f0 = L.lock_falls();
                long k0 = L.ref_count();
                L.on_ref_rise = temperature_ramp(L, corner, k0);
                L.run_cycles(RAMP + SETTLE);
                L.on_ref_rise = nullptr;
                long lost = L.lock_falls() - f0;
                ramp_losses += lost;
                figure("drift_ramp_lock_losses_n" + std::to_string(n), double(lost));
                // a loop that did not come back gives failing figures, never a skip
                if (!L.run_until([&] { return L.locked(); }, RESEARCH_MAX)) {
                    progress("no lock 1 ms after the ramp's end at N = " + std::to_string(n) + ": " + state_text(L));
                    ++unlocked_end;
                    figure("bw_ramp_end_n" + std::to_string(n) + "_mhz", 0);
                    bwe_min = 0;
                    if (n == 20) { figure("relock_ramp_max_ns", UNLOCKED_NS); relock_max = UNLOCKED_NS; }
                } else {
                    Bw b = measure_bw(L);
                    figure("bw_ramp_end_n" + std::to_string(n) + "_mhz", b.bw_mhz);
                    bwe_min = std::min(bwe_min, b.bw_mhz);
                    bwe_max = std::max(bwe_max, b.bw_mhz);
                    if (n == 20) {
                        progress("relock: 110 ratio pairs at the ramp's end");
                        Relock r = relock_all(L, opt.seed + 12, "ramp", &relock_csv);
                        relock_figures("relock_ramp", r);
                        relock_max = std::max(relock_max, r.max_ns);
                        relock_timeouts += r.timeouts;
                    }
                }
                // supply steps 0.665 <-> 0.735 V, 100 us at each level
                restore(L, cal, corner);
                go_to_ratio(L, n);
                L.run_cycles(SETTLE);
                progress("supply steps at N = " + std::to_string(n));
                f0 = L.lock_falls();
                // vreg through the regulator at each reference edge: its largest move from the
                // DC value at the present vdd (the step response's peak), and its DC span
                L.on_ref_rise = [&] {
                    vreg_dev = std::max(vreg_dev, std::abs(L.env.vreg_v - corner.ldo.vdc(L.env.vdd_v)));
                    vreg_min = std::min(vreg_min, L.env.vreg_v);
                    vreg_max = std::max(vreg_max, L.env.vreg_v);
                };
                for (double v : {0.665, 0.735, 0.665, 0.735}) {
                    Env ev = L.env;
                    ev.vdd_v = v;
                    L.set_env(ev);
                    L.run_cycles(SUPPLY_HOLD);
                }
                L.on_ref_rise = nullptr;
                lost = L.lock_falls() - f0;
                supply_losses += lost;
                figure("drift_supply_lock_losses_n" + std::to_string(n), double(lost));
                if (n == 20) {
                    double worst = 0;
                    int tos = 0;
                    for (double v : {0.735, 0.665}) {
                        Env ev = L.env;
                        ev.vdd_v = v;
                        L.set_env(ev);
                        // `locked` stays high for the few cycles before the loss is detected, and
                        // the re-search starts 2 us after it: let both happen before waiting for
                        // the lock the pairs start from (1,000 cycles, 4 us).
                        L.run_cycles(1000);
                        if (!L.run_until([&] { return L.locked(); }, RESEARCH_MAX)) {
                            progress("no lock 1 ms after the supply step to " + std::to_string(v) + " V: " + state_text(L));
                            ++unlocked_end;
                            worst = UNLOCKED_NS;
                            continue;
                        }
                        L.run_cycles(SETTLE);
                        progress("relock: 110 ratio pairs at " + std::to_string(v) + " V");
                        Relock r = relock_all(L, opt.seed + 13, v > corner.vdd_v ? "vhi" : "vlo", &relock_csv);
                        worst = std::max(worst, r.max_ns);
                        tos += r.timeouts;
                        figure(std::string("relock_supply_") + (v > corner.vdd_v ? "vhi" : "vlo") + "_pairs", r.pairs);
                    }
                    figure("relock_supply_max_ns", worst);
                    figure("relock_supply_timeouts", tos);
                    relock_max = std::max(relock_max, worst);
                    relock_timeouts += tos;
                }
            }
            figure("drift_unlocked_after", unlocked_end);
            figure("supply_vreg_dc_span_mv", (corner.ldo.vdc(0.735) - corner.ldo.vdc(0.665)) * 1e3);
            figure("supply_vreg_step_peak_mv", vreg_dev * 1e3);
            figure("supply_vreg_min_v", vreg_min);
            figure("supply_vreg_max_v", vreg_max);
            figure("drift_ramp_lock_losses", double(ramp_losses));
            figure("drift_supply_lock_losses", double(supply_losses));
            figure("drift_lock_losses", double(ramp_losses + supply_losses));
            figure("bw_ramp_end_min_mhz", bwe_min);
            figure("bw_ramp_end_max_mhz", bwe_max);
        }
        if (all || task == "relock" || task == "drift") {
            figure("relock_max_ns", relock_max);
            figure("relock_timeouts", relock_timeouts);
        }

        if (all || task == "jitter") {
            // One source at a time (the CSV and the jitter_only_* figures), all together, and all
            // but one. The ring's shares are the all-but-one differences, sqrt(J_all^2 - J_without^2).
            // The reference (-150 dBc/Hz) is too small alone to dither the TDC, and too small
            // for a difference of two runs: it runs alone 30 dB up (10 ps an edge, which dithers
            // the TDC, so the loop is linear in it) and its spectrum and share are scaled 30 dB
            // down. TDC quantization and sigma-delta dither cannot be switched off in the logic:
            // their share is the rest, sqrt(J_all^2 - the three shares^2). The noiseless run
            // alone sits in the TDC's zero bin: its figure is the limit cycle, not a share.
            const double ref_up_db = 30.0, ref_scale = std::pow(10.0, -ref_up_db / 20.0);
            struct Run { std::string name; bool th, fl, rf, rg; double ref_db; };
            std::vector<Run> runs = {{"all", true, true, true, true, -150},
                                     {"ring_thermal", true, false, false, false, -150},
                                     {"ring_flicker", false, true, false, false, -150},
                                     {"reference", false, false, true, false, -150 + ref_up_db},
                                     {"regulator", false, false, false, true, -150},
                                     {"noiseless", false, false, false, false, -150},
                                     {"no_thermal", false, true, true, true, -150},
                                     {"no_flicker", true, false, true, true, -150},
                                     {"no_regulator", true, true, true, false, -150}};
            std::vector<Spectrum> sp;
            std::vector<std::string> names;
            std::map<std::string, double> j;
            for (auto& r : runs) {
                restore(L, cal, corner);
                go_to_ratio(L, 20);
                progress("jitter run: " + r.name);
                Noise n;
                n.thermal = r.th;
                n.flicker = r.fl;
                n.reference = r.rf;
                n.regulator = r.rg;
                n.ref_floor_dbc = r.ref_db;
                Jitter x = jitter_run(L, n);
                if (r.name == "reference") {
                    x.rms_ps *= ref_scale;
                    for (auto& v : x.s.s_phi) v *= ref_scale * ref_scale;
                }
                j[r.name] = x.rms_ps;
                if (r.name.rfind("no_", 0) != 0) { sp.push_back(x.s); names.push_back(r.name); }
            }
            write_pn_csv(join(opt.out, "phase_noise.csv"), names, sp);
            auto share = [&](const std::string& without) {
                return std::sqrt(std::max(0.0, j["all"] * j["all"] - j[without] * j[without]));
            };
            double th = share("no_thermal"), fl = share("no_flicker"), rf = j["reference"], rg = share("no_regulator");
            figure("jitter_rms_ps", j["all"]);
            figure("jitter_ring_thermal_ps", th);
            figure("jitter_ring_flicker_ps", fl);
            figure("jitter_reference_ps", rf);
            figure("jitter_regulator_ps", rg);
            figure("jitter_quant_dither_ps",
                   std::sqrt(std::max(0.0, j["all"] * j["all"] - th * th - fl * fl - rf * rf - rg * rg)));
            figure("jitter_only_ring_thermal_ps", j["ring_thermal"]);
            figure("jitter_only_ring_flicker_ps", j["ring_flicker"]);
            figure("jitter_only_regulator_ps", j["regulator"]);
            figure("jitter_noiseless_ps", j["noiseless"]);
        }

        if (all || task == "monitor") {
            int worst = 0;
            for (bool held : {false, true})
                for (int sign : {+1, -1})
                    for (long off : {0L, long(MON_WINDOW / 2)}) {
                        restore(L, cal, corner);
                        progress(std::string("monitor detection, loop ") + (held ? "held" : "closed, tracking off") +
                                 (sign > 0 ? ", DCO 0.5 % slow" : ", DCO 0.5 % fast"));
                        int r = detect_trial(L, corner, held, sign, off);
                        figure(std::string("monitor_detect_races_") + (held ? "held" : "closed") + (sign > 0 ? "_slow" : "_fast") +
                                   (off ? "_mid" : "_edge"), r);
                        worst = std::max(worst, r);
                    }
            figure("monitor_detect_races", worst);
            // false flags: every noise source on, ratio changes every 16 windows
            restore(L, cal, corner);
            all_noise_on(L);
            std::mt19937_64 rng(opt.seed + 21);
            L.write(reg::CTRL, reg::RUN | reg::TRACK | reg::CLEAR);
            int judged = 0, flags = 0, changes = 0;
            progress("monitor false flags: 210 windows with ratio changes");
            long guard_end = L.ref_count() + 300L * MON_WINDOW;
            while (judged < 210) {
                if (L.ref_count() > guard_end) throw std::runtime_error("monitor judged fewer than 210 windows in 300");
                if (!next_judgment(L, 3 * MON_WINDOW)) throw std::runtime_error("monitor stopped judging windows");
                ++judged;
                if (L.read(reg::FAULTS) & reg::F_MONITOR) {
                    ++flags;
                    L.write(reg::CTRL, reg::RUN | reg::TRACK | reg::CLEAR);
                }
                ratio_change_at_16th(L, rng, judged, changes);
            }
            figure("monitor_races_judged", judged);
            figure("monitor_ratio_changes", changes);
            figure("monitor_false_flags", flags);
        }

        if (all || task == "monchar") run_monchar(L, cal, corner, opt);
        // not in `all`: it needs lomvar_model_saif
        if (task == "activity") run_activity(L, cal, corner, opt);
    }

    double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - wall0).count();
    figure("model_wall_s", wall);
    figure("sim_ns_per_wall_s", Loop::sim_ps_total * 1e-3 / std::max(wall, 1e-9));
    return rc;
}

}  // namespace lomvar
