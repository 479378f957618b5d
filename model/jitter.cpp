// ----------------------------------------------------------------------------
// jitter.cpp  Jitter estimate by source: ISF, device noise, loop
// ----------------------------------------------------------------------------
#include "jitter.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace jitter {

namespace {

const double kPi = 3.14159265358979323846;
using cd = std::complex<double>;

std::string num(double x) {
  char b[64];
  std::snprintf(b, sizeof b, "%.6g", x);
  return b;
}

bool parse(const std::string& s, double* x) {
  char* e = nullptr;
  *x = std::strtod(s.c_str(), &e);
  return !s.empty() && *e == '\0' && std::isfinite(*x);
}

double wrap01(double x) { return x - std::floor(x); }

// small dense solve, partial pivoting; throws when singular
std::vector<double> solve(std::vector<std::vector<double>> a, std::vector<double> b) {
  const size_t n = b.size();
  for (size_t c = 0; c < n; ++c) {
    size_t p = c;
    for (size_t r = c + 1; r < n; ++r)
      if (std::fabs(a[r][c]) > std::fabs(a[p][c])) p = r;
    if (!(std::fabs(a[p][c]) > 1e-300)) throw Error("singular fit");
    std::swap(a[p], a[c]);
    std::swap(b[p], b[c]);
    for (size_t r = c + 1; r < n; ++r) {
      const double k = a[r][c] / a[c][c];
      for (size_t j = c; j < n; ++j) a[r][j] -= k * a[c][j];
      b[r] -= k * b[c];
    }
  }
  std::vector<double> x(n);
  for (size_t c = n; c-- > 0;) {
    double s = b[c];
    for (size_t j = c + 1; j < n; ++j) s -= a[c][j] * x[j];
    x[c] = s / a[c][c];
  }
  return x;
}

}  // namespace

// ---------------------------------------------------------------- input

const std::vector<double>& Table::get(const std::string& name) const {
  for (size_t j = 0; j < names.size(); ++j)
    if (names[j] == name) return col[j];
  throw Error(source + ": no column '" + name + "'");
}

bool Table::has(const std::string& name) const {
  return std::find(names.begin(), names.end(), name) != names.end();
}

Table read_table(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read " + path);
  Table t;
  t.source = path;
  std::string line;
  if (!std::getline(in, line)) throw Error(path + ": empty");
  {
    std::istringstream h(line);
    std::string w;
    while (h >> w) t.names.push_back(w);
  }
  if (t.names.size() < 2) throw Error(path + ": no header of names");
  t.col.assign(t.names.size(), {});
  size_t ln = 1;
  while (std::getline(in, line)) {
    ++ln;
    std::istringstream r(line);
    std::string w;
    size_t j = 0;
    while (r >> w) {
      double x;
      if (j >= t.names.size() || !parse(w, &x))
        throw Error(path + ":" + std::to_string(ln) + ": garbled row");
      t.col[j++].push_back(x);
    }
    if (j == 0) continue;
    if (j != t.names.size()) throw Error(path + ":" + std::to_string(ln) + ": short row");
    const auto& s = t.col[0];
    if (s.size() > 1 && s[s.size() - 1] < s[s.size() - 2])
      throw Error(path + ":" + std::to_string(ln) + ": scale goes back");
  }
  if (t.col[0].size() < 2) throw Error(path + ": fewer than two rows");
  return t;
}

std::map<std::string, double> read_figures(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read " + path);
  std::map<std::string, double> m;
  std::string line;
  while (std::getline(in, line)) {
    const size_t e = line.find(" = ");
    if (e == std::string::npos || line.find(' ') < e) continue;
    double x;
    m[line.substr(0, e)] = parse(line.substr(e + 3), &x) ? x : NAN;  // NaN: not a number, figure() fails
  }
  return m;
}

double figure(const std::map<std::string, double>& m, const std::string& key, const std::string& source) {
  auto it = m.find(key);
  if (it == m.end()) throw Error(source + ": no " + key);
  if (!std::isfinite(it->second)) throw Error(source + ": " + key + " is not a number");
  return it->second;
}

