// ----------------------------------------------------------------------------
// pumpfit.cpp  Pump up and down currents from the pump table
// ----------------------------------------------------------------------------
#include "pumpfit.hpp"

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

// position of x among rising xs: index j and weight of xs[j + 1]
void locate(const std::vector<double>& xs, double x, size_t& j, double& w) {
  if (xs.size() == 1 || x <= xs.front()) {
    j = 0;
    w = 0;
    return;
  }
  if (x >= xs.back()) {
    j = xs.size() - 2;
    w = 1;
    return;
  }
  j = 0;
  while (xs[j + 1] < x) ++j;
  w = (x - xs[j]) / (xs[j + 1] - xs[j]);
}

}  // namespace

TablePump::TablePump(const std::vector<PumpRow>& rows) {
  if (rows.empty()) throw Error("pump: no rows");
  for (const auto& r : rows) {
    auto add = [](std::vector<double>& v, double x, double tol) {
      for (double y : v)
        if (std::fabs(x - y) <= tol) return;
      v.push_back(x);
    };
    add(temps_, r.temp_c, 0.01);
    add(fracs_, r.frac, 0.005);
  }
  std::sort(temps_.begin(), temps_.end());
  std::sort(fracs_.begin(), fracs_.end());
  t_.assign(temps_.size(), std::vector<std::vector<std::vector<Level>>>(32, std::vector<std::vector<Level>>(fracs_.size())));
  for (const auto& r : rows) {
    size_t i = 0, k = 0;
    while (std::fabs(temps_[i] - r.temp_c) > 0.01) ++i;
    while (std::fabs(fracs_[k] - r.frac) > 0.005) ++k;
    t_[i][r.code][k].push_back({0.5 * (r.ir_up_a + r.ir_dn_a), r.iup_a / r.ir_up_a, r.idn_a / r.ir_dn_a});
  }
  for (size_t i = 0; i < temps_.size(); ++i)
    for (int c = 0; c < 32; ++c)
      for (size_t k = 0; k < fracs_.size(); ++k) {
        auto& v = t_[i][c][k];
        if (v.empty())
          throw Error("pump: no rows for code " + std::to_string(c) + " at " + fmt(temps_[i]) + " C, OUT " +
                      fmt(fracs_[k]) + " VDD");
        std::sort(v.begin(), v.end(), [](const Level& a, const Level& b) { return a.ir < b.ir; });
        for (size_t n = 1; n < v.size(); ++n)
          if (!(v[n].ir > v[n - 1].ir)) throw Error("pump: IR repeated for code " + std::to_string(c));
      }
}

PumpCurrents TablePump::at_temp(size_t i, int code, double ir_a, double frac) const {
  size_t k;
  double wk;
  locate(fracs_, frac, k, wk);
  PumpCurrents out;
  for (int side = 0; side < 2; ++side) {
    const size_t kk = std::min(k + side, fracs_.size() - 1);
    const double wside = side ? wk : 1 - wk;
    if (wside == 0) continue;
    const auto& v = t_[i][code][kk];
    double rup = v.front().r_up, rdn = v.front().r_dn;
    if (v.size() > 1 && ir_a > v.front().ir) {
      if (ir_a >= v.back().ir) {
        rup = v.back().r_up;
        rdn = v.back().r_dn;
      } else {
        size_t j = 0;
        while (v[j + 1].ir < ir_a) ++j;
        const double w = (ir_a - v[j].ir) / (v[j + 1].ir - v[j].ir);
        rup = (1 - w) * v[j].r_up + w * v[j + 1].r_up;
        rdn = (1 - w) * v[j].r_dn + w * v[j + 1].r_dn;
      }
    }
    out.up_a += wside * rup;
    out.dn_a += wside * rdn;
  }
  out.up_a *= ir_a;
  out.dn_a *= ir_a;
  return out;
}

PumpCurrents TablePump::at(int code, double ir_a, double frac, double temp_c) const {
  if (code < 0 || code > 31) throw Error("pump: code " + std::to_string(code) + " outside 0..31");
  if (!(ir_a >= 0) || !std::isfinite(frac) || !std::isfinite(temp_c)) throw Error("pump: IR, OUT or T not finite");
  size_t i;
  double w;
  locate(temps_, temp_c, i, w);
  const PumpCurrents a = at_temp(i, code, ir_a, frac);
  if (temps_.size() == 1 || w == 0) return a;
  const PumpCurrents b = at_temp(i + 1, code, ir_a, frac);
  return {(1 - w) * a.up_a + w * b.up_a, (1 - w) * a.dn_a + w * b.dn_a};
}

}  // namespace loopsim
