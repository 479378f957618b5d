// ----------------------------------------------------------------------------
// test_logic_bench.cpp  Known answers for the logic bench's functions
// ----------------------------------------------------------------------------
#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "checks.hpp"
#include "ctrl.hpp"
#include "fit.hpp"
#include "logic_bench.hpp"
#include "pumpfit.hpp"
#include "vcofit.hpp"

using namespace logicbench;
using loopsim::FitDir;

namespace {

using checks::check;
using checks::near;

template <class F>
void throws(F f, const std::string& what) {
  checks::throws<loopsim::Error>(f, what);
}

// geometric bands: f = 1100 MHz 0.96^band (1 + (v - 0.9)), no drift
FitDir synthetic(double f0) {
  FitDir f;
  loopsim::Params& p = f.p;
  p.corner = "tt";
  p.vdd_v = 1.8;
  p.temp_c = 27;
  p.fref_hz = 25e6;
  p.vl_v = 0.576;
  p.vmid_v = 0.9;
  p.vh_v = 1.224;
  p.above_rise_v = 1.2357;
  p.above_fall_v = 1.2127;
  p.below_fall_v = 0.5641;
  p.below_rise_v = 0.5884;
  p.comp_delay_s = 1e-6;
  p.pfd_reset_s = 250e-12;
  p.pfd_offset_s = 0;
  p.precharge_tau_s = 1e-7;
  p.vco_start_tau_s = 8e-6;
  p.vco_step_tau_s = 20e-9;
  for (double t : loopsim::kGridTemps)
    for (int b : loopsim::kGridBands)
      for (double fr : loopsim::kVcoFracsRequired) {
        loopsim::GainRow g;
        g.corner = "tt";
        g.temp_c = t;
        g.band = b;
        g.frac = fr;
        g.vctrl_v = fr * 1.8;
        g.freq_hz = f0 * std::pow(0.96, b) * (1 + (g.vctrl_v - 0.9));
        g.irp_a = 5e-6 + 3e-6 * (g.vctrl_v - 0.9);
        f.vco.push_back(g);
      }
  for (double t : loopsim::kPumpTemps)
    for (int code = 0; code < 32; ++code)
      for (double fr : loopsim::kPumpFracs)
        for (double ir : {2e-6, 6e-6, 12e-6}) {
          loopsim::PumpRow r;
          r.corner = "tt";
          r.temp_c = t;
          r.code = code;
          r.frac = fr;
          r.ir_up_a = r.ir_dn_a = ir;
          r.iup_a = r.idn_a = ir * (code + 1) / 4;
          f.pump.push_back(r);
        }
  for (double t : loopsim::kPumpTemps) {
    loopsim::FilterRow r;
    r.corner = "tt";
    r.temp_c = t;
    r.r2 = 9396.1;
    r.c1 = 132.06e-12;
    r.c2 = 5.3212e-12;
    r.r3 = 31252.7;
    r.c3 = 1.0613e-12;
    f.filter.push_back(r);
  }
  return f;
}

int status_of(const std::string& cmd) {
  const int s = std::system(cmd.c_str());
  return WIFEXITED(s) ? WEXITSTATUS(s) : -1;
}

std::string slurp(const std::string& path) {
  std::ifstream in(path);
  std::stringstream s;
  s << in.rdbuf();
  return s.str();
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 3) {
    std::fprintf(stderr, "usage: test_logic_bench LOGIC_BENCH FIT_DIR\n");
    return 2;
  }
  const std::string bench = argv[1], fit_dir = argv[2];
  std::string here = argv[0];
  here = here.substr(0, here.find_last_of('/') + 1);

  // report: counts and lines, a failure first or last
  {
    Report a;
    a.add("one", true, "x", "x");
    a.add("two", false, "1", "2");
    a.add("three", true, "y", "y");
    check(a.failures() == 1 && a.checks().size() == 3, "report: 1 failure of 3");
    const std::string t = a.text();
    check(t.find("check two fail: expected 1; seen 2\n") != std::string::npos, "report: the failing line");
    check(t.find("check one pass: expected x; seen x\n") != std::string::npos, "report: a passing line");
    check(t.find("failures = 1\nchecks = 3\n") != std::string::npos, "report: the totals last");
    Report b;
    b.add("two", false, "1", "2");
    b.add("one", true, "x", "x");
    check(b.failures() == 1, "report: a failure first");
    Report c;
    check(c.failures() == 0 && c.text() == "failures = 0\nchecks = 0\n", "report: empty");
  }

