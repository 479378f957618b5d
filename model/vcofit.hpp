// ----------------------------------------------------------------------------
// vcofit.hpp  Ring frequency and IRP fitted to the VCO grid
// ----------------------------------------------------------------------------
#pragma once

#include <array>
#include <vector>

#include "fit.hpp"

namespace loopsim {

// One band at one temperature: the three grid levels VL, Vmid, VH.
//   inside VL..VH   f(v) = the parabola through the three points
//   outside         f(v) = f_end (I(v) / I(v_end))^gamma_end
//   I(v) = 12 IRP = I_fix + v / Rd  (the chord of IRP over VL..VH)
//   gamma_end = f'(v_end) I(v_end) / (f_end I'), so f and f' are continuous
// IRP(v) is the parabola inside and the chord outside.
struct Curve {
  double v[3] = {0, 0, 0}, f[3] = {0, 0, 0}, irp[3] = {0, 0, 0};
  double rd_ohm = 0, ifix_a = 0;
  double gamma_lo = 0, gamma_hi = 0;
  double freq(double vc) const;
  double slope(double vc) const;  // df/dv
  double irp_at(double vc) const;
  double isum(double vc) const { return ifix_a + vc / rd_ohm; }
  // the v in VL..VH where f(v) = f_hz; NaN when outside
  double lock_point(double f_hz) const;
  void finish();  // Rd, I_fix, gammas; throws if f does not rise
};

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

 private:
  std::vector<double> temps_;
  std::vector<int> bands_;
  // [temp][band][level]
  std::vector<std::vector<std::array<double, 3>>> lnf_, v_, irp_;
};

}  // namespace loopsim
