// tdc_size: the TDC's sizing tool.
//
//   tdc_size pick TAU_MIN_PS TAU_MAX_PS TABLE.csv...
//     Reads the delay-stage tables swept in ngspice (benches/tables/tdc_dly_<corner>.csv, rows of
//     corner, stage fins nf, extra load cl_ff, flop clock level clk, fall and rise step in ps) and
//     picks the stage: among rows at tt with no extra ideal load (an ideal cap would move with
//     cscale, not with the devices) and the flops' clock low (the state before a stop edge), the
//     fewest fins whose mean step lies in [TAU_MIN, TAU_MAX], ties to the one nearest the middle.
//     Fewest fins is least power and least load on the start input. Prints the choice, its step
//     at every corner in the table, the span 16 tau and the odd/even (rise/fall) step mismatch.
//
//   tdc_size mtbf TAU_S TW_S TCQ_S TSU_S FCK_HZ FDATA_HZ MTBF_MIN_S
//     Sets RETIME's flop count. With flop 1's regeneration time constant tau and window Tw (both
//     measured, benches/tables/tdc_retime_mtbf.py), its normal clock-to-output delay tcq and the
//     next flop's setup tsu, each extra flop adds S1 = 1/fck - tcq - tsu of resolution time, and
//       MTBF(n) = exp((n - 1) S1 / tau) / (Tw fck fdata)
//     for n flops in the chain. Prints MTBF for n = 1..4 and the least n meeting MTBF_MIN.
//
// Exit 0 on success, 1 when no row or no flop count meets the target, 2 on bad input.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

struct Row {
    std::string corner;
    int nf = 0;
    double cl_ff = 0, clk = 0, tf = 0, tr = 0;
    double tau() const { return 0.5 * (tf + tr); }
};

std::vector<Row> read_table(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    std::vector<Row> rows;
    std::string line;
    std::getline(in, line);  // header
    while (std::getline(in, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::stringstream ss(line);
        std::string f[6];
        for (auto& x : f) std::getline(ss, x, ',');
        Row r;
        r.corner = f[0];
        r.nf = std::stoi(f[1]);
        r.cl_ff = std::stod(f[2]);
        r.clk = std::stod(f[3]);
        r.tf = std::stod(f[4]);
        r.tr = std::stod(f[5]);
        rows.push_back(r);
    }
    return rows;
}

int pick(const std::vector<std::string>& paths, double lo, double hi) {
    std::vector<Row> rows;
    for (const auto& p : paths) {
        auto r = read_table(p);
        rows.insert(rows.end(), r.begin(), r.end());
    }
    const Row* best = nullptr;
    double mid = 0.5 * (lo + hi);
    for (const auto& r : rows) {
        if (r.corner != "tt" || r.cl_ff != 0 || r.clk != 0) continue;
        double t = r.tau();
        if (t < lo || t > hi) continue;
        if (!best || r.nf < best->nf ||
            (r.nf == best->nf && std::fabs(t - mid) < std::fabs(best->tau() - mid)))
            best = &r;
    }
    if (!best) {
        std::printf("no stage at tt meets %.2f..%.2f ps without extra load\n", lo, hi);
        return 1;
    }
    std::printf("stage: nf = %d (p and n), no extra load\n", best->nf);
    std::printf("tau_tt_ps = %.3f (fall %.3f, rise %.3f; rise/fall mismatch %.1f %%)\n",
                best->tau(), best->tf, best->tr, 100.0 * (best->tr - best->tf) / best->tau());
    std::printf("span_tt_ps = %.1f (16 steps)\n", 16 * best->tau());
    for (const auto& r : rows)
        if (r.corner != "tt" && r.nf == best->nf && r.cl_ff == 0 && r.clk == 0)
            std::printf("tau_%s_ps = %.3f, span %.1f ps\n", r.corner.c_str(), r.tau(), 16 * r.tau());
    // the neighbours in the table, to show why not one fin more or less
    for (const auto& r : rows)
        if (r.corner == "tt" && r.cl_ff == 0 && r.clk == 0 && r.nf != best->nf)
            std::printf("  (nf = %d: tau %.3f ps)\n", r.nf, r.tau());
    return 0;
}

int mtbf(double tau, double tw, double tcq, double tsu, double fck, double fd, double target) {
    if (tau <= 0 || tw <= 0 || fck <= 0 || fd <= 0) return 2;
    double s1 = 1.0 / fck - tcq - tsu;
    std::printf("resolution per added flop S1 = %.1f ps (period %.1f, tcq %.1f, tsu %.1f)\n",
                s1 * 1e12, 1e12 / fck, tcq * 1e12, tsu * 1e12);
    int need = 0;
    for (int n = 1; n <= 4; ++n) {
        double l10 = ((n - 1) * s1 / tau) / std::log(10.0) - std::log10(tw * fck * fd);
        std::printf("flops = %d: MTBF = 1e%.1f s (%.3g years)\n", n, l10,
                    std::pow(10.0, l10) / 3.156e7);
        if (!need && l10 >= std::log10(target)) need = n;
    }
    if (!need) {
        std::printf("no count up to 4 meets MTBF >= %.3g s\n", target);
        return 1;
    }
    std::printf("flops_needed = %d (MTBF >= %.3g s)\n", need, target);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        std::string mode = argc > 1 ? argv[1] : "";
        if (mode == "pick" && argc >= 5)
            return pick(std::vector<std::string>(argv + 4, argv + argc), std::atof(argv[2]),
                        std::atof(argv[3]));
        if (mode == "mtbf" && argc == 9)
            return mtbf(std::atof(argv[2]), std::atof(argv[3]), std::atof(argv[4]),
                        std::atof(argv[5]), std::atof(argv[6]), std::atof(argv[7]),
                        std::atof(argv[8]));
    } catch (const std::exception& e) {
        std::fprintf(stderr, "tdc_size: %s\n", e.what());
        return 2;
    }
    std::fprintf(stderr,
                 "usage: tdc_size pick TAU_MIN_PS TAU_MAX_PS TABLE.csv...\n"
                 "       tdc_size mtbf TAU_S TW_S TCQ_S TSU_S FCK_HZ FDATA_HZ MTBF_MIN_S\n");
    return 2;
}
