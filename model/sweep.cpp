// ----------------------------------------------------------------------------
// sweep.cpp  Tables, trim rule, lock points and the worst cases
// ----------------------------------------------------------------------------
#include "sweep.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <istream>
#include <set>
#include <sstream>
#include <tuple>

namespace loopcalc {

namespace {

std::string fmt(double x) {
  char b[64];
  std::snprintf(b, sizeof b, "%.6g", x);
  return b;
}

std::string strip(const std::string& s) {
  size_t a = s.find_first_not_of(" \t\r\n");
  if (a == std::string::npos) return "";
  return s.substr(a, s.find_last_not_of(" \t\r\n") - a + 1);
}

// A CSV table: the header's names, then rows of as many fields.
struct Csv {
  std::vector<std::string> names;
  std::vector<std::vector<std::string>> rows;
  std::vector<std::string> where;  // "source line n" of each row
  size_t col(const std::string& name, const std::string& source) const {
    auto it = std::find(names.begin(), names.end(), name);
    if (it == names.end()) throw Error(source + ": no column '" + name + "' in the header");
    return static_cast<size_t>(it - names.begin());
  }
};

Csv read_csv(std::istream& in, const std::string& source) {
  Csv t;
  std::string line;
  size_t n = 0;
  while (std::getline(in, line)) {
    ++n;
    std::string l = strip(line.substr(0, line.find('#')));
    if (l.empty()) continue;
    std::vector<std::string> f;
    std::stringstream ss(l);
    std::string x;
    while (std::getline(ss, x, ',')) f.push_back(strip(x));
    if (l.back() == ',') f.push_back("");
    const std::string where = source + " line " + std::to_string(n);
    if (t.names.empty()) {
      std::set<std::string> seen;
      for (const auto& s : f)
        if (s.empty() || !seen.insert(s).second) throw Error(where + ": a header name is empty or repeated");
      t.names = f;
      continue;
    }
    if (f.size() != t.names.size())
      throw Error(where + ": " + std::to_string(f.size()) + " fields, the header has " +
                  std::to_string(t.names.size()));
    t.rows.push_back(f);
    t.where.push_back(where);
  }
  if (t.names.empty()) throw Error(source + ": empty, no header");
  if (t.rows.empty()) throw Error(source + ": a header and no rows");
  return t;
}

double number(const std::string& f, const std::string& where) {
  const char* b = f.c_str();
  char* e = nullptr;
  errno = 0;
  double x = std::strtod(b, &e);
  if (f.empty() || e == b || *e != '\0' || errno == ERANGE || !std::isfinite(x))
    throw Error(where + ": '" + f + "' is not a number");
  return x;
}

int whole(const std::string& f, const std::string& where) {
  double x = number(f, where);
  if (x != std::floor(x) || std::fabs(x) > 1e6) throw Error(where + ": '" + f + "' is not a whole number");
  return static_cast<int>(x);
}

bool same(double a, double b, double tol) { return std::fabs(a - b) <= tol; }

const double kVl = 0.32, kVmid = 0.50, kVh = 0.68;  // the window, fractions of VDD
const double kFracTol = 0.005;

}  // namespace

// ---------------------------------------------------------------- tables

std::vector<GainRow> read_gain(std::istream& in, const std::string& source) {
  Csv t = read_csv(in, source);
  const size_t c = t.col("corner", source), tc = t.col("temp_c", source), b = t.col("band", source),
               fr = t.col("frac", source), v = t.col("vctrl_v", source), f = t.col("freq_hz", source),
               i = t.col("irp_a", source);
  std::vector<GainRow> out;
  for (size_t r = 0; r < t.rows.size(); ++r) {
    const auto& x = t.rows[r];
    const std::string& w = t.where[r];
    GainRow g;
    g.corner = x[c];
    if (g.corner.empty()) throw Error(w + ": empty corner");
    g.temp_c = number(x[tc], w);
    g.band = whole(x[b], w);
    g.frac = number(x[fr], w);
    g.vctrl_v = number(x[v], w);
    g.freq_hz = number(x[f], w);
    g.irp_a = number(x[i], w);
    if (g.band < 0) throw Error(w + ": negative band");
    if (!(g.frac > 0 && g.frac < 1)) throw Error(w + ": frac must lie in (0, 1)");
    if (!(g.vctrl_v > 0) || !(g.freq_hz > 0) || !(g.irp_a > 0))
      throw Error(w + ": vctrl_v, freq_hz and irp_a must be positive");
    out.push_back(g);
  }
  return out;
}

std::vector<PumpRow> read_pump(std::istream& in, const std::string& source) {
  Csv t = read_csv(in, source);
  const size_t c = t.col("corner", source), tc = t.col("temp_c", source), k = t.col("code", source),
               fr = t.col("vfrac", source), ru = t.col("ir_up_a", source), iu = t.col("iup_a", source),
               rd = t.col("ir_dn_a", source), id = t.col("idn_a", source);
  std::vector<PumpRow> out;
  for (size_t r = 0; r < t.rows.size(); ++r) {
    const auto& x = t.rows[r];
    const std::string& w = t.where[r];
    PumpRow p;
    p.corner = x[c];
    if (p.corner.empty()) throw Error(w + ": empty corner");
    p.temp_c = number(x[tc], w);
    p.code = whole(x[k], w);
    p.frac = number(x[fr], w);
    p.ir_up_a = number(x[ru], w);
    p.iup_a = number(x[iu], w);
    p.ir_dn_a = number(x[rd], w);
    p.idn_a = number(x[id], w);
    if (p.code < 0 || p.code > 31) throw Error(w + ": code outside 0..31");
    if (!(p.ir_up_a > 0) || !(p.iup_a > 0) || !(p.ir_dn_a > 0) || !(p.idn_a > 0))
      throw Error(w + ": currents must be positive");
    out.push_back(p);
  }
  return out;
}

std::vector<FilterRow> read_filter(std::istream& in, const std::string& source) {
  Csv t = read_csv(in, source);
  const size_t c = t.col("corner", source), tc = t.col("temp_c", source), r2 = t.col("r2_ohm", source),
               c1 = t.col("c1_f", source), c2 = t.col("c2_f", source), r3 = t.col("r3_ohm", source),
               c3 = t.col("c3_f", source);
  std::vector<FilterRow> out;
  for (size_t r = 0; r < t.rows.size(); ++r) {
    const auto& x = t.rows[r];
    const std::string& w = t.where[r];
    FilterRow f;
    f.corner = x[c];
    if (f.corner.empty()) throw Error(w + ": empty corner");
    f.temp_c = number(x[tc], w);
    f.r2 = number(x[r2], w);
    f.c1 = number(x[c1], w);
    f.c2 = number(x[c2], w);
    f.r3 = number(x[r3], w);
    f.c3 = number(x[c3], w);
    if (!(f.r2 > 0) || !(f.c1 > 0) || f.c2 < 0 || f.r3 < 0 || f.c3 < 0)
      throw Error(w + ": R2 and C1 must be positive, the rest not negative");
    out.push_back(f);
  }
  return out;
}

PumpFigures pump_figures(const std::vector<PumpRow>& rows, int code_lo, int code_hi) {
  PumpFigures f;
  std::vector<double> mm, unit;
  std::vector<const PumpRow*> in;
  for (const auto& r : rows) {
    if (r.code < code_lo || r.code > code_hi) continue;
    mm.push_back(std::fabs(200 * (r.iup_a - r.idn_a) / (r.iup_a + r.idn_a)));
    unit.push_back(0.5 * (r.iup_a / r.ir_up_a + r.idn_a / r.ir_dn_a) / (0.25 * (r.code + 1)));
    in.push_back(&r);
  }
  if (in.empty()) throw Error("pump figures: no rows for codes " + std::to_string(code_lo) + ".." + std::to_string(code_hi));
  const PumpRow& w = *in[index_max(mm)];
  f.worst = w;
  f.mismatch_worst_pct = 200 * (w.iup_a - w.idn_a) / (w.iup_a + w.idn_a);
  f.unit_min = unit[index_min(unit)];
  f.unit_max = unit[index_max(unit)];
  f.rows = in.size();
  return f;
}

// ---------------------------------------------------------------- calibration

long gain_count(double f_hz, long n, double fref_hz, long w) {
  if (!(f_hz > 0) || !(fref_hz > 0) || n < 1 || w < 1) throw Error("gain_count: f, fref, N and W must be positive");
  long double x = static_cast<long double>(w) * f_hz / (static_cast<long double>(n) * fref_hz);
  if (!(x < 1e9L)) throw Error("gain_count: count too large");
  return static_cast<long>(std::floor(x));
}

long divide_ratio(double f_vmid_hz, double fref_hz) {
  if (!(f_vmid_hz > 0) || !(fref_hz > 0)) throw Error("divide_ratio: f and fref must be positive");
  return std::clamp(std::lround(f_vmid_hz / fref_hz), 16L, 32L);
}

Trim trim_rule(long k, long count_low, long count_high) {
  if (k < 0 || k > 1023) throw Error("trim: K = " + std::to_string(k) + " is not a 10-bit value");
  if (count_low < 0 || count_high < 0) throw Error("trim: counts must not be negative");
  if (count_high <= count_low)
    throw Error("trim: calibration error, C_H = " + std::to_string(count_high) + " is not above C_L = " +
                std::to_string(count_low));
  const long d = count_high - count_low;
  Trim t;
  t.count_low = count_low;
  t.count_high = count_high;
  t.q = (2 * k * (count_high + count_low) + 64 * d) / (128 * d);  // both >= 0: floor
  t.trim = static_cast<int>(std::clamp(t.q - 1, 0L, 31L));
  return t;
}

// ---------------------------------------------------------------- lock point

double local_slope(const std::vector<double>& x, const std::vector<double>& y, size_t i) {
  const size_t n = x.size();
  if (n < 3 || y.size() != n || i >= n) throw Error("local_slope: need 3 or more points and i inside");
  for (size_t j = 1; j < n; ++j)
    if (!(x[j] > x[j - 1])) throw Error("local_slope: x must rise");
  const size_t m = std::clamp<size_t>(i, 1, n - 2);
  const double x0 = x[m - 1], x1 = x[m], x2 = x[m + 1], t = x[i];
  // derivative of the Lagrange parabola through the three points, at t
  return y[m - 1] * (2 * t - x1 - x2) / ((x0 - x1) * (x0 - x2)) +
         y[m] * (2 * t - x0 - x2) / ((x1 - x0) * (x1 - x2)) +
         y[m + 1] * (2 * t - x0 - x1) / ((x2 - x0) * (x2 - x1));
}

Pump::Pump(std::vector<PumpRow> rows) : rows_(std::move(rows)) {
  if (rows_.empty()) throw Error("pump: no rows");
}

double Pump::icp(const std::string& corner, double temp_c, int code, double ir_a, double frac) const {
  // the corner's measured temperature nearest temp_c
  double best = INFINITY, t_use = 0;
  for (const auto& r : rows_)
    if (r.corner == corner && std::fabs(r.temp_c - temp_c) < best) {
      best = std::fabs(r.temp_c - temp_c);
      t_use = r.temp_c;
    }
  if (!std::isfinite(best)) throw Error("pump: no rows for corner " + corner);
  // ratio (r_up + r_dn) / 2 against IR, at each measured OUT level
  std::map<double, std::vector<std::pair<double, double>>> by_frac;
  for (const auto& r : rows_)
    if (r.corner == corner && r.temp_c == t_use && r.code == code)
      by_frac[r.frac].push_back({0.5 * (r.ir_up_a + r.ir_dn_a), 0.5 * (r.iup_a / r.ir_up_a + r.idn_a / r.ir_dn_a)});
  if (by_frac.empty())
    throw Error("pump: no rows for code " + std::to_string(code) + " at " + corner + " " + fmt(t_use) + " C");
  if (frac < by_frac.begin()->first - 0.02 || frac > by_frac.rbegin()->first + 0.02)
    throw Error("pump: OUT at " + fmt(frac) + " VDD is outside the measured levels");
  std::vector<double> fr, ratio;
  for (auto& [f, pts] : by_frac) {
    std::sort(pts.begin(), pts.end());
    const double lo = pts.front().first, hi = pts.back().first;
    if (ir_a < lo / 1.15 || ir_a > hi * 1.15)
      throw Error("pump: IR " + fmt(ir_a * 1e6) + " uA is outside the measured " + fmt(lo * 1e6) + ".." +
                  fmt(hi * 1e6) + " uA (code " + std::to_string(code) + ", " + corner + ")");
    double r = pts.front().second;
    if (pts.size() > 1) {
      size_t j = 1;
      while (j + 1 < pts.size() && pts[j].first < ir_a) ++j;
      const auto &a = pts[j - 1], &b = pts[j];
      if (!(b.first > a.first)) throw Error("pump: IR repeated for code " + std::to_string(code));
      r = a.second + (b.second - a.second) * (ir_a - a.first) / (b.first - a.first);
    }
    fr.push_back(f);
    ratio.push_back(r);
  }
  // linear in OUT / VDD, held at the end values outside
  double r;
  if (frac <= fr.front()) {
    r = ratio.front();
  } else if (frac >= fr.back()) {
    r = ratio.back();
  } else {
    size_t j = 1;
    while (fr[j] < frac) ++j;
    r = ratio[j - 1] + (ratio[j] - ratio[j - 1]) * (frac - fr[j - 1]) / (fr[j] - fr[j - 1]);
  }
  return ir_a * r;
}

// ---------------------------------------------------------------- the sweep

size_t index_min(const std::vector<double>& v) {
  if (v.empty()) throw Error("index_min: empty");
  size_t b = 0;
  for (size_t i = 1; i < v.size(); ++i)
    if (v[i] < v[b]) b = i;
  return b;
}

size_t index_max(const std::vector<double>& v) {
  if (v.empty()) throw Error("index_max: empty");
  size_t b = 0;
  for (size_t i = 1; i < v.size(); ++i)
    if (v[i] > v[b]) b = i;
  return b;
}

namespace {

// one band's points, rising in frac
struct Band {
  int band = 0;
  std::vector<GainRow> pts;
  double at(double frac, const char* what) const {
    for (const auto& p : pts)
      if (same(p.frac, frac, kFracTol)) return p.freq_hz;
    throw Error(pts.front().corner + " " + fmt(pts.front().temp_c) + " C band " + std::to_string(band) + ": no " +
                what + " point (frac " + fmt(frac) + ")");
  }
};

using Key = std::pair<std::string, double>;  // corner, temperature

std::map<Key, std::vector<Band>> group(const std::vector<GainRow>& gain) {
  std::map<Key, std::map<int, std::vector<GainRow>>> g;
  for (const auto& r : gain) g[{r.corner, r.temp_c}][r.band].push_back(r);
  std::map<Key, std::vector<Band>> out;
  for (auto& [key, bands] : g) {
    for (auto& [b, pts] : bands) {
      std::sort(pts.begin(), pts.end(), [](const GainRow& a, const GainRow& c) { return a.frac < c.frac; });
      for (size_t i = 1; i < pts.size(); ++i) {
        if (!(pts[i].frac > pts[i - 1].frac + 1e-9))
          throw Error(key.first + " " + fmt(key.second) + " C band " + std::to_string(b) + ": frac " +
                      fmt(pts[i].frac) + " given twice");
        if (!(pts[i].vctrl_v > pts[i - 1].vctrl_v) || !(pts[i].freq_hz > pts[i - 1].freq_hz))
          throw Error(key.first + " " + fmt(key.second) + " C band " + std::to_string(b) +
                      ": vctrl and f must rise with frac");
      }
      if (pts.size() < 3)
        throw Error(key.first + " " + fmt(key.second) + " C band " + std::to_string(b) + ": fewer than 3 points");
      Band bd;
      bd.band = b;
      bd.pts = pts;
      bd.at(kVl, "VL");
      bd.at(kVh, "VH");
      bd.at(kVmid, "Vmid");
      out[key].push_back(bd);
    }
    // rank by f(Vmid): the targets' order
    std::sort(out[key].begin(), out[key].end(),
              [](const Band& a, const Band& c) { return a.at(kVmid, "Vmid") < c.at(kVmid, "Vmid"); });
  }
  return out;
}

const FilterRow& filter_at(const std::vector<FilterRow>& filter, const std::string& corner, double temp_c) {
  for (const auto& f : filter)
    if (f.corner == corner && same(f.temp_c, temp_c, 0.5)) return f;
  throw Error("filter: no row for " + corner + " at " + fmt(temp_c) + " C");
}

// every case with its counts and trim, before the pump and the figures
std::vector<Case> cases_for(const std::vector<GainRow>& gain, const std::vector<FilterRow>& filter,
                            const SweepSpec& spec) {
  if (spec.k < 0 || spec.k > 1023) throw Error("sweep: K must be 0..1023");
  if (!(spec.fref > 0) || spec.w < 1) throw Error("sweep: fref and W must be positive");
  auto groups = group(gain);
  std::vector<Case> out;
  for (const auto& [key_op, bands_op] : groups) {
    const FilterRow& fl = filter_at(filter, key_op.first, key_op.second);
    for (const auto& [key_cal, bands_cal] : groups) {
      if (key_cal.first != key_op.first) continue;
      if (bands_cal.size() != bands_op.size())
        throw Error("sweep: " + key_op.first + " has " + std::to_string(bands_op.size()) + " bands at " +
                    fmt(key_op.second) + " C and " + std::to_string(bands_cal.size()) + " at " +
                    fmt(key_cal.second) + " C");
      for (size_t r = 0; r < bands_op.size(); ++r) {
        const Band& bo = bands_op[r];
        const Band& bc = bands_cal[r];
        const long n_cal = divide_ratio(bc.at(kVmid, "Vmid"), spec.fref);
        const long cl = gain_count(bc.at(kVl, "VL"), n_cal, spec.fref, spec.w);
        const long ch = gain_count(bc.at(kVh, "VH"), n_cal, spec.fref, spec.w);
        std::vector<double> v, f;
        for (const auto& p : bo.pts) {
          v.push_back(p.vctrl_v);
          f.push_back(p.freq_hz);
        }
        for (size_t i = 0; i < bo.pts.size(); ++i) {
          const GainRow& p = bo.pts[i];
          if (p.frac < kVl - kFracTol || p.frac > kVh + kFracTol) continue;  // outside the window
          Case c;
          c.corner = key_op.first;
          c.temp_c = key_op.second;
          c.temp_cal_c = key_cal.second;
          c.band = bo.band;
          c.band_cal = bc.band;
          c.frac = p.frac;
          c.vctrl_v = p.vctrl_v;
          c.freq_hz = p.freq_hz;
          c.kvco = local_slope(v, f, i);
          if (!(c.kvco > 0)) throw Error("sweep: Kvco not positive at " + c.corner + " band " + std::to_string(c.band));
          c.irp_a = p.irp_a;
          c.n_cal = n_cal;
          c.trim = trim_rule(spec.k, cl, ch);
          c.loop.kvco = c.kvco;
          c.loop.n = c.freq_hz / spec.fref;
          c.loop.fref = spec.fref;
          c.loop.r2 = fl.r2;
          c.loop.c1 = fl.c1;
          c.loop.c2 = fl.c2;
          c.loop.r3 = fl.r3;
          c.loop.c3 = fl.c3;
          out.push_back(c);
        }
      }
    }
  }
  if (out.empty()) throw Error("sweep: no lock point inside the window");
  return out;
}

}  // namespace

SweepResult sweep(const std::vector<GainRow>& gain, const Pump& pump, const std::vector<FilterRow>& filter,
                  const SweepSpec& spec) {
  SweepResult res;
  res.cases = cases_for(gain, filter, spec);
  std::vector<double> bw, pm, kk, kd;
  for (auto& c : res.cases) {
    c.loop.icp = pump.icp(c.corner, c.temp_c, c.trim.trim, c.irp_a, c.frac);
    c.fig = analyse(c.loop);
    if (spec.kicks) {
      c.kick_deg = kick(c.loop, spec.step * c.freq_hz, 0).peak_deg;
      if (spec.dither > 0) c.kick_dither_deg = kick_dithered(c.loop, spec.step * c.freq_hz, spec.dither).peak_deg;
    }
    bw.push_back(c.fig.bw_hz);
    pm.push_back(c.fig.pm_deg);
    kk.push_back(c.kick_deg);
    kd.push_back(c.kick_dither_deg);
  }
  res.bw_min = index_min(bw);
  res.bw_max = index_max(bw);
  res.pm_min = index_min(pm);
  res.kick_max = index_max(kk);
  res.kick_dither_max = index_max(kd);
  return res;
}

KChoice choose_k(const std::vector<GainRow>& gain, const Pump& pump, const std::vector<FilterRow>& filter,
                 SweepSpec spec, long k_lo, long k_hi, double bw_low_hz, double bw_high_hz, double pm_min_deg) {
  if (k_lo < 0 || k_hi > 1023 || k_lo > k_hi) throw Error("choose_k: need 0 <= k_lo <= k_hi <= 1023");
  spec.k = k_lo;
  std::vector<Case> cs = cases_for(gain, filter, spec);
  // each case's figures by trim, computed once
  std::vector<std::map<int, Figures>> memo(cs.size());
  auto figs = [&](size_t i, int trim) -> const Figures& {
    auto it = memo[i].find(trim);
    if (it != memo[i].end()) return it->second;
    Loop l = cs[i].loop;
    l.icp = pump.icp(cs[i].corner, cs[i].temp_c, trim, cs[i].irp_a, cs[i].frac);
    return memo[i].emplace(trim, analyse(l)).first->second;
  };
  KChoice best;
  bool best_ok = false;
  double best_margin = -INFINITY;
  for (long k = k_lo; k <= k_hi; ++k) {
    double lo = INFINITY, hi = 0, pm = INFINITY;
    for (size_t i = 0; i < cs.size(); ++i) {
      const Figures& f = figs(i, trim_rule(k, cs[i].trim.count_low, cs[i].trim.count_high).trim);
      lo = std::min(lo, f.bw_hz);
      hi = std::max(hi, f.bw_hz);
      pm = std::min(pm, f.pm_deg);
    }
    const double margin = std::min(lo / bw_low_hz, bw_high_hz / hi);
    const bool ok = pm >= pm_min_deg;
    if ((ok && !best_ok) || (ok == best_ok && margin > best_margin)) {
      best_ok = ok;
      best_margin = margin;
      best = {k, lo, hi, pm, margin};
    }
  }
  return best;
}

}  // namespace loopcalc
