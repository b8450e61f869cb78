#include "tables.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <sys/stat.h>

namespace lomvar {

bool file_exists(const std::string& path) {
    struct stat st;
    return stat(path.c_str(), &st) == 0;
}

static std::string trim(const std::string& s) {
    size_t a = s.find_first_not_of(" \t\r\n"), b = s.find_last_not_of(" \t\r\n");
    return a == std::string::npos ? std::string() : s.substr(a, b - a + 1);
}

static std::vector<std::string> split(const std::string& line) {
    std::vector<std::string> out;
    std::stringstream ss(line);
    std::string cell;
    while (std::getline(ss, cell, ',')) out.push_back(trim(cell));
    return out;
}

static double num(const std::string& s, const std::string& where) {
    char* end = nullptr;
    double v = std::strtod(s.c_str(), &end);
    if (s.empty() || end == s.c_str() || *end != '\0' || !std::isfinite(v))
        throw std::runtime_error("unparsed number '" + s + "' in " + where);
    return v;
}

std::vector<std::vector<std::string>> read_csv(const std::string& path,
                                               std::vector<std::string>* header) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::vector<std::vector<std::string>> rows;
    std::string line;
    bool first = true;
    while (std::getline(in, line)) {
        line = trim(line);
        if (line.empty() || line[0] == '#') continue;
        if (first) {
            if (header) *header = split(line);
            first = false;
            continue;
        }
        rows.push_back(split(line));
    }
    if (first) throw std::runtime_error("empty file " + path);
    return rows;
}

std::map<std::string, double> read_name_value(const std::string& path) {
    std::vector<std::string> hdr;
    auto rows = read_csv(path, &hdr);
    std::map<std::string, double> m;
    if (hdr.size() == 2 && hdr[0] == "name") {           // name,value rows
        for (auto& r : rows) {
            if (r.size() != 2) throw std::runtime_error("bad row in " + path);
            if (r[0] == "name" || r[0] == "corner") continue;   // text, read apart
            m[r[0]] = num(r[1], path);
        }
    } else {                                             // one row under named columns
        if (rows.size() != 1 || rows[0].size() != hdr.size())
            throw std::runtime_error("expected name,value rows or one row under its header in " + path);
        for (size_t i = 0; i < hdr.size(); ++i) {
            if (hdr[i] == "name") continue;
            m[hdr[i]] = num(rows[0][i], path);
        }
    }
    return m;
}

static double need(const std::map<std::string, double>& m, const std::string& k, const std::string& path) {
    auto it = m.find(k);
    if (it == m.end()) throw std::runtime_error("missing '" + k + "' in " + path);
    return it->second;
}

void DcoTable::load(const std::string& path) {
    std::vector<std::string> hdr;
    auto rows = read_csv(path, &hdr);
    if (hdr.size() != 3 || hdr[0] != "coarse" || hdr[1] != "fine" || hdr[2] != "f_hz")
        throw std::runtime_error("expected header coarse,fine,f_hz in " + path);
    std::array<double, 64> t0{}, t63{};
    std::array<bool, 64> h0{}, h63{};
    std::map<int, std::map<int, double>> curves;   // band -> fine -> period
    for (auto& r : rows) {
        if (r.size() != 3) throw std::runtime_error("bad row in " + path);
        int c = int(num(r[0], path)), k = int(num(r[1], path));
        double f = num(r[2], path);
        if (c < 0 || c > 63 || k < 0 || k > 63 || f <= 0) throw std::runtime_error("bad code or f in " + path);
        double t = 1.0 / f;
        if (k == 0) { t0[c] = t; h0[c] = true; }
        else if (k == 63) { t63[c] = t; h63[c] = true; }
        else curves[c][k] = t;
    }
    for (int c = 0; c < 64; ++c)
        if (!h0[c] || !h63[c])
            throw std::runtime_error("coarse " + std::to_string(c) + " lacks fine 0 or 63 in " + path);
    // shapes of the measured bands, on every fine code
    std::vector<std::array<double, 64>> shapes;
    bands_.clear();
    for (auto& [b, pts] : curves) {
        std::map<int, double> p = pts;
        p[0] = t0[b];
        p[63] = t63[b];
        if (p.size() < 4) throw std::runtime_error("fine curve of band " + std::to_string(b) + " too short in " + path);
        std::array<double, 64> s{};
        double span = t63[b] - t0[b];
        if (span <= 0) throw std::runtime_error("band " + std::to_string(b) + ": fine 63 not slower than fine 0 in " + path);
        for (int k = 0; k < 64; ++k) {
            auto hi = p.lower_bound(k);
            double t;
            if (hi->first == k) t = hi->second;
            else {
                auto lo = std::prev(hi);
                double w = double(k - lo->first) / double(hi->first - lo->first);
                t = lo->second + w * (hi->second - lo->second);
            }
            s[k] = (t - t0[b]) / span;
        }
        bands_.push_back(b);
        shapes.push_back(s);
    }
    if (bands_.empty()) throw std::runtime_error("no fine curve in " + path);
    for (int c = 0; c < 64; ++c) {
        // shape at c: linear between the measured bands around it, held outside
        std::array<double, 64> s{};
        if (c <= bands_.front()) s = shapes.front();
        else if (c >= bands_.back()) s = shapes.back();
        else {
            size_t j = 1;
            while (bands_[j] < c) ++j;
            double w = double(c - bands_[j - 1]) / double(bands_[j] - bands_[j - 1]);
            for (int k = 0; k < 64; ++k) s[k] = shapes[j - 1][k] + w * (shapes[j][k] - shapes[j - 1][k]);
        }
        for (int k = 0; k < 64; ++k) f_[c][k] = 1.0 / (t0[c] + s[k] * (t63[c] - t0[c]));
    }
}

