// Corner data of the loop model: the block measurements that benches/model.py writes to a
// corner folder (format in model/README.md, "Corner data"). All times in ps, frequencies in Hz.
#pragma once
#include <array>
#include <map>
#include <string>
#include <vector>

namespace lomvar {

// One measured DCO table f(coarse, fine), completed to all 64 x 64 codes:
// periods T(c, 0) and T(c, 63) measured for every c; the fine curve's shape
//     s_b(k) = (T(b, k) - T(b, 0)) / (T(b, 63) - T(b, 0))
// measured at three bands b (fine 0, 8, ..., 56, 63; linear between those codes) is
// interpolated linearly in c between the measured bands (held beyond the outer ones), then
//     T(c, k) = T(c, 0) + s_c(k) (T(c, 63) - T(c, 0)).
// The shape is taken in period because a fine cell adds load, and period goes with load.
class DcoTable {
public:
    void load(const std::string& path);
    double f(int coarse, int fine) const { return f_[coarse][fine]; }
    const std::vector<int>& bands() const { return bands_; }
private:
    std::array<std::array<double, 64>, 64> f_{};
    std::vector<int> bands_;
};

// The DCO at a temperature and supply: additive interpolation between the tables,
//     f = f_nom + (f_ramp - f_nom) (T - T0) / (T_end - T0) + dV-term,
// dV-term = (f_vlo - f_nom) (V0 - V) / (V0 - 0.665) below V0, (f_vhi - f_nom) (V - V0) / (0.735 - V0)
// above. Every code moves by its own measured amount (M3: no single df/dT for the table).
struct Env {
    double temp_c = 25.0;
    double vdd_v = 0.70;
    double fscale = 1.0;   // an injected frequency error (monitor task), 1 = none
};

struct Corner {
    std::string name;
    double temp_c = 25.0, vdd_v = 0.70, temp_end_c = 125.0;
    DcoTable nom, ramp, vlo, vhi;
    bool have_vlo = false, have_vhi = false;
    // TDC transfer: q (bit i = q_i) against dt = divided rising edge - reference rising edge.
    std::vector<double> tdc_dt;
    std::vector<unsigned> tdc_q;
    // delays.csv
    double div_delay_ps = 0, retime_delay_ps = 0, tdc_tau_ps = 0;
    int div_latency_cycles = 0, retime_cycles = 0;
    // optional in delays.csv: the retiming flop's aperture and its falling-edge path (default:
    // aperture 0, the fall as the rise), the TDC line's stage delay at the corner and at the
    // three drift conditions (default: no drift of the TDC)
    double retime_aperture_ps = 0, retime_fall_delay_ps = 0, retime_fall_aperture_ps = 0;
    int retime_fall_cycles = 0;
    double tau_line = 0, tau_line_ramp = 0, tau_line_vlo = 0, tau_line_vhi = 0;
    // noise.csv
    double white_fm_dbc_1mhz = 0, flicker_corner_hz = 0, f_meas_hz = 0;

    void load(const std::string& dir);
    double dco_f(int coarse, int fine, const Env& env) const;
    // tau(corner) / tau(env), interpolated as the DCO (1 without the line figures)
    double tdc_scale(const Env& env) const;
    // the measured point nearest dt, with each window's time axis scaled by s around its edge
    unsigned tdc(double dt_ps, double s = 1.0) const;
};

// CSV helpers: a header line, then rows; '#' lines skipped. Missing file or unparsed
// field throws std::runtime_error (the caller exits non-zero).
std::vector<std::vector<std::string>> read_csv(const std::string& path, std::vector<std::string>* header);
std::map<std::string, double> read_name_value(const std::string& path);
bool file_exists(const std::string& path);

}  // namespace lomvar
