// ----------------------------------------------------------------------------
// ctrl.hpp  Verilated climb_ctrl on the loop's edges
// ----------------------------------------------------------------------------
#pragma once

#include <deque>
#include <functional>
#include <memory>

#include "loopsim.hpp"

class Vclimb_ctrl;
class VerilatedContext;

namespace loopsim {

// register addresses (doc/registers.md)
enum Reg { kCtrl = 0x0, kNdiv = 0x1, kStatus = 0x2, kBand = 0x3, kTrim = 0x4 };
// STATUS state codes
enum State3 { kOff = 0, kBias = 1, kVcoOn = 2, kSearch = 3, kGain = 4, kAcquire = 5, kLocked = 6, kLost = 7 };

// rst_n high, then low (a falling edge, so the asynchronous resets act),
// the inputs idle, one REF cycle in reset before time zero: the
// falling-edge flops too
void power_up(Vclimb_ctrl& top);

// The logic reached only through its ports. Between writes the port reads
// STATUS every cycle, as firmware polling it would.
class Logic : public Controller {
 public:
  Logic();
  ~Logic() override;
  void ref_edge(double t, bool rising, bool above, bool below, Controls& c) override;
  void fb_edge(double t, Controls& c) override;

  // a write on the next free rising edge, one a cycle
  void write(int addr, int data) { writes_.push_back({addr, data}); }
  bool writing() const { return !writes_.empty(); }
  int status() const { return status_; }
  int state() const { return status_ & 7; }
  long cycle() const { return cycle_; }
  double last_write_s() const { return last_write_s_; }
  // firmware, called at every rising edge before the port is driven
  std::function<void(double t, long cycle)> firmware;
  int t_code() const;  // t[31:1] as read

 private:
  std::unique_ptr<VerilatedContext> ctx_;
  std::unique_ptr<Vclimb_ctrl> top_;
  std::deque<std::pair<int, int>> writes_;
  int status_ = 0;
  long cycle_ = 0;
  double last_write_s_ = -1;
  void outputs(Controls& c) const;
};

}  // namespace loopsim