// ---------------------------------------------------------------- edges and ISF

std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v, double level,
                              bool rising) {
  if (t.size() != v.size() || t.size() < 2) throw Error("crossings: a record of two points or more");
  std::vector<double> out;
  for (size_t i = 0; i + 1 < t.size(); ++i) {
    const bool a = v[i] >= level, b = v[i + 1] >= level;
    if (rising ? (!a && b) : (a && !b))
      out.push_back(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]));
  }
  return out;
}

double value_at(const std::vector<double>& t, const std::vector<double>& v, double x) {
  if (t.empty() || x < t.front() || x > t.back()) throw Error("value_at: " + num(x) + " s outside the record");
  size_t i = std::upper_bound(t.begin(), t.end(), x) - t.begin();
  if (i == 0) return v[0];
  if (i >= t.size()) return v.back();
  const double d = t[i] - t[i - 1];
  return d > 0 ? v[i - 1] + (v[i] - v[i - 1]) * (x - t[i - 1]) / d : v[i];
}

std::vector<Kick> read_kicks(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read " + path);
  std::vector<Kick> k;
  std::string line;
  size_t ln = 0;
  while (std::getline(in, line)) {
    ++ln;
    if (line.empty() || line[0] == '#') continue;
    std::istringstream r(line);
    std::string ts, node, qs, extra;
    Kick x;
    if (!(r >> ts >> node >> qs) || (r >> extra) || !parse(ts, &x.t) || !parse(qs, &x.q))
      throw Error(path + ":" + std::to_string(ln) + ": want 'time node charge'");
    if (node != "na" && node != "pa" && node != "qa" && node != "nb")
      throw Error(path + ":" + std::to_string(ln) + ": node '" + node + "' is not na, pa, qa (or nb)");
    if (!(x.q != 0)) throw Error(path + ":" + std::to_string(ln) + ": zero charge");
    if (!k.empty() && !(x.t > k.back().t)) throw Error(path + ":" + std::to_string(ln) + ": times must rise");
    x.node = node;
    k.push_back(x);
  }
  if (k.size() < 2) throw Error(path + ": fewer than two kicks");
  return k;
}

