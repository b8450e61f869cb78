// The event-driven loop around the Verilated lomvar_core (plan section 7).
//
// Events: reference edges, the retimed ckr edges, divided edges (and their fall), a phase
// sample at each nominal reference instant. The core is evaluated at reference, ckr and divided
// edges only. Between events the DCO frequency f is constant and its phase (in cycles) grows as
//     phi(t') = phi(t) + f (t' - t);
// a DCO edge is phi crossing an integer. Events set by a DCO edge (the divider's terminal
// count, a retimed ckr edge) are held as a target phase and fall due when phi reaches it; they
// are re-timed each time f changes. See model/README.md for the equations.
#pragma once
#include <cstdint>
#include <functional>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "tables.hpp"

class Vlomvar_core;
class VerilatedContext;

namespace lomvar {

// Register map of the interface contract (rtl/README.md, "Register map").
namespace reg {
enum : int { CTRL = 0x0, RATIO = 0x1, TSEL = 0x2, COARSE = 0x3, FINE = 0x4, KP = 0x5, KI = 0x6,
             OFFSET = 0x7, MEAS = 0x8, STATUS = 0x9, FAULTS = 0xA, BANDFAIL = 0xB, MONCNT = 0xC,
             LIVE = 0xD, INTEG = 0xE, E_RB = 0xF };
enum : unsigned { RUN = 1u << 0, MANUAL = 1u << 1, CLEAR = 1u << 2, CAL = 1u << 3,
                  TRACK = 1u << 4, RECAL = 1u << 5 };
enum : unsigned { ST_CAL_DONE = 1u << 5, ST_CALIBRATING = 1u << 4 };
enum : unsigned { F_MONITOR = 1u << 5 };
}  // namespace reg

constexpr double T_REF_PS = 4000.0;   // 250 MHz reference

struct Noise {
    bool thermal = false;     // ring white FM
    bool flicker = false;     // ring flicker FM
    bool reference = false;   // reference phase noise, -150 dBc/Hz white
    bool regulator = false;   // vreg's noise (the regulator's and vref's) as FM through df/dvreg
    double ref_floor_dbc = -150.0;
};

class Loop {
public:
    Loop(const Corner& corner, uint64_t seed);
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    // ---- logic access ----
    void reset(int ref_cycles = 8);
    void write(int addr, unsigned data);          // returns after the ckr edge that takes it
    unsigned read(int addr);                      // combinational read, no clock
    // The MEAS register's storage (the last calibration's K_fine, G, tau and fine code, and the
    // ratio calibrated in full), peeked: reading it over the bus needs a TSEL write, which would
    // move the calibration's timing. The logic keeps only the last calibration's values.
    struct Meas { unsigned n_full, kc, g, tau, fcal; };
    Meas meas() const;
    bool locked() const { return st_.locked; }
    int ratio() const { return st_.N; }
    int coarse() const { return st_.coarse; }
    int fine() const { return st_.fine; }

    // ---- running (counts, never wall time) ----
    void run_cycles(long n);                      // n reference cycles
    // run until done() (checked after each ckr rising edge) or max_cycles reference cycles
    bool run_until(const std::function<bool()>& done, long max_cycles);

    // Preset start of the compare step: once the divider is released, the DCO's phase at that
    // instant is chosen so that the first divided edge lands phase_ps after a reference rise.
    void align_first_divided_edge(double phase_ps);

    // ---- environment and stimulus ----
    // env: temperature, vdd and fscale are the task's; vreg is the loop's own (the regulator's
    // output, set_env ignores the one given): a change of vdd starts the regulator's response
    Env env;
    Noise noise;
    void set_env(const Env& e);
    // sinusoidal phase modulation of the reference: edge k delayed by amp sin(2 pi fm (kT - t0))
    void set_modulation(double amp_ps, double fm_hz);
    std::function<void()> on_ref_rise;                        // once a reference cycle
    std::function<void(long k, double phi)> on_sample;        // phi at nominal k T
    // once a monitor window ends (at the ckr edge after the race counter's `done`): judged or
    // discarded, and the count the monitor took (MONCNT[11:0]) when judged
    std::function<void(bool judged, unsigned count)> on_window;

