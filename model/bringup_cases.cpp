// ----------------------------------------------------------------------------
// bringup_cases.cpp  Bring-up routines run from cold on the model
// ----------------------------------------------------------------------------
#include "bringup_cases.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <memory>

#include "bringup_bus.hpp"
#include "ctrl.hpp"

namespace bringup {

namespace {

const double kUs = 1e-6;
const double kFreqTol = 1e-3;        // 0.1 %, as the settling rows
const double kFreqSpan = 2e-6;       // measured after a routine returns
const long kK = 290;                 // K at reset

// ramps, as the model's ramp case runs them
const double kRampS = 1e-3;          // each way
const double kRampHold = 10e-6;      // LOCKED to the ramp's start
const double kEdgeMargin = 0.03;     // lock point inside the comparator
const double kTripPast = 0.02;       // drift's reach past the threshold
const uint32_t kWatchReads = 2500;   // 100 us a watch

// A 100 MHz reference fitted where 25 MHz was meant: N 32 asks 3.2 GHz,
// past band 0 even with VCTRL at the supply. At 50 MHz the ring reaches
// 1.6 GHz above VH and locks outside the window.
const double kFastRef = 100e6;
const int kFastN = 32;
const double kBeyond = 1.05;         // target past band 0 at VDD, at least

const char* const kStates[8] = {"OFF", "BIAS", "VCO_ON", "SEARCH", "GAIN", "ACQUIRE", "LOCKED", "LOST"};

std::string fmt(double x, const char* f = "%.6g") {
  char b[64];
  std::snprintf(b, sizeof b, f, x);
  return b;
}

std::string num(long x) { return std::to_string(x); }

std::string hex(int x) {
  char b[16];
  std::snprintf(b, sizeof b, "0x%02x", x);
  return b;
}

// ---- one routine's call: status, model time, accesses, states read

struct Call {
  climb_status s = CLIMB_OK;
  double us = 0;
  long accesses = 0;
  std::string states;
  std::string text() const {
    return status_text(s) + " in " + fmt(us, "%.2f") + " us (" + num(accesses) + " accesses" +
           (states.empty() ? "" : ", " + states) + ")";
  }
};

template <class F>
Call call(Shim& sh, F routine) {
  std::vector<int> seen;
  struct Unhook {
    Bus& bus;
    ~Unhook() { bus.on_access = nullptr; }
  } unhook{sh.bus()};
  sh.bus().on_access = [&seen](long, int addr, int data, bool write) {
    if (write || addr != loopsim::kStatus) return;
    if (seen.empty() || seen.back() != (data & 7)) seen.push_back(data & 7);
  };
  const double t0 = sh.now();
  const long a0 = sh.accesses();
  Call c;
  c.s = routine();
  c.us = (sh.now() - t0) / kUs;
  c.accesses = sh.accesses() - a0;
  for (int st : seen) c.states += (c.states.empty() ? "" : " ") + std::string(kStates[st]);
  return c;
}

// ---- what the model shows, through the bench's own reads

struct Seen {
  bool pass = false;
  std::string text;
};

Seen freq_at(Shim& sh, int n) {
  const double want = n * sh.model().fit.p.fref_hz;
  const double f = sh.measure_freq(kFreqSpan);
  const double err = f / want - 1;
  Seen s;
  s.pass = std::isfinite(err) && std::fabs(err) <= kFreqTol;
  s.text = fmt(f / 1e6, "%.3f") + " MHz (" + fmt(100 * err, "%+.4f") + " %, N " + num(n) + ")";
  return s;
}

int state_now(Shim& sh) { return sh.read(loopsim::kStatus) & 7; }

std::string cal_text(const climb_cal& c) {
  return "band " + num(c.band) + ", trim " + num(c.trim) + ", C_L " + num(c.count_low) + ", C_H " +
         num(c.count_high);
}

// ---- temperature ramps

// t0 until the start, to t1 over the ramp, back over the ramp
loopsim::LoopSim::TempFn ramp_temp(std::shared_ptr<double> start, double t0, double t1) {
  return [start, t0, t1](double t) {
    if (t <= *start) return t0;
    const double u = (t - *start) / kRampS;
    if (u <= 1) return t0 + (t1 - t0) * u;
    if (u <= 2) return t1 + (t0 - t1) * (u - 1);
    return t0;
  };
}

bool inside_window(const loopsim::Params& p, double v) {
  return std::isfinite(v) && v > p.below_rise_v + kEdgeMargin && v < p.above_fall_v - kEdgeMargin;
}

// N0 whose calibrated band puts N's lock point nearest the edge the drift
// pushes it through, still inside, and the drift's reach past it
struct Plan {
  bool run = false;
  int n = 0, n0 = 0, dir = 0;
  std::string why;
};

Plan edge_plan(const loopsim::Model& m, int n, double t0, double t1) {
  const loopsim::Params& p = m.fit.p;
  const double target = n * p.fref_hz;
  Plan e;
  e.n = n;
  const int b = loopsim::calibrate(m, n, t0, kK).band;
  const double fa = m.vco.curve(b, t0).freq(p.vmid_v), fb = m.vco.curve(b, t1).freq(p.vmid_v);
  if (std::fabs(fb / fa - 1) < 1e-4) {
    e.why = "the ring does not drift";
    return e;
  }
  e.dir = fb < fa ? +1 : -1;  // slower at t1: lock point rises
  int band = -1;
  for (int n0 = e.dir > 0 ? 16 : 32; e.dir > 0 ? n0 <= n : n0 >= n; n0 += e.dir) {
    const int bb = loopsim::calibrate(m, n0, t0, kK).band;
    if (inside_window(p, m.vco.curve(bb, t0).lock_point(target))) {
      e.n0 = n0;
      band = bb;
      break;
    }
  }
  if (band < 0) {
    e.why = "no N0 puts N " + num(n) + "'s lock point inside the window";
    return e;
  }
  const double v_trip = e.dir > 0 ? p.above_rise_v + kTripPast : p.below_fall_v - kTripPast;
  const double f_trip = m.vco.curve(band, t1).freq(v_trip);
  e.run = e.dir > 0 ? f_trip < target : f_trip > target;
  if (!e.run) e.why = "the drift does not carry N " + num(n) + " from N0 " + num(e.n0) + " past the comparator";
  return e;
}

// cold start at N0 and t0, one-step writes to N, tracking on, the ramp
// t0 -> t1 -> t0 watched through STATUS and BAND; the band changes read,
// -1 when the ramp did not run
long ramp(const loopsim::Model& m, const std::string& name, int n0, int n, double t0, double t1, bool edge,
          Report& r) {
  const loopsim::Params& p = m.fit.p;
  auto start = std::make_shared<double>(INFINITY);
  Shim sh(m, ramp_temp(start, t0, t1));
  const Call pu = call(sh, [n0] { return climb_power_up(static_cast<uint8_t>(n0)); });
  if (pu.s != CLIMB_OK) {
    r.add(name + ", power_up N " + num(n0), false, pu.text() + "; the ramp is not run");
    return -1;
  }
  climb_cal cal{};
  const Call rc = call(sh, [&cal] { return climb_read_cal(&cal); });
  if (rc.s != CLIMB_OK) {
    r.add(name + ", read_cal", false, rc.text() + "; the ramp is not run");
    return -1;
  }

  // one-steps on the band found, while inside the window
  int reached = n0;
  const int dir = n > n0 ? 1 : -1;
  for (int k = n0 + dir; n != n0 && (dir > 0 ? k <= n : k >= n); k += dir) {
    if (!inside_window(p, m.vco.curve(cal.band, t0).lock_point(k * p.fref_hz))) break;
    const Call sf = call(sh, [k] { return climb_set_freq(static_cast<uint8_t>(k)); });
    if (sf.s != CLIMB_OK) {
      r.add(name + ", N " + num(reached) + " -> " + num(k), false, sf.text() + "; the ramp is not run");
      return -1;
    }
    reached = k;
  }

  const Call tr = call(sh, [] { return climb_track(1); });
  if (tr.s != CLIMB_OK) {
    r.add(name + ", track", false, tr.text() + "; the ramp is not run");
    return -1;
  }
  sh.idle(kRampHold);
  *start = sh.now();

  climb_watch w{};
  climb_status s = CLIMB_OK;
  double flag_at = NAN;
  const long watches = std::lround(2 * kRampS / (kWatchReads * sh.tref()));
  for (long i = 0; i < watches; ++i) {
    s = climb_monitor(kWatchReads, &w);
    if (s != CLIMB_OK) {
      flag_at = sh.now() - *start;
      break;
    }
  }
  const int st = state_now(sh);
  const Seen f = freq_at(sh, reached);
  const long changes = w.band_changes;
  const bool pass = s == CLIMB_OK && st == loopsim::kLocked && f.pass && (!edge || changes >= 1);
  std::string text = "from N " + num(n0) + " at " + fmt(t0) + " C, band " + num(cal.band) + ", N " + num(reached) +
                     " (lock point " + fmt(m.vco.curve(cal.band, t0).lock_point(reached * p.fref_hz), "%.3f") +
                     " V); track " + status_text(tr.s) + "; " + fmt(t0) + " -> " + fmt(t1) + " -> " + fmt(t0) +
                     " C watched in " + num(w.reads) + " reads: " + status_text(s);
  if (s != CLIMB_OK) text += " at " + fmt(flag_at / kUs, "%.1f") + " us into the ramp";
  text += ", " + num(changes) + " band changes (" + num(w.band_first) + " -> " + num(w.band_last) + "); " +
          kStates[st] + ", " + f.text;
  if (edge && changes < 1) text += "; no band step where the drift must step it";
  r.add(name, pass, text);
  return changes;
}

}  // namespace

// ---------------------------------------------------------------- report

void Report::add(const std::string& name, bool pass, const std::string& text) { steps_.push_back({name, pass, text}); }

long Report::failures() const {
  long n = 0;
  for (const Step& s : steps_) n += !s.pass;
  return n;
}

std::string status_text(climb_status s) {
  char b[96];
  climb_status_text(s, b, sizeof b);
  return b;
}

// ---------------------------------------------------------------- cold

void case_cold(const loopsim::Model& m, int n, Report& r) {
  const double T = m.fit.p.temp_c;
  const std::string name = "cold N " + num(n);
  Shim sh(m, [T](double) { return T; });

  const Call pu = call(sh, [n] { return climb_power_up(static_cast<uint8_t>(n)); });
  if (pu.s != CLIMB_OK) {
    r.add(name + ", power_up", false, pu.text());
    return;
  }
  Seen f = freq_at(sh, n);
  r.add(name + ", power_up", f.pass, pu.text() + "; " + f.text);

  climb_cal cal{};
  const Call ca = call(sh, [&cal] { return climb_calibrate(&cal); });
  const loopsim::Calibration want = loopsim::calibrate(m, n, T, kK);
  const std::string fit = " (integer search on the fit: band " + num(want.band) + ", trim " + num(want.trim) + ")";
  if (ca.s != CLIMB_OK) {
    r.add(name + ", calibrate", false, ca.text() + fit);
    return;
  }
  f = freq_at(sh, n);
  r.add(name + ", calibrate", f.pass, ca.text() + "; " + cal_text(cal) + fit + "; " + f.text);
}

// ---------------------------------------------------------------- changes

void case_changes(const loopsim::Model& m, Report& r) {
  const double T = m.fit.p.temp_c;
  Shim sh(m, [T](double) { return T; });
  const int first = 24;

  // a refused N from cold leaves the PLL off and ready
  const Call no = call(sh, [] { return climb_power_up(33); });
  const int off = sh.read(loopsim::kStatus);
  r.add("changes, power_up N 33", no.s == CLIMB_STATUS_OF(CLIMB_REFUSED, 33) && off == loopsim::kOff,
        no.text() + " (refused N 33 expected); STATUS then " + hex(off));

  const Call pu = call(sh, [] { return climb_power_up(first); });
  Seen f = pu.s == CLIMB_OK ? freq_at(sh, first) : Seen{};
  r.add("changes, power_up N " + num(first), pu.s == CLIMB_OK && f.pass, pu.text() + "; " + f.text);
  if (!(pu.s == CLIMB_OK && f.pass)) return;

  // one-steps up and down, then jumps across the range
  int n = first;
  for (int to : {25, 26, 25, 24, 23, 32, 31, 16, 17, 28, 20, 19, 32, 16}) {
    const int band0 = sh.sim().controls().band;
    const Call sf = call(sh, [to] { return climb_set_freq(static_cast<uint8_t>(to)); });
    f = sf.s == CLIMB_OK ? freq_at(sh, to) : Seen{};
    const bool pass = sf.s == CLIMB_OK && f.pass;
    r.add("changes, N " + num(n) + " -> " + num(to), pass,
          sf.text() + "; band " + num(band0) + " -> " + num(sh.sim().controls().band) + "; " + f.text);
    if (!pass) return;
    n = to;
  }

  // refused: outside 16..32, and 0x50 whose N field alone reads 16
  for (int bad : {33, 15, 0x50, 0}) {
    const Call sf = call(sh, [bad] { return climb_set_freq(static_cast<uint8_t>(bad)); });
    const int status = sh.read(loopsim::kStatus);
    f = freq_at(sh, n);
    const bool refused = CLIMB_CAUSE(sf.s) == CLIMB_REFUSED && static_cast<int>(CLIMB_DETAIL(sf.s)) == bad;
    const bool pass = refused && (status & 7) == loopsim::kLocked && !(status & 0x10) && f.pass;
    r.add("changes, refused N " + num(bad), pass,
          sf.text() + " (refused N " + num(bad) + " expected); STATUS then " + kStates[status & 7] +
              ((status & 0x10) ? " with cal_err left set" : ", cal_err clear") + "; " + f.text);
    if (!pass) return;
  }

  const Call pd = call(sh, [] { return climb_power_down(); });
  const int st = state_now(sh);
  r.add("changes, power_down", pd.s == CLIMB_OK && st == loopsim::kOff, pd.text() + "; " + kStates[st]);
}

// ---------------------------------------------------------------- track

void case_track(const loopsim::Model& m, Report& r) {
  long steps = 0, ramps = 0;
  auto tally = [&](long changes) {
    if (changes < 0) return;
    steps += changes;
    ++ramps;
  };

  // 400 and 800 MHz, calibrated at the opposite ends
  tally(ramp(m, "track N 16 calibrated at -40 C", 16, 16, -40, 125, false, r));
  tally(ramp(m, "track N 32 calibrated at 125 C", 32, 32, 125, -40, false, r));

  // lock points near the edge, so that the drift steps the band
  for (double t0 : {-40.0, 125.0}) {
    const double t1 = t0 < 0 ? 125.0 : -40.0;
    const std::string way = t0 < t1 ? "heating" : "cooling";
    std::string skipped;
    bool ran = false;
    for (int n : {24, 28, 20, 32, 16}) {
      const Plan e = edge_plan(m, n, t0, t1);
      if (!e.run) {
        skipped += (skipped.empty() ? "" : "; ") + ("N " + num(n) + ": " + e.why);
        continue;
      }
      tally(ramp(m, "track edge " + way + " N " + num(n), e.n0, n, t0, t1, true, r));
      ran = true;
      break;
    }
    if (!ran) r.add("track edge " + way, false, "no N from 16 to 32 steps the band: " + skipped);
  }

  // at least one band step, read through BAND
  r.add("track, band steps", ramps > 0 && steps > 0,
        num(steps) + " band changes read over " + num(ramps) + " ramps with tracking on");
}

// ---------------------------------------------------------------- unreachable

void case_unreachable(const loopsim::Model& m, Report& r) {
  loopsim::FitDir fit = m.fit;
  fit.p.fref_hz = kFastRef;
  const loopsim::Model fast{fit, m.vco, m.pump};
  const double T = fit.p.temp_c;
  const double target = kFastN * kFastRef;
  const double top = m.vco.curve(0, T).freq(fit.p.vdd_v);
  const std::string name = "unreachable, power_up N " + num(kFastN) + " on " + fmt(kFastRef / 1e6) + " MHz";
  const std::string why = "target " + fmt(target / 1e6, "%.0f") + " MHz, band 0 at VDD " + fmt(top / 1e6, "%.1f") +
                          " MHz at " + fmt(T) + " C";
  if (!(target > kBeyond * top)) {
    r.add(name, false, why + ": within reach of the fit, so the case cannot show cal_err");
    return;
  }
  Shim sh(fast, [T](double) { return T; });
  const Call pu = call(sh, [] { return climb_power_up(kFastN); });
  const int band = sh.read(loopsim::kBand);
  const bool pass = CLIMB_CAUSE(pu.s) == CLIMB_CAL_ERR && band == 0 &&
                    pu.accesses <= static_cast<long>(CLIMB_POLL_POWER_UP) + 16;
  r.add(name, pass,
        why + "; " + pu.text() + ", cal_err expected within " + num(CLIMB_POLL_POWER_UP) + " polls; band " +
            num(band));

  const Call pd = call(sh, [] { return climb_power_down(); });
  const int st = state_now(sh);
  r.add("unreachable, power_down", pd.s == CLIMB_OK && st == loopsim::kOff, pd.text() + "; " + kStates[st]);
}

// ---------------------------------------------------------------- all

void run(const loopsim::Model& m, const std::vector<std::string>& which, Report& r) {
  std::vector<std::string> cases = which;
  if (cases.empty()) cases = {"cold", "changes", "track", "unreachable"};
  for (const std::string& c : cases) {
    if (c == "cold") {
      for (int n = 16; n <= 32; ++n) case_cold(m, n, r);
    } else if (c.rfind("cold:", 0) == 0) {
      char* end = nullptr;
      const long n = std::strtol(c.c_str() + 5, &end, 10);
      if (c.size() == 5 || *end != '\0' || n < 16 || n > 32) throw Error("bringup: '" + c + "' is not cold:N, N 16..32");
      case_cold(m, static_cast<int>(n), r);
    } else if (c == "changes") {
      case_changes(m, r);
    } else if (c == "track") {
      case_track(m, r);
    } else if (c == "unreachable") {
      case_unreachable(m, r);
    } else {
      throw Error("bringup: no case '" + c + "' (cold, cold:N, changes, track, unreachable)");
    }
  }
}

}  // namespace bringup
