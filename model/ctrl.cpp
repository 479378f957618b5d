// ----------------------------------------------------------------------------
// ctrl.cpp  Verilated climb_ctrl on the loop's edges
// ----------------------------------------------------------------------------
#include "ctrl.hpp"

#include <string>

#include "Vclimb_ctrl.h"
#include "verilated.h"

namespace loopsim {

namespace {

// reset held over the first rising edges
const long kResetCycles = 2;

}  // namespace

void power_up(Vclimb_ctrl& top) {
  top.refclk = 0;
  top.rst_n = 1;
  top.eval();
  top.rst_n = 0;
  top.fb = 0;
  top.addr = kStatus;
  top.wdata = 0;
  top.we = 0;
  top.above = 0;
  top.below = 0;
  top.eval();
  top.refclk = 1;
  top.eval();
  top.refclk = 0;
  top.eval();
}

Logic::Logic() : ctx_(std::make_unique<VerilatedContext>()) {
  ctx_->randReset(0);  // fixed: zeros
  top_ = std::make_unique<Vclimb_ctrl>(ctx_.get(), "climb_ctrl");
  power_up(*top_);
}

Logic::~Logic() { top_->final(); }

int Logic::t_code() const { return static_cast<int>(top_->t); }

void Logic::outputs(Controls& c) const {
  c.en = top_->en;
  c.rstb = top_->rstb;
  c.pre = top_->pre;
  c.sel = top_->sel;
  c.trim = top_->trim;
  c.p = top_->p;
  c.s = top_->s;
  const unsigned t = top_->t;
  const int b = __builtin_popcount(t);
  if (t != (b == 32 ? 0xffffffffu : (1u << b) - 1u))
    throw Error("logic: t[31:1] = 0x" + std::to_string(t) + " is not a thermometer code");
  c.band = b;
}

void Logic::ref_edge(double t, bool rising, bool above, bool below, Controls& c) {
  top_->above = above;
  top_->below = below;
  if (rising) {
    if (firmware) firmware(t, cycle_);
    if (!writes_.empty() && cycle_ >= kResetCycles + 4) {
      top_->addr = static_cast<uint8_t>(writes_.front().first);
      top_->wdata = static_cast<uint8_t>(writes_.front().second);
      top_->we = 1;
      writes_.pop_front();
      last_write_s_ = t;
    } else {
      top_->addr = kStatus;
      top_->we = 0;
    }
    const bool read_status = !top_->we;
    top_->refclk = 1;
    top_->eval();
    if (read_status) status_ = top_->rdata;  // STATUS as it stood at this edge's sample
    top_->we = 0;
    top_->addr = kStatus;
    ++cycle_;
  } else {
    top_->refclk = 0;
    top_->eval();
    if (cycle_ >= kResetCycles) top_->rst_n = 1;  // released between edges
    top_->eval();
  }
  outputs(c);
}

void Logic::fb_edge(double, Controls& c) {
  top_->fb = 1;
  top_->eval();
  top_->fb = 0;
  top_->eval();
  outputs(c);
}

}  // namespace loopsim
