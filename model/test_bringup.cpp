// ----------------------------------------------------------------------------
// test_bringup.cpp  Known answers for the bring-up routines and shim
// ----------------------------------------------------------------------------
#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "bringup_bus.hpp"
#include "bringup_cases.hpp"
#include "checks.hpp"
#include "climb_fw.h"
#include "climb_hal.h"
#include "climb_regs.h"
#include "ctrl.hpp"
#include "fit.hpp"
#include "pumpfit.hpp"
#include "vcofit.hpp"

using bringup::Shim;

namespace {

using checks::check;
using checks::same;

template <class F>
void throws(F f, const std::string& what) {
  checks::throws<loopsim::Error>(f, what);
}

std::string text(climb_status s) { return bringup::status_text(s); }

struct Setup {
  loopsim::FitDir fit;
  loopsim::VcoFit vco;
  loopsim::TablePump pump;
  loopsim::Model m;
  explicit Setup(const std::string& dir)
      : fit(loopsim::read_fit(dir)), vco(fit.vco), pump(fit.pump), m{fit, vco, pump} {}
  double temp() const { return fit.p.temp_c; }
};

// ---------------------------------------------------------------- shim

void test_shim(const Setup& s) {
  const double T = s.temp();
  {
    Shim sh(s.m, [T](double) { return T; });
    // reset values through the port
    const std::map<int, int> reset = {{0x0, 0x00}, {0x1, 0x20}, {0x2, 0x00}, {0x3, 0x10}, {0x4, 0x0f}, {0x5, 0x22},
                                      {0x6, 0x01}, {0x7, 0x00}, {0xb, 0x00}, {0xc, 0x00}, {0xf, 0x00}};
    for (const auto& [addr, value] : reset) same(sh.read(addr), value, "reset value at " + std::to_string(addr));

    // one reference cycle an access
    const long c0 = sh.cycle();
    const double t0 = sh.now();
    sh.read(loopsim::kStatus);
    same(sh.cycle() - c0, 1, "a read's cycles");
    check(std::fabs(sh.now() - t0 - sh.tref()) < 1e-15, "a read takes one reference period");
    sh.write(loopsim::kStatus, 0);
    same(sh.cycle() - c0, 2, "a write's cycles");

    // a write read back, through the C port
    reg_write(CLIMB_K_LO, 0x5a);
    same(reg_read(CLIMB_K_LO), 0x5a, "K_LO written and read through reg_write, reg_read");
    reg_write(CLIMB_K_LO, 0x22);
    same(sh.accesses(), static_cast<long>(reset.size()) + 5, "accesses counted");

    throws([&] { sh.read(0x10); }, "address 0x10 outside the port");
    throws([&] { reg_read(0x1f); }, "reg_read of 0x1f outside the port");
    throws([&] { Shim second(s.m, [T](double) { return T; }); }, "a second shim on the port");
  }
  throws([] { reg_read(CLIMB_STATUS); }, "reg_read with no model bound");
  throws([] { reg_write(CLIMB_CTRL, 1); }, "reg_write with no model bound");
}

// ---------------------------------------------------------------- status, bounds

void test_status() {
  check(text(CLIMB_OK) == "ok", "text ok");
  check(text(CLIMB_STATUS_OF(CLIMB_TIMEOUT, CLIMB_STATE_SEARCH)) == "timeout in SEARCH", "text timeout");
  check(text(CLIMB_STATUS_OF(CLIMB_CAL_ERR, CLIMB_STATE_ACQUIRE)) == "cal_err in ACQUIRE", "text cal_err");
  check(text(CLIMB_STATUS_OF(CLIMB_REFUSED, 33)) == "refused N 33", "text refused");
  check(text(CLIMB_STATUS_OF(CLIMB_OUT_OF_RANGE, 31)) == "out of range at band 31", "text out of range");
  check(text(CLIMB_STATUS_OF(CLIMB_LOST, 2)) == "lock lost (count 2)", "text lost");
  check(text(CLIMB_STATUS_OF(CLIMB_NOT_READY, CLIMB_STATE_OFF)) == "not ready in OFF", "text not ready");
  check(text(CLIMB_STATUS_OF(CLIMB_READBACK, CLIMB_NDIV)) == "readback of 0x1 differs", "text readback");
  check(text(CLIMB_STATUS_OF(CLIMB_GAIN_ORDER, 0)) == "gain counts C_H <= C_L", "text gain order");
  check(text(0x2a) == "unknown status 0x2a", "text of an unknown cause");
  same(CLIMB_CAUSE(CLIMB_STATUS_OF(CLIMB_REFUSED, 80)), CLIMB_REFUSED, "cause field");
  same(CLIMB_DETAIL(CLIMB_STATUS_OF(CLIMB_REFUSED, 80)), 80, "detail field");

  // the bounds' arithmetic
  same(CLIMB_POLL_POWER_UP, 5186, "power-up bound: 4149 cycles and a quarter");
  same(CLIMB_POLL_CALIBRATE, 2546, "calibration bound: 2037 cycles and a quarter");
  same(CLIMB_POLL_CHANGE, 22302, "change bound: 17842 cycles and a quarter");
  same(CLIMB_POLL_LEAVE, 4, "leave bound");
}

// ---------------------------------------------------------------- polls

void test_polls(const Setup& s) {
  const double T = s.temp();
  Shim sh(s.m, [T](double) { return T; });
  // never enabled: LOCKED is never seen
  long a0 = sh.accesses();
  climb_status st = climb_wait_state(CLIMB_STATE_LOCKED, 100);
  check(st == CLIMB_STATUS_OF(CLIMB_TIMEOUT, CLIMB_STATE_OFF), "wait for LOCKED in OFF: " + text(st));
  same(sh.accesses() - a0, 100, "the timed-out poll's reads");
  a0 = sh.accesses();
  st = climb_wait_leave(CLIMB_STATE_OFF, 50);
  check(st == CLIMB_STATUS_OF(CLIMB_TIMEOUT, CLIMB_STATE_OFF), "wait to leave OFF: " + text(st));
  same(sh.accesses() - a0, 50, "the timed-out leave's reads");
  a0 = sh.accesses();
  st = climb_wait_state(CLIMB_STATE_OFF, 5);
  check(st == CLIMB_OK, "wait for OFF in OFF: " + text(st));
  same(sh.accesses() - a0, 1, "a poll that sees its state at once");
}

// ---------------------------------------------------------------- routines

std::vector<int> states_of(Shim& sh, const std::function<climb_status()>& f, climb_status* out) {
  std::vector<int> seen;
  sh.bus().on_access = [&seen](long, int addr, int data, bool write) {
    if (!write && addr == loopsim::kStatus && (seen.empty() || seen.back() != (data & 7))) seen.push_back(data & 7);
  };
  *out = f();
  sh.bus().on_access = nullptr;
  return seen;
}

bool has(const std::vector<int>& v, int x) {
  for (int y : v)
    if (y == x) return true;
  return false;
}

void test_routines(const Setup& s) {
  const double T = s.temp();
  const double fref = s.fit.p.fref_hz;
  Shim sh(s.m, [T](double) { return T; });

  climb_status st = climb_track(1);
  check(st == CLIMB_STATUS_OF(CLIMB_NOT_READY, CLIMB_STATE_OFF), "track while OFF: " + text(st));
  st = climb_set_freq(22);
  check(st == CLIMB_STATUS_OF(CLIMB_NOT_READY, CLIMB_STATE_OFF), "set_freq while OFF: " + text(st));

  st = climb_power_up(20);
  check(st == CLIMB_OK, "power_up N 20: " + text(st));
  check(std::fabs(sh.measure_freq(2e-6) / (20 * fref) - 1) < 1e-3, "500 MHz after power_up");
  same(sh.read(loopsim::kBand), sh.sim().controls().band, "BAND against the band driven");

  long a0 = sh.accesses();
  st = climb_power_up(20);
  check(st == CLIMB_STATUS_OF(CLIMB_NOT_READY, CLIMB_STATE_LOCKED), "power_up while LOCKED: " + text(st));
  same(sh.accesses() - a0, 1, "power_up while LOCKED writes nothing");

  // one step: no search, band kept
  const int band = sh.sim().controls().band;
  std::vector<int> seen = states_of(sh, [] { return climb_set_freq(21); }, &st);
  check(st == CLIMB_OK, "set_freq 21: " + text(st));
  check(!has(seen, CLIMB_STATE_SEARCH) && has(seen, CLIMB_STATE_ACQUIRE), "N 20 -> 21 through ACQUIRE, no SEARCH");
  same(sh.sim().controls().band, band, "band kept over a one-step write");
  check(std::fabs(sh.measure_freq(2e-6) / (21 * fref) - 1) < 1e-3, "525 MHz after set_freq");
  a0 = sh.accesses();
  st = climb_set_freq(21);
  check(st == CLIMB_OK, "set_freq to the same N: " + text(st));
  same(sh.accesses() - a0, 2, "set_freq to the same N only reads");

  // a jump searches
  seen = states_of(sh, [] { return climb_set_freq(30); }, &st);
  check(st == CLIMB_OK && has(seen, CLIMB_STATE_SEARCH), "N 21 -> 30 searches: " + text(st));
  check(std::fabs(sh.measure_freq(2e-6) / (30 * fref) - 1) < 1e-3, "750 MHz after the jump");

  // refused
  for (int bad : {33, 15, 0x50}) {
    st = climb_set_freq(static_cast<uint8_t>(bad));
    check(st == CLIMB_STATUS_OF(CLIMB_REFUSED, bad), "set_freq " + std::to_string(bad) + ": " + text(st));
    same(sh.read(loopsim::kNdiv), 30, "N kept after refusing " + std::to_string(bad));
    same(sh.read(loopsim::kStatus) & 0x10, 0, "cal_err cleared after refusing " + std::to_string(bad));
  }

  // calibration: the counts against the fit, edges in 256 cycles
  climb_cal cal{};
  st = climb_calibrate(&cal);
  check(st == CLIMB_OK, "calibrate: " + text(st));
  same(cal.band, sh.read(loopsim::kBand), "cal band against BAND");
  same(cal.trim, sh.read(loopsim::kTrim), "cal trim against TRIM");
  const loopsim::Curve cv = s.vco.curve(cal.band, T);
  const double want_low = 256 * cv.freq(s.fit.p.vl_v) / (30 * fref), want_high = 256 * cv.freq(s.fit.p.vh_v) / (30 * fref);
  check(std::fabs(cal.count_low - want_low) <= 2, "C_L " + std::to_string(cal.count_low) + " against " + std::to_string(want_low));
  check(std::fabs(cal.count_high - want_high) <= 2,
        "C_H " + std::to_string(cal.count_high) + " against " + std::to_string(want_high));
  check(std::fabs(sh.measure_freq(2e-6) / (30 * fref) - 1) < 1e-3, "750 MHz after calibrate");

  // tracking on and off, enable kept
  st = climb_track(1);
  check(st == CLIMB_OK, "track on: " + text(st));
  same(sh.read(loopsim::kCtrl), 0x03, "CTRL with tracking on");
  st = climb_track(0);
  check(st == CLIMB_OK, "track off: " + text(st));
  same(sh.read(loopsim::kCtrl), 0x01, "CTRL with tracking off");

  climb_watch w{};
  st = climb_monitor(10, &w);
  check(st == CLIMB_OK, "monitor in lock: " + text(st));
  same(w.reads, 10, "monitor's reads");
  check(w.band_seen && w.band_first == cal.band && w.band_changes == 0, "monitor's band");
  same(w.status_last & 0x0f, CLIMB_STATE_LOCKED | CLIMB_STATUS_LOCKED, "monitor's STATUS");

  st = climb_power_down();
  check(st == CLIMB_OK, "power_down: " + text(st));
  same(sh.read(loopsim::kStatus) & 7, loopsim::kOff, "OFF after power_down");
  check(!sh.sim().controls().en, "EN low after power_down");
}

// ---------------------------------------------------------------- flags

// Five feedback edges forced 4 ns apart (a test stimulus through the
// model's own hook, not a case) move the ref-minus-fb count by two or more
// once the loop has relocked: LOST. Three moved it by one.
void test_lost(const Setup& s) {
  const double T = s.temp();
  Shim sh(s.m, [T](double) { return T; });
  climb_status st = climb_power_up(24);
  check(st == CLIMB_OK, "power_up N 24: " + text(st));
  climb_watch w{};
  st = climb_monitor(100, &w);
  check(st == CLIMB_OK, "monitor before the extra edges: " + text(st));
  const double t0 = sh.now();
  for (int i = 0; i < 5; ++i) {
    sh.sim().force_fb(t0 + (0.3 + 0.1 * i) * sh.tref());
    sh.idle(t0 + (0.35 + 0.1 * i) * sh.tref() - sh.now());
  }
  st = climb_monitor(CLIMB_POLL_LEAVE * 64, &w);
  check(st == CLIMB_STATUS_OF(CLIMB_LOST, 1), "monitor after four extra edges: " + text(st));
  check(w.reads < 100 + CLIMB_POLL_LEAVE * 64, "monitor ends at the flag");
  same(sh.read(loopsim::kStatus) & 0x40, 0, "lost cleared by the monitor");
  st = climb_wait_state(CLIMB_STATE_LOCKED, CLIMB_POLL_CALIBRATE);
  check(st == CLIMB_OK, "LOCKED again after LOST: " + text(st));
  check(std::fabs(sh.measure_freq(2e-6) / (24 * s.fit.p.fref_hz) - 1) < 1e-3, "600 MHz after the search");
}

// Band 0 at N 32, the reference set for a lock point 60% of the way from
// Vmid to VH at -40 C, then heated: the ring slows, the lock point rises
// past the upper comparator, and tracking has no faster band.
void test_out_of_range(const Setup& s) {
  loopsim::FitDir fit = s.fit;
  fit.p.fref_hz = s.vco.curve(0, -40).freq(fit.p.vmid_v + 0.6 * (fit.p.vh_v - fit.p.vmid_v)) / 32;
  const loopsim::Model m{fit, s.vco, s.pump};
  auto start = std::make_shared<double>(INFINITY);
  Shim sh(m, [start](double t) { return t <= *start ? -40.0 : std::min(125.0, -40.0 + 165 * (t - *start) / 1e-3); });
  climb_status st = climb_power_up(32);
  check(st == CLIMB_OK, "power_up N 32 on band 0: " + text(st));
  same(sh.read(loopsim::kBand), 0, "band 0 from the search");
  st = climb_track(1);
  check(st == CLIMB_OK, "track on: " + text(st));
  *start = sh.now();
  climb_watch w{};
  const uint32_t reads = static_cast<uint32_t>(1e-3 * fit.p.fref_hz);
  st = climb_monitor(reads, &w);
  check(st == CLIMB_STATUS_OF(CLIMB_OUT_OF_RANGE, 0), "monitor while heating on band 0: " + text(st));
  check(w.reads < reads, "monitor ends at the flag");
  same(sh.read(loopsim::kStatus) & 0x20, 0, "out_of_range cleared by the monitor");
}

// ---------------------------------------------------------------- commands

struct Ran {
  int status = -1;
  std::string out;
};

Ran run(const std::string& cmd, const std::string& tmp) {
  Ran r;
  const int s = std::system((cmd + " > " + tmp + " 2>&1").c_str());
  r.status = (s != -1 && WIFEXITED(s)) ? WEXITSTATUS(s) : -1;
  std::ifstream in(tmp);
  std::stringstream ss;
  ss << in.rdbuf();
  r.out = ss.str();
  return r;
}

long failures_of(const std::string& out) {
  const size_t at = out.find("\nmodel.bringup_failures = ");
  if (at == std::string::npos) return -1;
  return std::strtol(out.c_str() + at + 26, nullptr, 10);
}

void test_commands(const std::string& bin, const std::string& obj, const std::string& fit,
                   const std::vector<std::string>& mutants) {
  const std::string tmp = obj + "/test_bringup.out";

  Ran r = run(bin + " --fit " + fit + " cold:20 unreachable", tmp);
  check(r.status == 0 && failures_of(r.out) == 0, "product on cold:20 unreachable: 0 failures\n" + r.out);

  // each planted bug, and where it must show
  struct Expect {
    std::string cases, shows;
  };
  const std::map<std::string, Expect> expect = {
      {"ndiv_addr", {"cold:20", "FAIL cold N 20, power_up: ok in"}},  // locks at the reset N 32
      {"enable_bit", {"cold:20", "timeout in OFF"}},
      {"calerr_bit", {"unreachable", "timeout in ACQUIRE"}},
  };
  for (const std::string& m : mutants) {
    auto it = expect.find(m);
    if (it == expect.end()) {
      check(false, "mutant " + m + " has no expectation here");
      continue;
    }
    r = run(obj + "/bringup-mut-" + m + " --fit " + fit + " " + it->second.cases, tmp);
    check(r.status == 0 && failures_of(r.out) >= 1, "mutant " + m + " fails the bring-up\n" + r.out);
    check(r.out.find(it->second.shows) != std::string::npos, "mutant " + m + " shows '" + it->second.shows + "'\n" + r.out);
  }
  check(mutants.size() == expect.size(), "every mutant run");

  // what cannot run fails
  r = run(bin, tmp);
  check(r.status != 0 && failures_of(r.out) < 0, "no arguments fail");
  r = run(bin + " --fit /nonexistent", tmp);
  check(r.status != 0 && failures_of(r.out) < 0, "a missing fit fails");
  r = run(bin + " --fit " + fit + " sideways", tmp);
  check(r.status != 0 && failures_of(r.out) < 0, "an unknown case fails");
  r = run(bin + " --fit " + fit + " cold:40", tmp);
  check(r.status != 0 && failures_of(r.out) < 0, "cold:40 fails");
  const std::string part = obj + "/test_bringup_fit";
  run("rm -rf " + part + " && mkdir -p " + part + " && cp " + fit + "/params.txt " + fit + "/vco.csv " + fit +
          "/filter.csv " + part + "/",
      tmp);
  r = run(bin + " --fit " + part + " cold:20", tmp);
  check(r.status != 0 && failures_of(r.out) < 0, "a fit without pump.csv fails");
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 4) {
    std::fprintf(stderr, "usage: test_bringup BRINGUP OBJDIR FIT [MUTANT...]\n");
    return 2;
  }
  const std::string bin = argv[1], obj = argv[2], fit = argv[3];
  const std::vector<std::string> mutants(argv + 4, argv + argc);
  try {
    const Setup s(fit);
    const char* names[] = {"shim", "status", "polls", "routines", "lost", "out of range"};
    const std::function<void()> fns[] = {[&] { test_shim(s); },     [] { test_status(); },     [&] { test_polls(s); },
                                          [&] { test_routines(s); }, [&] { test_lost(s); }, [&] { test_out_of_range(s); }};
    for (size_t i = 0; i < 6; ++i) {
      try {
        fns[i]();
      } catch (const std::exception& e) {
        check(false, std::string(names[i]) + ": threw " + e.what());
      }
    }
  } catch (const std::exception& e) {
    check(false, std::string("fit: ") + e.what());
  }
  test_commands(bin, obj, fit, mutants);
  return checks::summary("test_bringup");
}
