// Tests of loopcalc against closed forms.
// usage: test_loopcalc PATH_TO_LOOPCALC_BINARY
// Ends with "N passed, N failed"; exit status 1 on any failure.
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

#include "loopcalc.hpp"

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
  } catch (const loopcalc::Error&) {
    ++passed;
    return;
  } catch (const std::exception& e) {
    check(false, what + ": threw another exception: " + e.what());
    return;
  }
  check(false, what + ": did not fail");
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

loopcalc::Loop arch_loop() {  // the architecture's first cut, Kvco 228 MHz/V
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
    loopcalc::Loop l = arch_loop();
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
  loopcalc::Loop a = arch_loop();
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
  loopcalc::Loop l = arch_loop();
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
  near(pm, 67.8, 0.05, "the architecture's filter phase, 68 deg at C1/C2 = 25");

  // R3-C3 loading: the product form against a nodal solve of nodes A, B:
  //   [Y1 + 1/R3, -1/R3; -1/R3, 1/R3 + s C3] [Va; Vb] = [I; 0]
  loopcalc::Loop m = arch_loop();
  for (double f0 : {1e4, 3e5, 1e6, 5e6, 3e7}) {
    std::complex<double> s(0, 2 * kPi * f0);
    std::complex<double> y1 = s * m.c2 + s * m.c1 / (1.0 + s * m.r2 * m.c1);
    std::complex<double> g3 = 1.0 / m.r3, a = y1 + g3, d = g3 + s * m.c3;
    std::complex<double> vb = g3 / (a * d - g3 * g3);
    std::complex<double> z = loopcalc::transimpedance(m, 2 * kPi * f0);
    near(std::abs(z / vb - 1.0), 0, 1e-12, "transimpedance = nodal solve at " + std::to_string(f0) + " Hz");
  }
  // the R3 pole and C3 cost phase: the full loop's margin is below the C2 loop's
  loopcalc::Loop c2only = arch_loop();
  c2only.r3 = c2only.c3 = 0;
  check(loopcalc::analyse(arch_loop()).pm_nolag_deg < loopcalc::analyse(c2only).pm_nolag_deg,
        "R3-C3 lowers the phase margin");
  // factor of 2 in Icp on the full loop: fc rises, by less than 2
  loopcalc::Loop h = arch_loop();
  h.icp *= 2;
  double r = loopcalc::analyse(h).fc_hz / loopcalc::analyse(arch_loop()).fc_hz;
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

void test_invalid() {
  loopcalc::Loop l = arch_loop();
  l.c1 = 0;
  throws([&] { loopcalc::analyse(l); }, "C1 = 0");
  l = arch_loop();
  l.icp = -1e-6;
  throws([&] { loopcalc::analyse(l); }, "negative Icp");
  l = arch_loop();
  l.r2 = 0;
  throws([&] { loopcalc::analyse(l); }, "R2 = 0");
  l = arch_loop();
  l.c3 = -1e-12;
  throws([&] { loopcalc::analyse(l); }, "negative C3");
  l = arch_loop();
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
  loopcalc::Figures f = loopcalc::analyse(arch_loop());
  check(r.rc == 0, "cli analysis runs");
  near(r.fig["fc_mhz"], f.fc_hz / 1e6, 1e-5, "cli fc");
  near(r.fig["pm_deg"], f.pm_deg, 1e-3, "cli pm");
  near(r.fig["bw_mhz"], f.bw_hz / 1e6, 1e-5, "cli bw");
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
                {"command line", test_cli}};
  for (auto& g : groups) {
    try {
      g.fn();
    } catch (const std::exception& e) {
      check(false, std::string(g.name) + ": unexpected exception: " + e.what());
    }
  }
  std::printf("%d passed, %d failed\n", passed, failed);
  return failed ? 1 : 0;
}
