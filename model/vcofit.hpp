// ----------------------------------------------------------------------------
// vcofit.hpp  Ring frequency and IRP fitted to the VCO grid
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

#include "fit.hpp"

namespace loopsim {

// One band at one temperature: the grid's levels v[0] < ... < v[n-1],
// n >= 3, VL (v[k_vl]) and VH (v[k_vh]) among them.
//   inside v[0]..v[n-1]  f(v), IRP(v): monotone piecewise cubics (PCHIP,
//                        Fritsch-Carlson): Hermite segments through the
//                        points, the slope at an inner level the weighted
//                        harmonic mean of its two chords (0 where they
//                        differ in sign), at an end the three-point slope
//                        held to the data's shape
//   outside              f(v) = f_e (I(v) / I_e)^gamma_e
//   I(v) = I_e + (v - v_e) / Rd,  I_e = 12 IRP(v_e), v_e the nearer end
//   1 / Rd = the slope of the chord of 12 IRP over VL..VH
//          (I_sum = I_fix + v / Rd through VL and VH)
//   gamma_e = f'(v_e) I_e Rd / f_e, so f and f' are continuous
//   IRP(v) = I(v) / 12 outside
// With VL and VH as the ends, I(v) is the chord itself.
struct Curve {
  std::vector<double> v, f, irp;  // levels, rising
  std::vector<double> df, dirp;   // PCHIP slopes at the levels
  int k_vl = 0, k_vh = 2;         // VL's and VH's levels
  double rd_ohm = 0, ifix_a = 0;
  double gamma_lo = 0, gamma_hi = 0;
  double freq(double vc) const;
  double slope(double vc) const;  // df/dv
  double irp_at(double vc) const;
  double isum(double vc) const { return ifix_a + vc / rd_ohm; }
  double vl() const { return v[k_vl]; }
  double vh() const { return v[k_vh]; }
  // the v in VL..VH where f(v) = f_hz; NaN when outside
  double lock_point(double f_hz) const;
  // the v in v_lo..v_hi where f(v) = f_hz, by the outside law past the
  // levels; NaN when outside
  double lock_point(double f_hz, double v_lo, double v_hi) const;
  void finish();  // slopes, Rd, I_fix, gammas; throws if f does not rise
};

// PCHIP (Fritsch-Carlson) slopes at x[0..n-1], n >= 3, x rising
std::vector<double> pchip_slopes(const std::vector<double>& x, const std::vector<double>& y);
// the cubic Hermite through (x, y) with slopes d: value, and slope
double hermite(const std::vector<double>& x, const std::vector<double>& y, const std::vector<double>& d, double t);
double hermite_slope(const std::vector<double>& x, const std::vector<double>& y, const std::vector<double>& d,
                     double t);

class VcoFit {
 public:
  explicit VcoFit(const std::vector<GainRow>& rows);
  // ln f linear in band between grid bands, Lagrange through the three
  // nearest grid temperatures (quadratic); v and IRP the same way
  Curve curve(double band, double temp_c) const;
  int band_min() const { return bands_.front(); }
  // the same ring with every frequency times k (a ring started elsewhere)
  VcoFit scaled(double k) const;
  int band_max() const { return bands_.back(); }
  const std::vector<double>& fracs() const { return fracs_; }

 private:
  std::vector<double> temps_, fracs_;
  std::vector<int> bands_;
  int k_vl_ = 0, k_vh_ = 0;
  // [temp][band][level]
  std::vector<std::vector<std::vector<double>>> lnf_, v_, irp_;
};

}  // namespace loopsim