IsfFit fit_isf(const std::vector<std::vector<double>>& edges, const std::vector<Kick>& kicks,
               double gap_cycles) {
  if (edges.size() != 6) throw Error("isf: six edge types wanted");
  if (kicks.empty()) throw Error("isf: no kicks");
  IsfFit r;
  const double t_first = kicks.front().t;
  // period over the run-in: na's rising edges before the first kick
  std::vector<double> lead;
  for (double t : edges[0])
    if (t < t_first) lead.push_back(t);
  if (lead.size() < 4) throw Error("isf: fewer than four na edges before the first kick");
  std::vector<double> d;
  for (size_t i = lead.size() - 3; i < lead.size(); ++i) d.push_back(lead[i] - lead[i - 1]);
  std::sort(d.begin(), d.end());
  const double T = d[1];
  r.period_s = T;
  // the run-in's last whole cycle, ending a margin before the first kick
  size_t il = lead.size() - 1;
  while (il > 0 && lead[il] + T > t_first - 0.05 * T) --il;
  if (il < 2) throw Error("isf: no whole cycle in the run-in");
  r.t_lead = lead[il];
  // each type's place in the cycle
  for (size_t e = 0; e < 6; ++e) {
    std::vector<double> ph;
    for (double t : edges[e])
      if (t > r.t_lead - 2.2 * T && t < t_first - 0.05 * T) ph.push_back(wrap01((t - r.t_lead) / T));
    if (ph.size() < 2) throw Error("isf: edge type " + std::to_string(e) + " has under two edges in the run-in");
    double s = 0;
    for (double x : ph) {
      double y = x;
      if (y - ph[0] > 0.5) y -= 1;
      if (ph[0] - y > 0.5) y += 1;
      s += y;
    }
    r.p.push_back(wrap01(s / ph.size() + 1e-12));
  }
  if (r.p[0] > 0.02 && r.p[0] < 0.98) throw Error("isf: na's rising edges do not start the cycle");
  r.p[0] = 0;
  // every edge labelled with its phase, in time order
  std::vector<std::pair<double, double>> ev;  // time, phase
  {
    std::vector<std::pair<double, int>> all;
    for (size_t e = 0; e < 6; ++e)
      for (double t : edges[e]) all.push_back({t, int(e)});
    std::sort(all.begin(), all.end());
    double prev = -1e300;
    for (auto& [t, e] : all) {
      double ph;
      if (prev == -1e300) {
        ph = std::round((t - r.t_lead) / T - r.p[e]) + r.p[e];
      } else {
        ph = std::floor(prev - r.p[e]) + r.p[e];
        while (ph <= prev + 1e-6) ph += 1;
        if (ph - prev > 0.5) throw Error("isf: an edge is missing near " + num(t) + " s");
      }
      ev.push_back({t, ph});
      prev = ph;
    }
  }
  const double margin = 0.02 * T;
  for (size_t k = 0; k < kicks.size(); ++k) {
    const Kick& kk = kicks[k];
    const double a = k > 0 ? kicks[k - 1].t + gap_cycles * T : kk.t - 2 * T;
    const double b = k + 1 < kicks.size() ? kicks[k + 1].t - margin : kk.t + (gap_cycles + 1.5) * T;
    std::vector<double> xs, ys, af;
    int nb = 0, na = 0;
    double phk = NAN;
    for (size_t i = 0; i < ev.size(); ++i) {
      const double t = ev[i].first;
      if (i + 1 < ev.size() && t <= kk.t && ev[i + 1].first > kk.t)
        phk = ev[i].second + (kk.t - t) / (ev[i + 1].first - t) * (ev[i + 1].second - ev[i].second);
      const bool before = t > a && t < kk.t - margin;
      const bool after = t > kk.t + gap_cycles * T && t < b;
      if (!before && !after) continue;
      xs.push_back(ev[i].second);
      ys.push_back(t);
      af.push_back(after ? 1 : 0);
      (after ? na : nb)++;
    }
    if (nb < 3 || na < 3)
      throw Error("isf: kick at " + num(kk.t) + " s has " + std::to_string(nb) + " edges before and " +
                  std::to_string(na) + " after (3 each wanted): kicks too close for gap " + num(gap_cycles));
    if (!std::isfinite(phk)) throw Error("isf: no edges around the kick at " + num(kk.t) + " s");
    double xm = 0;
    for (double x : xs) xm += x;
    xm /= xs.size();
    // normal equations of t = a + b x + c x^2 + J after
    std::vector<std::vector<double>> m(4, std::vector<double>(4, 0));
    std::vector<double> v(4, 0);
    for (size_t i = 0; i < xs.size(); ++i) {
      const double x = xs[i] - xm;
      const double f[4] = {1, x, x * x, af[i]};
      for (int p = 0; p < 4; ++p) {
        v[p] += f[p] * ys[i];
        for (int q = 0; q < 4; ++q) m[p][q] += f[p] * f[q];
      }
    }
    const std::vector<double> c = solve(m, v);
    double ss = 0;
    for (size_t i = 0; i < xs.size(); ++i) {
      const double x = xs[i] - xm;
      const double e = ys[i] - (c[0] + c[1] * x + c[2] * x * x + c[3] * af[i]);
      ss += e * e;
    }
    IsfPoint p;
    p.node = kk.node;
    p.theta = wrap01(phk);
    p.jump_s = c[3];
    p.h = 2 * kPi / T * (-c[3]) / kk.q;
    p.rms_s = std::sqrt(ss / xs.size());
    p.edges = int(xs.size());
    r.pts.push_back(p);
  }
  return r;
}

