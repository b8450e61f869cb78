// dco_size: chooses the DCO's ring stage, coarse unit and fine cell from ngspice tables.
//
// Inputs (benches/tables, swept by benches/tables/dco_sweep.py at tt, ss, ff):
//   dco_stage.csv  corner,flavour,nf,cl_ff,period_ps,i_ua   three-stage ring, ideal load per node
//   dco_loads.csv  corner,item,state,ceq_af                equivalent ring-node capacitance
// Model: the ring period is the table's T(corner, stage, C) with C the equivalent external
// capacitance on each node (piecewise linear in C); a load on one node counts one third.
//   C(c, k) = dummy + 21 sw_off + 21 fine_off + (c/3) dCu + (k/3) dfine
// Targets (the plan, DCO row): f(0,0) >= 5.5 GHz at ss, f(63,63) <= 2.25 GHz at ff, fine range
// 1.8 coarse units at tt and >= 1.5 at ss, K_fine 6-8 MHz/LSB near 5 GHz at tt; the unit
// capacitor near the swept 1-2 fF (its switch's efficiency is interpolated there).
// dco_calib.csv (optional): per switch, the factor by which the full DCO's measured fine range
// (in coarse units, near 5 GHz) fell short of this model; with it, the unit's weight is scaled
// and only measured switches are chosen.
// Usage: dco_size TABLE_DIR [--eval FLAVOUR,NF,SWITCH,FINE]
//   prints the candidates, the choice and why (and the model's figures for one design)
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

struct Pt { double c, t; };
static std::map<std::string, std::vector<Pt>> stage;   // "corner/fl/nf" -> T(C), C in fF, T in ps
static std::map<std::string, double> load;             // "corner/item/state" -> aF
static std::map<std::string, double> calib;            // switch -> measured unit scale
static std::map<std::string, double> center;           // switch -> Cu factor centring the fine range
static std::map<std::string, bool> usable;             // switch -> usable after measurement

static std::vector<std::string> split(const std::string& s) {
  std::vector<std::string> v; std::stringstream ss(s); std::string x;
  while (std::getline(ss, x, ',')) v.push_back(x);
  return v;
}

static bool read(const std::string& dir) {
  std::ifstream a(dir + "/dco_stage.csv"), b(dir + "/dco_loads.csv");
  if (!a || !b) return false;
  std::string line;
  std::getline(a, line);
  while (std::getline(a, line)) {
    auto v = split(line);
    if (v.size() < 5) continue;
    stage[v[0] + "/" + v[1] + "/" + v[2]].push_back({std::stod(v[3]), std::stod(v[4])});
  }
  std::getline(b, line);
  while (std::getline(b, line)) {
    auto v = split(line);
    if (v.size() < 4) continue;
    load[v[0] + "/" + v[1] + "/" + v[2]] = std::stod(v[3]);
  }
  std::ifstream c(dir + "/dco_calib.csv");   // optional: measured corrections
  if (c) {
    std::getline(c, line);
    while (std::getline(c, line)) {
      auto v = split(line);
      if (v.size() >= 4) {
        calib[v[0]] = std::stod(v[1]);
        usable[v[0]] = std::stoi(v[2]) != 0;
        center[v[0]] = std::stod(v[3]);
      }
    }
  }
  for (auto& kv : stage) std::sort(kv.second.begin(), kv.second.end(),
                                   [](const Pt& p, const Pt& q) { return p.c < q.c; });
  return !stage.empty() && !load.empty();
}

// Ring period (ps) with C fF of external load on every node.
static double period(const std::string& key, double c) {
  const auto& v = stage.at(key);
  size_t i = 1;
  while (i + 1 < v.size() && c > v[i].c) ++i;
  const Pt& p = v[i - 1]; const Pt& q = v[i];
  return p.t + (q.t - p.t) * (c - p.c) / (q.c - p.c);
}
static double slope(const std::string& key, double c) { return period(key, c + 0.01) * 100 - period(key, c) * 100; }

static double L(const std::string& corner, const std::string& item, const std::string& st) {
  auto it = load.find(corner + "/" + item + "/" + st);
  if (it == load.end()) { std::fprintf(stderr, "missing %s/%s/%s\n", corner.c_str(), item.c_str(), st.c_str()); std::exit(2); }
  return it->second;
}

struct Fine { std::string name, pfl, nfl; int np, nn; };
struct Cand {
  std::string stage_fl, sw, fine; int nf; double cu_ff;
  double fmax_ss, fmin_ff, k_mhz, units_tt, units_ss, units_ff, code5, fixed_ff, pw_uw;
  bool ok, calibrated; double score;
};

static const char* C3[] = {"tt", "ss", "ff"};