  // counts: 800 MHz at N 32 is 256 in 256 cycles, 400 MHz 128
  near(exact_count(800e6, 32, 25e6, 256), 256, 1e-9, "count 800 MHz N 32");
  near(exact_count(400e6, 32, 25e6, 256), 128, 1e-9, "count 400 MHz N 32");
  near(exact_count(600e6, 24, 25e6, 32), 32, 1e-9, "count 600 MHz N 24 over 32");
  throws([] { exact_count(0, 32, 25e6, 256); }, "count at 0 Hz");
  throws([] { exact_count(800e6, 0, 25e6, 256); }, "count at N 0");

  // search outcome on geometric bands, at Vmid 1100 MHz 0.96^b
  {
    const FitDir f = synthetic(1100e6);
    const loopsim::VcoFit vco(f.vco);
    // N 29: 725 MHz; band 10 runs 1.0087x, band 11 0.9684x (under 31/32)
    const SearchOutcome a = search_outcome(vco, f.p, 29, 42.5);
    check(a.nominal == 10 && a.bands == std::set<int>{10}, "search N 29: band 10 alone, nominal " +
                                                               std::to_string(a.nominal));
    // N 24: 600 MHz; band 14 1.035x, band 15 0.994x (may read 32)
    const SearchOutcome b = search_outcome(vco, f.p, 24, 42.5);
    check(b.nominal == 14 && b.bands == std::set<int>{14, 15}, "search N 24: bands 14, 15, nominal " +
                                                                   std::to_string(b.nominal));
    // N 16: 400 MHz is band 24.8; band 24 1.032x, band 25 0.991x
    const SearchOutcome c = search_outcome(vco, f.p, 16, 42.5);
    check(c.nominal == 24 && c.bands.count(24) && c.bands.count(25) && c.bands.size() == 2,
          "search N 16: bands 24, 25");
    // beyond every band: all trials dropped, or all kept
    const SearchOutcome d = search_outcome(vco, f.p, 32, 42.5);  // 800 MHz, band 7.8
    check(d.nominal == 7, "search N 32: band 7, got " + std::to_string(d.nominal));
    const loopsim::VcoFit slow(scaled_vco(f.vco, 0.5));
    check(search_outcome(slow, f.p, 32, 42.5).bands == std::set<int>{0}, "search, ring at half: band 0");
    const loopsim::VcoFit fast(scaled_vco(f.vco, 4.0));
    check(search_outcome(fast, f.p, 16, 42.5).bands == std::set<int>{31}, "search, ring at four times: band 31");
  }

  // scaled VCO
  {
    const FitDir f = synthetic(1100e6);
    const auto s = scaled_vco(f.vco, 0.5);
    check(s.size() == f.vco.size(), "scaled: same rows");
    near(s[1].freq_hz, 0.5 * f.vco[1].freq_hz, 1e-3, "scaled: half");
    near(s[1].irp_a, f.vco[1].irp_a, 0, "scaled: IRP kept");
    throws([&] { scaled_vco(f.vco, 0); }, "scaled by 0");
  }

  // edge offsets: fixed, inside the limit, spread as asked
  {
    const double lim = 20e-12;
    const auto a = edge_offsets(7, 4000, lim, 0, true), b = edge_offsets(7, 4000, lim, 0, true);
    const auto c = edge_offsets(8, 4000, lim, 0, true);
    check(a == b, "offsets: the same seed, the same edges");
    check(a != c, "offsets: another seed, other edges");
    double lo = 1, hi = -1, sum = 0;
    for (double x : a) {
      lo = std::min(lo, x);
      hi = std::max(hi, x);
      sum += x;
    }
    check(lo >= -lim && hi <= lim && lo < -0.99 * lim && hi > 0.99 * lim, "offsets: uniform over +-20 ps");
    near(sum / a.size(), 0, 0.05 * lim, "offsets: uniform mean");
    const auto g = edge_offsets(9, 20000, lim, 8e-12, false);
    double s2 = 0, m = 0;
    for (double x : g) m += x;
    m /= g.size();
    for (double x : g) s2 += (x - m) * (x - m);
    const double sd = std::sqrt(s2 / g.size());
    check(sd > 0.9 * 8e-12 && sd < 1.02 * 8e-12, "offsets: gaussian 8 ps clipped at 20, sd " + std::to_string(sd));
    bool in = true;
    for (double x : g) in = in && std::fabs(x) <= lim;
    check(in, "offsets: gaussian clipped at 20 ps");
    const auto z = edge_offsets(1, 10, lim, 0, false);
    check(z == std::vector<double>(10, 0.0), "offsets: sigma 0 is on the edge");
    throws([] { edge_offsets(1, -1, 20e-12, 0, true); }, "offsets: a negative count");
  }

