// ----------------------------------------------------------------------------
// loopcalc_main.cpp  Command line of the loop analysis
// ----------------------------------------------------------------------------
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <stdexcept>
#include <string>

#include "loopcalc.hpp"
#include "sweep.hpp"

namespace {

const char* kUsage =
    "usage:\n"
    "  loopcalc --kvco HZ_PER_V --icp A --n N --fref HZ --r2 OHM --c1 F --c2 F --r3 OHM --c3 F\n"
    "           [--step FRACTION [--limit 96] [--dither CYCLES]]\n"
    "  loopcalc --design --kvco HZ_PER_V --icp A --n N --fref HZ --fc HZ\n"
    "           [--b C1/C2] [--k3 8] [--c3c2 0.2] [--pm DEG]\n"
    "  loopcalc --pump-figures CSV [--codes LO:HI]\n"
    "  loopcalc --sweep --gain CSV --pump CSV --filter CSV (--k K | --choose-k LO:HI)\n"
    "           [--fref 25meg] [--w 256] [--step 0.045] [--limit 96] [--dither 64] [--cases OUT.csv]\n"
    "Values take SPICE suffixes (50u, 65p, 15k, 25meg).\n";

struct Usage : std::runtime_error {
  using std::runtime_error::runtime_error;
};

double value(const std::string& k, const std::string& f) {
  std::string s;
  for (char c : f) s += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  const char* b = s.c_str();
  char* e = nullptr;
  errno = 0;
  double x = std::strtod(b, &e);
  if (e == b) throw Usage("--" + k + ": '" + f + "' is not a number");
  static const std::map<std::string, double> scale = {
      {"", 1.0},   {"t", 1e12}, {"g", 1e9}, {"meg", 1e6}, {"k", 1e3},
      {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
  auto it = scale.find(e);
  if (it == scale.end()) throw Usage("--" + k + ": '" + f + "' has an unknown suffix");
  x *= it->second;
  if (!std::isfinite(x) || errno == ERANGE) throw Usage("--" + k + ": '" + f + "' is not finite");
  return x;
}

std::string out;
void put(const char* name, double x) {
  if (!std::isfinite(x)) throw loopcalc::Error(std::string(name) + " is not a finite number");
  char b[128];
  std::snprintf(b, sizeof b, "%s = %.6g\n", name, x);
  out += b;
}

void put_figures(const loopcalc::Loop& l) {
  loopcalc::Figures f = loopcalc::analyse(l);
  put("fc_mhz", f.fc_hz / 1e6);
  put("pm_deg", f.pm_deg);
  put("pm_nolag_deg", f.pm_nolag_deg);
  put("bw_mhz", f.bw_hz / 1e6);
  put("bw_nolag_mhz", f.bw_nolag_hz / 1e6);
  put("peaking_db", f.peaking_db);
  put("peaking_nolag_db", f.peaking_nolag_db);
  const double pi = 3.14159265358979323846;
  put("fz_khz", 1 / (2 * pi * l.r2 * l.c1) / 1e3);
  if (l.c2 > 0) put("fp2_mhz", (l.c1 + l.c2) / (2 * pi * l.r2 * l.c1 * l.c2) / 1e6);
  if (l.r3 > 0 && l.c3 > 0) put("fp3_mhz", 1 / (2 * pi * l.r3 * l.c3) / 1e6);
}

// ---- --sweep

std::ifstream open_in(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw loopcalc::Error("cannot read " + path);
  return f;
}

std::string describe(const loopcalc::Case& c) {
  char b[512];
  std::snprintf(b, sizeof b,
                "%s %g C, band %d at %.2f VDD (%.3f V, %.1f MHz), trim %d calibrated at %g C (band %d, "
                "N %ld, C_L %ld, C_H %ld), Kvco %.1f MHz/V, IRP %.2f uA, Icp %.2f uA, N %.2f: "
                "fc %.3f MHz, bw %.3f MHz, pm %.1f deg",
                c.corner.c_str(), c.temp_c, c.band, c.frac, c.vctrl_v, c.freq_hz / 1e6, c.trim.trim, c.temp_cal_c,
                c.band_cal, c.n_cal, c.trim.count_low, c.trim.count_high, c.kvco / 1e6, c.irp_a * 1e6,
                c.loop.icp * 1e6, c.loop.n, c.fig.fc_hz / 1e6, c.fig.bw_hz / 1e6, c.fig.pm_deg);
  return b;
}

void write_cases(const std::string& path, const loopcalc::SweepResult& r) {
  std::ofstream f(path);
  if (!f) throw loopcalc::Error("cannot write " + path);
  f << "corner,temp_c,band,frac,vctrl_v,freq_hz,kvco_hz_per_v,irp_a,temp_cal_c,band_cal,n_cal,c_l,c_h,trim,"
       "icp_a,n,fc_hz,bw_hz,pm_deg,peaking_db,kick_deg,kick_dither_deg\n";
  char b[512];
  for (const auto& c : r.cases) {
    std::snprintf(b, sizeof b, "%s,%g,%d,%.4g,%.6g,%.9g,%.6g,%.6g,%g,%d,%ld,%ld,%ld,%d,%.6g,%.6g,%.6g,%.6g,%.4f,%.4f,%.2f,%.2f\n",
                  c.corner.c_str(), c.temp_c, c.band, c.frac, c.vctrl_v, c.freq_hz, c.kvco, c.irp_a, c.temp_cal_c,
                  c.band_cal, c.n_cal, c.trim.count_low, c.trim.count_high, c.trim.trim, c.loop.icp, c.loop.n,
                  c.fig.fc_hz, c.fig.bw_hz, c.fig.pm_deg, c.fig.peaking_db, c.kick_deg, c.kick_dither_deg);
    f << b;
  }
  if (!f) throw loopcalc::Error("write failed: " + path);
}

int run_sweep(const std::map<std::string, std::string>& sv, const std::map<std::string, double>& v) {
  auto path = [&](const char* k) {
    auto it = sv.find(k);
    if (it == sv.end()) throw Usage(std::string("--sweep needs --") + k);
    return it->second;
  };
  std::ifstream gf = open_in(path("gain")), pf = open_in(path("pump")), ff = open_in(path("filter"));
  const auto gain = loopcalc::read_gain(gf, path("gain"));
  const loopcalc::Pump pump(loopcalc::read_pump(pf, path("pump")));
  const auto filter = loopcalc::read_filter(ff, path("filter"));
  loopcalc::SweepSpec spec;
  if (v.count("fref")) spec.fref = v.at("fref");
  if (v.count("w")) spec.w = std::lround(v.at("w"));
  if (v.count("step")) spec.step = v.at("step");
  if (v.count("dither")) {
    const double d = v.at("dither");
    if (d != std::floor(d) || d < 0) throw Usage("--dither is a whole number of reference cycles (0: none)");
    spec.dither = static_cast<int>(d);
  }
  const double limit = v.count("limit") ? v.at("limit") : 96;
  if (!(spec.step > 0 && spec.step < 0.5)) throw Usage("--step is a fraction of f, in (0, 0.5)");
  const bool has_k = v.count("k") > 0, has_choose = sv.count("choose-k") > 0;
  if (has_k == has_choose) throw Usage("--sweep needs one of --k and --choose-k");
  if (has_choose) {
    const std::string& r = sv.at("choose-k");
    size_t colon = r.find(':');
    if (colon == std::string::npos) throw Usage("--choose-k takes LO:HI");
    long lo = std::lround(value("choose-k", r.substr(0, colon))), hi = std::lround(value("choose-k", r.substr(colon + 1)));
    // the specification's rows: bandwidth 0.8..1.6 MHz, phase margin 45 deg
    loopcalc::KChoice kc = loopcalc::choose_k(gain, pump, filter, spec, lo, hi, 0.8e6, 1.6e6, 45);
    put("k_best", static_cast<double>(kc.k));
    put("k_best_margin", kc.margin);
    spec.k = kc.k;
  } else {
    double k = v.at("k");
    if (k != std::floor(k)) throw Usage("--k is a whole number");
    spec.k = static_cast<long>(k);
  }
  loopcalc::SweepResult r = loopcalc::sweep(gain, pump, filter, spec);
  const auto& cs = r.cases;
  int tmin = 31, tmax = 0;
  double fcmin = INFINITY, fcmax = 0;
  for (const auto& c : cs) {
    tmin = std::min(tmin, c.trim.trim);
    tmax = std::max(tmax, c.trim.trim);
    fcmin = std::min(fcmin, c.fig.fc_hz);
    fcmax = std::max(fcmax, c.fig.fc_hz);
  }
  put("k", static_cast<double>(spec.k));
  put("cases", static_cast<double>(cs.size()));
  put("trim_min", tmin);
  put("trim_max", tmax);
  put("fc_min_mhz", fcmin / 1e6);
  put("fc_max_mhz", fcmax / 1e6);
  put("bw_min_mhz", cs[r.bw_min].fig.bw_hz / 1e6);
  put("bw_max_mhz", cs[r.bw_max].fig.bw_hz / 1e6);
  put("bw_ratio", cs[r.bw_max].fig.bw_hz / cs[r.bw_min].fig.bw_hz);
  put("pm_min_deg", cs[r.pm_min].fig.pm_deg);
  put("kick_max_deg", cs[r.kick_max].kick_deg);
  put("kick_at_bw_min_deg", cs[r.bw_min].kick_deg);
  put("kick_at_bw_max_deg", cs[r.bw_max].kick_deg);
  if (spec.dither > 0) {
    put("dither_cycles", spec.dither);
    put("kick_dither_max_deg", cs[r.kick_dither_max].kick_dither_deg);
  }
  const double ramp = loopcalc::ramp_for(cs[r.kick_max].loop, spec.step * cs[r.kick_max].freq_hz, limit);
  put("ramp_for_limit_us", ramp * 1e6);
  out += "# bw_min: " + describe(cs[r.bw_min]) + "\n";
  out += "# bw_max: " + describe(cs[r.bw_max]) + "\n";
  out += "# pm_min: " + describe(cs[r.pm_min]) + "\n";
  out += "# kick_max: " + describe(cs[r.kick_max]) + "\n";
  if (spec.dither > 0) out += "# kick_dither_max: " + describe(cs[r.kick_dither_max]) + "\n";
  if (sv.count("cases")) write_cases(sv.at("cases"), r);
  return 0;
}

// ---- --pump-figures

int run_pump_figures(const std::map<std::string, std::string>& sv) {
  const std::string& p = sv.at("pump-figures");
  std::ifstream f = open_in(p);
  const auto rows = loopcalc::read_pump(f, p);
  long lo = 0, hi = 31;
  if (sv.count("codes")) {
    const std::string& r = sv.at("codes");
    size_t colon = r.find(':');
    if (colon == std::string::npos) throw Usage("--codes takes LO:HI");
    lo = std::lround(value("codes", r.substr(0, colon)));
    hi = std::lround(value("codes", r.substr(colon + 1)));
  }
  loopcalc::PumpFigures all = loopcalc::pump_figures(rows, 0, 31);
  loopcalc::PumpFigures use = loopcalc::pump_figures(rows, static_cast<int>(lo), static_cast<int>(hi));
  put("rows", static_cast<double>(all.rows));
  put("mismatch_worst_pct", use.mismatch_worst_pct);
  put("mismatch_worst_code", use.worst.code);
  put("mismatch_worst_vfrac", use.worst.frac);
  put("mismatch_worst_ir_ua", use.worst.ir_up_a * 1e6);
  put("mismatch_worst_all_codes_pct", all.mismatch_worst_pct);
  put("mismatch_worst_all_codes_code", all.worst.code);
  put("unit_ratio_min", use.unit_min);
  put("unit_ratio_max", use.unit_max);
  return 0;
}

int run(int argc, char** argv) {
  std::map<std::string, double> v;
  std::map<std::string, std::string> sv;  // --sweep's file names and K range
  bool design = false, sweep = false;
  const std::set<std::string> known = {"kvco", "icp", "n",  "fref", "r2", "c1", "c2", "r3",
                                       "c3",   "fc",  "b",  "k3",   "c3c2", "pm", "k", "w", "step", "limit", "dither"};
  const std::set<std::string> words = {"gain", "pump", "filter", "cases", "choose-k", "pump-figures", "codes"};
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    if (a == "--design") {
      design = true;
      continue;
    }
    if (a == "--sweep") {
      sweep = true;
      continue;
    }
    if (a.size() > 2 && a.compare(0, 2, "--") == 0 && words.count(a.substr(2))) {
      std::string k = a.substr(2);
      if (i + 1 >= argc) throw Usage("--" + k + " needs a value");
      if (sv.count(k)) throw Usage("--" + k + " given twice");
      sv[k] = argv[++i];
      continue;
    }
    if (a == "--help" || a == "-h") {
      std::fputs(kUsage, stdout);
      std::exit(0);
    }
    if (a.size() < 3 || a.compare(0, 2, "--") != 0 || !known.count(a.substr(2)))
      throw Usage("unknown argument " + a);
    std::string k = a.substr(2);
    if (i + 1 >= argc) throw Usage("--" + k + " needs a value");
    if (v.count(k)) throw Usage("--" + k + " given twice");
    v[k] = value(k, argv[++i]);
  }
  if (sv.count("pump-figures")) {
    if (design || sweep || !v.empty() || sv.size() > 1 + sv.count("codes"))
      throw Usage("--pump-figures takes only --codes");
    return run_pump_figures(sv);
  }
  if (sv.count("codes")) throw Usage("--codes belongs to --pump-figures");
  if (design && sweep) throw Usage("--design and --sweep are two modes");
  if (sweep) {
    for (const char* k : {"kvco", "icp", "n", "r2", "c1", "c2", "r3", "c3", "fc", "b", "k3", "c3c2", "pm"})
      if (v.count(k)) throw Usage(std::string("--") + k + " does not belong to --sweep");
    return run_sweep(sv, v);
  }
  if (!sv.empty() || v.count("k") || v.count("w"))
    throw Usage("--gain, --pump, --filter, --cases, --k, --choose-k and --w belong to --sweep");
  if ((v.count("step") || v.count("limit")) && design) throw Usage("--step and --limit do not belong to --design");
  auto need = [&](const char* k) {
    if (!v.count(k)) throw Usage(std::string("--") + k + " is required");
    return v[k];
  };
  if (!design) {
    for (const char* k : {"fc", "b", "k3", "c3c2", "pm"})
      if (v.count(k)) throw Usage(std::string("--") + k + " belongs to --design");
    loopcalc::Loop l;
    l.kvco = need("kvco");
    l.icp = need("icp");
    l.n = need("n");
    l.fref = need("fref");
    l.r2 = need("r2");
    l.c1 = need("c1");
    l.c2 = need("c2");
    l.r3 = need("r3");
    l.c3 = need("c3");
    put_figures(l);
    if (v.count("step")) {
      // the band-step kick: a step of this fraction of f = N fref at the VCO
      const double df = v["step"] * l.n * l.fref;
      put("kick_deg", loopcalc::kick(l, df, 0).peak_deg);
      if (v.count("dither")) {
        const double d = v["dither"];
        if (d != std::floor(d) || d < 1) throw Usage("--dither is a whole number of reference cycles");
        put("kick_dither_deg", loopcalc::kick_dithered(l, df, static_cast<int>(d)).peak_deg);
      }
      put("ramp_for_limit_us", loopcalc::ramp_for(l, df, v.count("limit") ? v["limit"] : 96) * 1e6);
    }
    return 0;
  }
  for (const char* k : {"r2", "c1", "c2", "r3", "c3"})
    if (v.count(k)) throw Usage(std::string("--") + k + " is what --design proposes");
  loopcalc::DesignSpec d;
  d.kvco = need("kvco");
  d.icp = need("icp");
  d.n = need("n");
  d.fref = need("fref");
  d.fc = need("fc");
  if (v.count("b")) d.b = v["b"];
  if (v.count("k3")) d.k3 = v["k3"];
  if (v.count("c3c2")) d.c3c2 = v["c3c2"];
  if (v.count("pm")) d.pm_deg = v["pm"];
  loopcalc::Design r = loopcalc::design(d);
  put("b", r.b);
  put("r2_kohm", r.loop.r2 / 1e3);
  put("c1_pf", r.loop.c1 * 1e12);
  put("c2_pf", r.loop.c2 * 1e12);
  put("r3_kohm", r.loop.r3 / 1e3);
  put("c3_pf", r.loop.c3 * 1e12);
  put_figures(r.loop);
  if (d.pm_deg) {
    bool met = r.pm_best_deg >= *d.pm_deg - 1e-9;
    put("pm_met", met ? 1 : 0);
    if (!met) {
      std::fputs(out.c_str(), stdout);
      std::fprintf(stderr, "loopcalc: the wanted %g deg is not met: %.3g deg at C1/C2 = %g\n",
                   *d.pm_deg, r.pm_best_deg, r.b);
      return 1;
    }
  }
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    int rc = run(argc, argv);
    if (rc == 0) std::fputs(out.c_str(), stdout);
    return rc;
  } catch (const Usage& e) {
    std::fprintf(stderr, "loopcalc: %s\n%s", e.what(), kUsage);
    return 2;
  } catch (const std::exception& e) {
    std::fprintf(stderr, "loopcalc: %s\n", e.what());
    return 1;
  }
}
