// Event engine of the loop model (internal to model/).
#pragma once

#include "model.hpp"

#include <deque>
#include <memory>

namespace mallard {

// Levels that the model drives into the logic.
struct LogicInputs {
    bool rst_n = false, pclk = false, psel = false, penable = false, pwrite = false;
    int paddr = 0, pwdata = 0;
    bool refclk = false, divclk = false, divtap = false, late = false, vlo = false, vhi = false;
};

class Logic {
public:
    virtual ~Logic() = default;
    virtual void eval(const LogicInputs& in) = 0;
    virtual LogicOutputs outputs() const = 0;
    virtual int prdata() const = 0;
};

// Logic bypassed: outputs fixed by the caller.
class FixedLogic : public Logic {
public:
    explicit FixedLogic(const LogicOutputs& o) : out_(o) {}
    void eval(const LogicInputs&) override {}
    LogicOutputs outputs() const override { return out_; }
    int prdata() const override { return 0; }
private:
    LogicOutputs out_;
};

std::unique_ptr<Logic> make_verilated_logic();

struct Model::Impl {
    Params p;
    std::unique_ptr<Logic> logic;
    LogicInputs in;
    LogicOutputs out;

    double t = 0;
    FilterState fs;
    double drift = 1.0;
    double t_range_move = -1;  // the last range move, and its ranges (Params::range_move)
    int move_from = 0, move_to = 0;
    bool vint_forced = false;
    double vint_force = 0;
    double q_trim_int = 0;     // C added to the integral path at every comparison (seeded step runs)

    // ring and divider
    double phase = 0;          // ring cycles since the last whole count
    int count_len = 20;        // cycles of the current count
    int next_len = 20;         // ratio sampled at the last falling divclk edge
    struct TapToggle { double at; bool level; };  // ring cycles from the count's start
    std::vector<TapToggle> taps;   // divtap's edges in the current count, in order
    std::size_t tap_next = 0;
    bool ring_on = false;
    double t_bias_ready = -1;
    bool divclk_fall_pending = false;
    int high_cycles = 16;
    struct Delayed { double t; int what; bool level; };  // what: 0 divclk, 1 divtap
    std::deque<Delayed> delayed;

    // reference
    bool ref_running = true;
    double t_ref_next = 0;     // next rising edge
    double t_ref_fall = -1;
    double tref = 25e-9;
    double ref_duty = 0.5;
    double t_first_missing = -1;
    bool stop_after_rise = false;  // a stop held high: the next rising edge is the last edge

    // detector
    bool up = false, dn = false;
    double t_up = 0, t_dn = 0;
    double t_reset_end = -1;
    bool late = false;

    // pclk and bus
    double t_pclk_next = 0;
    double tpclk = 20e-9;
    struct Bus { bool active = false; bool write = false; int addr = 0, data = 0; int phase = 0; int rdata = 0; bool done = false; bool err = false; };
    Bus bus;

    // logs
    std::vector<double> refs, divs, bands, lors;
    std::vector<PhaseRecord> phases;
    std::vector<RatioChange> ratios;
    std::function<void(const Sample&)> observer;
    int last_band = -1, last_ratio = -1;
    bool have_outputs = false;

    Impl(const Params& params, std::unique_ptr<Logic> l);
    double freq_at(const FilterState& s, double time) const;
    void advance(double t_end);
    void step_to(double t_next);
    void process_events();
    void eval_logic();
    void sync_outputs();
    void pfd_rise(bool is_ref, double when);
    void run_for(double dt);
    void stop_reference(Model::Hold hold);
    void restart_reference();
    void log_phase();
    void start_count(int len, double at_phase);
};

}  // namespace mallard
