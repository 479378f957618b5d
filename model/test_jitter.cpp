// ----------------------------------------------------------------------------
// test_jitter.cpp  Known answers for the jitter estimate
// ----------------------------------------------------------------------------
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "checks.hpp"
#include "jitter.hpp"

namespace {

const double kPi = 3.14159265358979323846;
using checks::check;
using checks::near_rel;

template <class F>
void throws(F f, const std::string& what) {
  checks::throws<jitter::Error>(f, what);
}

std::string tmp(const std::string& name, const std::string& text) {
  const std::string p = "/tmp/test_jitter_" + std::to_string(getpid()) + "_" + name;
  std::ofstream(p) << text;
  return p;
}

// ---- a known ISF and a known white density give a known jitter
void isf_white() {
  // h(theta) = H sin(2 pi theta): <h^2> = H^2 / 2. A device's white current
  // density W, the same at every instant: S_phi = H^2 W / 2 / (2 pi f)^2,
  // integrated over f1..f2: H^2 W / (8 pi^2) (1/f1 - 1/f2).
  const double H = 5e12, W = 1e-22, f0 = 800e6, f1 = 1e4, f2 = 12.5e6;
  const int K = 16;
  jitter::CycloDevice d;
  d.instance = "xvco.xpa";
  d.f1 = 1e5;
  for (int k = 0; k < K; ++k) {
    const double h = H * std::sin(2 * kPi * (k + 0.5) / K);
    d.white.push_back(h * h * W);
    d.flick.push_back(0);
    d.sign.push_back(h >= 0 ? 1 : -1);
  }
  const jitter::Cyclo c = jitter::combine(d);
  near_rel(c.w, H * H * W / 2, 1e-9, "white: <h^2 W>");
  const double want = H * H * W / (8 * kPi * kPi) * (1 / f1 - 1 / f2);
  const double got = jitter::integrate([&](double f) { return c.sphi(f); }, f1, f2);
  near_rel(got, want, 1e-4, "white: integral of S_phi");
  near_rel(jitter::jitter_s(got, f0), std::sqrt(want) / (2 * kPi * f0), 1e-4, "white: rms jitter");
  // a factor of 2 in W is a factor of sqrt 2 in the jitter
  d.white.assign(K, 0);
  for (int k = 0; k < K; ++k) d.white[k] = 2 * std::pow(H * std::sin(2 * kPi * (k + 0.5) / K), 2) * W;
  const double got2 = jitter::integrate([&](double f) { return jitter::combine(d).sphi(f); }, f1, f2);
  near_rel(jitter::jitter_s(got2, f0) / jitter::jitter_s(got, f0), std::sqrt(2.0), 1e-6, "white: twice the density");
}

// ---- a 1/f density: only the cycle's mean of h sqrt(F) acts
void isf_flicker() {
  // h = h0 + H sin: <h> = h0; F the same at every instant: S_phi =
  // h0^2 F (f1/f) / (2 pi f)^2, integral over fa..fb:
  // h0^2 F f1 / (4 pi^2) (1/(2 fa^2) - 1/(2 fb^2)).
  const double h0 = 4e11, H = 5e12, F = 1e-20, fr = 1e5, fa = 1e4, fb = 12.5e6;
  const int K = 16;
  jitter::CycloDevice d;
  d.instance = "xvco.xna";
  d.f1 = fr;
  d.alpha = 1;
  for (int k = 0; k < K; ++k) {
    const double h = h0 + H * std::sin(2 * kPi * (k + 0.5) / K);
    d.white.push_back(0);
    d.flick.push_back(h * h * F);
    d.sign.push_back(h >= 0 ? 1 : -1);
  }
  const jitter::Cyclo c = jitter::combine(d);
  near_rel(c.fl, h0 * h0 * F, 1e-9, "flicker: <h sqrt F>^2 with signs");
  const double want = h0 * h0 * F * fr / (4 * kPi * kPi) * (0.5 / (fa * fa) - 0.5 / (fb * fb));
  near_rel(jitter::integrate([&](double f) { return c.sphi(f); }, fa, fb), want, 1e-4, "flicker: integral of S_phi");
  // the sign matters: without it (a bound) the mean of |h| is taken
  jitter::CycloDevice u = d;
  u.sign.assign(K, 0);
  double m = 0;
  for (int k = 0; k < K; ++k) m += std::fabs(h0 + H * std::sin(2 * kPi * (k + 0.5) / K)) / K;
  near_rel(jitter::combine(u).fl, m * m * F, 1e-9, "flicker: unknown signs give the bound <|h|>^2 F");
  check(jitter::combine(u).fl > 10 * c.fl, "flicker: the bound is larger than the signed mean");
  // an ISF of zero mean and a constant F: no flicker phase noise
  jitter::CycloDevice z = d;
  for (int k = 0; k < K; ++k) {
    const double h = H * std::sin(2 * kPi * (k + 0.5) / K);
    z.flick[k] = h * h * F;
    z.sign[k] = h >= 0 ? 1 : -1;
  }
  check(jitter::combine(z).fl < 1e-12 * h0 * h0 * F, "flicker: an ISF of zero mean cancels");
}

// ---- a loop of known bandwidth shapes a known source
void loop_shape() {
  // first-order loop G = fc / (j f): |1/(1+G)|^2 = f^2 / (f^2 + fc^2). White
  // frequency noise S_f0 (Hz^2/Hz) is S_phi = S_f0 / f^2 free-running and
  // S_f0 / (f^2 + fc^2) in the loop: integral S_f0 / fc (atan(f2/fc) - atan(f1/fc)).
  const double fc = 1e6, sf = 1e4, f1 = 1e4, f2 = 12.5e6;
  jitter::LoopShape ls;
  ls.g = [fc](double f) { return std::complex<double>(0, -fc / f); };
  const double want = sf / fc * (std::atan(f2 / fc) - std::atan(f1 / fc));
  near_rel(jitter::integrate([&](double f) { return sf / (f * f) * ls.vco(f); }, f1, f2), want, 1e-4,
       "first-order loop: VCO noise through 1/(1+G)");
  // the same loop passes reference noise as |T|^2 = fc^2 / (f^2 + fc^2)
  const double want_ref = fc * (std::atan(f2 / fc) - std::atan(f1 / fc));
  near_rel(jitter::integrate([&](double f) { return ls.ref(f); }, f1, f2), want_ref, 1e-4, "first-order loop: |T|^2");
  // twice the bandwidth: less VCO noise (not more)
  jitter::LoopShape l2;
  l2.g = [fc](double f) { return std::complex<double>(0, -2 * fc / f); };
  check(jitter::integrate([&](double f) { return sf / (f * f) * l2.vco(f); }, f1, f2) <
            jitter::integrate([&](double f) { return sf / (f * f) * ls.vco(f); }, f1, f2),
        "first-order loop: a wider loop takes more of the VCO's noise away");

  // the filter's transfers: R2 in series with C1 at high f is e / R2 into
  // node A; R3 at low f reaches VCTRL whole
  jitter::LoopShape lf;
  lf.loop.r2 = 10e3;
  lf.loop.c1 = 130e-12;
  lf.loop.c2 = 5e-12;
  lf.loop.r3 = 30e3;
  lf.loop.c3 = 1e-12;
  near_rel(lf.r2_norton(1e10), 1 / (lf.loop.r2 * lf.loop.r2), 1e-6, "R2's Norton current at high f: e / R2");
  near_rel(lf.r2_norton(1e2), std::pow(2 * kPi * 1e2 * lf.loop.c1, 2), 1e-3, "R2's Norton current at low f: e s C1");
  // R3 into C3 with node A nearly grounded by C1 + C2: 1 / (1 + (w R3 C3)^2)
  // at a frequency where C1 + C2 dwarf C3
  const double f = 2e6, w = 2 * kPi * f;
  const std::complex<double> s(0, w);
  const std::complex<double> za = 1.0 / (s * 5e-12 + s * 130e-12 / (1.0 + s * 10e3 * 130e-12));
  const std::complex<double> zc3 = 1.0 / (s * 1e-12);
  near_rel(lf.r3_to_vctrl(f), std::norm(zc3 / (30e3 + zc3 + za)), 1e-9, "R3 to VCTRL: the divider R3, C3, node A");
  // at low f node A is C1 + C2 and R3 drops nothing: the divider C3 against C1 + C2
  near_rel(lf.r3_to_vctrl(10), std::pow(135e-12 / 136e-12, 2), 1e-4, "R3 to VCTRL at low f: the capacitive divider");
}

// ---- unequal sources in both orders: the share and the order follow the values
void shares_order() {
  for (int order = 0; order < 2; ++order) {
    std::vector<jitter::Share> in = {{"a", 4e-6, 0, 0}, {"b", 1e-6, 0, 0}};
    if (order) std::swap(in[0], in[1]);
    double tot = 0;
    const auto out = jitter::shares(in, 800e6, &tot);
    check(out[0].name == "a" && out[1].name == "b", "shares: largest first, order " + std::to_string(order));
    near_rel(out[0].pct, 80, 1e-9, "shares: a's part, order " + std::to_string(order));
    near_rel(out[1].pct, 20, 1e-9, "shares: b's part, order " + std::to_string(order));
    near_rel(tot, std::sqrt(5e-6) / (2 * kPi * 800e6) * 1e12, 1e-9, "shares: the total adds in power");
    near_rel(out[0].ps, std::sqrt(4e-6) / (2 * kPi * 800e6) * 1e12, 1e-9, "shares: a's own jitter");
  }
  throws([] { jitter::shares({}, 800e6); }, "shares: an empty list");
  throws([] { jitter::shares({{"x", -1, 0, 0}}, 800e6); }, "shares: a negative variance");
  throws([] { jitter::shares({{"x", NAN, 0, 0}}, 800e6); }, "shares: a variance that is not a number");
}

// ---- the ISF from edges: a clock with known jumps at known kicks
void isf_edges() {
  // six edge types at fixed places; a kick at theta advances every later
  // edge by dt(theta) = A sin(2 pi theta) + B; the period drifts slowly.
  const double T = 1.25e-9, A = 6e-12, B = 1e-12, q = 5e-15;
  const double places[6] = {0, 0.48, 0.667, 0.147, 0.333, 0.81};
  std::vector<jitter::Kick> kicks;
  const double t0 = 10 * T;
  const int nk = 12;
  for (int j = 0; j < nk; ++j) kicks.push_back({t0 + (j * 2.5 + (j + 0.5) / nk) * T, "na", q});
  for (int sign = 1; sign >= -1; sign -= 2) {
    // the ring's phase at each kick, every earlier advance counted
    std::vector<double> adv, th;
    double sum = 0;
    for (const auto& k : kicks) {
      const double ph = (k.t + sum) / T;
      th.push_back(ph - std::floor(ph));
      adv.push_back(sign * (A * std::sin(2 * kPi * th.back()) + B));
      sum += adv.back();
    }
    std::vector<std::vector<double>> edges(6);
    for (int n = 0; n < 60; ++n)
      for (int e = 0; e < 6; ++e) {
        const double ph = n + places[e];
        double t = ph * T + 2e-15 * ph * ph;  // drift: the period grows 4e-15 s a cycle
        double s = 0;
        for (size_t k = 0; k < kicks.size(); ++k)
          if (t - s > kicks[k].t) s += adv[k];
        edges[e].push_back(t - s);
      }
    for (auto& e : edges) std::sort(e.begin(), e.end());
    const jitter::IsfFit fit = jitter::fit_isf(edges, kicks, 1.0);
    check(fit.pts.size() == size_t(nk), "isf: a point a kick");
    double worst = 0, worst_th = 0;
    for (size_t k = 0; k < fit.pts.size(); ++k) {
      const double want = 2 * kPi / T * adv[k] / q;
      worst = std::max(worst, std::fabs(fit.pts[k].h - want) / (2 * kPi / T * A / q));
      double d = std::fabs(fit.pts[k].theta - th[k]);
      worst_th = std::max(worst_th, std::min(d, 1 - d));
    }
    check(worst < 0.01, "isf: h within 1 % of the peak, sign " + std::to_string(sign) + " (worst " +
                            std::to_string(100 * worst) + " %)");
    check(worst_th < 0.01, "isf: each kick's place in the cycle within 0.01 (worst " + std::to_string(worst_th) + ")");
    // the advance is a positive h: edges earlier
    check(sign * adv[2] > 0 && (sign > 0 ? fit.pts[2].h > 0 : fit.pts[2].h < 0), "isf: edges earlier read as a positive h");
  }
}

// ---- the ISF as a periodic function, and the three stages
void isf_ring() {
  jitter::Isf isf;
  for (int i = 0; i < 12; ++i) {
    const double th = (i + 0.25) / 12;
    isf.add("na", th, std::sin(2 * kPi * th));
    isf.add("pa", th, 2 * th);
    isf.add("qa", th, -1);
  }
  near_rel(isf.at("na", 0.25 / 12), std::sin(2 * kPi * 0.25 / 12), 1e-12, "isf: at a point");
  // across the cycle's end: between 11.25/12 and 1 + 0.25/12
  const double a = std::sin(2 * kPi * 11.25 / 12), b = std::sin(2 * kPi * 0.25 / 12);
  near_rel(isf.at("na", 0.0), a + (b - a) * (0.75 / 12) / (1.0 / 12), 1e-9, "isf: linear across the cycle's end");
  near_rel(jitter::isf_ring(isf, "nb", 0.5), isf.at("na", 0.5 - 2.0 / 3.0), 1e-12, "isf: stage b is stage a 2/3 later");
  near_rel(jitter::isf_ring(isf, "nc", 0.5), isf.at("na", 0.5 - 1.0 / 3.0), 1e-12, "isf: stage c is stage a 1/3 later");
  near_rel(jitter::device_isf(isf, {'a', "ip"}, 0.3), isf.at("na", 0.3) - isf.at("pa", 0.3), 1e-12, "a:ip: h_na - h_pa");
  near_rel(jitter::device_isf(isf, {'b', "in"}, 0.3), jitter::isf_ring(isf, "nb", 0.3) - jitter::isf_ring(isf, "qb", 0.3),
       1e-12, "b:in: h_nb - h_qb");
  near_rel(jitter::device_isf(isf, {'c', "n"}, 0.7), jitter::isf_ring(isf, "qc", 0.7), 1e-12, "c:n: h_qc");
  throws([&] { jitter::device_isf(isf, {'a', "x"}, 0.1); }, "device_isf: no such role");
  jitter::Isf thin;
  thin.add("na", 0.1, 1);
  thin.add("na", 0.2, 1);
  throws([&] { thin.at("na", 0.5); }, "isf: under three points");
}

// ---- the ring's devices by connection: the map, and each role's ISF
// the twelve roles of an extraction's renumbered devices; b's P starver in
// two instances (fingers not merged)
const char* kMap =
    "# ring.map (benches/jitter.sh)\n"
    "xm3 a:p\nxm17 a:ip\nxm40 a:in\nxm8 a:n\n"
    "xm5 b:p\nxm6 b:p\nxm23 b:ip\nxm41 b:in\nxm9 b:n\n"
    "xm11 c:p\nxm24 c:ip\nxm42 c:in\nxm12 c:n\n";

void ring_map() {
  const jitter::RingMap m = jitter::read_ring_map(tmp("map", kMap));
  check(m.dev.size() == 13, "map: thirteen devices");
  const jitter::RingRole* r = m.find("xvco.xm17");
  check(r && r->stage == 'a' && r->role == "ip" && r->name() == "XIap", "map: xm17 is a:ip, XIap");
  r = m.find("xvco.xm6");
  check(r && r->stage == 'b' && r->role == "p" && r->name() == "XPb", "map: a second instance of b:p");
  r = m.find("xvco.xm12");
  check(r && r->name() == "XNc", "map: xm12 is XNc");
  r = m.find("xvco.xm42");
  check(r && r->name() == "XIcn", "map: xm42 is XIcn");
  check(!m.find("xvco.xm99") && !m.find("xb.xm3") && !m.find("xm3"), "map: others, the bias's and a bare name are not the ring's");
  throws([] { jitter::read_ring_map("/nonexistent/ring.map"); }, "map: a missing file");
  auto bad = [](const std::string& name, const std::string& what, const std::string& from, const std::string& to) {
    std::string t = kMap;
    const size_t at = t.find(from);
    if (at == std::string::npos) {
      check(false, "map test: no '" + from + "' to replace");
      return;
    }
    t.replace(at, from.size(), to);
    throws([&] { jitter::read_ring_map(tmp(name, t)); }, what);
  };
  bad("m1", "map: a stage missing a role", "xm9 b:n\n", "");
  bad("m2", "map: an instance listed twice", "xm9 b:n\n", "xm9 b:n\nxm9 c:n\n");
  bad("m3", "map: a role not known", "xm40 a:in", "xm40 a:ix");
  bad("m4", "map: a stage not known", "xm40 a:in", "xm40 d:in");
  bad("m5", "map: no colon", "xm40 a:in", "xm40 ain");
  bad("m6", "map: a third field", "xm40 a:in", "xm40 a:in 7");
  bad("m7", "map: one field", "xm40 a:in", "xm40");
  bad("m8", "map: a path for an instance", "xm40 a:in", "xvco.xm40 a:in");
  throws([] { jitter::read_ring_map(tmp("m9", "# nothing\n")); }, "map: empty");
}

// a known ISF and a known flicker and white density give a known jitter
// for a device of each role: the signs from the role's ISF combination
void ring_roles() {
  // na: cos, with a mean; pa and qa lag it: the four roles' effective ISFs
  // change sign at different places, and each has a mean of its own
  auto hn = [](double th) { return 1e12 * (0.3 + std::cos(2 * kPi * th)); };
  auto hp = [](double th) { return 1e12 * (-0.6 + 0.8 * std::sin(2 * kPi * th)); };
  auto hq = [](double th) { return 1e12 * (0.9 + 0.7 * std::sin(2 * kPi * th + 2.5)); };
  jitter::Isf isf;
  for (int i = 0; i < 400; ++i) {
    const double th = (i + 0.5) / 400;
    isf.add("na", th, hn(th));
    isf.add("pa", th, hp(th));
    isf.add("qa", th, hq(th));
  }
  const int K = 16;
  std::vector<double> theta;
  for (int k = 0; k < K; ++k) theta.push_back((k + 0.5) / K);
  const double W = 2e-24, F = 3e-22, f1 = 1e5, fa = 1e4, fb = 12.5e6, f0 = 800e6;
  struct Case {
    jitter::RingRole r;
    std::function<double(double)> h;      // the right combination, by hand
    std::function<double(double)> wrong;  // a swapped sign or role
  };
  const double b = 2.0 / 3.0;
  const std::vector<Case> cases = {
      {{'a', "p"}, hp, hq},
      {{'a', "ip"}, [&](double t) { return hn(t) - hp(t); }, [&](double t) { return hn(t) + hp(t); }},
      {{'a', "in"}, [&](double t) { return hn(t) - hq(t); }, [&](double t) { return hn(t) + hq(t); }},
      {{'a', "n"}, hq, hp},
      {{'b', "ip"}, [&](double t) { return hn(t - b) - hp(t - b); }, [&](double t) { return hn(t) - hp(t); }},
      {{'c', "in"}, [&](double t) { return hn(t - 1 + b) - hq(t - 1 + b); }, [&](double t) { return hn(t - b) - hq(t - b); }},
  };
  for (const auto& c : cases) {
    const std::string tag = c.r.name();
    // the frozen run's weighted output: |h_d| sqrt(S) at each instant
    jitter::CycloDevice d;
    d.instance = "xvco.xm1";
    d.f1 = f1;
    d.alpha = 1;
    double mean = 0, mean2 = 0, wrong_mean = 0;
    for (int k = 0; k < K; ++k) {
      const double h = c.h(theta[k]);
      d.white.push_back(h * h * W);
      d.flick.push_back(h * h * F);
      mean += h / K;
      mean2 += h * h / K;
      const double hw = c.wrong(theta[k]);
      wrong_mean += (hw >= 0 ? 1 : -1) * std::fabs(h) / K;
    }
    d.sign = jitter::isf_signs(isf, &c.r, theta);
    const jitter::Cyclo y = jitter::combine(d);
    near_rel(y.fl, mean * mean * F, 1e-6, tag + ": flicker <h_d sqrt F>^2");
    near_rel(y.w, mean2 * W, 1e-9, tag + ": white <h_d^2 W>");
    // the test tells the right combination from the wrong one
    check(std::fabs(wrong_mean * wrong_mean - mean * mean) > 0.15 * mean * mean,
          tag + ": a swapped sign or role would read 15 % or more apart");
    // the jitter: white and 1/f in closed form over fa..fb
    const double want = mean2 * W / (4 * kPi * kPi) * (1 / fa - 1 / fb) +
                        mean * mean * F * f1 / (4 * kPi * kPi) * (0.5 / (fa * fa) - 0.5 / (fb * fb));
    const double got = jitter::integrate([&](double f) { return y.sphi(f); }, fa, fb);
    near_rel(jitter::jitter_s(got, f0), std::sqrt(want) / (2 * kPi * f0), 1e-4, tag + ": rms jitter");
  }
  // off the map: the bound <|h| sqrt F>^2, larger than the signed mean
  const jitter::RingRole ip{'a', "ip"};
  jitter::CycloDevice d;
  d.f1 = f1;
  double abs_mean = 0, mean = 0;
  for (int k = 0; k < K; ++k) {
    const double h = hn(theta[k]) - hp(theta[k]);
    d.white.push_back(h * h * W);
    d.flick.push_back(h * h * F);
    abs_mean += std::fabs(h) / K;
    mean += h / K;
  }
  d.sign = jitter::isf_signs(isf, nullptr, theta);
  check(std::count(d.sign.begin(), d.sign.end(), 0) == K, "off the map: no sign");
  near_rel(jitter::combine(d).fl, abs_mean * abs_mean * F, 1e-9, "off the map: the bound");
  d.sign = jitter::isf_signs(isf, &ip, theta);
  check(jitter::combine(d).fl < 0.8 * abs_mean * abs_mean * F, "signed: under the bound");
  near_rel(jitter::combine(d).fl, mean * mean * F, 1e-6, "signed: the mean");
}

// ---- the gate lines' gain from stepped lines
void gate() {
  // f = f0 + kp dgp + kn dgn, the lines stepped, the ring answering at once
  const double f0 = 800e6, kp = -900e6, kn = 3300e6, vp = 0.9, vn = 0.85;
  std::vector<double> t, gp, gn, rise;
  double x = 0;
  auto lines = [&](double tt, double* p, double* n) {
    *p = vp + (tt > 20e-9 && tt < 30e-9 ? 5e-3 : tt >= 30e-9 && tt < 40e-9 ? -5e-3 : 0);
    *n = vn + (tt > 50e-9 && tt < 60e-9 ? 5e-3 : tt >= 60e-9 && tt < 70e-9 ? -5e-3 : 0);
  };
  while (x < 80e-9) {
    double p, n;
    lines(x, &p, &n);
    rise.push_back(x);
    const double per = 1 / (f0 + kp * (p - vp) + kn * (n - vn));
    for (int i = 0; i < 50; ++i) {
      t.push_back(x + i * per / 50);
      lines(x + i * per / 50, &p, &n);
      gp.push_back(p);
      gn.push_back(n);
    }
    x += per;
  }
  const jitter::GateGain g = jitter::gate_gain(t, gp, gn, rise, 10e-9, t.back(),
                                               {20e-9, 30e-9, 40e-9, 50e-9, 60e-9, 70e-9}, 1.5 / f0);
  near_rel(g.kp, kp, 0.01, "gate gain: P line");
  near_rel(g.kn, kn, 0.01, "gate gain: N line");
  check(g.kp < 0 && g.kn > 0, "gate gain: signs");
  throws([&] { jitter::gate_gain(t, gp, gn, rise, 10e-9, 12e-9, {}, 0); }, "gate gain: too few cycles");
}

// ---- missing or garbled input fails
void inputs() {
  throws([] { jitter::read_table("/nonexistent/ring.dat"); }, "table: a missing file");
  throws([] { jitter::read_table(tmp("g1", " time v(a)\n 1e-9 0.5\n 2e-9 x\n")); }, "table: a garbled number");
  throws([] { jitter::read_table(tmp("g2", " time v(a) v(b)\n 1e-9 0.5 1\n 2e-9 0.4\n")); }, "table: a short row");
  throws([] { jitter::read_table(tmp("g3", " time v(a)\n 2e-9 0.5\n 1e-9 0.4\n")); }, "table: time going back");
  throws([] { jitter::read_table(tmp("g4", " time v(a)\n 2e-9 0.5\n")); }, "table: one row");
  const jitter::Table t = jitter::read_table(tmp("ok", " time v(a)\n 1e-9 0.5\n 2e-9 0.7\n"));
  throws([&] { t.get("v(b)"); }, "table: a missing column");
  near_rel(jitter::value_at(t.scale(), t.get("v(a)"), 1.5e-9), 0.6, 1e-12, "table: value between samples");
  throws([&] { jitter::value_at(t.scale(), t.get("v(a)"), 3e-9); }, "table: a value outside the record");
  throws([] { jitter::read_kicks("/nonexistent/kicks.txt"); }, "kicks: a missing file");
  throws([] { jitter::read_kicks(tmp("k1", "1e-9 na 5e-15\n2e-9 zz 5e-15\n")); }, "kicks: an unknown node");
  throws([] { jitter::read_kicks(tmp("k2", "2e-9 na 5e-15\n1e-9 na 5e-15\n")); }, "kicks: times not rising");
  throws([] { jitter::read_kicks(tmp("k3", "1e-9 na 5e-15 7\n2e-9 na 5e-15\n")); }, "kicks: a garbled line");
  throws([] { jitter::read_noise("/nonexistent/frz_1"); }, "noise: a missing file");
  throws([] { jitter::read_noise(tmp("n1", " frequency inoise_spectrum onoise_spectrum\n 1e5 1 1\n 1e6 1 1\n")); },
         "noise: no device contributions");
  throws([] {
    jitter::read_noise(tmp("n2", " frequency onoise.m.xvco.xpa.msky onoise.m.xvco.xpa.msky.1overf\n 1e5 1e-12 2e-12\n 1e6 1e-12 1e-13\n"));
  }, "noise: a flicker part over its total");
  throws([] { jitter::read_figures("/nonexistent/cal.txt"); }, "figures: a missing file");
  throws([] { jitter::figure(jitter::read_figures(tmp("f1", "cal.band = seven\n")), "cal.band", "f1"); },
         "figures: a value that is not a number");
  const auto m = jitter::read_figures(tmp("f2", "cal.band = 7\ncase N 32\n"));
  throws([&] { jitter::figure(m, "cal.trim", "f2"); }, "figures: a missing key");
  // a noise table read right: device, instance, parts, split
  const jitter::NoiseTable nt = jitter::read_noise(
      tmp("n3", " frequency frequency onoise_spectrum onoise.m.xvco.xpa.msky onoise.m.xvco.xpa.msky.1overf "
                "onoise.m.xvco.xpa.msky.id onoise_r.xb.xr1.rbody onoise_r.xb.xr1.rbody_1overf\n"
                " 1e5 1e5 1 5e-12 4.89898e-12 1e-12 1e-13 0\n"
                " 1e6 1e6 1 1.8439e-12 1.5491933e-12 1e-12 1e-13 0\n"
                " 1e7 1e7 1 1.11355e-12 4.89898e-13 1e-12 1e-13 0\n"));
  check(nt.dev.size() == 2, "noise: two devices, parts not counted");
  bool seen = false;
  for (const auto& d : nt.dev)
    if (d.instance == "xvco.xpa") {
      seen = true;
      const jitter::Split s = jitter::split(nt, d);
      near_rel(s.white, 1e-24, 0.01, "noise: white part");
      near_rel(s.alpha, 1.0, 0.01, "noise: flicker slope");
      near_rel(s.flick, 24e-24, 0.01, "noise: flicker at f1");
    }
  check(seen, "noise: instance xvco.xpa from m.xvco.xpa.msky");
}

// ---- an edge's timing noise, and the flicker corner
void edges_corner() {
  jitter::Transition tr;
  tr.i_a = 100e-6;
  tr.c_f = 10e-15;
  tr.vdd_v = 1.8;
  tr.temp_c = 27;
  tr.noise.white = 1e-23;
  const double tw = 10e-15 * 0.9 / 100e-6;
  const double kt = 1.380649e-23 * 300.15;
  near_rel(tr.var(), 1e-23 * tw / (2 * 1e-8) + kt * 10e-15 / 1e-8, 1e-9, "edge: white variance a transition");
  near_rel(tr.s_tau(1e6, 25e6), 2 * tr.var() / 25e6, 1e-9, "edge: sampled once a period");
  tr.i_a = 0;
  throws([&] { tr.var(); }, "edge: no current");
  // white 1/f^2 and flicker 1/f^3 equal at 300 kHz
  auto w = [](double f) { return 1e-6 / (f * f); };
  auto fl = [](double f) { return 1e-6 * 3e5 / (f * f * f); };
  near_rel(jitter::corner(w, fl, 1e3, 1e8), 3e5, 0.01, "corner: where flicker meets white");
  check(jitter::corner(w, [](double f) { return 1e-9 / (f * f * f); }, 1e4, 1e8) == 1e4, "corner: under the range");
}

}  // namespace

int main(int argc, char** argv) {
  isf_white();
  isf_flicker();
  loop_shape();
  shares_order();
  isf_edges();
  isf_ring();
  ring_map();
  ring_roles();
  gate();
  inputs();
  edges_corner();
  // the command: no arguments is a usage error, a missing directory fails
  if (argc > 1) {
    const std::string bin = argv[1];
    check(std::system((bin + " > /dev/null 2>&1").c_str()) != 0, "command: no arguments fails");
    check(std::system((bin + " isf /nonexistent > /dev/null 2>&1").c_str()) != 0, "command: isf on a missing folder fails");
    check(std::system((bin + " total /nonexistent --fit /nonexistent --cal /nonexistent > /dev/null 2>&1").c_str()) != 0,
          "command: total on missing files fails");
  }
  return checks::summary("test_jitter");
}
