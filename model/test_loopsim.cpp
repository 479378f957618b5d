// ----------------------------------------------------------------------------
// test_loopsim.cpp  Known answers for the event-driven loop model
// ----------------------------------------------------------------------------
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "cases.hpp"
#include "checks.hpp"
#include "ctrl.hpp"
#include "filter.hpp"
#include "fit.hpp"
#include "loopcalc.hpp"
#include "loopsim.hpp"
#include "pumpfit.hpp"
#include "sweep.hpp"
#include "vcofit.hpp"

using namespace loopsim;

namespace {

using checks::check;
using checks::near;

template <class F>
void throws(F f, const std::string& what) {
  checks::throws<loopcalc::Error>(f, what);
}

// ---- a synthetic corner

// f(band, v) = f0 r^band (1 + kf (v - 0.9)), no temperature drift unless
// drift_per_c: then f scales by exp(-drift_per_c (T - 42.5))
// kc adds kc (v - 0.9)^3 over Vmid to the tuning line (the gain rising
// toward VH); kf_per_c and kf_per_band turn kf with T and with the band
struct Synth {
  double f0 = 1100e6, ratio = 0.96, kf = 1.0, drift_per_c = 0;
  double kc = 0, kf_per_c = 0, kf_per_band = 0;
  double irp_mid = 5e-6, irp_slope = 3e-6;  // A, A/V
  double up = 1.0, dn = 1.0;                // pump scales
  bool matched_15 = false;                  // code 15 matched whatever up, dn
  std::vector<double> fracs{kVcoFracsRequired, kVcoFracsRequired + 3};  // VCO levels
};

FitDir synthetic(const Synth& s) {
  FitDir f;
  Params& p = f.p;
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
  p.vco_step_tau_s = 0;
  for (double t : kGridTemps)
    for (int b : kGridBands)
      for (double fr : s.fracs) {
        GainRow g;
        g.corner = "tt";
        g.temp_c = t;
        g.band = b;
        g.frac = fr;
        g.vctrl_v = fr * 1.8;
        const double x = g.vctrl_v - 0.9, kf = s.kf * (1 + s.kf_per_c * (t - 42.5)) * (1 + s.kf_per_band * (b - 16));
        const double cube = x > 0 ? s.kc * x * x * x : 0;
        g.freq_hz = s.f0 * std::pow(s.ratio, b) * (1 + kf * x + cube) * std::exp(-s.drift_per_c * (t - 42.5));
        g.irp_a = s.irp_mid + s.irp_slope * (g.vctrl_v - 0.9);
        f.vco.push_back(g);
      }
  for (double t : kPumpTemps)
    for (int code = 0; code < 32; ++code)
      for (double fr : kPumpFracs)
        for (double ir : {2e-6, 6e-6, 12e-6}) {
          PumpRow r;
          r.corner = "tt";
          r.temp_c = t;
          r.code = code;
          r.frac = fr;
          r.ir_up_a = r.ir_dn_a = ir;
          const bool m = s.matched_15 && code == 15;
          r.iup_a = ir * (code + 1) / 4 * (m ? 1.0 : s.up);
          r.idn_a = ir * (code + 1) / 4 * (m ? 1.0 : s.dn);
          f.pump.push_back(r);
        }
  for (double t : kPumpTemps) {
    FilterRow r;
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

class Fixed : public Controller {
 public:
  explicit Fixed(const Controls& c) : c(c) {}
  void ref_edge(double, bool, bool, bool, Controls& out) override { out = c; }
  void fb_edge(double, Controls& out) override { out = c; }
  Controls c;
};

class NoPump : public PumpModel {
 public:
  PumpCurrents at(int, double, double, double) const override { return {0, 0}; }
};

// the pump's sign swapped: UP draws, DN sources (a test part only)
class SwappedPump : public PumpModel {
 public:
  explicit SwappedPump(const PumpModel& p) : p_(p) {}
  PumpCurrents at(int code, double ir, double frac, double t) const override {
    const PumpCurrents c = p_.at(code, ir, frac, t);
    return {-c.up_a, -c.dn_a};
  }

 private:
  const PumpModel& p_;
};

Controls fixed_controls(int n, int band, int trim) {
  Controls c;
  c.en = c.rstb = true;
  c.pre = false;
  c.p = n >> 2;
  c.s = n & 3;
  c.band = band;
  c.trim = trim;
  return c;
}

// ---- filter

void test_filter() {
  const FilterValues v{9396.1, 132.06e-12, 5.3212e-12, 31252.7, 1.0613e-12};
  const Filter fl(v);
  const State x0{0.80, 1.05, 0.92};
  const double i = 20e-6, t = 300e-9;
  // RK4 at 0.01 ps
  auto rate = [&](const State& x) {
    const double a = (x[1] - x[0]) / v.r2, b = (x[1] - x[2]) / v.r3;
    return State{a / v.c1, (i - a - b) / v.c2, b / v.c3};
  };
  State x = x0;
  const int steps = 30000;
  const double h = t / steps;
  for (int k = 0; k < steps; ++k) {
    auto add = [](const State& a, const State& d, double s) {
      return State{a[0] + s * d[0], a[1] + s * d[1], a[2] + s * d[2]};
    };
    const State k1 = rate(x), k2 = rate(add(x, k1, h / 2)), k3 = rate(add(x, k2, h / 2)), k4 = rate(add(x, k3, h));
    for (int j = 0; j < 3; ++j) x[j] += h / 6 * (k1[j] + 2 * k2[j] + 2 * k3[j] + k4[j]);
  }
  const State e = fl.step(x0, i, t);
  near(e[0], x[0], 1e-9, "filter: v1 after 300 ns at 20 uA against RK4");
  near(e[1], x[1], 1e-9, "filter: vA after 300 ns at 20 uA against RK4");
  near(e[2], x[2], 1e-9, "filter: vB after 300 ns at 20 uA against RK4");
  // the charge moves only with the pump: i t
  const double q0 = v.c1 * x0[0] + v.c2 * x0[1] + v.c3 * x0[2];
  const double q1 = v.c1 * e[0] + v.c2 * e[1] + v.c3 * e[2];
  near((q1 - q0) / (i * t), 1.0, 1e-9, "filter: charge gained over i t");
  check(fl.mu(0) == 0 && fl.mu(1) > 0 && fl.mu(2) > 0, "filter: one zero mode, two decaying");
  // the trace is the step's node B at every time
  const Trace tr = fl.trace(x0, i, 2);
  for (double s : {0.0, 1e-9, 37e-9, 300e-9}) near(tr.at(s), fl.step(x0, i, s)[2], 1e-12, "filter: trace at " + std::to_string(s));
  // at rest with no current: nothing moves; a step's sign follows i
  const State rest = fl.step({0.9, 0.9, 0.9}, 0, 1e-6);
  near(rest[2], 0.9, 1e-12, "filter: at rest stays");
  check(fl.step({0.9, 0.9, 0.9}, 1e-6, 1e-8)[1] > 0.9, "filter: current in raises node A");
  // precharge: e^-1 of the way after tau
  const State p = Filter::precharge({0, 0.5, 1.2}, 0.9, 1e-7, 1e-7);
  near(p[2], 0.9 + 0.3 * std::exp(-1.0), 1e-12, "filter: precharge after one tau");
  near(Filter::precharge_trace({0, 0.5, 1.2}, 0.9, 1e-7, 2).at(1e-7), p[2], 1e-12, "filter: precharge trace");
}

// ---- VCO fit

void test_vcofit() {
  Synth s;
  s.drift_per_c = 4e-4;
  s.kf = 1.0;
  const FitDir f = synthetic(s);
  // curvature at one point, so the parabola is tested too
  FitDir g = f;
  for (auto& r : g.vco)
    if (r.band == 8 && r.frac == 0.50) r.freq_hz *= 1.01;
  const VcoFit vco(g.vco);
  for (const auto& r : g.vco) {
    const Curve c = vco.curve(r.band, r.temp_c);
    near(c.freq(r.vctrl_v) / r.freq_hz, 1.0, 1e-12,
         "vco fit: grid point band " + std::to_string(r.band) + " at " + std::to_string(r.temp_c) + " C, frac " +
             std::to_string(r.frac));
    near(c.irp_at(r.vctrl_v) / r.irp_a, 1.0, 1e-12, "vco fit: IRP at a grid point");
  }
  // ln f linear in band: band 20 is the geometric mean of 16 and 24
  const double f20 = vco.curve(20, 42.5).freq(0.9);
  near(f20 / std::sqrt(vco.curve(16, 42.5).freq(0.9) * vco.curve(24, 42.5).freq(0.9)), 1.0, 1e-12,
       "vco fit: band 20 between 16 and 24");
  // temperature: ln f linear in T, so the quadratic through three is exact
  near(vco.curve(16, 0).freq(0.9) / (s.f0 * std::pow(s.ratio, 16) * std::exp(-s.drift_per_c * (0 - 42.5))), 1.0, 1e-12,
       "vco fit: 0 C between the grid temperatures");
  // value and slope continuous at the window's ends; f keeps rising outside
  const Curve c = vco.curve(16, 42.5);
  for (int end = 0; end < 3; end += 2) {
    const double v = c.v[end], d = 1e-9;
    near(c.freq(v + d) / c.freq(v - d), 1.0, 1e-8, "vco fit: f continuous at an end");
    near(c.slope(v + d) / c.slope(v - d), 1.0, 1e-6, "vco fit: slope continuous at an end");
  }
  check(c.freq(0.3) < c.freq(0.576) && c.freq(0.3) > 0 && c.freq(1.6) > c.freq(1.224), "vco fit: monotone outside");
  // I_sum = 12 IRP = I_fix + v / Rd
  near(c.rd_ohm, 1 / (12 * s.irp_slope), 1e-6, "vco fit: Rd from the IRP chord");
  near(c.ifix_a, 12 * (s.irp_mid - 0.9 * s.irp_slope), 1e-15, "vco fit: I_fix from the IRP chord");
  // lock point and Kvco
  const double v = c.lock_point(c.freq(1.0));
  near(v, 1.0, 1e-9, "vco fit: lock point");
  throws([&] { vco.curve(32, 42.5); }, "vco fit: band 32");
  throws([&] { vco.curve(8, 200); }, "vco fit: 200 C");
}

// ---- grid bands: any set with 0 and 31, three or more

std::vector<GainRow> only_bands(const std::vector<GainRow>& rows, std::initializer_list<int> keep) {
  std::vector<GainRow> out;
  for (const auto& r : rows)
    for (int b : keep)
      if (r.band == b) out.push_back(r);
  return out;
}

void test_grid_bands() {
  Synth s;
  s.drift_per_c = 4e-4;
  FitDir f = synthetic(s);
  for (auto& r : f.vco)  // curvature, so a wrong band's row shows
    if (r.band == 16) r.freq_hz *= 1.02;
  // bands 0, 16, 31: every grid point back, band 8 the geometric mean
  FitDir three = f;
  three.vco = only_bands(f.vco, {31, 0, 16});
  check(grid_bands(three.vco) == std::vector<int>{0, 16, 31}, "grid bands: 0, 16, 31 found, rising");
  check_fit(three);
  const VcoFit vco(three.vco);
  check(vco.band_min() == 0 && vco.band_max() == 31, "grid bands: ends 0 and 31");
  for (const auto& r : three.vco)
    near(vco.curve(r.band, r.temp_c).freq(r.vctrl_v) / r.freq_hz, 1.0, 1e-12,
         "grid bands: 3-band point band " + std::to_string(r.band) + " at " + std::to_string(r.temp_c) + " C");
  const double f8 = vco.curve(8, -40).freq(0.9);
  near(f8 / std::sqrt(vco.curve(0, -40).freq(0.9) * vco.curve(16, -40).freq(0.9)), 1.0, 1e-12,
       "grid bands: band 8 between 0 and 16");
  const double f24 = vco.curve(24, 125).freq(1.224);
  near(f24 / std::sqrt(vco.curve(16, 125).freq(1.224) * vco.curve(31, 125).freq(1.224)) /
           std::pow(vco.curve(31, 125).freq(1.224) / vco.curve(16, 125).freq(1.224), (24 - 23.5) / 15.0),
       1.0, 1e-12, "grid bands: band 24 at 8/15 of 16 to 31");
  // the same fit from the five-band grid at its shared points
  const VcoFit five(f.vco);
  for (const auto& r : three.vco)
    near(five.curve(r.band, r.temp_c).freq(r.vctrl_v) / vco.curve(r.band, r.temp_c).freq(r.vctrl_v), 1.0, 1e-12,
         "grid bands: 3 and 5 bands agree at a shared point");
  // failures: no band 31, no band 0, two bands, a band short of a temperature
  FitDir bad = f;
  bad.vco = only_bands(f.vco, {0, 8, 16, 24});
  throws([&] { check_fit(bad); }, "grid bands: no band 31");
  throws([&] { VcoFit v(bad.vco); }, "grid bands: VcoFit without band 31");
  bad.vco = only_bands(f.vco, {8, 16, 31});
  throws([&] { check_fit(bad); }, "grid bands: no band 0");
  bad.vco = only_bands(f.vco, {0, 31});
  throws([&] { check_fit(bad); }, "grid bands: two bands");
  throws([&] { VcoFit v(bad.vco); }, "grid bands: VcoFit on two bands");
  bad = three;
  bad.vco.erase(std::remove_if(bad.vco.begin(), bad.vco.end(),
                               [](const GainRow& r) { return r.band == 16 && r.temp_c == 42.5 && r.frac == 0.68; }),
                bad.vco.end());
  throws([&] { check_fit(bad); }, "grid bands: band 16 short at 42.5 C, VH");
  bad = three;
  bad.vco[0].band = 32;
  throws([&] { check_fit(bad); }, "grid bands: band 32");
}

// ---- the monotone cubic (PCHIP) and the VCO's levels

// the slope of the parabola through three points: the three-level law
// before the cubic, the reference for what a three-level fit keeps
double para3_slope(const std::vector<double>& x, const std::vector<double>& y, double t) {
  return y[0] * (2 * t - x[1] - x[2]) / ((x[0] - x[1]) * (x[0] - x[2])) +
         y[1] * (2 * t - x[0] - x[2]) / ((x[1] - x[0]) * (x[1] - x[2])) +
         y[2] * (2 * t - x[0] - x[1]) / ((x[2] - x[0]) * (x[2] - x[1]));
}

// f of the synthetic tuning line, 1 + x + kc x^3 over Vmid with x = v - 0.9,
// and its slope
double tune(double v, double kc) { const double x = v - 0.9; return 1 + x + (x > 0 ? kc * x * x * x : 0); }
double tune_slope(double v, double kc) { const double x = v - 0.9; return 1 + (x > 0 ? 3 * kc * x * x : 0); }

const std::vector<double> kLevels5{0.576, 0.9, 1.116, 1.224, 1.26};  // 0.32 .. 0.70 of 1.8 V

void test_pchip() {
  // straight data: the chords themselves, everywhere
  {
    std::vector<double> y;
    for (double x : kLevels5) y.push_back(3 + 2 * x);
    const std::vector<double> d = pchip_slopes(kLevels5, y);
    for (double s : d) near(s, 2, 1e-12, "pchip: a straight line's slope at a level");
    for (double t : {0.6, 0.8, 1.0, 1.2, 1.25}) near(hermite(kLevels5, y, d, t), 3 + 2 * t, 1e-12, "pchip: a straight line's value");
  }
  // the cubic tuning line through five levels: values, slope continuity,
  // monotone, no overshoot between levels
  const double kc = 1.5;
  std::vector<double> y;
  for (double x : kLevels5) y.push_back(tune(x, kc));
  const std::vector<double> d = pchip_slopes(kLevels5, y);
  for (size_t k = 0; k < kLevels5.size(); ++k) {
    near(hermite(kLevels5, y, d, kLevels5[k]), y[k], 1e-12, "pchip: through level " + std::to_string(k));
    near(hermite_slope(kLevels5, y, d, kLevels5[k]), d[k], 1e-9, "pchip: slope at level " + std::to_string(k));
    if (k == 0 || k + 1 == kLevels5.size()) continue;
    const double e = 1e-9, v = kLevels5[k];
    near(hermite(kLevels5, y, d, v + e), hermite(kLevels5, y, d, v - e), 1e-8, "pchip: value continuous at level " + std::to_string(k));
    near(hermite_slope(kLevels5, y, d, v + e), hermite_slope(kLevels5, y, d, v - e), 1e-6,
         "pchip: slope continuous at level " + std::to_string(k));
  }
  bool rising = true, inside = true;
  double last = -INFINITY;
  for (int i = 0; i <= 2000; ++i) {
    const double t = kLevels5.front() + (kLevels5.back() - kLevels5.front()) * i / 2000;
    const double h = hermite(kLevels5, y, d, t);
    rising = rising && h > last && hermite_slope(kLevels5, y, d, t) >= 0;
    last = h;
    size_t k = 0;
    while (k + 2 < kLevels5.size() && t >= kLevels5[k + 1]) ++k;
    inside = inside && h >= y[k] - 1e-12 && h <= y[k + 1] + 1e-12;
  }
  check(rising, "pchip: rising data give a rising curve, slope never negative");
  check(inside, "pchip: each segment within its two levels' values");
  // the slope follows the measured points near VH: within 5 % of the
  // line's own where the parabola through VL, Vmid and VH is 15 % off
  const std::vector<double> x3{0.576, 0.9, 1.224};
  const std::vector<double> y3{tune(0.576, kc), tune(0.9, kc), tune(1.224, kc)};
  for (double v : {1.224, 1.2357}) {
    const double truth = tune_slope(v, kc), cubic = hermite_slope(kLevels5, y, d, v), para = para3_slope(x3, y3, v);
    check(std::fabs(cubic / truth - 1) < 0.05, "pchip: five levels' slope at " + std::to_string(v) + " V within 5 % (" +
                                                   std::to_string(cubic) + " against " + std::to_string(truth) + ")");
    check(std::fabs(para / truth - 1) > 0.15, "pchip: the three-level parabola's slope at " + std::to_string(v) +
                                                  " V more than 15 % off (" + std::to_string(para) + ")");
  }
  // data that turn: flat where two levels are equal, held between the data
  {
    const std::vector<double> x{0, 1, 2, 3, 4}, z{0, 1, 1, 0.5, 2};
    const std::vector<double> dz = pchip_slopes(x, z);
    check(dz[1] == 0 && dz[2] == 0 && dz[3] == 0, "pchip: slope 0 where the chords are 0 or differ in sign");
    bool flat = true, held = true;
    for (int i = 0; i <= 400; ++i) {
      const double t = 4.0 * i / 400, h = hermite(x, z, dz, t);
      if (t >= 1 && t <= 2) flat = flat && std::fabs(h - 1) < 1e-12;
      if (t >= 2 && t <= 3) held = held && h <= 1 + 1e-12 && h >= 0.5 - 1e-12;
    }
    check(flat, "pchip: flat between two equal levels");
    check(held, "pchip: no overshoot where the data fall");
  }
  throws([] { pchip_slopes({0, 1}, {0, 1}); }, "pchip: two points");
  throws([] { pchip_slopes({0, 1, 1}, {0, 1, 2}); }, "pchip: x repeated");
}

// a three-level curve keeps the parabola's end slopes, and so the whole
// law outside VL..VH, Rd and I_fix; inside, between the levels, the cubic
// is not the parabola
void three_level_kept(const Curve& c, const std::string& tag) {
  check(c.v.size() == 3, tag + ": three levels");
  if (c.v.size() != 3) return;
  const double s0 = para3_slope(c.v, c.f, c.v[0]), s2 = para3_slope(c.v, c.f, c.v[2]);
  near(c.slope(c.v[0]) / s0, 1, 1e-9, tag + ": slope at VL as the parabola's");
  near(c.slope(c.v[2]) / s2, 1, 1e-9, tag + ": slope at VH as the parabola's");
  const double di = 12 * (c.irp[2] - c.irp[0]) / (c.v[2] - c.v[0]);
  near(c.rd_ohm * di, 1, 1e-12, tag + ": Rd from the chord of IRP");
  near(c.ifix_a / (12 * c.irp[0] - c.v[0] * di), 1, 1e-12, tag + ": I_fix from the chord");
  const double isum0 = c.ifix_a + c.v[0] / c.rd_ohm, isum2 = c.ifix_a + c.v[2] / c.rd_ohm;
  const double g0 = s0 * isum0 / (c.f[0] * di), g2 = s2 * isum2 / (c.f[2] * di);
  near(c.gamma_lo / g0, 1, 1e-9, tag + ": gamma at VL");
  near(c.gamma_hi / g2, 1, 1e-9, tag + ": gamma at VH");
  for (double dv : {0.02, 0.1}) {
    const double lo = c.v[0] - dv, hi = c.v[2] + dv;
    near(c.freq(lo) / (c.f[0] * std::pow((c.ifix_a + lo / c.rd_ohm) / isum0, g0)), 1, 1e-9, tag + ": f under VL");
    near(c.freq(hi) / (c.f[2] * std::pow((c.ifix_a + hi / c.rd_ohm) / isum2, g2)), 1, 1e-9, tag + ": f over VH");
    near(c.irp_at(hi) * 12 / (c.ifix_a + hi / c.rd_ohm), 1, 1e-12, tag + ": IRP over VH on the chord");
    near(c.irp_at(lo) * 12 / (c.ifix_a + lo / c.rd_ohm), 1, 1e-12, tag + ": IRP under VL on the chord");
  }
  for (int k = 0; k < 3; ++k) near(c.freq(c.v[k]) / c.f[k], 1, 1e-12, tag + ": through each level");
}

void test_vco_levels() {
  // three levels: the synthetic corner with curvature, and the committed fit
  {
    Synth s;
    s.kc = 1.5;
    s.drift_per_c = 4e-4;
    const VcoFit vco(synthetic(s).vco);
    check(vco.fracs().size() == 3, "levels: a three-level grid reads three");
    for (double t : kGridTemps)
      for (double b : {0.0, 8.0, 11.5, 31.0}) three_level_kept(vco.curve(b, t), "levels: synthetic three-level curve");
  }
  try {
    const FitDir tt = read_fit("../tests/cases/fit-tt");
    const VcoFit vco(tt.vco);
    for (double t : grid_temps(tt.vco))
      for (int b : grid_bands(tt.vco)) three_level_kept(vco.curve(b, t), "levels: fit-tt, band " + std::to_string(b));
  } catch (const std::exception& e) {
    check(false, std::string("levels: tests/cases/fit-tt (run from model/): ") + e.what());
  }
  // five levels
  Synth s;
  s.kc = 1.5;
  s.drift_per_c = 4e-4;
  s.irp_slope = 3e-6;
  s.fracs.assign(kVcoFracs, kVcoFracs + 5);
  const FitDir f = synthetic(s);
  check_fit(f);
  const VcoFit vco(f.vco);
  check(vco.fracs().size() == 5, "levels: five read");
  for (const auto& r : f.vco) {
    const Curve c = vco.curve(r.band, r.temp_c);
    near(c.freq(r.vctrl_v) / r.freq_hz, 1, 1e-12, "levels: five-level grid point back");
    near(c.irp_at(r.vctrl_v) / r.irp_a, 1, 1e-12, "levels: five-level IRP back");
  }
  const Curve c = vco.curve(20, 42.5);
  check(c.k_vl == 0 && c.k_vh == 3 && std::fabs(c.vh() - 1.224) < 1e-12 && std::fabs(c.vl() - 0.576) < 1e-12,
        "levels: VL and VH found among five");
  // the outside law from 0.70 VDD: f, f', IRP continuous; the current's
  // slope the chord's over VL..VH
  for (double v : {c.v.front(), c.v.back()}) {
    const double e = 1e-9;
    near(c.freq(v + e) / c.freq(v - e), 1, 1e-8, "levels: f continuous at an end of five");
    near(c.slope(v + e) / c.slope(v - e), 1, 1e-6, "levels: slope continuous at an end of five");
    near(c.irp_at(v + e) / c.irp_at(v - e), 1, 1e-8, "levels: IRP continuous at an end of five");
  }
  near(12 * (c.irp_at(1.40) - c.irp_at(1.30)) / 0.1 * c.rd_ohm, 1, 1e-9, "levels: the current over 0.70 VDD on the chord's slope");
  near(c.rd_ohm * 12 * (c.irp[3] - c.irp[0]) / (c.v[3] - c.v[0]), 1, 1e-12, "levels: Rd the chord over VL..VH");
  check(c.freq(1.5) > c.freq(1.26) && c.freq(0.3) < c.freq(0.576) && c.freq(0.3) > 0, "levels: monotone outside five");
  // lock points: VL..VH for the window's users; past VH on request
  const double fx = 0.5 * (c.freq(1.224) + c.freq(1.2357));
  check(std::isnan(c.lock_point(fx)), "levels: lock_point(f) stays inside VL..VH");
  const double vx = c.lock_point(fx, f.p.below_fall_v, f.p.above_rise_v);
  check(vx > 1.224 && vx < 1.2357, "levels: lock_point(f, from, to) past VH, " + std::to_string(vx) + " V");
  near(c.freq(vx) / fx, 1, 1e-12, "levels: the lock point's frequency");
  const double fl = c.freq(0.5 * (0.576 + f.p.below_fall_v));
  const double vl = c.lock_point(fl, f.p.below_fall_v, f.p.above_rise_v);
  check(vl < 0.576 && vl > f.p.below_fall_v, "levels: a lock point under VL by the outside law, " + std::to_string(vl) + " V");
  check(std::isnan(c.lock_point(c.freq(1.25), f.p.below_fall_v, f.p.above_rise_v)), "levels: none past the rise");
  // refused: no Vmid; a level short of one band; a level that is not rising
  FitDir bad = f;
  bad.vco.erase(std::remove_if(bad.vco.begin(), bad.vco.end(), [](const GainRow& r) { return r.frac == 0.50; }),
                bad.vco.end());
  throws([&] { check_fit(bad); }, "levels: no Vmid");
  throws([&] { VcoFit v(bad.vco); }, "levels: VcoFit without Vmid");
  bad = f;
  bad.vco.erase(std::remove_if(bad.vco.begin(), bad.vco.end(),
                               [](const GainRow& r) { return r.frac == 0.62 && r.band == 16; }),
                bad.vco.end());
  throws([&] { check_fit(bad); }, "levels: 0.62 VDD missing at band 16");
  throws([&] { VcoFit v(bad.vco); }, "levels: VcoFit with 0.62 VDD missing at band 16");
  bad = f;
  for (auto& r : bad.vco)
    if (r.frac == 0.70 && r.band == 8 && r.temp_c == 125) r.freq_hz *= 0.9;
  throws([&] { VcoFit v(bad.vco); }, "levels: f falling from 0.68 to 0.70 VDD");
}

// ---- the sweep: lock range, trims

// the bands one search can reach when each count reads floor or floor + 1,
// every reading tried (32 choices)
std::set<int> searched_bands(const Model& m, long n, double t) {
  std::set<int> out;
  for (int up = 0; up < 32; ++up) {
    int band = 0, i = 0;
    for (int bit = 16; bit >= 1; bit >>= 1, ++i) {
      const double f = m.vco.curve(band | bit, t).freq(m.fit.p.vmid_v);
      const long c = loopcalc::gain_count(f, n, m.fit.p.fref_hz, 32) + ((up >> i) & 1);
      if (c >= 32) band |= bit;
    }
    out.insert(band);
  }
  return out;
}

void test_trim_span() {
  Synth s;
  s.kf_per_c = -1.5e-3;    // the gain falls as it heats: the ends' trims differ
  s.kf_per_band = -0.01;   // and with the band: N's band sets the trim
  s.drift_per_c = 4e-4;
  s.fracs.assign(kVcoFracs, kVcoFracs + 5);
  const FitDir f = synthetic(s);
  const VcoFit vco(f.vco);
  const TablePump pump(f.pump);
  const Model m{f, vco, pump};
  long reads = 0, two_bands = 0, turned = 0;
  int lo = 99, hi = -1;
  std::set<std::pair<double, long>> lo_at, hi_at;
  for (double t : {-40.0, 125.0})
    for (long n = 16; n <= 32; ++n) {
      const std::vector<Calibration> all = calibrations(m, n, t, 290);
      const Calibration nom = calibrate(m, n, t, 290);
      std::set<int> bands, trims;
      bool has_nominal = false;
      for (const Calibration& c : all) {
        bands.insert(c.band);
        trims.insert(c.trim);
        has_nominal = has_nominal || (c.band == nom.band && c.count_low == nom.count_low &&
                                      c.count_high == nom.count_high && c.trim == nom.trim);
        const Curve cv = vco.curve(c.band, t);
        const long cl = loopcalc::gain_count(cv.freq(f.p.vl_v), n, 25e6, 256);
        const long ch = loopcalc::gain_count(cv.freq(f.p.vh_v), n, 25e6, 256);
        check(c.count_low == cl + (c.low_up ? 1 : 0) && c.count_high == ch + (c.high_up ? 1 : 0),
              "trims: counts floor or floor + 1 as marked");
        check(c.trim == loopcalc::trim_rule(290, c.count_low, c.count_high).trim, "trims: the rule on each reading");
        check(c.n == n && c.temp_c == t && c.band_floor == nom.band, "trims: where each reading was made");
        lo = std::min(lo, c.trim);
        hi = std::max(hi, c.trim);
      }
      check(has_nominal, "trims: the floor reading among the readings, N " + std::to_string(n));
      check(bands == searched_bands(m, n, t), "trims: the search's bands over every reading, N " + std::to_string(n));
      check(all.size() == 4 * bands.size(), "trims: C_L and C_H each way at every band");
      reads += static_cast<long>(all.size());
      two_bands += bands.size() > 1;
      turned += trims.size() > 1;
    }
  check(two_bands > 0, "trims: some N where a count at floor + 1 keeps another search bit (" + std::to_string(two_bands) + ")");
  check(turned > 0, "trims: some power-up where a count at floor + 1 turns the trim (" + std::to_string(turned) + ")");
  const TrimSpan span = trim_span(m, {-40, 125}, 290);
  check(span.least.trim == lo && span.greatest.trim == hi, "trims: the span is the least and greatest over every reading (" +
                                                                std::to_string(lo) + ".." + std::to_string(hi) + ")");
  check(span.reads == reads, "trims: every reading counted");
  check(hi > lo, "trims: the ends and counts give more than one trim");
  // the ends matter: each end alone gives less than both
  const TrimSpan cold = trim_span(m, {-40}, 290), hot = trim_span(m, {125}, 290);
  check(std::min(cold.least.trim, hot.least.trim) == span.least.trim &&
            std::max(cold.greatest.trim, hot.greatest.trim) == span.greatest.trim,
        "trims: both ends' span the union of each's");
  check(cold.least.trim != hot.least.trim || cold.greatest.trim != hot.greatest.trim, "trims: the two ends differ");
  // N matters: no single N gives the whole span at both ends
  bool one_n = false;
  for (long n = 16; n <= 32 && !one_n; ++n) {
    int a = 99, b = -1;
    for (double t : {-40.0, 125.0})
      for (const Calibration& c : calibrations(m, n, t, 290)) {
        a = std::min(a, c.trim);
        b = std::max(b, c.trim);
      }
    one_n = a == lo && b == hi;
  }
  check(!one_n, "trims: the span needs power-ups at more than one N");
  throws([&] { trim_span(m, {}, 290); }, "trims: no temperature");
}

void test_sweep_range() {
  Synth s;
  s.kc = 1.5;
  s.kf_per_c = -1.5e-3;
  s.drift_per_c = 4e-4;
  s.fracs.assign(kVcoFracs, kVcoFracs + 5);
  const FitDir f = synthetic(s);
  const VcoFit vco(f.vco);
  const TablePump pump(f.pump);
  const Model m{f, vco, pump};
  const Params& p = f.p;
  std::string listing;
  std::vector<SweepPoint> pts;
  const std::vector<Figure> figs = case_sweep(m, &listing, &pts);
  check(figs.size() == 3 && figs[0].name == "model.bw_min_mhz" && figs[1].name == "model.bw_max_mhz" &&
            figs[2].name == "model.pm_min_deg",
        "sweep: the three figures by their names");
  if (figs.size() != 3) return;
  // every lock point from the lower comparator's fall to the upper's rise
  long want = 0, past_vh = 0, under_vl = 0;
  for (double t : kGridTemps)
    for (long n = 16; n <= 32; ++n)
      for (int b = 0; b <= 31; ++b) {
        const Curve c = vco.curve(b, t);
        const double fn = n * p.fref_hz;
        if (fn >= c.freq(p.below_fall_v) && fn <= c.freq(p.above_rise_v)) ++want;
      }
  double v_hi = 0;
  bool inside = true, rises = true, named = true;
  double bw_lo = INFINITY, bw_hi = 0, pm_lo = INFINITY;
  std::map<double, TrimSpan> spans;
  for (const SweepPoint& q : pts) {
    inside = inside && q.v >= p.below_fall_v && q.v <= p.above_rise_v;
    past_vh += q.v > p.vh_v;
    under_vl += q.v < p.vl_v;
    v_hi = std::max(v_hi, q.v);
    rises = rises && q.bw_mhz[1] >= q.bw_mhz[0] && q.cal[1].trim >= q.cal[0].trim;
    bw_lo = std::min({bw_lo, q.bw_mhz[0], q.bw_mhz[1]});
    bw_hi = std::max({bw_hi, q.bw_mhz[0], q.bw_mhz[1]});
    pm_lo = std::min({pm_lo, q.pm_deg[0], q.pm_deg[1]});
    // the trims of the span at the point's temperature
    if (!spans.count(q.temp_c)) {
      std::vector<double> temps = {-40, 125};
      if (q.temp_c != -40 && q.temp_c != 125) temps.push_back(q.temp_c);
      spans[q.temp_c] = trim_span(m, temps, 290);
    }
    const TrimSpan& sp = spans[q.temp_c];
    named = named && q.cal[0].trim == sp.least.trim && q.cal[1].trim == sp.greatest.trim;
    near(vco.curve(q.band, q.temp_c).freq(q.v) / (q.n * p.fref_hz), 1, 1e-9, "sweep: a lock point at N fref");
  }
  check(static_cast<long>(pts.size()) == want, "sweep: every lock point between the comparators' fall and rise (" +
                                                  std::to_string(pts.size()) + " of " + std::to_string(want) + ")");
  check(inside, "sweep: no lock point outside the fall and the rise");
  check(past_vh > 0 && under_vl > 0, "sweep: lock points past VH (" + std::to_string(past_vh) + ") and under VL (" +
                                         std::to_string(under_vl) + ")");
  check(v_hi > p.above_rise_v - 0.01, "sweep: the range reaches the upper comparator's rise (" + std::to_string(v_hi) + " V)");
  check(rises, "sweep: bandwidth at the greatest trim at or over the least's");
  check(named, "sweep: each point at its temperature's least and greatest trim");
  near(figs[0].value, bw_lo, 1e-12, "sweep: bw_min the least over the points");
  near(figs[1].value, bw_hi, 1e-12, "sweep: bw_max the greatest over the points");
  near(figs[2].value, pm_lo, 1e-12, "sweep: pm_min the least over the points");
  for (const char* w : {"N ", "band ", " V (", " VDD), ", " C, trim ", "calibrated at ", ", N ", "C_L ", "C_H ",
                        "Kvco ", "Icp ", "bandwidth "})
    check(figs[1].worst.find(w) != std::string::npos, std::string("sweep: the bw_max case names '") + w + "': " + figs[1].worst);
  long lines = 0;
  for (size_t at = listing.find("sweep N "); at != std::string::npos; at = listing.find("sweep N ", at + 1)) ++lines;
  check(lines == static_cast<long>(pts.size()), "sweep: one listing line a lock point");
  // the gain rising near VH: five levels read it, three do not
  Synth t3 = s;
  t3.fracs.assign(kVcoFracsRequired, kVcoFracsRequired + 3);
  const FitDir f3 = synthetic(t3);
  const VcoFit v3(f3.vco);
  const Model m3{f3, v3, pump};
  std::vector<SweepPoint> pts3;
  const std::vector<Figure> figs3 = case_sweep(m3, nullptr, &pts3);
  const double truth = s.f0 * std::pow(s.ratio, 24) * tune_slope(1.2357, s.kc);
  const double k5 = vco.curve(24, 42.5).slope(1.2357), k3 = v3.curve(24, 42.5).slope(1.2357);
  check(std::fabs(k5 / truth - 1) < 0.05, "sweep: five levels' Kvco at the rise within 5 % (" + std::to_string(k5 / truth) + ")");
  check(k3 / truth < 0.85, "sweep: three levels' Kvco at the rise over 15 % low (" + std::to_string(k3 / truth) + ")");
  // the greatest bandwidth over the lock points past VH
  auto past_vh_bw = [&](const std::vector<SweepPoint>& v) {
    double w = 0;
    for (const SweepPoint& q : v)
      if (q.v > p.vh_v) w = std::max(w, q.bw_mhz[1]);
    return w;
  };
  const double b5 = past_vh_bw(pts), b3 = past_vh_bw(pts3);
  check(figs3.size() == 3 && b3 > 0 && b5 > 1.05 * b3, "sweep: past VH, five levels' greatest bandwidth over three's by 5 % (" +
                                      std::to_string(b5) + " against " + std::to_string(b3) + " MHz)");
}

// ---- pump

void test_pump() {
  Synth s;
  s.up = 1.02;
  s.dn = 0.98;
  const FitDir f = synthetic(s);
  const TablePump p(f.pump);
  const PumpCurrents c = p.at(15, 5e-6, 0.5, 0);
  near(c.up_a, 5e-6 * 4 * 1.02, 1e-15, "pump: up at code 15, 5 uA");
  near(c.dn_a, 5e-6 * 4 * 0.98, 1e-15, "pump: down at code 15, 5 uA");
  // the mean against loopcalc's Pump (tested) on the project's table
  std::ifstream in("cp_pump.csv");
  if (!in) {
    check(false, "pump: model/cp_pump.csv cannot be read (run from model/)");
    return;
  }
  const auto rows = loopcalc::read_pump(in, "cp_pump.csv");
  std::vector<PumpRow> tt;
  for (const auto& r : rows)
    if (r.corner == "tt") tt.push_back(r);
  const loopcalc::Pump lp(tt);
  const TablePump tp(tt);
  for (int code : {0, 8, 15, 31})
    for (double ir : {3.5e-6, 5e-6, 9e-6})
      for (double fr : {0.32, 0.41, 0.5, 0.68}) {
        const PumpCurrents q = tp.at(code, ir, fr, 27);
        near(0.5 * (q.up_a + q.dn_a) / lp.icp("tt", 27, code, ir, fr), 1.0, 1e-9,
             "pump: mean against loopcalc::Pump, code " + std::to_string(code));
      }
  throws([&] { tp.at(32, 5e-6, 0.5, 27); }, "pump: code 32");
}

// ---- quadrature and a free-running ring

void test_quadrature() {
  const FitDir f = synthetic(Synth{});
  const VcoFit vco(f.vco);
  NoPump none;
  Fixed ctrl(fixed_controls(24, 8, 15));
  LoopSim sim(f, vco, none, ctrl, [](double) { return 42.5; });
  sim.set_controls(ctrl.c);
  sim.set_state({0.70, 1.10, 0.80});  // nodes apart: VCTRL moves fast
  const double one = sim.quad_check(20e-9, 1), many = sim.quad_check(20e-9, 256);
  check(std::fabs(one - many) < 1e-8, "quadrature: 8 points against 256 x 8 over 20 ns, diff " + std::to_string(one - many) +
                                          " cycles");
  near(one / many, 1.0, 1e-9, "quadrature: relative");
}

void test_free_running() {
  const FitDir f = synthetic(Synth{});
  const VcoFit vco(f.vco);
  NoPump none;
  const int n = 24;
  Fixed ctrl(fixed_controls(n, 10, 15));
  LoopSim sim(f, vco, none, ctrl, [](double) { return 42.5; });
  sim.set_controls(ctrl.c);
  sim.ring_settled();
  sim.set_state({0.95, 0.95, 0.95});
  std::vector<double> fb;
  sim.on_fb = [&](double t) { fb.push_back(t); };
  const double fv = vco.curve(10, 42.5).freq(0.95);
  near(sim.freq_now() / fv, 1.0, 1e-12, "free run: the ring at its own band from the start, not the reset band's");
  sim.run_until(4e-6);
  check(fb.size() > 50, "free run: feedback edges seen");
  double worst = 0;
  for (size_t k = 2; k < fb.size(); ++k) worst = std::max(worst, std::fabs((fb[k] - fb[k - 1]) * fv - n));
  check(worst < 1e-6, "free run: edges N / f apart within 1e-6 cycle, worst " + std::to_string(worst));
  // and not at N - 1 or N + 1
  near((fb.back() - fb[1]) * fv / (fb.size() - 2), n, 1e-6, "free run: cycles per edge");
}

// ---- the linear loop against loopcalc's kick

void test_linear_kick() {
  Synth s;
  s.ratio = 0.998;         // 0.2 % a band: a small step
  s.f0 = 600e6 / std::pow(0.998, 16);
  s.irp_slope = 1e-9;      // IRP nearly flat: Icp constant
  FitDir f = synthetic(s);
  f.p.pfd_reset_s = 1e-12;
  const VcoFit vco(f.vco);
  const TablePump pump(f.pump);
  const int n = 24, trim = 15;
  Fixed ctrl(fixed_controls(n, 16, trim));
  LoopSim sim(f, vco, pump, ctrl, [](double) { return 42.5; });
  sim.set_controls(ctrl.c);
  sim.ring_settled();
  sim.set_state({0.9, 0.9, 0.9});
  std::vector<std::pair<double, double>> err;
  sim.on_pair = [&](double t, double e) { err.push_back({t, e}); };
  sim.run_until(30e-6);  // settle
  const double e0 = err.back().second;
  const size_t from = err.size();
  const double t_step = sim.time();
  ctrl.c.band = 17;  // slower by 0.2 %, from the next edge
  sim.run_until(45e-6);
  double peak = 0;
  for (size_t k = from; k < err.size(); ++k)
    if (err[k].first >= t_step && std::fabs(err[k].second - e0) > std::fabs(peak)) peak = err[k].second - e0;
  const double peak_deg = peak * 25e6 * 360;
  // loopcalc at the same point
  const Curve c16 = vco.curve(16, 42.5);
  loopcalc::Loop l;
  l.kvco = c16.slope(0.9);
  l.icp = c16.irp_at(0.9) * (trim + 1) / 4;
  l.n = n;
  l.fref = 25e6;
  const FilterValues fv = filter_at(f.filter, 42.5);
  l.r2 = fv.r2;
  l.c1 = fv.c1;
  l.c2 = fv.c2;
  l.r3 = fv.r3;
  l.c3 = fv.c3;
  const double df = c16.freq(0.9) * (s.ratio - 1);
  // The pump's charge lands at each edge as an impulse, whose mean has no
  // lag; loopcalc's Tref/2 lag stands for a hold and reads higher.
  const loopcalc::Kick k = loopcalc::kick(l, df, 0, false), lagged = loopcalc::kick(l, df, 0, true);
  check(peak_deg > 0, "linear loop: a slower band puts REF ahead (positive error), got " + std::to_string(peak_deg));
  near(peak_deg / k.peak_deg, 1.0, 0.02, "linear loop: peak phase error against loopcalc's kick without lag (" +
                                             std::to_string(peak_deg) + " deg, kick " + std::to_string(k.peak_deg) + ")");
  check(peak_deg < lagged.peak_deg && peak_deg > 0.85 * lagged.peak_deg,
        "linear loop: under the lagged kick by less than 15% (" + std::to_string(lagged.peak_deg) + " deg)");
}

// ---- static offset at lock with a mismatched pump

void test_static_offset() {
  Synth s;
  s.up = 1.02;
  s.dn = 0.98;
  FitDir f = synthetic(s);
  f.p.pfd_offset_s = 3.5e-12;
  const VcoFit vco(f.vco);
  const TablePump pump(f.pump);
  for (int trim : {15, 7}) {
    Fixed ctrl(fixed_controls(24, 10, trim));
    LoopSim sim(f, vco, pump, ctrl, [](double) { return 27.0; });
    sim.set_controls(ctrl.c);
    sim.ring_settled();
    const double v = vco.curve(10, 27).lock_point(600e6);
    sim.set_state({v, v, v});
    double e = NAN;
    sim.on_pair = [&](double, double x) { e = x; };
    sim.run_until(40e-6);
    // up outlasts down by nothing at lock: the measured offset, at any trim
    near(e, 3.5e-12, 0.05e-12, "static offset: REF ahead by pfd_offset_s at trim " + std::to_string(trim));
  }
  // matched at trim 15 (where the offset was measured), up 4% over down at
  // trim 7: down outlasts up by 250 ps x 0.04 / 0.98 = 10.204 ps
  {
    Synth t = s;
    t.matched_15 = true;
    FitDir h = synthetic(t);
    h.p.pfd_offset_s = 3.5e-12;
    const VcoFit vh(h.vco);
    const TablePump ph(h.pump);
    Fixed ctrl(fixed_controls(24, 10, 7));
    LoopSim sim(h, vh, ph, ctrl, [](double) { return 27.0; });
    sim.set_controls(ctrl.c);
    sim.ring_settled();
    const double v = vh.curve(10, 27).lock_point(600e6);
    sim.set_state({v, v, v});
    double e = NAN;
    sim.on_pair = [&](double, double x) { e = x; };
    sim.run_until(40e-6);
    near(e, 3.5e-12 - 250e-12 * 0.04 / 0.98, 0.05e-12, "static offset: mismatch at trim 7 adds -10.2 ps");
  }
  // with the PFD's REF delay alone (no mismatch) the same
  const FitDir g = [&] { Synth t; FitDir x = synthetic(t); x.p.pfd_offset_s = -2e-12; return x; }();
  const VcoFit vg(g.vco);
  const TablePump pg(g.pump);
  Fixed ctrl(fixed_controls(24, 10, 15));
  LoopSim sim(g, vg, pg, ctrl, [](double) { return 27.0; });
  sim.set_controls(ctrl.c);
  sim.ring_settled();
  const double v = vg.curve(10, 27).lock_point(600e6);
  sim.set_state({v, v, v});
  double e = NAN;
  sim.on_pair = [&](double, double x) { e = x; };
  sim.run_until(40e-6);
  near(e, -2e-12, 0.05e-12, "static offset: FB ahead by 2 ps, matched pump");
}

// ---- the product loop with the logic, and the swapped pump

bool locks(const FitDir& f, const VcoFit& vco, const PumpModel& pump, int n, double t_end, double* t_lock) {
  Logic logic;
  LoopSim sim(f, vco, pump, logic, [](double) { return 27.0; });
  if (n != 32) logic.write(kNdiv, n);
  logic.write(kCtrl, 1);
  bool seen = false;
  while (sim.time() < t_end && !seen) {
    sim.run_until(sim.time() + 1e-6);
    seen = logic.state() == kLocked;
  }
  if (t_lock) *t_lock = sim.time();
  return seen;
}

void test_logic_loop() {
  const FitDir f = synthetic(Synth{});
  const VcoFit vco(f.vco);
  const TablePump pump(f.pump);
  double t = 0;
  check(locks(f, vco, pump, 24, 400e-6, &t), "logic loop: locks from cold at N 24");
  check(t > 82e-6 && t < 250e-6, "logic loop: lock after VCO_ON's 82 us and within 250 us, at " + std::to_string(t * 1e6) + " us");
  const SwappedPump swapped(pump);
  check(!locks(f, vco, swapped, 24, 600e-6, nullptr), "logic loop: the swapped pump never reaches LOCKED in 600 us");
}

// ---- the calibration of the sweep

void test_calibrate() {
  const FitDir f = synthetic(Synth{});
  const VcoFit vco(f.vco);
  const TablePump pump(f.pump);
  const Model m{f, vco, pump};
  for (long n : {16L, 23L, 32L}) {
    const Calibration c = calibrate(m, n, 42.5, 290);
    // the slowest band still at or over N fref at Vmid, by a scan
    int want = 0;
    for (int b = 0; b <= 31; ++b)
      if (vco.curve(b, 42.5).freq(0.9) >= n * 25e6) want = b;
    check(c.band == want, "calibrate: band at N " + std::to_string(n) + " is " + std::to_string(c.band) + ", want " +
                              std::to_string(want));
    const Curve cv = vco.curve(want, 42.5);
    check(c.count_low == loopcalc::gain_count(cv.freq(0.576), n, 25e6, 256), "calibrate: C_L");
    check(c.trim == loopcalc::trim_rule(290, c.count_low, c.count_high).trim, "calibrate: trim rule");
  }
}

// ---- ramps with band steps

void test_ramp_steps() {
  Synth s;
  s.drift_per_c = 0.0025;  // 34% over -40..125 C: several band steps
  const FitDir f = synthetic(s);
  const VcoFit vco(f.vco);
  const TablePump pump(f.pump);
  const Model m{f, vco, pump};
  RampSet fixed;
  fixed.edge = false;
  const auto figs = case_ramp(m, nullptr, fixed);
  check(figs.size() == 4, "ramp: four figures");
  if (figs.size() != 4) return;
  check(figs[3].value >= 1, "ramp: the band steps counted (" + std::to_string(figs[3].value) + ")");
  check(figs[0].value == 0, "ramp: no slip (" + figs[0].worst + ")");
  check(figs[1].value > 5 && figs[1].value < 120, "ramp: band steps seen, phase under 120 deg (" + figs[1].worst + ")");
  check(figs[1].worst.find(" 0 band steps") == std::string::npos, "ramp: the worst ramp made band steps");
  check(figs[2].value > 0 && figs[2].value < 0.2, "ramp: frequency error under 0.2% (" + figs[2].worst + ")");
}

// lock point read back from an edge ramp's name
double named_lock_point(const std::string& name) {
  const size_t at = name.find("lock point ");
  return at == std::string::npos ? NAN : std::atof(name.c_str() + at + 11);
}

// edge ramps on a drift of the sign given, about 20% over the range
void edge_ramps(double drift_per_c) {
  Synth s;
  s.drift_per_c = drift_per_c;
  const FitDir f = synthetic(s);
  const VcoFit vco(f.vco);
  const TablePump pump(f.pump);
  const Model m{f, vco, pump};
  const Params& p = f.p;
  RampSet edge;
  edge.fixed = false;
  std::vector<RampRun> runs;
  const auto figs = case_ramp(m, &runs, edge);
  const std::string tag = "edge ramps, drift " + std::to_string(drift_per_c) + " /C: ";
  check(runs.size() == 10, tag + "ten planned");
  long heating = 0, cooling = 0;
  for (const RampRun& r : runs) {
    check(r.edge, tag + "marked edge: " + r.name);
    if (r.skipped) {
      check(r.text.find("skipped") != std::string::npos && figs[3].worst.find(r.text) != std::string::npos,
            tag + "a skip stated in the band steps' case: " + r.text);
      continue;
    }
    const bool heat = r.name.find("heating") != std::string::npos;
    ++(heat ? heating : cooling);
    check(r.band_steps >= 1, tag + "band steps made: " + r.text);
    check(r.slips == 0, tag + "no slip: " + r.text);
    check(r.phase_deg > 5 && r.phase_deg < 120, tag + "phase under 120 deg: " + r.text);
    check(r.freq_pct > 0 && r.freq_pct < 0.2, tag + "frequency error under 0.2%: " + r.text);
    // up when the ring slows on the way out
    const bool up = heat == (drift_per_c > 0);
    const double v = named_lock_point(r.name);
    check(up ? v > p.vmid_v + 0.1 && v < p.above_fall_v - 0.03 : v < p.vmid_v - 0.1 && v > p.below_rise_v + 0.03,
          tag + "lock point near the " + (up ? "upper" : "lower") + " edge: " + r.name);
  }
  check(heating >= 2 && cooling >= 2, tag + "two or more ramps each way (" + std::to_string(heating) + ", " +
                                          std::to_string(cooling) + ")");
  check(figs[1].value > 5 && figs[1].value < 120, tag + "worst phase (" + figs[1].worst + ")");
  check(figs[3].value >= heating + cooling, tag + "band steps summed (" + figs[3].worst + ")");
}

void test_ramp_edge() {
  edge_ramps(0.0011);
  edge_ramps(-0.0011);
  // no drift, every edge ramp skipped
  const FitDir f = synthetic(Synth{});
  const VcoFit vco(f.vco);
  const TablePump pump(f.pump);
  const Model m{f, vco, pump};
  RampSet edge;
  edge.fixed = false;
  std::vector<RampRun> runs;
  const auto figs = case_ramp(m, &runs, edge);
  long skipped = 0;
  for (const RampRun& r : runs)
    if (r.skipped && r.text.find("does not drift") != std::string::npos) ++skipped;
  check(runs.size() == 10 && skipped == 10, "edge ramps, no drift: all ten skipped (" + std::to_string(skipped) + ")");
  check(figs.size() == 4 && std::isnan(figs[3].value), "edge ramps, no drift: no band step figure");
  check(figs.size() == 4 && figs[3].worst.find("does not drift") != std::string::npos,
        "edge ramps, no drift: the case says so (" + (figs.empty() ? std::string() : figs[3].worst) + ")");
}

// ---- agreement

// the fitted pump with both currents scaled by k (k < 0: the sign swapped)
class ScaledPump : public PumpModel {
 public:
  ScaledPump(const PumpModel& p, double k) : p_(p), k_(k) {}
  PumpCurrents at(int code, double ir_a, double frac, double temp_c) const override {
    const PumpCurrents c = p_.at(code, ir_a, frac, temp_c);
    return {k_ * c.up_a, k_ * c.dn_a};
  }

 private:
  const PumpModel& p_;
  double k_;
};

std::string agree_file(const AgreeInput& a, const std::vector<double>& ea, const std::vector<double>& eb) {
  std::ostringstream f;
  f.precision(17);
  f << "n " << a.n << "\nband " << a.band << "\ntrim " << a.trim << "\ntemp_c " << a.temp_c << "\nv_c1 " << a.v_c1
    << "\nv_a " << a.v_a << "\nv_ctrl " << a.v_ctrl << "\nf_start_hz " << a.f_start_hz << "\noffset_s "
    << a.offset_s << "\n";
  for (size_t k = 0; k < ea.size(); ++k) f << "err " << k + 1 << " " << ea[k] << "\n";
  for (size_t k = 0; k < eb.size(); ++k) f << "step_err " << k + 1 << " " << eb[k] << "\n";
  return f.str();
}

double agree_on(const Model& m, const std::string& text, std::vector<Figure>* out = nullptr) {
  const std::string path = "/tmp/mdl-test-agree-" + std::to_string(getpid()) + ".txt";
  {
    std::ofstream o(path);
    o << text;
  }
  std::string listing;
  std::vector<Figure> figs;
  try {
    figs = case_agree(m, path, &listing);
  } catch (...) {
    std::remove(path.c_str());
    throw;
  }
  std::remove(path.c_str());
  if (out) *out = figs;
  return figs.at(0).value;
}

void test_agree() {
  const FitDir f = synthetic(Synth{});
  const VcoFit vco(f.vco);
  const TablePump pump(f.pump);
  const Model m{f, vco, pump};
  AgreeInput a;
  a.n = 24;
  a.band = 11;
  a.trim = 15;
  a.temp_c = 42.5;
  a.v_c1 = 0.902;  // the filter at rest
  a.v_a = 0.902;
  a.v_ctrl = 0.902;
  a.f_start_hz = a.n * f.p.fref_hz;  // the ring at N fref: in lock
  a.offset_s = 0;
  const double e1 = 40e-12, step = 1e-9;
  const std::vector<double> ea = agree_errors(m, a, e1, 10);
  const std::vector<double> eb = agree_errors(m, a, e1 + step, 6);
  near(ea[0], e1, 1e-16, "agree: the model starts at e(1)");
  near(eb[0], e1 + step, 1e-16, "agree: the step run starts at e(1) + 1 ns");
  check(eb[1] - ea[1] > 0.5 * step && eb[1] - ea[1] < step, "agree: the step decays by less than half a cycle");
  // runs written from the model: 0 %, no drift
  std::vector<Figure> figs;
  near(agree_on(m, agree_file(a, ea, eb), &figs), 0, 1e-6, "agree: runs from the model itself");
  check(figs.size() == 4 && figs[1].name == "loop.agreement_worst_ps" && figs[3].name == "loop.drift_ps",
        "agree: worst difference, step and drift printed");
  near(figs.at(2).value, 1000, 1e-6, "agree: the step is 1000 ps");
  near(figs.at(3).value, 0, 0.5, "agree: the model's runs in lock do not drift");
  const double drift0 = figs.at(3).value;
  // the same drift in both runs cancels in the step response
  std::vector<double> da = ea, db = eb;
  for (size_t k = 0; k < db.size(); ++k) {
    da[k] += -5e-12 * k;
    db[k] += -5e-12 * k;
  }
  near(agree_on(m, agree_file(a, da, db), &figs), 0, 1e-6, "agree: a drift shared by both runs cancels");
  near(figs.at(3).value, 25, 0.5 + drift0, "drift: 5 ps a cycle reads 25 ps at K = 6");
  // one difference moved by a fifth of the step, either sign: 20 %
  db = eb;
  db[3] += 0.2 * step;
  near(agree_on(m, agree_file(a, ea, db)), 20, 1e-6, "agree: B moved by a fifth of the step at K = 4");
  db[3] -= 0.4 * step;
  near(agree_on(m, agree_file(a, ea, db)), 20, 1e-6, "agree: moved the other way");
  {
    std::vector<double> xa = ea;
    xa[2] += 0.1 * step;
    Agreement g = agreement(ea, eb, xa, eb);
    check(g.worst_k == 3, "agree: the worst cycle named (A moved at K = 3)");
    near(g.worst_s, 0.1 * step, 1e-18, "agree: the worst difference in seconds");
  }
  // a pump off by a factor of 2, or its sign swapped, fails the row
  for (const double k : {2.0, 0.5, -1.0}) {
    const ScaledPump wrong(pump, k);
    const Model mw{f, vco, wrong};
    const std::vector<double> wa = agree_errors(mw, a, e1, 10), wb = agree_errors(mw, a, e1 + step, 6);
    const double pct = agree_on(m, agree_file(a, wa, wb));
    check(pct > 20, "agree: pump times " + std::to_string(k) + " fails the row (" + std::to_string(pct) + " %)");
  }
  // the start frequency: every frequency scaled, a ring 0.1 % fast
  near(vco.scaled(1.001).curve(11, 42.5).freq(0.902) / vco.curve(11, 42.5).freq(0.902), 1.001, 1e-12, "agree: the fit scaled to the start");
  throws([&] { vco.scaled(-1); }, "agree: a scale that is not a frequency ratio");
  AgreeInput fast = a;
  fast.f_start_hz *= 1.0005;
  const std::vector<double> ef = agree_errors(m, fast, e1, 10);
  check(ef[9] < ea[9] - 1e-12, "agree: a ring 0.05 % fast brings FB earlier, so the error falls");
  // a missing or garbled file fails
  throws([&] { case_agree(m, "/nonexistent/agree.txt", nullptr); }, "agree: no file");
  const std::string good = agree_file(a, ea, eb);
  auto without = [&](const std::string& line) {
    std::string t = good;
    const size_t at = t.find(line);
    if (at == std::string::npos) throw std::runtime_error("test: no line " + line);
    t.erase(at, t.find('\n', at) + 1 - at);
    return t;
  };
  throws([&] { agree_on(m, without("err 2 ")); }, "agree: err 2 missing");
  throws([&] { agree_on(m, without("step_err 1 ")); }, "agree: step_err 1 missing");
  throws([&] { agree_on(m, without("trim ")); }, "agree: trim missing");
  throws([&] { agree_on(m, without("f_start_hz ")); }, "agree: f_start_hz missing");
  throws([&] { agree_on(m, without("offset_s ")); }, "agree: offset_s missing");
  throws([&] { agree_on(m, agree_file(a, ea, std::vector<double>(eb.begin(), eb.begin() + 3))); },
         "agree: a step run of three cycles");
  throws([&] { agree_on(m, agree_file(a, ea, ea)); }, "agree: no step between the runs");
  throws([&] { agree_on(m, good + "step_err 9 1e-9\n"); }, "agree: step_err K not in a row");
  throws([&] { agree_on(m, good + "n 24 25\n"); }, "agree: garbled line");
  throws([&] { agree_on(m, good + "step_err 3 x\n"); }, "agree: garbled number");
  throws([&] { agree_on(m, ""); }, "agree: empty file");
}

// ---- the fit directory on disk

void write_dir(const std::string& d, const FitDir& f) {
  std::ofstream p(d + "/params.txt");
  p << "# synthetic\ncorner tt\nvdd_v 1.8\ntemp_c 27\nfref_hz 25e6\nvl_v 0.576\nvmid_v 0.9\nvh_v 1.224\n"
       "above_rise_v 1.2357\nabove_fall_v 1.2127\nbelow_fall_v 0.5641\nbelow_rise_v 0.5884\ncomp_delay_s 1e-6\n"
       "pfd_reset_s 250e-12\npfd_offset_s 3.5e-12\nprecharge_tau_s 1e-7\nvco_start_tau_s 8e-6\nvco_step_tau_s 20e-9\n"
       "extra_key 1  # the script may add keys\n";
  std::ofstream v(d + "/vco.csv");
  v.precision(12);
  v << "corner,temp_c,band,frac,vctrl_v,freq_hz,irp_a\n";
  for (const auto& r : f.vco)
    v << r.corner << "," << r.temp_c << "," << r.band << "," << r.frac << "," << r.vctrl_v << "," << r.freq_hz << ","
      << r.irp_a << "\n";
  std::ofstream u(d + "/pump.csv");
  u.precision(12);
  u << "corner,temp_c,code,vfrac,ir_up_a,iup_a,ir_dn_a,idn_a\n";
  for (const auto& r : f.pump)
    u << r.corner << "," << r.temp_c << "," << r.code << "," << r.frac << "," << r.ir_up_a << "," << r.iup_a << ","
      << r.ir_dn_a << "," << r.idn_a << "\n";
  std::ofstream l(d + "/filter.csv");
  l.precision(12);
  l << "corner,temp_c,r2_ohm,c1_f,c2_f,r3_ohm,c3_f\n";
  for (const auto& r : f.filter)
    l << r.corner << "," << r.temp_c << "," << r.r2 << "," << r.c1 << "," << r.c2 << "," << r.r3 << "," << r.c3 << "\n";
}

std::string slurp(const std::string& path) {
  std::ifstream in(path);
  std::stringstream s;
  s << in.rdbuf();
  return s.str();
}

void spit(const std::string& path, const std::string& text) { std::ofstream(path) << text; }

// the text with the first line holding `what` removed or replaced
std::string edit(const std::string& text, const std::string& what, const std::string& with) {
  const size_t a = text.find(what);
  if (a == std::string::npos) return text;
  const size_t b = text.rfind('\n', a) == std::string::npos ? 0 : text.rfind('\n', a) + 1;
  const size_t e = text.find('\n', a);
  return text.substr(0, b) + with + text.substr(e + 1);
}

void test_fit_dir() {
  char tmpl[] = "/tmp/mdl-test-fit-XXXXXX";
  const char* dir = mkdtemp(tmpl);
  if (!dir) {
    check(false, "fit dir: no temporary directory");
    return;
  }
  const std::string d = dir;
  const FitDir f = synthetic(Synth{});
  write_dir(d, f);
  try {
    const FitDir g = read_fit(d);
    check(g.vco.size() == 45 && g.p.pfd_offset_s == 3.5e-12 && g.p.vco_step_tau_s == 20e-9, "fit dir: read whole");
  } catch (const std::exception& e) {
    check(false, std::string("fit dir: a whole directory fails: ") + e.what());
  }
  const std::string params = slurp(d + "/params.txt"), vco = slurp(d + "/vco.csv"), pump = slurp(d + "/pump.csv"),
                    filter = slurp(d + "/filter.csv");
  auto with = [&](const std::string& file, const std::string& text, const std::string& what) {
    spit(d + "/" + file, text);
    throws([&] { read_fit(d); }, "fit dir: " + what);
    write_dir(d, f);
  };
  with("params.txt", edit(params, "pfd_reset_s", ""), "a missing key");
  with("params.txt", edit(params, "vh_v", "vh_v 1.224 V"), "a garbled params line");
  with("params.txt", edit(params, "comp_delay_s", "comp_delay_s one"), "a value not a number");
  with("params.txt", params + "vdd_v 1.8\n", "a key given twice");
  with("vco.csv", edit(vco, "corner,temp_c", "corner,temp_c,band,frac,vctrl_v,freq_hz"), "a missing column");
  with("vco.csv", edit(vco, "tt,125,31,0.5,", ""), "a missing grid point");
  with("vco.csv", edit(vco, "tt,42.5,16,0.68,", "tt,42.5,16,0.68,1.224,abc,5e-6"), "a garbled vco row");
  with("pump.csv", edit(pump, "tt,125,31,0.68,", "tt,125,31,0.68,1e-6"), "a short pump row");
  {
    // one temperature end missing: the loader takes it (agree and cal work at
    // one temperature), the cases over -40..125 C refuse it
    FitDir cold = f;
    cold.filter.erase(std::remove_if(cold.filter.begin(), cold.filter.end(),
                                     [](const FilterRow& r) { return r.temp_c > 100; }),
                      cold.filter.end());
    throws([&] { require_span(cold, "step"); }, "fit dir: the filter without 125 C, for the range's cases");
    FitDir one = f;
    one.vco.erase(std::remove_if(one.vco.begin(), one.vco.end(), [](const GainRow& r) { return r.temp_c != 42.5; }),
                  one.vco.end());
    throws([&] { require_span(one, "ramp"); }, "fit dir: a grid at one temperature, for the range's cases");
    const VcoFit v1(one.vco);
    near(v1.curve(16, 42.5).freq(one.p.vmid_v), VcoFit(f.vco).curve(16, 42.5).freq(one.p.vmid_v), 1e-3,
         "fit dir: a grid at one temperature gives its own curve");
    // the two ends alone (bench model at ss and ff): the range's cases take
    // it, and ln f between the ends is a straight line in temperature
    FitDir ends = f;
    ends.vco.erase(std::remove_if(ends.vco.begin(), ends.vco.end(), [](const GainRow& r) { return r.temp_c == 42.5; }),
                   ends.vco.end());
    bool took = true;
    try { require_span(ends, "ramp"); } catch (const Error&) { took = false; }
    check(took, "fit dir: a grid at the two ends, for the range's cases");
    const VcoFit v2(ends.vco);
    const double fa = v2.curve(16, -40).freq(f.p.vmid_v), fb = v2.curve(16, 125).freq(f.p.vmid_v);
    near(v2.curve(16, 42.5).freq(f.p.vmid_v), std::sqrt(fa * fb), 1e-9,
         "fit dir: two ends, 42.5 C midway in ln f");
  }
  {
    FitDir narrow = f;  // IR levels 0.67, 2, 4 uA against IRP up to 6 uA
    for (auto& r : narrow.pump) {
      r.ir_up_a /= 3;
      r.ir_dn_a /= 3;
      r.iup_a /= 3;
      r.idn_a /= 3;
    }
    throws([&] { check_fit(narrow); }, "fit dir: pump IR levels short of the grid's IRP");
    check_fit(f);
  }
  std::remove((d + "/filter.csv").c_str());
  throws([&] { read_fit(d); }, "fit dir: a missing file");
  for (const char* n : {"params.txt", "vco.csv", "pump.csv", "filter.csv"}) std::remove((d + "/" + n).c_str());
  rmdir(d.c_str());
}

}  // namespace

// ---- staircase

// records of a ring at f_new, with 25 periods at f_burst from period 100
void stair_record(double f_new, double f_burst, std::vector<double>& t, std::vector<double>& cyc) {
  const double tref = 40e-9;
  t.assign(1, 0.0);
  cyc.assign(1, 0.0);
  for (int k = 0; k < 400; ++k) {
    const double f = (k >= 100 && k < 125) ? f_burst : f_new;
    t.push_back((k + 1) * tref);
    cyc.push_back(cyc.back() + f * tref);
  }
}

void test_stair() {
  std::vector<double> t, cyc;
  // 1% over the higher target, in both orders of the targets
  stair_record(425e6, 425e6 * 1.01, t, cyc);
  near(stair_excursion_pct(t, cyc, 0, 1, 400e6, 425e6, 25), 1.0, 1e-9, "stair: 1% over the new target");
  near(stair_excursion_pct(t, cyc, 0, 1, 425e6, 400e6, 25), 1.0, 1e-9, "stair: 1% over the old target");
  // 2% under the lower target
  stair_record(400e6, 400e6 * 0.98, t, cyc);
  near(stair_excursion_pct(t, cyc, 0, 1, 400e6, 425e6, 25), 2.0, 1e-9, "stair: 2% under the lower target");
  near(stair_excursion_pct(t, cyc, 0, 1, 425e6, 400e6, 25), 2.0, 1e-9, "stair: 2% under, targets swapped");
  // between the targets: nothing outside
  stair_record(400e6, 410e6, t, cyc);
  near(stair_excursion_pct(t, cyc, 0, 1, 400e6, 425e6, 25), 0.0, 1e-12, "stair: between the targets, 0");
  // the burst outside the span asked for is not counted
  stair_record(425e6, 425e6 * 1.01, t, cyc);
  near(stair_excursion_pct(t, cyc, 6e-6, 1, 400e6, 425e6, 25), 0.0, 1e-12, "stair: only the span asked for");
  // missing or garbled input fails
  std::vector<double> short_cyc(cyc.begin(), cyc.end() - 1);
  throws([&] { stair_excursion_pct(t, short_cyc, 0, 1, 400e6, 425e6, 25); }, "stair: records of unequal length");
  throws([&] { stair_excursion_pct({}, {}, 0, 1, 400e6, 425e6, 25); }, "stair: no record");
  throws([&] { stair_excursion_pct(t, cyc, 0, 1, 0, 425e6, 25); }, "stair: a zero target");
  throws([&] { stair_excursion_pct(t, cyc, 0, 0.5e-6, 400e6, 425e6, 25); }, "stair: a span shorter than a window");

  // a known staircase on the synthetic corner: 64 writes, crossings, no SEARCH
  Synth sy;
  const FitDir f = synthetic(sy);
  const VcoFit vco(f.vco);
  const TablePump pump(f.pump);
  const Model m{f, vco, pump};
  std::string listing;
  const auto figs = case_stair(m, &listing);
  check(figs.size() == 2 && figs[0].name == "model.step_cross_us" && figs[1].name == "model.step_excursion_pct",
        "stair: two figures");
  if (figs.size() != 2) return;
  long lines = 0;
  for (size_t at = listing.find("stair N "); at != std::string::npos; at = listing.find("stair N ", at + 1)) ++lines;
  check(lines == 64, "stair: 64 writes listed, got " + std::to_string(lines));
  check(figs[0].worst.find("64 writes") != std::string::npos && figs[0].worst.find(" 0 SEARCH in all") != std::string::npos,
        "stair: no SEARCH over the staircase (" + figs[0].worst + ")");
  check(figs[0].value > 2 && figs[0].value < 40, "stair: a crossing settles in 2..40 us (" + figs[0].worst + ")");
  check(figs[1].value >= 0 && figs[1].value < 5, "stair: excursion under 5% (" + figs[1].worst + ")");
  // a fit without the range's ends fails
  FitDir narrow = f;
  narrow.filter.erase(std::remove_if(narrow.filter.begin(), narrow.filter.end(),
                                     [](const auto& r) { return r.temp_c > 100; }),
                      narrow.filter.end());
  const Model mn{narrow, vco, pump};
  throws([&] { case_stair(mn); }, "stair: a fit without 125 C rows");
}

int main() {
  const char* steps[] = {"filter",     "vcofit",      "grid bands",    "pchip",      "vco levels", "pump",
                         "quadrature", "free run",    "linear kick",   "static offset", "logic loop", "calibrate",
                         "trim span",  "sweep range", "ramp steps",    "ramp edge",  "agree",      "fit dir",
                         "stair"};
  void (*fns[])() = {test_filter,        test_vcofit,       test_grid_bands,   test_pchip,         test_vco_levels,
                     test_pump,          test_quadrature,   test_free_running, test_linear_kick,   test_static_offset,
                     test_logic_loop,    test_calibrate,    test_trim_span,    test_sweep_range,   test_ramp_steps,
                     test_ramp_edge,     test_agree,        test_fit_dir,      test_stair};
  for (size_t i = 0; i < sizeof fns / sizeof fns[0]; ++i) {
    try {
      fns[i]();
    } catch (const std::exception& e) {
      check(false, std::string(steps[i]) + ": threw " + e.what());
    }
  }
  return checks::summary("test_loopsim");
}