// ---------------------------------------------------------------- the regulator
double Regulator::vdc(double vdd) const {
    // a corner at an end of the range (ss at 0.665 V, ff at 0.735 V) has that point as its own:
    // the slope on that side is the other side's
    double lo = vdd0 - vdd_lo > 1e-6 ? (v_0 - v_lo) / (vdd0 - vdd_lo) : (v_hi - v_0) / (vdd_hi - vdd0);
    double hi = vdd_hi - vdd0 > 1e-6 ? (v_hi - v_0) / (vdd_hi - vdd0) : lo;
    return v_0 + (vdd <= vdd0 ? lo : hi) * (vdd - vdd0);
}

double Regulator::step_term(double dt_ps, double dvdd) const {
    const std::vector<double>& h = dvdd > 0 ? h_up : h_dn;
    double x = dt_ps / step_dt_ps;
    if (dvdd == 0 || x < 0 || x >= double(h.size() - 1)) return 0.0;
    size_t i = size_t(x);
    double w = x - double(i);
    double hv = h[i] + w * (h[i + 1] - h[i]);
    return (hv - h.back()) * std::abs(dvdd) / step_dvdd;
}

double Regulator::psd(double f) const {
    if (f <= nf_hz.front()) return ns_v2.front();
    if (f >= nf_hz.back()) return ns_v2.back();
    size_t i = size_t(std::upper_bound(nf_hz.begin(), nf_hz.end(), f) - nf_hz.begin());
    double w = std::log(f / nf_hz[i - 1]) / std::log(nf_hz[i] / nf_hz[i - 1]);
    return std::exp(std::log(ns_v2[i - 1]) + w * (std::log(ns_v2[i]) - std::log(ns_v2[i - 1])));
}

