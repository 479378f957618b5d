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
extern const double kPumpTemps[2];   // -40, 125
// VCO levels (VCTRL / VDD): VL, Vmid and VH required, any others beside
// them held at every band and temperature; benches/model.sh adds 0.62 and
// 0.70 to follow the gain near VH
extern const double kVcoFracsRequired[3];  // 0.32, 0.50, 0.68
extern const double kVcoFracs[5];          // 0.32, 0.50, 0.62, 0.68, 0.70: the bench's
// pump OUT levels (OUT / VDD), the pump table's three
extern const double kPumpFracs[3];         // 0.32, 0.50, 0.68
// grid bands: any set with 0 and 31 and at least three bands, each band
// at every temperature and level
extern const int kGridBandLow, kGridBandHigh, kGridBandsLeast;  // 0, 31, 3
extern const int kGridBands[5];      // 0, 8, 16, 24, 31: synthetic fits
// the grid's bands in vco.csv, rising; throws when the rule above fails
std::vector<int> grid_bands(const std::vector<GainRow>& rows);
// the VCO levels in vco.csv, rising; throws without VL, Vmid or VH (every
// level at every band and temperature is check_fit's)
std::vector<double> grid_fracs(const std::vector<GainRow>& rows);
// the distinct temperatures of a table, rising
std::vector<double> table_temps(const std::vector<double>& temps);
std::vector<double> grid_temps(const std::vector<GainRow>& rows);
// the fit reaches both ends, -40 and 125 C, in its grid, pump and filter
// (the cases over the range need it; a fit at one temperature serves agree
// and cal there); throws naming what is missing
void require_span(const FitDir& f, const std::string& what);

// reads DIR/params.txt, vco.csv, pump.csv, filter.csv; throws on a missing
// file, key, column, grid point or a garbled line
FitDir read_fit(const std::string& dir);
// the same checks on tables already read
void check_fit(const FitDir& f);

}  // namespace loopsim
