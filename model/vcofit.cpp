// ----------------------------------------------------------------------------
// vcofit.cpp  Ring frequency and IRP fitted to the VCO grid
// ----------------------------------------------------------------------------
#include "vcofit.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace loopsim {

namespace {

std::string fmt(double x) {
  char b[64];
  std::snprintf(b, sizeof b, "%.6g", x);
  return b;
}

// end slope: the three-point (parabola) slope, 0 against the chord's sign,
// at most 3 chords where the data turns
double end_slope(double h0, double h1, double d0, double d1) {
  double m = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1);
  if (m * d0 <= 0) return 0;
  if (d0 * d1 < 0 && std::fabs(m) > 3 * std::fabs(d0)) m = 3 * d0;
  return m;
}

// segment of t among rising x: k with x[k] <= t < x[k + 1], ends held
size_t segment(const std::vector<double>& x, double t) {
  size_t k = 0;
  while (k + 2 < x.size() && t >= x[k + 1]) ++k;
  return k;
}

// current floor outside the levels
const double kIsumFloor = 0.02;

}  // namespace

// ---------------------------------------------------------------- PCHIP

std::vector<double> pchip_slopes(const std::vector<double>& x, const std::vector<double>& y) {
  const size_t n = x.size();
  if (n < 3 || y.size() != n) throw Error("PCHIP: three points or more, x and y alike");
  std::vector<double> h(n - 1), d(n - 1), m(n, 0.0);
  for (size_t k = 0; k + 1 < n; ++k) {
    h[k] = x[k + 1] - x[k];
    if (!(h[k] > 0)) throw Error("PCHIP: x must rise");
    d[k] = (y[k + 1] - y[k]) / h[k];
  }
  // inner: weighted harmonic mean of the chords
  for (size_t k = 1; k + 1 < n; ++k) {
    if (d[k - 1] * d[k] <= 0) continue;
    const double w1 = 2 * h[k] + h[k - 1], w2 = h[k] + 2 * h[k - 1];
    m[k] = (w1 + w2) / (w1 / d[k - 1] + w2 / d[k]);
  }
  m[0] = end_slope(h[0], h[1], d[0], d[1]);
  m[n - 1] = end_slope(h[n - 2], h[n - 3], d[n - 2], d[n - 3]);
  return m;
}

double hermite(const std::vector<double>& x, const std::vector<double>& y, const std::vector<double>& d, double t) {
  const size_t k = segment(x, t);
  const double h = x[k + 1] - x[k], s = (t - x[k]) / h, r = 1 - s;
  return y[k] * (1 + 2 * s) * r * r + d[k] * h * s * r * r + y[k + 1] * s * s * (3 - 2 * s) - d[k + 1] * h * s * s * r;
}

double hermite_slope(const std::vector<double>& x, const std::vector<double>& y, const std::vector<double>& d,
                     double t) {
  const size_t k = segment(x, t);
  const double h = x[k + 1] - x[k], s = (t - x[k]) / h;
  return 6 * s * (1 - s) * (y[k + 1] - y[k]) / h + d[k] * (1 - s) * (1 - 3 * s) + d[k + 1] * s * (3 * s - 2);
}

// ---------------------------------------------------------------- curve

