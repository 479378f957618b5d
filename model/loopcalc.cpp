// ----------------------------------------------------------------------------
// loopcalc.cpp  Loop equations, filter design and band-step kick
// ----------------------------------------------------------------------------
#include "loopcalc.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

namespace loopcalc {

namespace {

const double kPi = 3.14159265358979323846;
const double kHalfPower = 0.70710678118654752440;  // 1/sqrt(2): -3 dB
using cd = std::complex<double>;

std::string num(double x) {
  char b[64];
  std::snprintf(b, sizeof b, "%.6g", x);
  return b;
}

// Golden-section search for the maximum of f on [a, b] (f unimodal there).
template <class F>
double golden_max(F f, double a, double b, int iters = 100) {
  const double g = 0.5 * (std::sqrt(5.0) - 1);
  double x1 = b - g * (b - a), x2 = a + g * (b - a);
  double f1 = f(x1), f2 = f(x2);
  for (int i = 0; i < iters; ++i) {
    if (f1 < f2) {
      a = x1;
      x1 = x2;
      f1 = f2;
      x2 = a + g * (b - a);
      f2 = f(x2);
    } else {
      b = x2;
      x2 = x1;
      f2 = f1;
      x1 = b - g * (b - a);
      f1 = f(x1);
    }
  }
  return 0.5 * (a + b);
}

// Bisection for g(x) = 0 on [a, b] with g(a), g(b) of opposite signs.
template <class F>
double bisect(F g, double a, double b, int iters = 200) {
  double ga = g(a);
  for (int i = 0; i < iters; ++i) {
    double m = 0.5 * (a + b), gm = g(m);
    if ((gm > 0) == (ga > 0)) {
      a = m;
      ga = gm;
    } else {
      b = m;
    }
  }
  return 0.5 * (a + b);
}

}  // namespace

void validate(const Loop& l) {
  if (!(l.kvco > 0)) throw Error("--kvco must be positive (Hz/V)");
  if (!(l.icp > 0)) throw Error("--icp must be positive (A)");
  if (!(l.n >= 1)) throw Error("--n must be at least 1");
  if (!(l.fref > 0)) throw Error("--fref must be positive (Hz)");
  if (!(l.c1 > 0)) throw Error("--c1 must be positive: the loop is type II");
  if (!(l.r2 > 0)) throw Error("--r2 must be positive: without it the loop has no zero");
  if (!(l.c2 >= 0) || !(l.r3 >= 0) || !(l.c3 >= 0))
    throw Error("--c2, --r3 and --c3 must not be negative");
  for (double x : {l.kvco, l.icp, l.n, l.fref, l.r2, l.c1, l.c2, l.r3, l.c3})
    if (!std::isfinite(x)) throw Error("every value must be finite");
}

cd admittance(const Loop& l, double w) {
  const cd s(0, w);
  return s * l.c2 + s * l.c1 / (1.0 + s * l.r2 * l.c1) + s * l.c3 / (1.0 + s * l.r3 * l.c3);
}

cd transimpedance(const Loop& l, double w) {
  const cd s(0, w);
  return 1.0 / (admittance(l, w) * (1.0 + s * l.r3 * l.c3));
}

cd open_loop(const Loop& l, double f, bool lag) {
  const double w = 2 * kPi * f;
  const cd s(0, w);
  cd g = l.icp * l.kvco * transimpedance(l, w) / (l.n * s);
  if (lag) g *= std::exp(-s * (0.5 / l.fref));
  return g;
}

double phase_deg(const Loop& l, double f, bool lag) {
  const double w = 2 * kPi * f;
  double ph = -kPi / 2 - std::arg(admittance(l, w)) - std::atan(w * l.r3 * l.c3);
  if (lag) ph -= w * 0.5 / l.fref;
  return ph * 180 / kPi;
}

cd closed_loop(const Loop& l, double f, bool lag) {
  cd g = open_loop(l, f, lag);
  return g / (1.0 + g);
}

Figures analyse(const Loop& l) {
  validate(l);
  Figures fg;
  // crossover: a log sweep over 12 decades around fref brackets it; more
  // than one crossing of |G| = 1 is refused
  auto lg = [&](double x) { return std::log(std::abs(open_loop(l, std::exp(x), false))); };
  const double x0 = std::log(l.fref * 1e-8), x1 = std::log(l.fref * 1e4);
  const int steps = 12 * 200;
  std::vector<double> roots;
  double prev = lg(x0);
  for (int i = 1; i <= steps; ++i) {
    double xa = x0 + (x1 - x0) * (i - 1) / steps, xb = x0 + (x1 - x0) * i / steps;
    double cur = lg(xb);
    if ((prev > 0) != (cur > 0)) roots.push_back(bisect(lg, xa, xb));
    prev = cur;
  }
  if (roots.empty())
    throw Error("no unity-gain crossover between " + num(l.fref * 1e-8) + " and " +
                num(l.fref * 1e4) + " Hz");
  if (roots.size() > 1) throw Error("|G| crosses 1 more than once: no single crossover");
  fg.fc_hz = std::exp(roots[0]);
  fg.pm_deg = 180 + phase_deg(l, fg.fc_hz, true);
  fg.pm_nolag_deg = 180 + phase_deg(l, fg.fc_hz, false);

  // closed loop: |T| on a log sweep from fc/1000 to 1000 fc; the bandwidth
  // is the highest crossing of 1/sqrt(2), the peaking the maximum
  for (bool lag : {true, false}) {
    auto lt = [&](double x) { return std::abs(closed_loop(l, std::exp(x), lag)); };
    const double a = std::log(fg.fc_hz * 1e-3), b = std::log(fg.fc_hz * 1e3);
    const int n = 6 * 400;
    double bw = NAN, best = -1, xbest = a;
    double pv = lt(a) - kHalfPower;
    for (int i = 0; i <= n; ++i) {
      double x = a + (b - a) * i / n, v = lt(x);
      if (v > best) {
        best = v;
        xbest = x;
      }
      double cv = v - kHalfPower;
      if (i > 0 && pv >= 0 && cv < 0) {
        double xa = a + (b - a) * (i - 1) / n;
        bw = std::exp(bisect([&](double y) { return lt(y) - kHalfPower; }, xa, x));
      }
      pv = cv;
    }
    if (std::isnan(bw))
      throw Error(std::string("closed loop") + (lag ? "" : " without lag") +
                  " never falls below -3 dB up to 1000 fc");
    double step = (b - a) / n;
    double xp = golden_max(lt, std::max(a, xbest - step), std::min(b, xbest + step));
    double peak = 20 * std::log10(std::max(best, lt(xp)));
    if (lag) {
      fg.bw_hz = bw;
      fg.peaking_db = peak;
    } else {
      fg.bw_nolag_hz = bw;
      fg.peaking_nolag_db = peak;
    }
  }
  return fg;
}

namespace {

// The loop of ratio b with C2 = 1 F, for the phase at fc (which does not
// depend on the scale of C2).
Loop unit_loop(const DesignSpec& d, double b, double tau_z) {
  Loop l;
  l.kvco = d.kvco;
  l.icp = d.icp;
  l.n = d.n;
  l.fref = d.fref;
  l.c2 = 1;
  l.c1 = b;
  l.r2 = tau_z / l.c1;
  if (d.c3c2 > 0) {
    l.c3 = d.c3c2;
    l.r3 = 1 / (2 * kPi * d.k3 * d.fc * l.c3);
  }
  return l;
}

void check_spec(const DesignSpec& d) {
  if (!(d.kvco > 0) || !(d.icp > 0) || !(d.n >= 1) || !(d.fref > 0) || !(d.fc > 0))
    throw Error("--design needs positive --kvco, --icp, --n, --fref and --fc");
  if (d.b && !(*d.b > 0)) throw Error("--b (C1/C2) must be positive");
  if (!(d.c3c2 >= 0)) throw Error("--c3c2 must not be negative");
  if (d.c3c2 > 0 && !(d.k3 > 0)) throw Error("--k3 must be positive");
  if (!d.b && !d.pm_deg) throw Error("--design needs --b, or --pm to choose it");
}

}  // namespace

double best_pm(const DesignSpec& d, double b, double* tau_z) {
  const double wc = 2 * kPi * d.fc;
  auto pm = [&](double x) { return 180 + phase_deg(unit_loop(d, b, std::exp(x) / wc), d.fc, true); };
  // coarse grid of w tau_z over 0.1 .. 1e5, then golden section around the best
  const double a = std::log(0.1), z = std::log(1e5);
  const int n = 800;
  int ib = 0;
  double best = -INFINITY;
  for (int i = 0; i <= n; ++i) {
    double v = pm(a + (z - a) * i / n);
    if (v > best) {
      best = v;
      ib = i;
    }
  }
  double step = (z - a) / n;
  double x = golden_max(pm, a + step * std::max(0, ib - 1), a + step * std::min(n, ib + 1));
  if (tau_z) *tau_z = std::exp(x) / wc;
  return std::max(best, pm(x));
}

Design design(const DesignSpec& d) {
  check_spec(d);
  Design out;
  if (d.b) {
    out.b = *d.b;
  } else {
    const double want = *d.pm_deg;
    double lo = 1, hi = 1e4;
    if (best_pm(d, hi) < want)
      throw Error("a phase margin of " + num(want) + " deg is out of reach: " + num(best_pm(d, hi)) +
                  " deg at C1/C2 = 1e4 with these k3, c3c2 and fc");
    if (best_pm(d, lo) >= want) {
      hi = lo;
    } else {
      for (int i = 0; i < 100; ++i) {
        double m = std::sqrt(lo * hi);
        (best_pm(d, m) >= want ? hi : lo) = m;
      }
    }
    out.b = hi;
  }
  double tau_z = 0;
  out.pm_best_deg = best_pm(d, out.b, &tau_z);
  Loop u = unit_loop(d, out.b, tau_z);
  const double c2 = std::abs(open_loop(u, d.fc, false));  // |G| scales as 1/C2
  Loop& l = out.loop;
  l = u;
  l.c2 = c2;
  l.c1 = out.b * c2;
  l.r2 = tau_z / l.c1;
  if (d.c3c2 > 0) {
    l.c3 = d.c3c2 * c2;
    l.r3 = 1 / (2 * kPi * d.k3 * d.fc * l.c3);
  }
  return out;
}

// ---------------------------------------------------------------- kick

namespace {

// the filter's state: v1 on C1, vA at the pump (if it holds charge), vB
struct KickState {
  double theta = 0, v1 = 0, va = 0, vb = 0;
};

struct KickLoop {
  const Loop& l;
  bool three;      // R3-C3 present: node B apart from node A
  double ca;       // capacitance at node A
  double g2, g3;   // 1/R2, 1/R3 (0 without R3-C3)

