// ----------------------------------------------------------------------------
// fit.hpp  Fit directory of one corner, read and checked
// ----------------------------------------------------------------------------
#pragma once

#include <iosfwd>
#include <string>
#include <vector>

#include "sweep.hpp"

namespace loopsim {

using loopcalc::Error;
using loopcalc::FilterRow;
using loopcalc::GainRow;
using loopcalc::PumpRow;

// params.txt, SI units
struct Params {
  std::string corner;
  double vdd_v = 0, temp_c = 0, fref_hz = 0;
  double vl_v = 0, vmid_v = 0, vh_v = 0;
  double above_rise_v = 0, above_fall_v = 0;
  double below_fall_v = 0, below_rise_v = 0;
  double comp_delay_s = 0;
  double pfd_reset_s = 0, pfd_offset_s = 0;
  double precharge_tau_s = 0;
  double vco_start_tau_s = 0, vco_step_tau_s = 0;
};

// every key required, any other key allowed, each line `key value`
Params read_params(std::istream& in, const std::string& source);

struct FitDir {
  Params p;
  std::vector<GainRow> vco;      // the corner's rows
  std::vector<PumpRow> pump;
  std::vector<FilterRow> filter;
};

// the contract's grid
extern const double kGridTemps[3];   // -40, 42.5, 125
extern const int kGridBands[5];      // 0, 8, 16, 24, 31
extern const double kGridFracs[3];   // 0.32, 0.50, 0.68
extern const double kPumpTemps[2];   // -40, 125

// reads DIR/params.txt, vco.csv, pump.csv, filter.csv; throws on a missing
// file, key, column, grid point or a garbled line
FitDir read_fit(const std::string& dir);
// the same checks on tables already read
void check_fit(const FitDir& f);

}  // namespace loopsim
