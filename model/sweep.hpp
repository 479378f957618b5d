// ----------------------------------------------------------------------------
// sweep.hpp  Loop figures over measured VCO, pump and filter tables
// ----------------------------------------------------------------------------
#pragma once

#include <iosfwd>
#include <map>
#include <string>
#include <vector>

#include "loopcalc.hpp"

namespace loopcalc {

// ---- tables (CSV with a header line; columns in any order; '#' comments)

// VCO gain: one lock point of one band at one corner and temperature
struct GainRow {
  std::string corner;
  double temp_c = 0;
  int band = 0;
  double frac = 0;     // VCTRL / VDD
  double vctrl_v = 0;
  double freq_hz = 0;
  double irp_a = 0;    // the pump's reference current there
};
std::vector<GainRow> read_gain(std::istream& in, const std::string& source);

// Pump: up and down current of one code at one IR and OUT level
struct PumpRow {
  std::string corner;
  double temp_c = 0;
  int code = 0;
  double frac = 0;     // OUT / VDD
  double ir_up_a = 0, iup_a = 0;
  double ir_dn_a = 0, idn_a = 0;
};
std::vector<PumpRow> read_pump(std::istream& in, const std::string& source);

// Filter as drawn, measured at one corner and temperature
struct FilterRow {
  std::string corner;
  double temp_c = 0;
  double r2 = 0, c1 = 0, c2 = 0, r3 = 0, c3 = 0;  // ohm, F
};
std::vector<FilterRow> read_filter(std::istream& in, const std::string& source);

// The pump table's figures over codes lo..hi (every IR and OUT level):
// mismatch 200 (Iup - Idn) / (Iup + Idn) in %, and the unit ratio
// (Iup + Idn) / 2 / (IR / 4 (code + 1)).
struct PumpFigures {
  double mismatch_worst_pct = 0;  // signed, the largest magnitude
  PumpRow worst;                  // its row
  double unit_min = 0, unit_max = 0;
  size_t rows = 0;
};
PumpFigures pump_figures(const std::vector<PumpRow>& rows, int code_lo, int code_hi);

// ---- calibration (design decision 2, the logic's integers)

// feedback edges over w reference cycles: floor(w f / (n fref))
long gain_count(double f_hz, long n, double fref_hz, long w);
// the divide ratio of a band: round(f(Vmid) / fref), clamped to 16..32
long divide_ratio(double f_vmid_hz, double fref_hz);
struct Trim {
  long count_low = 0, count_high = 0;
  long q = 0;    // round(K (C_H + C_L) / (64 (C_H - C_L))), half up
  int trim = 0;  // q - 1 clamped to 0..31
};
// C_H <= C_L is a calibration error: throws
Trim trim_rule(long k, long count_low, long count_high);

// ---- lock point

// df/dV at x[i]: the slope there of the parabola through the three nearest
// points (x rising, at least 3 points)
double local_slope(const std::vector<double>& x, const std::vector<double>& y, size_t i);

// Icp = IRP (r_up + r_dn) / 2, r = I / IR of the code, linear in IR and in
// OUT / VDD between the measured points (the corner's nearest temperature).
// IR may lie up to 15 % beyond the measured range; further fails.
class Pump {
 public:
  explicit Pump(std::vector<PumpRow> rows);
  double icp(const std::string& corner, double temp_c, int code, double ir_a, double frac) const;

 private:
  std::vector<PumpRow> rows_;
};

// ---- the sweep

struct SweepSpec {
  long k = 0;            // the trim register K
  double fref = 25e6;
  long w = 256;          // gain-count window, reference cycles
  double step = 0.045;   // band step for the kick, fraction of f
  bool kicks = true;     // the kick at every case (slower)
  int dither = 64;       // the logic's dithered step, reference cycles (0: none)
};

struct Case {
  std::string corner;
  double temp_c = 0, temp_cal_c = 0;  // operating and calibration temperature
  int band = 0, band_cal = 0;
  double frac = 0, vctrl_v = 0, freq_hz = 0, kvco = 0, irp_a = 0;
  long n_cal = 0;
  Trim trim;
  Loop loop;      // n is f / fref: the loop locked at this point
  Figures fig;
  double kick_deg = 0;
  double kick_dither_deg = 0;
};

struct SweepResult {
  std::vector<Case> cases;
  size_t bw_min = 0, bw_max = 0, pm_min = 0, kick_max = 0, kick_dither_max = 0;  // indices of the worst cases
};

// Every corner, operating temperature, band and lock point of the gain
// table, with the trim calibrated at every temperature of the same corner
// (the bands paired by their rank in f(Vmid)).
SweepResult sweep(const std::vector<GainRow>& gain, const Pump& pump,
                  const std::vector<FilterRow>& filter, const SweepSpec& spec);

// Index of the least (or greatest) of v; the first on a tie; v not empty.
size_t index_min(const std::vector<double>& v);
size_t index_max(const std::vector<double>& v);

// K for the bandwidth rows: the K in [k_lo, k_hi] that makes the smaller of
// bw_min / bw_low and bw_high / bw_max greatest, among those whose least
// phase margin reaches pm_min_deg if any does; the least such K on a tie.
struct KChoice {
  long k = 0;
  double bw_min_hz = 0, bw_max_hz = 0, pm_min_deg = 0, margin = 0;
};
KChoice choose_k(const std::vector<GainRow>& gain, const Pump& pump,
                 const std::vector<FilterRow>& filter, SweepSpec spec, long k_lo, long k_hi,
                 double bw_low_hz, double bw_high_hz, double pm_min_deg);

}  // namespace loopcalc
