// The Verilated mallard_logic behind the model's Logic interface.
#include "engine.hpp"

#include "Vmallard_logic.h"
#include "Vmallard_logic___024root.h"
#include "verilated.h"

namespace mallard {

namespace {

class VerilatedLogic : public Logic {
public:
    VerilatedLogic() : context_(new VerilatedContext), top_(new Vmallard_logic(context_.get())) {
        context_->debug(0);
        // inputs start low, rst_n asserted
        eval(LogicInputs{});
    }
    ~VerilatedLogic() override { top_->final(); }

    void eval(const LogicInputs& in) override {
        top_->rst_n = in.rst_n;
        top_->pclk = in.pclk;
        top_->psel = in.psel;
        top_->penable = in.penable;
        top_->pwrite = in.pwrite;
        top_->paddr = in.paddr & 0xf;
        top_->pwdata = in.pwdata & 0xff;
        top_->refclk = in.refclk;
        top_->divclk = in.divclk;
        top_->divtap = in.divtap;
        top_->late = in.late;
        top_->vlo = in.vlo;
        top_->vhi = in.vhi;
        top_->eval();
    }

    LogicOutputs outputs() const override {
        LogicOutputs o;
        o.en_bias = top_->en_bias;
        o.en_pump = top_->en_pump;
        o.preset = top_->preset;
        o.vwin_en = top_->vwin_en;
        o.irq = top_->irq;
        o.band = top_->band;
        o.range = top_->range;
        o.icp_int = top_->icp_int;
        o.icp_prop = top_->icp_prop;
        o.ratio = top_->ratio;
        o.pslverr = top_->pslverr;
        // the detector's flag is not a port; Verilator keeps it as a member of the root (a build
        // that renames or drops it fails to compile here)
        o.lor = top_->rootp->mallard_logic__DOT__lor_flag;
        return o;
    }

    int prdata() const override { return top_->prdata; }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vmallard_logic> top_;
};

}  // namespace

std::unique_ptr<Logic> make_verilated_logic() { return std::make_unique<VerilatedLogic>(); }

Model::Model(const Params& p) : impl_(std::make_unique<Impl>(p, make_verilated_logic())) {
    impl_->logic->eval(impl_->in);
    impl_->sync_outputs();
}

}  // namespace mallard
