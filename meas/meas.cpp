// ----------------------------------------------------------------------------
// meas.cpp  Waveform, calibration and range measurements
// ----------------------------------------------------------------------------
#include "meas.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <climits>
#include <cmath>
#include <complex>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

namespace meas {

namespace {

const double kPi = 3.14159265358979323846;

std::string fmt(double x) {
  std::ostringstream s;
  s.precision(9);
  s << x;
  return s.str();
}

std::string trim(const std::string& s) {
  size_t a = s.find_first_not_of(" \t\r\n");
  if (a == std::string::npos) return "";
  size_t b = s.find_last_not_of(" \t\r\n");
  return s.substr(a, b - a + 1);
}

std::string lower(std::string s) {
  for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

std::vector<std::string> split_ws(const std::string& line) {
  std::istringstream in(line);
  std::vector<std::string> out;
  std::string w;
  while (in >> w) out.push_back(w);
  return out;
}

// "v(osc)" -> "osc"; anything else unchanged. Lower case.
std::string bare(const std::string& name) {
  std::string n = lower(name);
  if (n.size() > 3 && n.compare(0, 2, "v(") == 0 && n.back() == ')')
    return n.substr(2, n.size() - 3);
  return n;
}

}  // namespace

// ---------------------------------------------------------------- input

double parse_number(const std::string& field, const std::string& what) {
  std::string f = trim(field);
  if (f.empty()) throw Error(what + ": empty field");
  const char* b = f.c_str();
  char* e = nullptr;
  errno = 0;
  double x = std::strtod(b, &e);
  if (e == b || *e != '\0')
    throw Error(what + ": '" + f + "' is not a number");
  if (!std::isfinite(x) || errno == ERANGE)
    throw Error(what + ": '" + f + "' is not a finite number");
  return x;
}

double parse_value(const std::string& field, const std::string& what) {
  std::string f = lower(trim(field));
  if (f.empty()) throw Error(what + ": empty value");
  const char* b = f.c_str();
  char* e = nullptr;
  errno = 0;
  double x = std::strtod(b, &e);
  if (e == b) throw Error(what + ": '" + field + "' is not a number");
  std::string suf(e);
  static const std::map<std::string, double> scale = {
      {"", 1.0},   {"t", 1e12}, {"g", 1e9}, {"meg", 1e6}, {"k", 1e3},
      {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
  auto it = scale.find(suf);
  if (it == scale.end())
    throw Error(what + ": '" + field + "' has an unknown suffix '" + suf + "'");
  x *= it->second;
  if (!std::isfinite(x) || errno == ERANGE)
    throw Error(what + ": '" + field + "' is not a finite number");
  return x;
}

Table read_wrdata(std::istream& in, const std::string& source) {
  Table tb;
  tb.source = source;
  std::string line;
  size_t lineno = 0;
  // header: the first non-blank line, names only
  while (std::getline(in, line)) {
    ++lineno;
    if (!trim(line).empty()) break;
  }
  if (trim(line).empty()) throw Error(source + ": empty file");
  tb.names = split_ws(line);
  {
    const char* b = tb.names[0].c_str();
    char* e = nullptr;
    std::strtod(b, &e);
    if (e != b && *e == '\0')
      throw Error(source + ": no header line of vector names (write with "
                           "'set wr_vecnames')");
  }
  if (tb.names.size() < 2)
    throw Error(source + ": header names no vector besides the time");
  const size_t nv = tb.names.size() - 1;
  tb.cols.assign(nv, {});
  std::vector<double> row(tb.names.size());
  size_t repeats = 0;  // rows whose printed time equals the row before
  while (std::getline(in, line)) {
    ++lineno;
    // fields: numbers separated by blanks, each ending at a blank or the
    // line's end ("1e-9x" and "nan" are refused)
    size_t nf = 0;
    const char* p = line.c_str();
    bool bad = false;
    for (;;) {
      while (*p == ' ' || *p == '\t' || *p == '\r') ++p;
      if (*p == '\0') break;
      char* e = nullptr;
      errno = 0;
      double x = std::strtod(p, &e);
      if (e == p || (*e != '\0' && *e != ' ' && *e != '\t' && *e != '\r') ||
          !std::isfinite(x) || errno == ERANGE) {
        bad = true;
        break;
      }
      if (nf < row.size()) row[nf] = x;
      ++nf;
      p = e;
    }
    if (nf == 0 && !bad) continue;  // blank line
    const std::string where = source + " line " + std::to_string(lineno);
    if (bad) {
      std::string f = split_ws(std::string(p)).front();
      throw Error(where + ": '" + f + "' is not a finite number");
    }
    if (nf != tb.names.size())
      throw Error(where + ": " + std::to_string(nf) + " fields, header has " +
                  std::to_string(tb.names.size()) +
                  (nf == 2 * nv ? " (written without 'set wr_singlescale'?)" : ""));
    if (!tb.time.empty() && row[0] < tb.time.back())
      throw Error(where + ": time " + split_ws(line).front() + " goes back");
    if (!tb.time.empty() && row[0] == tb.time.back()) {
      // two time steps closer than the printed digits (8 by default: 10 fs
      // at 1 us) print as one time: the later row stands for both
      ++repeats;
      for (size_t i = 0; i < nv; ++i) tb.cols[i].back() = row[i + 1];
      continue;
    }
    tb.time.push_back(row[0]);
    for (size_t i = 0; i < nv; ++i) tb.cols[i].push_back(row[i + 1]);
  }
  if (repeats > 0 && repeats * 100 > tb.time.size() + repeats)
    throw Error(source + ": " + std::to_string(repeats) + " of " +
                std::to_string(tb.time.size() + repeats) +
                " rows repeat the time before them (over 1%): not a wrdata record");
  if (tb.time.size() < 2) throw Error(source + ": fewer than 2 rows of data");
  return tb;
}

Table read_wrdata_file(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error(path + ": cannot open");
  return read_wrdata(in, path);
}

Trace pick(const Table& tb, const std::string& sig) {
  auto take = [&](size_t i) {
    if (i == 0) throw Error(tb.source + ": '" + sig + "' is the time column");
    return Trace{tb.names[i], tb.time, tb.cols[i - 1]};
  };
  for (size_t i = 0; i < tb.names.size(); ++i)
    if (tb.names[i] == sig) return take(i);
  std::vector<size_t> hit;
  for (size_t i = 1; i < tb.names.size(); ++i)
    if (bare(tb.names[i]) == bare(sig)) hit.push_back(i);
  if (hit.size() == 1) return take(hit[0]);
  std::string have;
  for (size_t i = 1; i < tb.names.size(); ++i) have += " " + tb.names[i];
  if (hit.empty()) throw Error(tb.source + ": no signal '" + sig + "' (has:" + have + ")");
  throw Error(tb.source + ": '" + sig + "' is ambiguous (has:" + have + ")");
}

// ---------------------------------------------------------------- edges

Window window(const Trace& tr, std::optional<double> from, std::optional<double> to) {
  Window w{from.value_or(tr.t.front()), to.value_or(tr.t.back())};
  if (!(w.from < w.to))
    throw Error("empty window: from " + fmt(w.from) + " s is not before to " + fmt(w.to) + " s");
  if (w.from < tr.t.front() || w.to > tr.t.back())
    throw Error("window " + fmt(w.from) + " .. " + fmt(w.to) + " s is outside the record " +
                fmt(tr.t.front()) + " .. " + fmt(tr.t.back()) + " s");
  auto a = std::lower_bound(tr.t.begin(), tr.t.end(), w.from);
  auto b = std::upper_bound(tr.t.begin(), tr.t.end(), w.to);
  if (b - a < 2) throw Error("window " + fmt(w.from) + " .. " + fmt(w.to) + " s holds fewer than 2 samples");
  return w;
}

double mid_level(const Trace& tr, const Window& w) {
  double lo = INFINITY, hi = -INFINITY;
  for (size_t i = 0; i < tr.t.size(); ++i)
    if (tr.t[i] >= w.from && tr.t[i] <= w.to) {
      lo = std::min(lo, tr.v[i]);
      hi = std::max(hi, tr.v[i]);
    }
  if (!(hi > lo) || hi - lo <= 1e-9 * std::max(1.0, std::fabs(hi)))
    throw Error(tr.name + " is flat in the window (" + fmt(lo) + " .. " + fmt(hi) + ")");
  return 0.5 * (hi + lo);
}

std::vector<double> crossings(const Trace& tr, double level, bool rising) {
  std::vector<double> c;
  for (size_t i = 0; i + 1 < tr.t.size(); ++i) {
    bool h0 = tr.v[i] >= level, h1 = tr.v[i + 1] >= level;
    if (h0 == h1 || h1 != rising) continue;
    double v0 = tr.v[i], v1 = tr.v[i + 1];
    c.push_back(tr.t[i] + (level - v0) * (tr.t[i + 1] - tr.t[i]) / (v1 - v0));
  }
  return c;
}

std::vector<double> within(const std::vector<double>& c, const Window& w) {
  std::vector<double> out;
  for (double x : c)
    if (x >= w.from && x <= w.to) out.push_back(x);
  return out;
}

double cycle_phase(const std::vector<double>& c, double t) {
  const size_t n = c.size();
  if (n < 2) throw Error("fewer than 2 rising crossings in the record");
  if (t < c[0]) {
    double p = c[1] - c[0], d = c[0] - t;
    if (d > p)
      throw Error("no crossing within one period before t = " + fmt(t) + " s");
    return -d / p;
  }
  if (t >= c[n - 1]) {
    double p = c[n - 1] - c[n - 2], d = t - c[n - 1];
    if (d > p)
      throw Error("no crossing within one period after t = " + fmt(t) + " s");
    return static_cast<double>(n - 1) + d / p;
  }
  size_t k = static_cast<size_t>(std::upper_bound(c.begin(), c.end(), t) - c.begin()) - 1;
  return static_cast<double>(k) + (t - c[k]) / (c[k + 1] - c[k]);
}

// ---------------------------------------------------------------- figures

Freq freq(const Trace& tr, const Window& w, double level) {
  std::vector<double> c = crossings(tr, level, true);
  std::vector<double> in = within(c, w);
  if (in.size() < 2)
    throw Error(tr.name + ": " + std::to_string(in.size()) +
                " rising crossings in the window, need 2");
  Freq f;
  f.cycles = cycle_phase(c, w.to) - cycle_phase(c, w.from);
  f.freq_hz = f.cycles / (w.to - w.from);
  f.period_s = (in.back() - in.front()) / static_cast<double>(in.size() - 1);
  f.edges = static_cast<int>(in.size());
  return f;
}

Duty duty(const Trace& tr, const Window& w, double level) {
  std::vector<double> r = within(crossings(tr, level, true), w);
  std::vector<double> fall = crossings(tr, level, false);
  Duty d{0, INFINITY, -INFINITY, 0};
  double sum = 0;
  for (size_t k = 0; k + 1 < r.size(); ++k) {
    auto it = std::upper_bound(fall.begin(), fall.end(), r[k]);
    if (it == fall.end() || *it >= r[k + 1])
      throw Error(tr.name + ": no falling crossing between rising crossings at " +
                  fmt(r[k]) + " and " + fmt(r[k + 1]) + " s");
    double pct = 100.0 * (*it - r[k]) / (r[k + 1] - r[k]);
    sum += pct;
    d.min_pct = std::min(d.min_pct, pct);
    d.max_pct = std::max(d.max_pct, pct);
    ++d.cycles;
  }
  if (d.cycles < 1) throw Error(tr.name + ": no whole cycle in the window");
  d.mean_pct = sum / d.cycles;
  return d;
}

std::optional<double> nearest_error(const std::vector<double>& fb, double r,
                                    double t_start, double t_end) {
  auto it = std::lower_bound(fb.begin(), fb.end(), r);  // first fb >= r
  bool has_after = it != fb.end(), has_before = it != fb.begin();
  if (has_after && has_before) {
    double da = *it - r, db = r - *(it - 1);
    return da <= db ? da : -db;  // a tie goes to the later edge
  }
  if (has_before) {
    double db = r - *(it - 1);
    if (db <= t_end - r) return -db;
    return std::nullopt;
  }
  if (has_after) {
    double da = *it - r;
    if (da <= r - t_start) return da;
    return std::nullopt;
  }
  return std::nullopt;
}

PhaseErr phase_error(const Trace& ref, const Trace& fb, const Window& w,
                     double level_ref, double level_fb) {
  std::vector<double> r = within(crossings(ref, level_ref, true), w);
  std::vector<double> f = crossings(fb, level_fb, true);
  if (r.empty()) throw Error(ref.name + ": no rising crossing in the window");
  if (f.empty()) throw Error(fb.name + ": no rising crossing in the record");
  PhaseErr p;
  p.min_s = INFINITY;
  p.max_s = -INFINITY;
  p.max_abs_s = 0;
  double sum = 0;
  for (double x : r) {
    std::optional<double> e = nearest_error(f, x, fb.t.front(), fb.t.back());
    if (!e)
      throw Error(ref.name + " edge at " + fmt(x) + " s: its nearest " + fb.name +
                  " edge may lie outside the record; narrow the window");
    p.ref_t.push_back(x);
    p.err_s.push_back(*e);
    sum += *e;
    p.min_s = std::min(p.min_s, *e);
    p.max_s = std::max(p.max_s, *e);
    p.max_abs_s = std::max(p.max_abs_s, std::fabs(*e));
  }
  p.mean_s = sum / static_cast<double>(r.size());
  p.last_s = p.err_s.back();
  return p;
}

Lock lock(const Trace& out, const Trace& ref, const Trace& fb,
          const LockSpec& s, std::optional<double> level) {
  if (s.n < 1) throw Error("lock: --n must be a positive integer");
  if (!(s.fref > 0)) throw Error("lock: --fref must be positive");
  if (s.cycles < 1) throw Error("lock: --cycles must be at least 1");
  if (!(s.ferr > 0) || !(s.perr > 0)) throw Error("lock: --ferr and --perr must be positive");
  auto lvl = [&](const Trace& tr) {
    return level ? *level : mid_level(tr, window(tr, std::nullopt, std::nullopt));
  };
  std::vector<double> r = crossings(ref, lvl(ref), true);
  std::vector<double> f = crossings(fb, lvl(fb), true);
  std::vector<double> o = crossings(out, lvl(out), true);
  const double ftarget = s.n * s.fref;

  // phase error at each reference edge; trailing edges whose nearest FB
  // edge may lie beyond the record are not judged
  std::vector<std::optional<double>> e;
  for (double x : r) e.push_back(nearest_error(f, x, fb.t.front(), fb.t.back()));
  long m = static_cast<long>(r.size()) - 1;
  while (m >= 0 && !e[static_cast<size_t>(m)]) --m;
  const long C = s.cycles;
  if (m < C)
    throw Error("lock: " + std::to_string(m + 1) + " judged reference edges, need " +
                std::to_string(C + 1) + " for a window of " + std::to_string(C) + " cycles");

  auto phase_out = [&](double t) -> std::optional<double> {
    try {
      return cycle_phase(o, t);
    } catch (const Error&) {
      return std::nullopt;
    }
  };
  struct Judged {
    bool ok_f, ok_p;
    std::optional<double> ferr;  // fraction
    std::optional<double> pmax;  // s, magnitude
  };
  auto judge = [&](long j) {
    Judged jd{false, true, std::nullopt, 0.0};
    double a = r[static_cast<size_t>(j - C)], b = r[static_cast<size_t>(j)];
    auto pa = phase_out(a), pb = phase_out(b);
    if (pa && pb) {
      jd.ferr = (*pb - *pa) / (b - a) / ftarget - 1.0;
      jd.ok_f = std::fabs(*jd.ferr) <= s.ferr;
    }
    double pm = 0;
    for (long i = j - C + 1; i <= j; ++i) {
      const auto& ei = e[static_cast<size_t>(i)];
      if (!ei) {
        jd.ok_p = false;
        jd.pmax.reset();
        break;
      }
      pm = std::max(pm, std::fabs(*ei));
    }
    if (jd.ok_p) {
      jd.pmax = pm;
      jd.ok_p = pm <= s.perr;
    }
    return jd;
  };

  Judged last = judge(m);
  if (!last.ferr)
    throw Error("lock: " + out.name + " has too few edges to count cycles over the last window");
  if (!last.pmax)
    throw Error("lock: " + fb.name + " has no edge near some reference edge of the last window");
  Lock L;
  L.freq_err_pct = 100.0 * *last.ferr;
  L.phase_err_max_s = *last.pmax;
  L.locked = last.ok_f && last.ok_p;
  L.windows = static_cast<int>(m - C + 1);
  L.lock_time_s = 0;
  if (L.locked) {
    long j0 = m;
    while (j0 - 1 >= C) {
      Judged jd = judge(j0 - 1);
      if (!(jd.ok_f && jd.ok_p)) break;
      --j0;
    }
    L.lock_time_s = r[static_cast<size_t>(j0 - C)];
  }
  return L;
}

Spur spur(const Trace& tr, const Window& w, double fref, double level) {
  if (!(fref > 0)) throw Error("spur: --fref must be positive");
  const int K = static_cast<int>(std::floor((w.to - w.from) * fref * (1 + 1e-12)));
  if (K < 8)
    throw Error("spur: the window holds " + std::to_string(K) +
                " whole reference periods, need 8");
  const double T = K / fref, t0 = w.to - T;
  Spur sp;
  sp.ref_periods = K;
  // fout: mean period between the first and last rising crossing inside
  // the K periods (no extrapolation past the window's ends)
  std::vector<double> c = within(crossings(tr, level, true), Window{t0, w.to});
  if (c.size() < 2) throw Error("spur: " + tr.name + " has fewer than 2 rising crossings");
  sp.fout_hz = static_cast<double>(c.size() - 1) / (c.back() - c.front());
  if (sp.fout_hz <= 2 * fref)
    throw Error("spur: fout " + fmt(sp.fout_hz) + " Hz is not above 2 fref");

  // uniform resampling, 256 points a cycle of OUT, linear between samples
  const size_t M = static_cast<size_t>(std::ceil(256.0 * sp.fout_hz * T));
  const double dt = T / static_cast<double>(M);
  std::vector<double> x(M);
  size_t i = 0;
  double mean = 0;
  for (size_t n = 0; n < M; ++n) {
    double t = t0 + dt * static_cast<double>(n);
    while (i + 2 < tr.t.size() && tr.t[i + 1] <= t) ++i;
    double u = (t - tr.t[i]) / (tr.t[i + 1] - tr.t[i]);
    x[n] = tr.v[i] + u * (tr.v[i + 1] - tr.v[i]);
    mean += x[n];
  }
  mean /= static_cast<double>(M);
  // 4-term Blackman-Harris (sidelobes -92 dB, main lobe +-4 bins; the
  // sidebands lie K >= 8 bins from the carrier)
  for (size_t n = 0; n < M; ++n) {
    double a = 2 * kPi * static_cast<double>(n) / static_cast<double>(M);
    double wn = 0.35875 - 0.48829 * std::cos(a) + 0.14128 * std::cos(2 * a) -
                0.01168 * std::cos(3 * a);
    x[n] = (x[n] - mean) * wn;
  }
  // |X(f)| = |sum x[n] exp(-j 2 pi f n dt)|, by a rotating phasor
  auto amp = [&](double f) {
    const std::complex<double> rot = std::polar(1.0, -2 * kPi * f * dt);
    std::complex<double> z = 1.0, acc = 0.0;
    for (size_t n = 0; n < M; ++n) {
      acc += x[n] * z;
      z *= rot;
      if ((n & 1023) == 1023) z /= std::abs(z);
    }
    return std::abs(acc);
  };
  // the peak within half a bin (1/T) of each expected tone
  auto peak = [&](double f) {
    double best = 0;
    for (int k = -8; k <= 8; ++k) best = std::max(best, amp(f + k / (16.0 * T)));
    return best;
  };
  double car = peak(sp.fout_hz);
  double up = peak(sp.fout_hz + fref), lo = peak(sp.fout_hz - fref);
  if (!(car > 0)) throw Error("spur: no carrier found");
  sp.upper_dbc = 20 * std::log10(up / car);
  sp.lower_dbc = 20 * std::log10(lo / car);
  sp.spur_dbc = std::max(sp.upper_dbc, sp.lower_dbc);
  if (!std::isfinite(sp.spur_dbc)) throw Error("spur: sideband below the numerical floor");
  return sp;
}

// ---------------------------------------------------------------- levels

double value_at(const Trace& tr, double t) {
  if (tr.t.size() < 2 || tr.t.size() != tr.v.size())
    throw Error(tr.name + ": fewer than 2 samples");
  if (!(t >= tr.t.front() && t <= tr.t.back()))
    throw Error(tr.name + ": t = " + fmt(t) + " s is outside the record " + fmt(tr.t.front()) +
                " .. " + fmt(tr.t.back()) + " s");
  if (t == tr.t.back()) return tr.v.back();
  // t[i] <= t < t[i+1]
  size_t i = static_cast<size_t>(std::upper_bound(tr.t.begin(), tr.t.end(), t) - tr.t.begin()) - 1;
  return tr.v[i] + (t - tr.t[i]) * (tr.v[i + 1] - tr.v[i]) / (tr.t[i + 1] - tr.t[i]);
}

Mean mean(const Trace& tr, const Window& w) {
  if (!(w.from < w.to))
    throw Error("empty window: from " + fmt(w.from) + " s is not before to " + fmt(w.to) + " s");
  const double v_from = value_at(tr, w.from), v_to = value_at(tr, w.to);
  // the samples strictly inside (from, to)
  size_t a = static_cast<size_t>(std::upper_bound(tr.t.begin(), tr.t.end(), w.from) - tr.t.begin());
  size_t b = static_cast<size_t>(std::lower_bound(tr.t.begin(), tr.t.end(), w.to) - tr.t.begin());
  Mean m{0, v_from, v_from};
  double area = 0, u = w.from, vu = v_from;
  auto step = [&](double u1, double v1) {
    area += (u1 - u) * 0.5 * (vu + v1);
    u = u1;
    vu = v1;
    m.min = std::min(m.min, v1);
    m.max = std::max(m.max, v1);
  };
  for (size_t i = a; i < b; ++i) step(tr.t[i], tr.v[i]);
  step(w.to, v_to);
  m.mean = area / (w.to - w.from);
  return m;
}

Count count(const Trace& clk, const Trace& fb, const Window& w, double level_clk,
            double level_fb) {
  std::vector<double> f = within(crossings(fb, level_fb, true), w);
  if (f.size() < 2)
    throw Error(fb.name + ": " + std::to_string(f.size()) +
                " rising crossings in the window, need 2 for one period");
  std::vector<double> c = crossings(clk, level_clk, true);
  // CLK edges c with c <= x
  auto upto = [&](double x) {
    return static_cast<long>(std::upper_bound(c.begin(), c.end(), x) - c.begin());
  };
  if (upto(f.back()) - upto(f.front()) == 0)
    throw Error(clk.name + ": no rising crossing between " + fb.name + " edges at " +
                fmt(f.front()) + " and " + fmt(f.back()) + " s");
  Count n;
  n.fb_t = f;
  n.min = LONG_MAX;
  n.max = LONG_MIN;
  for (size_t k = 0; k + 1 < f.size(); ++k) {
    long nk = upto(f[k + 1]) - upto(f[k]);  // edges in (fb_k, fb_k+1]
    n.counts.push_back(nk);
    n.min = std::min(n.min, nk);
    n.max = std::max(n.max, nk);
  }
  return n;
}

// ---------------------------------------------------------------- tuning

std::vector<TuningRow> read_tuning_csv(std::istream& in, const std::string& source) {
  std::vector<TuningRow> rows;
  std::string line;
  size_t lineno = 0;
  bool first = true;
  while (std::getline(in, line)) {
    ++lineno;
    std::string l = line.substr(0, line.find('#'));
    if (trim(l).empty()) continue;
    std::vector<std::string> f;
    std::stringstream ss(l);
    std::string x;
    while (std::getline(ss, x, ',')) f.push_back(trim(x));
    const std::string where = source + " line " + std::to_string(lineno);
    if (first) {
      first = false;
      if (f.size() == 3 && lower(f[0]) == "band" && lower(f[1]) == "vctrl" &&
          lower(f[2]) == "freq_hz")
        continue;
    }
    if (f.size() != 3) throw Error(where + ": need 3 fields band,vctrl,freq_hz");
    double b = parse_number(f[0], where + " band");
    if (b != std::floor(b) || b < 0 || b > 1e6)
      throw Error(where + ": band '" + f[0] + "' is not a whole number >= 0");
    TuningRow r{static_cast<int>(b), parse_number(f[1], where + " vctrl"),
                parse_number(f[2], where + " freq_hz")};
    if (!(r.freq_hz > 0)) throw Error(where + ": freq_hz must be positive");
    rows.push_back(r);
  }
  if (rows.empty()) throw Error(source + ": no rows");
  return rows;
}

Tuning tuning(const std::vector<TuningRow>& rows, int bands, double target_hz) {
  if (bands < 2) throw Error("tuning: need at least 2 bands");
  // the three control voltages, equal within 1 uV
  std::vector<double> vs;
  for (const auto& r : rows) {
    bool seen = false;
    for (double v : vs) seen = seen || std::fabs(v - r.vctrl) <= 1e-6;
    if (!seen) vs.push_back(r.vctrl);
  }
  std::sort(vs.begin(), vs.end());
  if (vs.size() != 3)
    throw Error("tuning: need exactly three control voltages VL < Vmid < VH, found " +
                std::to_string(vs.size()));
  auto vi = [&](double v) {
    for (size_t i = 0; i < 3; ++i)
      if (std::fabs(vs[i] - v) <= 1e-6) return i;
    return size_t{3};
  };
  std::vector<std::vector<double>> f(static_cast<size_t>(bands), std::vector<double>(3, NAN));
  for (const auto& r : rows) {
    if (r.band < 0 || r.band >= bands)
      throw Error("tuning: band " + std::to_string(r.band) + " outside 0.." +
                  std::to_string(bands - 1));
    double& slot = f[static_cast<size_t>(r.band)][vi(r.vctrl)];
    if (!std::isnan(slot))
      throw Error("tuning: band " + std::to_string(r.band) + " at " + fmt(r.vctrl) +
                  " V is given twice");
    slot = r.freq_hz;
  }
  for (int b = 0; b < bands; ++b)
    for (size_t i = 0; i < 3; ++i)
      if (std::isnan(f[static_cast<size_t>(b)][i]))
        throw Error("tuning: band " + std::to_string(b) + " at " + fmt(vs[i]) + " V is missing");
  for (int b = 0; b < bands; ++b) {
    const auto& fb = f[static_cast<size_t>(b)];
    if (!(fb[0] < fb[1] && fb[1] < fb[2]))
      throw Error("tuning: band " + std::to_string(b) +
                  ": frequency does not rise with vctrl (non-monotonic)");
    if (b + 1 < bands)
      for (size_t i = 0; i < 3; ++i)
        if (!(f[static_cast<size_t>(b + 1)][i] < fb[i]))
          throw Error("tuning: band " + std::to_string(b + 1) + " is not slower than band " +
                      std::to_string(b) + " at " + fmt(vs[i]) + " V (non-monotonic in band order)");
  }

  Tuning t;
  t.bands = bands;
  t.vl = vs[0];
  t.vmid = vs[1];
  t.vh = vs[2];
  double lo = INFINITY, hi = -INFINITY;
  for (const auto& fb : f)
    for (double x : fb) {
      lo = std::min(lo, x);
      hi = std::max(hi, x);
    }
  t.f_low_mhz = lo / 1e6;
  t.f_high_mhz = hi / 1e6;
  t.overlap_min_pct = INFINITY;
  t.step_max_pct = -INFINITY;
  t.span_min_pct = INFINITY;
  for (int k = 0; k < bands; ++k) {
    const auto& a = f[static_cast<size_t>(k)];
    double span = 100.0 * (a[2] / a[0] - 1.0);
    if (span < t.span_min_pct) {
      t.span_min_pct = span;
      t.span_min_band = k;
    }
    if (k + 1 == bands) break;
    const auto& s = f[static_cast<size_t>(k + 1)];  // the slower neighbour
    double ov = 100.0 * (s[2] - a[0]) / a[0];
    if (ov < t.overlap_min_pct) {
      t.overlap_min_pct = ov;
      t.overlap_min_band = k;
    }
    double st = 100.0 * (a[1] / s[1] - 1.0);
    if (st > t.step_max_pct) {
      t.step_max_pct = st;
      t.step_max_band = k;
    }
  }
  t.band_800 = 0;
  for (int k = 1; k < bands; ++k)
    if (std::fabs(f[static_cast<size_t>(k)][1] - target_hz) <
        std::fabs(f[static_cast<size_t>(t.band_800)][1] - target_hz))
      t.band_800 = k;
  const auto& c = f[static_cast<size_t>(t.band_800)];
  t.kvco_vl_mhz_per_v = (c[1] - c[0]) / (t.vmid - t.vl) / 1e6;
  t.kvco_vh_mhz_per_v = (c[2] - c[1]) / (t.vh - t.vmid) / 1e6;
  t.kvco_vmid_mhz_per_v = (c[2] - c[0]) / (t.vh - t.vl) / 1e6;

  std::vector<double> g;  // chord slope over f(Vmid), 1/V
  t.kvco_window_dev_pct = -INFINITY;
  for (int k = 0; k < bands; ++k) {
    const auto& a = f[static_cast<size_t>(k)];
    double chord = (a[2] - a[0]) / (t.vh - t.vl);
    double klo = (a[1] - a[0]) / (t.vmid - t.vl), khi = (a[2] - a[1]) / (t.vh - t.vmid);
    double dev = 100.0 * std::max(std::fabs(klo / chord - 1), std::fabs(khi / chord - 1));
    if (dev > t.kvco_window_dev_pct) {
      t.kvco_window_dev_pct = dev;
      t.kvco_window_dev_band = k;
    }
    g.push_back(chord / a[1]);
  }
  double gm = 0;
  for (double x : g) gm += x;
  gm /= static_cast<double>(g.size());
  t.kvco_spread_pct = 0;
  for (double x : g) t.kvco_spread_pct = std::max(t.kvco_spread_pct, 100.0 * std::fabs(x / gm - 1));
  return t;
}

// ---------------------------------------------------------------- calibration

namespace {
const long kCountMax = 1000000000L;  // keeps 2 K (C_H + C_L) well inside 64 bits
}

Trim trim_rule(long k, long count_low, long count_high) {
  if (k < 0 || k > 1023) throw Error("trim: K = " + std::to_string(k) + " is not a 10-bit value 0..1023");
  if (count_low < 0 || count_high < 0 || count_low > kCountMax || count_high > kCountMax)
    throw Error("trim: counts must be whole numbers 0.." + std::to_string(kCountMax));
  if (count_high <= count_low)
    throw Error("trim: calibration error, C_H = " + std::to_string(count_high) +
                " is not above C_L = " + std::to_string(count_low) + " (trim unchanged)");
  const long d = count_high - count_low;
  Trim t;
  t.count_low = count_low;
  t.count_high = count_high;
  t.q = (2 * k * (count_high + count_low) + 64 * d) / (128 * d);  // both >= 0: floor
  t.trim = static_cast<int>(std::clamp(t.q - 1, 0L, 31L));
  return t;
}

long gain_count(double f_hz, long n, double fref_hz, long w) {
  if (!(f_hz > 0) || !std::isfinite(f_hz)) throw Error("trim: frequency must be positive");
  if (!(fref_hz > 0) || !std::isfinite(fref_hz)) throw Error("trim: fref must be positive");
  if (n < 1) throw Error("trim: N must be a whole number from 1");
  if (w < 1) throw Error("trim: W must be a whole number from 1");
  long double x = static_cast<long double>(w) * f_hz / (static_cast<long double>(n) * fref_hz);
  if (!(x < static_cast<long double>(kCountMax)))
    throw Error("trim: count W f / (N fref) = " + fmt(static_cast<double>(x)) + " is too large");
  return static_cast<long>(std::floor(x));
}

std::vector<CurvePoint> read_curve_csv(std::istream& in, const std::string& source) {
  std::vector<CurvePoint> pts;
  std::string line;
  size_t lineno = 0, nf = 0;  // nf: 2 or 3 fields, set by the first row
  bool first = true;
  long band = -1;
  while (std::getline(in, line)) {
    ++lineno;
    std::string l = line.substr(0, line.find('#'));
    if (trim(l).empty()) continue;
    std::vector<std::string> f;
    std::stringstream ss(l);
    std::string x;
    while (std::getline(ss, x, ',')) f.push_back(trim(x));
    if (trim(l).back() == ',') f.push_back("");
    const std::string where = source + " line " + std::to_string(lineno);
    if (first) {
      first = false;
      bool h2 = f.size() == 2 && lower(f[0]) == "vctrl" && lower(f[1]) == "freq_hz";
      bool h3 = f.size() == 3 && lower(f[0]) == "band" && lower(f[1]) == "vctrl" &&
                lower(f[2]) == "freq_hz";
      if (h2 || h3) {
        nf = f.size();
        continue;
      }
    }
    if (nf == 0) {
      if (f.size() != 2 && f.size() != 3)
        throw Error(where + ": need 2 fields vctrl,freq_hz (or 3, band,vctrl,freq_hz)");
      nf = f.size();
    }
    if (f.size() != nf)
      throw Error(where + ": need " + std::to_string(nf) + " fields like the first row");
    size_t i = 0;
    if (nf == 3) {
      double b = parse_number(f[0], where + " band");
      if (b != std::floor(b) || b < 0 || b > 1e6)
        throw Error(where + ": band '" + f[0] + "' is not a whole number >= 0");
      if (band >= 0 && static_cast<long>(b) != band)
        throw Error(where + ": band " + f[0] + " differs from band " + std::to_string(band) +
                    " of the rows before (one band a file)");
      band = static_cast<long>(b);
      i = 1;
    }
    CurvePoint p{parse_number(f[i], where + " vctrl"), parse_number(f[i + 1], where + " freq_hz")};
    if (!(p.freq_hz > 0)) throw Error(where + ": freq_hz must be positive");
    pts.push_back(p);
  }
  if (pts.empty()) throw Error(source + ": no rows");
  return pts;
}

LockPoint lock_point(std::vector<CurvePoint> pts, double target_hz) {
  if (pts.size() < 2) throw Error("lockpoint: need at least 2 points");
  if (!(target_hz > 0) || !std::isfinite(target_hz)) throw Error("lockpoint: target must be positive");
  std::sort(pts.begin(), pts.end(),
            [](const CurvePoint& a, const CurvePoint& b) { return a.vctrl < b.vctrl; });
  for (size_t i = 0; i + 1 < pts.size(); ++i) {
    if (!(pts[i + 1].vctrl > pts[i].vctrl))
      throw Error("lockpoint: vctrl " + fmt(pts[i].vctrl) + " V is given twice");
    if (!(pts[i + 1].freq_hz > pts[i].freq_hz))
      throw Error("lockpoint: frequency does not rise with vctrl from " + fmt(pts[i].vctrl) +
                  " to " + fmt(pts[i + 1].vctrl) + " V");
  }
  if (target_hz < pts.front().freq_hz || target_hz > pts.back().freq_hz)
    throw Error("lockpoint: target " + fmt(target_hz) + " Hz lies outside the curve " +
                fmt(pts.front().freq_hz) + " .. " + fmt(pts.back().freq_hz) + " Hz");
  size_t i = 0;
  while (i + 2 < pts.size() && target_hz > pts[i + 1].freq_hz) ++i;
  const CurvePoint &a = pts[i], &b = pts[i + 1];
  LockPoint L;
  L.kvco_hz_per_v = (b.freq_hz - a.freq_hz) / (b.vctrl - a.vctrl);
  L.vlock_v = a.vctrl + (target_hz - a.freq_hz) / L.kvco_hz_per_v;
  L.segment = static_cast<int>(i);
  return L;
}

std::vector<std::pair<double, double>> read_xy(std::istream& in, const std::string& source) {
  std::vector<std::pair<double, double>> xy;
  std::string line;
  size_t lineno = 0;
  while (std::getline(in, line)) {
    ++lineno;
    std::string l = trim(line.substr(0, line.find('#')));
    if (l.empty()) continue;
    const std::string where = source + " line " + std::to_string(lineno);
    std::vector<std::string> f;
    if (l.find(',') != std::string::npos) {
      std::stringstream ss(l);
      std::string x;
      while (std::getline(ss, x, ',')) f.push_back(trim(x));
      if (l.back() == ',') f.push_back("");
    } else {
      f = split_ws(l);
    }
    if (f.size() != 2) throw Error(where + ": need two numbers x y");
    xy.emplace_back(parse_number(f[0], where + " x"), parse_number(f[1], where + " y"));
  }
  return xy;
}

Fit fit_line(const std::vector<std::pair<double, double>>& xy) {
  const size_t n = xy.size();
  if (n < 3) throw Error("fit: need at least 3 rows, got " + std::to_string(n));
  double mx = 0, my = 0, xx = 0;
  for (const auto& p : xy) {
    mx += p.first;
    my += p.second;
    xx += p.first * p.first;
  }
  mx /= static_cast<double>(n);
  my /= static_cast<double>(n);
  double sxx = 0, sxy = 0, syy = 0;
  for (const auto& p : xy) {
    double dx = p.first - mx, dy = p.second - my;
    sxx += dx * dx;
    sxy += dx * dy;
    syy += dy * dy;
  }
  if (!(sxx > 1e-24 * xx)) throw Error("fit: x does not vary (zero variance in x)");
  Fit F;
  F.rows = static_cast<int>(n);
  F.slope = sxy / sxx;
  F.intercept = my - F.slope * mx;
  if (F.slope == 0 || !(syy > 0)) throw Error("fit: zero slope, the line has no zero");
  F.r2 = sxy * sxy / (sxx * syy);
  F.zero_x = -F.intercept / F.slope;
  return F;
}

// ---------------------------------------------------------------- range

Range range(const std::vector<TuningRow>& rows, int bands) {
  if (bands < 2) throw Error("range: need at least 2 bands");
  std::vector<double> vs;
  for (const auto& r : rows) {
    bool seen = false;
    for (double v : vs) seen = seen || std::fabs(v - r.vctrl) <= 1e-6;
    if (!seen) vs.push_back(r.vctrl);
  }
  std::sort(vs.begin(), vs.end());
  if (vs.size() != 2)
    throw Error("range: need exactly two control voltages VL < VH, found " + std::to_string(vs.size()));
  std::map<int, std::vector<double>> f;  // band -> {f(VL), f(VH)}
  for (const auto& r : rows) {
    if (r.band < 0 || r.band >= bands)
      throw Error("range: band " + std::to_string(r.band) + " outside 0.." + std::to_string(bands - 1));
    size_t i = std::fabs(vs[0] - r.vctrl) <= 1e-6 ? 0 : 1;
    auto& fb = f.emplace(r.band, std::vector<double>(2, NAN)).first->second;
    if (!std::isnan(fb[i]))
      throw Error("range: band " + std::to_string(r.band) + " at " + fmt(r.vctrl) + " V is given twice");
    fb[i] = r.freq_hz;
  }
  for (const auto& [b, fb] : f)
    for (size_t i = 0; i < 2; ++i)
      if (std::isnan(fb[i]))
        throw Error("range: band " + std::to_string(b) + " at " + fmt(vs[i]) + " V is missing");
  for (int b : {0, bands - 1})
    if (!f.count(b)) throw Error("range: band " + std::to_string(b) + " is missing (the range's end)");
  Range R;
  R.bands = static_cast<int>(f.size());
  R.vl = vs[0];
  R.vh = vs[1];
  double lo = INFINITY, hi = -INFINITY;
  R.overlap_min_pct = INFINITY;
  R.span_min_pct = INFINITY;
  const std::vector<double>* prev = nullptr;
  int pb = -1;
  for (const auto& [b, fb] : f) {
    if (!(fb[0] < fb[1]))
      throw Error("range: band " + std::to_string(b) + ": frequency does not rise with vctrl");
    lo = std::min(lo, fb[0]);
    hi = std::max(hi, fb[1]);
    double span = 100.0 * (fb[1] / fb[0] - 1.0);
    if (span < R.span_min_pct) {
      R.span_min_pct = span;
      R.span_min_band = b;
    }
    if (prev) {
      for (size_t i = 0; i < 2; ++i)
        if (!(fb[i] < (*prev)[i]))
          throw Error("range: band " + std::to_string(b) + " is not slower than band " +
                      std::to_string(pb) + " at " + fmt(vs[i]) + " V (non-monotonic in band order)");
      double ov = 100.0 * (fb[1] - (*prev)[0]) / (*prev)[0];
      if (ov < R.overlap_min_pct) {
        R.overlap_min_pct = ov;
        R.overlap_min_band = pb;
        R.overlap_min_band_to = b;
      }
    }
    prev = &fb;
    pb = b;
  }
  R.f_low_mhz = lo / 1e6;
  R.f_high_mhz = hi / 1e6;
  R.overlap_bound = R.overlap_min_band_to - R.overlap_min_band > 1 ? 1 : 0;
  return R;
}

}  // namespace meas

// ---------------------------------------------------------------- noise

namespace meas {

NoiseRaw read_noise_raw(std::istream& in, const std::string& source) {
  NoiseRaw raw;
  raw.source = source;
  std::string line;
  size_t lineno = 0;
  long nvars = -1, npoints = -1;
  bool real = false;
  auto where = [&] { return source + " line " + std::to_string(lineno); };
  auto count = [&](const std::string& l, const std::string& key) {
    std::string v = trim(l.substr(key.size()));
    double x = parse_number(v, where() + " " + key);
    if (x < 1 || x != std::floor(x)) throw Error(where() + ": " + key + " must be a whole number >= 1");
    return static_cast<long>(x);
  };
  // header
  while (true) {
    if (!std::getline(in, line)) throw Error(source + ": no 'Variables:' line (not an ngspice ASCII raw file)");
    ++lineno;
    if (line.rfind("No. Variables:", 0) == 0) nvars = count(line, "No. Variables:");
    if (line.rfind("No. Points:", 0) == 0) npoints = count(line, "No. Points:");
    if (line.rfind("Flags:", 0) == 0) real = trim(line.substr(6)) == "real";
    if (line.rfind("Variables:", 0) == 0) break;
  }
  if (nvars < 2 || npoints < 1) throw Error(source + ": no 'No. Variables' or 'No. Points' before 'Variables:'");
  if (!real) throw Error(source + ": Flags must be 'real' (a noise plot, not a complex one)");
  for (long i = 0; i < nvars; ++i) {
    if (!std::getline(in, line)) throw Error(source + ": file ends inside 'Variables:'");
    ++lineno;
    std::vector<std::string> f = split_ws(line);
    if (f.size() < 2 || f[0] != std::to_string(i)) throw Error(where() + ": expected variable " + std::to_string(i));
    raw.names.push_back(f[1]);
  }
  if (!std::getline(in, line)) throw Error(source + ": no 'Values:' line");
  ++lineno;
  if (trim(line) != "Values:") throw Error(where() + ": expected 'Values:', got '" + trim(line) + "'");
  if (lower(raw.names[0]) != "frequency") throw Error(source + ": the first variable is '" + raw.names[0] + "', not frequency");
  raw.cols.assign(raw.names.size(), {});
  std::vector<std::string> tok;
  while (std::getline(in, line)) {
    ++lineno;
    for (auto& t : split_ws(line)) tok.push_back(t);
  }
  const size_t want = static_cast<size_t>(npoints) * (static_cast<size_t>(nvars) + 1);
  if (tok.size() != want)
    throw Error(source + ": " + std::to_string(tok.size()) + " numbers after 'Values:', " + std::to_string(want) +
                " expected (" + std::to_string(npoints) + " points of " + std::to_string(nvars) + " variables)");
  size_t k = 0;
  for (long p = 0; p < npoints; ++p) {
    if (tok[k++] != std::to_string(p)) throw Error(source + ": point " + std::to_string(p) + " out of order");
    for (long i = 0; i < nvars; ++i) {
      double x = parse_number(tok[k++], source + " point " + std::to_string(p) + " " + raw.names[i]);
      if (i == 0 ? !(x > 0) : x < 0)
        throw Error(source + " point " + std::to_string(p) + ": " + raw.names[i] + " " + fmt(x) +
                    (i == 0 ? " is not a positive frequency" : " is a negative density"));
      raw.cols[i].push_back(x);
    }
    if (p > 0 && !(raw.cols[0][p] > raw.cols[0][p - 1]))
      throw Error(source + " point " + std::to_string(p) + ": frequency does not rise");
  }
  return raw;
}

NoiseRaw read_noise_raw_file(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw Error("cannot open " + path);
  return read_noise_raw(f, path);
}

namespace {

long column(const NoiseRaw& raw, const std::string& name) {
  for (size_t i = 0; i < raw.names.size(); ++i)
    if (raw.names[i] == name) return static_cast<long>(i);
  return -1;
}

// an instance's name from its noise vector: the element letter and a kit
// device's own inner element dropped (m.xvco.xm1.msky130_... -> xvco.xm1)
std::string instance_of(const std::string& vec) {
  std::string s = vec.substr(7);  // after "onoise." or "onoise_"
  std::vector<std::string> parts;
  std::stringstream ss(s);
  std::string p;
  while (std::getline(ss, p, '.')) parts.push_back(p);
  if (parts.size() > 1 && parts.front().size() == 1) parts.erase(parts.begin());
  if (parts.size() > 1) {
    const std::string& leaf = parts.back();
    if (leaf.rfind("msky130", 0) == 0 || leaf == "rbody" || leaf == "rhead") parts.pop_back();
  }
  std::string out;
  for (const auto& x : parts) out += (out.empty() ? "" : ".") + x;
  return out;
}

}  // namespace

NoisePoint noise_at(const NoiseRaw& raw, double freq_hz) {
  const auto& f = raw.cols.at(0);
  long j = -1;
  for (size_t i = 0; i < f.size(); ++i)
    if (std::fabs(f[i] / freq_hz - 1.0) <= 1e-6) j = static_cast<long>(i);
  if (j < 0) throw Error(raw.source + ": no grid point at " + fmt(freq_hz) + " Hz");
  long ko = column(raw, "onoise_spectrum");
  if (ko < 0) throw Error(raw.source + ": no onoise_spectrum");
  NoisePoint P;
  P.freq_hz = f[j];
  P.density = raw.cols[ko][j];
  if (!(P.density > 0)) throw Error(raw.source + ": onoise_spectrum is zero at " + fmt(freq_hz) + " Hz");
  long ki = column(raw, "inoise_spectrum");
  if (ki >= 0) P.input = raw.cols[ki][j];
  // sources: onoise vectors that are not a part of another
  std::vector<long> src;
  for (size_t i = 1; i < raw.names.size(); ++i) {
    const std::string& n = raw.names[i];
    if (n.rfind("onoise", 0) != 0 || n == "onoise_spectrum" || n.size() < 8) continue;
    bool part = false;
    for (size_t m = 1; m < raw.names.size() && !part; ++m) {
      const std::string& o = raw.names[m];
      part = m != i && o != "onoise_spectrum" && o.rfind("onoise", 0) == 0 && n.size() > o.size() + 1 &&
             n.compare(0, o.size(), o) == 0 && (n[o.size()] == '.' || n[o.size()] == '_');
    }
    if (!part) src.push_back(static_cast<long>(i));
  }
  if (src.empty()) throw Error(raw.source + ": no noise sources (ptspersum not set in the noise analysis?)");
  const double tot = P.density * P.density;
  std::map<std::string, NoiseShare> by;
  double sum = 0, fl = 0;
  for (long i : src) {
    const std::string& n = raw.names[i];
    double pw = raw.cols[i][j] * raw.cols[i][j];
    double pf = 0;
    for (const char* sfx : {".1overf", "_1overf"}) {
      long kf = column(raw, n + sfx);
      if (kf >= 0) pf += raw.cols[kf][j] * raw.cols[kf][j];
    }
    NoiseShare& s = by[instance_of(n)];
    s.name = instance_of(n);
    s.pct += 100.0 * pw / tot;
    s.flicker_pct += 100.0 * pf / tot;
    sum += pw;
    fl += pf;
  }
  // every source present: the parts add up to the total
  if (std::fabs(sum / tot - 1.0) > 0.01)
    throw Error(raw.source + ": sources add up to " + fmt(100.0 * sum / tot) + " % of the output power at " +
                fmt(freq_hz) + " Hz");
  P.flicker_pct = 100.0 * fl / tot;
  for (auto& kv : by) P.shares.push_back(kv.second);
  std::stable_sort(P.shares.begin(), P.shares.end(),
                   [](const NoiseShare& a, const NoiseShare& b) { return a.pct > b.pct; });
  return P;
}

NoiseMax noise_max(const NoiseRaw& raw, double lo, double hi) {
  const auto& f = raw.cols.at(0);
  long ko = column(raw, "onoise_spectrum");
  if (ko < 0) throw Error(raw.source + ": no onoise_spectrum");
  if (!(lo > 0) || !(hi > lo)) throw Error("noise band " + fmt(lo) + ".." + fmt(hi) + " Hz is empty");
  if (lo < f.front() * (1 - 1e-9) || hi > f.back() * (1 + 1e-9))
    throw Error(raw.source + ": band " + fmt(lo) + ".." + fmt(hi) + " Hz outside the sweep " + fmt(f.front()) +
                ".." + fmt(f.back()) + " Hz");
  const auto& d = raw.cols[ko];
  auto at = [&](double x) {
    size_t i = 0;
    while (i + 2 < f.size() && f[i + 1] < x) ++i;
    if (x <= f[i]) return d[i];
    if (x >= f[i + 1]) return d[i + 1];
    if (!(d[i] > 0) || !(d[i + 1] > 0)) throw Error(raw.source + ": zero density inside the band");
    double a = std::log(x / f[i]) / std::log(f[i + 1] / f[i]);
    return std::exp(std::log(d[i]) + a * (std::log(d[i + 1]) - std::log(d[i])));
  };
  NoiseMax M{at(lo), lo};
  double dh = at(hi);
  if (dh > M.density) M = {dh, hi};
  for (size_t i = 0; i < f.size(); ++i)
    if (f[i] > lo && f[i] < hi && d[i] > M.density) M = {d[i], f[i]};
  return M;
}

}  // namespace meas
