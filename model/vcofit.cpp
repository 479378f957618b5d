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

// parabola through (x[i], y[i]), its value and slope at t
double para(const double* x, const double* y, double t) {
  return y[0] * (t - x[1]) * (t - x[2]) / ((x[0] - x[1]) * (x[0] - x[2])) +
         y[1] * (t - x[0]) * (t - x[2]) / ((x[1] - x[0]) * (x[1] - x[2])) +
         y[2] * (t - x[0]) * (t - x[1]) / ((x[2] - x[0]) * (x[2] - x[1]));
}
double para_slope(const double* x, const double* y, double t) {
  return y[0] * (2 * t - x[1] - x[2]) / ((x[0] - x[1]) * (x[0] - x[2])) +
         y[1] * (2 * t - x[0] - x[2]) / ((x[1] - x[0]) * (x[1] - x[2])) +
         y[2] * (2 * t - x[0] - x[1]) / ((x[2] - x[0]) * (x[2] - x[1]));
}

// current floor outside the window
const double kIsumFloor = 0.02;

}  // namespace

// ---------------------------------------------------------------- curve

void Curve::finish() {
  if (!(v[0] < v[1] && v[1] < v[2])) throw Error("VCO fit: VCTRL levels must rise");
  for (int k = 0; k < 3; ++k)
    if (!(f[k] > 0) || !(irp[k] > 0)) throw Error("VCO fit: f and IRP must be positive");
  const double di = 12 * (irp[2] - irp[0]) / (v[2] - v[0]);
  if (!(di > 0)) throw Error("VCO fit: IRP does not rise with VCTRL");
  rd_ohm = 1 / di;
  ifix_a = 12 * irp[0] - v[0] * di;
  const double s0 = para_slope(v, f, v[0]), s2 = para_slope(v, f, v[2]);
  if (!(s0 > 0) || !(s2 > 0))
    throw Error("VCO fit: f does not rise at the window's end (slopes " + fmt(s0) + ", " + fmt(s2) + " Hz/V)");
  gamma_lo = s0 * isum(v[0]) / (f[0] * di);
  gamma_hi = s2 * isum(v[2]) / (f[2] * di);
}

double Curve::freq(double vc) const {
  if (vc >= v[0] && vc <= v[2]) return para(v, f, vc);
  const bool lo = vc < v[0];
  const double ve = lo ? v[0] : v[2], fe = lo ? f[0] : f[2], g = lo ? gamma_lo : gamma_hi;
  const double ie = isum(ve), i = std::max(isum(vc), kIsumFloor * ie);
  return fe * std::pow(i / ie, g);
}

double Curve::slope(double vc) const {
  if (vc >= v[0] && vc <= v[2]) return para_slope(v, f, vc);
  const bool lo = vc < v[0];
  const double ve = lo ? v[0] : v[2], fe = lo ? f[0] : f[2], g = lo ? gamma_lo : gamma_hi;
  const double ie = isum(ve), i = isum(vc);
  if (i <= kIsumFloor * ie) return 0;
  return fe * g * std::pow(i / ie, g - 1) / (ie * rd_ohm);
}

double Curve::irp_at(double vc) const {
  if (vc >= v[0] && vc <= v[2]) return para(v, irp, vc);
  return std::max(isum(vc), kIsumFloor * isum(v[0])) / 12;
}

double Curve::lock_point(double f_hz) const {
  if (!(f_hz >= f[0] && f_hz <= f[2])) return NAN;
  double a = v[0], b = v[2];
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
  const size_t nt = temps_.size(), nb = bands_.size();
  lnf_.assign(nt, std::vector<std::array<double, 3>>(nb));
  v_ = irp_ = lnf_;
  for (size_t i = 0; i < nt; ++i)
    for (size_t j = 0; j < nb; ++j)
      for (int k = 0; k < 3; ++k) {
        const GainRow* hit = nullptr;
        for (const auto& r : rows)
          if (std::fabs(r.temp_c - temps_[i]) <= 0.01 && r.band == bands_[j] &&
              std::fabs(r.frac - kGridFracs[k]) <= 0.005)
            hit = &r;
        if (!hit)
          throw Error("VCO fit: no grid point at " + fmt(temps_[i]) + " C, band " + std::to_string(bands_[j]) +
                      ", frac " + fmt(kGridFracs[k]));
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
  Curve cv;
  for (int k = 0; k < 3; ++k) {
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
