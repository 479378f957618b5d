// ----------------------------------------------------------------------------
// cases.cpp  Settling, ramps, sweep and agreement cases
// ----------------------------------------------------------------------------
#include "cases.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <istream>
#include <map>
#include <memory>
#include <sstream>

#include "ctrl.hpp"
#include "loopcalc.hpp"
#include "loopsim.hpp"
#include "sweep.hpp"

namespace loopsim {

namespace {

const double kSettleTol = 1e-3;  // 0.1 %
const long kK = 290;             // the logic's reset K
const double kUs = 1e-6;

std::string fmt(double x, const char* f = "%.6g") {
  char b[64];
  std::snprintf(b, sizeof b, f, x);
  return b;
}

// one run of the loop around the logic, with its records
struct Run {
  const Model& m;
  double tref;
  Logic logic;
  std::unique_ptr<LoopSim> sim;
  std::vector<double> ref_t, ref_cyc;
  std::vector<int> ref_band, ref_state;
  std::vector<long> ref_fb;
  std::vector<std::pair<double, double>> pairs;  // REF edge, error

  Run(const Model& model, LoopSim::TempFn temp) : m(model), tref(1 / model.fit.p.fref_hz) {
    sim = std::make_unique<LoopSim>(m.fit, m.vco, m.pump, logic, std::move(temp));
    sim->on_ref = [this](double t, long, double cyc) {
      ref_t.push_back(t);
      ref_cyc.push_back(cyc);
      ref_band.push_back(sim->controls().band);
      ref_state.push_back(logic.state());
      ref_fb.push_back(sim->fb_count());
    };
    sim->on_pair = [this](double t, double e) { pairs.push_back({t, e}); };
  }
  double now() const { return sim->time(); }
  void run_for(double dt) { sim->run_until(now() + dt); }
  // run until STATUS shows the state, by t_limit
  bool wait_state(int state, double t_limit) {
    while (logic.state() != state) {
      if (now() >= t_limit) return false;
      run_for(tref);
    }
    return true;
  }
  bool cold_start(int n, bool track, double t_limit) {
    if (n != 32) logic.write(kNdiv, n);
    logic.write(kCtrl, 1 | (track ? 2 : 0));
    return wait_state(kLocked, t_limit);
  }
  // a write through the port; the time of its edge
  double write(int addr, int data) {
    const double before = logic.last_write_s();
    logic.write(addr, data);
    while (logic.last_write_s() == before) run_for(tref);
    return logic.last_write_s();
  }
  // settling of the frequency over each reference period to f_target
  // between t_from and t_to: the end of the last period outside the
  // tolerance, less t_from
  double settle(double t_from, double t_to, double f_target, bool* settled) const {
    double last_bad = t_from;
    bool end_bad = false;
    for (size_t i = 0; i + 1 < ref_t.size(); ++i) {
      if (ref_t[i] < t_from - 1e-12 || ref_t[i + 1] > t_to + 1e-12) continue;
      const double f = (ref_cyc[i + 1] - ref_cyc[i]) / (ref_t[i + 1] - ref_t[i]);
      end_bad = std::fabs(f / f_target - 1) > kSettleTol;
      if (end_bad) last_bad = ref_t[i + 1];
    }
    if (settled) *settled = !end_bad;
    return last_bad - t_from;
  }
};

struct Worst {
  double value = NAN;
  std::string what;
  void more(double v, const std::string& w) {
    if (std::isnan(value) || v > value) {
      value = v;
      what = w;
    }
  }
  void less(double v, const std::string& w) {
    if (std::isnan(value) || v < value) {
      value = v;
      what = w;
    }
  }
};

// an NDIV write from LOCKED, followed to lock and 20 us more
struct StepResult {
  double settle_us = 0, lock_us = 0;
  bool settled = false, relocked = false;
};
StepResult ndiv_step(Run& r, int n1) {
  const double t_w = r.write(kNdiv, n1);
  // leaves LOCKED within a few cycles, or stays
  for (int i = 0; i < 8 && r.logic.state() == kLocked; ++i) r.run_for(r.tref);
  StepResult s;
  s.relocked = r.wait_state(kLocked, t_w + 400 * kUs);
  s.lock_us = (r.now() - t_w) / kUs;
  if (r.now() < t_w + 40 * kUs) r.sim->run_until(t_w + 40 * kUs);
  r.run_for(20 * kUs);
  s.settle_us = r.settle(t_w, r.now(), n1 * r.m.fit.p.fref_hz, &s.settled) / kUs;
  if (!s.settled || !s.relocked) s.settle_us = (r.now() - t_w) / kUs;
  return s;
}

std::string step_text(const Run& r, int n0, int n1, const StepResult& s, double temp_c) {
  return "N " + std::to_string(n0) + " -> " + std::to_string(n1) + ", band " +
         std::to_string(r.sim->controls().band) + ", trim " + std::to_string(r.sim->controls().trim) + ", " +
         r.m.fit.p.corner + " " + fmt(temp_c) + " C: settled " + fmt(s.settle_us, "%.3f") +
         " us after the write" + (s.settled ? "" : " (NOT SETTLED by the run's end)") + ", LOCKED again at " +
         fmt(s.lock_us, "%.2f") + " us" + (s.relocked ? "" : " (NEVER)");
}

}  // namespace

// ---------------------------------------------------------------- step, full

std::vector<Figure> case_step(const Model& m) {
  require_span(m.fit, "step");
  const double T = m.fit.p.temp_c;
  Worst w;
  for (int n0 : {16, 24, 32}) {
    Run r(m, [T](double) { return T; });
    if (!r.cold_start(n0, false, 400 * kUs))
      throw Error("step: no lock from cold at N " + std::to_string(n0) + " by 400 us");
    r.run_for(20 * kUs);
    for (int d : {+1, -1}) {
      const int n1 = n0 + d;
      if (n1 < 16 || n1 > 32) continue;
      for (auto [a, b] : {std::pair<int, int>{n0, n1}, {n1, n0}}) {
        const StepResult s = ndiv_step(r, b);
        w.more(s.settle_us, step_text(r, a, b, s, T));
      }
    }
  }
  return {{"model.step_settle_us", w.value, "step: " + w.what}};
}

std::vector<Figure> case_full(const Model& m) {
  require_span(m.fit, "full");
  const double T = m.fit.p.temp_c;
  Worst w;
  Run r(m, [T](double) { return T; });
  if (!r.cold_start(16, false, 400 * kUs)) throw Error("full: no lock from cold at N 16 by 400 us");
  r.run_for(20 * kUs);
  for (auto [a, b] : {std::pair<int, int>{16, 32}, {32, 16}}) {
    const StepResult s = ndiv_step(r, b);
    w.more(s.settle_us, step_text(r, a, b, s, T));
  }
  return {{"model.full_settle_us", w.value, "full: " + w.what}};
}

// ---------------------------------------------------------------- staircase

double stair_excursion_pct(const std::vector<double>& t, const std::vector<double>& cyc, double t_from, double t_to,
                           double f_old, double f_new, int periods) {
  if (t.size() != cyc.size() || periods < 1) throw Error("staircase: records of unequal length");
  if (!(f_old > 0) || !(f_new > 0)) throw Error("staircase: a target that is not positive");
  const double lo = std::min(f_old, f_new), hi = std::max(f_old, f_new);
  double worst = 0;
  bool any = false;
  for (size_t i = 0; i + periods < t.size(); ++i) {
    if (t[i] < t_from - 1e-12 || t[i + periods] > t_to + 1e-12) continue;
    const double f = (cyc[i + periods] - cyc[i]) / (t[i + periods] - t[i]);
    worst = std::max({worst, 100 * (f / hi - 1), 100 * (1 - f / lo)});
    any = true;
  }
  if (!any) throw Error("staircase: no whole window between the step's edges");
  return worst;
}

namespace {

const double kStairDwell = 10 * kUs;  // after LOCKED, before the next write
const double kStairLeast = 30 * kUs;  // a write's least record
const int kStairWindow = 25;          // 1 us of reference periods

// one staircase at one temperature: the write's steps, the worst of each figure
struct StairRun {
  Worst cross, excursion;
  int steps = 0, crossing = 0, searches = 0;
};

void staircase(const Model& m, double T, StairRun& out, std::string* listing) {
  Run r(m, [T](double) { return T; });
  const std::string where = m.fit.p.corner + " " + fmt(T) + " C";
  if (!r.cold_start(16, true, 400 * kUs)) throw Error("staircase: no lock from cold at N 16 by 400 us, " + where);
  r.run_for(20 * kUs);
  std::vector<int> seq;
  for (int n = 17; n <= 32; ++n) seq.push_back(n);
  for (int n = 31; n >= 16; --n) seq.push_back(n);
  int n0 = 16;
  for (int n1 : seq) {
    const int band0 = r.sim->controls().band;
    const size_t k0 = r.ref_t.size();
    const double t_w = r.write(kNdiv, n1);
    for (int i = 0; i < 8 && r.logic.state() == kLocked; ++i) r.run_for(r.tref);
    const bool relocked = r.wait_state(kLocked, t_w + 400 * kUs);
    if (r.now() < t_w + kStairLeast) r.sim->run_until(t_w + kStairLeast);
    r.run_for(kStairDwell);
    const double fref = m.fit.p.fref_hz;
    bool settled = false;
    double us = r.settle(t_w, r.now(), n1 * fref, &settled) / kUs;
    if (!settled || !relocked) us = (r.now() - t_w) / kUs;
    int searches = 0;
    for (size_t k = std::max<size_t>(k0, 1); k < r.ref_state.size(); ++k)
      if (r.ref_state[k] == kSearch && r.ref_state[k - 1] != kSearch) ++searches;
    const int band1 = r.sim->controls().band;
    const double exc = stair_excursion_pct(r.ref_t, r.ref_cyc, t_w, r.now(), n0 * fref, n1 * fref, kStairWindow);
    const std::string text = "N " + std::to_string(n0) + " -> " + std::to_string(n1) + ", band " +
                             std::to_string(band0) + " -> " + std::to_string(band1) + ", " + where + ": settled " +
                             fmt(us, "%.3f") + " us" + (settled ? "" : " (NOT SETTLED)") +
                             (relocked ? "" : " (NEVER LOCKED)") + ", excursion " + fmt(exc, "%.4f") + "%, " +
                             std::to_string(searches) + " SEARCH";
    if (listing) *listing += "stair " + text + "\n";
    ++out.steps;
    out.searches += searches;
    if (band1 != band0) {
      ++out.crossing;
      out.cross.more(us, text);
    }
    out.excursion.more(exc, text);
    n0 = n1;
  }
}

}  // namespace

std::vector<Figure> case_stair(const Model& m, std::string* listing) {
  require_span(m.fit, "stair");
  StairRun all;
  for (double T : {-40.0, 125.0}) staircase(m, T, all, listing);
  if (all.crossing == 0)
    throw Error("stair: no step of the staircase crossed a band at " + m.fit.p.corner + ", so no step_cross_us");
  const std::string tally = " [" + std::to_string(all.steps) + " writes at -40 and 125 C, " +
                            std::to_string(all.crossing) + " crossing a band, " + std::to_string(all.searches) +
                            " SEARCH in all]";
  return {{"model.step_cross_us", all.cross.value, "stair: " + all.cross.what + tally},
          {"model.step_excursion_pct", all.excursion.value, "stair: " + all.excursion.what + tally}};
}

// ---------------------------------------------------------------- ramp

namespace {

const double kRampS = 1e-3;       // each way
const double kStepWindow = 10 * kUs;
const double kFreqWindow = 1 * kUs;
const double kEdgeMargin = 0.03;  // lock point inside the comparator
const double kTripPast = 0.02;    // drift's reach past the threshold

// t0 until the start, to t1 over the ramp, back over the ramp
LoopSim::TempFn ramp_temp(std::shared_ptr<double> start, double t0, double t1) {
  return [start, t0, t1](double t) {
    if (t <= *start) return t0;
    const double u = (t - *start) / kRampS;
    if (u <= 1) return t0 + (t1 - t0) * u;
    if (u <= 2) return t1 + (t0 - t1) * (u - 1);
    return t0;
  };
}

// slips, band steps, peak phase error and frequency error of one ramp
RampRun ramp_measure(Run& r, double start, int n, const std::string& name) {
  const Model& m = r.m;
  const double t_end = start + 2 * kRampS;
  r.sim->run_until(t_end);
  // the ramp's reference edges
  size_t i0 = 0, i1 = r.ref_t.size() - 1;
  while (i0 < r.ref_t.size() && r.ref_t[i0] < start) ++i0;
  while (i1 > i0 && r.ref_t[i1] > t_end) --i1;
  // slips: the ref-minus-fb count beyond one cycle
  long count = 0, base = 0;
  for (size_t i = i0; i <= i1; ++i) {
    const long d = static_cast<long>(i - i0) - (r.ref_fb[i] - r.ref_fb[i0]);
    while (d - base >= 2) {
      ++count;
      ++base;
    }
    while (d - base <= -2) {
      ++count;
      --base;
    }
  }
  // band steps: first change of the shown band after a quiet stretch
  std::vector<double> steps;
  long quiet = 1000000;
  for (size_t i = i0 + 1; i <= i1; ++i) {
    if (r.ref_band[i] != r.ref_band[i - 1]) {
      if (quiet > 100) steps.push_back(r.ref_t[i - 1]);
      quiet = 0;
    } else {
      ++quiet;
    }
  }
  // peak phase error in each step's window, from the error before it
  double peak = 0, peak_at = NAN;
  for (double ts : steps) {
    double sum = 0;
    int cnt = 0;
    for (const auto& [t, e] : r.pairs)
      if (t >= ts - 32 * r.tref && t < ts) {
        sum += e;
        ++cnt;
      }
    const double base_e = cnt ? sum / cnt : 0;
    for (const auto& [t, e] : r.pairs)
      if (t >= ts && t <= ts + kStepWindow && std::fabs(e - base_e) > peak) {
        peak = std::fabs(e - base_e);
        peak_at = ts;
      }
  }
  const double peak_deg = 360 * peak * m.fit.p.fref_hz;
  // frequency over 1 us windows, outside each step's 10 us
  const size_t per = static_cast<size_t>(std::lround(kFreqWindow / r.tref));
  const double f0 = n * m.fit.p.fref_hz;
  double worst_pct = 0, worst_at = NAN;
  for (size_t i = i0; i + per <= i1; i += per) {
    const double a = r.ref_t[i], b = r.ref_t[i + per];
    bool skip = false;
    for (double ts : steps)
      if (b > ts - 8 * r.tref && a < ts - 8 * r.tref + kStepWindow) skip = true;
    if (skip) continue;
    const double pct = 100 * std::fabs((r.ref_cyc[i + per] - r.ref_cyc[i]) / (b - a) / f0 - 1);
    if (pct > worst_pct) {
      worst_pct = pct;
      worst_at = a;
    }
  }
  const int st = r.logic.status();
  char hex[8];
  std::snprintf(hex, sizeof hex, "0x%02x", st);
  const std::string tail = ", " + std::to_string(steps.size()) + " band steps, band " +
                           std::to_string(r.sim->controls().band) + " at the end, STATUS " + hex +
                           (st & 0x40 ? " (lost)" : "") + (st & 0x20 ? " (out of range)" : "");
  RampRun run;
  run.name = name;
  run.slips = count;
  run.band_steps = static_cast<long>(steps.size());
  run.phase_deg = peak_deg;
  run.freq_pct = worst_pct;
  const std::string phase_text =
      steps.empty() ? std::string("no band step")
                    : fmt(peak_deg, "%.2f") + " deg in the step at " + fmt((peak_at - start) / kUs, "%.1f") +
                          " us into the ramp";
  run.text = name + ": " + std::to_string(count) + " slips, " + phase_text + ", " + fmt(worst_pct, "%.4f") +
             " % in the 1 us from " + fmt((worst_at - start) / kUs, "%.1f") + " us into the ramp" + tail;
  return run;
}

// a fixed ramp: cold start at N and t0, the ramp 10 us after LOCKED
RampRun ramp_fixed(const Model& m, int n, double t0, double t1) {
  auto start = std::make_shared<double>(INFINITY);
  Run r(m, ramp_temp(start, t0, t1));
  const std::string name = "N " + std::to_string(n) + ", " + m.fit.p.corner + ", calibrated at " + fmt(t0) + " C, " +
                           fmt(t0) + " -> " + fmt(t1) + " -> " + fmt(t0) + " C";
  if (!r.cold_start(n, true, 400 * kUs)) throw Error("ramp: no lock from cold, " + name);
  r.run_for(10 * kUs);
  *start = r.now();
  return ramp_measure(r, *start, n, name);
}

bool inside_window(const Params& p, double v) {
  return std::isfinite(v) && v > p.below_rise_v + kEdgeMargin && v < p.above_fall_v - kEdgeMargin;
}

// N0 whose calibrated band puts N's lock point nearest the edge the
// drift pushes it through, still 30 mV inside
struct EdgePlan {
  bool run = false;
  int n0 = 0, dir = 0, band = 0;
  double v_lock = NAN, f_trip = NAN;
  std::string why;  // when not run
};

EdgePlan edge_plan(const Model& m, int n, double t0, double t1) {
  const Params& p = m.fit.p;
  const double target = n * p.fref_hz;
  EdgePlan e;
  // the drift's way on N's own band
  const int b = calibrate(m, n, t0, kK).band;
  const double fa = m.vco.curve(b, t0).freq(p.vmid_v), fb = m.vco.curve(b, t1).freq(p.vmid_v);
  if (std::fabs(fb / fa - 1) < 1e-4) {
    e.why = "the ring does not drift (band " + std::to_string(b) + " at Vmid " + fmt(fa / 1e6, "%.2f") + " MHz at " +
            fmt(t0) + " C, " + fmt(fb / 1e6, "%.2f") + " MHz at " + fmt(t1) + " C)";
    return e;
  }
  e.dir = fb < fa ? +1 : -1;  // slower at t1, lock point rises
  for (int n0 = e.dir > 0 ? 16 : 32; e.dir > 0 ? n0 <= n : n0 >= n; n0 += e.dir) {
    const int band = calibrate(m, n0, t0, kK).band;
    const double v = m.vco.curve(band, t0).lock_point(target);
    if (inside_window(p, v)) {
      e.n0 = n0;
      e.band = band;
      e.v_lock = v;
      break;
    }
  }
  if (!std::isfinite(e.v_lock)) {
    e.why = "no N0 puts N " + std::to_string(n) + "'s lock point 30 mV inside the window";
    return e;
  }
  const double v_trip = e.dir > 0 ? p.above_rise_v + kTripPast : p.below_fall_v - kTripPast;
  e.f_trip = m.vco.curve(e.band, t1).freq(v_trip);
  e.run = e.dir > 0 ? e.f_trip < target : e.f_trip > target;
  if (!e.run)
    e.why = "from N0 " + std::to_string(e.n0) + " band " + std::to_string(e.band) + " locks at " +
            fmt(e.v_lock, "%.3f") + " V, and at " + fmt(t1) + " C runs " + fmt(e.f_trip / 1e6, "%.1f") +
            " MHz 20 mV past the " + (e.dir > 0 ? "upper" : "lower") + " comparator against " +
            fmt(target / 1e6, "%.0f") + " MHz: the drift does not trip it";
  return e;
}

// an edge ramp: cold start at N0, one-step NDIV writes to N, the ramp
RampRun ramp_edge(const Model& m, int n, double t0, double t1) {
  const Params& p = m.fit.p;
  const std::string way = t0 < t1 ? "heating" : "cooling";
  const std::string ramp = fmt(t0) + " -> " + fmt(t1) + " -> " + fmt(t0) + " C";
  const EdgePlan e = edge_plan(m, n, t0, t1);
  if (!e.run) {
    RampRun skip;
    skip.edge = skip.skipped = true;
    skip.name = "edge " + way + " N " + std::to_string(n) + ", " + p.corner + ", " + ramp;
    skip.text = skip.name + ": skipped, " + e.why;
    return skip;
  }
  auto start = std::make_shared<double>(INFINITY);
  Run r(m, ramp_temp(start, t0, t1));
  const std::string from = "N " + std::to_string(e.n0) + " at " + fmt(t0) + " C";
  if (!r.cold_start(e.n0, true, 400 * kUs)) throw Error("ramp: no lock from cold, edge " + way + ", " + from);
  // one-steps on the band the logic found, while 30 mV inside
  const int band = r.sim->controls().band;
  int reached = e.n0;
  for (int k = e.n0 + e.dir; e.dir > 0 ? k <= n : k >= n; k += e.dir) {
    if (!inside_window(p, m.vco.curve(band, t0).lock_point(k * p.fref_hz))) break;
    const double t_w = r.write(kNdiv, k);
    for (int i = 0; i < 8 && r.logic.state() == kLocked; ++i) r.run_for(r.tref);
    if (!r.wait_state(kLocked, t_w + 400 * kUs))
      throw Error("ramp: no lock 400 us after the one-step write to N " + std::to_string(k) + ", edge " + way +
                  " from " + from);
    reached = k;
  }
  r.run_for(20 * kUs);
  *start = r.now();
  const double v = m.vco.curve(band, t0).lock_point(reached * p.fref_hz);
  const std::string name = "edge " + way + " N " + std::to_string(reached) + " (from " + from + ", band " +
                           std::to_string(band) + ", lock point " + fmt(v, "%.3f") + " V), " + p.corner + ", " +
                           ramp;
  RampRun run = ramp_measure(r, *start, reached, name);
  run.edge = true;
  return run;
}

}  // namespace

std::vector<Figure> case_ramp(const Model& m, std::vector<RampRun>* runs, RampSet set) {
  require_span(m.fit, "ramp");
  std::vector<RampRun> all;
  // 400 and 800 MHz as the row asks; 500, 600 and 700 MHz besides
  if (set.fixed)
    for (int n : {16, 20, 24, 28, 32})
      for (double t0 : {-40.0, 125.0}) all.push_back(ramp_fixed(m, n, t0, t0 < 0 ? 125.0 : -40.0));
  // lock points near the edge, so that the drift steps the band
  if (set.edge)
    for (double t0 : {-40.0, 125.0})
      for (int n : {16, 20, 24, 28, 32}) all.push_back(ramp_edge(m, n, t0, t0 < 0 ? 125.0 : -40.0));
  Worst slips, phase, freq;
  long band_steps = 0, ran = 0, fixed_steps = 0, fixed_ran = 0;
  std::string edge_list, skip_list;
  for (const RampRun& r : all) {
    if (r.skipped) {
      skip_list += (skip_list.empty() ? "" : "; ") + r.text;
      continue;
    }
    ++ran;
    band_steps += r.band_steps;
    if (r.edge) {
      edge_list += (edge_list.empty() ? "" : ", ") + r.name.substr(5, r.name.find(" (") - 5) + " " +
                   std::to_string(r.band_steps);
    } else {
      ++fixed_ran;
      fixed_steps += r.band_steps;
    }
    slips.more(static_cast<double>(r.slips), r.text);
    phase.more(r.phase_deg, r.text);
    freq.more(r.freq_pct, r.text);
  }
  std::string steps_text = "band steps over the " + std::to_string(ran) + " ramps run";
  if (fixed_ran) steps_text += ", the " + std::to_string(fixed_ran) + " fixed " + std::to_string(fixed_steps);
  if (!edge_list.empty()) steps_text += ", edge: " + edge_list;
  if (!skip_list.empty()) steps_text += "; edge ramps skipped: " + skip_list;
  if (runs) *runs = all;
  return {{"model.ramp_slips", slips.value, "ramp slips: " + slips.what},
          {"model.ramp_phase_deg", phase.value, "ramp phase: " + phase.what},
          {"model.ramp_freq_error_pct", freq.value, "ramp frequency: " + freq.what},
          {"model.ramp_band_steps", ran ? static_cast<double>(band_steps) : NAN, steps_text}};
}

// ---------------------------------------------------------------- sweep

Calibration calibrate(const Model& m, long n, double temp_c, long k) {
  const Params& p = m.fit.p;
  Calibration c;
  c.n = n;
  c.temp_c = temp_c;
  // MSB first from band 0; a bit stays while the band runs at or over N fref
  int band = 0;
  for (int bit = 16; bit >= 1; bit >>= 1) {
    const int trial = band | bit;
    const double f = m.vco.curve(trial, temp_c).freq(p.vmid_v);
    if (loopcalc::gain_count(f, n, p.fref_hz, 32) >= 32) band = trial;
  }
  c.band = c.band_floor = band;
  const Curve cv = m.vco.curve(band, temp_c);
  c.count_low = loopcalc::gain_count(cv.freq(p.vl_v), n, p.fref_hz, 256);
  c.count_high = loopcalc::gain_count(cv.freq(p.vh_v), n, p.fref_hz, 256);
  c.trim = loopcalc::trim_rule(k, c.count_low, c.count_high).trim;
  return c;
}

std::vector<Calibration> calibrations(const Model& m, long n, double temp_c, long k) {
  const Params& p = m.fit.p;
  const Calibration nominal = calibrate(m, n, temp_c, k);
  // the bands the search reaches, a bit kept when its count reads 32 or more
  std::vector<int> bands;
  std::function<void(int, int)> walk = [&](int kept, int bit) {
    if (bit == 0) {
      if (std::find(bands.begin(), bands.end(), kept) == bands.end()) bands.push_back(kept);
      return;
    }
    const long c = loopcalc::gain_count(m.vco.curve(kept | bit, temp_c).freq(p.vmid_v), n, p.fref_hz, 32);
    if (c + 1 >= 32) walk(kept | bit, bit >> 1);
    if (c < 32) walk(kept, bit >> 1);
  };
  walk(0, 16);
  std::sort(bands.begin(), bands.end());
  std::vector<Calibration> out;
  for (int band : bands) {
    const Curve cv = m.vco.curve(band, temp_c);
    const long cl = loopcalc::gain_count(cv.freq(p.vl_v), n, p.fref_hz, 256);
    const long ch = loopcalc::gain_count(cv.freq(p.vh_v), n, p.fref_hz, 256);
    for (int dl = 0; dl <= 1; ++dl)
      for (int dh = 0; dh <= 1; ++dh) {
        Calibration c;
        c.n = n;
        c.temp_c = temp_c;
        c.band = band;
        c.band_floor = nominal.band;
        c.count_low = cl + dl;
        c.count_high = ch + dh;
        c.low_up = dl;
        c.high_up = dh;
        c.trim = loopcalc::trim_rule(k, c.count_low, c.count_high).trim;
        out.push_back(c);
      }
  }
  return out;
}

TrimSpan trim_span(const Model& m, const std::vector<double>& cal_temps, long k) {
  if (cal_temps.empty()) throw Error("trim span: no power-up temperature");
  TrimSpan s;
  for (double t : cal_temps)
    for (long n = 16; n <= 32; ++n)
      for (const Calibration& c : calibrations(m, n, t, k)) {
        if (s.reads == 0 || c.trim < s.least.trim) s.least = c;
        if (s.reads == 0 || c.trim > s.greatest.trim) s.greatest = c;
        ++s.reads;
      }
  return s;
}

std::string cal_text(const Calibration& c) {
  std::string band = "band " + std::to_string(c.band);
  if (c.band != c.band_floor)
    band += " (a search count at floor + 1; at their floors the search gives band " + std::to_string(c.band_floor) + ")";
  return "calibrated at " + fmt(c.temp_c) + " C, N " + std::to_string(c.n) + " (" + band + ", C_L " +
         std::to_string(c.count_low) + (c.low_up ? " floor + 1" : " floor") + ", C_H " +
         std::to_string(c.count_high) + (c.high_up ? " floor + 1" : " floor") + ")";
}

std::vector<Figure> case_sweep(const Model& m, std::string* listing, std::vector<SweepPoint>* points) {
  require_span(m.fit, "sweep");
  const Params& p = m.fit.p;
  Worst bw_min, bw_max, pm_min;
  long cases = 0;
  std::string spans;
  for (double t_op : kGridTemps) {
    const FilterValues fv = filter_at(m.fit.filter, t_op);
    // power-ups at both ends and at the operating temperature
    std::vector<double> cal_temps = {kGridTemps[0], kGridTemps[2]};
    if (t_op != kGridTemps[0] && t_op != kGridTemps[2]) cal_temps.push_back(t_op);
    const TrimSpan span = trim_span(m, cal_temps, kK);
    const Calibration* cals[2] = {&span.least, &span.greatest};
    std::string temps;
    for (double t : cal_temps) temps += (temps.empty() ? "" : ", ") + fmt(t);
    const std::string span_text = "trims " + std::to_string(span.least.trim) + ".." +
                                  std::to_string(span.greatest.trim) + " from " + std::to_string(span.reads) +
                                  " power-up readings at " + temps + " C, N 16..32";
    spans += (spans.empty() ? "" : "; ") + fmt(t_op) + " C: " + span_text;
    for (long n = 16; n <= 32; ++n) {
      const double f = n * p.fref_hz;
      for (int b = 0; b <= 31; ++b) {
        const Curve cv = m.vco.curve(b, t_op);
        const double v = cv.lock_point(f, p.below_fall_v, p.above_rise_v);
        if (std::isnan(v)) continue;
        SweepPoint pt;
        pt.n = n;
        pt.band = b;
        pt.temp_c = t_op;
        pt.v = v;
        pt.kvco = cv.slope(v);
        for (int w = 0; w < 2; ++w) {
          const Calibration& cal = *cals[w];
          // OUT is VCTRL: the pump table's levels end at 0.68 VDD, held past
          const PumpCurrents pc = m.pump.at(cal.trim, cv.irp_at(v), v / p.vdd_v, t_op);
          loopcalc::Loop l;
          l.kvco = pt.kvco;
          l.icp = 0.5 * (pc.up_a + pc.dn_a);
          l.n = static_cast<double>(n);
          l.fref = p.fref_hz;
          l.r2 = fv.r2;
          l.c1 = fv.c1;
          l.c2 = fv.c2;
          l.r3 = fv.r3;
          l.c3 = fv.c3;
          const loopcalc::Figures fg = loopcalc::analyse(l);
          pt.cal[w] = cal;
          pt.icp[w] = l.icp;
          pt.bw_mhz[w] = fg.bw_hz / 1e6;
          pt.pm_deg[w] = fg.pm_deg;
          const std::string what =
              "N " + std::to_string(n) + ", band " + std::to_string(b) + " at " + fmt(v, "%.4f") + " V (" +
              fmt(v / p.vdd_v, "%.4f") + " VDD), " + p.corner + " " + fmt(t_op) + " C, trim " +
              std::to_string(cal.trim) + " (the " + (w ? "greatest" : "least") + " of " +
              std::to_string(span.least.trim) + ".." + std::to_string(span.greatest.trim) + "; " + cal_text(cal) +
              "), Kvco " + fmt(l.kvco / 1e6, "%.0f") + " MHz/V, Icp " + fmt(l.icp * 1e6, "%.2f") +
              " uA";
          ++cases;
          bw_min.less(pt.bw_mhz[w], what + ", bandwidth " + fmt(pt.bw_mhz[w], "%.3f") + " MHz");
          bw_max.more(pt.bw_mhz[w], what + ", bandwidth " + fmt(pt.bw_mhz[w], "%.3f") + " MHz");
          pm_min.less(pt.pm_deg[w], what + ", phase margin " + fmt(pt.pm_deg[w], "%.2f") + " deg");
        }
        if (listing)
          *listing += "sweep N " + std::to_string(n) + ", band " + std::to_string(b) + ", " + p.corner + " " +
                      fmt(t_op) + " C, VCTRL " + fmt(v, "%.4f") + " V, Kvco " + fmt(pt.kvco / 1e6, "%.1f") +
                      " MHz/V, trim " + std::to_string(pt.cal[0].trim) + " / " + std::to_string(pt.cal[1].trim) +
                      ": Icp " + fmt(pt.icp[0] * 1e6, "%.2f") + " / " + fmt(pt.icp[1] * 1e6, "%.2f") +
                      " uA, bandwidth " + fmt(pt.bw_mhz[0], "%.4f") + " / " + fmt(pt.bw_mhz[1], "%.4f") +
                      " MHz, phase margin " + fmt(pt.pm_deg[0], "%.2f") + " / " + fmt(pt.pm_deg[1], "%.2f") +
                      " deg\n";
        if (points) points->push_back(pt);
      }
    }
  }
  if (cases == 0) throw Error("sweep: no lock point in any band");
  const std::string of = " (of " + std::to_string(cases) + " cases: lock points from " + fmt(p.below_fall_v, "%.4f") +
                         " to " + fmt(p.above_rise_v, "%.4f") + " V at the least and the greatest trim; " + spans +
                         ")";
  return {{"model.bw_min_mhz", bw_min.value, "sweep least bandwidth: " + bw_min.what + of},
          {"model.bw_max_mhz", bw_max.value, "sweep greatest bandwidth: " + bw_max.what + of},
          {"model.pm_min_deg", pm_min.value, "sweep least phase margin: " + pm_min.what + of}};
}

// ---------------------------------------------------------------- agree

AgreeInput read_agree(std::istream& in, const std::string& source) {
  AgreeInput a;
  std::map<std::string, double> kv;
  std::map<int, double> err, step;
  std::string line;
  size_t ln = 0;
  auto num = [&](const std::string& s, const std::string& where) {
    char* e = nullptr;
    const double x = std::strtod(s.c_str(), &e);
    if (s.empty() || *e != '\0' || !std::isfinite(x)) throw Error(where + ": '" + s + "' is not a number");
    return x;
  };
  while (std::getline(in, line)) {
    ++ln;
    const std::string where = source + " line " + std::to_string(ln);
    std::istringstream ss(line.substr(0, line.find('#')));
    std::vector<std::string> w;
    std::string x;
    while (ss >> x) w.push_back(x);
    if (w.empty()) continue;
    if (w[0] == "err" || w[0] == "step_err") {
      if (w.size() != 3) throw Error(where + ": not an `" + w[0] + " K SECONDS` line");
      const double k = num(w[1], where);
      if (k != std::floor(k) || k < 1 || k > 10) throw Error(where + ": K must be 1..10");
      auto& to = w[0] == "err" ? err : step;
      if (!to.emplace(static_cast<int>(k), num(w[2], where)).second) throw Error(where + ": " + w[0] + " K given twice");
    } else {
      if (w.size() != 2) throw Error(where + ": not a `key value` line");
      if (!kv.emplace(w[0], num(w[1], where)).second) throw Error(where + ": key given twice");
    }
  }
  auto get = [&](const char* k) {
    auto it = kv.find(k);
    if (it == kv.end()) throw Error(source + ": no key '" + std::string(k) + "'");
    return it->second;
  };
  auto whole = [&](const char* k, int lo, int hi) {
    const double v = get(k);
    if (v != std::floor(v) || v < lo || v > hi) throw Error(source + ": " + k + " outside " + std::to_string(lo) + ".." + std::to_string(hi));
    return static_cast<int>(v);
  };
  a.n = whole("n", 16, 32);
  a.band = whole("band", 0, 31);
  a.trim = whole("trim", 0, 31);
  a.temp_c = get("temp_c");
  a.v_c1 = get("v_c1");
  a.v_a = get("v_a");
  a.v_ctrl = get("v_ctrl");
  a.f_start_hz = get("f_start_hz");
  if (!(a.f_start_hz > 0)) throw Error(source + ": f_start_hz must be positive");
  for (int k = 1; k <= 10; ++k) {
    auto it = err.find(k);
    if (it == err.end()) throw Error(source + ": no `err " + std::to_string(k) + "` line");
    a.err.push_back(it->second);
  }
  a.offset_s = get("offset_s");
  for (int k = 1; k <= 10; ++k) {
    auto it = step.find(k);
    if (it == step.end()) break;
    a.step_err.push_back(it->second);
  }
  if (a.step_err.size() != step.size()) throw Error(source + ": step_err lines are not K = 1..M in a row");
  if (a.step_err.size() < 4) throw Error(source + ": fewer than four `step_err` lines (the step run)");
  if (!(std::fabs(a.step_err[0] - a.err[0]) >= 100e-12))
    throw Error(source + ": the step (step_err 1 - err 1) is under 100 ps");
  return a;
}

namespace {

class Fixed : public Controller {
 public:
  explicit Fixed(const Controls& c) : c_(c) {}
  void ref_edge(double, bool, bool, bool, Controls& c) override { c = c_; }
  void fb_edge(double, Controls& c) override { c = c_; }

