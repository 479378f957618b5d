// ----------------------------------------------------------------------------
// test_meas.cpp  Known-answer tests of the measurements
// ----------------------------------------------------------------------------
// usage: test_meas PATH_TO_MEAS_BINARY
#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <random>
#include <sstream>
#include <string>
#include <vector>

#include "meas.hpp"

namespace {

const double kPi = 3.14159265358979323846;
int passed = 0, failed = 0;

void check(bool ok, const std::string& what) {
  if (ok) {
    ++passed;
  } else {
    ++failed;
    std::printf("FAIL: %s\n", what.c_str());
  }
}

void near(double got, double want, double tol, const std::string& what) {
  std::ostringstream s;
  s.precision(10);
  s << what << ": got " << got << ", want " << want << " +- " << tol;
  check(std::isfinite(got) && std::fabs(got - want) <= tol, s.str());
}

template <class F>
void throws(F f, const std::string& what) {
  try {
    f();
  } catch (const meas::Error& e) {
    ++passed;
    return;
  } catch (const std::exception& e) {
    check(false, what + ": threw a non-meas exception: " + e.what());
    return;
  }
  check(false, what + ": did not fail");
}

// ------------------------------------------------------------ signals

// A clock of trapezoid edges: phase(t) in cycles; rising crossing of the
// mid level where the phase is whole, falling where its fraction is the
// duty of that cycle; edges `ramp` cycles wide, centred on the crossings.
struct Clock {
  std::function<double(double)> phase;
  double ramp = 0.1;  // cycles
  std::function<double(long)> duty = [](long) { return 0.5; };
  double vdd = 1.8;
  double operator()(double t) const {
    double p = phase(t), k = std::floor(p), x = p - k, d = duty(static_cast<long>(k));
    double s = x <= d ? std::min(x, d - x) : -std::min(x - d, 1 - x);
    return vdd * std::clamp(0.5 + s / ramp, 0.0, 1.0);
  }
};

// Sample times from t0 to t1, steps of mean `step` spread 0.5..1.5 x
// (a variable time step like ngspice's), fixed seed.
std::vector<double> grid(double t0, double t1, double step, unsigned seed) {
  std::mt19937 g(seed);
  std::vector<double> t{t0};
  while (t.back() < t1) t.push_back(t.back() + step * (0.5 + g() / 4294967296.0));
  t.back() = t1;
  return t;
}

meas::Trace sample(const std::string& name, const std::vector<double>& t,
                   const std::function<double(double)>& f) {
  meas::Trace tr{name, t, {}};
  for (double x : t) tr.v.push_back(f(x));
  return tr;
}

std::string tmpdir;

// Writes traces that share one time grid as ngspice wrdata does.
std::string write_wrdata(const std::string& file, const std::vector<meas::Trace>& trs) {
  std::string path = tmpdir + "/" + file;
  FILE* f = std::fopen(path.c_str(), "w");
  std::fprintf(f, " %-15s", "time");
  for (const auto& tr : trs) std::fprintf(f, " %-15s", tr.name.c_str());
  std::fprintf(f, "\n");
  for (size_t i = 0; i < trs[0].t.size(); ++i) {
    std::fprintf(f, " %.8e", trs[0].t[i]);
    for (const auto& tr : trs) std::fprintf(f, "  %.8e", tr.v[i]);
    std::fprintf(f, " \n");
  }
  std::fclose(f);
  return path;
}

std::string write_text(const std::string& file, const std::string& text) {
  std::string path = tmpdir + "/" + file;
  std::ofstream(path) << text;
  return path;
}

meas::Table table_of(const std::string& text) {
  std::istringstream in(text);
  return meas::read_wrdata(in, "test");
}

// ------------------------------------------------------------ command line

std::string meas_bin;

struct Run {
  int rc;
  std::string out, err;
  std::map<std::string, std::vector<double>> fig;
};

Run cli(const std::string& args) {
  std::string o = tmpdir + "/cli.out", e = tmpdir + "/cli.err";
  int st = std::system((meas_bin + " " + args + " >" + o + " 2>" + e).c_str());
  Run r;
  r.rc = WIFEXITED(st) ? WEXITSTATUS(st) : 255;
  std::ifstream fo(o), fe(e);
  std::stringstream so, se;
  so << fo.rdbuf();
  se << fe.rdbuf();
  r.out = so.str();
  r.err = se.str();
  std::istringstream lines(r.out);
  std::string name, eq, val;
  while (lines >> name >> eq >> val) r.fig[name].push_back(std::strtod(val.c_str(), nullptr));
  return r;
}

double fig(const Run& r, const std::string& name) {
  auto it = r.fig.find(name);
  if (it == r.fig.end() || it->second.size() != 1) {
    check(false, "command line printed no single '" + name + "': " + r.out + r.err);
    return NAN;
  }
  return it->second[0];
}

void cli_fails(const std::string& args, const std::string& what) {
  Run r = cli(args);
  check(r.rc != 0 && r.out.empty() && !r.err.empty(),
        what + ": expected a message on stderr, no figure and a non-zero exit; rc " +
            std::to_string(r.rc) + ", out '" + r.out + "'");
}

// ------------------------------------------------------------ tests

// The header that ngspice 45 writes with wr_singlescale and wr_vecnames:
// a leading blank, names padded to 16, trailing blanks.
const char* kNgspice =
    " time            v(osc)          out            \n"
    " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
    " 1.00000000e-13  3.60000000e-03  3.56435644e-05 \n"
    " 2.00000000e-13  7.20000000e-03  1.06577786e-04 \n";

void test_read() {
  meas::Table tb = table_of(kNgspice);
  check(tb.names.size() == 3 && tb.time.size() == 3, "reads ngspice's header and rows");
  near(tb.time[1], 1e-13, 1e-25, "time column");
  near(meas::pick(tb, "v(osc)").v[2], 7.2e-3, 1e-12, "pick by exact name");
  near(meas::pick(tb, "osc").v[1], 3.6e-3, 1e-12, "pick without v( )");
  near(meas::pick(tb, "v(out)").v[2], 1.06577786e-04, 1e-15, "v(out) finds 'out'");
  near(meas::pick(tb, "V(OSC)").v[1], 3.6e-3, 1e-12, "pick is case insensitive");

  throws([] { table_of(""); }, "empty file");
  throws([] { table_of(" time v(a)\n"); }, "header only");
  throws([] { table_of(" 0 1\n 1 2\n 2 3\n"); }, "no header line");
  throws([] { table_of(" time\n 0\n 1\n"); }, "no vector besides time");
  throws([] { table_of(" time v(a)\n 0 1\n 1e-9 2x\n"); }, "non-numeric field");
  throws([] { table_of(" time v(a)\n 0 1\n 1e-9 nan\n"); }, "nan field");
  throws([] { table_of(" time v(a)\n 0 1\n 1e-9\n"); }, "missing field");
  throws([] { table_of(" time v(a)\n 0 1\n 1e-9 1 2\n"); }, "extra field");
  throws([] { table_of(" time v(a)\n 0 1\n 2e-9 1\n 1e-9 2\n"); }, "decreasing time");
  // ngspice prints 8 digits: two steps 9 fs apart at 1.4 us print as one
  // time (met in a behavioural loop run); the later row stands for both
  {
    std::string rows = " time v(a)\n";
    for (int i = 0; i < 200; ++i) rows += " " + std::to_string(i) + "e-12 " + std::to_string(i) + "\n";
    rows += " 199e-12 7\n";
    meas::Table tb = table_of(rows);
    check(tb.time.size() == 200, "a repeated printed time merges into one row");
    near(tb.cols[0].back(), 7, 0, "the later of two rows at one printed time stands");
    std::string doubled = " time v(a)\n";
    for (int i = 0; i < 50; ++i)
      doubled += " " + std::to_string(i) + "e-12 1\n " + std::to_string(i) + "e-12 2\n";
    throws([&] { table_of(doubled); }, "every time twice (over 1% repeats)");
  }
  throws([] { meas::pick(table_of(kNgspice), "v(nope)"); }, "unknown signal");
  throws([] { meas::pick(table_of(kNgspice), "time"); }, "time is no signal");
  throws([] { meas::pick(table_of(" time v(a) a\n 0 1 2\n 1 2 3\n"), "v(A)"); },
         "ambiguous signal");
  throws([] { meas::read_wrdata_file(tmpdir + "/no-such-file"); }, "missing file");

  near(meas::parse_value("2u", "x"), 2e-6, 1e-20, "suffix u");
  near(meas::parse_value("25meg", "x"), 25e6, 1e-6, "suffix meg");
  near(meas::parse_value("3m", "x"), 3e-3, 1e-15, "suffix m is milli");
  throws([] { meas::parse_value("3q", "x"); }, "unknown suffix");
  throws([] { meas::parse_number("1.0.0", "x"); }, "malformed number");
}

Clock clock_at(double f, double t0 = 0, double ramp = 0.1) {
  Clock c;
  c.phase = [=](double t) { return f * (t - t0); };
  c.ramp = ramp;
  return c;
}

void test_edges_freq() {
  const double f = 800e6, t0 = 0.3e-9;  // rising crossings at t0 + k / f
  auto t = grid(0, 20e-9, 25e-12, 1);
  meas::Trace tr = sample("v(osc)", t, clock_at(f, t0, 0.1));
  meas::Window w = meas::window(tr, std::nullopt, std::nullopt);
  double lv = meas::mid_level(tr, w);
  near(lv, 0.9, 1e-12, "mid level of a 0..1.8 V clock");
  auto r = meas::crossings(tr, lv, true);
  auto fl = meas::crossings(tr, lv, false);
  check(r.size() == 16, "16 rising edges in 20 ns at 800 MHz (got " + std::to_string(r.size()) + ")");
  near(r[0], t0, 1e-15, "first rising edge");
  near(r[5], t0 + 5 / f, 1e-15, "sixth rising edge");
  near(fl[0], t0 + 0.5 / f, 1e-15, "first falling edge half a period later");

  meas::Freq fr = meas::freq(tr, w, lv);
  near(fr.freq_hz / f - 1, 0, 1e-7, "800 MHz reads 800 MHz");
  near(fr.period_s, 1 / f, 1e-16, "period 1.25 ns");
  near(fr.cycles, 20e-9 * f, 1e-4, "fractional cycles over the record");

  meas::Trace slow = sample("v(osc)", t, clock_at(400e6, t0, 0.1));
  meas::Window ws = meas::window(slow, std::nullopt, std::nullopt);
  near(meas::freq(slow, ws, 0.9).freq_hz / 400e6 - 1, 0, 1e-7, "400 MHz reads 400 MHz");

  // a window that starts and ends between crossings: fractions at both ends
  meas::Window w2 = meas::window(tr, 1.0e-9, 9.1e-9);
  meas::Freq f2 = meas::freq(tr, w2, 0.9);
  near(f2.cycles, 8.1e-9 * f, 1e-6, "fractional cycles at both window ends");

  throws([&] { meas::window(tr, 5e-9, 5e-9); }, "empty window");
  throws([&] { meas::window(tr, 6e-9, 5e-9); }, "reversed window");
  throws([&] { meas::window(tr, -1e-9, 5e-9); }, "window before the record");
  throws([&] { meas::window(tr, 1e-9, 21e-9); }, "window after the record");
  throws([&] { meas::freq(tr, meas::window(tr, 1e-9, 2.2e-9), 0.9); },
         "fewer than 2 edges in the window");
  throws([&] { meas::freq(tr, w, 2.5); }, "level above the signal: no edges");
  meas::Trace flat = sample("v(x)", t, [](double) { return 0.7; });
  throws([&] { meas::mid_level(flat, w); }, "flat signal");

  // a clock that stops: the window end is over a period past its last edge
  auto stops = clock_at(f, t0, 0.1);
  meas::Trace st = sample("v(osc)", t, [&](double x) { return x < 10e-9 ? stops(x) : 0.0; });
  throws([&] { meas::freq(st, meas::window(st, 1e-9, 19e-9), 0.9); },
         "no crossing within a period of the window end");
}

// R9: exact N x fref at random window offsets reads under 0.01%; an offset
// of 0.15% reads 0.15 +- 0.01%. The window is 25 reference cycles (1 us).
void test_r9() {
  const double fref = 25e6, T = 25 / fref;
  std::mt19937 g(20240917);
  for (int n : {16, 32}) {
    for (double off : {0.0, 0.0015}) {
      const double f = n * fref * (1 + off);
      auto t = grid(0, 3e-6, 1 / (50 * n * fref), 100 + n);
      meas::Trace tr = sample("v(out)", t, clock_at(f, 0.17e-9, 0.1));
      double worst = 0, worst_whole = 0;
      for (int i = 0; i < 20; ++i) {
        double from = 0.05e-6 + (g() / 4294967296.0) * 1.9e-6;
        meas::Window w = meas::window(tr, from, from + T);
        meas::Freq fr = meas::freq(tr, w, 0.9);
        double err = 100 * (fr.freq_hz / (n * fref) - 1) - 100 * off;
        worst = std::max(worst, std::fabs(err));
        // a whole-cycle count over the same window, to show the test's reach
        double whole = (fr.edges - 1) / T;
        worst_whole = std::max(worst_whole, std::fabs(100 * (whole / (n * fref) - 1) - 100 * off));
      }
      std::string tag = "N = " + std::to_string(n) + ", offset " + std::to_string(100 * off) + "%";
      check(worst < 0.01, "R9 " + tag + ": worst error " +
                                 std::to_string(worst) + "% under 0.01%");
      check(worst_whole > 0.05, "R9 " + tag + ": a whole-cycle count would miss (" +
                                    std::to_string(worst_whole) + "%)");
    }
  }
}

void test_duty() {
  auto t = grid(0, 40e-9, 25e-12, 2);
  for (double d : {0.25, 0.75}) {
    Clock c = clock_at(800e6, 0.2e-9, 0.1);
    c.duty = [=](long) { return d; };
    meas::Trace tr = sample("v(osc)", t, c);
    meas::Window w = meas::window(tr, std::nullopt, std::nullopt);
    meas::Duty du = meas::duty(tr, w, meas::mid_level(tr, w));
    near(du.mean_pct, 100 * d, 1e-6, "duty " + std::to_string(100 * d) + "% mean");
    near(du.min_pct, 100 * d, 1e-6, "duty min");
    near(du.max_pct, 100 * d, 1e-6, "duty max");
    check(du.cycles == 31, "31 whole cycles in 40 ns (got " + std::to_string(du.cycles) + ")");
  }
  // unequal cycles in both orders: 40% then 60%, and 60% then 40%
  for (int order = 0; order < 2; ++order) {
    Clock c = clock_at(800e6, 0.2e-9, 0.1);
    c.duty = [=](long k) { return (k < 16) == (order == 0) ? 0.40 : 0.60; };
    meas::Trace tr = sample("v(osc)", t, c);
    meas::Window w = meas::window(tr, std::nullopt, std::nullopt);
    meas::Duty du = meas::duty(tr, w, 0.9);
    std::string o = order == 0 ? " (40 first)" : " (60 first)";
    near(du.min_pct, 40, 1e-6, "duty min" + o);
    near(du.max_pct, 60, 1e-6, "duty max" + o);
    // one cycle of 45% in the middle of 50% cycles
    Clock c2 = clock_at(800e6, 0.2e-9, 0.1);
    c2.duty = [=](long k) { return k == 9 ? (order ? 0.45 : 0.57) : 0.5; };
    meas::Trace t2 = sample("v(osc)", t, c2);
    meas::Duty d2 = meas::duty(t2, w, 0.9);
    if (order) near(d2.min_pct, 45, 1e-6, "single short cycle is the minimum");
    else near(d2.max_pct, 57, 1e-6, "single long cycle is the maximum");
  }
  meas::Trace tr = sample("v(osc)", t, clock_at(800e6, 0.2e-9, 0.1));
  throws([&] { meas::duty(tr, meas::window(tr, 1e-9, 1.6e-9), 0.9); }, "duty with no whole cycle");
}

// REF at 25 MHz; FB the same, shifted by err(k) at reference edge k.
std::pair<meas::Trace, meas::Trace> ref_fb(const std::function<double(long)>& err, double t1,
                                           unsigned seed) {
  const double fref = 25e6, ramp = 200e-12 * fref;
  auto t = grid(0, t1, 50e-12, seed);
  Clock r = clock_at(fref, 10e-9, ramp);
  Clock fb;
  fb.ramp = ramp;
  // FB phase: whole at 10 ns + k / fref + err(k), linear in between
  fb.phase = [=](double x) {
    double k = std::floor((x - 10e-9) * fref + 0.5);
    for (int it = 0; it < 3; ++it) {
      double tk = 10e-9 + k / fref + err(static_cast<long>(k));
      if (x < tk) k -= 1;
      else if (x >= 10e-9 + (k + 1) / fref + err(static_cast<long>(k + 1))) k += 1;
      else break;
    }
    double a = 10e-9 + k / fref + err(static_cast<long>(k));
    double b = 10e-9 + (k + 1) / fref + err(static_cast<long>(k + 1));
    return k + (x - a) / (b - a);
  };
  return {sample("v(ref)", t, r), sample("v(fb)", t, fb)};
}

void test_phase() {
  for (double e : {30e-12, -30e-12}) {
    auto [ref, fb] = ref_fb([=](long) { return e; }, 400e-9, 3);
    meas::Window w = meas::window(ref, std::nullopt, std::nullopt);
    meas::PhaseErr p = meas::phase_error(ref, fb, w, 0.9, 0.9);
    std::string s = e > 0 ? "FB late 30 ps" : "FB early 30 ps";
    near(p.mean_s * 1e12, e * 1e12, 0.01, s + ": mean");
    near(p.last_s * 1e12, e * 1e12, 0.01, s + ": last");
    near(p.max_abs_s * 1e12, 30, 0.01, s + ": max abs");
    check(p.err_s.size() == 10, s + ": one error per reference edge");
  }
  // unequal errors in both orders: +10 ps then -40 ps, and the reverse
  for (int order = 0; order < 2; ++order) {
    auto err = [=](long k) { return ((k < 5) == (order == 0) ? 10e-12 : -40e-12); };
    auto [ref, fb] = ref_fb(err, 400e-9, 4);
    meas::Window w = meas::window(ref, std::nullopt, std::nullopt);
    meas::PhaseErr p = meas::phase_error(ref, fb, w, 0.9, 0.9);
    std::string o = order == 0 ? " (+10 first)" : " (-40 first)";
    near(p.max_abs_s * 1e12, 40, 0.01, "max abs" + o);
    near(p.min_s * 1e12, -40, 0.01, "min" + o);
    near(p.max_s * 1e12, 10, 0.01, "max" + o);
    near(p.mean_s * 1e12, -15, 0.01, "mean" + o);
    near(p.last_s * 1e12, order == 0 ? -40 : 10, 0.01, "last" + o);
  }
  // nearest edge: undecidable where the record ends first
  std::vector<double> f = {1e-9, 41e-9};
  check(!meas::nearest_error(f, 60e-9, 0, 65e-9), "undecidable nearest FB edge at the record's end");
  check(meas::nearest_error(f, 60e-9, 0, 90e-9).has_value(), "decided once the record goes on");
  near(*meas::nearest_error(f, 40e-9, 0, 90e-9) * 1e12, 1000, 1e-6, "nearest is the later edge");
  near(*meas::nearest_error(f, 2e-9, 0, 90e-9) * 1e12, -1000, 1e-6, "nearest is the earlier edge");
  auto [ref, fb] = ref_fb([](long) { return 0.0; }, 400e-9, 5);
  meas::Trace dead = sample("v(fb)", ref.t, [](double) { return 0.0; });
  dead.v.back() = 1e-3;
  throws([&] { meas::phase_error(ref, dead, meas::window(ref, std::nullopt, std::nullopt), 0.9, 0.9); },
         "phase with no FB edge");
}

// A settling loop: FB late by e(t) = A exp(-t/tau) + e_inf at each
// reference edge; OUT = N times FB's phase (as a divider sees it), or with
// its own frequency offset.
struct LoopRun {
  meas::Trace out, ref, fb;
};
LoopRun loop_run(double A, double tau, double e_inf, double out_offset, double t1, unsigned seed) {
  const double fref = 25e6, N = 32, t0 = 10e-9;
  auto e = [=](double t) { return A * std::exp(-t / tau) + e_inf; };
  auto t = grid(0, t1, 50e-12, seed);
  Clock r = clock_at(fref, t0, 200e-12 * fref);
  Clock fb, out;
  fb.ramp = 200e-12 * fref;
  fb.phase = [=](double x) { return fref * (x - t0 - e(x)); };
  out.ramp = 200e-12 * N * fref;
  if (out_offset == 0)
    out.phase = [=](double x) { return N * fref * (x - t0 - e(x)); };
  else
    out.phase = [=](double x) { return N * fref * (1 + out_offset) * (x - t0); };
  return {sample("v(out)", t, out), sample("v(ref)", t, r), sample("v(fb)", t, fb)};
}

void test_lock() {
  meas::LockSpec s;
  s.n = 32;
  s.fref = 25e6;
  // A = 1 ns, tau = 0.3 us: phase within 50 ps from 0.3 ln 20 = 0.899 us
  LoopRun lr = loop_run(1e-9, 0.3e-6, 0, 0, 2.5e-6, 6);
  meas::Lock L = meas::lock(lr.out, lr.ref, lr.fb, s, std::nullopt);
  check(L.locked, "settling loop locks");
  // lock time: the start of the first window of 25 cycles whose every
  // reference edge has its phase error within 50 ps
  const double t0 = 10e-9, fref = 25e6;
  long k1 = 0;
  while (1e-9 * std::exp(-(t0 + k1 / fref) / 0.3e-6) > 50e-12) ++k1;
  double want = t0 + (k1 - 1) / fref;
  near(L.lock_time_s * 1e6, want * 1e6, 1e-6, "lock time (start of the first good window)");
  // the last window's reference edges run from kmax - 24 to kmax
  const long kmax = static_cast<long>(std::floor((2.5e-6 - t0) * fref));
  near(L.phase_err_max_s * 1e12, 1e3 * std::exp(-(t0 + (kmax - 24) / fref) / 0.3e-6), 0.2,
       "phase error max over the last window is its first edge's");
  check(L.freq_err_pct > 0 && L.freq_err_pct < 0.01, "frequency error small and positive");

  // FB steadily 60 ps late: not locked, phase figure 60 ps, no lock time
  LoopRun late = loop_run(0, 1e-6, 60e-12, 0, 1.5e-6, 7);
  meas::Lock L2 = meas::lock(late.out, late.ref, late.fb, s, std::nullopt);
  check(!L2.locked, "60 ps late: not locked");
  near(L2.phase_err_max_s * 1e12, 60, 0.05, "60 ps late: phase error");
  near(L2.freq_err_pct, 0, 1e-5, "60 ps late: no frequency error");
  // 40 ps early: locked from the start
  LoopRun early = loop_run(0, 1e-6, -40e-12, 0, 1.5e-6, 8);
  meas::Lock L3 = meas::lock(early.out, early.ref, early.fb, s, std::nullopt);
  check(L3.locked, "40 ps early: locked");
  near(L3.lock_time_s * 1e6, 0.01, 1e-6, "40 ps early: locked from the first reference edge");

  // OUT off frequency while FB sits on REF: the frequency criterion alone
  for (double off : {0.0015, -0.0015, 0.0005}) {
    LoopRun o = loop_run(0, 1e-6, 0, off, 1.5e-6, 9);
    meas::Lock Lo = meas::lock(o.out, o.ref, o.fb, s, std::nullopt);
    check(Lo.locked == (std::fabs(off) < 1e-3), "OUT offset " + std::to_string(100 * off) +
                                                    "%: locked only within 0.1%");
    near(Lo.freq_err_pct, 100 * off, 1e-4, "OUT offset: signed frequency error");
  }
  // too short for one window
  LoopRun shortrun = loop_run(0, 1e-6, 0, 0, 0.9e-6, 10);
  throws([&] { meas::lock(shortrun.out, shortrun.ref, shortrun.fb, s, std::nullopt); },
         "lock on fewer than 26 reference edges");
  meas::LockSpec bad = s;
  bad.n = 0;
  throws([&] { meas::lock(lr.out, lr.ref, lr.fb, bad, std::nullopt); }, "lock with N = 0");
}

// Spur: a phase-modulated clock sin(2 pi f t + beta sin(2 pi fref t))
// has first sidebands of J1(beta) / J0(beta) against its carrier.
void test_spur() {
  const double f = 800e6, fref = 25e6;
  auto t = grid(0, 16 / fref, 1 / (100 * f), 11);
  for (double beta : {0.02, 0.0447}) {
    auto sq = [=](double x) {
      double th = 2 * kPi * f * x + beta * std::sin(2 * kPi * fref * x);
      return 0.9 + 0.9 * std::tanh(4 * std::sin(th));
    };
    meas::Trace tr = sample("v(out)", t, sq);
    meas::Window w = meas::window(tr, std::nullopt, std::nullopt);
    meas::Spur sp = meas::spur(tr, w, fref, 0.9);
    double want = 20 * std::log10(std::cyl_bessel_j(1, beta) / std::cyl_bessel_j(0, beta));
    near(sp.spur_dbc, want, 0.1, "PM square wave, beta " + std::to_string(beta));
    near(sp.upper_dbc, sp.lower_dbc, 0.1, "PM alone: equal sidebands");
    // the mean period over whole cycles of OUT, not of the modulation:
    // off by up to beta / (pi x cycles) = 2.5e-5 at beta 0.0447
    near(sp.fout_hz / f - 1, 0, 2.5e-5, "spur: fout from the edges");
    check(sp.ref_periods >= 15, "spur: whole reference periods used");
  }
  // AM and PM together: unequal sidebands, in both orders
  for (double beta : {0.02, -0.02}) {
    const double m = 0.01;
    auto s = [=](double x) {
      double th = 2 * kPi * f * x + beta * std::sin(2 * kPi * fref * x);
      return 0.9 + 0.8 * (1 + m * std::cos(2 * kPi * fref * x)) * std::sin(th);
    };
    meas::Trace tr = sample("v(out)", t, s);
    meas::Spur sp = meas::spur(tr, meas::window(tr, std::nullopt, std::nullopt), fref, 0.9);
    // J0 and J2 are even, J1 odd (cyl_bessel_j takes x >= 0 only)
    const double b = std::fabs(beta), sg = beta < 0 ? -1 : 1;
    double j0 = std::cyl_bessel_j(0, b), j1 = sg * std::cyl_bessel_j(1, b),
           j2 = std::cyl_bessel_j(2, b);
    double up = 20 * std::log10(std::fabs(j1 + m / 2 * (j0 + j2)) / j0);
    double lo = 20 * std::log10(std::fabs(-j1 + m / 2 * (j0 + j2)) / j0);
    std::string o = beta > 0 ? " (upper larger)" : " (lower larger)";
    near(sp.upper_dbc, up, 0.1, "AM+PM upper sideband" + o);
    near(sp.lower_dbc, lo, 0.2, "AM+PM lower sideband" + o);
    near(sp.spur_dbc, std::max(up, lo), 0.1, "AM+PM spur is the larger" + o);
  }
  meas::Trace clean = sample("v(out)", t, clock_at(f, 0.1e-9, 0.1));
  meas::Spur sc = meas::spur(clean, meas::window(clean, std::nullopt, std::nullopt), fref, 0.9);
  check(sc.spur_dbc < -80, "unmodulated clock: spur below -80 dBc (" + std::to_string(sc.spur_dbc) + ")");
  throws([&] { meas::spur(clean, meas::window(clean, 0, 7.9 / fref), fref, 0.9); },
         "spur over fewer than 8 reference periods");
}

// Tuning: f_b(V) = fc_b (1 + g (V - Vmid) + h (V - Vmid)^2), fc_b = 1 GHz
// x 0.965^b, VL 0.576, Vmid 0.9, VH 1.224 V.
std::vector<meas::TuningRow> tuning_rows(std::function<double(int)> fc,
                                         std::function<double(int)> gain = nullptr) {
  std::vector<meas::TuningRow> rows;
  for (int b = 0; b < 32; ++b)
    for (double v : {0.576, 0.9, 1.224}) {
      double g = gain ? gain(b) : 0.35, h = 0.1, d = v - 0.9;
      rows.push_back({b, v, fc(b) * (1 + g * d + h * d * d)});
    }
  return rows;
}

std::string csv_of(const std::vector<meas::TuningRow>& rows) {
  std::ostringstream s;
  s.precision(12);
  s << "band,vctrl,freq_hz\n";
  for (const auto& r : rows) s << r.band << "," << r.vctrl << "," << r.freq_hz << "\n";
  return s.str();
}

void test_tuning() {
  auto fc = [](int b) { return 1e9 * std::pow(0.965, b); };
  meas::Tuning t = meas::tuning(tuning_rows(fc));
  const double d = 0.324, g = 0.35, h = 0.1;
  auto F = [&](int b, double x) { return fc(b) * (1 + g * x + h * x * x); };
  near(t.vl, 0.576, 1e-12, "VL");
  near(t.vh, 1.224, 1e-12, "VH");
  near(t.f_low_mhz, F(31, -d) / 1e6, 1e-6, "f_low: band 31 at VL");
  near(t.f_high_mhz, F(0, d) / 1e6, 1e-6, "f_high: band 0 at VH");
  double ov = 100 * (0.965 * (1 + g * d + h * d * d) / (1 - g * d + h * d * d) - 1);
  near(t.overlap_min_pct, ov, 1e-6, "overlap of a uniform band table");
  near(t.step_max_pct, 100 * (1 / 0.965 - 1), 1e-6, "step of a uniform band table");
  near(t.span_min_pct, 100 * ((1 + g * d + h * d * d) / (1 - g * d + h * d * d) - 1), 1e-6, "span");
  // band nearest 800 MHz at Vmid: 0.965^b nearest 0.8 -> b = 6 (0.8075)
  check(t.band_800 == 6, "band_800 = 6 (got " + std::to_string(t.band_800) + ")");
  double c = fc(6) / 1e6;
  near(t.kvco_vl_mhz_per_v, c * (g - h * d), 1e-6, "kvco at VL: slope VL..Vmid");
  near(t.kvco_vh_mhz_per_v, c * (g + h * d), 1e-6, "kvco at VH: slope Vmid..VH");
  near(t.kvco_vmid_mhz_per_v, c * g, 1e-6, "kvco at Vmid: chord VL..VH");
  near(t.kvco_window_dev_pct, 100 * h * d / g, 1e-6, "kvco window deviation");
  near(t.kvco_spread_pct, 0, 1e-9, "kvco/f equal in every band");

  // the worst pair first and last: a big step between bands 1-2, or 29-30
  for (int k : {1, 29}) {
    auto fk = [=](int b) { return 1e9 * std::pow(0.965, b) * (b > k ? 0.95 : 1.0); };
    meas::Tuning tk = meas::tuning(tuning_rows(fk));
    check(tk.overlap_min_band == k && tk.step_max_band == k,
          "worst pair at " + std::to_string(k) + " found by overlap and step");
    near(tk.step_max_pct, 100 * (1 / (0.965 * 0.95) - 1), 1e-6, "worst step value");
    near(tk.overlap_min_pct,
         100 * (0.965 * 0.95 * (1 + g * d + h * d * d) / (1 - g * d + h * d * d) - 1), 1e-6,
         "worst overlap value");
  }
  // the narrowest span first and last; spread of kvco/f
  for (int k : {0, 31}) {
    meas::Tuning tk = meas::tuning(tuning_rows(fc, [=](int b) { return b == k ? 0.30 : 0.35; }));
    check(tk.span_min_band == k, "narrowest span at band " + std::to_string(k));
    double mean = (31 * 0.35 + 0.30) / 32;
    near(tk.kvco_spread_pct, 100 * (1 - 0.30 / mean), 1e-6, "kvco spread");
  }

  auto rows = tuning_rows(fc);
  auto bad = rows;
  bad.pop_back();
  throws([&] { meas::tuning(bad); }, "missing band-voltage");
  bad = rows;
  bad.push_back(rows[10]);
  throws([&] { meas::tuning(bad); }, "duplicated row");
  bad = rows;
  bad.resize(31 * 3);
  throws([&] { meas::tuning(bad); }, "band 31 missing");
  bad = rows;
  bad[3 * 5 + 1].freq_hz = bad[3 * 4 + 1].freq_hz * 1.01;
  throws([&] { meas::tuning(bad); }, "band 5 faster than band 4");
  bad = rows;
  bad[3 * 7 + 2].freq_hz = bad[3 * 7 + 1].freq_hz * 0.99;
  throws([&] { meas::tuning(bad); }, "frequency falls with vctrl");
  bad = rows;
  bad[0].vctrl = 0.5;
  throws([&] { meas::tuning(bad); }, "a fourth voltage");
  bad = rows;
  bad.push_back({32, 0.9, 1e8});
  throws([&] { meas::tuning(bad); }, "band 32");
  std::istringstream g1("band,vctrl,freq_hz\n0,0.5,x\n");
  throws([&] { meas::read_tuning_csv(g1, "csv"); }, "csv: non-numeric field");
  std::istringstream g2("band,vctrl\n");
  throws([&] { meas::read_tuning_csv(g2, "csv"); }, "csv: wrong header");
  std::istringstream g3("1.5,0.5,1e9\n");
  throws([&] { meas::read_tuning_csv(g3, "csv"); }, "csv: fractional band");
  std::istringstream g4("# nothing\n");
  throws([&] { meas::read_tuning_csv(g4, "csv"); }, "csv: no rows");
}

// ------------------------------------------------------------ levels

// A hand-sized record: t = 0 1 4 5, v = 0.5 3 3 1.25.
meas::Trace small_trace() { return {"v(a)", {0, 1, 4, 5}, {0.5, 3, 3, 1.25}}; }

void test_value() {
  meas::Trace tr = small_trace();
  near(meas::value_at(tr, 0.5), 1.75, 1e-15, "value between samples 1 and 2");
  near(meas::value_at(tr, 2.2), 3, 1e-15, "value on a flat segment");
  near(meas::value_at(tr, 4.6), 3 - 0.6 * 1.75, 1e-15, "value on the falling segment");
  near(meas::value_at(tr, 0), 0.5, 0, "value at the first sample");
  near(meas::value_at(tr, 1), 3, 0, "value at an inner sample");
  near(meas::value_at(tr, 5), 1.25, 0, "value at the last sample");
  // a ramp v = 0.3 + 2e7 t on an uneven grid: exact between samples
  auto t = grid(0, 100e-9, 1e-9, 21);
  meas::Trace ramp = sample("v(r)", t, [](double x) { return 0.3 + 2e7 * x; });
  std::mt19937 g(22);
  double worst = 0;
  for (int i = 0; i < 50; ++i) {
    double x = 100e-9 * (g() / 4294967296.0);
    worst = std::max(worst, std::fabs(meas::value_at(ramp, x) - (0.3 + 2e7 * x)));
  }
  near(worst, 0, 1e-12, "value of a ramp at 50 random times");
  throws([&] { meas::value_at(tr, -1e-12); }, "value before the record");
  throws([&] { meas::value_at(tr, 5 + 1e-9); }, "value after the record");
}

// A clock of duty d whose ramp corners are all sample times, so that the
// samples joined by lines are the signal itself: its mean is known exactly.
meas::Trace square_with_corners(double f, double t0, double d, double r, double t1, unsigned seed) {
  Clock c = clock_at(f, t0, r);
  c.duty = [=](long) { return d; };
  std::vector<double> corners;
  for (long k = -1; t0 + k / f < t1 + 1 / f; ++k)
    for (double p : {k - r / 2, k + r / 2, k + d - r / 2, k + d + r / 2})
      if (t0 + p / f > 0 && t0 + p / f < t1) corners.push_back(t0 + p / f);
  std::vector<double> t;
  for (double x : grid(0, t1, 0.05 / f, seed)) {
    bool close = false;
    for (double y : corners) close = close || std::fabs(x - y) < 1e-14;
    if (!close) t.push_back(x);
  }
  t.insert(t.end(), corners.begin(), corners.end());
  std::sort(t.begin(), t.end());
  return sample("v(sq)", t, c);
}

void test_mean() {
  meas::Trace tr = small_trace();
  // window [0.5, 4.5]: v(0.5) = 1.75, v(4.5) = 2.125;
  // area 0.5 (1.75 + 3) / 2 + 3 x 3 + 0.5 (3 + 2.125) / 2 = 11.46875
  meas::Mean m = meas::mean(tr, meas::window(tr, 0.5, 4.5));
  near(m.mean, 11.46875 / 4, 1e-15, "mean, window ends between samples");
  near(m.min, 1.75, 1e-15, "min is the interpolated window start");
  near(m.max, 3, 0, "max");
  m = meas::mean(tr, meas::window(tr, std::nullopt, std::nullopt));
  near(m.mean, 12.875 / 5, 1e-15, "mean over the whole record");
  near(m.min, 0.5, 0, "min over the whole record");
  near(m.max, 3, 0, "max over the whole record");

  // a ramp v = 0.3 + 2e7 t on an uneven grid, window ends inside steps
  auto t = grid(0, 100e-9, 1e-9, 23);
  meas::Trace ramp = sample("v(r)", t, [](double x) { return 0.3 + 2e7 * x; });
  double from = t[7] + 0.3 * (t[8] - t[7]), to = t[80] + 0.8 * (t[81] - t[80]);
  m = meas::mean(ramp, meas::window(ramp, from, to));
  near(m.mean, 0.3 + 2e7 * (from + to) / 2, 1e-12, "ramp: mean is the midpoint value");
  near(m.min, 0.3 + 2e7 * from, 1e-12, "ramp: min at the window start");
  near(m.max, 0.3 + 2e7 * to, 1e-12, "ramp: max at the window end");

  // a 25% square on an uneven grid: from its rising crossing (mid-ramp, at
  // vdd / 2) over K whole cycles and a further 0.1 cycle: area
  // vdd T (d K + 0.1 - r / 8), the last 0.1 cycle being the rising half ramp
  // (mean 3/4 vdd over r / 2) and then vdd
  const double f = 800e6, t0 = 0.4e-9, d = 0.25, r = 0.02, vdd = 1.8;
  for (unsigned seed : {24u, 25u}) {
    meas::Trace sq = square_with_corners(f, t0, d, r, 20e-9, seed);
    for (int K : {3, 10}) {
      meas::Window w = meas::window(sq, t0 + 2 / f, t0 + (2 + K + 0.1) / f);
      meas::Mean ms = meas::mean(sq, w);
      near(ms.mean, vdd * (d * K + 0.1 - r / 8) / (K + 0.1), 1e-9,
           "25% square, " + std::to_string(K) + " cycles and 0.1");
      near(ms.min, 0, 1e-12, "square min");
      near(ms.max, vdd, 1e-12, "square max");
    }
    meas::Mean whole = meas::mean(sq, meas::window(sq, t0 + 1 / f, t0 + 13 / f));
    near(whole.mean, vdd * d, 1e-9, "25% square over whole cycles reads 0.25 vdd");
  }
  throws([&] { meas::mean(tr, meas::Window{-0.5, 2}); }, "mean: window before the record");
  throws([&] { meas::mean(tr, meas::Window{1, 5.5}); }, "mean: window after the record");
  throws([&] { meas::mean(tr, meas::Window{2, 2}); }, "mean: empty window");
  throws([&] { meas::mean(tr, meas::Window{3, 2}); }, "mean: reversed window");
}

// A clock whose rising crossings are the times e (phase k at e[k]), linear
// in between, extrapolated with the outermost periods.
Clock clock_of_edges(const std::vector<double>& e, double ramp) {
  Clock c;
  c.ramp = ramp;
  c.phase = [e](double x) {
    const size_t n = e.size();
    if (x < e[0]) return (x - e[0]) / (e[1] - e[0]);
    if (x >= e[n - 1]) return static_cast<double>(n - 1) + (x - e[n - 1]) / (e[n - 1] - e[n - 2]);
    size_t k = static_cast<size_t>(std::upper_bound(e.begin(), e.end(), x) - e.begin()) - 1;
    return static_cast<double>(k) + (x - e[k]) / (e[k + 1] - e[k]);
  };
  return c;
}

// A divider: CLK at 800 MHz; FB rises `delay` after CLK edges E_0 = 2,
// E_{k+1} = E_k + n[k], so that CLK edges in (fb_k, fb_k+1] number n[k].
std::pair<meas::Trace, meas::Trace> divider(const std::vector<long>& n, double delay,
                                            unsigned seed) {
  const double f = 800e6, t0 = 0.3e-9;
  std::vector<double> e{t0 + 2 / f + delay};
  long E = 2;
  for (long nk : n) {
    E += nk;
    e.push_back(t0 + E / f + delay);
  }
  auto t = grid(0, e.back() + 5e-9, 25e-12, seed);
  return {sample("v(clk)", t, clock_at(f, t0, 0.1)),
          sample("v(fb)", t, clock_of_edges(e, 5e-3))};
}

void test_count() {
  auto all = [](const meas::Trace& tr) { return meas::window(tr, std::nullopt, std::nullopt); };
  // divide by 32
  {
    auto [clk, fb] = divider(std::vector<long>(8, 32), 0.3e-9, 31);
    meas::Count c = meas::count(clk, fb, all(fb), 0.9, 0.9);
    check(c.counts.size() == 8, "divide by 32: 8 periods (got " + std::to_string(c.counts.size()) + ")");
    check(c.min == 32 && c.max == 32, "divide by 32: every count 32 (min " +
                                          std::to_string(c.min) + ", max " + std::to_string(c.max) + ")");
    // a swap of CLK and FB counts FB edges per CLK period: 0 or 1, not 32
    meas::Count sw = meas::count(fb, clk, all(clk), 0.9, 0.9);
    check(sw.max <= 1 && sw.counts.size() > 200, "swapped CLK and FB read counts of 0 or 1, not 32");
  }
  // divide by 31 / 32 alternating, FB just after the CLK edge and late in
  // the CLK period (the count doesn't depend on where FB sits)
  for (double delay : {0.3e-9, 1.1e-9}) {
    std::vector<long> n{31, 32, 31, 32, 31, 32, 31, 32, 31};
    auto [clk, fb] = divider(n, delay, 32);
    meas::Count c = meas::count(clk, fb, all(fb), 0.9, 0.9);
    check(c.counts == n, "31/32 alternating: each count, FB " + std::to_string(delay * 1e9) + " ns late");
    check(c.min == 31 && c.max == 32, "31/32 alternating: min 31, max 32");
    // a window from between FB edges 2 and 3 to the end: periods 3.. only
    meas::Window w = meas::window(fb, 0.5 * (c.fb_t[2] + c.fb_t[3]), std::nullopt);
    meas::Count cw = meas::count(clk, fb, w, 0.9, 0.9);
    check(cw.counts == std::vector<long>(n.begin() + 3, n.end()), "31/32 in a window: its periods only");
    // levels from mid_level as the command line takes them
    meas::Count cm = meas::count(clk, fb, all(fb), meas::mid_level(clk, all(clk)),
                                 meas::mid_level(fb, all(fb)));
    check(cm.counts == n, "31/32 at each signal's mid level");
  }
  // the odd period first and last, short (31) and long (33)
  for (long odd : {31L, 33L})
    for (int last = 0; last < 2; ++last) {
      std::vector<long> n(7, 32);
      n.insert(last ? n.end() : n.begin(), odd);
      auto [clk, fb] = divider(n, 0.3e-9, 33 + last);
      meas::Count c = meas::count(clk, fb, all(fb), 0.9, 0.9);
      std::string tag = " (" + std::to_string(odd) + (last ? " last)" : " first)");
      check(c.counts == n, "counts" + tag);
      check(c.min == std::min(odd, 32L), "count_min" + tag);
      check(c.max == std::max(odd, 32L), "count_max" + tag);
    }
  auto [clk, fb] = divider(std::vector<long>(3, 32), 0.3e-9, 35);
  meas::Count c = meas::count(clk, fb, all(fb), 0.9, 0.9);
  throws([&] { meas::count(clk, fb, meas::window(fb, c.fb_t[1] - 1e-9, c.fb_t[1] + 1e-9), 0.9, 0.9); },
         "count with 1 FB edge in the window");
  throws([&] { meas::count(clk, fb, all(fb), 0.9, 2.5); }, "count with no FB edge (level above FB)");
  throws([&] { meas::count(clk, fb, all(fb), 2.5, 0.9); }, "count with no CLK edge (level above CLK)");
}

void test_cli_levels() {
  // supply current as ngspice names it, a 25% square of 1.8 mA
  const double f = 800e6, t0 = 0.4e-9;
  meas::Trace sq = square_with_corners(f, t0, 0.25, 0.02, 20e-9, 41);
  for (double& v : sq.v) v *= 1e-3;
  sq.name = "vdd#branch";
  meas::Trace ramp = sample("v(r)", sq.t, [](double x) { return 0.3 + 2e7 * x; });
  std::string f1 = write_wrdata("levels.txt", {sq, ramp});
  Run r = cli("mean " + f1 + " 'vdd#branch' --from " + std::to_string((t0 + 1 / f) * 1e9) + "n --to " +
              std::to_string((t0 + 13 / f) * 1e9) + "n");
  check(r.rc == 0, "cli mean runs: " + r.err);
  near(fig(r, "mean"), 0.45e-3, 1e-11, "cli mean of a 25% square of 1.8 mA");
  near(fig(r, "min"), 0, 1e-12, "cli mean: min");
  near(fig(r, "max"), 1.8e-3, 1e-12, "cli mean: max");
  r = cli("mean " + f1 + " r --from 3.3n --to 17.9n");
  near(fig(r, "mean"), 0.3 + 2e7 * (3.3e-9 + 17.9e-9) / 2, 1e-7, "cli mean of a ramp");
  r = cli("value " + f1 + " r --at 7.77n");
  near(fig(r, "value"), 0.3 + 2e7 * 7.77e-9, 1e-7, "cli value between samples");
  r = cli("value " + f1 + " r");
  near(fig(r, "value"), 0.3 + 2e7 * 20e-9, 1e-7, "cli value: the last sample by default");
  r = cli("value " + f1 + " r --at 0");
  near(fig(r, "value"), 0.3, 1e-9, "cli value at the first sample");

  std::vector<long> n{31, 32, 31, 32, 32};
  auto [clk, fb] = divider(n, 0.3e-9, 42);
  std::string f2 = write_wrdata("div.txt", {clk, fb});
  r = cli("count " + f2 + " 'v(clk)' 'v(fb)' --each");
  check(r.rc == 0, "cli count runs: " + r.err);
  check(fig(r, "periods") == 5, "cli count: 5 periods");
  check(fig(r, "count_min") == 31 && fig(r, "count_max") == 32, "cli count: min 31, max 32");
  std::vector<double> each(n.begin(), n.end());
  check(r.fig["count"] == each, "cli count --each: one line per period, in order");
  r = cli("count " + f2 + " fb clk");
  check(r.rc == 0 && fig(r, "count_max") <= 1, "cli count with CLK and FB swapped reads 0 or 1");

  cli_fails("mean " + f1 + " nope", "cli mean: unknown signal");
  cli_fails("mean " + f1 + " r --from -1n --to 5n", "cli mean: window before the record");
  cli_fails("mean " + f1 + " r --from 5n --to 25n", "cli mean: window after the record");
  cli_fails("mean " + f1 + " r --from 5n --to 5n", "cli mean: empty window");
  cli_fails("mean " + f1 + " r --level 1", "cli mean: no --level");
  cli_fails("value " + f1 + " r --at 21n", "cli value after the record");
  cli_fails("value " + f1 + " r --at -1p", "cli value before the record");
  cli_fails("value " + f1 + " nope", "cli value: unknown signal");
  cli_fails("count " + f2 + " clk fb --from 30n --to 60n", "cli count with 1 FB edge (41.85 ns) in the window");
  cli_fails("count " + f2 + " clk", "cli count without FB");
  cli_fails("count " + f2 + " clk fb --level 3", "cli count: level above both");
}

void test_cli() {
  // freq, duty, edges on a file as ngspice writes it
  auto t = grid(0, 40e-9, 25e-12, 12);
  Clock c = clock_at(800e6, 0.2e-9, 0.1);
  c.duty = [](long) { return 0.25; };
  meas::Trace osc = sample("v(osc)", t, c);
  meas::Trace slow = sample("v(div)", t, clock_at(400e6, 0.2e-9, 0.1));
  std::string f = write_wrdata("clk.txt", {osc, slow});
  Run r = cli("freq " + f + " 'v(osc)'");
  check(r.rc == 0, "cli freq runs: " + r.err);
  near(fig(r, "freq_hz") / 800e6 - 1, 0, 1e-6, "cli freq 800 MHz");
  r = cli("freq " + f + " div --from 2n --to 30.3n");
  near(fig(r, "freq_hz") / 400e6 - 1, 0, 1e-6, "cli freq 400 MHz in a window, name without v()");
  r = cli("duty " + f + " osc");
  near(fig(r, "duty_pct"), 25, 1e-4, "cli duty 25% reads 25");
  near(fig(r, "duty_min_pct"), 25, 1e-4, "cli duty min");
  r = cli("edges " + f + " osc --to 5n");
  check(r.fig["edge_s"].size() == 4, "cli edges: 4 rising edges before 5 ns");
  if (r.fig["edge_s"].size() == 4) near(r.fig["edge_s"][1], 0.2e-9 + 1.25e-9, 1e-15, "cli second edge");
  r = cli("edges " + f + " osc --fall --to 5n --level 0.9");
  if (!r.fig["edge_s"].empty()) near(r.fig["edge_s"][0], 0.2e-9 + 0.25 * 1.25e-9, 1e-15, "cli falling edge");
  else check(false, "cli falling edges printed");

  auto [ref, fb] = ref_fb([](long) { return 30e-12; }, 400e-9, 13);
  std::string pf = write_wrdata("pfd.txt", {ref, fb});
  r = cli("phase " + pf + " 'v(ref)' 'v(fb)' --each");
  near(fig(r, "phase_err_mean_ps"), 30, 0.01, "cli phase: FB late reads +30");
  check(r.fig["phase_err_ps"].size() == 10, "cli phase --each: one line per reference edge");

  LoopRun lr = loop_run(1e-9, 0.3e-6, 0, 0, 2.5e-6, 14);
  std::string lf = write_wrdata("loop.txt", {lr.out, lr.ref, lr.fb});
  r = cli("lock " + lf + " 'v(out)' 'v(ref)' 'v(fb)' --n 32 --fref 25meg");
  check(r.rc == 0 && fig(r, "locked") == 1, "cli lock: locked");
  check(r.fig.count("lock_time_us") == 1, "cli lock: lock time printed when locked");
  r = cli("lock " + lf + " out ref fb --n 31 --fref 25e6");
  check(r.rc == 0 && fig(r, "locked") == 0, "cli lock with the wrong N: locked = 0, exit 0");
  check(r.fig.count("lock_time_us") == 0, "cli lock: no lock time when not locked");
  near(fig(r, "freq_err_pct"), 100 * (32.0 / 31 - 1), 0.01, "cli lock: frequency error for N = 31");

  std::string tf = write_text("tuning.csv", csv_of(tuning_rows([](int b) { return 1e9 * std::pow(0.965, b); })));
  r = cli("tuning " + tf);
  check(r.rc == 0, "cli tuning runs: " + r.err);
  near(fig(r, "step_max_pct"), 100 * (1 / 0.965 - 1), 1e-6, "cli tuning step");
  check(fig(r, "band_800") == 6, "cli tuning band_800");

  auto ts = grid(0, 16 / 25e6, 1 / (100 * 800e6), 15);
  meas::Trace pm = sample("v(out)", ts, [](double x) {
    return 0.9 + 0.9 * std::tanh(4 * std::sin(2 * kPi * 800e6 * x + 0.02 * std::sin(2 * kPi * 25e6 * x)));
  });
  std::string sf = write_wrdata("spur.txt", {pm});
  r = cli("spur " + sf + " out --fref 25meg");
  near(fig(r, "spur_dbc"), 20 * std::log10(std::cyl_bessel_j(1, 0.02) / std::cyl_bessel_j(0, 0.02)),
       0.1, "cli spur");

  // failures: message, no figure, non-zero exit
  cli_fails("freq " + f + " 'v(nope)'", "cli unknown signal");
  cli_fails("freq " + tmpdir + "/missing.txt osc", "cli missing file");
  cli_fails("freq " + write_text("nohead.txt", " 0 1\n 1e-9 0\n 2e-9 1\n") + " osc", "cli no header");
  cli_fails("freq " + write_text("garbled.txt", " time v(osc)\n 0 0\n 1e-9 1.8\n 2e-9 zz\n") + " osc",
            "cli garbled field");
  cli_fails("freq " + write_text("back.txt", " time v(osc)\n 0 0\n 1e-9 1.8\n 0.5e-9 0\n 2e-9 1.8\n") + " osc",
            "cli time going back");
  cli_fails("freq " + f + " osc --from 30n --to 20n", "cli empty window");
  cli_fails("freq " + f + " osc --from 1n --to 2n", "cli fewer than 2 edges");
  cli_fails("freq " + f + " osc --bogus 1", "cli unknown option");
  cli_fails("freq " + f, "cli missing signal argument");
  cli_fails("duty " + f + " osc --level 5", "cli level above the signal");
  cli_fails("lock " + lf + " out ref fb --fref 25e6", "cli lock without --n");
  cli_fails("tuning " + write_text("bad.csv", "band,vctrl,freq_hz\n0,0.5,1e9\n"), "cli tuning incomplete");
  cli_fails("spur " + sf + " out --fref 25meg --to 200n", "cli spur window too short");
  cli_fails("frequency " + f + " osc", "cli unknown subcommand");
}

// ------------------------------------------------------------ calibration

void test_trim() {
  // K (C_H + C_L) / (64 (C_H - C_L)) = 230 x 500 / 6400 = 17.97 -> q 18, trim 17
  meas::Trim t = meas::trim_rule(230, 200, 300);
  check(t.q == 18 && t.trim == 17, "trim 230, 200, 300: q 18, trim 17 (got " + std::to_string(t.trim) + ")");
  check(t.count_low == 200 && t.count_high == 300, "trim keeps the counts");
  // the rounding boundary: 160 x 500 / 6400 = 12.5 exactly rounds up; 159 gives 12.42
  check(meas::trim_rule(160, 200, 300).trim == 12, "ratio 12.5 exactly: q 13, trim 12");
  check(meas::trim_rule(159, 200, 300).trim == 11, "ratio 12.42: q 12, trim 11");
  check(meas::trim_rule(161, 200, 300).trim == 12, "ratio 12.58: q 13, trim 12");
  // clamps: q 0, 1 -> 0; q 2 -> 1; q 31 -> 30; q 32, 80 -> 31
  check(meas::trim_rule(0, 200, 300).trim == 0, "K 0: trim 0");
  check(meas::trim_rule(10, 200, 300).trim == 0, "q 1: trim 0");
  check(meas::trim_rule(20, 200, 300).trim == 1, "q 2: trim 1");
  check(meas::trim_rule(403, 200, 300).trim == 30, "q 31: trim 30");
  check(meas::trim_rule(410, 200, 300).trim == 31, "q 32: trim 31");
  check(meas::trim_rule(1023, 200, 300).trim == 31, "q 80: clamped to 31");
  // a smaller gain count gives a larger trim
  check(meas::trim_rule(230, 200, 250).trim > meas::trim_rule(230, 200, 300).trim, "trim falls with C_H - C_L");
  throws([] { meas::trim_rule(230, 300, 200); }, "trim: C_H below C_L");
  throws([] { meas::trim_rule(230, 300, 300); }, "trim: C_H equal to C_L");
  throws([] { meas::trim_rule(1024, 200, 300); }, "trim: K over 10 bits");
  throws([] { meas::trim_rule(-1, 200, 300); }, "trim: K negative");
  throws([] { meas::trim_rule(230, -1, 300); }, "trim: negative count");

  // counts from frequencies: floor(W f / (N fref))
  check(meas::gain_count(800e6, 32, 25e6, 256) == 256, "count: 800 MHz, N 32, W 256 -> 256");
  check(meas::gain_count(800e6, 16, 25e6, 256) == 512, "count: 800 MHz, N 16 -> 512");
  check(meas::gain_count(803.125e6, 32, 25e6, 256) == 257, "count at the boundary: exactly 257");
  check(meas::gain_count(803124999, 32, 25e6, 256) == 256, "count 1 Hz under the boundary: 256");
  check(meas::gain_count(610.3e6, 32, 25e6, 256) == 195, "count: 610.3 MHz -> 195");
  check(meas::gain_count(962.3e6, 32, 25e6, 256) == 307, "count: 962.3 MHz -> 307");
  // the tt band of the loop bench: 230 x 502 / (64 x 112) = 16.1 -> trim 15
  check(meas::trim_rule(230, 195, 307).trim == 15, "tt-like counts: trim 15");
  throws([] { meas::gain_count(0, 32, 25e6, 256); }, "count: zero frequency");
  throws([] { meas::gain_count(800e6, 0, 25e6, 256); }, "count: N 0");
  throws([] { meas::gain_count(800e6, 32, 25e6, 0); }, "count: W 0");
  throws([] { meas::gain_count(800e6, 32, -25e6, 256); }, "count: negative fref");
}

// f = 540, 610, 797, 962, 1020 MHz at 0.45, 0.576, 0.9, 1.224, 1.35 V
std::vector<meas::CurvePoint> curve() {
  return {{1.224, 962e6}, {0.45, 540e6}, {0.9, 797e6}, {1.35, 1020e6}, {0.576, 610e6}};
}

void test_lockpoint() {
  auto c = curve();
  meas::LockPoint L = meas::lock_point(c, 800e6);
  const double s = (962e6 - 797e6) / (1.224 - 0.9);
  near(L.kvco_hz_per_v, s, 1e-3, "lockpoint: slope of the segment 0.9..1.224 V");
  near(L.vlock_v, 0.9 + 3e6 / s, 1e-12, "lockpoint: 800 MHz at 0.90589 V");
  near(L.vlock_v, 0.905890909091, 1e-9, "lockpoint: 800 MHz, value by hand");
  meas::LockPoint L2 = meas::lock_point(c, 700e6);
  const double s2 = (797e6 - 610e6) / (0.9 - 0.576);
  near(L2.kvco_hz_per_v, s2, 1e-3, "lockpoint: slope of the segment 0.576..0.9 V");
  near(L2.vlock_v, 0.576 + 90e6 / s2, 1e-12, "lockpoint: 700 MHz");
  // at an inner point the lower segment; at the ends the end segments
  meas::LockPoint L3 = meas::lock_point(c, 797e6);
  near(L3.vlock_v, 0.9, 1e-12, "lockpoint at an inner point");
  near(L3.kvco_hz_per_v, s2, 1e-3, "lockpoint at an inner point: the lower segment");
  near(meas::lock_point(c, 540e6).vlock_v, 0.45, 1e-12, "lockpoint at the lowest point");
  near(meas::lock_point(c, 1020e6).vlock_v, 1.35, 1e-12, "lockpoint at the highest point");
  near(meas::lock_point(c, 1020e6).kvco_hz_per_v, 58e6 / 0.126, 1e-3, "lockpoint: the top segment's slope");
  // the same answer from any order of rows
  std::reverse(c.begin(), c.end());
  near(meas::lock_point(c, 800e6).vlock_v, L.vlock_v, 1e-15, "lockpoint: rows reversed");
  throws([] { meas::lock_point(curve(), 539e6); }, "lockpoint: target under the curve");
  throws([] { meas::lock_point(curve(), 1021e6); }, "lockpoint: target over the curve");
  throws([] { meas::lock_point({{0.9, 797e6}}, 797e6); }, "lockpoint: one point");
  auto bad = curve();
  bad[0].freq_hz = 700e6;  // 1.224 V now below 0.9 V
  throws([&] { meas::lock_point(bad, 650e6); }, "lockpoint: frequency falls with vctrl");
  bad = curve();
  bad[0].vctrl = 0.9;
  throws([&] { meas::lock_point(bad, 650e6); }, "lockpoint: vctrl given twice");

  std::istringstream c2("vctrl,freq_hz\n# two columns\n0.9,797e6\n0.576, 610e6\n\n1.224,962e6\n");
  check(meas::read_curve_csv(c2, "csv").size() == 3, "curve csv: header, comment, blank line");
  std::istringstream c3("band,vctrl,freq_hz\n7,0.9,797e6\n7,0.576,610e6\n");
  check(meas::read_curve_csv(c3, "csv").size() == 2, "curve csv: one band with its column");
  std::istringstream g1("7,0.9,797e6\n8,0.576,610e6\n");
  throws([&] { meas::read_curve_csv(g1, "csv"); }, "curve csv: two bands");
  std::istringstream g2("0.9,797e6\n0.576,610e6,3\n");
  throws([&] { meas::read_curve_csv(g2, "csv"); }, "curve csv: rows of 2 and 3 fields");
  std::istringstream g3("0.9,797e6\n0.576,6l0e6\n");
  throws([&] { meas::read_curve_csv(g3, "csv"); }, "curve csv: garbled number");
  std::istringstream g4("0.9,797e6\n0.576,\n");
  throws([&] { meas::read_curve_csv(g4, "csv"); }, "curve csv: empty field");
  std::istringstream g5("# nothing\n");
  throws([&] { meas::read_curve_csv(g5, "csv"); }, "curve csv: no rows");
  std::istringstream g6("0.9,-797e6\n0.576,610e6\n");
  throws([&] { meas::read_curve_csv(g6, "csv"); }, "curve csv: negative frequency");
}

void test_fit() {
  // exact line y = -2.5 x + 10: zero at x = 4
  meas::Fit F = meas::fit_line({{1, 7.5}, {2, 5}, {3, 2.5}, {4, 0}});
  near(F.slope, -2.5, 1e-12, "fit: slope of an exact falling line");
  near(F.intercept, 10, 1e-12, "fit: intercept");
  near(F.r2, 1, 1e-12, "fit: r2 of an exact line");
  near(F.zero_x, 4, 1e-12, "fit: zero of the line");
  check(F.rows == 4, "fit: rows");
  // by hand: x 0 1 2 3, y 1 3 2 5: slope 5.5/5, intercept 1.1, r2 30.25/43.75, zero -1
  std::vector<std::pair<double, double>> xy = {{0, 1}, {1, 3}, {2, 2}, {3, 5}};
  meas::Fit G = meas::fit_line(xy);
  near(G.slope, 1.1, 1e-12, "fit: slope by hand");
  near(G.intercept, 1.1, 1e-12, "fit: intercept by hand");
  near(G.r2, 30.25 / 43.75, 1e-12, "fit: r2 by hand");
  near(G.zero_x, -1, 1e-12, "fit: zero by hand");
  std::reverse(xy.begin(), xy.end());
  near(meas::fit_line(xy).slope, 1.1, 1e-12, "fit: rows reversed");
  // the loop's use: charge 0.026 fC/ps through a -30 ps offset, errors in ps
  std::vector<std::pair<double, double>> q;
  for (double e : {447.0, 120.0, -80.0, -261.0, -398.0, 10.0})
    q.push_back({e, 0.026 * (e + 30) + (e > 0 ? 1e-3 : -1e-3)});
  meas::Fit Q = meas::fit_line(q);
  near(Q.slope, 0.026, 1e-5, "fit: charge gain");
  near(Q.zero_x, -30, 0.1, "fit: static offset");
  check(Q.r2 > 0.999 && Q.r2 < 1, "fit: r2 just under 1");
  throws([] { meas::fit_line({{1, 2}, {2, 3}}); }, "fit: two rows");
  throws([] { meas::fit_line({{0.1, 2}, {0.1, 3}, {0.1, 5}}); }, "fit: no spread in x");
  throws([] { meas::fit_line({{1, 2}, {2, 2}, {3, 2}}); }, "fit: zero slope");

  std::istringstream r1("# e_ps q_fc\n1 7.5\n2,5\n3 , 2.5\n\n4\t0 # last\n");
  auto rows = meas::read_xy(r1, "xy");
  check(rows.size() == 4 && rows[2].first == 3 && rows[3].second == 0, "xy: blanks, commas, tabs, comments");
  for (const char* g : {"1 2\n2 3 4\n", "1 2\n2\n", "1 2\n2 x\n", "1 2\n1,,2\n", "1 2\n2,3,\n", "1 2\nnan 3\n"}) {
    std::istringstream gi(g);
    throws([&] { meas::read_xy(gi, "xy"); }, std::string("xy garbled: ") + g);
  }
}

// Two voltages of the tuning table above: f_b(V) = fc_b (1 + g x + h x^2)
std::vector<meas::TuningRow> range_rows(std::function<double(int)> fc, const std::vector<int>& bands) {
  std::vector<meas::TuningRow> rows;
  for (int b : bands)
    for (double v : {1.224, 0.576}) {
      double d = v - 0.9;
      rows.push_back({b, v, fc(b) * (1 + 0.35 * d + 0.1 * d * d)});
    }
  return rows;
}

void test_range() {
  auto fc = [](int b) { return 1e9 * std::pow(0.965, b); };
  const double d = 0.324, A = (1 + 0.35 * d + 0.1 * d * d) / (1 - 0.35 * d + 0.1 * d * d);
  std::vector<int> all, half;
  for (int b = 0; b < 32; ++b) all.push_back(b);
  for (int b = 0; b < 31; b += 2) half.push_back(b);
  half.push_back(31);
  meas::Range R = meas::range(range_rows(fc, all));
  near(R.overlap_min_pct, 100 * (0.965 * A - 1), 1e-9, "range: every band, exact overlap");
  check(R.overlap_bound == 0 && R.overlap_min_band_to == R.overlap_min_band + 1, "range: every band, not a bound");
  near(R.f_low_mhz, fc(31) * (1 - 0.35 * d + 0.1 * d * d) / 1e6, 1e-6, "range: f_low is band 31 at VL");
  near(R.f_high_mhz, fc(0) * (1 + 0.35 * d + 0.1 * d * d) / 1e6, 1e-6, "range: f_high is band 0 at VH");
  near(R.vl, 0.576, 1e-12, "range: VL");
  near(R.vh, 1.224, 1e-12, "range: VH");
  near(R.span_min_pct, 100 * (A - 1), 1e-9, "range: span");
  check(R.bands == 32, "range: 32 bands given");
  // every other band and 31: a bound, 100 (f_{k+2}(VH) / f_k(VL) - 1), under the exact figure
  meas::Range H = meas::range(range_rows(fc, half));
  near(H.overlap_min_pct, 100 * (0.965 * 0.965 * A - 1), 1e-9, "range: every other band, the bound");
  check(H.overlap_bound == 1 && H.overlap_min_band_to == H.overlap_min_band + 2 && H.overlap_min_band % 2 == 0,
        "range: the bound from a gap k, k + 2 (all equal here)");
  check(H.overlap_min_pct < R.overlap_min_pct, "range: the bound lies under the exact overlap");
  near(H.f_low_mhz, R.f_low_mhz, 1e-9, "range: f_low from the subset");
  near(H.f_high_mhz, R.f_high_mhz, 1e-9, "range: f_high from the subset");
  check(H.bands == 17, "range: 17 bands given");
  // the worst pair first and last, inside a gap and on adjacent bands
  for (int k : {1, 29}) {
    auto fk = [=](int b) { return fc(b) * (b > k ? 0.95 : 1.0); };
    meas::Range Rk = meas::range(range_rows(fk, all));
    check(Rk.overlap_min_band == k && Rk.overlap_bound == 0, "range: worst adjacent pair at " + std::to_string(k));
    near(Rk.overlap_min_pct, 100 * (0.965 * 0.95 * A - 1), 1e-9, "range: worst adjacent overlap");
    meas::Range Hk = meas::range(range_rows(fk, half));
    check(Hk.overlap_min_band == k - 1 && Hk.overlap_min_band_to == k + 1 && Hk.overlap_bound == 1,
          "range: worst gap around " + std::to_string(k));
    near(Hk.overlap_min_pct, 100 * (0.965 * 0.965 * 0.95 * A - 1), 1e-9, "range: worst gap's bound");
  }
  {
    auto f31 = [=](int b) { return fc(b) * (b == 31 ? 0.9 : 1.0); };
    meas::Range H31 = meas::range(range_rows(f31, half));
    check(H31.overlap_min_band == 30 && H31.overlap_min_band_to == 31 && H31.overlap_bound == 0,
          "range: the least overlap on the adjacent pair 30, 31 is exact");
    near(H31.overlap_min_pct, 100 * (0.965 * 0.9 * A - 1), 1e-9, "range: pair 30, 31");
  }
  auto rows = range_rows(fc, half);
  auto bad = rows;
  bad.pop_back();
  throws([&] { meas::range(bad); }, "range: band 31 at VL missing");
  bad = rows;
  bad.erase(bad.begin(), bad.begin() + 2);
  throws([&] { meas::range(bad); }, "range: band 0 missing");
  bad = rows;
  bad.resize(bad.size() - 2);
  throws([&] { meas::range(bad); }, "range: band 31 missing");
  bad = rows;
  bad.push_back({5, 0.9, 6e8});
  throws([&] { meas::range(bad); }, "range: a third voltage");
  bad = rows;
  bad.push_back(rows[4]);
  throws([&] { meas::range(bad); }, "range: duplicated row");
  bad = rows;
  bad[2 * 2 + 1].freq_hz = bad[1].freq_hz * 1.01;  // band 4 at VL faster than band 2
  throws([&] { meas::range(bad); }, "range: band 4 faster than band 2");
  bad = rows;
  bad[2 * 3].freq_hz = bad[2 * 3 + 1].freq_hz * 0.99;  // band 6: VH under VL
  throws([&] { meas::range(bad); }, "range: frequency falls with vctrl");
  bad = rows;
  bad.push_back({32, 0.576, 1e8});
  bad.push_back({32, 1.224, 2e8});
  throws([&] { meas::range(bad); }, "range: band 32");
  throws([&] { meas::range(range_rows(fc, {0, 31}), 33); }, "range: band 32 of 33 missing");
}

void test_cli_calibration() {
  Run r = cli("trim --k 230 --cl 200 --ch 300");
  check(r.rc == 0 && fig(r, "trim") == 17 && fig(r, "count_low") == 200 && fig(r, "count_high") == 300,
        "cli trim from counts: " + r.err);
  r = cli("trim --k 160 --cl 200 --ch 300");
  check(fig(r, "trim") == 12, "cli trim at the rounding boundary");
  r = cli("trim --k 230 --fl 610.3meg --fh 962.3meg --n 32 --fref 25meg --w 256");
  check(r.rc == 0 && fig(r, "count_low") == 195 && fig(r, "count_high") == 307 && fig(r, "trim") == 15,
        "cli trim from frequencies: " + r.err);
  r = cli("trim --k 230 --fl 803.125meg --fh 962.3meg --n 32 --fref 25meg --w 256");
  check(fig(r, "count_low") == 257, "cli trim: count at the boundary");
  cli_fails("trim --k 230 --cl 300 --ch 200", "cli trim: C_H under C_L");
  cli_fails("trim --k 230 --fl 962.3meg --fh 610.3meg --n 32 --fref 25meg --w 256", "cli trim: fl and fh swapped");
  cli_fails("trim --cl 200 --ch 300", "cli trim without K");
  cli_fails("trim --k 230 --cl 200", "cli trim without C_H");
  cli_fails("trim --k 230 --cl 200 --ch 300 --n 32", "cli trim: both forms");
  cli_fails("trim --k 230 --fl 610meg --fh 962meg --n 32 --fref 25meg", "cli trim without W");
  cli_fails("trim --k 230 --cl 200.5 --ch 300", "cli trim: fractional count");
  cli_fails("trim --k 2x0 --cl 200 --ch 300", "cli trim: garbled K");
  cli_fails("trim --k 1024 --cl 200 --ch 300", "cli trim: K over 10 bits");

  std::string cf = write_text("curve.csv", "band,vctrl,freq_hz\n7,0.9,797e6\n7,1.224,962e6\n7,0.576,610e6\n");
  r = cli("lockpoint " + cf + " --target 800meg");
  check(r.rc == 0, "cli lockpoint runs: " + r.err);
  near(fig(r, "vlock_v"), 0.905890909091, 1e-9, "cli lockpoint vlock");
  near(fig(r, "kvco_hz_per_v"), 165e6 / 0.324, 1, "cli lockpoint kvco");
  cli_fails("lockpoint " + cf + " --target 1g", "cli lockpoint: target over the curve");
  cli_fails("lockpoint " + cf, "cli lockpoint without target");
  cli_fails("lockpoint " + write_text("c2.csv", "0.9,797e6\n0.576,x\n") + " --target 700meg",
            "cli lockpoint: garbled");
  cli_fails("lockpoint " + tmpdir + "/none.csv --target 700meg", "cli lockpoint: missing file");

  std::string xf = write_text("xy.txt", "1 7.5\n2 5\n3,2.5\n4 0\n");
  r = cli("fit " + xf);
  check(r.rc == 0, "cli fit runs: " + r.err);
  near(fig(r, "slope"), -2.5, 1e-9, "cli fit slope");
  near(fig(r, "intercept"), 10, 1e-9, "cli fit intercept");
  near(fig(r, "r2"), 1, 1e-9, "cli fit r2");
  near(fig(r, "zero_x"), 4, 1e-9, "cli fit zero");
  cli_fails("fit " + write_text("xy2.txt", "1 7.5\n2 5\n"), "cli fit: two rows");
  cli_fails("fit " + write_text("xy3.txt", "1 7.5\n2 5\n3 zz\n"), "cli fit: garbled");
  cli_fails("fit " + write_text("xy4.txt", "2 7.5\n2 5\n2 1\n"), "cli fit: no spread in x");
  cli_fails("fit " + tmpdir + "/none.txt", "cli fit: missing file");

  auto fc = [](int b) { return 1e9 * std::pow(0.965, b); };
  std::vector<int> half;
  for (int b = 0; b < 31; b += 2) half.push_back(b);
  half.push_back(31);
  std::string rf = write_text("range.csv", csv_of(range_rows(fc, half)));
  r = cli("range " + rf);
  check(r.rc == 0, "cli range runs: " + r.err);
  const double d = 0.324, A = (1 + 0.35 * d + 0.1 * d * d) / (1 - 0.35 * d + 0.1 * d * d);
  near(fig(r, "overlap_min_pct"), 100 * (0.965 * 0.965 * A - 1), 1e-6, "cli range bound");
  check(fig(r, "overlap_bound") == 1 && fig(r, "overlap_min_band_to") == fig(r, "overlap_min_band") + 2,
        "cli range: a bound over a gap k, k + 2");
  near(fig(r, "f_low_mhz"), fc(31) * (1 - 0.35 * d + 0.1 * d * d) / 1e6, 1e-6, "cli range f_low");
  check(fig(r, "bands_given") == 17, "cli range: bands given");
  cli_fails("range " + write_text("r2.csv", "band,vctrl,freq_hz\n0,0.5,1e9\n0,1.2,1.2e9\n"), "cli range: band 31 missing");
  cli_fails("range " + write_text("r3.csv", "band,vctrl,freq_hz\n0,0.5,1e9\n0,1.2,1.2e9\n31,0.5,x\n"),
            "cli range: garbled");
}

// ------------------------------------------------------------ noise

// An ngspice ASCII raw noise plot: frequency, then named densities, one
// point a block (index and frequency on one line, the rest one a line).
std::string raw_of(const std::vector<std::string>& names, const std::vector<std::vector<double>>& cols,
                   const std::string& flags = "real") {
  std::ostringstream o;
  o.precision(15);
  o << "Title: test\nDate: today\nPlotname: Noise Spectral Density Curves\nFlags: " << flags << "\n";
  o << "No. Variables: " << names.size() << "\nNo. Points: " << cols[0].size() << "\nVariables:\n";
  for (size_t i = 0; i < names.size(); ++i)
    o << "\t" << i << "\t" << names[i] << "\t" << (i ? "voltage-density" : "frequency grid=3") << "\n";
  o << "Values:\n";
  for (size_t p = 0; p < cols[0].size(); ++p) {
    o << " " << p;
    for (size_t i = 0; i < names.size(); ++i) o << (i ? "\t" : "\t") << std::scientific << cols[i][p] << "\n";
  }
  return o.str();
}

meas::NoiseRaw noise_of(const std::string& text) {
  std::istringstream in(text);
  return meas::read_noise_raw(in, "test");
}

// Two MOS sources and a kit resistor's head and body, at 1k, 1meg, 10meg:
// a (1/f part fa, channel part ta), b, and r (head, body). Total the root
// of the sum of squares, unless `total` is given.
struct NoiseCase {
  std::vector<double> f{1e3, 1e6, 1e7};
  std::vector<double> fa{30, 3, 1}, ta{2, 2, 2}, b{1, 4, 0.5}, rh{1, 1, 1}, rb{2, 2, 2};
  std::vector<std::string> names() const {
    return {"frequency",
            "inoise_spectrum",
            "onoise.m.xvco.xma.msky130_fd_pr__nfet_01v8",
            "onoise.m.xvco.xma.msky130_fd_pr__nfet_01v8.1overf",
            "onoise.m.xvco.xma.msky130_fd_pr__nfet_01v8.id",
            "onoise.m.xvco.xmb.msky130_fd_pr__pfet_01v8_lvt",
            "onoise_r.xvco.xr.rhead",
            "onoise_r.xvco.xr.rhead_1overf",
            "onoise_r.xvco.xr.rhead_thermal",
            "onoise_r.xvco.xr.rbody",
            "onoise_r.xvco.xr.rbody_thermal",
            "onoise_spectrum"};
  }
  std::vector<std::vector<double>> cols(double scale_total = 1) const {
    std::vector<std::vector<double>> c(12);
    for (size_t p = 0; p < f.size(); ++p) {
      double a = std::hypot(fa[p], ta[p]);
      double tot = std::sqrt(a * a + b[p] * b[p] + rh[p] * rh[p] + rb[p] * rb[p]);
      std::vector<double> v{f[p], tot / 0.5, a, fa[p], ta[p], b[p], rh[p], 0, rh[p], rb[p], rb[p], tot * scale_total};
      for (size_t i = 0; i < v.size(); ++i) c[i].push_back(v[i]);
    }
    return c;
  }
};

void test_noise() {
  NoiseCase nc;
  meas::NoiseRaw raw = noise_of(raw_of(nc.names(), nc.cols()));
  check(raw.names.size() == 12 && raw.cols[0].size() == 3, "noise raw: 12 vectors of 3 points");

  // 1 MHz: a 9 + 4, b 16, r 1 + 4: total 34
  meas::NoisePoint P = meas::noise_at(raw, 1e6);
  near(P.density, std::sqrt(34.0), 1e-9, "noise density at 1 MHz");
  check(P.input && std::fabs(*P.input - 2 * std::sqrt(34.0)) < 1e-9, "noise input density");
  check(P.shares.size() == 3, "noise: three instances (a resistor's head and body one)");
  check(P.shares[0].name == "xvco.xmb" && P.shares[1].name == "xvco.xma" && P.shares[2].name == "xvco.xr",
        "noise shares largest first: " + P.shares[0].name + " " + P.shares[1].name + " " + P.shares[2].name);
  near(P.shares[0].pct, 100.0 * 16 / 34, 1e-9, "noise share of b");
  near(P.shares[1].pct, 100.0 * 13 / 34, 1e-9, "noise share of a");
  near(P.shares[1].flicker_pct, 100.0 * 9 / 34, 1e-9, "noise 1/f share of a");
  near(P.shares[2].pct, 100.0 * 5 / 34, 1e-9, "noise share of r, head and body");
  near(P.flicker_pct, 100.0 * 9 / 34, 1e-9, "noise 1/f share, all");
  // 1 kHz: a leads (the order turns round)
  P = meas::noise_at(raw, 1e3);
  check(P.shares[0].name == "xvco.xma" && P.shares[1].name == "xvco.xr", "noise shares at 1 kHz: a first, then r");
  near(P.density, std::sqrt(900 + 4 + 1 + 1 + 4.0), 1e-9, "noise density at 1 kHz");
  throws([&] { meas::noise_at(raw, 2e6); }, "noise at a frequency off the grid");

  // the largest density in a band: grid points and log-log ends
  meas::NoiseMax M = meas::noise_max(raw, 1e6, 1e7);
  near(M.density, std::sqrt(34.0), 1e-9, "noise max over 1..10 MHz");
  near(M.freq_hz, 1e6, 1e-3, "noise max at 1 MHz");
  double d1 = std::sqrt(34.0), d2 = std::sqrt(1 + 4 + 0.25 + 1 + 4);
  M = meas::noise_max(raw, 2e6, 1e7);
  near(M.density, d1 * std::pow(d2 / d1, std::log10(2.0)), 1e-9, "noise max from 2 MHz, log-log");
  near(M.freq_hz, 2e6, 1e-3, "noise max at the band's low end");
  // rising spectrum: the high end wins
  NoiseCase up;
  up.b = {1, 4, 40};
  meas::NoiseRaw rup = noise_of(raw_of(up.names(), up.cols()));
  M = meas::noise_max(rup, 1e6, 1e7);
  near(M.freq_hz, 1e7, 1e-3, "noise max of a rising spectrum at the high end");
  near(M.density, std::sqrt(1 + 4 + 1600 + 1 + 4.0), 1e-9, "noise max of a rising spectrum");
  M = meas::noise_max(raw, 1e3, 1e7);
  near(M.freq_hz, 1e3, 1e-6, "noise max over the whole sweep at 1 kHz");
  throws([&] { meas::noise_max(raw, 1e6, 2e7); }, "noise band past the sweep");
  throws([&] { meas::noise_max(raw, 1e7, 1e6); }, "noise band reversed");

  // sources that don't add up to the total, or none
  throws([&] { meas::noise_at(noise_of(raw_of(nc.names(), nc.cols(1.2))), 1e6); }, "noise: parts short of the total");
  throws([&] { meas::noise_at(noise_of(raw_of(nc.names(), nc.cols(0.5))), 1e6); }, "noise: parts over the total");
  {
    std::vector<std::string> n{"frequency", "onoise_spectrum"};
    throws([&] { meas::noise_at(noise_of(raw_of(n, {{1e6}, {1.0}})), 1e6); }, "noise: no sources (no ptspersum)");
    std::vector<std::string> n2{"frequency", "onoise.m.x1.msky130_fd_pr__nfet_01v8"};
    throws([&] { meas::noise_at(noise_of(raw_of(n2, {{1e6}, {1.0}})), 1e6); }, "noise: no onoise_spectrum");
  }

  // garbled files
  std::string good = raw_of(nc.names(), nc.cols());
  throws([&] { noise_of(raw_of(nc.names(), nc.cols(), "complex")); }, "noise: complex plot");
  throws([&] { noise_of(good.substr(0, good.rfind('\t'))); }, "noise: file cut short");
  throws([&] { noise_of(good + " 9\n"); }, "noise: numbers left over");
  {
    std::string g = good;
    g.replace(g.find("No. Points: 3"), 13, "No. Points: 4");
    throws([&] { noise_of(g); }, "noise: point count wrong");
    g = good;
    size_t k = g.find("Values:\n") + 8;
    k = g.find('\n', k) + 1;
    g.insert(k + 1, "x");
    throws([&] { noise_of(g); }, "noise: a garbled number");
    g = good;
    g.replace(g.find("\t1\tinoise_spectrum"), 2, "\t7");
    throws([&] { noise_of(g); }, "noise: variables out of order");
    g = good;
    g.replace(g.find("\t0\tfrequency"), 11, "\t0\ttime");
    throws([&] { noise_of(g); }, "noise: not a frequency sweep");
    throws([&] { noise_of("Title: x\n"); }, "noise: no Variables");
  }
  {
    NoiseCase bad;
    bad.b = {1, -4, 0.5};
    std::vector<std::vector<double>> c = bad.cols();
    throws([&] { noise_of(raw_of(bad.names(), c)); }, "noise: a negative density");
    c = nc.cols();
    c[5][1] = NAN;
    throws([&] { noise_of(raw_of(nc.names(), c)); }, "noise: a NaN density");
    c = nc.cols();
    c[0][2] = 1e5;
    throws([&] { noise_of(raw_of(nc.names(), c)); }, "noise: frequency falls");
  }

  // command line
  std::string rf = write_text("noise.raw", good);
  Run r = cli("noise " + rf + " --at 1meg,1k --band 2meg:10meg --scale 800e6 --shares 2");
  check(r.rc == 0, "cli noise runs: " + r.err);
  near(fig(r, "density_1meg"), 800e6 * std::sqrt(34.0), 1, "cli noise density scaled");
  near(fig(r, "input_1meg"), 2 * std::sqrt(34.0), 1e-9, "cli noise input density not scaled");
  near(fig(r, "share_1meg_xvco.xmb_pct"), 100.0 * 16 / 34, 1e-6, "cli noise first share");
  near(fig(r, "share_1meg_xvco.xma_flicker_pct"), 100.0 * 9 / 34, 1e-6, "cli noise first 1/f share");
  check(r.fig.count("share_1meg_xvco.xr_pct") == 0, "cli noise: only --shares 2 shares");
  near(fig(r, "share_1k_xvco.xma_pct"), 100.0 * 904 / 910, 1e-6, "cli noise share at 1k");
  near(fig(r, "band_max"), 800e6 * d1 * std::pow(d2 / d1, std::log10(2.0)), 1, "cli noise band max");
  near(fig(r, "band_max_hz"), 2e6, 1e-3, "cli noise band max frequency");
  cli_fails("noise " + rf, "cli noise without --at or --band");
  cli_fails("noise " + rf + " --at 3meg", "cli noise at a frequency off the grid");
  cli_fails("noise " + rf + " --at 1meg,1meg", "cli noise: a frequency twice");
  cli_fails("noise " + rf + " --band 1meg", "cli noise: band without HI");
  cli_fails("noise " + rf + " --at 1meg --scale -1", "cli noise: negative scale");
  cli_fails("noise " + tmpdir + "/none.raw --at 1meg", "cli noise: missing file");
  cli_fails("noise " + write_text("bad.raw", good.substr(0, good.size() / 2)) + " --at 1meg", "cli noise: garbled file");
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    std::fprintf(stderr, "usage: test_meas PATH_TO_MEAS\n");
    return 2;
  }
  meas_bin = argv[1];
  const char* tmp = std::getenv("TMPDIR");
  std::string tmpl = std::string(tmp && *tmp ? tmp : "/tmp") + "/meas-test-XXXXXX";
  std::vector<char> buf(tmpl.begin(), tmpl.end());
  buf.push_back('\0');
  if (!mkdtemp(buf.data())) {
    std::fprintf(stderr, "test_meas: cannot make a temporary folder\n");
    return 2;
  }
  tmpdir = buf.data();
  struct {
    const char* name;
    void (*fn)();
  } groups[] = {{"read", test_read},   {"edges/freq", test_edges_freq}, {"R9", test_r9},
                {"duty", test_duty},   {"phase", test_phase},           {"lock", test_lock},
                {"spur", test_spur},   {"tuning", test_tuning},         {"command line", test_cli},
                {"value", test_value}, {"mean", test_mean},             {"count", test_count},
                {"command line: mean, value, count", test_cli_levels},
                {"trim", test_trim},   {"lockpoint", test_lockpoint},   {"fit", test_fit},
                {"range", test_range}, {"command line: trim, lockpoint, fit, range", test_cli_calibration},
                {"noise", test_noise}};
  for (auto& g : groups) {
    try {
      g.fn();
    } catch (const std::exception& e) {
      check(false, std::string(g.name) + ": unexpected exception: " + e.what());
    }
  }
  std::filesystem::remove_all(tmpdir);
  std::printf("%d passed, %d failed\n", passed, failed);
  return failed ? 1 : 0;
}