GateGain gate_gain(const std::vector<double>& t, const std::vector<double>& gp, const std::vector<double>& gn,
                   const std::vector<double>& rise, double from, double to, const std::vector<double>& steps,
                   double skip_s) {
  if (t.size() != gp.size() || t.size() != gn.size()) throw Error("gate gain: columns of unequal length");
  // the mean of v over [a, b], trapezoids between samples
  auto mean = [&](const std::vector<double>& v, double a, double b) {
    double s = 0;
    size_t i = std::upper_bound(t.begin(), t.end(), a) - t.begin();
    double x0 = a, y0 = value_at(t, v, a);
    for (; i < t.size() && t[i] < b; ++i) {
      s += 0.5 * (y0 + v[i]) * (t[i] - x0);
      x0 = t[i];
      y0 = v[i];
    }
    s += 0.5 * (y0 + value_at(t, v, b)) * (b - x0);
    return s / (b - a);
  };
  std::vector<double> f, p, n;
  for (size_t i = 0; i + 1 < rise.size(); ++i) {
    const double a = rise[i], b = rise[i + 1];
    if (a < from || b > to) continue;
    bool near = false;
    for (double s : steps) near = near || (s > a - skip_s && s < b);
    if (near) continue;
    f.push_back(1 / (b - a));
    p.push_back(mean(gp, a, b));
    n.push_back(mean(gn, a, b));
  }
  const size_t m = f.size();
  if (m < 6) throw Error("gate gain: " + std::to_string(m) + " cycles to fit, 6 or more wanted");
  double pm = 0, nm = 0;
  for (size_t i = 0; i < m; ++i) {
    pm += p[i] / m;
    nm += n[i] / m;
  }
  std::vector<std::vector<double>> a(3, std::vector<double>(3, 0));
  std::vector<double> b(3, 0);
  for (size_t i = 0; i < m; ++i) {
    const double x[3] = {1, p[i] - pm, n[i] - nm};
    for (int r = 0; r < 3; ++r) {
      b[r] += x[r] * f[i];
      for (int c = 0; c < 3; ++c) a[r][c] += x[r] * x[c];
    }
  }
  const std::vector<double> c = solve(a, b);
  GateGain g;
  g.f0 = c[0];
  g.kp = c[1];
  g.kn = c[2];
  double ss = 0;
  for (size_t i = 0; i < m; ++i) ss += std::pow(f[i] - (c[0] + c[1] * (p[i] - pm) + c[2] * (n[i] - nm)), 2);
  g.rms_hz = std::sqrt(ss / m);
  g.cycles = int(m);
  return g;
}

void Isf::add(const std::string& node, double theta, double h) {
  if (!std::isfinite(theta) || !std::isfinite(h)) throw Error("isf: a point is not finite");
  pts_[node].push_back({wrap01(theta), h});
  std::sort(pts_[node].begin(), pts_[node].end());
}

const std::vector<std::pair<double, double>>& Isf::sorted(const std::string& node) const {
  auto it = pts_.find(node);
  if (it == pts_.end() || it->second.size() < 3) throw Error("isf: node " + node + " has under three points");
  return it->second;
}

double Isf::at(const std::string& node, double theta) const {
  const auto& p = sorted(node);
  const double x = wrap01(theta);
  // neighbours, the cycle closed
  size_t i = std::upper_bound(p.begin(), p.end(), std::make_pair(x, -1e300)) - p.begin();
  const auto& hi = i < p.size() ? p[i] : p.front();
  const auto& lo = i > 0 ? p[i - 1] : p.back();
  double x0 = lo.first, x1 = hi.first;
  double xx = x;
  if (x1 <= x0) {  // across the cycle's end
    if (xx < x0) xx += 1;
    x1 += 1;
  }
  if (!(x1 > x0)) return lo.second;
  return lo.second + (hi.second - lo.second) * (xx - x0) / (x1 - x0);
}

double Isf::rms(const std::string& node) const {
  double s = 0;
  const int n = 2000;
  for (int i = 0; i < n; ++i) s += std::pow(at(node, (i + 0.5) / n), 2);
  return std::sqrt(s / n);
}

double Isf::mean(const std::string& node) const {
  double s = 0;
  const int n = 2000;
  for (int i = 0; i < n; ++i) s += at(node, (i + 0.5) / n);
  return s / n;
}