void Corner::load(const std::string& dir, bool step) {
    step_only = step;
    auto c = read_name_value(dir + "/corner.csv");
    temp_c = need(c, "temp_c", "corner.csv");
    vdd_v = need(c, "vdd_v", "corner.csv");
    temp_end_c = need(c, "temp_ramp_end_c", "corner.csv");
    vreg_v = need(c, "vreg_v", "corner.csv");
    vreg_lo_v = need(c, "vreg_lo_v", "corner.csv");
    vreg_hi_v = need(c, "vreg_hi_v", "corner.csv");
    if (!(vreg_lo_v < vreg_v && vreg_v < vreg_hi_v))
        throw std::runtime_error("corner.csv: want vreg_lo_v < vreg_v < vreg_hi_v");
    {   // the name is text: read it apart
        std::vector<std::string> hdr;
        auto rows = read_csv(dir + "/corner.csv", &hdr);
        name = "corner";
        if (hdr.size() == 2 && hdr[0] == "name") {
            for (auto& r : rows) if (r.size() == 2 && (r[0] == "corner" || r[0] == "name")) name = r[1];
        } else if (!rows.empty() && !hdr.empty() && hdr[0] == "name") {
            name = rows[0][0];
        }
    }
    nom.load(dir + "/dco_nom.csv");
    std::string ramp_file = dir + (temp_end_c > temp_c ? "/dco_hot.csv" : "/dco_cold.csv");
    if (step_only) ramp = nom;   // a step never leaves the corner's temperature
    else ramp.load(ramp_file);
    vlo.load(dir + "/dco_vlo.csv");
    vhi.load(dir + "/dco_vhi.csv");
    load_regulator(dir);

    std::vector<std::string> hdr;
    auto rows = read_csv(dir + "/tdc.csv", &hdr);
    if (hdr.size() != 2 || hdr[0] != "dt_ps" || hdr[1] != "q")
        throw std::runtime_error("expected header dt_ps,q in tdc.csv");
    std::vector<std::pair<double, unsigned>> pts;
    for (auto& r : rows) {
        if (r.size() != 2) throw std::runtime_error("bad row in tdc.csv");
        double q = num(r[1], "tdc.csv");
        if (q < 0 || q > 65535 || q != std::floor(q)) throw std::runtime_error("bad q in tdc.csv");
        pts.push_back({num(r[0], "tdc.csv"), unsigned(q)});
    }
    std::sort(pts.begin(), pts.end());
    if (pts.size() < 100 || pts.front().first > -1990 || pts.back().first < 1990)
        throw std::runtime_error("tdc.csv does not cover -2000..2000 ps");
    for (auto& p : pts) { tdc_dt.push_back(p.first); tdc_q.push_back(p.second); }

    auto d = read_name_value(dir + "/delays.csv");
    div_delay_ps = need(d, "div_delay_ps", "delays.csv");
    div_latency_cycles = int(std::lround(need(d, "div_latency_cycles", "delays.csv")));
    retime_cycles = int(std::lround(need(d, "retime_cycles", "delays.csv")));
    retime_delay_ps = need(d, "retime_delay_ps", "delays.csv");
    tdc_tau_ps = need(d, "tdc_tau_ps", "delays.csv");
    auto opt = [&](const std::string& k, double dflt) { auto it = d.find(k); return it == d.end() ? dflt : it->second; };
    retime_aperture_ps = opt("retime_aperture_ps", 0.0);
    retime_fall_cycles = int(std::lround(opt("retime_fall_cycles", retime_cycles)));
    retime_fall_delay_ps = opt("retime_fall_delay_ps", retime_delay_ps);
    retime_fall_aperture_ps = opt("retime_fall_aperture_ps", retime_aperture_ps);
    tau_line = opt("tdc_tau_line_ps", 0.0);
    tau_line_ramp = opt("tdc_tau_line_ramp_ps", tau_line);
    tau_line_vlo = opt("tdc_tau_line_vlo_ps", tau_line);
    tau_line_vhi = opt("tdc_tau_line_vhi_ps", tau_line);
    if (tau_line < 0 || tau_line_ramp < 0 || tau_line_vlo < 0 || tau_line_vhi < 0 ||
        (tau_line > 0 && !(tau_line_ramp > 0 && tau_line_vlo > 0 && tau_line_vhi > 0)))
        throw std::runtime_error("bad tdc_tau_line figures in delays.csv");

    if (step_only) return;   // noise.csv: the noise tasks only
    auto n = read_name_value(dir + "/noise.csv");
    white_fm_dbc_1mhz = need(n, "white_fm_dbc_1mhz", "noise.csv");
    flicker_corner_hz = need(n, "flicker_corner_hz", "noise.csv");
    f_meas_hz = need(n, "f_meas_hz", "noise.csv");
}

double Corner::dco_f(int coarse, int fine, const Env& env) const {
    double f0 = nom.f(coarse, fine);
    double f = f0 + (ramp.f(coarse, fine) - f0) * (env.temp_c - temp_c) / (temp_end_c - temp_c);
    if (env.vreg_v < vreg_v)
        f += (vlo.f(coarse, fine) - f0) * (vreg_v - env.vreg_v) / (vreg_v - vreg_lo_v);
    else
        f += (vhi.f(coarse, fine) - f0) * (env.vreg_v - vreg_v) / (vreg_hi_v - vreg_v);
    return f * env.fscale;
}

double Corner::dco_dfdv(int coarse, int fine) const {
    return (vhi.f(coarse, fine) - vlo.f(coarse, fine)) / (vreg_hi_v - vreg_lo_v);
}

Env Corner::env0() const {
    Env e;
    e.temp_c = temp_c;
    e.vdd_v = vdd_v;
    e.vreg_v = ldo.vdc(vdd_v);
    return e;
}

double Corner::tdc_scale(const Env& env) const {
    if (tau_line <= 0) return 1.0;
    double t = tau_line + (tau_line_ramp - tau_line) * (env.temp_c - temp_c) / (temp_end_c - temp_c);
    if (env.vdd_v < vdd_v && vdd_v > 0.665 + 1e-6)
        t += (tau_line_vlo - tau_line) * (vdd_v - env.vdd_v) / (vdd_v - 0.665);
    else if (env.vdd_v > vdd_v && vdd_v < 0.735 - 1e-6)
        t += (tau_line_vhi - tau_line) * (env.vdd_v - vdd_v) / (0.735 - vdd_v);
    return tau_line / t;
}

