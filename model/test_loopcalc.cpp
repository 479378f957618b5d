// ----------------------------------------------------------------------------
// test_loopcalc.cpp  Known answers for the loop analysis and sweep
// ----------------------------------------------------------------------------
#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>

#include "checks.hpp"
#include "loopcalc.hpp"
#include "sweep.hpp"

namespace {

const double kPi = 3.14159265358979323846;
using checks::check;
using checks::near;

template <class F>
void throws(F f, const std::string& what) {
  checks::throws<loopcalc::Error>(f, what);
}

// The second-order loop (no C2, R3, C3): G = K (1 + s tau) / s^2 with
// K = Icp Kvco / (N C1), tau = R2 C1. |G(j wc)| = 1 gives
//   wc^2 = (K^2 tau^2 + sqrt(K^4 tau^4 + 4 K^2)) / 2,  pm = atan(wc tau).
// Closed loop: wn = sqrt(K), zeta = tau sqrt(K) / 2,
//   w3dB = wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)),
//   peak at x^2 = (sqrt(1 + 8 zeta^2) - 1) / (4 zeta^2), x = w / wn, of
//   |T|^2 = (1 + 4 zeta^2 x^2) / ((1 - x^2)^2 + 4 zeta^2 x^2).
struct Second {
  double wc, pm_deg, w3db, peak_db;
};
Second second_order(const loopcalc::Loop& l) {
  double K = l.icp * l.kvco / (l.n * l.c1), tau = l.r2 * l.c1;
  Second s;
  s.wc = std::sqrt((K * K * tau * tau + std::sqrt(std::pow(K * tau, 4) + 4 * K * K)) / 2);
  s.pm_deg = std::atan(s.wc * tau) * 180 / kPi;
  double wn = std::sqrt(K), z = tau * wn / 2, a = 1 + 2 * z * z;
  s.w3db = wn * std::sqrt(a + std::sqrt(a * a + 1));
  double x2 = (std::sqrt(1 + 8 * z * z) - 1) / (4 * z * z);
  double t2 = (1 + 4 * z * z * x2) / ((1 - x2) * (1 - x2) + 4 * z * z * x2);
  s.peak_db = 10 * std::log10(t2);
  return s;
}

loopcalc::Loop first_cut_loop() {  // the filter's first cut, Kvco 228 MHz/V
  loopcalc::Loop l;
  l.kvco = 228e6;
  l.icp = 50e-6;
  l.n = 32;
  l.fref = 25e6;
  l.r2 = 15e3;
  l.c1 = 65e-12;
  l.c2 = 2.6e-12;
  l.r3 = 50e3;
  l.c3 = 0.45e-12;
  return l;
}

void test_second_order() {
  for (double icp : {25e-6, 50e-6, 100e-6}) {
    loopcalc::Loop l = first_cut_loop();
    l.icp = icp;
    l.c2 = l.r3 = l.c3 = 0;
    Second s = second_order(l);
    loopcalc::Figures f = loopcalc::analyse(l);
    std::string tag = " (Icp " + std::to_string(icp * 1e6) + " uA)";
    near(f.fc_hz, s.wc / (2 * kPi), 1e-6 * f.fc_hz, "second order fc" + tag);
    near(f.pm_nolag_deg, s.pm_deg, 1e-6, "second order pm without lag" + tag);
    near(f.bw_nolag_hz, s.w3db / (2 * kPi), 1e-6 * f.bw_nolag_hz, "second order bandwidth" + tag);
    near(f.peaking_nolag_db, s.peak_db, 1e-6, "second order peaking" + tag);
    // the lag: a pure delay of Tref/2 leaves fc and costs 360 fc Tref/2 deg
    near(f.pm_nolag_deg - f.pm_deg, 180 * f.fc_hz / l.fref, 1e-9, "sampling lag at fc" + tag);
    check(f.bw_hz > f.bw_nolag_hz && f.peaking_db > f.peaking_nolag_db,
          "the lag widens and peaks the closed loop" + tag);
  }
  // a factor of 2 in Icp: the closed form at 2 Icp, and nearly 2x fc where
  // w tau >> 1 (there |G| ~ K tau / w)
  loopcalc::Loop a = first_cut_loop();
  a.c2 = a.r3 = a.c3 = 0;
  loopcalc::Loop b = a;
  b.icp = 2 * a.icp;
  double ra = loopcalc::analyse(b).fc_hz / loopcalc::analyse(a).fc_hz;
  near(ra, second_order(b).wc / second_order(a).wc, 1e-6, "2 x Icp moves fc as the closed form");
  check(ra > 1.9 && ra < 2.0, "2 x Icp: fc x " + std::to_string(ra) + ", just under 2");
  a.r2 *= 20;  // w tau ~ 100: fc goes with Icp
  b.r2 *= 20;
  near(loopcalc::analyse(b).fc_hz / loopcalc::analyse(a).fc_hz, 2, 1e-3, "2 x Icp, w tau >> 1: fc x 2");
}

// With C2 and no R3-C3: G = Icp Kvco (1 + s tz) / (N s^2 (C1 + C2) (1 + s tp)),
// tz = R2 C1, tp = R2 C1 C2 / (C1 + C2). At wc = 1 / sqrt(tz tp), for
// b = C1/C2: pm = atan(sqrt(1 + b)) - atan(1 / sqrt(1 + b)) (67.8 deg at 25).
void test_third_order() {
  loopcalc::Loop l = first_cut_loop();
  l.r3 = l.c3 = 0;
  l.c2 = l.c1 / 25;
  const double tz = l.r2 * l.c1, tp = l.r2 * l.c1 * l.c2 / (l.c1 + l.c2), wc = 1 / std::sqrt(tz * tp);
  // Icp for |G(j wc)| = 1
  l.icp = l.n * wc * wc * (l.c1 + l.c2) * std::sqrt(1 + wc * wc * tp * tp) /
          (l.kvco * std::sqrt(1 + wc * wc * tz * tz));
  loopcalc::Figures f = loopcalc::analyse(l);
  near(f.fc_hz, wc / (2 * kPi), 1e-6 * f.fc_hz, "C2 loop: fc at the zero-pole mean");
  double pm = (std::atan(std::sqrt(26.0)) - std::atan(1 / std::sqrt(26.0))) * 180 / kPi;
  near(f.pm_nolag_deg, pm, 1e-6, "C2 loop: pm = atan(sqrt(1+b)) - atan(1/sqrt(1+b))");
  near(pm, 67.8, 0.05, "the first cut's filter phase, 68 deg at C1/C2 = 25");

  // R3-C3 loading: the product form against a nodal solve of nodes A, B:
  //   [Y1 + 1/R3, -1/R3; -1/R3, 1/R3 + s C3] [Va; Vb] = [I; 0]
  loopcalc::Loop m = first_cut_loop();
  for (double f0 : {1e4, 3e5, 1e6, 5e6, 3e7}) {
    std::complex<double> s(0, 2 * kPi * f0);
    std::complex<double> y1 = s * m.c2 + s * m.c1 / (1.0 + s * m.r2 * m.c1);
    std::complex<double> g3 = 1.0 / m.r3, a = y1 + g3, d = g3 + s * m.c3;
    std::complex<double> vb = g3 / (a * d - g3 * g3);
    std::complex<double> z = loopcalc::transimpedance(m, 2 * kPi * f0);
    near(std::abs(z / vb - 1.0), 0, 1e-12, "transimpedance = nodal solve at " + std::to_string(f0) + " Hz");
  }
  // the R3 pole and C3 cost phase: the full loop's margin is below the C2 loop's
  loopcalc::Loop c2only = first_cut_loop();
  c2only.r3 = c2only.c3 = 0;
  check(loopcalc::analyse(first_cut_loop()).pm_nolag_deg < loopcalc::analyse(c2only).pm_nolag_deg,
        "R3-C3 lowers the phase margin");
  // factor of 2 in Icp on the full loop: fc rises, by less than 2
  loopcalc::Loop h = first_cut_loop();
  h.icp *= 2;
  double r = loopcalc::analyse(h).fc_hz / loopcalc::analyse(first_cut_loop()).fc_hz;
  check(r > 1.5 && r < 2.0, "third order, 2 x Icp: fc x " + std::to_string(r));
}

void test_design() {
  loopcalc::DesignSpec d;
  d.kvco = 228e6;
  d.icp = 50e-6;
  d.n = 32;
  d.fref = 25e6;
  d.fc = 0.85e6;
  d.b = 25;
  d.k3 = 8;
  d.c3c2 = 0.2;
  double tz = 0;
  loopcalc::Design r = loopcalc::design(d);
  loopcalc::best_pm(d, 25, &tz);
  loopcalc::Figures f = loopcalc::analyse(r.loop);
  near(f.fc_hz, 0.85e6, 1e-6 * 0.85e6, "design: fc on target");
  near(f.pm_deg, r.pm_best_deg, 1e-6, "design: reported margin is the analysed one");
  near(r.loop.c1 / r.loop.c2, 25, 1e-9, "design: C1/C2");
  near(r.loop.c3 / r.loop.c2, 0.2, 1e-9, "design: C3/C2");
  near(1 / (2 * kPi * r.loop.r3 * r.loop.c3), 8 * 0.85e6, 1e-3, "design: R3C3 pole at 8 fc");
  near(r.loop.r2 * r.loop.c1, tz, 1e-9 * tz, "design: tau_z");
  // the phase peaks at fc: a loop with tau_z 10% off either way has less
  // margin at fc (C2 rescaled each time to keep fc)
  for (double k : {0.9, 1.1}) {
    loopcalc::Loop l = r.loop;
    l.r2 *= k;
    check(180 + loopcalc::phase_deg(l, 0.85e6, true) < r.pm_best_deg,
          "design: tau_z x " + std::to_string(k) + " has less phase at fc");
  }
  // the phase at fc does not depend on Icp: doubling Icp doubles C2 and C1
  loopcalc::DesignSpec d2 = d;
  d2.icp *= 2;
  loopcalc::Design r2 = loopcalc::design(d2);
  near(r2.loop.c2 / r.loop.c2, 2, 1e-6, "design: 2 x Icp -> 2 x C2");
  near(r2.pm_best_deg, r.pm_best_deg, 1e-6, "design: 2 x Icp, same margin");
  // choose b for a wanted margin: the smallest b that reaches it
  loopcalc::DesignSpec d3 = d;
  d3.b.reset();
  d3.pm_deg = 55;
  loopcalc::Design r3 = loopcalc::design(d3);
  check(r3.pm_best_deg >= 55 - 1e-9, "design --pm 55: met (" + std::to_string(r3.pm_best_deg) + ")");
  check(loopcalc::best_pm(d3, r3.b * 0.99) < 55, "design --pm 55: the smallest such C1/C2");
  // second-order limit: no C3, and C2 -> 0: the margin tends to 90 deg
  loopcalc::DesignSpec d4 = d;
  d4.c3c2 = 0;
  d4.b = 1e4;
  near(loopcalc::best_pm(d4, 1e4) + 180 * d4.fc / d4.fref, 90 - 2 * std::atan(1 / std::sqrt(1e4 + 1)) * 180 / kPi,
       1e-3, "design: C2 loop best margin (plus the lag) = atan(sqrt(1+b)) - atan(1/sqrt(1+b))");

  loopcalc::DesignSpec bad = d;
  bad.b.reset();
  bad.pm_deg = 95;
  throws([&] { loopcalc::design(bad); }, "design: 95 deg out of reach");
  bad = d;
  bad.b.reset();
  throws([&] { loopcalc::design(bad); }, "design: neither b nor pm");
  bad = d;
  bad.fc = 0;
  throws([&] { loopcalc::design(bad); }, "design: fc = 0");
}


// ---- kick: the second-order loop's error after a VCO frequency step,
// theta(t) = -(dw / N) / wd exp(-zeta wn t) sin(wd t), zeta < 1, no lag;
// |theta| peaks where tan(wd t) = wd / (zeta wn)
void test_kick() {
  loopcalc::Loop l = first_cut_loop();
  l.icp = 25e-6;
  l.c2 = l.r3 = l.c3 = 0;
  const double K = l.icp * l.kvco / (l.n * l.c1), tau = l.r2 * l.c1;
  const double wn = std::sqrt(K), z = tau * wn / 2, wd = wn * std::sqrt(1 - z * z);
  check(z > 0.5 && z < 0.95, "kick test loop is underdamped (zeta " + std::to_string(z) + ")");
  const double df = 0.045 * 800e6, dw = 2 * kPi * df / l.n;
  const double tp = std::atan2(wd, z * wn) / wd;
  const double peak = dw / wd * std::exp(-z * wn * tp) * std::sin(wd * tp) * 180 / kPi;
  loopcalc::Kick k = loopcalc::kick(l, df, 0, false);
  near(k.peak_deg, peak, 2e-3 * peak, "kick: second-order peak, closed form");
  near(k.t_peak_s, tp, 0.01 * tp, "kick: second-order time of peak");
  // a factor of 2 in the step doubles the peak (linear); the sign is irrelevant
  near(loopcalc::kick(l, 2 * df, 0, false).peak_deg, 2 * k.peak_deg, 1e-6 * peak, "kick: linear in the step");
  near(loopcalc::kick(l, -df, 0, false).peak_deg, k.peak_deg, 1e-9 * peak, "kick: either sign");
  // the sampling lag costs damping: a larger peak
  check(loopcalc::kick(l, df, 0, true).peak_deg > k.peak_deg, "kick: the lag raises the peak");
  // a long ramp: the error plateaus at (2 pi df / (Tr N)) / K
  const double tr = 200e-6;
  const double plateau = 2 * kPi * df / (tr * l.n) / K * 180 / kPi;
  loopcalc::Kick kr = loopcalc::kick(l, df, tr, false);
  near(kr.peak_deg, plateau, 0.02 * plateau, "kick: ramp plateau 2 pi df / (Tr N K)");
  check(kr.peak_deg < 0.05 * k.peak_deg, "kick: a slow ramp keeps the error small");
  // ramp_for: the ramp found meets the limit, 1% shorter does not
  loopcalc::Loop f = first_cut_loop();
  const double lim = 0.5 * loopcalc::kick(f, df, 0).peak_deg;
  const double r = loopcalc::ramp_for(f, df, lim);
  check(loopcalc::kick(f, df, r).peak_deg <= lim, "ramp_for: meets the limit");
  check(loopcalc::kick(f, df, 0.99 * r).peak_deg > lim, "ramp_for: the shortest such ramp");
  near(loopcalc::ramp_for(f, df, 2 * lim), 0, 0, "ramp_for: a step within the limit needs no ramp");
  throws([&] { loopcalc::kick(f, 0, 0); }, "kick: zero step");
  throws([&] { loopcalc::kick(f, df, -1e-6); }, "kick: negative ramp");
}

// ---- dithered band step: the logic's sigma-delta sequence and its kick
void test_dither() {
  auto count = [](const std::vector<bool>& s, size_t from, size_t to) {
    int n = 0;
    for (size_t i = from; i < to; ++i) n += s[i] ? 1 : 0;
    return n;
  };
  const std::vector<bool> s64 = loopcalc::dither_sequence(64);
  check(s64.size() == 64, "dither: 64 cycles");
  near(count(s64, 0, 64), 32, 0, "dither: R/2 new-band cycles over 64");
  near(count(s64, 0, 16), 2, 0, "dither: first quarter 2");
  near(count(s64, 16, 32), 6, 0, "dither: second quarter 6");
  near(count(s64, 32, 48), 10, 0, "dither: third quarter 10");
  near(count(s64, 48, 64), 14, 0, "dither: last quarter 14");
  check(!s64.front() && s64.back(), "dither: starts on the old band, ends on the new");
  near(count(loopcalc::dither_sequence(48), 0, 48), 24, 0, "dither: R/2 over 48");
  throws([] { loopcalc::dither_sequence(0); }, "dither: no cycles");

  loopcalc::Loop f = first_cut_loop();
  const double df = 0.045 * 800e6;
  const double step = loopcalc::kick(f, df, 0).peak_deg;
  // one cycle: a step one reference period late, same peak
  near(loopcalc::kick_dithered(f, df, 1).peak_deg, step, 5e-3 * step, "dither: R = 1 is a step");
  // 64 cycles: the linear ramp's kick plus at most one toggle's ripple,
  // 360 df / (N fref) degrees
  const double ramp = loopcalc::kick(f, df, 64 / f.fref).peak_deg;
  const double ripple = 360 * df / (f.n * f.fref);
  const double d64 = loopcalc::kick_dithered(f, df, 64).peak_deg;
  check(d64 >= ramp - 1 && d64 <= ramp + ripple,
        "dither: 64 cycles within the ramp's kick and one toggle (" + std::to_string(d64) + " deg)");
  check(d64 < 0.8 * step, "dither: well under the step's kick");
  near(loopcalc::kick_dithered(f, -df, 64).peak_deg, d64, 1e-9 * d64, "dither: either sign");
}

// ---- calibration: the decision-2 rule and the counts
void test_trim() {
  // K (C_H + C_L) / (64 (C_H - C_L)) = 230 * 500 / 6400 = 17.97 -> q 18, trim 17
  loopcalc::Trim t = loopcalc::trim_rule(230, 200, 300);
  check(t.q == 18 && t.trim == 17, "trim: 230, 200, 300 -> q 18, trim 17");
  // half up: K 64, C 1 and 3 -> 64 * 4 / 128 = 2.0 -> 2; K 80 -> 2.5 -> 3
  check(loopcalc::trim_rule(64, 1, 3).q == 2 && loopcalc::trim_rule(80, 1, 3).q == 3, "trim: round half up");
  check(loopcalc::trim_rule(0, 200, 300).trim == 0, "trim: clamped at 0");
  check(loopcalc::trim_rule(1023, 300, 301).trim == 31, "trim: clamped at 31");
  // a larger gain (wider count spread) gives a smaller trim
  check(loopcalc::trim_rule(230, 180, 320).trim < loopcalc::trim_rule(230, 200, 300).trim,
        "trim: wider spread, smaller trim");
  throws([&] { loopcalc::trim_rule(230, 300, 300); }, "trim: C_H = C_L is a calibration error");
  throws([&] { loopcalc::trim_rule(230, 300, 200); }, "trim: C_H < C_L is a calibration error");
  throws([&] { loopcalc::trim_rule(1024, 200, 300); }, "trim: K beyond 10 bits");
  // counts: floor(256 f / (N fref)); 610 and 962 MHz at N 32 -> 195, 307
  check(loopcalc::gain_count(610e6, 32, 25e6, 256) == 195, "count: 610 MHz -> 195");
  check(loopcalc::gain_count(962e6, 32, 25e6, 256) == 307, "count: 962 MHz -> 307");
  check(loopcalc::gain_count(800e6, 32, 25e6, 256) == 256, "count: exact 800 MHz -> 256");
  check(loopcalc::divide_ratio(797e6, 25e6) == 32 && loopcalc::divide_ratio(900e6, 25e6) == 32 &&
            loopcalc::divide_ratio(380e6, 25e6) == 16 && loopcalc::divide_ratio(612e6, 25e6) == 24,
        "divide ratio: round, clamped 16..32");
  check(loopcalc::trim_rule(230, 195, 307).trim == 15, "trim: 230, 195, 307 -> 15 (as meas trim)");
}

// ---- the local slope is exact on a parabola, at the ends too
void test_slope() {
  std::vector<double> x = {0.576, 0.738, 0.9, 1.062, 1.224}, y;
  for (double v : x) y.push_back(3e8 + 5e8 * v - 1.2e8 * v * v);
  for (size_t i = 0; i < x.size(); ++i)
    near(loopcalc::local_slope(x, y, i), 5e8 - 2.4e8 * x[i], 1e-3, "slope of a parabola at point " + std::to_string(i));
  throws([&] { loopcalc::local_slope({0, 1}, {0, 1}, 0); }, "slope: two points");
  throws([&] { loopcalc::local_slope({0, 1, 1}, {0, 1, 2}, 0); }, "slope: x repeated");
}

// ---- tables
const char* kPumpCsv =
    "# pump\ncorner,temp_c,code,vfrac,ir_up_a,iup_a,ir_dn_a,idn_a\n"
    "tt,27,15,0.32,3e-6,12.0e-6,3e-6,12.0e-6\n"
    "tt,27,15,0.5,3e-6,12.0e-6,3e-6,12.0e-6\n"
    "tt,27,15,0.68,3e-6,11.6e-6,3e-6,12.0e-6\n"
    "tt,27,15,0.32,11e-6,44.0e-6,11e-6,44.0e-6\n"
    "tt,27,15,0.5,11e-6,44.0e-6,11e-6,44.0e-6\n"
    "tt,27,15,0.68,11e-6,44.0e-6,11e-6,46.2e-6\n";

void test_tables() {
  std::istringstream p(kPumpCsv);
  loopcalc::Pump pump(loopcalc::read_pump(p, "pump"));
  // unit IR/4, 16 units: Icp = 4 IR at Vmid
  near(pump.icp("tt", 27, 15, 6e-6, 0.5), 24e-6, 1e-12, "pump: 4 x IR at code 15");
  // VH at IR 3 uA: (11.6/3 + 4) / 2 = 3.9333 x IR
  near(pump.icp("tt", 27, 15, 3e-6, 0.68), 3e-6 * (11.6 / 3 + 4) / 2, 1e-12, "pump: up and down averaged");
  // halfway to VH at 11 uA: ratio (4 + (4 + 4.1) / 2) / 2
  near(pump.icp("tt", 27, 15, 11e-6, 0.59), 11e-6 * 4.05, 1e-12, "pump: linear in OUT");
  near(pump.icp("tt", 125, 15, 6e-6, 0.5), 24e-6, 1e-12, "pump: nearest temperature");
  throws([&] { pump.icp("tt", 27, 16, 6e-6, 0.5); }, "pump: code not measured");
  throws([&] { pump.icp("ss", 27, 15, 6e-6, 0.5); }, "pump: corner not measured");
  throws([&] { pump.icp("tt", 27, 15, 20e-6, 0.5); }, "pump: IR far outside the measured range");
  std::istringstream bad("corner,temp_c,code,vfrac,ir_up_a,iup_a,ir_dn_a,idn_a\ntt,27,15,0.5,3e-6,x,3e-6,1e-6\n");
  throws([&] { loopcalc::read_pump(bad, "bad"); }, "pump table: garbled number");
  std::istringstream shortrow("corner,temp_c,code,vfrac,ir_up_a,iup_a,ir_dn_a,idn_a\ntt,27,15,0.5,3e-6\n");
  throws([&] { loopcalc::read_pump(shortrow, "short"); }, "pump table: short row");
  std::istringstream nocol("corner,temp_c,band,frac,vctrl_v,freq_hz\ntt,27,7,0.5,0.9,8e8\n");
  throws([&] { loopcalc::read_gain(nocol, "nocol"); }, "gain table: no irp_a column");
  std::istringstream empty("");
  throws([&] { loopcalc::read_gain(empty, "empty"); }, "gain table: empty");
  std::istringstream onlyhead("corner,temp_c,r2_ohm,c1_f,c2_f,r3_ohm,c3_f\n");
  throws([&] { loopcalc::read_filter(onlyhead, "head"); }, "filter table: no rows");
}

// ---- worst picks, unequal values in both orders
void test_worst() {
  // pump mismatch: +2 % and -3 % rows, the -3 % one is the worst either way
  loopcalc::PumpRow a{"tt", 27, 15, 0.5, 6e-6, 24.24e-6, 6e-6, 23.76e-6};   // +2 %
  loopcalc::PumpRow b{"tt", 27, 15, 0.68, 6e-6, 23.64e-6, 6e-6, 24.36e-6};  // -3 %
  for (int order = 0; order < 2; ++order) {
    std::vector<loopcalc::PumpRow> rows = order ? std::vector<loopcalc::PumpRow>{b, a}
                                                : std::vector<loopcalc::PumpRow>{a, b};
    loopcalc::PumpFigures f = loopcalc::pump_figures(rows, 8, 31);
    near(f.mismatch_worst_pct, -3, 1e-9, "pump mismatch worst, order " + std::to_string(order));
    near(f.worst.frac, 0.68, 0, "pump mismatch worst's row, order " + std::to_string(order));
    near(f.unit_min, 1.0, 1e-12, "pump unit ratio (IR / 4 per unit)");
  }
  throws([&] { loopcalc::pump_figures({a, b}, 16, 31); }, "pump figures: no rows in the code range");
  check(loopcalc::index_min({2, 1}) == 1 && loopcalc::index_min({1, 2}) == 0, "index_min both orders");
  check(loopcalc::index_max({2, 1}) == 0 && loopcalc::index_max({1, 2}) == 1, "index_max both orders");
  check(loopcalc::index_min({3, 1, 1}) == 1 && loopcalc::index_max({1, 3, 3}) == 1, "ties: the first");
}

// ---- the sweep on a linear VCO, f = a V: Kvco = a, N f/fref, and with a
// constant IRP every case of one trim is the same loop as analyse()'s
std::string linear_gain(double a, double irp) {
  std::ostringstream g;
  g.precision(12);
  g << "corner,temp_c,band,frac,vctrl_v,freq_hz,irp_a\n";
  for (double t : {-40.0, 125.0})
    for (int b : {3, 9})
      for (double fr : {0.32, 0.41, 0.5, 0.59, 0.68}) {
        const double v = fr * 1.8, scale = (b == 3 ? 1.0 : 0.6) * (t > 0 ? 0.95 : 1.0);
        g << "tt," << t << "," << b << "," << fr << "," << v << "," << a * scale * v << "," << irp << "\n";
      }
  return g.str();
}

void test_sweep() {
  const std::string fil = "corner,temp_c,r2_ohm,c1_f,c2_f,r3_ohm,c3_f\ntt,-40,9.41e3,132e-12,5.3e-12,31.3e3,1.06e-12\n"
                          "tt,125,9.41e3,132e-12,5.3e-12,31.3e3,1.06e-12\n";
  std::istringstream gs(linear_gain(800e6 / 0.9, 6e-6)), fs(fil), ps(kPumpCsv);
  auto gain = loopcalc::read_gain(gs, "gain");
  auto filter = loopcalc::read_filter(fs, "filter");
  loopcalc::Pump pump(loopcalc::read_pump(ps, "pump"));
  // f = a V: (C_H + C_L) / (C_H - C_L) ~ 1 / 0.36, so q ~ K / 23.04
  loopcalc::SweepSpec spec;
  spec.k = 576;  // 576 / (64 * 0.36) = 25 -> trim 24: no pump row, must fail
  throws([&] { loopcalc::sweep(gain, pump, filter, spec); }, "sweep: a trim the pump table lacks fails");
  spec.k = 369;  // 369 / 23.04 = 16.0 -> q 16, trim 15
  spec.kicks = false;
  loopcalc::SweepResult r = loopcalc::sweep(gain, pump, filter, spec);
  check(r.cases.size() == 2 * 2 * 2 * 5, "sweep: 2 temperatures x 2 calibrations x 2 bands x 5 points");
  bool all15 = true;
  for (const auto& c : r.cases) all15 = all15 && c.trim.trim == 15;
  check(all15, "sweep: every case trim 15");
  const loopcalc::Case& c = r.cases[0];
  near(c.kvco, c.freq_hz / c.vctrl_v, 1e-6 * c.kvco, "sweep: Kvco of f = a V is f / V");
  near(c.loop.n, c.freq_hz / 25e6, 1e-9, "sweep: N = f / fref at the lock point");
  loopcalc::Loop l = c.loop;
  l.icp = pump.icp("tt", c.temp_c, 15, 6e-6, c.frac);
  near(c.fig.bw_hz, loopcalc::analyse(l).bw_hz, 1e-6, "sweep: the case's figures are analyse()'s");
  // f = a V gives Kvco / f = 1 / V: the gain falls 2.1x from VL to VH, so
  // the widest bandwidth sits at VL and the narrowest at VH
  check(std::fabs(r.cases[r.bw_max].frac - 0.32) < 1e-9 && std::fabs(r.cases[r.bw_min].frac - 0.68) < 1e-9,
        "sweep: f = a V, widest at VL, narrowest at VH");
  // choose_k: K 369..375 all give trim 15, so every K ties: the least
  loopcalc::KChoice kc = loopcalc::choose_k(gain, pump, filter, spec, 369, 375, 0.8e6, 1.6e6, 0);
  check(kc.k == 369, "choose_k: the least K on a tie");
  near(kc.bw_min_hz, r.cases[r.bw_min].fig.bw_hz, 1e-6, "choose_k: the sweep's least bandwidth");
  // a gain table with a band missing its VL point fails
  std::string g2 = linear_gain(800e6 / 0.9, 6e-6);
  g2.erase(g2.find("tt,-40,3,0.32"), g2.find('\n', g2.find("tt,-40,3,0.32")) - g2.find("tt,-40,3,0.32") + 1);
  std::istringstream g2s(g2);
  auto gain2 = loopcalc::read_gain(g2s, "gain2");
  throws([&] { loopcalc::sweep(gain2, pump, filter, spec); }, "sweep: a band without VL fails");
  // no filter row for a temperature fails
  std::istringstream f2s("corner,temp_c,r2_ohm,c1_f,c2_f,r3_ohm,c3_f\ntt,-40,9.41e3,132e-12,5.3e-12,31.3e3,1.06e-12\n");
  auto filter2 = loopcalc::read_filter(f2s, "filter2");
  throws([&] { loopcalc::sweep(gain, pump, filter2, spec); }, "sweep: a temperature without filter row fails");
}

void test_invalid() {
  loopcalc::Loop l = first_cut_loop();
  l.c1 = 0;
  throws([&] { loopcalc::analyse(l); }, "C1 = 0");
  l = first_cut_loop();
  l.icp = -1e-6;
  throws([&] { loopcalc::analyse(l); }, "negative Icp");
  l = first_cut_loop();
  l.r2 = 0;
  throws([&] { loopcalc::analyse(l); }, "R2 = 0");
  l = first_cut_loop();
  l.c3 = -1e-12;
  throws([&] { loopcalc::analyse(l); }, "negative C3");
  l = first_cut_loop();
  l.n = 0;
  throws([&] { loopcalc::analyse(l); }, "N = 0");
}

std::string bin;

struct Run {
  int rc;
  std::string out;
  std::map<std::string, double> fig;
};

Run cli(const std::string& args) {
  const char* tmp = std::getenv("TMPDIR");
  std::string base = std::string(tmp && *tmp ? tmp : "/tmp") + "/loopcalc-test-" + std::to_string(getpid());
  int st = std::system((bin + " " + args + " >" + base + ".out 2>" + base + ".err").c_str());
  Run r;
  r.rc = WIFEXITED(st) ? WEXITSTATUS(st) : 255;
  std::ifstream f(base + ".out");
  std::stringstream s;
  s << f.rdbuf();
  r.out = s.str();
  std::istringstream in(r.out);
  std::string n, eq;
  double v;
  while (in >> n >> eq >> v) r.fig[n] = v;
  std::remove((base + ".out").c_str());
  std::remove((base + ".err").c_str());
  return r;
}

void test_cli() {
  const std::string loop = "--kvco 228meg --icp 50u --n 32 --fref 25meg --r2 15k --c1 65p --c2 2.6p";
  Run r = cli(loop + " --r3 50k --c3 0.45p");
  loopcalc::Figures f = loopcalc::analyse(first_cut_loop());
  check(r.rc == 0, "cli analysis runs");
  near(r.fig["fc_mhz"], f.fc_hz / 1e6, 1e-5, "cli fc");
  near(r.fig["pm_deg"], f.pm_deg, 1e-3, "cli pm");
  near(r.fig["bw_mhz"], f.bw_hz / 1e6, 1e-5, "cli bw");
  r = cli(loop + " --r3 50k --c3 0.45p --step 0.045");
  near(r.fig["kick_deg"], loopcalc::kick(first_cut_loop(), 0.045 * 32 * 25e6, 0).peak_deg, 1e-3, "cli kick");
  check(r.fig.count("ramp_for_limit_us") == 1, "cli kick: the ramp for 96 deg");
  r = cli(loop + " --r3 50k --c3 0.45p --icp 100u");
  check(r.rc == 2, "cli: an option given twice is a usage error");
  r = cli(loop + " --r3 50k");
  check(r.rc == 2 && r.out.empty(), "cli: a missing --c3 is a usage error");
  r = cli(loop + " --r3 50k --c3 0.45x");
  check(r.rc == 2 && r.out.empty(), "cli: a bad suffix is a usage error");
  r = cli("--kvco 228meg --icp 50u --n 32 --fref 25meg --r2 15k --c1 0 --c2 2.6p --r3 50k --c3 0.45p");
  check(r.rc == 1 && r.out.empty(), "cli: C1 = 0 fails");
  r = cli("--design --kvco 228meg --icp 50u --n 32 --fref 25meg --fc 0.85meg --b 25 --k3 8 --c3c2 0.2");
  check(r.rc == 0, "cli design runs");
  near(r.fig["fc_mhz"], 0.85, 1e-5, "cli design: fc on target");
  near(r.fig["c1_pf"] / r.fig["c2_pf"], 25, 1e-3, "cli design: C1/C2");
  r = cli("--design --kvco 228meg --icp 50u --n 32 --fref 25meg --fc 0.85meg --b 25 --pm 70");
  check(r.rc == 1 && r.fig.count("pm_met") && r.fig["pm_met"] == 0, "cli design: an unmet --pm exits 1");

  // --sweep and --pump-figures on small tables written here
  const char* tmp = std::getenv("TMPDIR");
  const std::string base = std::string(tmp && *tmp ? tmp : "/tmp") + "/loopcalc-tab-" + std::to_string(getpid());
  auto put_file = [](const std::string& path, const std::string& text) { std::ofstream(path) << text; };
  put_file(base + "-gain.csv", linear_gain(800e6 / 0.9, 6e-6));
  put_file(base + "-pump.csv", kPumpCsv);
  put_file(base + "-filter.csv", "corner,temp_c,r2_ohm,c1_f,c2_f,r3_ohm,c3_f\ntt,-40,9.41e3,132e-12,5.3e-12,31.3e3,1.06e-12\n"
                                 "tt,125,9.41e3,132e-12,5.3e-12,31.3e3,1.06e-12\n");
  put_file(base + "-bad.csv", "corner,temp_c,band,frac,vctrl_v,freq_hz,irp_a\ntt,27,7,0.5,0.9,eight,6e-6\n");
  const std::string tabs = "--gain " + base + "-gain.csv --pump " + base + "-pump.csv --filter " + base + "-filter.csv";
  r = cli("--sweep " + tabs + " --k 369");
  check(r.rc == 0, "cli sweep runs");
  check(r.fig["cases"] == 40 && r.fig["trim_min"] == 15 && r.fig["trim_max"] == 15, "cli sweep: 40 cases, trim 15");
  check(r.fig["bw_min_mhz"] < r.fig["bw_max_mhz"] && r.fig["kick_max_deg"] > 0, "cli sweep: figures");
  r = cli("--sweep " + tabs);
  check(r.rc == 2 && r.out.empty(), "cli sweep: no --k is a usage error");
  r = cli("--sweep --gain " + base + "-bad.csv --pump " + base + "-pump.csv --filter " + base + "-filter.csv --k 369");
  check(r.rc == 1 && r.out.empty(), "cli sweep: a garbled gain table fails");
  r = cli("--sweep --gain " + base + "-none.csv --pump " + base + "-pump.csv --filter " + base + "-filter.csv --k 369");
  check(r.rc == 1 && r.out.empty(), "cli sweep: a missing gain table fails");
  r = cli("--pump-figures " + base + "-pump.csv --codes 8:31");
  check(r.rc == 0, "cli pump figures run");
  near(r.fig["mismatch_worst_pct"], 200 * (44.0 - 46.2) / (44.0 + 46.2), 1e-4, "cli pump figures: worst mismatch");
  check(r.fig["mismatch_worst_code"] == 15, "cli pump figures: its code");
  for (const char* f : {"-gain.csv", "-pump.csv", "-filter.csv", "-bad.csv"}) std::remove((base + f).c_str());
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    std::fprintf(stderr, "usage: test_loopcalc PATH_TO_LOOPCALC\n");
    return 2;
  }
  bin = argv[1];
  struct {
    const char* name;
    void (*fn)();
  } groups[] = {{"second order", test_second_order}, {"third order", test_third_order},
                {"design", test_design},             {"invalid", test_invalid},
                {"kick", test_kick},                 {"dither", test_dither},
                {"trim", test_trim},
                {"slope", test_slope},               {"tables", test_tables},
                {"worst", test_worst},               {"sweep", test_sweep},
                {"command line", test_cli}};
  for (auto& g : groups) {
    try {
      g.fn();
    } catch (const std::exception& e) {
      check(false, std::string(g.name) + ": unexpected exception: " + e.what());
    }
  }
  return checks::summary("test_loopcalc");
}
