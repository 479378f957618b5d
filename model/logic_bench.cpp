// ----------------------------------------------------------------------------
// logic_bench.cpp  Self-checking bench of climb_ctrl around the loop model
// ----------------------------------------------------------------------------
#include "logic_bench.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <map>
#include <random>
#include <sstream>

#include "Vclimb_ctrl.h"
#include "ctrl.hpp"
#include "pumpfit.hpp"
#include "sweep.hpp"
#include "vcofit.hpp"
#include "verilated.h"

namespace logicbench {

using loopsim::kAcquire;
using loopsim::kBand;
using loopsim::kCtrl;
using loopsim::kGain;
using loopsim::kLocked;
using loopsim::kNdiv;
using loopsim::kOff;
using loopsim::kSearch;
using loopsim::kStatus;
using loopsim::kTrim;

namespace {

// registers beyond ctrl.hpp's (doc/registers.md)
const int kClLo = 0x7, kClHi = 0x8, kChLo = 0x9, kChHi = 0xa, kLolcnt = 0xb;
// STATUS bits
const int kLockedBit = 0x08, kCalErr = 0x10, kOutOfRange = 0x20, kLost = 0x40;
const int kFlags = kCalErr | kOutOfRange | kLost;

// the logic's defaults (rtl/climb_ctrl.sv)
const long kK = 290;
const long kWindow = 64;       // lock detector window
const long kAcqWindows = 8;    // ACQUIRE time-out in windows
const long kSearchW = 32, kGainW = 256;

// bounds, reference cycles
const long kResetCycles = 2;
const long kStartBound = 10000;    // enable to LOCKED, 400 us
const long kHopBound = 2000;       // one-step change to LOCKED
const long kSearchBound = 4000;    // enable to the end of SEARCH
const long kBusBound = 32;         // one bus operation
const long kSettle = 250;          // after LOCKED, before the frequency
const long kMeasure = 250;         // frequency window, 10 us
const double kFreqTol = 1e-3;      // 0.1 %
const double kCountTol = 1.5;      // gain counts against the fit

std::string fmt(double x, const char* f = "%.6g") {
  char b[64];
  std::snprintf(b, sizeof b, f, x);
  return b;
}

std::string hex(int x) {
  char b[16];
  std::snprintf(b, sizeof b, "0x%02x", x);
  return b;
}

const char* state_name(int s) {
  static const char* names[8] = {"OFF", "BIAS", "VCO_ON", "SEARCH", "GAIN", "ACQUIRE", "LOCKED", "LOST"};
  return names[s & 7];
}

std::string set_text(const std::set<int>& s) {
  std::string t = "{";
  for (int b : s) t += (t.size() > 1 ? " " : "") + std::to_string(b);
  return t + "}";
}

std::string states_text(const std::vector<int>& s) {
  if (s.empty()) return "none";
  std::string t;
  for (int x : s) t += (t.empty() ? "" : " ") + std::string(state_name(x));
  return t;
}

bool has(const std::vector<int>& v, int x) { return std::find(v.begin(), v.end(), x) != v.end(); }

// conditions of one check, each stated and seen
struct Conditions {
  bool ok = true;
  std::string expected, seen;
  void add(bool pass, const std::string& e, const std::string& s) {
    ok = ok && pass;
    expected += (expected.empty() ? "" : ", ") + e;
    seen += (seen.empty() ? "" : ", ") + s + (pass ? "" : " (fails)");
  }
  void put(Report& r, const std::string& name) const { r.add(name, ok, expected, seen); }
};

// a cold start by the registers, to LOCKED or cal_err
struct Start {
  bool locked = false;
  long cycles = 0;
};
Start cold_start(Rig& g, int n, bool track) {
  if (n != 32) g.write(kNdiv, n);
  g.write(kCtrl, 1 | (track ? 2 : 0));
  const long c0 = g.cycle();
  g.wait([&] { return g.state() == kLocked || (g.status & kCalErr); }, kStartBound);
  return {g.state() == kLocked, g.cycle() - c0};
}

// after LOCKED: settle, then the mean frequency against N fref, in %
double freq_error_pct(Rig& g, int n) {
  g.run(kSettle);
  return 100 * (g.freq(kMeasure) / (n * g.m.fit.p.fref_hz) - 1);
}

long read_count(Rig& g, int lo, int hi) { return g.read(lo) | (g.read(hi) << 8); }

// the usual conditions after a lock: flags clear, frequency
void lock_conditions(Rig& g, int n, Conditions& c) {
  const double err = freq_error_pct(g, n);
  c.add(std::fabs(err) <= 100 * kFreqTol, "frequency within 0.1% of " + fmt(n * g.m.fit.p.fref_hz / 1e6) + " MHz",
        fmt(err, "%+.4f") + "%");
  const int st = g.read(kStatus);
  c.add((st & kFlags) == 0 && (g.flags_seen & kFlags) == 0, "no cal_err, out_of_range or lost",
        "STATUS " + hex(st) + ", flags ever polled " + hex(g.flags_seen & kFlags));
}

// lock point of N fref on a band at T, or NaN past VL..VH
double lock_point(const loopsim::Model& m, int band, double temp_c, int n) {
  return m.vco.curve(band, temp_c).lock_point(n * m.fit.p.fref_hz);
}

// inside the comparators' window with room for the step's overshoot
bool inside_window(const loopsim::Params& p, double v, double margin) {
  return std::isfinite(v) && v > p.below_rise_v + margin && v < p.above_fall_v - margin;
}

// an NDIV write from LOCKED, followed: the states, band, trim, lock
void ndiv_change(Rig& g, int n0, int n1, const std::string& name, Report& r) {
  const loopsim::Params& p = g.m.fit.p;
  const double T = p.temp_c;
  const int band0 = g.read(kBand), trim0 = g.read(kTrim);
  const bool one_step = std::abs(n1 - n0) == 1;
  const double v = lock_point(g.m, band0, T, n1);
  const bool keep = one_step && inside_window(p, v, 0.02);
  const long c0 = g.cycle();
  g.write(kNdiv, n1);
  const long cw = g.cycle();
  // leaves LOCKED within a few cycles
  g.wait([&] { return g.state() != kLocked; }, 8);
  const bool relocked = g.wait_state(kLocked, keep ? kHopBound : kStartBound);
  const long lock_cycles = g.cycle() - cw;
  const std::vector<int> seen = g.states_since(c0);
  const int band1 = g.read(kBand), trim1 = g.read(kTrim);
  Conditions c;
  if (keep) {
    c.add(has(seen, kAcquire) && !has(seen, kSearch) && !has(seen, kGain),
          "ACQUIRE with no SEARCH or GAIN (lock point " + fmt(v, "%.3f") + " V on band " + std::to_string(band0) +
              ", inside the window)",
          "states " + states_text(seen));
    c.add(band1 == band0 && trim1 == trim0, "band " + std::to_string(band0) + " and trim " + std::to_string(trim0) + " kept",
          "band " + std::to_string(band1) + ", trim " + std::to_string(trim1));
  } else if (one_step) {
    // outside the window: band steps on tracking's path, no SEARCH
    const int way = n1 > n0 ? -1 : 1;
    c.add(has(seen, kAcquire) && !has(seen, kSearch) && !has(seen, kGain),
          "ACQUIRE with no SEARCH or GAIN (lock point " + fmt(v, "%.3f") + " V on band " + std::to_string(band0) +
              ", outside the window)",
          "states " + states_text(seen));
    c.add((band1 - band0) * way >= 1 && trim1 == trim0,
          "band steps " + std::string(way < 0 ? "faster" : "slower") + " from " + std::to_string(band0) + ", trim " +
              std::to_string(trim0) + " kept",
          "band " + std::to_string(band1) + ", trim " + std::to_string(trim1));
  } else {
    const SearchOutcome o = search_outcome(g.m.vco, p, n1, T);
    c.add(has(seen, kSearch) && !has(seen, kGain), "SEARCH, no GAIN", "states " + states_text(seen));
    c.add(o.bands.count(band1) > 0 && trim1 == trim0,
          "band in " + set_text(o.bands) + " (nominal " + std::to_string(o.nominal) + "), trim " +
              std::to_string(trim0) + " kept",
          "band " + std::to_string(band1) + ", trim " + std::to_string(trim1));
  }
  const long bound = keep ? kHopBound : kStartBound;
  c.add(relocked, "LOCKED within " + std::to_string(bound) + " cycles",
        relocked ? "LOCKED after " + std::to_string(lock_cycles) : "not LOCKED by " + std::to_string(lock_cycles));
  if (relocked) lock_conditions(g, n1, c);
  c.put(r, name);
}

}  // namespace

// ---------------------------------------------------------------- report

void Report::add(const std::string& name, bool pass, const std::string& expected, const std::string& seen) {
  checks_.push_back({name, pass, expected, seen});
}

long Report::failures() const {
  return std::count_if(checks_.begin(), checks_.end(), [](const Check& c) { return !c.pass; });
}

std::string Report::text() const {
  std::string t;
  for (const Check& c : checks_)
    t += "check " + c.name + (c.pass ? " pass" : " fail") + ": expected " + c.expected + "; seen " + c.seen + "\n";
  t += "failures = " + std::to_string(failures()) + "\n";
  t += "checks = " + std::to_string(checks_.size()) + "\n";
  return t;
}

// ---------------------------------------------------------------- port

Port::Port() : ctx_(std::make_unique<VerilatedContext>()) {
  ctx_->randReset(0);  // fixed: zeros
  top_ = std::make_unique<Vclimb_ctrl>(ctx_.get(), "climb_ctrl");
  loopsim::power_up(*top_);
}

Port::~Port() { top_->final(); }

void Port::queue_write(int addr, int data) { ops_.push_back({addr, data, true}); }
void Port::queue_read(int addr) { ops_.push_back({addr, 0, false}); }

void Port::set_poll(const std::vector<int>& addrs) {
  if (addrs.empty()) throw Error("port: an empty poll list");
  poll_ = addrs;
  poll_next_ = 0;
}

void Port::outputs(loopsim::Controls& c) const {
  c.en = top_->en;
  c.rstb = top_->rstb;
  c.pre = top_->pre;
  c.sel = top_->sel;
  c.trim = top_->trim;
  c.p = top_->p;
  c.s = top_->s;
  const unsigned t = top_->t;
  const int b = __builtin_popcount(t);
  if (t != (b == 32 ? 0xffffffffu : (1u << b) - 1u)) throw Error("logic: t[31:1] = " + hex(t) + " is not a thermometer code");
  c.band = b;
}

void Port::ref_edge(double, bool rising, bool above, bool below, loopsim::Controls& c) {
  top_->above = above;
  top_->below = below;
  if (rising) {
    Op op{poll_[poll_next_ % poll_.size()], 0, false};
    if (!ops_.empty() && cycle_ >= kResetCycles + 4) {
      op = ops_.front();
      ops_.pop_front();
    } else {
      ++poll_next_;
    }
    top_->addr = static_cast<uint8_t>(op.addr);
    top_->wdata = static_cast<uint8_t>(op.data);
    top_->we = op.write;
    top_->refclk = 1;
    top_->eval();
    // rdata: the register at addr as it stood at this edge
    if (op.write) ++writes_done_;
    else if (on_read) on_read(cycle_, op.addr, top_->rdata);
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

void Port::fb_edge(double, loopsim::Controls& c) {
  top_->fb = 1;
  top_->eval();
  top_->fb = 0;
  top_->eval();
  outputs(c);
}

// ---------------------------------------------------------------- rig

Rig::Rig(const loopsim::Model& model, TempFn temp) : m(model), tref(1 / model.fit.p.fref_hz) {
  sim = std::make_unique<loopsim::LoopSim>(m.fit, m.vco, m.pump, port, std::move(temp));
  port.on_read = [this](long cyc, int addr, int v) {
    if (addr == kStatus) {
      if (states.empty() || (v & 7) != (status & 7)) states.push_back({cyc, v & 7});
      status = v;
      flags_seen |= v;
    } else if (addr == kBand) {
      if (v != band) bands.push_back({cyc, v});
      band = v;
    }
    last_[addr] = {cyc, v};
  };
}

void Rig::step() {
  const long c0 = port.cycle();
  for (int i = 0; i < 8 && port.cycle() == c0; ++i) sim->run_until(sim->time() + 0.5 * tref);
  if (port.cycle() == c0) throw Error("rig: no reference edge in four periods");
}

void Rig::run(long n) {
  for (long i = 0; i < n; ++i) step();
}

int Rig::read(int addr) {
  const long c0 = port.cycle();
  port.queue_read(addr);
  for (long i = 0; i < kBusBound; ++i) {
    step();
    auto it = last_.find(addr);
    if (it != last_.end() && it->second.first >= c0 && port.idle()) return it->second.second;
  }
  throw Error("rig: a read of " + hex(addr) + " not done in " + std::to_string(kBusBound) + " cycles");
}

void Rig::write(int addr, int data) {
  const long w0 = port.writes_done();
  port.queue_write(addr, data);
  for (long i = 0; i < kBusBound && port.writes_done() == w0; ++i) step();
  if (port.writes_done() == w0) throw Error("rig: a write to " + hex(addr) + " not done");
}

bool Rig::wait(const std::function<bool()>& done, long max_cycles) {
  for (long i = 0; i < max_cycles; ++i) {
    if (done()) return true;
    step();
  }
  return done();
}

std::vector<int> Rig::states_since(long c0) const {
  std::vector<int> s;
  for (const auto& [c, x] : states)
    if (c >= c0) s.push_back(x);
  return s;
}

double Rig::freq(long n) {
  const double c0 = sim->cycles(), t0 = sim->time();
  run(n);
  return (sim->cycles() - c0) / (sim->time() - t0);
}

// ---------------------------------------------------------------- expectations

double exact_count(double f_hz, int n, double fref_hz, long w) {
  if (!(f_hz > 0) || !(fref_hz > 0) || n < 1 || w < 1) throw Error("count: f, fref, N and W must be positive");
  return w * f_hz / (n * fref_hz);
}

SearchOutcome search_outcome(const loopsim::VcoFit& vco, const loopsim::Params& p, int n, double temp_c) {
  SearchOutcome o;
  // nominal: floor of the count
  int band = 0;
  for (int bit = 16; bit >= 1; bit >>= 1) {
    const double f = vco.curve(band | bit, temp_c).freq(p.vmid_v);
    if (loopcalc::gain_count(f, n, p.fref_hz, kSearchW) >= kSearchW) band |= bit;
  }
  o.nominal = band;
  // every branch the rounding allows
  std::function<void(int, int)> walk = [&](int kept, int bit) {
    if (bit == 0) {
      o.bands.insert(kept);
      return;
    }
    const double x = exact_count(vco.curve(kept | bit, temp_c).freq(p.vmid_v), n, p.fref_hz, kSearchW);
    const bool may_keep = x > kSearchW - 1;  // ceil reaches 32
    const bool may_drop = x < kSearchW;      // floor under 32
    if (may_keep) walk(kept | bit, bit >> 1);
    if (may_drop) walk(kept, bit >> 1);
  };
  walk(0, 16);
  return o;
}

std::vector<loopsim::GainRow> scaled_vco(const std::vector<loopsim::GainRow>& rows, double factor) {
  if (!(factor > 0)) throw Error("scaled VCO: the factor must be positive");
  std::vector<loopsim::GainRow> out = rows;
  for (auto& r : out) r.freq_hz *= factor;
  return out;
}

std::vector<double> edge_offsets(unsigned seed, long count, double limit_s, double sigma_s, bool uniform) {
  if (count < 0 || !(limit_s >= 0)) throw Error("offsets: a count and a limit, not negative");
  // mt19937_64's sequence is fixed by the standard; the transforms are written here
  std::mt19937_64 gen(seed);
  auto unit = [&] { return static_cast<double>(gen() >> 11) * 0x1.0p-53; };  // [0, 1)
  std::vector<double> out;
  out.reserve(static_cast<size_t>(count));
  while (static_cast<long>(out.size()) < count) {
    double x;
    if (uniform) {
      x = limit_s * (2 * unit() - 1);
    } else {
      const double u1 = 1 - unit(), u2 = unit();
      x = sigma_s * std::sqrt(-2 * std::log(u1)) * std::cos(2 * M_PI * u2);
    }
    out.push_back(std::clamp(x, -limit_s, limit_s));
  }
  return out;
}

long slips(const std::vector<long>& d) {
  long count = 0, base = 0;
  for (long x : d) {
    while (x - base >= 2) {
      ++count;
      ++base;
    }
    while (x - base <= -2) {
      ++count;
      --base;
    }
  }
  return count;
}

// ---------------------------------------------------------------- cases

// cold start to N: lock, band, gain counts, trim, frequency, flags
void case_cold_start(const loopsim::Model& m, Report& r) {
  const loopsim::Params& p = m.fit.p;
  const double T = p.temp_c;
  for (int n : {16, 24, 32}) {
    Rig g(m, [T](double) { return T; });
    const Start s = cold_start(g, n, false);
    Conditions c;
    c.add(s.locked, "LOCKED within " + std::to_string(kStartBound) + " cycles of the enable",
          (s.locked ? "LOCKED after " : "not LOCKED after ") + std::to_string(s.cycles) + ", STATUS " + hex(g.status));
    const SearchOutcome o = search_outcome(m.vco, p, n, T);
    const int band = g.read(kBand), trim = g.read(kTrim);
    c.add(o.bands.count(band) > 0, "band in " + set_text(o.bands) + " (nominal " + std::to_string(o.nominal) + ")",
          "band " + std::to_string(band));
    const long cl = read_count(g, kClLo, kClHi), ch = read_count(g, kChLo, kChHi);
    const loopsim::Curve cv = m.vco.curve(band, T);
    const double xl = exact_count(cv.freq(p.vl_v), n, p.fref_hz, kGainW);
    const double xh = exact_count(cv.freq(p.vh_v), n, p.fref_hz, kGainW);
    c.add(std::fabs(cl - xl) <= kCountTol && std::fabs(ch - xh) <= kCountTol,
          "C_L, C_H within " + fmt(kCountTol) + " of " + fmt(xl, "%.2f") + ", " + fmt(xh, "%.2f"),
          "C_L " + std::to_string(cl) + ", C_H " + std::to_string(ch));
    const int want = ch > cl ? loopcalc::trim_rule(kK, cl, ch).trim : -1;
    c.add(trim == want, "trim " + std::to_string(want) + " by the rule from C_L, C_H at K 290",
          "trim " + std::to_string(trim));
    if (s.locked) lock_conditions(g, n, c);
    c.put(r, "cold_start_" + std::to_string(n));
  }
}

// the search alone at every N, at the fit's temperature and both ends
void case_search(const loopsim::Model& m, Report& r) {
  const loopsim::Params& p = m.fit.p;
  for (double T : {-40.0, p.temp_c, 125.0}) {
    Conditions c;
    std::string wrong;
    int right = 0;
    for (int n = 16; n <= 32; ++n) {
      Rig g(m, [T](double) { return T; });
      if (n != 32) g.write(kNdiv, n);
      g.write(kCtrl, 1);
      const bool done = g.wait([&] { return g.state() == kGain || (g.status & kCalErr); }, kSearchBound);
      const int band = g.read(kBand);
      const SearchOutcome o = search_outcome(m.vco, p, n, T);
      if (done && g.state() == kGain && o.bands.count(band)) {
        ++right;
      } else {
        wrong += (wrong.empty() ? "" : "; ") + std::string("N ") + std::to_string(n) + " band " + std::to_string(band) +
                 " not in " + set_text(o.bands) + (done ? "" : " (search not done)");
      }
    }
    c.add(wrong.empty(), "at every N 16..32 the search done within " + std::to_string(kSearchBound) +
                             " cycles, its band one the count's rounding allows",
          std::to_string(right) + " of 17 right" + (wrong.empty() ? "" : ": " + wrong));
    c.put(r, "search_" + (T < 0 ? "minus_" + fmt(-T) : fmt(T)) + "_c");
  }
}

// one step each way within the band, and two large changes
void case_ndiv_change(const loopsim::Model& m, Report& r) {
  const double T = m.fit.p.temp_c;
  Rig g(m, [T](double) { return T; });
  const Start s = cold_start(g, 24, false);
  if (!s.locked) {
    r.add("ndiv_change_start", false, "LOCKED at N 24 before the changes", "not LOCKED, STATUS " + hex(g.status));
    return;
  }
  g.run(kSettle);
  ndiv_change(g, 24, 25, "ndiv_step_up_24_25", r);
  ndiv_change(g, 25, 24, "ndiv_step_down_25_24", r);
  ndiv_change(g, 24, 16, "ndiv_change_24_16", r);
  ndiv_change(g, 16, 32, "ndiv_change_16_32", r);
}

// N 16 to 32 and back, one write at a time, tracking on, at each end of
// the range: no SEARCH after any write, LOCKED after each
void case_staircase(const loopsim::Model& m, Report& r) {
  for (double T : {-40.0, 125.0}) {
    const std::string name = std::string("staircase_") + (T < 0 ? "m40" : "125");
    Rig g(m, [T](double) { return T; });
    const Start s = cold_start(g, 16, true);
    if (!s.locked) {
      r.add(name, false, "LOCKED at N 16 before the staircase", "not LOCKED, STATUS " + hex(g.status));
      continue;
    }
    g.run(kSettle);
    std::vector<int> seq;
    for (int n = 17; n <= 32; ++n) seq.push_back(n);
    for (int n = 31; n >= 16; --n) seq.push_back(n);
    int n0 = 16, searches = 0, unlocked = 0, crossing = 0, band_steps = 0;
    std::string first_bad;
    for (int n1 : seq) {
      const int band0 = g.read(kBand);
      const long c0 = g.cycle();
      g.write(kNdiv, n1);
      g.wait([&] { return g.state() != kLocked; }, 8);
      const bool relocked = g.wait_state(kLocked, kStartBound);
      const std::vector<int> seen = g.states_since(c0);
      g.run(kSettle);
      const int band1 = g.read(kBand);
      if (band1 != band0) ++crossing;
      band_steps += std::abs(band1 - band0);
      const bool bad = has(seen, kSearch) || has(seen, kGain) || !relocked;
      if (has(seen, kSearch) || has(seen, kGain)) ++searches;
      if (!relocked) ++unlocked;
      if (bad && first_bad.empty())
        first_bad = ", first at N " + std::to_string(n0) + " -> " + std::to_string(n1) + ": states " + states_text(seen);
      n0 = n1;
    }
    Conditions c;
    c.add(searches == 0, "no SEARCH or GAIN after any of " + std::to_string(seq.size()) + " one-step writes",
          std::to_string(searches) + " writes with SEARCH or GAIN" + first_bad);
    c.add(unlocked == 0, "LOCKED after each within " + std::to_string(kStartBound) + " cycles",
          std::to_string(unlocked) + " not LOCKED; " + std::to_string(crossing) + " writes crossed a band, " +
              std::to_string(band_steps) + " band steps");
    if (unlocked == 0) lock_conditions(g, 16, c);
    c.put(r, name);
  }
}

namespace {

// Calibrated cold at t0, stepped by one-step changes of N to a lock point
// near the window's edge that the drift then pushes out, ramped
// t0 -> t1 -> t0 (1 ms each way) with tracking on.
void ramp_run(const loopsim::Model& m, double t0, double t1, int n0, int dir, Report& r) {
  const loopsim::Params& p = m.fit.p;
  const double ramp_s = 1e-3, margin = 0.03;
  const SearchOutcome o = search_outcome(m.vco, p, n0, t0);
  int n1 = n0;
  while (n1 + dir >= 16 && n1 + dir <= 32 && inside_window(p, lock_point(m, o.nominal, t0, n1 + dir), margin))
    n1 += dir;
  // the comparator that the drift must trip at t1, 20 mV past its threshold
  const double v_trip = dir > 0 ? p.above_rise_v + 0.02 : p.below_fall_v - 0.02;
  const double f_trip = m.vco.curve(o.nominal, t1).freq(v_trip);
  const bool steps_due = dir > 0 ? f_trip < n1 * p.fref_hz : f_trip > n1 * p.fref_hz;
  auto start = std::make_shared<double>(INFINITY);
  Rig g(m, [start, t0, t1, ramp_s](double t) {
    if (t <= *start) return t0;
    const double u = (t - *start) / ramp_s;
    if (u <= 1) return t0 + (t1 - t0) * u;
    if (u <= 2) return t1 + (t0 - t1) * (u - 1);
    return t0;
  });
  const std::string name = std::string("ramp_") + (t1 > t0 ? "heating_" : "cooling_") + std::to_string(n1);
  const Start s = cold_start(g, n0, true);
  Conditions c;
  const int band0 = g.read(kBand);
  bool ok = s.locked;
  for (int n = n0 + dir; ok && n != n1 + dir; n += dir) {
    g.write(kNdiv, n);
    g.wait([&] { return g.state() != kLocked; }, 8);
    ok = g.wait_state(kLocked, kHopBound);
  }
  c.add(ok, "LOCKED at N " + std::to_string(n0) + " at " + fmt(t0) + " C, then one-step changes to " +
                std::to_string(n1) + " on band " + std::to_string(o.nominal),
        ok ? "LOCKED at N " + std::to_string(n1) + ", band " + std::to_string(band0)
           : "not LOCKED, STATUS " + hex(g.status));
  if (!ok) {
    c.put(r, name);
    return;
  }
  g.run(kSettle);
  g.read(kLolcnt);
  g.port.set_poll({kStatus, kBand});
  g.band = band0;
  *start = g.sim->time();
  const long c_start = g.cycle(), fb_start = g.sim->fb_count();
  const long half = std::lround(ramp_s / g.tref);
  std::vector<long> d;
  bool held = true;
  long c_turn = 0;
  for (long i = 0; i < 2 * half; ++i) {
    g.step();
    d.push_back((g.cycle() - c_start) - (g.sim->fb_count() - fb_start));
    if (g.state() != kLocked) held = false;
    if (i == half - 1) c_turn = g.cycle();
  }
  g.port.set_poll({kStatus});
  // band register steps: out and back
  long out_right = 0, out_wrong = 0, back_right = 0, back_wrong = 0;
  int prev = band0;
  for (const auto& [cyc, b] : g.bands) {
    if (cyc < c_start || b == prev) continue;
    const bool out = cyc <= c_turn;
    const bool faster = b < prev;
    // out: the drift's way; back: the other
    const bool right = (faster == (dir > 0)) == out;
    ++(out ? (right ? out_right : out_wrong) : (right ? back_right : back_wrong));
    prev = b;
  }
  const long slip_count = slips(d);
  const int lol = g.read(kLolcnt), st = g.read(kStatus);
  c.add(held && lol == 0 && !(g.flags_seen & kLost), "LOCKED at every poll, no loss",
        std::string(held ? "LOCKED throughout" : "left LOCKED") + ", LOLCNT " + std::to_string(lol));
  c.add(slip_count == 0, "no cycle slip", std::to_string(slip_count) + " slips");
  const std::string way = dir > 0 ? "faster" : "slower";
  c.add(steps_due && out_right > 0 && out_wrong == 0 && back_wrong == 0,
        "band steps " + way + " on the way out, none the wrong way (band " + std::to_string(o.nominal) + " at " +
            fmt(t1) + " C runs " + fmt(f_trip / 1e6, "%.1f") + " MHz 20 mV past the comparator, target " +
            fmt(n1 * p.fref_hz / 1e6) + " MHz)",
        std::to_string(out_right) + " out, " + std::to_string(back_right) + " back, " +
            std::to_string(out_wrong + back_wrong) + " the wrong way, band " + std::to_string(band0) + " to " +
            std::to_string(g.band));
  c.add((st & (kCalErr | kOutOfRange)) == 0 && !(g.flags_seen & (kCalErr | kOutOfRange)), "no cal_err or out_of_range",
        "STATUS " + hex(st) + ", flags ever polled " + hex(g.flags_seen & kFlags));
  c.put(r, name);
}

}  // namespace

// a high lock point heated, a low one cooled
void case_ramp(const loopsim::Model& m, Report& r) {
  ramp_run(m, -40, 125, 16, +1, r);
  ramp_run(m, 125, -40, 32, -1, r);
}

// 16 starting phases of the feedback at the start of ACQUIRE, N 16 and 32
void case_phase_sweep(const loopsim::Model& m, Report& r) {
  const double T = m.fit.p.temp_c;
  const int phases = 16;
  for (int n : {16, 32})
    for (int k = 0; k < phases; ++k) {
      Rig g(m, [T](double) { return T; });
      std::vector<std::pair<double, double>> pairs;
      g.sim->on_pair = [&](double t, double e) { pairs.push_back({t, e}); };
      if (n != 32) g.write(kNdiv, n);
      g.write(kCtrl, 1);
      Conditions c;
      const bool acq = g.wait([&] { return g.state() == kAcquire || (g.status & kCalErr); }, kStartBound);
      const long c_acq = g.cycle();
      // the next feedback edge at k/16 of the next reference period
      const double t_edge = (std::round(g.sim->time() / g.tref) + 1 + double(k) / phases) * g.tref;
      g.sim->force_fb(t_edge);
      const size_t first = pairs.size();
      const long bound = kAcqWindows * kWindow;
      const bool locked = acq && g.wait_state(kLocked, bound);
      const long took = g.cycle() - c_acq;
      const std::vector<int> seen = g.states_since(c_acq);
      c.add(acq && g.state() == kLocked, "LOCKED within " + std::to_string(bound) + " cycles of ACQUIRE, no time-out",
            (locked ? "LOCKED after " : "not LOCKED after ") + std::to_string(took) + ", states " + states_text(seen));
      c.add(!has(seen, kSearch) && !(g.status & kCalErr), "no second SEARCH, no cal_err", "STATUS " + hex(g.status));
      // the PFD's pair that holds the placed edge
      double placed = NAN;
      for (size_t i = first; i < pairs.size(); ++i)
        if (std::fabs(pairs[i].first + pairs[i].second - t_edge) < 1e-12) {
          placed = pairs[i].second;
          break;
        }
      c.add(std::isfinite(placed), "the placed edge paired in the PFD",
            std::isfinite(placed) ? "error " + fmt(placed / g.tref, "%+.4f") + " of a period" : "not paired");
      char name[64];
      std::snprintf(name, sizeof name, "start_phase_%d_%02d", n, k);
      c.put(r, name);
    }
}

// the target beyond every band: the ring scaled slower (N 32) and faster (N 16)
void case_unreachable(const loopsim::FitDir& fit, const loopsim::PumpModel& pump, Report& r) {
  const loopsim::Params& p = fit.p;
  const double T = p.temp_c;
  // Window: the target 20% past band 0 at VH, or band 31 at VL.
  // Rails: 20% past band 0 at VDD, so that no VCTRL reaches it.
  struct Way {
    const char* name;
    int n, band;
    double v_reach, margin;  // the ring's reach, the target's distance past it
    bool rails;
  };
  const loopsim::VcoFit plain(fit.vco);
  for (const Way w : {Way{"unreachable_slow_32", 32, 0, p.vh_v, 0.8, false},
                      Way{"unreachable_fast_16", 16, 31, p.vl_v, 1.25, false},
                      Way{"unreachable_rails_32", 32, 0, p.vdd_v, 0.8, true}}) {
    const double target = w.n * p.fref_hz;
    const double factor = w.margin * target / plain.curve(w.band, T).freq(w.v_reach);
    const loopsim::VcoFit vco(scaled_vco(fit.vco, factor));
    const loopsim::Model m{fit, vco, pump};
    const double lowest = vco.curve(31, T).freq(w.rails ? 0 : p.vl_v);
    const double highest = vco.curve(0, T).freq(w.rails ? p.vdd_v : p.vh_v);
    Rig g(m, [T](double) { return T; });
    if (w.n != 32) g.write(kNdiv, w.n);
    g.write(kCtrl, 1);
    const long c0 = g.cycle();
    const bool flagged = g.wait([&] { return (g.status & kCalErr) != 0; }, kStartBound);
    const long took = g.cycle() - c0;
    Conditions c;
    c.add(!(target >= lowest && target <= highest),
          "target " + fmt(target / 1e6) + " MHz outside band 31 at " + (w.rails ? "0 V" : "VL") + " to band 0 at " +
              (w.rails ? "VDD" : "VH"),
          fmt(lowest / 1e6, "%.1f") + " to " + fmt(highest / 1e6, "%.1f") + " MHz (VCO scaled by " +
              fmt(factor, "%.3f") + ")");
    c.add(flagged, "cal_err within " + std::to_string(kStartBound) + " cycles of the enable",
          (flagged ? "cal_err after " : "no cal_err after ") + std::to_string(took));
    const int band = g.read(kBand);
    c.add(band == w.band, "band " + std::to_string(w.band) + " from the search", "band " + std::to_string(band));
    const std::vector<int> before = g.states_since(c0);
    const long searches = std::count(before.begin(), before.end(), kSearch);
    c.add(searches == 2 && flagged && g.state() == kAcquire, "two SEARCHes (one retry), cal_err in ACQUIRE",
          std::to_string(searches) + " SEARCH, state " + state_name(g.state()));
    // stopped: no calibration after it; past the rails, no lock either
    const long c1 = g.cycle();
    g.run(2000);
    const std::vector<int> after = g.states_since(c1 + 1);
    const bool calibrating = has(after, kSearch) || has(after, kGain);
    if (w.rails)
      c.add(after.empty(), "2000 cycles more in ACQUIRE, no change of state",
            after.empty() ? "then no change" : "then " + states_text(after));
    else
      c.add(!calibrating, "2000 cycles more with no SEARCH or GAIN (LOCKED may follow, outside the window)",
            after.empty() ? "then no change" : "then " + states_text(after));
    g.write(kCtrl, 0);
    const bool off = g.wait_state(kOff, 8);
    c.add(off, "OFF within 8 cycles of enable 0", std::string("state ") + state_name(g.state()));
    c.put(r, w.name);
  }
}

// NDIV writes outside 16..32 from LOCKED at N 24
void case_ndiv_refused(const loopsim::Model& m, Report& r) {
  const double T = m.fit.p.temp_c;
  Rig g(m, [T](double) { return T; });
  const Start s = cold_start(g, 24, false);
  if (!s.locked) {
    r.add("ndiv_refused_start", false, "LOCKED at N 24 before the writes", "not LOCKED, STATUS " + hex(g.status));
    return;
  }
  g.run(kSettle);
  const int band0 = g.read(kBand);
  for (int v : {0, 15, 33, 63, 255, 0x50}) {
    const long c0 = g.cycle();
    g.write(kNdiv, v);
    g.run(4);
    const int n = g.read(kNdiv), st = g.read(kStatus), band = g.read(kBand);
    const std::vector<int> seen = g.states_since(c0);
    Conditions c;
    c.add(n == 24, "NDIV kept at 24", "NDIV " + std::to_string(n));
    c.add((st & kCalErr) != 0, "cal_err set", "STATUS " + hex(st));
    c.add(seen.empty() && (st & 7) == kLocked && band == band0, "LOCKED kept, no SEARCH, band kept",
          "states after the write " + states_text(seen) + ", state " + state_name(st) + ", band " + std::to_string(band));
    g.write(kStatus, kCalErr);  // write one to clear
    const int st2 = g.read(kStatus);
    c.add(!(st2 & kCalErr), "cal_err cleared by writing one", "STATUS " + hex(st2));
    c.put(r, "ndiv_refused_" + std::to_string(v));
  }
}

// R10: feedback edges within +-20 ps of the reference's, from ACQUIRE on
void case_edge_jitter(const loopsim::Model& m, Report& r) {
  const double T = m.fit.p.temp_c, limit = 20e-12;
  const long hold_windows = 100;
  struct Way {
    const char* name;
    unsigned seed;
    double sigma;
    bool uniform;
  };
  for (const Way w : {Way{"edge_jitter_uniform", 20261221u, 0, true}, Way{"edge_jitter_gaussian", 1013u, 8e-12, false},
                      Way{"edge_jitter_none", 0u, 0, false}}) {
    Rig g(m, [T](double) { return T; });
    g.write(kNdiv, 24);
    g.write(kCtrl, 1);
    const bool acq = g.wait([&] { return g.state() == kAcquire || (g.status & kCalErr); }, kStartBound);
    const long span = (6 + hold_windows) * kWindow + 64;
    const std::vector<double> offs = edge_offsets(w.seed, span + 8, limit, w.sigma, w.uniform);
    size_t used = 0;
    double lo = 0, hi = 0;
    // each feedback edge places the next on the next reference edge
    auto place = [&](double t) {
      const double off = offs[std::min(used++, offs.size() - 1)];
      lo = std::min(lo, off);
      hi = std::max(hi, off);
      g.sim->force_fb((std::round(t / g.tref) + 1) * g.tref + off);
    };
    g.sim->on_fb = [&](double t) { place(t); };
    place(g.sim->time());
    const long c_acq = g.cycle();
    const long bound = 6 * kWindow;
    const bool locked = acq && g.wait_state(kLocked, bound);
    const long took = g.cycle() - c_acq;
    g.read(kLolcnt);
    const long c_lock = g.cycle();
    g.run(hold_windows * kWindow);
    const std::vector<int> after = g.states_since(c_lock);
    const int lol = g.read(kLolcnt), st = g.read(kStatus);
    Conditions c;
    c.add(locked, "LOCKED within " + std::to_string(bound) + " cycles of the first placed edge",
          (locked ? "LOCKED after " : "not LOCKED after ") + std::to_string(took));
    c.add(locked && after.empty() && lol == 0 && !(st & kLost) && (st & 7) == kLocked,
          "no loss over " + std::to_string(hold_windows) + " windows",
          "states over the hold " + states_text(after) + ", LOLCNT " + std::to_string(lol) + ", STATUS " + hex(st));
    c.add(used > static_cast<size_t>(hold_windows * kWindow) && lo >= -limit && hi <= limit,
          "edges within +-20 ps of the reference's", std::to_string(used) + " edges from " + fmt(lo * 1e12, "%+.2f") +
              " to " + fmt(hi * 1e12, "%+.2f") + " ps");
    c.put(r, w.name);
  }
}

void run_all(const loopsim::FitDir& fit, Report& r) {
  const loopsim::VcoFit vco(fit.vco);
  const loopsim::TablePump pump(fit.pump);
  const loopsim::Model m{fit, vco, pump};
  const std::vector<std::pair<const char*, std::function<void()>>> cases = {
      {"search", [&] { case_search(m, r); }},
      {"cold_start", [&] { case_cold_start(m, r); }},
      {"ndiv_change", [&] { case_ndiv_change(m, r); }},
      {"staircase", [&] { case_staircase(m, r); }},
      {"ramp", [&] { case_ramp(m, r); }},
      {"start_phase", [&] { case_phase_sweep(m, r); }},
      {"unreachable", [&] { case_unreachable(fit, pump, r); }},
      {"ndiv_refused", [&] { case_ndiv_refused(m, r); }},
      {"edge_jitter", [&] { case_edge_jitter(m, r); }},
  };
  for (const auto& [name, run] : cases) {
    try {
      run();
    } catch (const std::exception& e) {
      r.add(std::string(name) + "_ran", false, "the case runs to its end", std::string("stopped: ") + e.what());
    }
  }
}

}  // namespace logicbench
