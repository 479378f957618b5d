// ----------------------------------------------------------------------------
// jitter_main.cpp  Command line of the jitter estimate by source
// ----------------------------------------------------------------------------
// usage: jitter isf DIR
//        jitter total DIR --fit FITDIR --cal CALFILE [stated values]
// Files and method: doc/notes/jitter.md.
#include <sys/resource.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <algorithm>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "filter.hpp"
#include "fit.hpp"
#include "jitter.hpp"
#include "pumpfit.hpp"
#include "vcofit.hpp"

namespace {

using jitter::Error;
const double kPi = 3.14159265358979323846;
const char* kRingNodes[9] = {"na", "nb", "nc", "pa", "pb", "pc", "qa", "qb", "qc"};
const char* kHeld[11] = {"na", "nb", "nc", "pa", "pb", "pc", "qa", "qb", "qc", "vbp", "vbn"};

const char* kUsage =
    "usage: jitter isf DIR [--gap CYCLES] [--instants K] [--settle CYCLES]\n"
    "       jitter total DIR --fit FITDIR --cal CALFILE [--n N] [--ref-stages K] [--pfd-stages K]\n"
    "              [--div-stages K] [--out-stages K] [--duty-slope S_PER_V] [--duty-ci F]\n"
    "              [--duty-nf X] [--duty-bw HZ]\n";

double cpu_s() {
  rusage u{};
  getrusage(RUSAGE_SELF, &u);
  return u.ru_utime.tv_sec + u.ru_utime.tv_usec * 1e-6 + u.ru_stime.tv_sec + u.ru_stime.tv_usec * 1e-6;
}

std::string fmt(double x, const char* f = "%.4g") {
  char b[64];
  std::snprintf(b, sizeof b, f, x);
  return b;
}

double number(const std::string& s, const std::string& what) {
  char* e = nullptr;
  const double x = std::strtod(s.c_str(), &e);
  if (s.empty() || *e != '\0' || !std::isfinite(x)) throw Error(what + ": '" + s + "' is not a number");
  return x;
}

// log line (the script prefixes it)
void say(const std::string& s) { std::printf("jitter: %s\n", s.c_str()); }

// ---------------------------------------------------------------- isf

int cmd_isf(const std::string& dir, double gap, int instants, double settle) {
  const jitter::Table w = jitter::read_table(dir + "/ring.dat");
  const std::vector<jitter::Kick> kicks = jitter::read_kicks(dir + "/kicks.txt");
  const auto& t = w.scale();
  auto node = [&](const std::string& n) -> const std::vector<double>& { return w.get("v(xvco." + n + ")"); };
  // level: the middle of na's swing over the run-in
  double lo = 1e300, hi = -1e300;
  for (size_t i = 0; i < t.size() && t[i] < kicks.front().t; ++i) {
    lo = std::min(lo, node("na")[i]);
    hi = std::max(hi, node("na")[i]);
  }
  if (!(hi - lo > 0.3)) throw Error(dir + "/ring.dat: na swings under 0.3 V before the first kick: no ring");
  const double level = 0.5 * (lo + hi);
  std::vector<std::vector<double>> edges;
  for (const char* n : {"na", "nb", "nc"})
    for (bool r : {true, false}) edges.push_back(jitter::crossings(t, node(n), level, r));
  const jitter::IsfFit fit = jitter::fit_isf(edges, kicks, gap);
  const double T = fit.period_s;

  jitter::Isf isf;
  std::ofstream csv(dir + "/isf.csv");
  csv << "node,theta,h_rad_per_c,jump_s,rms_s,edges\n";
  double worst_rms = 0, hmax = 0;
  for (const auto& p : fit.pts) {
    csv << p.node << "," << fmt(p.theta, "%.6f") << "," << fmt(p.h, "%.6e") << "," << fmt(p.jump_s, "%.6e") << ","
        << fmt(p.rms_s, "%.3e") << "," << p.edges << "\n";
    if (p.node != "nb") isf.add(p.node, p.theta, p.h);
    worst_rms = std::max(worst_rms, p.rms_s);
    hmax = std::max(hmax, std::fabs(p.jump_s));
  }
  if (!csv) throw Error("cannot write " + dir + "/isf.csv");
  // a kick's fit must hold its jump well above the edges' scatter
  if (!(worst_rms < 0.05 * hmax))
    throw Error("isf: a fit's residual " + fmt(worst_rms * 1e12) + " ps is over 5 % of the largest jump " +
                fmt(hmax * 1e12) + " ps: kicks too small or the ring not settled");

  // the gate lines' static gain over the steps after the last kick
  std::ifstream sg(dir + "/segs.txt");
  if (!sg) throw Error("cannot read " + dir + "/segs.txt");
  std::vector<double> steps;
  std::string line;
  int lines = 0;
  while (std::getline(sg, line)) {
    std::istringstream r(line);
    std::string which, a, b, c, d;
    if (!(r >> which >> a >> b >> c >> d) || (which != "p" && which != "n"))
      throw Error(dir + "/segs.txt: want 'p|n t_plus t_minus t_end dv'");
    for (const std::string& x : {a, b, c}) steps.push_back(number(x, "segs"));
    ++lines;
  }
  if (lines != 2) throw Error(dir + "/segs.txt: want a p and an n line");
  const double from = kicks.back().t + (gap + 0.5) * T;
  const jitter::GateGain gg = jitter::gate_gain(t, w.get("v(xvco.vbp_s)"), w.get("v(xvco.vbn_s)"), edges[0], from,
                                                t.back(), steps, settle * T);
  if (!(gg.rms_hz < 1e-3 * gg.f0)) throw Error("gate gain: the fit's residual " + fmt(gg.rms_hz) + " Hz is over 1e-3");
  say("gate lines: df/dV " + fmt(gg.kp / 1e6, "%.1f") + " MHz/V on vbp, " + fmt(gg.kn / 1e6, "%.1f") +
      " MHz/V on vbn (" + std::to_string(gg.cycles) + " cycles, residual " + fmt(gg.rms_hz / 1e3, "%.2f") + " kHz)");
  std::map<std::string, double> gain{{"p", gg.kp}, {"n", gg.kn}};

  // the frozen instants over the run-in's last whole cycle
  std::ofstream fz(dir + "/freeze.txt");
  fz << "k t theta";
  for (const char* n : kHeld) fz << " v_" << n;
  for (const char* n : kRingNodes) fz << " w_" << n;
  fz << "\n";
  for (int k = 0; k < instants; ++k) {
    const double th = (k + 0.5) / instants;
    const double tk = fit.t_lead + th * T;
    fz << k + 1 << " " << fmt(tk, "%.9e") << " " << fmt(th, "%.6f");
    for (const char* n : kHeld) fz << " " << fmt(jitter::value_at(t, node(n), tk), "%.6f");
    for (const char* n : kRingNodes) fz << " " << fmt(jitter::isf_ring(isf, n, th) * 1e-12, "%.6e");
    fz << "\n";
  }
  if (!fz) throw Error("cannot write " + dir + "/freeze.txt");

  std::ofstream g(dir + "/gain.txt");
  g << "f0_hz = " << fmt(1 / T, "%.9e") << "\n"
    << "kp_hz_per_v = " << fmt(gain["p"], "%.6e") << "\n"
    << "kn_hz_per_v = " << fmt(gain["n"], "%.6e") << "\n"
    << "level_v = " << fmt(level, "%.6f") << "\n";
  for (const char* n : {"na", "pa", "qa"})
    g << "isf_rms_" << n << " = " << fmt(isf.rms(n), "%.6e") << "\nisf_mean_" << n << " = "
      << fmt(isf.mean(n), "%.6e") << "\n";
  if (!g) throw Error("cannot write " + dir + "/gain.txt");
  say("ring " + fmt(1 / T / 1e6, "%.4f") + " MHz over the run-in; " + std::to_string(fit.pts.size()) +
      " kicks, largest jump " + fmt(hmax * 1e12) + " ps, largest fit residual " + fmt(worst_rms * 1e12) + " ps");
  for (const char* n : {"na", "pa", "qa"})
    say("ISF " + std::string(n) + ": rms " + fmt(isf.rms(n)) + " rad/C, mean " + fmt(isf.mean(n)) + " rad/C, " +
        std::to_string(isf.points().at(n).size()) + " kicks");
  // a second stage kicked by hand: the symmetry's check
  for (const auto& p : fit.pts)
    if (p.node == "nb")
      say("symmetry: nb at " + fmt(p.theta, "%.3f") + ": " + fmt(p.h) + " rad/C against na at " +
          fmt(p.theta - 2.0 / 3.0, "%.3f") + ": " + fmt(jitter::isf_ring(isf, "nb", p.theta)) + " rad/C");
  return 0;
}

// ---------------------------------------------------------------- total

struct Source {
  std::string name;
  jitter::Density sphi;   // at the output, rad^2/Hz
};

double interp_loglog(const std::vector<double>& f, const std::vector<double>& y, double x) {
  if (x <= f.front()) return y.front();
  if (x >= f.back()) return y.back();
  size_t i = std::upper_bound(f.begin(), f.end(), x) - f.begin();
  const double a = std::log(f[i - 1]), b = std::log(f[i]);
  const double ya = std::log(std::max(y[i - 1], 1e-300)), yb = std::log(std::max(y[i], 1e-300));
  return std::exp(ya + (yb - ya) * (std::log(x) - a) / (b - a));
}

// a table's devices by instance, power summed; bench elements (outside
// xvco and xb, or the pump's xc and xirp) left out and reported
struct PerFreq {
  std::vector<double> f;
  std::map<std::string, std::vector<double>> white, flick;  // per instance, power
};

PerFreq per_instance(const jitter::NoiseTable& t, double scale2, const std::function<bool(const std::string&)>& keep,
                     double* bench_max = nullptr) {
  PerFreq p;
  p.f = t.f;
  std::vector<double> bench(t.f.size(), 0.0);
  for (const auto& d : t.dev) {
    const bool k = keep(d.instance);
    for (size_t i = 0; i < t.f.size(); ++i) {
      const double fl = d.flicker[i] * d.flicker[i] * scale2;
      const double w = std::max(0.0, d.total[i] * d.total[i] * scale2 - fl);
      if (!k) {
        bench[i] += w + fl;
        continue;
      }
      auto& wv = p.white[d.instance];
      auto& fv = p.flick[d.instance];
      wv.resize(t.f.size(), 0.0);
      fv.resize(t.f.size(), 0.0);
      wv[i] += w;
      fv[i] += fl;
    }
  }
  if (bench_max) {
    *bench_max = 0;
    for (double b : bench) *bench_max = std::max(*bench_max, b);
  }
  return p;
}

int cmd_total(const std::string& dir, const std::map<std::string, std::string>& opt) {
  auto get = [&](const std::string& k) -> std::string {
    auto it = opt.find(k);
    if (it == opt.end()) throw Error("total: give --" + k);
    return it->second;
  };
  auto num_or = [&](const std::string& k, double d) {
    auto it = opt.find(k);
    return it == opt.end() ? d : number(it->second, "--" + k);
  };
  const loopsim::FitDir fit = loopsim::read_fit(get("fit"));
  const loopsim::Params& p = fit.p;
  const std::string calf = get("cal");
  const auto cal = jitter::read_figures(calf);
  const int band = int(jitter::figure(cal, "cal.band", calf));
  const int trim = int(jitter::figure(cal, "cal.trim", calf));
  const double vlock = jitter::figure(cal, "cal.vlock_v", calf);
  const double n_div = num_or("n", 32);
  const double fout = n_div * p.fref_hz;
  const double kT = 1.380649e-23 * (p.temp_c + 273.15);

  // loop at the lock point, the corner's fit
  const loopsim::VcoFit vco(fit.vco);
  const loopsim::Curve cv = vco.curve(band, p.temp_c);
  const loopsim::TablePump pump(fit.pump);
  const loopsim::PumpCurrents pc = pump.at(trim, cv.irp_at(vlock), vlock / p.vdd_v, p.temp_c);
  const loopsim::FilterValues fv = loopsim::filter_at(fit.filter, p.temp_c);
  jitter::LoopShape ls;
  ls.loop.kvco = cv.slope(vlock);
  ls.loop.icp = 0.5 * (pc.up_a + pc.dn_a);
  ls.loop.n = n_div;
  ls.loop.fref = p.fref_hz;
  ls.loop.r2 = fv.r2;
  ls.loop.c1 = fv.c1;
  ls.loop.c2 = fv.c2;
  ls.loop.r3 = fv.r3;
  ls.loop.c3 = fv.c3;
  ls.fout = fout;
  loopcalc::validate(ls.loop);
  const loopcalc::Figures lf = loopcalc::analyse(ls.loop);
  say("loop: band " + std::to_string(band) + ", trim " + std::to_string(trim) + ", VCTRL " + fmt(vlock, "%.4f") +
      " V, Kvco " + fmt(ls.loop.kvco / 1e6, "%.1f") + " MHz/V, Icp " + fmt(ls.loop.icp * 1e6, "%.2f") +
      " uA, N " + fmt(n_div) + ", bandwidth " + fmt(lf.bw_hz / 1e6, "%.3f") + " MHz, phase margin " +
      fmt(lf.pm_deg, "%.1f") + " deg (fit " + get("fit") + ")");

  const double kvco = ls.loop.kvco;
  std::vector<Source> out;      // at the output, for the total
  std::vector<jitter::Share> sh;
  const double f1 = 1e4, f2 = 12.5e6;
  auto add = [&](const std::string& name, jitter::Density d) {
    out.push_back({name, d});
    sh.push_back({name, jitter::integrate(d, f1, f2), 0, 0});
  };
  auto ip = [](const std::string& inst) { return inst.compare(0, 5, "xvco.") == 0 || inst.compare(0, 3, "xb.") == 0; };

  // ---- 1. ring devices: the ISF and the frozen instants
  jitter::Isf isf;
  {
    std::ifstream in(dir + "/isf/isf.csv");
    if (!in) throw Error("cannot read " + dir + "/isf/isf.csv");
    std::string line;
    std::getline(in, line);
    while (std::getline(in, line)) {
      std::istringstream r(line);
      std::string n, th, h;
      if (!std::getline(r, n, ',') || !std::getline(r, th, ',') || !std::getline(r, h, ','))
        throw Error(dir + "/isf/isf.csv: garbled row '" + line + "'");
      if (n != "nb") isf.add(n, number(th, "isf.csv"), number(h, "isf.csv"));
    }
  }
  std::vector<double> theta;
  {
    std::ifstream in(dir + "/isf/freeze.txt");
    if (!in) throw Error("cannot read " + dir + "/isf/freeze.txt");
    std::string line;
    std::getline(in, line);
    while (std::getline(in, line)) {
      std::istringstream r(line);
      std::string k, t, th;
      if (!(r >> k >> t >> th)) throw Error(dir + "/isf/freeze.txt: garbled row");
      theta.push_back(number(th, "freeze.txt"));
    }
  }
  const size_t K = theta.size();
  if (K < 8) throw Error(dir + "/isf/freeze.txt: " + std::to_string(K) + " instants, 8 or more wanted");
  std::map<std::string, jitter::CycloDevice> cyc;  // by ngspice vector
  double bench_ring = 0, ip_ring = 0;
  for (size_t k = 0; k < K; ++k) {
    const jitter::NoiseTable t = jitter::read_noise(dir + "/frz/frz_" + std::to_string(k + 1));
    if (t.f.size() < 2) throw Error(t.source + ": two frequencies or more wanted");
    for (const auto& d : t.dev) {
      const jitter::Split sp = jitter::split(t, d);
      const double s2 = 1e24;  // (rad/s per V)^2: the weights are in rad/pC
      if (!ip(d.instance)) {
        bench_ring += sp.white * s2 / K;
        continue;
      }
      ip_ring += sp.white * s2 / K;
      auto& c = cyc[d.vector];
      if (c.instance.empty()) {
        c.instance = d.instance;
        c.f1 = sp.f1;
      }
      c.white.push_back(sp.white * s2);
      c.flick.push_back(sp.flick * s2);
      // the slope of the instant with the most flicker
      if (sp.flick * s2 >= *std::max_element(c.flick.begin(), c.flick.end())) c.alpha = sp.alpha;
    }
  }
  // the ring's devices by role, found by their connections (ring.map of
  // the frozen copy); each signed by its role's ISF, any other device on
  // the ring's nodes bounded
  const jitter::RingMap rmap = jitter::read_ring_map(dir + "/frz/ring.map");
  std::map<std::string, std::vector<jitter::Cyclo>> ring;  // by instance
  std::map<std::string, std::vector<std::string>> by_role;  // XPa: its instances
  for (auto& [v, c] : cyc) {
    if (c.white.size() != K) throw Error("ring: " + v + " is not in every instant's noise");
    const jitter::RingRole* r = rmap.find(c.instance);
    c.sign = jitter::isf_signs(isf, r, theta);
    ring[c.instance].push_back(jitter::combine(c));
    if (r) {
      auto& v2 = by_role[r->name()];
      if (std::find(v2.begin(), v2.end(), c.instance) == v2.end()) v2.push_back(c.instance);
    }
  }
  for (const auto& [inst, r] : rmap.dev)
    if (!ring.count("xvco." + inst))
      throw Error(rmap.source + ": " + inst + " (" + r.name() + ") is in no instant's noise");
  auto ring_sphi = [&](const std::string& inst, int part) {  // part 0 both, 1 white, 2 flicker
    const auto cs = ring.at(inst);
    return [cs, part](double f) {
      double s = 0;
      for (const auto& c : cs) {
        jitter::Cyclo x = c;
        if (part == 1) x.fl = 0;
        if (part == 2) x.w = 0;
        s += x.sphi(f);
      }
      return s;
    };
  };
  // the ring's devices role by role (a role's instances together), the
  // others on the ring's nodes together
  for (const auto& [name, insts] : by_role) {
    std::vector<std::function<double(double)>> ds;
    std::string list;
    for (const auto& i : insts) {
      ds.push_back(ring_sphi(i, 0));
      list += (list.empty() ? "" : " ") + i.substr(5);
    }
    say("ring " + name + ": " + list);
    add("ring " + name, [ds, ls](double f) {
      double s = 0;
      for (const auto& d : ds) s += d(f);
      return s * ls.vco(f);
    });
  }
  std::vector<std::string> others;
  for (const auto& [inst, cs] : ring)
    if (!rmap.find(inst)) others.push_back(inst);
  {
    std::vector<std::function<double(double)>> ds;
    for (const auto& i : others) ds.push_back(ring_sphi(i, 0));
    add("ring, other devices on its nodes", [ds, ls](double f) {
      double s = 0;
      for (const auto& d : ds) s += d(f);
      return s * ls.vco(f);
    });
  }
  say("ring: " + std::to_string(K) + " frozen instants, " + std::to_string(ring.size()) +
      " devices of the IP on its nodes, " + std::to_string(rmap.dev.size()) + " of them the ring's own by connection (" +
      rmap.source + "), signed; " + std::to_string(others.size()) + " others bounded; bench devices' white " +
      fmt(100 * bench_ring / (ip_ring + bench_ring), "%.2g") + " % of the total, left out");

  // ---- 2. static sources: frequency noise, Hz^2/Hz
  // the ring's own devices count in 1 (their map from the static copy)
  const jitter::NoiseTable st = jitter::read_noise(dir + "/sta/sta");
  const jitter::RingMap smap = jitter::read_ring_map(dir + "/sta/ring.map");
  for (const auto& [inst, r] : smap.dev) {
    bool seen = false;
    for (const auto& d : st.dev) seen = seen || d.instance == "xvco." + inst;
    if (!seen) throw Error(smap.source + ": " + inst + " (" + r.name() + ") is not in " + st.source);
  }
  double bench_sta = 0;
  const PerFreq sp = per_instance(st, 1.0, [&](const std::string& i) { return ip(i) && !smap.find(i); }, &bench_sta);
  std::vector<double> st_w(st.f.size(), 0.0), st_fl(st.f.size(), 0.0);
  for (const auto& [inst, w] : sp.white)
    for (size_t i = 0; i < st.f.size(); ++i) {
      st_w[i] += w[i];
      st_fl[i] += sp.flick.at(inst)[i];
    }
  auto st_dens = [&](const std::vector<double>& v) {
    const std::vector<double> f = st.f;
    return [f, v](double x) { return interp_loglog(f, v, x) / (x * x); };
  };
  {
    // each device's share at 1 and 10 MHz
    std::ofstream csv(dir + "/sta_shares.csv");
    csv << "instance,hz_rthz_1mhz,pct_1mhz,hz_rthz_10mhz,pct_10mhz\n";
    std::vector<std::pair<double, std::string>> rank;
    const double tot1 = interp_loglog(st.f, st_w, 1e6) + interp_loglog(st.f, st_fl, 1e6);
    const double tot10 = interp_loglog(st.f, st_w, 1e7) + interp_loglog(st.f, st_fl, 1e7);
    for (const auto& [inst, w] : sp.white) {
      std::vector<double> all(w);
      for (size_t i = 0; i < all.size(); ++i) all[i] += sp.flick.at(inst)[i];
      const double a = interp_loglog(st.f, all, 1e6), b = interp_loglog(st.f, all, 1e7);
      csv << inst << "," << fmt(std::sqrt(a)) << "," << fmt(100 * a / tot1, "%.3g") << "," << fmt(std::sqrt(b)) << ","
          << fmt(100 * b / tot10, "%.3g") << "\n";
      rank.push_back({a / tot1 + b / tot10, inst + ": " + fmt(std::sqrt(a), "%.3g") + " Hz/rtHz, " +
                                              fmt(100 * a / tot1, "%.3g") + " % at 1 MHz; " +
                                              fmt(std::sqrt(b), "%.3g") + " Hz/rtHz, " + fmt(100 * b / tot10, "%.3g") +
                                              " % at 10 MHz"});
    }
    std::sort(rank.rbegin(), rank.rend());
    say("static sources, the ring's frequency noise: " + fmt(std::sqrt(tot1), "%.4g") + " Hz/rtHz at 1 MHz, " +
        fmt(std::sqrt(tot10), "%.4g") + " Hz/rtHz at 10 MHz (kp v(vbp) + kn v(vbn); bench devices " +
        fmt(100 * bench_sta / (tot1 + bench_sta), "%.2g") + " %, left out; every device in " + dir + "/sta_shares.csv)");
    double rest = 0;
    int shown = 0, rest_n = 0;
    for (const auto& [x, text] : rank) {
      if (x >= 0.002 && shown < 24) {
        say("static " + text);
        ++shown;
      } else {
        rest += x;
        ++rest_n;
      }
    }
    say("static: " + std::to_string(rest_n) + " devices more, " + fmt(50 * rest, "%.2g") + " % together (mean of 1 and 10 MHz)");
    // sources for the total: each device shown, the rest together
    std::vector<std::string> rest_inst;
    for (const auto& [inst, w] : sp.white) {
      std::vector<double> all(w);
      for (size_t i = 0; i < all.size(); ++i) all[i] += sp.flick.at(inst)[i];
      auto d = st_dens(all);
      add("static " + inst, [d, ls](double f) { return d(f) * ls.vco(f); });
    }
  }

  // ---- 3. loop: the pump with UP and DN on, R2 and R3
  const jitter::NoiseTable pt = jitter::read_noise(dir + "/pump/pump");
  double bench_pump = 0;
  const PerFreq pp = per_instance(pt, 1.0, [](const std::string& i) { return i.compare(0, 3, "xc.") == 0 || i.compare(0, 5, "xirp.") == 0; },
                                  &bench_pump);
  std::vector<double> pw(pt.f.size(), 0.0), pfl(pt.f.size(), 0.0);
  for (const auto& [inst, w] : pp.white)
    for (size_t i = 0; i < pt.f.size(); ++i) {
      pw[i] += w[i];
      pfl[i] += pp.flick.at(inst)[i];
    }
  const double duty = p.pfd_reset_s * p.fref_hz;
  {
    const std::vector<double> f = pt.f;
    add("pump", [f, pw, pfl, duty, ls, kvco](double x) {
      const double si = duty * interp_loglog(f, pw, x) + duty * duty * interp_loglog(f, pfl, x);
      return si * ls.pump_to_vctrl(x) * kvco * kvco / (x * x) * ls.vco(x);
    });
    say("pump: " + fmt(std::sqrt(interp_loglog(f, pw, 1e6) + interp_loglog(f, pfl, 1e6)) * 1e12, "%.3g") +
        " pA/rtHz at 1 MHz with UP and DN on (" + fmt(std::sqrt(interp_loglog(f, pfl, 1e4)) * 1e12, "%.3g") +
        " pA/rtHz flicker at 10 kHz), on " + fmt(p.pfd_reset_s * 1e12, "%.4g") + " ps a reference period (" +
        fmt(100 * duty, "%.3g") + " %): white times the on-time's share, flicker times its square");
  }
  add("filter R2", [kT, ls, kvco](double f) {
    return 4 * kT * ls.loop.r2 * ls.r2_norton(f) * ls.pump_to_vctrl(f) * kvco * kvco / (f * f) * ls.vco(f);
  });
  add("filter R3", [kT, ls, kvco](double f) {
    return 4 * kT * ls.loop.r3 * ls.r3_to_vctrl(f) * kvco * kvco / (f * f) * ls.vco(f);
  });

  // ---- 4. edges: reference input, PFD, divider, output path; the duty loop
  auto path_tr = [&](const std::string& which) {
    const jitter::NoiseTable t = jitter::read_noise(dir + "/edge/edge_" + which);
    jitter::DeviceNoise sum;
    sum.total.assign(t.f.size(), 0.0);
    sum.flicker.assign(t.f.size(), 0.0);
    for (const auto& d : t.dev)
      for (size_t i = 0; i < t.f.size(); ++i) {
        sum.total[i] += d.total[i] * d.total[i];
        sum.flicker[i] += d.flicker[i] * d.flicker[i];
      }
    for (size_t i = 0; i < t.f.size(); ++i) {
      sum.total[i] = std::sqrt(sum.total[i]);
      sum.flicker[i] = std::sqrt(sum.flicker[i]);
    }
    const auto op = jitter::read_figures(dir + "/edge/run.log");
    jitter::Transition tr;
    tr.i_a = jitter::figure(op, which + "_i_a", dir + "/edge/run.log");
    tr.c_f = jitter::figure(op, which + "_c_f", dir + "/edge/run.log");
    tr.vdd_v = p.vdd_v;
    tr.temp_c = p.temp_c;
    tr.noise = jitter::split(t, sum);
    return tr;
  };
  const jitter::Transition fall = path_tr("fall"), rise = path_tr("rise");
  say("logic edge (an inverter at fan-out 4): " + fmt(std::sqrt(fall.var()) * 1e15, "%.3g") + " fs falling (" +
      fmt(fall.i_a * 1e6, "%.3g") + " uA into " + fmt(fall.c_f * 1e15, "%.3g") + " fF), " +
      fmt(std::sqrt(rise.var()) * 1e15, "%.3g") + " fs rising (" + fmt(rise.i_a * 1e6, "%.3g") + " uA into " +
      fmt(rise.c_f * 1e15, "%.3g") + " fF), white, per transition");
  const double wout = 2 * kPi * fout;
  auto path = [&](const std::string& name, const std::string& key, double def, double fs, bool in_loop) {
    const double n = num_or(key, def);
    say(name + ": " + fmt(n) + " transitions an edge (stated; doc/notes/jitter.md)");
    add(name, [fall, rise, n, fs, wout, ls, in_loop](double f) {
      const double st = 0.5 * n * (fall.s_tau(f, fs) + rise.s_tau(f, fs));
      return wout * wout * st * (in_loop ? ls.ref(f) : 1.0);
    });
  };
  path("reference input", "ref-stages", 4, p.fref_hz, true);
  path("PFD", "pfd-stages", 4, p.fref_hz, true);
  path("divider", "div-stages", 13, p.fref_hz, true);
  path("output path", "out-stages", 6, fout, false);
  {
    const double slope = num_or("duty-slope", 400e-12), ci = num_or("duty-ci", 160e-15);
    const double nf = num_or("duty-nf", 2), bw = num_or("duty-bw", 32e6);
    const double var = slope * slope * nf * kT / ci;
    say("output buffer's duty loop: " + fmt(std::sqrt(var) * 1e15, "%.3g") + " fs rms on the edges it moves (" +
        fmt(slope * 1e12, "%.3g") + " ps/V, n " + fmt(nf) + " kT / " + fmt(ci * 1e15, "%.3g") + " fF, over " +
        fmt(bw / 1e6, "%.3g") + " MHz; a stated estimate)");
    add("output buffer duty loop", [var, bw, wout](double f) {
      return wout * wout * var * (2 / kPi) / bw / (1 + (f / bw) * (f / bw));
    });
  }

  // ---- the free-running VCO: phase noise at 1 MHz and its flicker corner
  std::vector<std::function<double(double)>> vw, vf;
  for (const auto& [inst, cs] : ring) {
    vw.push_back(ring_sphi(inst, 1));
    vf.push_back(ring_sphi(inst, 2));
  }
  vw.push_back(st_dens(st_w));
  vf.push_back(st_dens(st_fl));
  auto vco_w = [vw](double f) { double s = 0; for (const auto& d : vw) s += d(f); return s; };
  auto vco_f = [vf](double f) { double s = 0; for (const auto& d : vf) s += d(f); return s; };
  const double l1 = 10 * std::log10(0.5 * (vco_w(1e6) + vco_f(1e6)));
  const double fc = jitter::corner(vco_w, vco_f, 1e4, 2e7);
  double ring_1 = 0;
  for (const auto& [inst, cs] : ring) ring_1 += ring_sphi(inst, 0)(1e6);
  {
    std::vector<std::function<double(double)>> rw(vw.begin(), vw.end() - 1), rf(vf.begin(), vf.end() - 1);
    auto ring_w = [rw](double f) { double s = 0; for (const auto& d : rw) s += d(f); return s; };
    auto ring_f = [rf](double f) { double s = 0; for (const auto& d : rf) s += d(f); return s; };
    const double rc = jitter::corner(ring_w, ring_f, 1e4, 2e7);
    say("ring's own devices: " + fmt(10 * std::log10(0.5 * ring_w(1e6)), "%.1f") + " dBc/Hz white and " +
        fmt(10 * std::log10(0.5 * ring_f(1e6) + 1e-300), "%.1f") + " dBc/Hz flicker at 1 MHz, flicker corner " +
        (rc <= 1e4 ? std::string("under 10 kHz") : rc >= 2e7 ? std::string("over 20 MHz") : fmt(rc / 1e3, "%.4g") + " kHz"));
  }
  say("free-running VCO: " + fmt(l1, "%.1f") + " dBc/Hz at 1 MHz (ring's devices " +
      fmt(10 * std::log10(0.5 * ring_1), "%.1f") + ", static sources " +
      fmt(10 * std::log10(0.5 * st_dens(st_w)(1e6) + 0.5 * st_dens(st_fl)(1e6)), "%.1f") + "), flicker corner " +
      (fc <= 1e4 ? std::string("under 10 kHz") : fc >= 2e7 ? std::string("over 20 MHz") : fmt(fc / 1e3, "%.4g") + " kHz") +
      " (aims: -98 dBc/Hz, 300 kHz); an estimate from simulated sensitivities and device noise");

  // ---- the total and the shares
  double total_ps = 0;
  const auto ranked = jitter::shares(sh, fout, &total_ps);
  say("random jitter at " + fmt(fout / 1e6, "%.4g") + " MHz, 10 kHz to 12.5 MHz: " + fmt(total_ps, "%.3f") +
      " ps rms (an estimate from simulated sensitivities and device noise, shaped by the corner's fitted loop)");
  double rest = 0;
  int rest_n = 0;
  for (const auto& s : ranked) {
    if (s.pct >= 0.05 || s.name.compare(0, 7, "static ") != 0) {
      say("source " + s.name + ": " + fmt(s.ps, "%.3f") + " ps, " + fmt(s.pct, "%.3g") + " %");
    } else {
      rest += s.pct;
      ++rest_n;
    }
  }
  say("static sources under 0.05 % each: " + std::to_string(rest_n) + " devices, " + fmt(rest, "%.2g") + " % together");
  // groups for the plot and the notes
  std::map<std::string, std::vector<size_t>> groups;
  for (size_t i = 0; i < out.size(); ++i) {
    const std::string& n = out[i].name;
    std::string g = n == "ring, other devices on its nodes" ? "ring other devices"
                    : n.compare(0, 5, "ring ") == 0 ? "ring devices"
                    : n.compare(0, 7, "static ") == 0 ? "static sources"
                    : n.compare(0, 7, "filter ") == 0 ? "filter R2 R3"
                    : (n == "reference input" || n == "PFD" || n == "divider") ? "reference PFD divider"
                    : (n == "output path" || n == "output buffer duty loop") ? "output path and duty loop" : n;
    groups[g].push_back(i);
  }
  for (const auto& [g, idx] : groups) {
    double v = 0;
    for (size_t i : idx) v += sh[i].var;
    say("group " + g + ": " + fmt(jitter::jitter_s(v, fout) * 1e12, "%.3f") + " ps, " +
        fmt(100 * v / std::pow(total_ps * 1e-12 * 2 * kPi * fout, 2), "%.3g") + " %");
  }
  {
    std::ofstream csv(dir + "/pn.csv");
    csv << "# pn.csv  Phase noise by source at the output, dBc/Hz (benches/jitter.sh, jitter total)\n";
    csv << "freq_hz,vco_free_running";
    for (const auto& [g, idx] : groups) csv << "," << g;
    csv << ",total\n";
    for (int i = 0; i <= 60; ++i) {
      const double f = 1e4 * std::pow(10.0, i / 20.0);
      if (f > 12.5e6 * 1.0001) break;
      csv << fmt(f, "%.5g") << "," << fmt(10 * std::log10(0.5 * (vco_w(f) + vco_f(f))), "%.2f");
      double tot = 0;
      for (const auto& [g, idx] : groups) {
        double v = 0;
        for (size_t k : idx) v += out[k].sphi(f);
        tot += v;
        csv << "," << fmt(10 * std::log10(0.5 * v + 1e-300), "%.2f");
      }
      csv << "," << fmt(10 * std::log10(0.5 * tot), "%.2f") << "\n";
    }
    if (!csv) throw Error("cannot write " + dir + "/pn.csv");
  }
  std::printf("jitter_ps = %.4f\n", total_ps);
  std::printf("jitter_cpu_s = %.2f\n", cpu_s());
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  std::vector<std::string> a(argv + 1, argv + argc);
  try {
    if (a.size() >= 2 && a[0] == "isf") {
      double gap = 1.0, settle = 1.5;
      int instants = 16;
      for (size_t i = 2; i < a.size(); ++i) {
        if (a[i] == "--gap" && i + 1 < a.size()) gap = number(a[++i], "--gap");
        else if (a[i] == "--instants" && i + 1 < a.size()) instants = int(number(a[++i], "--instants"));
        else if (a[i] == "--settle" && i + 1 < a.size()) settle = number(a[++i], "--settle");
        else throw Error("'" + a[i] + "' not understood");
      }
      if (instants < 8 || instants > 64) throw Error("--instants: 8 to 64");
      return cmd_isf(a[1], gap, instants, settle);
    }
    if (a.size() >= 2 && a[0] == "total") {
      std::map<std::string, std::string> opt;
      for (size_t i = 2; i < a.size(); ++i) {
        if (a[i].compare(0, 2, "--") != 0 || i + 1 >= a.size()) throw Error("'" + a[i] + "' not understood");
        opt[a[i].substr(2)] = a[i + 1];
        ++i;
      }
      return cmd_total(a[1], opt);
    }
    std::fprintf(stderr, "%s", kUsage);
    return 2;
  } catch (const std::exception& e) {
    std::fprintf(stderr, "jitter: %s\n", e.what());
    return 1;
  }
}