double isf_ring(const Isf& isf, const std::string& node, double theta) {
  if (node.size() != 2 || (node[0] != 'n' && node[0] != 'p' && node[0] != 'q'))
    throw Error("isf: no ring node '" + node + "'");
  const std::string a = std::string(1, node[0]) + "a";
  switch (node[1]) {
    case 'a': return isf.at(a, theta);
    case 'b': return isf.at(a, theta - 2.0 / 3.0);
    case 'c': return isf.at(a, theta - 1.0 / 3.0);
  }
  throw Error("isf: no ring node '" + node + "'");
}

std::string RingRole::name() const {
  const std::string st(1, stage);
  if (role == "p") return "XP" + st;
  if (role == "n") return "XN" + st;
  if (role == "ip") return "XI" + st + "p";
  if (role == "in") return "XI" + st + "n";
  throw Error("ring map: no role '" + role + "'");
}

const RingRole* RingMap::find(const std::string& path, const std::string& top) const {
  if (path.compare(0, top.size(), top) != 0) return nullptr;
  auto it = dev.find(path.substr(top.size()));
  return it == dev.end() ? nullptr : &it->second;
}

RingMap read_ring_map(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read " + path);
  RingMap m;
  m.source = path;
  std::string line;
  size_t ln = 0;
  while (std::getline(in, line)) {
    ++ln;
    const std::string at = path + ":" + std::to_string(ln);
    const size_t hash = line.find('#');
    if (hash != std::string::npos) line.resize(hash);
    std::istringstream r(line);
    std::string inst, sr, more;
    if (!(r >> inst)) continue;  // blank
    if (!(r >> sr) || (r >> more)) throw Error(at + ": want 'INSTANCE STAGE:ROLE'");
    // instance: lower case, no path
    for (char c : inst)
      if (!(std::islower(static_cast<unsigned char>(c)) || std::isdigit(static_cast<unsigned char>(c)) || c == '_'))
        throw Error(at + ": instance '" + inst + "' is not a lower-case name");
    const size_t colon = sr.find(':');
    RingRole role;
    if (colon != 1) throw Error(at + ": '" + sr + "' is not STAGE:ROLE");
    if (sr[0] < 'a' || sr[0] > 'c') throw Error(at + ": stage of '" + sr + "' is not a, b or c");
    role.stage = sr[0];
    role.role = sr.substr(2);
    if (role.role != "p" && role.role != "ip" && role.role != "in" && role.role != "n")
      throw Error(at + ": role of '" + sr + "' is not p, ip, in or n");
    if (!m.dev.emplace(inst, role).second) throw Error(at + ": " + inst + " listed twice");
  }
  for (char st : {'a', 'b', 'c'})
    for (const char* ro : {"p", "ip", "in", "n"}) {
      bool seen = false;
      for (const auto& [i, r] : m.dev) seen = seen || (r.stage == st && r.role == ro);
      if (!seen) throw Error(path + ": stage " + std::string(1, st) + " has no device of role " + ro);
    }
  return m;
}

double device_isf(const Isf& isf, const RingRole& r, double theta) {
  const std::string st(1, r.stage);
  if (r.role == "p") return isf_ring(isf, "p" + st, theta);
  if (r.role == "n") return isf_ring(isf, "q" + st, theta);
  if (r.role == "ip") return isf_ring(isf, "n" + st, theta) - isf_ring(isf, "p" + st, theta);
  if (r.role == "in") return isf_ring(isf, "n" + st, theta) - isf_ring(isf, "q" + st, theta);
  throw Error("isf: no role '" + r.role + "'");
}

std::vector<int> isf_signs(const Isf& isf, const RingRole* r, const std::vector<double>& theta) {
  std::vector<int> s;
  for (double th : theta) s.push_back(r == nullptr ? 0 : device_isf(isf, *r, th) >= 0 ? 1 : -1);
  return s;
}

// ---------------------------------------------------------------- noise tables