void Curve::finish() {
  const size_t n = v.size();
  if (n < 3 || f.size() != n || irp.size() != n) throw Error("VCO fit: three levels or more, f and IRP at each");
  if (k_vl < 0 || k_vh <= k_vl || k_vh >= static_cast<int>(n)) throw Error("VCO fit: VL and VH not among the levels");
  for (size_t k = 0; k < n; ++k) {
    if (k && !(v[k] > v[k - 1])) throw Error("VCO fit: VCTRL levels must rise");
    if (!(f[k] > 0) || !(irp[k] > 0)) throw Error("VCO fit: f and IRP must be positive");
    if (k && !(f[k] > f[k - 1]))
      throw Error("VCO fit: f does not rise from " + fmt(v[k - 1]) + " to " + fmt(v[k]) + " V (" + fmt(f[k - 1]) +
                  ", " + fmt(f[k]) + " Hz)");
  }
  df = pchip_slopes(v, f);
  dirp = pchip_slopes(v, irp);
  const double di = 12 * (irp[k_vh] - irp[k_vl]) / (v[k_vh] - v[k_vl]);
  if (!(di > 0)) throw Error("VCO fit: IRP does not rise with VCTRL from VL to VH");
  rd_ohm = 1 / di;
  ifix_a = 12 * irp[k_vl] - v[k_vl] * di;
  const double s0 = df.front(), s1 = df.back();
  if (!(s0 > 0) || !(s1 > 0))
    throw Error("VCO fit: f does not rise at the levels' ends (slopes " + fmt(s0) + ", " + fmt(s1) + " Hz/V)");
  gamma_lo = s0 * 12 * irp.front() / (f.front() * di);
  gamma_hi = s1 * 12 * irp.back() / (f.back() * di);
}

double Curve::freq(double vc) const {
  if (vc >= v.front() && vc <= v.back()) return hermite(v, f, df, vc);
  const bool lo = vc < v.front();
  const double ve = lo ? v.front() : v.back(), fe = lo ? f.front() : f.back(), g = lo ? gamma_lo : gamma_hi;
  const double ie = 12 * (lo ? irp.front() : irp.back());
  const double i = std::max(ie + (vc - ve) / rd_ohm, kIsumFloor * ie);
  return fe * std::pow(i / ie, g);
}

double Curve::slope(double vc) const {
  if (vc >= v.front() && vc <= v.back()) return hermite_slope(v, f, df, vc);
  const bool lo = vc < v.front();
  const double ve = lo ? v.front() : v.back(), fe = lo ? f.front() : f.back(), g = lo ? gamma_lo : gamma_hi;
  const double ie = 12 * (lo ? irp.front() : irp.back());
  const double i = ie + (vc - ve) / rd_ohm;
  if (i <= kIsumFloor * ie) return 0;
  return fe * g * std::pow(i / ie, g - 1) / (ie * rd_ohm);
}

double Curve::irp_at(double vc) const {
  if (vc >= v.front() && vc <= v.back()) return hermite(v, irp, dirp, vc);
  const bool lo = vc < v.front();
  const double ve = lo ? v.front() : v.back(), ie = 12 * (lo ? irp.front() : irp.back());
  return std::max(ie + (vc - ve) / rd_ohm, kIsumFloor * 12 * irp.front()) / 12;
}

double Curve::lock_point(double f_hz) const { return lock_point(f_hz, vl(), vh()); }

double Curve::lock_point(double f_hz, double v_lo, double v_hi) const {
  if (!(v_lo < v_hi) || !(f_hz >= freq(v_lo) && f_hz <= freq(v_hi))) return NAN;
  double a = v_lo, b = v_hi;
  for (int i = 0; i < 200 && b - a > 1e-15; ++i) {
    const double m = 0.5 * (a + b);
    (freq(m) < f_hz ? a : b) = m;
  }
  return 0.5 * (a + b);
}

// ---------------------------------------------------------------- grid

