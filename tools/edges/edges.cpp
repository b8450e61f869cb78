// edges: period and jitter of a clock waveform written by ngspice's `wrdata FILE v(out)`.
//
// Reads `time value` columns (with more vectors, `time v1 time v2 ...`; --column K picks the
// K-th vector), finds the rising crossings of a threshold by linear interpolation between
// samples, keeps those in a window, and prints one figure a line as `name = number`:
//
//   edges                 rising crossings in the window (n; n - 1 periods P_i)
//   period_ps             mean period, (t_last - t_first) / (n - 1)
//   freq_ghz              1 / period
//   period_jitter_rms_ps  rms of P_i about its mean (divided by n - 1, the population rms)
//   c2c_rms_ps            rms of P_(i+1) - P_i (divided by n - 2; not about a mean)
//   period_jitter_pp_ps   max P_i - min P_i
//   tie_pp_ps             peak-to-peak time-interval error against the least-squares ideal clock
//   tie_ideal_pp_ps, tie_ideal_rms_ps   with --ideal-period-ps P (ps, or `mean` for the window's
//                         mean period): the time-interval error against the fit-free ideal clock,
//                         edges t_0 + phi + i P with phi the window's mean phase, so the rms is
//                         about the mean
//   tj_ps                 DJ(pp) + 14.069 RJ(rms) at a BER of 1e-12; DJ is period_jitter_pp_ps,
//                         RJ comes from --rj-ps (default 0: a noiseless run, and a line
//                         `jitter: deterministic (noiseless run, RJ = 0)` says so)
//
// Any error (unreadable file, malformed line, time not increasing, fewer than 3 crossings)
// prints a message naming the file and line on stderr and exits non-zero before any figure.

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace {

// Dual-Dirac scale at a bit error rate of 1e-12: 2 Q with Q = 7.0345 (the specification's 14.069).
constexpr double kQ_BER_1e12 = 14.069;

struct Options {
    std::string file;
    int column = 1;                     // which vector of the file (1-based)
    bool has_threshold = false;
    double threshold = 0;               // volts
    bool has_from = false, has_to = false;
    double from = 0, to = 0;            // seconds
    long last_cycles = 0;               // 0: not asked
    double rj_ps = 0;
    std::string prefix;
    bool has_ideal = false, ideal_mean = false;
    double ideal_ps = 0;                // period of the ideal clock for the fit-free TIE
};

const char* const kUsage =
    "usage: edges [--column K] [--threshold V] [--from T] [--to T] [--last-cycles K]\n"
    "             [--ideal-period-ps P|mean] [--rj-ps X] [--prefix NAME_] FILE\n";

[[noreturn]] void usage_error(const std::string& msg) {
    std::cerr << "edges: " << msg << "\n" << kUsage;
    std::exit(2);
}

[[noreturn]] void data_error(const std::string& file, const std::string& msg) {
    std::cerr << "edges: " << file << ": " << msg << "\n";
    std::exit(1);
}

// A whole token as a finite double, or false.
bool parse_number(const std::string& s, double& out) {
    if (s.empty()) return false;
    char* end = nullptr;
    errno = 0;
    out = std::strtod(s.c_str(), &end);
    return end == s.c_str() + s.size() && errno != ERANGE && std::isfinite(out);
}

double option_number(const std::string& name, const char* text) {
    double v;
    if (!parse_number(text, v)) usage_error(name + " needs a number, got '" + text + "'");
    return v;
}

Options parse_options(int argc, char** argv) {
    Options o;
    for (int i = 1; i < argc; ++i) {
        std::string a = argv[i];
        auto value = [&]() -> const char* {
            if (i + 1 >= argc) usage_error(a + " needs a value");
            return argv[++i];
        };
        if (a == "--column") {
            double k = option_number(a, value());
            if (k < 1 || k != std::floor(k) || k > 1e6) usage_error("--column needs a whole number >= 1");
            o.column = static_cast<int>(k);
        } else if (a == "--threshold") {
            o.threshold = option_number(a, value());
            o.has_threshold = true;
        } else if (a == "--from") {
            o.from = option_number(a, value());
            o.has_from = true;
        } else if (a == "--to") {
            o.to = option_number(a, value());
            o.has_to = true;
        } else if (a == "--last-cycles") {
            double k = option_number(a, value());
            if (k < 2 || k != std::floor(k) || k > 1e9) usage_error("--last-cycles needs a whole number >= 2");
            o.last_cycles = static_cast<long>(k);
        } else if (a == "--rj-ps") {
            o.rj_ps = option_number(a, value());
            if (o.rj_ps < 0) usage_error("--rj-ps must not be negative");
        } else if (a == "--ideal-period-ps") {
            const std::string v = value();
            o.has_ideal = true;
            if (v == "mean") {
                o.ideal_mean = true;
            } else {
                char* end = nullptr;
                o.ideal_ps = std::strtod(v.c_str(), &end);
                if (end == v.c_str() || *end || !(o.ideal_ps > 0) || !std::isfinite(o.ideal_ps))
                    usage_error("--ideal-period-ps needs a period > 0 in ps, or `mean`");
            }
        } else if (a == "--prefix") {
            o.prefix = value();
            if (o.prefix.find_first_of(" \t=") != std::string::npos)
                usage_error("--prefix must hold no blank and no '='");
        } else if (a == "-h" || a == "--help") {
            std::fputs(kUsage, stderr);  // stdout carries figures only
            std::exit(0);
        } else if (a.size() > 1 && a[0] == '-' && a[1] == '-') {
            usage_error("unknown option " + a);
        } else {
            if (!o.file.empty()) usage_error("one waveform file only");
            o.file = a;
        }
    }
    if (o.file.empty()) usage_error("no waveform file given");
    if (o.has_from && o.has_to && !(o.from < o.to)) usage_error("--from must be before --to");
    return o;
}

std::string num(double x) {
    std::ostringstream s;
    s << x;
    return s.str();
}

std::vector<std::string> split(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> tokens;
    std::string t;
    while (in >> t) tokens.push_back(t);
    return tokens;
}

struct Waveform {
    std::vector<double> t, v;
};

// Reads the K-th vector. Every data line holds the same even number of columns, time strictly
// increases, and the first line may be ngspice's `set wr_vecnames` header (names, no numbers).
Waveform read_waveform(const Options& o) {
    std::ifstream in(o.file);
    if (!in) data_error(o.file, "cannot open");
    Waveform w;
    std::string line;
    size_t columns = 0;
    long number = 0, header_columns = 0, previous = 0;
    while (std::getline(in, line)) {
        ++number;
        const std::string where = "line " + std::to_string(number) + ": ";
        std::vector<std::string> tok = split(line);
        if (tok.empty()) continue;  // blank lines (a trailing newline) carry nothing
        double first;
        if (w.t.empty() && header_columns == 0 && !parse_number(tok[0], first)) {
            for (const auto& s : tok)
                if (parse_number(s, first)) data_error(o.file, where + "neither a header nor data: '" + line + "'");
            header_columns = static_cast<long>(tok.size());
            continue;
        }
        if (columns == 0) {
            columns = tok.size();
            if (columns % 2 != 0)
                data_error(o.file, where + std::to_string(columns) +
                                       " columns; wrdata writes pairs (time value ...)");
            if (header_columns != 0 && static_cast<size_t>(header_columns) != columns)
                data_error(o.file, where + std::to_string(columns) + " columns under a header of " +
                                       std::to_string(header_columns));
            if (columns < 2 * static_cast<size_t>(o.column))
                data_error(o.file, where + "--column " + std::to_string(o.column) + " asked, the file holds " +
                                       std::to_string(columns / 2) + " vector(s)");
        } else if (tok.size() != columns) {
            data_error(o.file, where + std::to_string(tok.size()) + " columns, expected " + std::to_string(columns));
        }
        std::vector<double> x(columns);
        for (size_t i = 0; i < columns; ++i)
            if (!parse_number(tok[i], x[i])) data_error(o.file, where + "not a number: '" + tok[i] + "'");
        const double t = x[2 * (o.column - 1)], v = x[2 * o.column - 1];
        if (!w.t.empty() && !(t > w.t.back()))
            data_error(o.file, where + "time does not increase (" + tok[2 * (o.column - 1)] + " after " +
                                   num(w.t.back()) + " on line " + std::to_string(previous) +
                                   "); if ngspice rounded it, raise `set numdgt`");
        previous = number;
        w.t.push_back(t);
        w.v.push_back(v);
    }
    if (in.bad()) data_error(o.file, "read error");
    if (w.t.empty()) data_error(o.file, "no data (an empty file, or a header alone)");
    return w;
}

// Rising crossings: v[i-1] < thr <= v[i], placed by linear interpolation between the two samples.
std::vector<double> rising_crossings(const Waveform& w, double thr) {
    std::vector<double> edges;
    for (size_t i = 1; i < w.t.size(); ++i)
        if (w.v[i - 1] < thr && w.v[i] >= thr)
            edges.push_back(w.t[i - 1] + (thr - w.v[i - 1]) * (w.t[i] - w.t[i - 1]) / (w.v[i] - w.v[i - 1]));
    return edges;
}

void print_figure(const Options& o, const char* name, double value) {
    std::printf("%s%s = %.9g\n", o.prefix.c_str(), name, value);
}

}  // namespace

