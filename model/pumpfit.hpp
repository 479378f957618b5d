// ----------------------------------------------------------------------------
// pumpfit.hpp  Pump up and down currents from the pump table
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

#include "fit.hpp"

namespace loopsim {

struct PumpCurrents {
  double up_a = 0, dn_a = 0;
};

// the pump as the loop sees it
class PumpModel {
 public:
  virtual ~PumpModel() = default;
  virtual PumpCurrents at(int code, double ir_a, double frac, double temp_c) const = 0;
};

// I = IR r(code, IR, OUT, T), r_up and r_dn apart:
//   linear in IR between the measured levels, held beyond them;
//   linear in OUT / VDD between the table's OUT levels (0.32, 0.50,
//   0.68), held beyond: the loop reaches 0.006 VDD past them at most
//   (the comparators' thresholds, 0.315 and 0.686 VDD in the fits), where
//   a line through the two nearest levels would move r_up or r_dn by
//   under 0.05 % (model/cp_pump.csv), so no slope measured elsewhere is
//   carried past the table;
//   linear in temperature between the measured ends, held beyond.
// (r_up + r_dn) / 2 is loopcalc::Pump's ratio at a measured temperature.
class TablePump : public PumpModel {
 public:
  explicit TablePump(const std::vector<PumpRow>& rows);
  PumpCurrents at(int code, double ir_a, double frac, double temp_c) const override;

 private:
  struct Level {
    double ir, r_up, r_dn;
  };
  std::vector<double> temps_, fracs_;
  // [temp][code][frac] -> levels rising in IR
  std::vector<std::vector<std::vector<std::vector<Level>>>> t_;
  PumpCurrents at_temp(size_t i, int code, double ir_a, double frac) const;
};

}  // namespace loopsim