VcoFit::VcoFit(const std::vector<GainRow>& rows) {
  temps_ = grid_temps(rows);
  if (temps_.empty()) throw Error("VCO fit: no grid rows");
  bands_ = grid_bands(rows);
  fracs_ = grid_fracs(rows);
  for (size_t k = 0; k < fracs_.size(); ++k) {
    if (std::fabs(fracs_[k] - kVcoFracsRequired[0]) <= 0.005) k_vl_ = static_cast<int>(k);
    if (std::fabs(fracs_[k] - kVcoFracsRequired[2]) <= 0.005) k_vh_ = static_cast<int>(k);
  }
  const size_t nt = temps_.size(), nb = bands_.size(), nl = fracs_.size();
  lnf_.assign(nt, std::vector<std::vector<double>>(nb, std::vector<double>(nl)));
  v_ = irp_ = lnf_;
  for (size_t i = 0; i < nt; ++i)
    for (size_t j = 0; j < nb; ++j)
      for (size_t k = 0; k < nl; ++k) {
        const GainRow* hit = nullptr;
        for (const auto& r : rows)
          if (std::fabs(r.temp_c - temps_[i]) <= 0.01 && r.band == bands_[j] && std::fabs(r.frac - fracs_[k]) <= 0.005)
            hit = &r;
        if (!hit)
          throw Error("VCO fit: no grid point at " + fmt(temps_[i]) + " C, band " + std::to_string(bands_[j]) +
                      ", frac " + fmt(fracs_[k]));
        lnf_[i][j][k] = std::log(hit->freq_hz);
        v_[i][j][k] = hit->vctrl_v;
        irp_[i][j][k] = hit->irp_a;
      }
  // every grid curve must be usable
  for (double t : temps_)
    for (int b : bands_) curve(b, t);
}

Curve VcoFit::curve(double band, double temp_c) const {
  if (!(band >= bands_.front() && band <= bands_.back()))
    throw Error("VCO fit: band " + fmt(band) + " outside " + std::to_string(bands_.front()) + ".." +
                std::to_string(bands_.back()));
  if (!(temp_c >= temps_.front() - 5 && temp_c <= temps_.back() + 5))
    throw Error("VCO fit: " + fmt(temp_c) + " C outside the grid's temperatures");
  // band segment
  size_t j = 0;
  while (j + 2 < bands_.size() && band > bands_[j + 1]) ++j;
  const double wb = (band - bands_[j]) / (bands_[j + 1] - bands_[j]);
  // up to three temperatures nearest, Lagrange weights (one: held)
  const int nt = static_cast<int>(std::min<size_t>(3, temps_.size()));
  size_t i0 = 0;
  while (i0 + nt < temps_.size() && std::fabs(temps_[i0 + nt] - temp_c) < std::fabs(temps_[i0] - temp_c)) ++i0;
  const double* tt = &temps_[i0];
  double w[3] = {0, 0, 0};
  for (int a = 0; a < nt; ++a) {
    w[a] = 1;
    for (int c = 0; c < nt; ++c)
      if (c != a) w[a] *= (temp_c - tt[c]) / (tt[a] - tt[c]);
  }
  const size_t nl = fracs_.size();
  Curve cv;
  cv.v.assign(nl, 0);
  cv.f.assign(nl, 0);
  cv.irp.assign(nl, 0);
  cv.k_vl = k_vl_;
  cv.k_vh = k_vh_;
  for (size_t k = 0; k < nl; ++k) {
    double lf = 0, vv = 0, ir = 0;
    for (int a = 0; a < nt; ++a) {
      const auto& L = lnf_[i0 + a];
      const auto& V = v_[i0 + a];
      const auto& I = irp_[i0 + a];
      lf += w[a] * ((1 - wb) * L[j][k] + wb * L[j + 1][k]);
      vv += w[a] * ((1 - wb) * V[j][k] + wb * V[j + 1][k]);
      ir += w[a] * ((1 - wb) * I[j][k] + wb * I[j + 1][k]);
    }
    cv.f[k] = std::exp(lf);
    cv.v[k] = vv;
    cv.irp[k] = ir;
  }
  cv.finish();
  return cv;
}

VcoFit VcoFit::scaled(double k) const {
  if (!(k > 0.5 && k < 2)) throw Error("vco: frequency scale " + std::to_string(k) + " outside 0.5..2");
  VcoFit out = *this;
  for (auto& t : out.lnf_)
    for (auto& b : t)
      for (auto& x : b) x += std::log(k);
  return out;
}

}  // namespace loopsim