int main(int argc, char** argv) {
    const Options o = parse_options(argc, argv);
    const Waveform w = read_waveform(o);

    double thr = o.threshold;
    if (!o.has_threshold) {
        const auto [lo, hi] = std::minmax_element(w.v.begin(), w.v.end());
        thr = *lo + 0.5 * (*hi - *lo);
    }

    std::vector<double> all = rising_crossings(w, thr), t;
    for (double e : all)
        if ((!o.has_from || e >= o.from) && (!o.has_to || e <= o.to)) t.push_back(e);
    const std::string window = (o.has_from || o.has_to) ? " in the window " + (o.has_from ? num(o.from) : "start") +
                                                              " to " + (o.has_to ? num(o.to) : "end") + " s"
                                                        : "";
    if (o.last_cycles > 0) {
        if (t.size() < static_cast<size_t>(o.last_cycles) + 1)
            data_error(o.file, std::to_string(o.last_cycles) + " whole periods asked, " +
                                   std::to_string(t.size()) + " rising crossings of " + num(thr) +
                                   " V found" + window);
        t.erase(t.begin(), t.end() - (o.last_cycles + 1));
    }
    if (t.size() < 3)
        data_error(o.file, "fewer than 3 rising crossings of " + num(thr) + " V" + window + " (" +
                               std::to_string(t.size()) + " found)");

    // Periods; sums below use times from the first edge, so large absolute times cost no precision.
    const size_t n = t.size(), m = n - 1;
    std::vector<double> p(m);
    for (size_t i = 0; i < m; ++i) p[i] = t[i + 1] - t[i];
    const double mean = (t[n - 1] - t[0]) / static_cast<double>(m);

    double var = 0, c2c = 0;
    for (size_t i = 0; i < m; ++i) var += (p[i] - mean) * (p[i] - mean);
    for (size_t i = 0; i + 1 < m; ++i) c2c += (p[i + 1] - p[i]) * (p[i + 1] - p[i]);
    const double rms = std::sqrt(var / static_cast<double>(m));
    const double c2c_rms = std::sqrt(c2c / static_cast<double>(m - 1));
    const auto [pmin, pmax] = std::minmax_element(p.begin(), p.end());
    const double pp = *pmax - *pmin;

    // Time-interval error against the least-squares line t = a + b i (index centred on its mean).
    const double ic = 0.5 * static_cast<double>(n - 1);
    double ubar = 0, sxx = 0, sxu = 0;
    for (size_t i = 0; i < n; ++i) ubar += t[i] - t[0];
    ubar /= static_cast<double>(n);
    for (size_t i = 0; i < n; ++i) {
        const double x = static_cast<double>(i) - ic;
        sxx += x * x;
        sxu += x * (t[i] - t[0] - ubar);
    }
    const double slope = sxu / sxx;
    double tie_lo = 0, tie_hi = 0;
    for (size_t i = 0; i < n; ++i) {
        const double tie = (t[i] - t[0] - ubar) - slope * (static_cast<double>(i) - ic);
        tie_lo = i ? std::min(tie_lo, tie) : tie;
        tie_hi = i ? std::max(tie_hi, tie) : tie;
    }

    // Time-interval error against the ideal clock of period P, placed on the window's mean phase.
    double tie_i_pp = 0, tie_i_rms = 0;
    if (o.has_ideal) {
        const double per = o.ideal_mean ? mean : o.ideal_ps * 1e-12;
        double phi = 0;
        for (size_t i = 0; i < n; ++i) phi += (t[i] - t[0]) - per * static_cast<double>(i);
        phi /= static_cast<double>(n);
        double lo = 0, hi = 0, ss = 0;
        for (size_t i = 0; i < n; ++i) {
            const double tie = (t[i] - t[0]) - per * static_cast<double>(i) - phi;
            lo = i ? std::min(lo, tie) : tie;
            hi = i ? std::max(hi, tie) : tie;
            ss += tie * tie;
        }
        tie_i_pp = hi - lo;
        tie_i_rms = std::sqrt(ss / static_cast<double>(n));
    }

    const double ps = 1e12;
    print_figure(o, "edges", static_cast<double>(n));
    print_figure(o, "period_ps", mean * ps);
    print_figure(o, "freq_ghz", 1e-9 / mean);
    print_figure(o, "period_jitter_rms_ps", rms * ps);
    print_figure(o, "c2c_rms_ps", c2c_rms * ps);
    print_figure(o, "period_jitter_pp_ps", pp * ps);
    print_figure(o, "tie_pp_ps", (tie_hi - tie_lo) * ps);
    if (o.has_ideal) {
        print_figure(o, "tie_ideal_pp_ps", tie_i_pp * ps);
        print_figure(o, "tie_ideal_rms_ps", tie_i_rms * ps);
    }
    print_figure(o, "tj_ps", pp * ps + kQ_BER_1e12 * o.rj_ps);
    if (o.rj_ps == 0) std::printf("jitter: deterministic (noiseless run, RJ = 0)\n");
    return 0;
}
