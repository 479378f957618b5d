// ----------------------------------------------------------------------------
// fit.cpp  Fit directory of one corner, read and checked
// ----------------------------------------------------------------------------
#include "fit.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

namespace loopsim {

const double kGridTemps[3] = {-40, 42.5, 125};
const int kGridBandLow = 0, kGridBandHigh = 31, kGridBandsLeast = 3;
const int kGridBands[5] = {0, 8, 16, 24, 31};
const double kVcoFracsRequired[3] = {0.32, 0.50, 0.68};
const double kVcoFracs[5] = {0.32, 0.50, 0.62, 0.68, 0.70};
const double kPumpFracs[3] = {0.32, 0.50, 0.68};
const double kPumpTemps[2] = {-40, 125};

namespace {

std::string fmt(double x) {
  char b[64];
  std::snprintf(b, sizeof b, "%.6g", x);
  return b;
}

bool same(double a, double b, double tol) { return std::fabs(a - b) <= tol; }

double number(const std::string& f, const std::string& where) {
  const char* b = f.c_str();
  char* e = nullptr;
  errno = 0;
  double x = std::strtod(b, &e);
  if (f.empty() || e == b || *e != '\0' || errno == ERANGE || !std::isfinite(x))
    throw Error(where + ": '" + f + "' is not a number");
  return x;
}

std::ifstream open(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error(path + ": cannot be read");
  return in;
}

}  // namespace

namespace {

// the distinct values, rising; two within tol are one
std::vector<double> distinct(const std::vector<double>& values, double tol) {
  std::vector<double> out;
  for (double x : values) {
    bool seen = false;
    for (double u : out) seen = seen || same(u, x, tol);
    if (!seen) out.push_back(x);
  }
  std::sort(out.begin(), out.end());
  return out;
}

}  // namespace

std::vector<double> table_temps(const std::vector<double>& temps) { return distinct(temps, 0.01); }

std::vector<double> grid_temps(const std::vector<GainRow>& rows) {
  std::vector<double> t;
  for (const auto& r : rows) t.push_back(r.temp_c);
  return table_temps(t);
}

void require_span(const FitDir& f, const std::string& what) {
  std::vector<double> tp, tf;
  for (const auto& r : f.pump) tp.push_back(r.temp_c);
  for (const auto& r : f.filter) tf.push_back(r.temp_c);
  const std::pair<const char*, std::vector<double>> tables[3] = {
      {"vco.csv", grid_temps(f.vco)}, {"pump.csv", table_temps(tp)}, {"filter.csv", table_temps(tf)}};
  for (const auto& [name, t] : tables)
    for (double end : kPumpTemps) {
      bool ok = false;
      for (double u : t) ok = ok || same(u, end, 0.01);
      if (!ok) throw Error(what + ": " + name + " has no rows at " + fmt(end) + " C (this case needs -40 to 125 C)");
    }
}

std::vector<int> grid_bands(const std::vector<GainRow>& rows) {
  std::set<int> set;
  for (const auto& r : rows) {
    if (r.band < kGridBandLow || r.band > kGridBandHigh)
      throw Error("vco.csv: band " + std::to_string(r.band) + " outside " + std::to_string(kGridBandLow) + ".." +
                  std::to_string(kGridBandHigh));
    set.insert(r.band);
  }
  if (!set.count(kGridBandLow) || !set.count(kGridBandHigh))
    throw Error("vco.csv: the grid needs bands " + std::to_string(kGridBandLow) + " and " +
                std::to_string(kGridBandHigh));
  if (static_cast<int>(set.size()) < kGridBandsLeast)
    throw Error("vco.csv: " + std::to_string(set.size()) + " grid bands, at least " +
                std::to_string(kGridBandsLeast) + " needed");
  return {set.begin(), set.end()};
}

std::vector<double> grid_fracs(const std::vector<GainRow>& rows) {
  std::vector<double> f;
  for (const auto& r : rows) f.push_back(r.frac);
  const std::vector<double> out = distinct(f, 0.005);
  for (double need : kVcoFracsRequired) {
    bool ok = false;
    for (double u : out) ok = ok || same(u, need, 0.005);
    if (!ok) throw Error("vco.csv: no level at " + fmt(need) + " VDD (VL, Vmid and VH are required)");
  }
  return out;
}

Params read_params(std::istream& in, const std::string& source) {
  std::map<std::string, std::string> kv;
  std::string line;
  size_t n = 0;
  while (std::getline(in, line)) {
    ++n;
    const std::string where = source + " line " + std::to_string(n);
    std::string body = line.substr(0, line.find('#'));
    std::istringstream ss(body);
    std::string key, val, extra;
    if (!(ss >> key)) continue;  // blank or comment
    if (!(ss >> val) || (ss >> extra)) throw Error(where + ": not a `key value` line");
    if (!kv.emplace(key, val).second) throw Error(where + ": key '" + key + "' given twice");
  }
  auto text = [&](const char* k) -> const std::string& {
    auto it = kv.find(k);
    if (it == kv.end()) throw Error(source + ": no key '" + std::string(k) + "'");
    return it->second;
  };
  auto num = [&](const char* k) { return number(text(k), source + " key " + k); };
  Params p;
  p.corner = text("corner");
  if (p.corner != "tt" && p.corner != "ss" && p.corner != "ff")
    throw Error(source + ": corner '" + p.corner + "' is not tt, ss or ff");
  p.vdd_v = num("vdd_v");
  p.temp_c = num("temp_c");
  p.fref_hz = num("fref_hz");
  p.vl_v = num("vl_v");
  p.vmid_v = num("vmid_v");
  p.vh_v = num("vh_v");
  p.above_rise_v = num("above_rise_v");
  p.above_fall_v = num("above_fall_v");
  p.below_fall_v = num("below_fall_v");
  p.below_rise_v = num("below_rise_v");
  p.comp_delay_s = num("comp_delay_s");
  p.pfd_reset_s = num("pfd_reset_s");
  p.pfd_offset_s = num("pfd_offset_s");
  p.precharge_tau_s = num("precharge_tau_s");
  p.vco_start_tau_s = num("vco_start_tau_s");
  p.vco_step_tau_s = num("vco_step_tau_s");
  // plausibility
  if (!(p.vdd_v > 1 && p.vdd_v < 2.5)) throw Error(source + ": vdd_v " + fmt(p.vdd_v) + " is not a supply");
  if (!(p.fref_hz > 0)) throw Error(source + ": fref_hz must be positive");
  if (!(0 < p.vl_v && p.vl_v < p.vmid_v && p.vmid_v < p.vh_v && p.vh_v < p.vdd_v))
    throw Error(source + ": taps must rise, 0 < vl_v < vmid_v < vh_v < vdd_v");
  if (!(p.above_fall_v < p.above_rise_v) || !(p.below_fall_v < p.below_rise_v))
    throw Error(source + ": each comparator's falling threshold must lie under its rising one");
  if (!(p.below_rise_v < p.above_fall_v)) throw Error(source + ": the BELOW thresholds must lie under ABOVE's");
  if (!(p.comp_delay_s >= 0) || !(p.pfd_reset_s > 0) || !(p.precharge_tau_s > 0) ||
      !(p.vco_start_tau_s > 0) || !(p.vco_step_tau_s >= 0))
    throw Error(source + ": delays and time constants must be positive (comp_delay_s, vco_step_tau_s >= 0)");
  if (!(std::fabs(p.pfd_offset_s) < 1e-9)) throw Error(source + ": pfd_offset_s over 1 ns");
  return p;
}

void check_fit(const FitDir& f) {
  const std::string& c = f.p.corner;
  // VCO grid
  std::map<std::tuple<double, int, double>, int> seen;
  for (const auto& r : f.vco) {
    if (r.corner != c) throw Error("vco.csv: a row of corner " + r.corner + " in a " + c + " fit");
    if (++seen[{r.temp_c, r.band, r.frac}] > 1)
      throw Error("vco.csv: " + fmt(r.temp_c) + " C band " + std::to_string(r.band) + " frac " + fmt(r.frac) +
                  " given twice");
  }
  const std::vector<int> bands = grid_bands(f.vco);
  const std::vector<double> temps = grid_temps(f.vco);
  const std::vector<double> fracs = grid_fracs(f.vco);
  if (temps.size() > 3) throw Error("vco.csv: more than three temperatures");
  for (double t : temps)
    for (int b : bands)
      for (double fr : fracs) {
        bool ok = false;
        for (const auto& r : f.vco)
          if (same(r.temp_c, t, 0.01) && r.band == b && same(r.frac, fr, 0.005)) ok = true;
        if (!ok)
          throw Error("vco.csv: no grid point at " + fmt(t) + " C, band " + std::to_string(b) + ", frac " + fmt(fr));
      }
  // pump: every code, its three OUT levels, two IR levels or more, both ends
  for (const auto& r : f.pump)
    if (r.corner != c) throw Error("pump.csv: a row of corner " + r.corner + " in a " + c + " fit");
  std::vector<double> ptemps;
  for (const auto& r : f.pump) ptemps.push_back(r.temp_c);
  ptemps = table_temps(ptemps);
  if (ptemps.empty()) throw Error("pump.csv: no rows");
  for (double t : ptemps)
    for (int code = 0; code < 32; ++code)
      for (double fr : kPumpFracs) {
        std::set<long> irs;
        for (const auto& r : f.pump)
          if (same(r.temp_c, t, 0.01) && r.code == code && same(r.frac, fr, 0.005))
            irs.insert(std::lround(0.5e10 * (r.ir_up_a + r.ir_dn_a)));
        if (irs.size() < 2)
          throw Error("pump.csv: fewer than two IR levels at " + fmt(t) + " C, code " + std::to_string(code) +
                      ", OUT " + fmt(fr) + " VDD");
      }
  // the pump's IR levels span the grid's IRP (15% allowed, as loopcalc's Pump)
  double irp_lo = INFINITY, irp_hi = 0, ir_lo = INFINITY, ir_hi = 0;
  for (const auto& r : f.vco) {
    irp_lo = std::min(irp_lo, r.irp_a);
    irp_hi = std::max(irp_hi, r.irp_a);
  }
  for (const auto& r : f.pump) {
    ir_lo = std::min(ir_lo, 0.5 * (r.ir_up_a + r.ir_dn_a));
    ir_hi = std::max(ir_hi, 0.5 * (r.ir_up_a + r.ir_dn_a));
  }
  if (ir_lo > 1.15 * irp_lo || ir_hi < irp_hi / 1.15)
    throw Error("pump.csv: IR " + fmt(ir_lo * 1e6) + ".." + fmt(ir_hi * 1e6) + " uA does not span the grid's IRP " +
                fmt(irp_lo * 1e6) + ".." + fmt(irp_hi * 1e6) + " uA");
  // filter
  for (const auto& r : f.filter)
    if (r.corner != c) throw Error("filter.csv: a row of corner " + r.corner + " in a " + c + " fit");
  if (f.filter.empty()) throw Error("filter.csv: no rows");
  for (const auto& r : f.filter)
    if (!(r.c2 > 0 && r.r3 > 0 && r.c3 > 0)) throw Error("filter.csv: the model needs C2, R3 and C3 positive");
}

FitDir read_fit(const std::string& dir) {
  FitDir f;
  {
    auto in = open(dir + "/params.txt");
    f.p = read_params(in, dir + "/params.txt");
  }
  {
    auto in = open(dir + "/vco.csv");
    f.vco = loopcalc::read_gain(in, dir + "/vco.csv");
  }
  {
    auto in = open(dir + "/pump.csv");
    f.pump = loopcalc::read_pump(in, dir + "/pump.csv");
  }
  {
    auto in = open(dir + "/filter.csv");
    f.filter = loopcalc::read_filter(in, dir + "/filter.csv");
  }
  check_fit(f);
  return f;
}

}  // namespace loopsim
