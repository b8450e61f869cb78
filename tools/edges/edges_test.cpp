// Tests of the edge tool: synthetic clocks of known jitter, sampled at a known step with fixed
// seeds, written as ngspice's wrdata writes them, and run through the `edges` binary itself.
//
//   edges_test EDGES_BINARY WORK_FOLDER CASE     (the cases are listed in main; ctest runs each)
//
// Trapezoid clocks have linear ramps of 20 ps sampled every 2 or 5 ps: both samples around a
// mid-level crossing lie on the ramp (step <= ramp/2), so linear interpolation places the crossing
// exactly, up to rounding. Samples are written with 16 significant digits, so an edge time (at
// most 1 us) carries an error near 1e-22 s = 1e-10 ps; the tool prints 9 significant digits.
// Exact checks therefore hold to 1e-6 ps (plus 1e-7 relative), far below any jitter tested.

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <random>
#include <sstream>
#include <string>
#include <sys/stat.h>
#include <sys/wait.h>
#include <vector>

namespace {

constexpr double kPi = 3.14159265358979323846;
constexpr double kVdd = 0.7;      // the bench passes vdd/2 as the threshold
constexpr double kPs = 1e-12;
constexpr double kQ = 14.069;     // Q at a BER of 1e-12, as the tool uses it

std::string g_tool, g_dir;
int g_failures = 0;

void check(bool ok, const std::string& what) {
    std::cout << (ok ? "  ok    " : "  FAIL  ") << what << "\n";
    if (!ok) ++g_failures;
}

void check_near(double got, double want, double tol, const std::string& what) {
    std::ostringstream s;
    s.precision(12);
    s << what << ": got " << got << ", want " << want << " +- " << tol;
    check(std::fabs(got - want) <= tol, s.str());
}

// Exact check: 1e-6 ps absolute plus 1e-7 relative (see the header).
void check_exact(double got, double want, const std::string& what) {
    check_near(got, want, 1e-6 + 1e-7 * std::fabs(want), what);
}

struct Run {
    int status = -1;
    std::string out, err;
    std::map<std::string, double> fig;
    bool has(const std::string& n) const { return fig.count(n) != 0; }
    double operator[](const std::string& n) const {
        auto it = fig.find(n);
        return it == fig.end() ? NAN : it->second;
    }
};

std::string slurp(const std::string& path) {
    std::ifstream in(path);
    std::stringstream s;
    s << in.rdbuf();
    return s.str();
}

// Runs the tool; every stdout line holding '=' is read as `name = number`.
Run run(const std::string& args) {
    const std::string out = g_dir + "/stdout.txt", err = g_dir + "/stderr.txt";
    const std::string cmd = "'" + g_tool + "' " + args + " >'" + out + "' 2>'" + err + "'";
    std::cout << "  run   edges " << args << "\n";
    const int raw = std::system(cmd.c_str());
    Run r;
    r.status = (raw != -1 && WIFEXITED(raw)) ? WEXITSTATUS(raw) : -1;
    r.out = slurp(out);
    r.err = slurp(err);
    std::istringstream lines(r.out);
    std::string line;
    while (std::getline(lines, line)) {
        const auto eq = line.find(" = ");
        if (eq == std::string::npos || line.find(':') != std::string::npos) continue;
        r.fig[line.substr(0, eq)] = std::strtod(line.c_str() + eq + 3, nullptr);
    }
    if (!r.err.empty()) std::cout << "  stderr: " << r.err;
    return r;
}

// A trapezoid clock from 0 to kVdd: its mid-level rising crossings at `rising`, falling ones
// halfway between (the last half a period after the last rise), linear ramps of `ramp`, sampled
// every `step` from t = 0.
struct Wave {
    std::vector<double> t, v;
};

Wave trapezoid(const std::vector<double>& rising, double ramp, double step) {
    std::vector<std::pair<double, bool>> tr;  // (centre, rising)
    for (size_t k = 0; k < rising.size(); ++k) {
        const double next = k + 1 < rising.size() ? rising[k + 1] : 2 * rising[k] - rising[k - 1];
        tr.push_back({rising[k], true});
        tr.push_back({0.5 * (rising[k] + next), false});
    }
    const double end = tr.back().first + ramp + 10 * step;
    Wave w;
    size_t j = 0;
    bool high = false;
    for (long i = 0;; ++i) {
        const double t = static_cast<double>(i) * step;
        if (t > end) break;
        while (j < tr.size() && tr[j].first + 0.5 * ramp <= t) high = tr[j++].second;
        double v = high ? kVdd : 0.0;
        if (j < tr.size() && t > tr[j].first - 0.5 * ramp) {
            const double f = (t - (tr[j].first - 0.5 * ramp)) / ramp;
            v = kVdd * (tr[j].second ? f : 1 - f);
        }
        w.t.push_back(t);
        w.v.push_back(v);
    }
    return w;
}

// Rising edges from a first edge and a list of periods.
std::vector<double> edges_from(double first, const std::vector<double>& periods) {
    std::vector<double> r{first};
    for (double p : periods) r.push_back(r.back() + p);
    return r;
}

// Writes one or more vectors on the grid of `t` as `time v1 time v2 ...`; `format` is a printf
// conversion; ngspice's own form is "% .8e " with a `set wr_vecnames` header.
std::string write_wave(const std::string& name, const std::vector<double>& t,
                       const std::vector<std::vector<double>>& vs, const char* format = "%.15e ",
                       const std::vector<std::string>& header = {}) {
    const std::string path = g_dir + "/" + name;
    FILE* f = std::fopen(path.c_str(), "w");
    if (!f) {
        std::cerr << "cannot write " << path << "\n";
        std::exit(2);
    }
    if (!header.empty()) {
        for (const auto& h : header) std::fprintf(f, " %-15s", h.c_str());
        std::fprintf(f, "\n");
    }
    for (size_t i = 0; i < t.size(); ++i) {
        for (const auto& v : vs) {
            std::fprintf(f, format, t[i]);
            std::fprintf(f, format, v[i]);
        }
        std::fprintf(f, "\n");
    }
    std::fclose(f);
    return "'" + path + "'";
}

std::string write_text(const std::string& name, const std::string& text) {
    const std::string path = g_dir + "/" + name;
    std::ofstream(path) << text;
    return "'" + path + "'";
}

// Reference statistics of a list of edge times, in long double, written apart from the tool.
struct Stats {
    long double mean, rms, c2c, pp, tie_pp;
};

Stats reference(const std::vector<double>& e) {
    const size_t n = e.size(), m = n - 1;
    std::vector<long double> p(m);
    for (size_t i = 0; i < m; ++i) p[i] = static_cast<long double>(e[i + 1]) - e[i];
    Stats s{};
    for (auto x : p) s.mean += x / m;
    long double lo = p[0], hi = p[0];
    for (size_t i = 0; i < m; ++i) {
        s.rms += (p[i] - s.mean) * (p[i] - s.mean) / m;
        lo = std::min(lo, p[i]);
        hi = std::max(hi, p[i]);
        if (i + 1 < m) s.c2c += (p[i + 1] - p[i]) * (p[i + 1] - p[i]) / (m - 1);
    }
    s.rms = std::sqrt(s.rms);
    s.c2c = std::sqrt(s.c2c);
    s.pp = hi - lo;
    // Least squares e_i = a + b i, by the normal equations.
    long double si = 0, se = 0, sii = 0, sie = 0;
    for (size_t i = 0; i < n; ++i) {
        si += i;
        se += e[i];
        sii += (long double)i * i;
        sie += i * (long double)e[i];
    }
    const long double b = (n * sie - si * se) / (n * sii - si * si), a = (se - b * si) / n;
    long double tlo = 0, thi = 0;
    for (size_t i = 0; i < n; ++i) {
        const long double tie = e[i] - (a + b * i);
        tlo = i ? std::min(tlo, tie) : tie;
        thi = i ? std::max(thi, tie) : tie;
    }
    s.tie_pp = thi - tlo;
    return s;
}

void check_stats(const Run& r, const Stats& s, const std::string& what) {
    check_exact(r["period_ps"], static_cast<double>(s.mean / kPs), what + " period_ps");
    check_exact(r["period_jitter_rms_ps"], static_cast<double>(s.rms / kPs), what + " period_jitter_rms_ps");
    check_exact(r["c2c_rms_ps"], static_cast<double>(s.c2c / kPs), what + " c2c_rms_ps");
    check_exact(r["period_jitter_pp_ps"], static_cast<double>(s.pp / kPs), what + " period_jitter_pp_ps");
    check_exact(r["tie_pp_ps"], static_cast<double>(s.tie_pp / kPs), what + " tie_pp_ps");
}

const char* kFigures[] = {"edges", "period_ps", "freq_ghz", "period_jitter_rms_ps", "c2c_rms_ps",
                          "period_jitter_pp_ps", "tie_pp_ps", "tj_ps"};

void check_success(const Run& r, bool noiseless) {
    check(r.status == 0, "exit status 0");
    bool all = r.fig.size() == 8;
    for (const char* f : kFigures) all = all && r.has(f);
    check(all, "prints exactly the eight figures");
    const bool note = r.out.find("jitter: deterministic (noiseless run, RJ = 0)\n") != std::string::npos;
    check(note == noiseless, noiseless ? "says the jitter is deterministic" : "no deterministic note with RJ > 0");
}

// ---- Cases -------------------------------------------------------------------------------------

// Sinusoidal period modulation P_k = T0 + A sin(2 pi k / M): over whole modulation cycles the
// period rms is A/sqrt(2), the peak-to-peak 2A (k = M/4 and 3M/4 are sampled), and the successive
// differences 2A sin(pi/M) cos(2 pi (k + 1/2)/M) have an rms of sqrt(2) A sin(pi/M).
constexpr double kT0 = 200 * kPs, kA = 3 * kPs;
constexpr int kM = 16, kLead = 20, kCycles = 8;

std::vector<double> sine_edges() {
    std::vector<double> p;
    for (int k = 0; k < kLead + kCycles * kM; ++k) p.push_back(kT0 + kA * std::sin(2 * kPi * k / kM));
    return edges_from(101 * kPs, p);
}

std::string sine_file() {
    const std::vector<double> e = sine_edges();
    const Wave w = trapezoid(e, 20 * kPs, 2 * kPs);
    return write_wave("sine_mod.txt", w.t, {w.v});
}

void case_sine() {
    const std::string f = sine_file();
    const std::vector<double> e = sine_edges();
    // The last 128 periods are 8 whole modulation cycles.
    Run r = run("--threshold 0.35 --last-cycles 128 " + f);
    check_success(r, true);
    check_exact(r["edges"], 129, "edges");
    check_exact(r["period_ps"], kT0 / kPs, "period_ps = T0");
    check_exact(r["freq_ghz"], 1e-9 / kT0, "freq_ghz = 1/T0");
    check_exact(r["period_jitter_rms_ps"], kA / std::sqrt(2.0) / kPs, "period rms = A/sqrt(2)");
    check_exact(r["period_jitter_pp_ps"], 2 * kA / kPs, "period pp = 2A");
    check_exact(r["tj_ps"], 2 * kA / kPs, "tj = DJ with RJ = 0");
    check_stats(r, reference(std::vector<double>(e.end() - 129, e.end())), "against the drawn edges:");
    // The last 129 periods give 128 differences: 8 whole cycles of the difference.
    Run c = run("--threshold 0.35 --last-cycles 129 " + f);
    check_success(c, true);
    check_exact(c["c2c_rms_ps"], std::sqrt(2.0) * kA * std::sin(kPi / kM) / kPs, "c2c rms = sqrt(2) A sin(pi/M)");
}

// Fit-free TIE against an ideal clock of a given period on the window's mean phase, computed
// apart from the drawn edges: at T0 itself, at `mean` (the window's own mean period, T0 here), and
// at 201 ps (a 1 ps period error grows a ramp that the least-squares TIE would hide).
void case_ideal() {
    const std::string f = sine_file();
    const std::vector<double> e = sine_edges();
    const std::vector<double> w(e.end() - 129, e.end());
    auto want = [&](double per, double& pp, double& rms) {
        const size_t n = w.size();
        double phi = 0;
        for (size_t i = 0; i < n; ++i) phi += (w[i] - w[0]) - per * static_cast<double>(i);
        phi /= static_cast<double>(n);
        double lo = 1e9, hi = -1e9, ss = 0;
        for (size_t i = 0; i < n; ++i) {
            const double x = (w[i] - w[0]) - per * static_cast<double>(i) - phi;
            lo = std::min(lo, x);
            hi = std::max(hi, x);
            ss += x * x;
        }
        pp = (hi - lo) / kPs;
        rms = std::sqrt(ss / static_cast<double>(n)) / kPs;
    };
    double pp, rms;
    for (const char* per : {"200", "mean", "201"}) {
        Run r = run(std::string("--threshold 0.35 --last-cycles 128 --ideal-period-ps ") + per + " " + f);
        check(r.status == 0 && r.fig.size() == 10, "exit status 0, the eight figures and the two TIE ones");
        want(std::string(per) == "201" ? 201 * kPs : kT0, pp, rms);
        check_exact(r["tie_ideal_pp_ps"], pp, std::string("tie_ideal_pp_ps at ") + per);
        check_exact(r["tie_ideal_rms_ps"], rms, std::string("tie_ideal_rms_ps at ") + per);
    }
    check(!run("--threshold 0.35 --last-cycles 128 " + f).has("tie_ideal_pp_ps"), "no ideal TIE unless asked");
}

// TJ = DJ(pp) + 14.069 RJ with a given RJ; no deterministic note then.
void case_tj() {
    const std::string f = sine_file();
    Run r = run("--threshold 0.35 --last-cycles 128 --rj-ps 0.25 " + f);
    check_success(r, false);
    check_exact(r["tj_ps"], 2 * kA / kPs + kQ * 0.25, "tj = 2A + 14.069 x 0.25 ps");
    Run p = run("--threshold 0.35 --last-cycles 128 --rj-ps 0.25 --prefix loop_ " + f);
    bool prefixed = p.fig.size() == 8;
    for (const char* n : kFigures) prefixed = prefixed && p.has(std::string("loop_") + n);
    check(prefixed, "--prefix loop_ names every figure loop_*");
    check_exact(p["loop_tj_ps"], r["tj_ps"], "prefixed tj equals tj");
}

// Gaussian period jitter, fixed seed: P_k = T0 + sigma g_k for M periods. Against the draws the
// figures are exact. Against sigma they hold within five standard errors of the estimators:
// the rms of M Gaussian deviations has a relative standard error of 1/sqrt(2M); the rms of the
// differences g_(k+1) - g_k (variance 2, lag-one correlation -1/2, so var(d^2) = 8 and
// cov(d_k^2, d_(k+1)^2) = 2) has sqrt(12/M)/2 on its square, hence sqrt(3/(4M)) on itself.
void case_gauss() {
    constexpr int M = 4000;
    constexpr double sigma = 1 * kPs;
    std::mt19937_64 rng(20261220);
    std::vector<double> p;
    while (static_cast<int>(p.size()) < M) {  // Box-Muller: the same draws on every library
        const double u1 = (static_cast<double>(rng() >> 11) + 0.5) / 9007199254740992.0;
        const double u2 = (static_cast<double>(rng() >> 11) + 0.5) / 9007199254740992.0;
        const double rad = std::sqrt(-2 * std::log(u1));
        p.push_back(kT0 + sigma * rad * std::cos(2 * kPi * u2));
        p.push_back(kT0 + sigma * rad * std::sin(2 * kPi * u2));
    }
    const std::vector<double> e = edges_from(101 * kPs, p);
    const Wave w = trapezoid(e, 20 * kPs, 5 * kPs);
    Run r = run("--threshold 0.35 " + write_wave("gauss.txt", w.t, {w.v}));
    check_success(r, true);
    check_exact(r["edges"], M + 1, "edges");
    check_stats(r, reference(e), "against the draws:");
    check_near(r["period_jitter_rms_ps"], sigma / kPs, 5 / std::sqrt(2.0 * M) * sigma / kPs,
               "period rms = sigma within 5/sqrt(2M)");
    check_near(r["c2c_rms_ps"], std::sqrt(2.0) * sigma / kPs, 5 * std::sqrt(3.0 / (4 * M)) * std::sqrt(2.0) * sigma / kPs,
               "c2c rms = sqrt(2) sigma within 5 sqrt(3/(4M))");
    check_exact(r["tj_ps"], r["period_jitter_pp_ps"], "tj = DJ with RJ = 0");
}

// A clean clock, with the default threshold (half-way): every jitter is zero, and so is TJ.
void case_clean() {
    std::vector<double> p(100, kT0);
    const Wave w = trapezoid(edges_from(101 * kPs, p), 20 * kPs, 2 * kPs);
    Run r = run(write_wave("clean.txt", w.t, {w.v}));
    check_success(r, true);
    check_exact(r["edges"], 101, "edges");
    check_exact(r["period_ps"], 200, "period_ps");
    check_exact(r["freq_ghz"], 5, "freq_ghz");
    for (const char* n : {"period_jitter_rms_ps", "c2c_rms_ps", "period_jitter_pp_ps", "tie_pp_ps", "tj_ps"})
        check_exact(r[n], 0, std::string(n) + " = 0");
}

// ngspice's own form: a `set wr_vecnames` header, `time v1 time v2`, "% .8e " numbers. Vector 1
// is a 5 GHz trapezoid, vector 2 a 3.9 GHz sine. The 9 significant digits hold an edge time to
// 1e-16 s, and linear interpolation on the sine's inflection errs by at most w^2 h^3 / 60 (under
// 1e-4 ps at a 2 ps step), so these checks hold to 1e-3 ps.
void case_ngspice_format() {
    std::vector<double> p(60, kT0);
    const Wave w = trapezoid(edges_from(101 * kPs, p), 20 * kPs, 2 * kPs);
    const double f2 = 3.9e9;
    std::vector<double> sine;
    for (double t : w.t) sine.push_back(0.5 * kVdd + 0.5 * kVdd * std::sin(2 * kPi * f2 * t));
    const std::string f = write_wave("ngspice.txt", w.t, {w.v, sine}, "% .8e ", {"time", "v(a)", "time", "v(b)"});
    Run a = run("--threshold 0.35 " + f);
    check_success(a, true);
    check_near(a["period_ps"], 200, 1e-3, "column 1: period_ps");
    check_near(a["period_jitter_pp_ps"], 0, 1e-3, "column 1: period_jitter_pp_ps");
    Run b = run("--threshold 0.35 --column 2 " + f);
    check_success(b, true);
    check_near(b["period_ps"], 1e12 / f2, 1e-3, "column 2: period_ps of the sine");
    check_near(b["freq_ghz"], f2 * 1e-9, 1e-6, "column 2: freq_ghz of the sine");
    for (const char* n : {"period_jitter_rms_ps", "c2c_rms_ps", "period_jitter_pp_ps", "tie_pp_ps"})
        check_near(b[n], 0, 1e-3, std::string("column 2: ") + n + " = 0");
}

// Windows: 20 periods of 200 ps from 101 ps (edges up to 4101 ps), then 20 of 250 ps (to 9101 ps).
std::string window_file() {
    std::vector<double> p(20, 200 * kPs);
    p.insert(p.end(), 20, 250 * kPs);
    const Wave w = trapezoid(edges_from(101 * kPs, p), 20 * kPs, 2 * kPs);
    return write_wave("window.txt", w.t, {w.v});
}

void case_window() {
    const std::string f = window_file();
    Run a = run("--threshold 0.35 --from 0 --to 4.2e-9 " + f);
    check_success(a, true);
    check_exact(a["edges"], 21, "--from 0 --to 4.2 ns: edges");
    check_exact(a["period_ps"], 200, "--from 0 --to 4.2 ns: period_ps");
    check_exact(a["period_jitter_pp_ps"], 0, "--from 0 --to 4.2 ns: period_jitter_pp_ps");
    Run b = run("--threshold 0.35 --from 4.0e-9 " + f);
    check_exact(b["edges"], 21, "--from 4.0 ns: edges");
    check_exact(b["period_ps"], 250, "--from 4.0 ns: period_ps");
    Run c = run("--threshold 0.35 --last-cycles 10 " + f);
    check_exact(c["edges"], 11, "--last-cycles 10: edges");
    check_exact(c["period_ps"], 250, "--last-cycles 10: period_ps");
    // 3701 3901 4101 4351 4601 4851 ps: periods 200 200 250 250 250.
    Run d = run("--threshold 0.35 --from 3.6e-9 --to 5.0e-9 " + f);
    check_exact(d["edges"], 6, "--from 3.6 --to 5.0 ns: edges");
    check_exact(d["period_ps"], 230, "--from 3.6 --to 5.0 ns: period_ps");
    check_exact(d["period_jitter_pp_ps"], 50, "--from 3.6 --to 5.0 ns: period_jitter_pp_ps");
    check_exact(d["c2c_rms_ps"], 50 / std::sqrt(4.0), "--from 3.6 --to 5.0 ns: c2c_rms_ps");
    // Both: the last 3 periods before 2 ns are 1301..1901 ps.
    Run e = run("--threshold 0.35 --to 2.0e-9 --last-cycles 3 " + f);
    check_exact(e["edges"], 4, "--to 2 ns --last-cycles 3: edges");
    check_exact(e["period_ps"], 200, "--to 2 ns --last-cycles 3: period_ps");
}

// Errors: non-zero exit, nothing on stdout, the file (and line) named on stderr.
void expect_error(const std::string& args, const std::string& file, const std::string& needle) {
    Run r = run(args);
    check(r.status != 0, "exit status non-zero");
    check(r.out.empty(), "nothing on stdout (no figure)");
    check(file.empty() || r.err.find(file) != std::string::npos, "stderr names the file");
    check(r.err.find(needle) != std::string::npos, "stderr says '" + needle + "'");
}

std::string lines_2col(int n, double step = 1e-12) {
    std::ostringstream s;
    for (int i = 0; i < n; ++i) s << i * step << " " << (i % 10 < 5 ? 0.0 : 0.7) << "\n";
    return s.str();
}

void case_error(const std::string& which) {
    if (which == "err_empty") {
        write_text("empty.txt", "");
        expect_error(g_dir + "/empty.txt", "empty.txt", "empty");
    } else if (which == "err_missing") {
        expect_error(g_dir + "/no_such_file.txt", "no_such_file.txt", "cannot open");
    } else if (which == "err_text") {
        std::string t = lines_2col(30);
        t.insert(t.find('\n', t.find("4e-12")) + 1, "5e-12 abc\n");
        const std::string f = write_text("text.txt", t);
        expect_error(f, "text.txt", "line 6: not a number: 'abc'");
    } else if (which == "err_nan") {
        std::string t = lines_2col(30) + "1e-10 nan\n";
        expect_error(write_text("nan.txt", t), "nan.txt", "line 31: not a number: 'nan'");
    } else if (which == "err_columns") {
        std::string t = lines_2col(30) + "1e-10 0.7 0.1\n";
        expect_error(write_text("columns.txt", t), "columns.txt", "line 31: 3 columns, expected 2");
    } else if (which == "err_odd") {
        expect_error(write_text("odd.txt", "0 0 0\n1e-12 1 1\n"), "odd.txt", "line 1: 3 columns");
    } else if (which == "err_vector") {
        expect_error("--column 2 " + write_text("vector.txt", lines_2col(30)), "vector.txt", "1 vector(s)");
    } else if (which == "err_time") {
        std::string t = lines_2col(30) + "2.9e-11 0.7\n";  // the 30th line was at 29e-12 s
        expect_error(write_text("time.txt", t), "time.txt", "line 31: time does not increase");
    } else if (which == "err_few") {
        // Two rising edges only (samples 5 and 15 of 20).
        expect_error("--threshold 0.35 " + write_text("few.txt", lines_2col(20)), "few.txt",
                     "fewer than 3 rising crossings");
    } else if (which == "err_flat") {
        std::string t = "0 0.7\n1e-12 0.7\n2e-12 0.7\n";
        expect_error(write_text("flat.txt", t), "flat.txt", "fewer than 3 rising crossings");
    } else if (which == "err_window") {
        const std::string f = window_file();  // one edge, 4351 ps, lies in 4.2..4.5 ns
        expect_error("--threshold 0.35 --from 4.2e-9 --to 4.5e-9 " + f, "window.txt",
                     "fewer than 3 rising crossings");
    } else if (which == "err_last") {
        expect_error("--threshold 0.35 --last-cycles 50 " + window_file(), "window.txt", "50 whole periods asked");
    } else if (which == "err_option") {
        expect_error("--bogus 1 " + window_file(), "", "unknown option --bogus");
        expect_error("--threshold x " + window_file(), "", "--threshold needs a number");
        expect_error("--last-cycles 1 " + window_file(), "", "--last-cycles needs a whole number >= 2");
        expect_error("--from 2e-9 --to 1e-9 " + window_file(), "", "--from must be before --to");
        expect_error("--ideal-period-ps 0 " + window_file(), "", "--ideal-period-ps needs a period");
        expect_error("--ideal-period-ps x " + window_file(), "", "--ideal-period-ps needs a period");
    } else {
        std::cerr << "unknown case " << which << "\n";
        std::exit(2);
    }
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::cerr << "usage: edges_test EDGES_BINARY WORK_FOLDER CASE\n";
        return 2;
    }
    g_tool = argv[1];
    const std::string name = argv[3];
    g_dir = std::string(argv[2]) + "/" + name;
    ::mkdir(argv[2], 0755);
    ::mkdir(g_dir.c_str(), 0755);
    std::cout << "case " << name << "\n";
    if (name == "sine") case_sine();
    else if (name == "tj") case_tj();
    else if (name == "gauss") case_gauss();
    else if (name == "clean") case_clean();
    else if (name == "ngspice_format") case_ngspice_format();
    else if (name == "window") case_window();
    else if (name == "ideal") case_ideal();
    else case_error(name);
    std::cout << (g_failures ? "FAILED: " + std::to_string(g_failures) + " check(s)\n" : "passed\n");
    return g_failures ? 1 : 0;
}