  explicit KickLoop(const Loop& loop)
      : l(loop),
        three(loop.r3 > 0 && loop.c3 > 0),
        ca(loop.c2 + (three ? 0 : loop.c3)),
        g2(1 / loop.r2),
        g3(three ? 1 / loop.r3 : 0) {}

  // node A's voltage when it holds no charge (C2 + C3 = 0 at A)
  double va_free(const KickState& x, double ip) const {
    return (ip + g2 * x.v1 + g3 * x.vb) / (g2 + g3);
  }
  double va(const KickState& x, double ip) const { return ca > 0 ? x.va : va_free(x, ip); }

  KickState slope(const KickState& x, double ip, double df) const {
    const double a = va(x, ip);
    const double vb = three ? x.vb : a;
    KickState d;
    d.theta = -2 * kPi * (l.kvco * vb + df) / l.n;
    d.v1 = g2 * (a - x.v1) / l.c1;
    if (ca > 0) d.va = (ip - g2 * (a - x.v1) - g3 * (a - vb)) / ca;
    if (three) d.vb = g3 * (a - x.vb) / l.c3;
    return d;
  }
};

KickState step(const KickState& x, const KickState& d, double h) {
  return {x.theta + h * d.theta, x.v1 + h * d.v1, x.va + h * d.va, x.vb + h * d.vb};
}

}  // namespace

namespace {

// the kick's integration for any frequency profile df(t) that is final from
// ramp_s on
Kick kick_profile(const Loop& l, const std::function<double(double)>& df, double ramp_s, bool lag) {
  const KickLoop k(l);
  const int per_ref = 400;
  const double h = 1 / (l.fref * per_ref);
  const int delay = per_ref / 2;  // Tref / 2
  // run length: the slower of the natural frequency's and the zero's scale
  const double wn = std::sqrt(l.icp * l.kvco / (l.n * (l.c1 + l.c2 + l.c3)));
  const double t_end = ramp_s + std::max(60 / wn, 12 * l.r2 * l.c1);
  const long steps = static_cast<long>(std::ceil(t_end / h));
  if (steps > 50000000L) throw Error("kick: the run would take over 5e7 steps");
  std::vector<double> hist(static_cast<size_t>(steps) + 1, 0.0);  // theta at each step
  auto theta_at = [&](long i) { return i < 0 ? 0.0 : hist[static_cast<size_t>(i)]; };
  const double ki = l.icp / (2 * kPi);
  KickState x;
  Kick out{0, 0};
  double tail = 0;  // max |theta| over the last fifth of the run after the ramp
  const double t_tail = ramp_s + 0.8 * (t_end - ramp_s);
  for (long i = 0; i < steps; ++i) {
    const double t = i * h;
    // the pump's input at t, t + h/2, t + h: theta now, or Tref/2 before
    double ip0, ip1, ip2;
    if (lag) {
      ip0 = ki * theta_at(i - delay);
      ip1 = ki * 0.5 * (theta_at(i - delay) + theta_at(i - delay + 1));
      ip2 = ki * theta_at(i - delay + 1);
    } else {
      ip0 = ip1 = ip2 = 0;  // set from the stage's own theta below
    }
    auto pump = [&](const KickState& s, double ipl) { return lag ? ipl : ki * s.theta; };
    KickState d1 = k.slope(x, pump(x, ip0), df(t));
    KickState x2 = step(x, d1, h / 2);
    KickState d2 = k.slope(x2, pump(x2, ip1), df(t + h / 2));
    KickState x3 = step(x, d2, h / 2);
    KickState d3 = k.slope(x3, pump(x3, ip1), df(t + h / 2));
    KickState x4 = step(x, d3, h);
    KickState d4 = k.slope(x4, pump(x4, ip2), df(t + h));
    x.theta += h / 6 * (d1.theta + 2 * d2.theta + 2 * d3.theta + d4.theta);
    x.v1 += h / 6 * (d1.v1 + 2 * d2.v1 + 2 * d3.v1 + d4.v1);
    x.va += h / 6 * (d1.va + 2 * d2.va + 2 * d3.va + d4.va);
    x.vb += h / 6 * (d1.vb + 2 * d2.vb + 2 * d3.vb + d4.vb);
    hist[static_cast<size_t>(i) + 1] = x.theta;
    const double e = std::fabs(x.theta) * 180 / kPi;
    if (!std::isfinite(e)) throw Error("kick: the loop's response is not finite (unstable loop)");
    if (e > out.peak_deg) {
      out.peak_deg = e;
      out.t_peak_s = t + h;
    }
    if (t >= t_tail) tail = std::max(tail, e);
  }
  if (!(tail < 0.5 * out.peak_deg))
    throw Error("kick: the error has not decayed to half its peak by the end of the run (" + num(t_end) +
                " s): no settled response");
  return out;
}

}  // namespace

Kick kick(const Loop& l, double df_hz, double ramp_s, bool lag) {
  validate(l);
  if (!std::isfinite(df_hz) || df_hz == 0) throw Error("kick: the step must be a finite non-zero frequency");
  if (!(ramp_s >= 0) || !std::isfinite(ramp_s)) throw Error("kick: the ramp time must be >= 0");
  auto df = [&](double t) { return ramp_s > 0 ? df_hz * std::min(1.0, t / ramp_s) : df_hz; };
  return kick_profile(l, df, ramp_s, lag);
}

std::vector<bool> dither_sequence(int cycles) {
  if (cycles < 1 || cycles > 4096) throw Error("dither: the transition must be 1 to 4096 reference cycles");
  std::vector<bool> seq;
  long acc = cycles / 2;  // half a count in
  for (long c = 0; c < cycles; ++c) {
    const long sum = acc + c;
    seq.push_back(sum >= cycles);
    acc = sum >= cycles ? sum - cycles : sum;
  }
  return seq;
}

Kick kick_dithered(const Loop& l, double df_hz, int cycles, bool lag) {
  validate(l);
  if (!std::isfinite(df_hz) || df_hz == 0) throw Error("kick: the step must be a finite non-zero frequency");
  const std::vector<bool> seq = dither_sequence(cycles);
  const double tref = 1 / l.fref;
  auto df = [&](double t) {
    const long c = static_cast<long>(std::floor(t / tref));
    if (c >= cycles) return df_hz;
    return seq[static_cast<size_t>(std::max(0L, c))] ? df_hz : 0.0;
  };
  return kick_profile(l, df, cycles * tref, lag);
}

double ramp_for(const Loop& l, double df_hz, double limit_deg) {
  if (!(limit_deg > 0)) throw Error("ramp_for: the limit must be positive");
  if (kick(l, df_hz, 0).peak_deg <= limit_deg) return 0;
  double lo = 0, hi = 1 / l.fref;
  for (int i = 0; kick(l, df_hz, hi).peak_deg > limit_deg; ++i) {
    if (i > 40) throw Error("ramp_for: no ramp up to " + num(hi) + " s meets " + num(limit_deg) + " deg");
    lo = hi;
    hi *= 2;
  }
  while (hi - lo > 1e-3 * hi) {
    const double m = 0.5 * (lo + hi);
    (kick(l, df_hz, m).peak_deg > limit_deg ? lo : hi) = m;
  }
  return hi;
}

}  // namespace loopcalc