// ldo.csv (name,value): vdd_lo_v, vdd_hi_v, vreg_at_vdd_lo_v, vreg_at_vdd_v, vreg_at_vdd_hi_v,
// step_dvdd_v, startup_settle_ns; ldo_step.csv (t_ns,dvreg_up_v,dvreg_dn_v) every reference
// period from the step; ldo_noise.csv (f_hz,svreg_v2_hz).
void Corner::load_regulator(const std::string& dir) {
    auto m = read_name_value(dir + "/ldo.csv");
    ldo.vdd0 = vdd_v;
    ldo.vdd_lo = need(m, "vdd_lo_v", "ldo.csv");
    ldo.vdd_hi = need(m, "vdd_hi_v", "ldo.csv");
    ldo.v_lo = need(m, "vreg_at_vdd_lo_v", "ldo.csv");
    ldo.v_0 = need(m, "vreg_at_vdd_v", "ldo.csv");
    ldo.v_hi = need(m, "vreg_at_vdd_hi_v", "ldo.csv");
    if (step_only) {
        // the regulator's DC output at the corner's vdd and the chip's supply ends; no step or
        // noise tables (a step from a preset start holds vdd)
        if (!(ldo.vdd_lo < ldo.vdd_hi) || !(ldo.v_0 > 0)) throw std::runtime_error("ldo.csv: bad supply points");
        return;
    }
    ldo.step_dvdd = need(m, "step_dvdd_v", "ldo.csv");
    ldo.settle_ns = need(m, "startup_settle_ns", "ldo.csv");
    if (!(ldo.vdd_lo < ldo.vdd_hi) || ldo.step_dvdd <= 0 || !(ldo.v_0 > 0))
        throw std::runtime_error("ldo.csv: bad supply points or step");
    std::vector<std::string> hdr;
    auto rows = read_csv(dir + "/ldo_step.csv", &hdr);
    if (hdr.size() != 3 || hdr[0] != "t_ns" || hdr[1] != "dvreg_up_v" || hdr[2] != "dvreg_dn_v")
        throw std::runtime_error("expected header t_ns,dvreg_up_v,dvreg_dn_v in ldo_step.csv");
    if (rows.size() < 10) throw std::runtime_error("ldo_step.csv: fewer than 10 rows");
    for (size_t i = 0; i < rows.size(); ++i) {
        if (rows[i].size() != 3) throw std::runtime_error("bad row in ldo_step.csv");
        double t = num(rows[i][0], "ldo_step.csv");
        if (std::abs(t - double(i) * ldo.step_dt_ps * 1e-3) > 1e-6)
            throw std::runtime_error("ldo_step.csv: rows must be every 4 ns from 0");
        ldo.h_up.push_back(num(rows[i][1], "ldo_step.csv"));
        ldo.h_dn.push_back(num(rows[i][2], "ldo_step.csv"));
    }
    rows = read_csv(dir + "/ldo_noise.csv", &hdr);
    if (hdr.size() != 2 || hdr[0] != "f_hz" || hdr[1] != "svreg_v2_hz")
        throw std::runtime_error("expected header f_hz,svreg_v2_hz in ldo_noise.csv");
    for (auto& r : rows) {
        if (r.size() != 2) throw std::runtime_error("bad row in ldo_noise.csv");
        double f = num(r[0], "ldo_noise.csv"), sv = num(r[1], "ldo_noise.csv");
        if (f <= 0 || sv <= 0 || (!ldo.nf_hz.empty() && f <= ldo.nf_hz.back()))
            throw std::runtime_error("ldo_noise.csv: f must rise and S be positive");
        ldo.nf_hz.push_back(f);
        ldo.ns_v2.push_back(sv);
    }
    if (ldo.nf_hz.size() < 2) throw std::runtime_error("ldo_noise.csv: fewer than 2 rows");
}

unsigned Corner::tdc(double dt, double s) const {
    // a slower line (s < 1) reaches fewer taps in the same time: each window's axis scales
    // around its own reference edge (rising at 0, falling at +-2000 ps)
    if (s != 1.0) {
        if (dt >= 1000.0) dt = 2000.0 + (dt - 2000.0) * s;
        else if (dt <= -1000.0) dt = -2000.0 + (dt + 2000.0) * s;
        else dt *= s;
    }
    auto it = std::lower_bound(tdc_dt.begin(), tdc_dt.end(), dt);
    if (it == tdc_dt.begin()) return tdc_q.front();
    if (it == tdc_dt.end()) return tdc_q.back();
    size_t i = size_t(it - tdc_dt.begin());
    return (dt - tdc_dt[i - 1] <= tdc_dt[i] - dt) ? tdc_q[i - 1] : tdc_q[i];
}

}  // namespace lomvar
