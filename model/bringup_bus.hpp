// ----------------------------------------------------------------------------
// bringup_bus.hpp  Register-bus shim between the routines and the model
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <memory>

#include "cases.hpp"
#include "loopsim.hpp"

class Vclimb_ctrl;
class VerilatedContext;

namespace bringup {

using loopsim::Error;

// Verilated climb_ctrl with its register port driven one access a rising
// edge. An access posted during reset waits for the port to come up.
class Bus : public loopsim::Controller {
 public:
  Bus();
  ~Bus() override;
  void ref_edge(double t, bool rising, bool above, bool below, loopsim::Controls& c) override;
  void fb_edge(double t, loopsim::Controls& c) override;

  void post(int addr, int data, bool write);
  bool busy() const { return pending_; }
  int rdata() const { return rdata_; }
  long cycle() const { return cycle_; }
  // every access done: cycle, address, data, write
  std::function<void(long, int, int, bool)> on_access;

 private:
  std::unique_ptr<VerilatedContext> ctx_;
  std::unique_ptr<Vclimb_ctrl> top_;
  bool pending_ = false, write_ = false;
  int addr_ = 0, data_ = 0, rdata_ = 0;
  long cycle_ = 0;
  void outputs(loopsim::Controls& c) const;
};

// The loop model around the Bus, bound to reg_read and reg_write while it
// lives. Each access runs the model to the rising edge that takes it.
class Shim {
 public:
  Shim(const loopsim::Model& m, loopsim::LoopSim::TempFn temp);
  ~Shim();
  Shim(const Shim&) = delete;
  Shim& operator=(const Shim&) = delete;

  int read(int addr);
  void write(int addr, int data);
  // the model on, the port idle
  void idle(double seconds);
  // mean ring frequency over the next span, port idle
  double measure_freq(double seconds);

  double now() const { return sim_->time(); }
  double tref() const { return tref_; }
  long cycle() const { return bus_.cycle(); }
  long accesses() const { return accesses_; }
  const loopsim::Model& model() const { return m_; }
  loopsim::LoopSim& sim() { return *sim_; }
  Bus& bus() { return bus_; }

 private:
  const loopsim::Model& m_;
  double tref_;
  Bus bus_;
  std::unique_ptr<loopsim::LoopSim> sim_;
  long accesses_ = 0;
  int access(int addr, int data, bool write);
};

}  // namespace bringup