    // ---- probes ----
    double t_ps() const { return st_.t; }
    double phi() const { return st_.phi; }
    double f_hz() const { return st_.f * 1e12; }
    long ref_count() const { return st_.k_rise; }
    double t_lock_rise() const { return st_.t_lock_rise; }
    long lock_rises() const { return st_.n_lock_rise; }
    long lock_falls() const { return st_.n_lock_fall; }
    double t_last_write() const { return st_.t_last_write; }
    double last_div_dt() const { return st_.last_dt; }        // last divided edge less its reference edge
    double t_last_ckr() const { return st_.t_last_ckr; }
    // monitor windows so far: ended and judged (MONCNT's window count moved at that edge) or
    // ended and discarded (a commanded change's blank, or begun unarmed)
    long windows_judged() const { return st_.n_win_judged; }
    long windows_discarded() const { return st_.n_win_discarded; }
    // the ckr edge at which the first band-search race began (the sequencer entering band
    // search, S_CAL_BS), ps from the model's t = 0 (power-up); -1 before it
    double t_first_band_search() const { return st_.t_first_bs; }
    static double sim_ps_total;                    // all runs, for sim_ns_per_wall_s

    // ---- activity: the logic's switching over a window, as SAIF (task activity) ----
    // Only where the logic is Verilated with --trace-saif (lomvar_model_saif); elsewhere
    // activity_open throws. From activity_open every signal of the logic is taken at each
    // evaluation, the file's time counted in ps from that instant; activity_close writes the SAIF
    // (each bit's time high T1 and toggle count TC over the window) and returns the window in ps.
    static bool records_activity();
    void activity_open(const std::string& file);
    double activity_close();

    // ---- snapshots: the Verilated state (file) and the model's own state (copy) ----
    // save() writes the logic's state to file and returns the model's; restore() takes both back.
    struct State;
    State save(const std::string& file);
    void restore(const std::string& file, const State& st);

private:
    enum Kind { REF_RISE, REF_FALL, CKR_RISE, CKR_FALL, DIV_RISE, DIV_FALL, SAMPLE,
                DIV_TERMINAL, CKR_RISE_AT, CKR_FALL_AT };
    struct TimeEv { double t; int kind; };
    struct PhaseEv { double phase; double delay; int kind; };
public:
    struct State {
        double t = 0, phi = 0, f = 0;             // ps, cycles, cycles per ps
        int coarse = 0, fine = 0, N = 20;
        bool hold = true, locked = false, rst = true;
        long k_rise = 0;                          // reference rising edges so far
        double t_last_rise = -1e30, t_next_rise = 0;
        std::vector<TimeEv> tev;
        std::vector<PhaseEv> pev;
        double df_white = 0, df_flicker = 0;      // Hz
        double df_reg = 0;                        // Hz: vreg's noise through df/dvreg
        double vdd_in = 0;                        // the regulator's input (V) as last set
        struct Step { double t, dvdd; };          // vdd steps within the measured response
        std::vector<Step> steps;
        double t_first_bs = -1;
        std::vector<double> flick;                // flicker FM bank states (Hz)
        double mod_amp = 0, mod_fm = 0, mod_t0 = 0;
        bool write_pending = false;
        int w_addr = 0;
        unsigned w_data = 0;
        double t_last_write = 0, t_lock_rise = -1, t_last_ckr = 0, last_dt = 0;
        long n_lock_rise = 0, n_lock_fall = 0;
        long n_win_judged = 0, n_win_discarded = 0;
        bool race_done_prev = false;              // the race counter's done at the last ckr edge
        unsigned moncnt_prev = 0;
        // one stream a source, so that runs with a source on or off share the others' draws
        std::mt19937_64 rng, rng_fl, rng_ref;
    };
private:
    const Corner& c_;
    std::unique_ptr<VerilatedContext> ctx_;
    std::unique_ptr<Vlomvar_core> top_;
    State st_;
    struct Activity;                              // the open SAIF window, if any
    std::unique_ptr<Activity> act_;
    std::vector<double> fl_pole_;                 // flicker bank: poles (Hz)
    std::vector<double> fl_a_, fl_b_;             // per pole, a reference cycle: exp(-2 pi p T), sqrt(1 - a^2)
    double wfm_lin_ = 0;                          // 10^(L1M / 10), the white FM figure as a ratio
    std::vector<double> vn_;                      // vreg's noise a reference cycle (V), a loop of 2^20

    bool step();                                  // one event; true if it was a ckr rising edge
    void advance(double t);
    void eval();
    void record_activity();
    void sync_outputs();
    void update_f();
    void update_vreg();
    void update_noise();
    double ref_edge_offset(long k);
    void push_time(double t, int kind) { st_.tev.push_back({t, kind}); }
    void push_phase(double p, double delay, int kind);
};

}  // namespace lomvar