NoiseTable read_noise(const std::string& path) {
  const Table t = read_table(path);
  NoiseTable r;
  r.source = path;
  r.f = t.scale();
  for (double f : r.f)
    if (!(f > 0)) throw Error(path + ": a frequency is not positive");
  std::set<std::string> on;
  for (const auto& n : t.names)
    if (n.compare(0, 6, "onoise") == 0 && n != "onoise_spectrum" && n != "onoise_total") on.insert(n);
  auto is_part = [&](const std::string& n) {
    for (size_t k = 7; k < n.size(); ++k)
      if ((n[k] == '.' || n[k] == '_') && on.count(n.substr(0, k))) return true;
    return false;
  };
  for (const auto& n : on) {
    if (is_part(n)) continue;
    DeviceNoise d;
    d.vector = n;
    // after "onoise." or "onoise_": a device letter and a path into the kit
    // subcircuit (m.xvco.xpa.msky130_..), or a device at the top (rt1)
    std::string s = n.substr(7);
    if (s.empty()) throw Error(path + ": device name '" + n + "' has no instance");
    const size_t dot = s.find('.');
    if (dot == std::string::npos) {
      d.instance = s;
    } else {
      s = s.substr(dot + 1);
      const size_t last = s.rfind('.');
      d.instance = last == std::string::npos ? s : s.substr(0, last);
    }
    d.total = t.get(n);
    if (t.has(n + ".1overf")) d.flicker = t.get(n + ".1overf");
    else if (t.has(n + "_1overf")) d.flicker = t.get(n + "_1overf");
    else d.flicker.assign(r.f.size(), 0.0);
    for (size_t i = 0; i < r.f.size(); ++i)
      if (!(d.total[i] >= 0) || !(d.flicker[i] >= 0) || d.flicker[i] > d.total[i] * (1 + 1e-9) + 1e-300)
        throw Error(path + ": " + n + " has a negative part or a flicker part over its total");
    r.dev.push_back(d);
  }
  if (r.dev.empty()) throw Error(path + ": no device contributions (noise run without them?)");
  return r;
}

Split split(const NoiseTable& t, const DeviceNoise& d) {
  Split s;
  const size_t n = t.f.size();
  double w = 0;
  for (size_t i = 0; i < n; ++i) w += std::max(0.0, d.total[i] * d.total[i] - d.flicker[i] * d.flicker[i]);
  s.white = w / n;
  s.f1 = t.f[0];
  s.flick = d.flicker[0] * d.flicker[0];
  bool all = true;
  for (double x : d.flicker) all = all && x > 0;
  if (all && n >= 2) {
    double sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (size_t i = 0; i < n; ++i) {
      const double x = std::log(t.f[i]), y = std::log(d.flicker[i] * d.flicker[i]);
      sx += x;
      sy += y;
      sxx += x * x;
      sxy += x * y;
    }
    const double den = n * sxx - sx * sx;
    if (den > 0) {
      const double slope = (n * sxy - sx * sy) / den;
      s.alpha = -slope;
      // the fitted line's value at f1
      s.flick = std::exp((sy - slope * sx) / n + slope * std::log(s.f1));
    }
  }
  return s;
}

// ---------------------------------------------------------------- combination

double Cyclo::sphi(double f) const {
  return (w + (fl > 0 ? fl * std::pow(f1 / f, alpha) : 0.0)) / std::pow(2 * kPi * f, 2);
}

Cyclo combine(const CycloDevice& d) {
  const size_t k = d.white.size();
  if (k == 0 || d.flick.size() != k || d.sign.size() != k) throw Error("combine: " + d.instance + ": instants differ");
  Cyclo c;
  c.f1 = d.f1;
  c.alpha = d.alpha;
  bool known = true;
  for (int s : d.sign) known = known && s != 0;
  double w = 0, m = 0;
  for (size_t i = 0; i < k; ++i) {
    if (!(d.white[i] >= 0) || !(d.flick[i] >= 0)) throw Error("combine: " + d.instance + ": a negative density");
    w += d.white[i];
    m += (known ? d.sign[i] : 1) * std::sqrt(d.flick[i]);
  }
  c.w = w / k;
  c.fl = std::pow(m / k, 2);
  return c;
}

// ---------------------------------------------------------------- loop

cd LoopShape::open(double f) const { return g ? g(f) : loopcalc::open_loop(loop, f, lag); }

double LoopShape::vco(double f) const { return std::norm(1.0 / (1.0 + open(f))); }

