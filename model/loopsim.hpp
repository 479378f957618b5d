// ----------------------------------------------------------------------------
// loopsim.hpp  Event-driven loop: PFD, pump, filter, ring, divider
// ----------------------------------------------------------------------------
#pragma once

#include <array>
#include <deque>
#include <functional>
#include <memory>
#include <optional>

#include "filter.hpp"
#include "fit.hpp"
#include "pumpfit.hpp"
#include "vcofit.hpp"

namespace loopsim {

// what the logic drives into the analog
struct Controls {
  bool en = false, rstb = false, pre = false;
  int p = 8, s = 0;  // N = 4P + S, loaded at the divider's reload
  int trim = 15;
  int band = 16;     // popcount of t[31:1]
  int sel = 0;       // 0 Vmid, 1 VL, 2 VH
};

class Controller {
 public:
  virtual ~Controller() = default;
  // the reference's edge at t; above, below as the comparators show them
  virtual void ref_edge(double t, bool rising, bool above, bool below, Controls& c) = 0;
  virtual void fb_edge(double t, Controls& c) = 0;
};

// Events: the reference's edges (the logic's, and the PFD's rising edge
// later by the delay that gives pfd_offset_s at lock), the feedback edge (the ring's phase reaching N
// cycles), and the end of the PFD's reset. Between events the pump's
// current is constant, the filter moves exactly, and the ring's phase is
//   phi(t) = phi(t0) + integral f(vB(s) - Rd I_fix e^(-(s - t_en)/tau_start),
//                              band, T) e^(delta e^(-(s - t_step)/tau_step)) ds
// by 8-point Gauss-Legendre quadrature.
class LoopSim {
 public:
  using TempFn = std::function<double(double)>;
  LoopSim(const FitDir& fit, const VcoFit& vco, const PumpModel& pump, Controller& ctrl, TempFn temp,
          double t0 = 0);

  void run_until(double t_end);

  // the next feedback edge falls at t_fb, whatever the divider's phase
  void force_fb(double t_fb) { forced_fb_ = t_fb; }
  void set_state(const State& x) { x_ = x; }
  void set_controls(const Controls& c);
  // the ring as if running since long before t
  void ring_settled() {
    starting_ = false;
    delta_ = 0;
  }

  // observers
  std::function<void(double t, long k, double cycles)> on_ref;  // logic's rising edge k
  std::function<void(double t)> on_fb;
  std::function<void(double t_ref, double err)> on_pair;        // REF ahead of FB positive

  double time() const { return t_; }
  double cycles() const { return cycles_; }  // ring cycles since t0
  const State& state() const { return x_; }
  const Controls& controls() const { return c_; }
  long ref_count() const { return k_rise_; }
  long fb_count() const { return fb_count_; }
  double temp_now() const { return temp_(t_); }
  // frequency of the ring now
  double freq_now();
  const Filter& filter() const { return *filter_; }

  // integral of f over [0, h] of one interval, and 1/2, 1/4 ... splits (tests)
  double quad_check(double h, int splits);

 private:
  struct Interval;
  const FitDir& fit_;
  const Params& p_;
  const VcoFit& vco_;
  const PumpModel& pump_;
  Controller& ctrl_;
  TempFn temp_;
  double tref_;

  double t_;
  State x_{0, 0, 0};
  Controls c_;
  // reference
  long k_rise_ = 0, k_fall_ = 0, k_pfd_ = 0;
  // PFD, its REF input delayed
  double ref_delay_ = 0;
  bool up_ = false, dn_ = false, resetting_ = false;
  double t_reset_end_ = 0, t_up_ = 0, t_dn_ = 0;
  // ring and divider
  bool ring_on_ = false, div_on_ = false;
  bool starting_ = false;
  double t_en_ = 0;
  double delta_ = 0, t_delta_ = 0;
  double div_phase_ = 0, cycles_ = 0;
  int n_cur_ = 32;
  long fb_count_ = 0;
  std::optional<double> forced_fb_;
  // comparators: inner state, shown state, changes on their way
  bool above_in_ = false, below_in_ = false, above_ = false, below_ = false;
  std::deque<std::pair<double, int>> comp_queue_;  // time, code (0/1 above, 2/3 below)
  // temperature caches
  double t_curve_temp_ = 1e9, t_filter_temp_ = 1e9;
  std::array<std::optional<Curve>, 32> curves_;
  std::unique_ptr<Filter> filter_;

  const Curve& curve(int band);
  void refresh_temp(double t);
  Interval interval();
  double pump_current();
  void apply(const Controls& c);
  void pfd_ref(double t);
  void pfd_fb(double t);
  void update_comparators(double v0, double v1, double t0, double t1);
  void drain_comparators(double t);
  double vtap() const;
};

}  // namespace loopsim
