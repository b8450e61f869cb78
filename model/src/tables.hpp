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

// The DCO at a temperature and at its supply vreg (the regulator's output): additive
// interpolation between the tables,
//     f = f_nom + (f_ramp - f_nom) (T - T0) / (T_end - T0) + dV-term,
// dV-term = (f_vlo - f_nom) (V0 - V) / (V0 - V_lo) below V0, (f_vhi - f_nom) (V - V0) / (V_hi - V0)
// above, V = vreg, V0 = vref (the tables' own supply), V_lo and V_hi the supply tables' vreg
// (vref -+ 1 %), linear beyond them. Every code moves by its own measured amount (M3: no single
// df/dT or df/dV for the table). vdd (the chip's supply) reaches the DCO only through the
// regulator; the TDC's line follows vdd itself.
struct Env {
    double temp_c = 25.0;
    double vdd_v = 0.70;   // the chip's supply: the TDC's, and the regulator's input
    double vreg_v = 0.62;  // the DCO's supply, the regulator's output (the loop sets it)
    double fscale = 1.0;   // an injected frequency error (monitor task), 1 = none
};

// The regulator (spice/ldo.sp) as the model bench measured it at the corner, loaded as the DCO
// at its code nearest 5 GHz (ldo.csv, ldo_step.csv, ldo_noise.csv; model/README.md):
//   DC:    vreg = vdc(vdd), linear through (0.665, v_lo), (vdd0, v_0), (0.735, v_hi);
//   steps: a vdd step dv at t_i adds (h(t - t_i) - h(t_end)) dv / dv_meas while t - t_i is
//          within the measured response h (vreg's move after a dv_meas = 70 mV step with a
//          100 ps edge, its mean over each reference period; h_up for a rise, h_dn for a fall), nothing after:
//          vreg follows the measured response and settles at the DC value;
//   noise: S_v(f), vreg's one-sided PSD (V^2/Hz) with vref's noise, log-log between points,
//          held beyond them;
//   start-up: the settle time from power-up to within a race step of the final vreg.
struct Regulator {
    double vdd_lo = 0.665, vdd_hi = 0.735, vdd0 = 0.70;
    double v_lo = 0, v_0 = 0, v_hi = 0;
    double step_dvdd = 0.070, step_dt_ps = 4000.0;
    std::vector<double> h_up, h_dn;
    std::vector<double> nf_hz, ns_v2;
    double settle_ns = 0;
    double vdc(double vdd) const;
    double step_term(double dt_ps, double dvdd) const;
    double psd(double f_hz) const;
};

struct Corner {
    std::string name;
    double temp_c = 25.0, vdd_v = 0.70, temp_end_c = 125.0;
    // the DCO tables' supply: vreg_v = vref (nom, ramp), vreg_lo_v and vreg_hi_v (vlo, vhi)
    double vreg_v = 0.62, vreg_lo_v = 0.6138, vreg_hi_v = 0.6262;
    DcoTable nom, ramp, vlo, vhi;
    Regulator ldo;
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

    // step_only: the tables a ratio step from a preset start reads (the compare bench's data
    // folder: dco_nom, dco_vlo, dco_vhi, tdc, delays, ldo.csv), none of the drift, noise or
    // regulator-step tables; the ramp's table is then the corner's own (no drift)
    bool step_only = false;
    void load(const std::string& dir, bool step_only = false);
    void load_regulator(const std::string& dir);
    double dco_f(int coarse, int fine, const Env& env) const;
    // the ring's supply gain df/dvreg at a code (Hz/V), between the supply tables
    double dco_dfdv(int coarse, int fine) const;
    // the corner's own environment: its temperature and vdd, vreg at the regulator's DC value
    Env env0() const;
    // tau(corner) / tau(env): the line's tau interpolated in temperature and in vdd between its
    // figures at 0.665 and 0.735 V (1 without the line figures)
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