double LoopShape::ref(double f) const {
  const cd g0 = open(f);
  return std::norm(g0 / (1.0 + g0));
}

double LoopShape::pump_to_vctrl(double f) const { return std::norm(loopcalc::transimpedance(loop, 2 * kPi * f)); }

double LoopShape::r2_norton(double f) const {
  const cd s(0, 2 * kPi * f);
  return std::norm(s * loop.c1 / (1.0 + s * loop.r2 * loop.c1));
}

double LoopShape::r3_to_vctrl(double f) const {
  const cd s(0, 2 * kPi * f);
  const cd za = 1.0 / (s * loop.c2 + s * loop.c1 / (1.0 + s * loop.r2 * loop.c1));
  const cd zc3 = 1.0 / (s * loop.c3);
  return std::norm(zc3 / (loop.r3 + zc3 + za));
}

double integrate(const Density& s, double f1, double f2, int per_decade) {
  if (!(f1 > 0) || !(f2 > f1)) throw Error("integrate: want 0 < f1 < f2");
  const int n = std::max(2, int(std::ceil(std::log10(f2 / f1) * per_decade)));
  const double d = std::log(f2 / f1) / n;
  double sum = 0, prev = 0;
  for (int i = 0; i <= n; ++i) {
    const double f = i == n ? f2 : f1 * std::exp(i * d);
    const double v = s(f) * f;  // integrand in ln f
    if (!std::isfinite(v) || v < 0) throw Error("integrate: density not finite or negative at " + num(f) + " Hz");
    if (i > 0) sum += 0.5 * (prev + v) * d;
    prev = v;
  }
  return sum;
}

double jitter_s(double integral_rad2, double fout) {
  if (!(integral_rad2 >= 0) || !(fout > 0)) throw Error("jitter: integral or frequency out of range");
  return std::sqrt(integral_rad2) / (2 * kPi * fout);
}

std::vector<Share> shares(std::vector<Share> in, double fout, double* total_ps) {
  if (in.empty()) throw Error("shares: no source");
  double tot = 0;
  for (const auto& s : in) {
    if (!std::isfinite(s.var) || s.var < 0) throw Error("shares: " + s.name + " has no finite variance");
    tot += s.var;
  }
  for (auto& s : in) {
    s.ps = jitter_s(s.var, fout) * 1e12;
    s.pct = tot > 0 ? 100 * s.var / tot : 0;
  }
  std::sort(in.begin(), in.end(), [](const Share& a, const Share& b) {
    return a.var != b.var ? a.var > b.var : a.name < b.name;
  });
  if (total_ps) *total_ps = jitter_s(tot, fout) * 1e12;
  return in;
}

double Transition::var() const {
  if (!(i_a > 0) || !(c_f > 0) || !(vdd_v > 0)) throw Error("transition: current, capacitance and supply must be positive");
  const double kt = 1.380649e-23 * (temp_c + 273.15);
  return noise.white * t_w() / (2 * i_a * i_a) + kt * c_f / (i_a * i_a);
}

double Transition::s_tau(double f, double fs) const {
  const double fl = noise.flick > 0 ? noise.flick * std::pow(noise.f1 / f, noise.alpha) : 0.0;
  return 2 * var() / fs + std::pow(t_w() / i_a, 2) * fl;
}

double corner(const Density& white, const Density& flicker, double f1, double f2) {
  if (!(f1 > 0) || !(f2 > f1)) throw Error("corner: want 0 < f1 < f2");
  auto d = [&](double f) { return std::log(flicker(f) + 1e-300) - std::log(white(f) + 1e-300); };
  if (d(f1) <= 0) return f1;
  const int n = int(std::ceil(std::log10(f2 / f1) * 200));
  const double step = std::log(f2 / f1) / n;
  double fa = f1, da = d(f1);
  for (int i = 1; i <= n; ++i) {
    const double fb = f1 * std::exp(i * step), db = d(fb);
    if (db <= 0) return std::exp(std::log(fa) + (std::log(fb) - std::log(fa)) * da / (da - db));
    fa = fb;
    da = db;
  }
  return f2;
}

}  // namespace jitter
