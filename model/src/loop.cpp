#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

#include "spectrum.hpp"
#include "Vlomvar_core.h"
// the window probe reads two of the logic's signals by their Verilated names (race_counters'
// done and freq_monitor's moncnt in lomvar_core), the start-up probe the sequencer's state
// (u_sequencer's st): a renamed signal stops the build, never the probe
#include "Vlomvar_core___024root.h"
#include "verilated.h"
#include "verilated_save.h"
#if VM_TRACE_SAIF
#include "verilated_saif_c.h"
#endif

namespace lomvar {

// An open SAIF window: Verilator's recorder, the window's start (ps) and the last dump's time
// (ps from the start). Every evaluation is a dump: the recorder takes each time once, so one
// less than 1 ps after the last (a locked divided edge beside its reference edge) goes 1 ps
// later; skipped, the divided clock's pulse would be lost whole.
#if VM_TRACE_SAIF
struct Loop::Activity {
    VerilatedSaifC saif;
    double t0 = 0;
    uint64_t last = 0;
};
#else
struct Loop::Activity {};
#endif

double Loop::sim_ps_total = 0;

// a fresh distribution each draw: no cached value outlives a snapshot or crosses streams
static double normal(std::mt19937_64& g) { return std::normal_distribution<double>(0.0, 1.0)(g); }

static constexpr double NONE = std::numeric_limits<double>::infinity();

Loop::Loop(const Corner& corner, uint64_t seed) : c_(corner) {
    ctx_ = std::make_unique<VerilatedContext>();
    ctx_->threads(1);
#if VM_TRACE_SAIF
    ctx_->traceEverOn(true);   // before the model: its signals are then kept for tracing
#endif
    top_ = std::make_unique<Vlomvar_core>(ctx_.get(), "lomvar_core");
    env = c_.env0();
    st_.vdd_in = c_.vdd_v;
    st_.rng.seed(seed);
    st_.rng_fl.seed(seed + 0x9E3779B97F4A7C15ull);
    st_.rng_ref.seed(seed + 0x3C6EF372FE94F82Aull);
    // Flicker FM as a bank of first-order (Ornstein-Uhlenbeck) processes, two poles a decade
    // from 100 Hz to 100 MHz, equal variance each: their sum has S(f) = sigma^2 D / (ln10 f)
    // between the outer poles (D = poles a decade). sigma^2 = S_w f_c ln10 / D sets it to
    // S_w f_c / f, the 1/f^3 phase noise that meets the white FM's 1/f^2 at f_c.
    for (double p = 100.0; p <= 1.0001e8; p *= std::sqrt(10.0)) fl_pole_.push_back(p);
    // constants of the noise update, once (the same values it computed each cycle before)
    for (double p : fl_pole_) {
        double a = std::exp(-2.0 * M_PI * p * T_REF_PS * 1e-12);
        fl_a_.push_back(a);
        fl_b_.push_back(std::sqrt(1.0 - a * a));
    }
    wfm_lin_ = std::pow(10.0, c_.white_fm_dbc_1mhz / 10.0);
    st_.flick.assign(fl_pole_.size(), 0.0);
    for (auto& x : st_.flick) x = normal(st_.rng_fl);
    // vreg's noise: one draw a reference cycle, 2^20 cycles (4.2 ms) synthesized once from the
    // measured PSD (its own stream) and read by the reference count, so a snapshot repeats it
    if (!c_.step_only) {   // a step-only corner has no noise table (and no noise task)
        std::mt19937_64 g(seed + 0x78DDE6E5FD29F054ull);
        vn_ = colored_noise([this](double f) { return c_.ldo.psd(f); }, 1e12 / T_REF_PS, size_t(1) << 20, g);
    }
    st_.phi = std::uniform_real_distribution<double>(0.0, 1.0)(st_.rng);
    // the reference: first rising edge at t = 0, sample at each nominal k T
    push_time(0.0, REF_RISE);
    push_time(0.0, SAMPLE);
    top_->rst_n = 0;
    top_->ckr = 0;
    top_->div_clk = 0;
    top_->ref = 0;
    top_->tdc_q = 0;
    top_->reg_we = 0;
    top_->reg_addr = 0;
    top_->reg_wdata = 0;
    eval();
    update_f();
}

Loop::~Loop() { top_->final(); }

void Loop::eval() {
    top_->eval();
#if VM_TRACE_SAIF
    if (act_) record_activity();
#endif
    sync_outputs();
}

// Read the logic's outputs after an evaluation; the DCO and the divider follow them.
void Loop::sync_outputs() {
    int coarse = top_->coarse;
    int fine = __builtin_popcountll((unsigned long long)top_->fine_th);
    int N = 2 * int(top_->div_p) + int(top_->div_s);
    bool hold = top_->div_hold;
    bool locked = top_->locked;
    st_.N = N;
    if (hold != st_.hold) {
        st_.hold = hold;
        if (hold) {
            // the divider stops: no further terminal count
            st_.pev.erase(std::remove_if(st_.pev.begin(), st_.pev.end(),
                                         [](const PhaseEv& e) { return e.kind == DIV_TERMINAL; }),
                          st_.pev.end());
        } else {
            // restart: the first DCO edge after release is edge 1; the first divided edge
            // comes at edge N + latency (divider design note: N + 1 at every corner)
            double p = std::floor(st_.phi) + N + c_.div_latency_cycles;
            push_phase(p, c_.div_delay_ps, DIV_TERMINAL);
        }
    }
    if (locked != st_.locked) {
        st_.locked = locked;
        if (locked) { st_.t_lock_rise = st_.t; ++st_.n_lock_rise; }
        else ++st_.n_lock_fall;
    }
    if (coarse != st_.coarse || fine != st_.fine) {
        st_.coarse = coarse;
        st_.fine = fine;
        update_f();
    }
}

// White FM one-sided PSD at the DCO's frequency: L(1 MHz) = S_w / (2 (1 MHz)^2), scaled as
// f0^2 (constant ring power) from the measured frequency.
static double white_fm_psd(const Corner& c, double wfm_lin, double f0) {
    return 2.0 * 1e12 * wfm_lin * (f0 / c.f_meas_hz) * (f0 / c.f_meas_hz);
}

void Loop::set_env(const Env& e) {
    double vreg = env.vreg_v;
    env = e;
    env.vreg_v = vreg;
    if (e.vdd_v != st_.vdd_in) {
        st_.steps.push_back({st_.t, e.vdd_v - st_.vdd_in});
        st_.vdd_in = e.vdd_v;
    }
    update_vreg();
    update_f();
}

// vreg = vdc(vdd) + sum over recent vdd steps of (h(t - t_i) - h(end)) dv_i / 70 mV: the
// measured response while it lasts, then the DC value (model/README.md, "Regulator")
void Loop::update_vreg() {
    double v = c_.ldo.vdc(st_.vdd_in);
    for (auto& s : st_.steps) v += c_.ldo.step_term(st_.t - s.t, s.dvdd);
    double span = c_.ldo.step_dt_ps * double(c_.ldo.h_up.size() - 1);
    st_.steps.erase(std::remove_if(st_.steps.begin(), st_.steps.end(),
                                   [&](const State::Step& s) { return st_.t - s.t >= span; }),
                    st_.steps.end());
    env.vreg_v = v;
}

void Loop::update_f() {
    double f0 = c_.dco_f(st_.coarse, st_.fine, env);
    st_.f = (f0 + st_.df_white + st_.df_flicker + st_.df_reg) * 1e-12;
    if (!(st_.f > 0)) throw std::runtime_error("DCO frequency not positive");
}

// New noise values for the coming reference cycle (held over it): white FM as a frequency
// offset of variance S_w / (2 T) (its phase then random-walks with variance S_w T / 2 a cycle),
// flicker from the bank.
void Loop::update_noise() {
    double f0 = c_.dco_f(st_.coarse, st_.fine, env);
    double sw = white_fm_psd(c_, wfm_lin_, f0);
    double dt = T_REF_PS * 1e-12;
    st_.df_white = noise.thermal ? std::sqrt(sw / (2.0 * dt)) * normal(st_.rng) : 0.0;
    if (noise.flicker && c_.flicker_corner_hz > 0) {
        double d = 2.0;   // poles a decade
        double sigma = std::sqrt(sw * c_.flicker_corner_hz * std::log(10.0) / d);
        double sum = 0;
        for (size_t i = 0; i < fl_pole_.size(); ++i) {
            st_.flick[i] = fl_a_[i] * st_.flick[i] + fl_b_[i] * normal(st_.rng_fl);
            sum += st_.flick[i];
        }
        st_.df_flicker = sigma * sum;
    } else {
        st_.df_flicker = 0.0;
    }
    // vreg's noise v_k held over the cycle, as FM through the ring's supply gain at the code
    if (noise.regulator && vn_.empty())
        throw std::runtime_error("the regulator's noise asked of a step-only corner (no ldo_noise.csv)");
    st_.df_reg = noise.regulator
                     ? c_.dco_dfdv(st_.coarse, st_.fine) * vn_[size_t(st_.k_rise) & (vn_.size() - 1)]
                     : 0.0;
}

void Loop::set_modulation(double amp_ps, double fm_hz) {
    st_.mod_amp = amp_ps;
    st_.mod_fm = fm_hz;
    st_.mod_t0 = std::ceil(st_.t / T_REF_PS) * T_REF_PS;
}

// Offset of reference edge k from k T: the modulation, plus white phase noise at the floor
// (one-sided S_phi = 2 L over 0..fref/2: sigma_t = sqrt(2 L fref / 2) / (2 pi fref)).
double Loop::ref_edge_offset(long k) {
    double tk = double(k) * T_REF_PS;
    double off = 0;
    if (st_.mod_amp != 0 && tk >= st_.mod_t0)
        off += st_.mod_amp * std::sin(2.0 * M_PI * st_.mod_fm * (tk - st_.mod_t0) * 1e-12);
    if (noise.reference) {
        double fref = 1e12 / T_REF_PS;
        double sig = std::sqrt(2.0 * std::pow(10.0, noise.ref_floor_dbc / 10.0) * fref / 2.0) /
                     (2.0 * M_PI * fref) * 1e12;
        off += sig * normal(st_.rng_ref);
    }
    return off;
}

void Loop::advance(double t) {
    if (t < st_.t) t = st_.t;
    st_.phi += st_.f * (t - st_.t);
    sim_ps_total += t - st_.t;
    st_.t = t;
}

// One event. Returns true if it was a ckr rising edge.
bool Loop::step() {
    size_t it = 0, ip = 0;
    double tt = NONE, tp = NONE;
    for (size_t i = 0; i < st_.tev.size(); ++i)
        if (st_.tev[i].t < tt) { tt = st_.tev[i].t; it = i; }
    for (size_t i = 0; i < st_.pev.size(); ++i) {
        double tc = st_.t + (st_.pev[i].phase - st_.phi) / st_.f;
        if (tc < tp) { tp = tc; ip = i; }
    }
    if (tp <= tt) {
        // a DCO edge that something waits for
        PhaseEv e = st_.pev[ip];
        st_.pev.erase(st_.pev.begin() + long(ip));
        advance(tp);
        if (e.phase > st_.phi) st_.phi = e.phase;   // exact at the edge, never backwards
        switch (e.kind) {
        case DIV_TERMINAL:
            push_time(st_.t + e.delay, DIV_RISE);
            push_time(st_.t + e.delay + 2.0 / st_.f, DIV_FALL);   // div high two DCO cycles
            push_phase(e.phase + st_.N, e.delay, DIV_TERMINAL);   // P, S taken at terminal count
            break;
        case CKR_RISE_AT: push_time(st_.t + e.delay, CKR_RISE); break;
        case CKR_FALL_AT: push_time(st_.t + e.delay, CKR_FALL); break;
        }
        return false;
    }
    if (tt == NONE) throw std::runtime_error("no event pending");
    TimeEv e = st_.tev[it];
    st_.tev.erase(st_.tev.begin() + long(it));
    advance(e.t);
    switch (e.kind) {
    case REF_RISE: {
        st_.t_last_rise = st_.t;
        ++st_.k_rise;
        double off = ref_edge_offset(st_.k_rise);
        st_.t_next_rise = double(st_.k_rise) * T_REF_PS + off;
        push_time(st_.t_next_rise, REF_RISE);
        push_time(st_.t + T_REF_PS / 2, REF_FALL);
        top_->ref = 1;
        eval();
        // RETIME: ckr falls retime_fall_cycles DCO edges after the first one at or after this
        // edge plus the flop's aperture, and the measured delay after that edge
        push_phase(std::ceil(st_.phi + st_.f * c_.retime_fall_aperture_ps) + c_.retime_fall_cycles,
                   c_.retime_fall_delay_ps, CKR_FALL_AT);
        update_vreg();
        update_noise();
        if (on_ref_rise) on_ref_rise();
        update_f();
        break;
    }
    case REF_FALL:
        top_->ref = 0;
        eval();
        push_phase(std::ceil(st_.phi + st_.f * c_.retime_aperture_ps) + c_.retime_cycles, c_.retime_delay_ps,
                   CKR_RISE_AT);
        break;
    case CKR_RISE: {
        bool w = st_.write_pending;
        if (w) {
            top_->reg_we = 1;
            top_->reg_addr = st_.w_addr;
            top_->reg_wdata = st_.w_data;
        }
        top_->ckr = 1;
        st_.t_last_ckr = st_.t;
        eval();
        {
            // the monitor takes a window at the edge after race_counters' `done`: judged when
            // its window count (MONCNT[15:12]) moves at this edge, discarded otherwise
            unsigned mc = top_->rootp->lomvar_core__DOT__moncnt;
            if (st_.race_done_prev) {
                bool judged = (mc >> 12) != (st_.moncnt_prev >> 12);
                if (judged) ++st_.n_win_judged; else ++st_.n_win_discarded;
                if (on_window) on_window(judged, mc & 0xFFFu);
            }
            st_.race_done_prev = top_->rootp->lomvar_core__DOT__race_done;
            st_.moncnt_prev = mc;
        }
        // the first band-search race: the sequencer in S_CAL_BS (2) after this edge
        if (st_.t_first_bs < 0 && top_->rootp->lomvar_core__DOT__u_sequencer__DOT__st == 2) st_.t_first_bs = st_.t;
        if (w) {
            top_->reg_we = 0;
            st_.write_pending = false;
            st_.t_last_write = st_.t;
        }
        return true;
    }
    case CKR_FALL:
        top_->ckr = 0;
        eval();
        break;
    case DIV_RISE: {
        // TDC: the measured transfer against the reference rising edge nearest in the period
        double dt = st_.t - st_.t_last_rise;
        if (dt >= T_REF_PS / 2) dt = st_.t - st_.t_next_rise;
        st_.last_dt = dt;
        top_->tdc_q = c_.tdc(dt, c_.tdc_scale(env));
        top_->div_clk = 1;
        eval();
        break;
    }
    case DIV_FALL:
        top_->div_clk = 0;
        eval();
        break;
    case SAMPLE: {
        long k = long(std::llround(st_.t / T_REF_PS));
        if (on_sample) on_sample(k, st_.phi);
        push_time(double(k + 1) * T_REF_PS, SAMPLE);
        break;
    }
    }
    return false;
}

void Loop::push_phase(double p, double delay, int kind) {
    // an edge already passed (a negative aperture) is taken at the next one
    st_.pev.push_back({std::max(p, std::ceil(st_.phi)), delay, kind});
}

void Loop::reset(int ref_cycles) {
    top_->rst_n = 0;
    eval();
    run_cycles(ref_cycles);
    top_->rst_n = 1;
    eval();
    run_cycles(4);
}

void Loop::write(int addr, unsigned data) {
    st_.write_pending = true;
    st_.w_addr = addr;
    st_.w_data = data & 0xFFFF;
    long guard = 0;
    while (st_.write_pending) {
        step();
        if (++guard > 1000000) throw std::runtime_error("register write never taken: ckr stopped");
    }
}

Loop::Meas Loop::meas() const {
    const auto* r = top_->rootp;
    return {unsigned(r->lomvar_core__DOT__u_regs__DOT__m_n_full), unsigned(r->lomvar_core__DOT__u_regs__DOT__m_kc),
            unsigned(r->lomvar_core__DOT__u_regs__DOT__m_g), unsigned(r->lomvar_core__DOT__u_regs__DOT__m_tau),
            unsigned(r->lomvar_core__DOT__u_regs__DOT__m_fcal)};
}

unsigned Loop::read(int addr) {
    top_->reg_addr = addr;
    eval();
    return top_->reg_rdata;
}

void Loop::run_cycles(long n) {
    long end = st_.k_rise + n;
    while (st_.k_rise < end) step();
}

bool Loop::run_until(const std::function<bool()>& done, long max_cycles) {
    long end = st_.k_rise + max_cycles;
    while (st_.k_rise < end)
        if (step() && done()) return true;
    return false;
}

void Loop::align_first_divided_edge(double phase_ps) {
    long guard = 0;
    while (st_.hold) {
        step();
        if (++guard > 100000) throw std::runtime_error("divider never released");
    }
    for (auto& e : st_.pev) {
        if (e.kind != DIV_TERMINAL) continue;
        double t_nat = st_.t + (e.phase - st_.phi) / st_.f + e.delay;
        double target = std::round(t_nat / T_REF_PS) * T_REF_PS + phase_ps;
        while (target <= st_.t + e.delay + 1.0) target += T_REF_PS;
        st_.phi = e.phase - (target - e.delay - st_.t) * st_.f;
        return;
    }
    throw std::runtime_error("divider released without a terminal count pending");
}

#if VM_TRACE_SAIF
bool Loop::records_activity() { return true; }

void Loop::activity_open(const std::string& file) {
    if (act_) throw std::runtime_error("an activity window is already open");
    act_ = std::make_unique<Activity>();
    top_->trace(&act_->saif, 99);
    act_->saif.open(file.c_str());
    if (!act_->saif.isOpen()) throw std::runtime_error("cannot write the activity file " + file);
    act_->t0 = st_.t;
    act_->saif.dump(uint64_t(0));   // every signal's value at the window's start
}

void Loop::record_activity() {
    auto t = std::max(uint64_t(std::llround(st_.t - act_->t0)), act_->last + 1);
    act_->saif.dump(t);
    act_->last = t;
}

double Loop::activity_close() {
    if (!act_) throw std::runtime_error("no activity window open");
    double w = st_.t - act_->t0;
    auto t = uint64_t(std::llround(w));
    if (t > act_->last) act_->saif.dump(t);   // the window's end: SAIF's DURATION
    act_->saif.close();
    act_.reset();
    return w;
}
#else
bool Loop::records_activity() { return false; }
void Loop::activity_open(const std::string&) {
    throw std::runtime_error("the logic is Verilated without --trace-saif here: task activity runs in lomvar_model_saif");
}
void Loop::record_activity() {}
double Loop::activity_close() { throw std::runtime_error("no activity window open"); }
#endif

Loop::State Loop::save(const std::string& file) {
    VerilatedSave os;
    os.open(file.c_str());
    if (!os.isOpen()) throw std::runtime_error("cannot write the snapshot " + file);
    os << *top_;
    os.close();
    return st_;
}

void Loop::restore(const std::string& file, const State& st) {
    VerilatedRestore is;
    is.open(file.c_str());
    if (!is.isOpen()) throw std::runtime_error("cannot read the snapshot " + file);
    is >> *top_;
    is.close();
    st_ = st;
}

}  // namespace lomvar
