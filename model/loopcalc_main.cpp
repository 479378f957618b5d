// loopcalc: the command line over loopcalc.hpp.
//   loopcalc --kvco HZ_PER_V --icp A --n N --fref HZ --r2 OHM --c1 F --c2 F --r3 OHM --c3 F
//   loopcalc --design --kvco HZ_PER_V --icp A --n N --fref HZ --fc HZ
//            [--b C1_OVER_C2] [--k3 8] [--c3c2 0.2] [--pm DEG]
// Values take SPICE suffixes (50u, 65p, 15k, 25meg). Prints "name = number"
// lines; on failure a message on stderr and exit status 1 (2 for usage).
// In --design, a --pm that the proposal misses prints the figures and
// exits 1.
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <stdexcept>
#include <string>

#include "loopcalc.hpp"

namespace {

const char* kUsage =
    "usage:\n"
    "  loopcalc --kvco HZ_PER_V --icp A --n N --fref HZ --r2 OHM --c1 F --c2 F --r3 OHM --c3 F\n"
    "  loopcalc --design --kvco HZ_PER_V --icp A --n N --fref HZ --fc HZ\n"
    "           [--b C1/C2] [--k3 8] [--c3c2 0.2] [--pm DEG]\n"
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

int run(int argc, char** argv) {
  std::map<std::string, double> v;
  bool design = false;
  const std::set<std::string> known = {"kvco", "icp", "n",  "fref", "r2", "c1", "c2", "r3",
                                       "c3",   "fc",  "b",  "k3",   "c3c2", "pm"};
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    if (a == "--design") {
      design = true;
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
