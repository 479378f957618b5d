// ----------------------------------------------------------------------------
// bringup_bus.cpp  Register-bus shim between the routines and the model
// ----------------------------------------------------------------------------
#include "bringup_bus.hpp"

#include <cstdint>
#include <string>

#include "Vclimb_ctrl.h"
#include "climb_hal.h"
#include "ctrl.hpp"
#include "verilated.h"

namespace bringup {

namespace {

const long kResetCycles = 2;   // rst_n low over the first rising edges
const long kPortUp = 6;        // reset released and synchronised
const int kEdgeBound = 16;     // half periods for one access

Shim* bound = nullptr;

}  // namespace

// ---------------------------------------------------------------- bus

Bus::Bus() : ctx_(std::make_unique<VerilatedContext>()) {
  ctx_->randReset(0);
  top_ = std::make_unique<Vclimb_ctrl>(ctx_.get(), "climb_ctrl");
  loopsim::power_up(*top_);
}

Bus::~Bus() { top_->final(); }

void Bus::post(int addr, int data, bool write) {
  if (pending_) throw Error("bus: an access posted while one is pending");
  if (addr < 0 || addr > 0xf) throw Error("bus: address " + std::to_string(addr) + " outside the port's four bits");
  if (data < 0 || data > 0xff) throw Error("bus: data " + std::to_string(data) + " outside eight bits");
  pending_ = true;
  addr_ = addr;
  data_ = data;
  write_ = write;
}

void Bus::outputs(loopsim::Controls& c) const {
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

void Bus::ref_edge(double, bool rising, bool above, bool below, loopsim::Controls& c) {
  top_->above = above;
  top_->below = below;
  if (rising) {
    const bool go = pending_ && cycle_ >= kPortUp;
    top_->addr = static_cast<uint8_t>(go ? addr_ : loopsim::kStatus);
    top_->wdata = static_cast<uint8_t>(go ? data_ : 0);
    top_->we = go && write_;
    top_->refclk = 1;
    top_->eval();
    // rdata: the register at addr as it stood at this edge
    if (go) {
      rdata_ = write_ ? 0 : top_->rdata;
      pending_ = false;
      if (on_access) on_access(cycle_, addr_, write_ ? data_ : rdata_, write_);
    }
    top_->we = 0;
    top_->addr = loopsim::kStatus;
    ++cycle_;
  } else {
    top_->refclk = 0;
    top_->eval();
    if (cycle_ >= kResetCycles) top_->rst_n = 1;
    top_->eval();
  }
  outputs(c);
}

void Bus::fb_edge(double, loopsim::Controls& c) {
  top_->fb = 1;
  top_->eval();
  top_->fb = 0;
  top_->eval();
  outputs(c);
}

// ---------------------------------------------------------------- shim

Shim::Shim(const loopsim::Model& m, loopsim::LoopSim::TempFn temp) : m_(m), tref_(1 / m.fit.p.fref_hz) {
  if (bound) throw Error("shim: a second shim bound to the register port");
  sim_ = std::make_unique<loopsim::LoopSim>(m.fit, m.vco, m.pump, bus_, std::move(temp));
  bound = this;
}

Shim::~Shim() {
  if (bound == this) bound = nullptr;
}

int Shim::access(int addr, int data, bool write) {
  bus_.post(addr, data, write);
  long waited = 0;
  while (bus_.busy()) {
    const long c0 = bus_.cycle();
    for (int i = 0; i < kEdgeBound && bus_.cycle() == c0; ++i) sim_->run_until(sim_->time() + 0.5 * tref_);
    if (bus_.cycle() == c0) throw Error("shim: no reference edge in eight periods");
    if (++waited > kPortUp + 2) throw Error("shim: the port took no access in " + std::to_string(waited) + " cycles");
  }
  ++accesses_;
  return bus_.rdata();
}

int Shim::read(int addr) { return access(addr, 0, false); }

void Shim::write(int addr, int data) { access(addr, data, true); }

void Shim::idle(double seconds) {
  if (seconds > 0) sim_->run_until(sim_->time() + seconds);
}

double Shim::measure_freq(double seconds) {
  const double t0 = sim_->time(), c0 = sim_->cycles();
  idle(seconds);
  return (sim_->cycles() - c0) / (sim_->time() - t0);
}

}  // namespace bringup

// ---------------------------------------------------------------- HAL

extern "C" uint8_t reg_read(uint8_t addr) {
  if (!bringup::bound) throw bringup::Error("reg_read with no model bound to the port");
  return static_cast<uint8_t>(bringup::bound->read(addr));
}

extern "C" void reg_write(uint8_t addr, uint8_t data) {
  if (!bringup::bound) throw bringup::Error("reg_write with no model bound to the port");
  bringup::bound->write(addr, data);
}