 private:
  Controls c_;
};

}  // namespace

std::vector<double> agree_errors(const Model& m, const AgreeInput& a, double e1, int count) {
  Controls c;
  c.en = c.rstb = true;
  c.pre = false;
  c.p = a.n >> 2;
  c.s = a.n & 3;
  c.trim = a.trim;
  c.band = a.band;
  Fixed fixed(c);
  const double T = a.temp_c;
  // the ring as the transistors ran it: the fit scaled to their start
  const VcoFit vco = m.vco.scaled(a.f_start_hz / m.vco.curve(a.band, T).freq(a.v_ctrl));
  // from 1 ns before the first edge: the PFD's REF delay may be negative
  LoopSim sim(m.fit, vco, m.pump, fixed, [T](double) { return T; }, std::min(0.0, e1) - 1e-9);
  sim.set_controls(c);
  sim.ring_settled();
  sim.set_state({a.v_c1, a.v_a, a.v_ctrl});
  sim.force_fb(e1);
  std::vector<double> out;
  sim.on_pair = [&](double, double e) {
    if (static_cast<int>(out.size()) < count) out.push_back(e);
  };
  const double tref = 1 / m.fit.p.fref_hz;
  while (static_cast<int>(out.size()) < count) {
    if (sim.time() > (count + 5) * tref) throw Error("agree: the model loop made fewer than " + std::to_string(count) + " PFD cycles");
    sim.run_until(sim.time() + tref);
  }
  return out;
}

Agreement agreement(const std::vector<double>& model_a, const std::vector<double>& model_b,
                    const std::vector<double>& run_a, const std::vector<double>& run_b) {
  const size_t m = run_b.size();
  if (m < 2 || run_a.size() < m || model_a.size() < m || model_b.size() < m)
    throw Error("agree: the error lists are shorter than the step run");
  Agreement g;
  g.step_s = run_b[0] - run_a[0];
  if (!(std::fabs(g.step_s) > 0)) throw Error("agree: no step between the two runs");
  g.worst_k = 2;
  for (size_t k = 1; k < m; ++k) {
    const double d = std::fabs((model_b[k] - model_a[k]) - (run_b[k] - run_a[k]));
    if (d > g.worst_s) {
      g.worst_s = d;
      g.worst_k = static_cast<int>(k) + 1;
    }
  }
  g.pct = 100 * g.worst_s / std::fabs(g.step_s);
  return g;
}

Drift drift(const std::vector<double>& run_a, const std::vector<double>& run_b, double offset_s) {
  const size_t m = run_b.size();
  if (m < 2 || run_a.size() < m) throw Error("drift: the error lists are shorter than the step run");
  const double step = run_b[0] - run_a[0];
  if (!(std::fabs(step) > 0)) throw Error("drift: no step between the two runs");
  Drift d;
  d.worst_k = 1;
  for (size_t k = 0; k < m; ++k) {
    const double h = (run_b[k] - run_a[k]) / step;
    const double x = std::fabs(run_a[k] - offset_s - (run_a[0] - offset_s) * h);
    if (x > d.worst_s) {
      d.worst_s = x;
      d.worst_k = static_cast<int>(k) + 1;
    }
  }
  return d;
}

std::vector<Figure> case_agree(const Model& m, const std::string& file, std::string* listing) {
  std::ifstream in(file);
  if (!in) throw Error(file + ": cannot be read");
  const AgreeInput a = read_agree(in, file);
  const int M = static_cast<int>(a.step_err.size());
  const std::vector<double> ea = agree_errors(m, a, a.err[0], M);
  const std::vector<double> eb = agree_errors(m, a, a.step_err[0], M);
  const Agreement g = agreement(ea, eb, a.err, a.step_err);
  const Drift d = drift(a.err, a.step_err, a.offset_s);
  const int w = g.worst_k - 1;
  if (listing)
    for (int k = 0; k < M; ++k)
      *listing += "agree step " + std::to_string(k + 1) + " model " + fmt((eb[k] - ea[k]) * 1e12, "%.3f") +
                  " ps, runs " + fmt((a.step_err[k] - a.err[k]) * 1e12, "%.3f") + " ps (A " +
                  fmt(a.err[k] * 1e12, "%.3f") + ", B " + fmt(a.step_err[k] * 1e12, "%.3f") + ")\n";
  const std::string what = "agree: " + file + ", N " + std::to_string(a.n) + ", band " + std::to_string(a.band) +
                           ", trim " + std::to_string(a.trim) + ", " + fmt(a.temp_c) + " C, step " +
                           fmt(g.step_s * 1e12, "%.1f") + " ps (B - A at K = 1), K = 2.." + std::to_string(M);
  return {{"loop.agreement_pct", g.pct,
           what + ", worst at K = " + std::to_string(g.worst_k) + " (model " + fmt((eb[w] - ea[w]) * 1e12, "%.3f") +
               " ps, runs " + fmt((a.step_err[w] - a.err[w]) * 1e12, "%.3f") + " ps)"},
          {"loop.agreement_worst_ps", g.worst_s * 1e12, what + ", worst at K = " + std::to_string(g.worst_k)},
          {"loop.agreement_step_ps", g.step_s * 1e12, what},
          {"loop.drift_ps", d.worst_s * 1e12,
           "run A against its own step response from offset " + fmt(a.offset_s * 1e12, "%.2f") + " ps, worst at K = " +
               std::to_string(d.worst_k)}};
}

std::vector<Figure> case_cal(const Model& m, const std::string& args) {
  std::istringstream in(args);
  std::string ns, ts, extra;
  if (!(in >> ns >> ts) || (in >> extra)) throw Error("cal: give N and a temperature");
  auto num = [](const std::string& x, const char* what) {
    char* e = nullptr;
    const double v = std::strtod(x.c_str(), &e);
    if (x.empty() || *e != '\0' || !std::isfinite(v)) throw Error(std::string("cal: ") + what + " '" + x + "' is not a number");
    return v;
  };
  const double nd = num(ns, "N"), temp_c = num(ts, "temperature");
  if (nd != std::floor(nd) || nd < 16 || nd > 32) throw Error("cal: N must be 16..32");
  const long n = static_cast<long>(nd);
  const Params& p = m.fit.p;
  const Calibration c = calibrate(m, n, temp_c, 290);
  const Curve cv = m.vco.curve(c.band, temp_c);
  const double target = n * p.fref_hz;
  const double vlock = cv.lock_point(target);
  if (!std::isfinite(vlock)) throw Error("cal: N fref lies outside band " + std::to_string(c.band) + "'s VL..VH");
  const std::string at = "N " + std::to_string(n) + ", " + fmt(temp_c) + " C, K 290";
  return {{"cal.band", double(c.band), at},
          {"cal.count_low", double(c.count_low), at},
          {"cal.count_high", double(c.count_high), at},
          {"cal.trim", double(c.trim), at},
          {"cal.f_vl_hz", cv.freq(p.vl_v), at},
          {"cal.f_vmid_hz", cv.freq(p.vmid_v), at},
          {"cal.f_vh_hz", cv.freq(p.vh_v), at},
          {"cal.irp_vl_a", cv.irp_at(p.vl_v), at},
          {"cal.irp_vmid_a", cv.irp_at(p.vmid_v), at},
          {"cal.irp_vh_a", cv.irp_at(p.vh_v), at},
          {"cal.vlock_v", vlock, at},
          {"cal.kvco_hz_per_v", cv.slope(vlock), at}};
}

}  // namespace loopsim
