// ----------------------------------------------------------------------------
// logic_bench.hpp  Self-checking bench of climb_ctrl around the loop model
// ----------------------------------------------------------------------------
#pragma once

#include <deque>
#include <functional>
#include <map>
#include <memory>
#include <set>
#include <string>
#include <vector>

#include "cases.hpp"
#include "ctrl.hpp"
#include "fit.hpp"
#include "loopsim.hpp"

class Vclimb_ctrl;
class VerilatedContext;

namespace logicbench {

using loopsim::Error;

// ---- checks

struct Check {
  std::string name;
  bool pass = false;
  std::string expected, seen;
};

class Report {
 public:
  void add(const std::string& name, bool pass, const std::string& expected, const std::string& seen);
  const std::vector<Check>& checks() const { return checks_; }
  long failures() const;
  // one line a check, then failures and checks
  std::string text() const;

 private:
  std::vector<Check> checks_;
};

// ---- the logic on its pins, driven as firmware drives it

// One bus operation a rising edge; with none queued, the poll list is read
// in turn (STATUS alone unless set).
class Port : public loopsim::Controller {
 public:
  Port();
  ~Port() override;
  void ref_edge(double t, bool rising, bool above, bool below, loopsim::Controls& c) override;
  void fb_edge(double t, loopsim::Controls& c) override;

  void queue_write(int addr, int data);
  void queue_read(int addr);
  bool idle() const { return ops_.empty(); }
  void set_poll(const std::vector<int>& addrs);
  // every completed read: cycle, address, value
  std::function<void(long, int, int)> on_read;
  long cycle() const { return cycle_; }
  long writes_done() const { return writes_done_; }

 private:
  struct Op {
    int addr, data;
    bool write;
  };
  std::unique_ptr<VerilatedContext> ctx_;
  std::unique_ptr<Vclimb_ctrl> top_;
  std::deque<Op> ops_;
  std::vector<int> poll_{loopsim::kStatus};
  size_t poll_next_ = 0;
  long cycle_ = 0, writes_done_ = 0;
  void outputs(loopsim::Controls& c) const;
};

// ---- one loop around the logic

struct Rig {
  using TempFn = std::function<double(double)>;
  Rig(const loopsim::Model& model, TempFn temp);

  const loopsim::Model& m;
  double tref;
  Port port;
  std::unique_ptr<loopsim::LoopSim> sim;
  // STATUS as polled: last value, changes of state (cycle, state), flags seen
  int status = 0;
  std::vector<std::pair<long, int>> states;
  int flags_seen = 0;
  // BAND as polled: last value, changes (cycle, band)
  int band = -1;
  std::vector<std::pair<long, int>> bands;

  long cycle() const { return port.cycle(); }
  int state() const { return status & 7; }
  void step();                // to the next rising edge
  void run(long n);           // n rising edges
  int read(int addr);         // through the bus, a few cycles
  void write(int addr, int data);
  // runs until done() or max_cycles edges; false at the bound
  bool wait(const std::function<bool()>& done, long max_cycles);
  bool wait_state(int s, long max_cycles) {
    return wait([&] { return state() == s; }, max_cycles);
  }
  // states entered since cycle c0
  std::vector<int> states_since(long c0) const;
  // the ring's mean frequency over the next n reference periods
  double freq(long n);

 private:
  std::map<int, std::pair<long, int>> last_;  // address: cycle, value
};

// ---- expectations from the fit

// Bands the logic's search may end on at Vmid: a trial is kept surely when
// the ring runs at or over N fref, dropped surely at or under 31/32 of it
// (the count over 32 cycles reads floor or ceil of 32 f / (N fref)).
struct SearchOutcome {
  int nominal = 0;       // floor of the count, as loopsim::calibrate
  std::set<int> bands;   // every band the count's rounding allows
};
SearchOutcome search_outcome(const loopsim::VcoFit& vco, const loopsim::Params& p, int n, double temp_c);

// feedback edges in w reference cycles, not rounded
double exact_count(double f_hz, int n, double fref_hz, long w);

// VCO rows with every frequency scaled
std::vector<loopsim::GainRow> scaled_vco(const std::vector<loopsim::GainRow>& rows, double factor);

// seeded feedback offsets within +-limit: uniform, or gaussian clipped
std::vector<double> edge_offsets(unsigned seed, long count, double limit_s, double sigma_s, bool uniform);

// ref-minus-fb count moves of two or more, counted as the model's ramp does
long slips(const std::vector<long>& ref_minus_fb);

// ---- cases

void case_search(const loopsim::Model& m, Report& r);
void case_cold_start(const loopsim::Model& m, Report& r);
void case_ndiv_change(const loopsim::Model& m, Report& r);
void case_ramp(const loopsim::Model& m, Report& r);
void case_phase_sweep(const loopsim::Model& m, Report& r);
void case_unreachable(const loopsim::FitDir& fit, const loopsim::PumpModel& pump, Report& r);
void case_ndiv_refused(const loopsim::Model& m, Report& r);
void case_edge_jitter(const loopsim::Model& m, Report& r);

// every case; a case that throws is one failed check
void run_all(const loopsim::FitDir& fit, Report& r);

}  // namespace logicbench