  // slips, both signs
  check(slips({0, 1, 1, 0, -1, 0}) == 0, "slips: within one");
  check(slips({0, 1, 2}) == 1, "slips: one up");
  check(slips({0, -1, -2}) == 1, "slips: one down");
  check(slips({0, 1, 2, 3}) == 2, "slips: two up");
  check(slips({0, -1, -2, -3}) == 2, "slips: two down");
  check(slips({2, 0}) == 1, "slips: up then back within one");
  check(slips({}) == 0, "slips: none");

  // the bus on the synthetic loop: reset values, a write, a refused write
  {
    const FitDir f = synthetic(1100e6);
    const loopsim::VcoFit vco(f.vco);
    const loopsim::TablePump pump(f.pump);
    const loopsim::Model m{f, vco, pump};
    Rig g(m, [](double) { return 27.0; });
    check(g.read(loopsim::kNdiv) == 32, "bus: NDIV resets to 32");
    check(g.read(loopsim::kTrim) == 15, "bus: TRIM resets to 15");
    check(g.read(loopsim::kBand) == 16, "bus: BAND resets to 16");
    check(g.read(0x5) == 0x22 && g.read(0x6) == 0x01, "bus: K resets to 290");
    g.write(loopsim::kNdiv, 20);
    check(g.read(loopsim::kNdiv) == 20, "bus: NDIV 20 written");
    g.write(loopsim::kNdiv, 33);
    check(g.read(loopsim::kNdiv) == 20, "bus: NDIV 33 refused");
    check((g.read(loopsim::kStatus) & 0x10) != 0, "bus: cal_err after NDIV 33");
    g.write(loopsim::kStatus, 0x10);
    check((g.read(loopsim::kStatus) & 0x10) == 0, "bus: cal_err cleared");
    // a cold start at N 24 by the registers
    g.write(loopsim::kNdiv, 24);
    g.write(loopsim::kCtrl, 1);
    const long c0 = g.cycle();
    const bool locked = g.wait_state(loopsim::kLocked, 10000);
    check(locked, "bus: cold start at N 24 locks, after " + std::to_string(g.cycle() - c0) + " cycles");
    const int band = g.read(loopsim::kBand);
    check(band == 14 || band == 15, "bus: band 14 or 15 at N 24, got " + std::to_string(band));
    near(g.freq(250) / 600e6, 1, 1e-3, "bus: 600 MHz at N 24");
    const std::vector<int> s = g.states_since(0);
    check(s == std::vector<int>({0, 1, 2, 3, 4, 5, 6}), "bus: OFF BIAS VCO_ON SEARCH GAIN ACQUIRE LOCKED polled");
  }

  // the command: no fit, a missing fit, a garbled one fail
  {
    check(status_of(bench + " >/dev/null 2>&1") == 2, "command: no arguments");
    check(status_of(bench + " --fit " + here + "no-such-fit >/dev/null 2>&1") == 1, "command: a missing fit");
    const std::string bad = here + "test_logic_bench_fit";
    std::string cmd = "rm -rf " + bad + " && mkdir -p " + bad + " && cp " + fit_dir + "/* " + bad;
    check(status_of(cmd) == 0, "command: fit copied");
    std::string params = slurp(bad + "/params.txt");
    params += "garbled line here\n";
    std::ofstream(bad + "/params.txt") << params;
    check(status_of(bench + " --fit " + bad + " >/dev/null 2>&1") == 1, "command: a garbled fit");
    std::ofstream(bad + "/vco.csv") << "corner,temp_c,band\n";
    check(status_of(bench + " --fit " + bad + " >/dev/null 2>&1") == 1, "command: a short VCO table");
    status_of("rm -rf " + bad);
  }

  return checks::summary("test_logic_bench");
}
