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

void Corner::load(const std::string& dir) {
    auto c = read_name_value(dir + "/corner.csv");
    temp_c = need(c, "temp_c", "corner.csv");
    vdd_v = need(c, "vdd_v", "corner.csv");
    temp_end_c = need(c, "temp_ramp_end_c", "corner.csv");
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
    ramp.load(ramp_file);
    if (vdd_v > 0.665 + 1e-6) { vlo.load(dir + "/dco_vlo.csv"); have_vlo = true; }
    if (vdd_v < 0.735 - 1e-6) { vhi.load(dir + "/dco_vhi.csv"); have_vhi = true; }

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

    auto n = read_name_value(dir + "/noise.csv");
    white_fm_dbc_1mhz = need(n, "white_fm_dbc_1mhz", "noise.csv");
    flicker_corner_hz = need(n, "flicker_corner_hz", "noise.csv");
    f_meas_hz = need(n, "f_meas_hz", "noise.csv");
}

double Corner::dco_f(int coarse, int fine, const Env& env) const {
    double f0 = nom.f(coarse, fine);
    double f = f0 + (ramp.f(coarse, fine) - f0) * (env.temp_c - temp_c) / (temp_end_c - temp_c);
    if (env.vdd_v < vdd_v && have_vlo)
        f += (vlo.f(coarse, fine) - f0) * (vdd_v - env.vdd_v) / (vdd_v - 0.665);
    else if (env.vdd_v > vdd_v && have_vhi)
        f += (vhi.f(coarse, fine) - f0) * (env.vdd_v - vdd_v) / (0.735 - vdd_v);
    return f * env.fscale;
}

double Corner::tdc_scale(const Env& env) const {
    if (tau_line <= 0) return 1.0;
    double t = tau_line + (tau_line_ramp - tau_line) * (env.temp_c - temp_c) / (temp_end_c - temp_c);
    if (env.vdd_v < vdd_v && have_vlo)
        t += (tau_line_vlo - tau_line) * (vdd_v - env.vdd_v) / (vdd_v - 0.665);
    else if (env.vdd_v > vdd_v && have_vhi)
        t += (tau_line_vhi - tau_line) * (env.vdd_v - vdd_v) / (0.735 - vdd_v);
    return tau_line / t;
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