int main(int argc, char** argv) {
  std::string dir = argc > 1 ? argv[1] : "benches/tables";
  // --eval FLAVOUR,NF,SWITCH,FINE: also print the model's figures for that design, with the
  // unit capacitor the rule gives it (the design as built, against the choice)
  std::string eval = argc > 3 && std::string(argv[2]) == "--eval" ? argv[3] : "";
  if (!read(dir)) { std::fprintf(stderr, "dco_size: cannot read tables in %s\n", dir.c_str()); return 2; }
  const double kFmaxSS = 5.5, kFminFF = 2.25, kUnitsTT = 1.8, kUnitsSS = 1.5, kKlo = 6, kKhi = 8;
  std::vector<Fine> fines;
  for (std::string pf : {"rvt", "lvt", "slvt"})
    for (int np = 1; np <= 2; ++np) {
      fines.push_back({"p" + pf + "x" + std::to_string(np), pf, "", np, 0});
      for (std::string nfl : {"rvt", "lvt", "slvt"})
        fines.push_back({"p" + pf + "x" + std::to_string(np) + "-n" + nfl, pf, nfl, np, 1});
    }
  // fine cell: step (on - off) and off capacitance per corner, aF
  auto fine_c = [&](const Fine& f, const std::string& cn, bool on) {
    double c = f.np * L(cn, "fcell_p" + f.pfl, on ? "on" : "off");
    if (f.nn) c += f.nn * L(cn, "fcell_n" + f.nfl, on ? "on" : "off");
    return c;
  };
  std::vector<Cand> all;
  for (std::string sw : {"rvt1", "lvt1", "slvt1", "slvt2"})
    for (const auto& f : fines)
      for (std::string fl : {"rvt", "lvt"})
        for (int nf : {4, 6, 8, 10}) {
          Cand k{}; k.stage_fl = fl; k.sw = sw; k.fine = f.name; k.nf = nf;
          std::map<std::string, double> dfine, foff, fon, du, du1, du2, swoff, dum;
          for (auto cn : C3) {
            fon[cn] = fine_c(f, cn, true); foff[cn] = fine_c(f, cn, false);
            dfine[cn] = fon[cn] - foff[cn];
            swoff[cn] = L(cn, "cunit_" + sw, "off");
            du1[cn] = L(cn, "cunit_" + sw, "on") - swoff[cn];              // aF per fF, 1 fF unit
            du2[cn] = (L(cn, "cunit_" + sw + "_c2", "on") - L(cn, "cunit_" + sw + "_c2", "off")) / 2;  // 2 fF
            dum[cn] = L(cn, "dummy", "-");
          }
          if (dfine["tt"] <= 0) continue;
          // the switch passes less of a larger capacitor: efficiency linear in Cu through 1 and 2 fF
          auto eff = [&](const std::string& cn, double cu) { return du1[cn] + (du2[cn] - du1[cn]) * (cu - 1.0); };
          k.cu_ff = 1.0;
          for (int it = 0; it < 30; ++it)                           // nominal unit capacitor, fF
            k.cu_ff = 63.0 * dfine["tt"] / (kUnitsTT * eff("tt", k.cu_ff));
          // measured correction (dco_calib.csv): in the full DCO the coarse unit weighs more
          // against the fine cells than in the 4 GHz table ring; unmeasured switches keep 1
          double scale = calib.count(sw) ? calib[sw] : 1.0;
          auto effc = [&](const std::string& cn, double cu) { return scale * eff(cn, cu); };
          k.cu_ff = 1.0;
          for (int it = 0; it < 30; ++it)
            k.cu_ff = 63.0 * dfine["tt"] / (kUnitsTT * effc("tt", k.cu_ff));
          // the measured fine range falls with frequency: centre 1.8 units in 2.5..5 GHz
          if (center.count(sw)) k.cu_ff *= center[sw];
          for (auto cn : C3) du[cn] = effc(cn, k.cu_ff);
          k.calibrated = calib.count(sw) > 0 && usable[sw];
          auto cext = [&](const std::string& cn, double c, double fk) {  // fF per node
            return (dum[cn] + 21 * swoff[cn] + 21 * foff[cn] + c / 3 * du[cn] * k.cu_ff + fk / 3 * dfine[cn]) * 1e-3;
          };
          std::string key = std::string("/") + fl + "/" + std::to_string(nf);
          k.fmax_ss = 1e3 / period("ss" + key, cext("ss", 0, 0));
          k.fmin_ff = 1e3 / period("ff" + key, cext("ff", 63, 63));
          // coarse code (continuous) that gives 5 GHz at tt with fine at mid-code
          double lo = 0, hi = 63;
          for (int it = 0; it < 60; ++it) {
            double m = 0.5 * (lo + hi);
            (1e3 / period("tt" + key, cext("tt", m, 31)) > 5.0 ? lo : hi) = m;
          }
          k.code5 = lo;
          double cc = cext("tt", lo, 31), t = period("tt" + key, cc);
          k.k_mhz = 1e6 * (slope("tt" + key, cc) * dfine["tt"] * 1e-3 / 3) / (t * t);
          for (auto cn : C3) {
            double u = 63 * dfine[cn] / (du[cn] * k.cu_ff) * (center.count(sw) ? center[sw] : 1.0);
            if (std::string(cn) == "tt") k.units_tt = u;
            else if (std::string(cn) == "ss") k.units_ss = u;
            else k.units_ff = u;
          }
          k.fixed_ff = cext("tt", 0, 0);
          k.ok = k.fmax_ss >= kFmaxSS && k.fmin_ff <= kFminFF && k.units_ss >= kUnitsSS &&
                 k.k_mhz >= kKlo && k.k_mhz <= kKhi &&
                 k.cu_ff >= 0.6 && k.cu_ff <= 2.2 &&  // near the swept 1-2 fF units
                 (calib.empty() || k.calibrated);     // with measurements, only measured switches
          // score: the three margins (fast end at ss, slow end at ff, fine range at ss), each
          // counted up to 15 %, then K_fine near 7 MHz/LSB, then fewer fins
          double m[3] = {k.fmax_ss / kFmaxSS, kFminFF / k.fmin_ff, k.units_ss / kUnitsSS};
          k.score = -std::fabs(k.k_mhz - 7.0) - 0.02 * nf;
          for (double x : m) k.score += 5 * std::min(x, 1.15);
          all.push_back(k);
        }
  std::sort(all.begin(), all.end(), [](const Cand& a, const Cand& b) {
    if (a.ok != b.ok) return a.ok;
    return a.score > b.score;
  });
  std::printf("dco_size: %zu candidates from %s\n", all.size(), dir.c_str());
  std::printf("fine cell corner spread (fine range in coarse units, ss/tt and ff/tt, unit switch %s):\n", "slvt1");
  for (const auto& f : fines) {
    double d[3], u[3];
    for (int i = 0; i < 3; ++i) {
      d[i] = fine_c(f, C3[i], true) - fine_c(f, C3[i], false);
      u[i] = L(C3[i], "cunit_slvt1", "on") - L(C3[i], "cunit_slvt1", "off");
    }
    std::printf("  %-14s step tt %5.1f ss %5.1f ff %5.1f aF  off %5.1f aF  range ss/tt %.3f ff/tt %.3f\n",
                f.name.c_str(), d[0], d[1], d[2], fine_c(f, "tt", false),
                (d[1] / u[1]) / (d[0] / u[0]), (d[2] / u[2]) / (d[0] / u[0]));
  }
  std::printf("\nbest candidates (targets: fmax_ss>=%.2f fmin_ff<=%.2f GHz, units tt %.1f ss>=%.1f, K %g-%g MHz):\n",
              kFmaxSS, kFminFF, kUnitsTT, kUnitsSS, kKlo, kKhi);
  std::printf("  ok stage  nf switch fine            Cu_fF  fmax_ss fmin_ff  K_MHz  u_ss  u_ff code@5G C0ext_fF\n");
  for (size_t i = 0, shown = 0; i < all.size() && shown < 15; ++i) {
    if (std::getenv("DCO_SIZE_SWITCH") && all[i].sw != std::getenv("DCO_SIZE_SWITCH")) continue;
    ++shown;
    const auto& k = all[i];
    std::printf("  %s  %-4s %3d  %-6s %-14s %6.3f %7.2f %7.2f %6.2f %5.2f %5.2f %6.1f %6.2f\n", k.ok ? "y" : "n",
                k.stage_fl.c_str(), k.nf, k.sw.c_str(), k.fine.c_str(), k.cu_ff, k.fmax_ss, k.fmin_ff,
                k.k_mhz, k.units_ss, k.units_ff, k.code5, k.fixed_ff);
  }
  if (!eval.empty()) {
    for (const auto& k : all) {
      std::string key = k.stage_fl + "," + std::to_string(k.nf) + "," + k.sw + "," + k.fine;
      if (key != eval) continue;
      std::printf("\neval %s: Cu %.3f fF, f(0,0) ss %.2f GHz, f(63,63) ff %.2f GHz, K %.2f MHz/LSB, "
                  "units ss %.2f ff %.2f, targets %s\n", key.c_str(), k.cu_ff, k.fmax_ss, k.fmin_ff,
                  k.k_mhz, k.units_ss, k.units_ff, k.ok ? "met" : "not all met");
    }
  }
  const auto& b = all.front();
  std::printf("\nchoice: stage %s nmos %d pmos %d (foot %d), coarse unit %.3f fF with nmos %s switch, fine cell %s\n",
              b.stage_fl.c_str(), b.nf, b.nf / 2, 2 * b.nf, b.cu_ff, b.sw.c_str(), b.fine.c_str());
  std::printf("why: f(0,0) at ss %.2f GHz (>= %.2f), f(63,63) at ff %.2f GHz (<= %.2f), K_fine %.2f MHz/LSB at "
              "5 GHz tt (code %.1f), fine range %.2f / %.2f / %.2f coarse units at tt/ss/ff; %s\n",
              b.fmax_ss, kFmaxSS, b.fmin_ff, kFminFF, b.k_mhz, b.code5, b.units_tt, b.units_ss, b.units_ff,
              b.ok ? "every target met" : "NOT every target met: see the margins above");
  std::printf("chosen_cu_ff = %.4f\n", b.cu_ff);
  return b.ok ? 0 : 1;
}
