// ----------------------------------------------------------------------------
// meas.hpp  Waveform, calibration and range measurements
// ----------------------------------------------------------------------------
// Equations and failure cases: README.md (sections in brackets below).
#pragma once

#include <istream>
#include <optional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace meas {

// any input that can't be measured
struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// ---------------------------------------------------------------- input [1]

// wrdata record
struct Table {
  std::string source;                     // file name, for messages
  std::vector<std::string> names;         // names[0] the time
  std::vector<double> time;               // strictly increasing after merging
  std::vector<std::vector<double>> cols;  // cols[i-1] holds names[i]
};

Table read_wrdata(std::istream& in, const std::string& source);
Table read_wrdata_file(const std::string& path);

// one signal against time
struct Trace {
  std::string name;
  std::vector<double> t, v;
};

// by name, v( ) optional, case blind
Trace pick(const Table& table, const std::string& sig);

// whole field a finite number
double parse_number(const std::string& field, const std::string& what);

// with SPICE suffix (2u, 25meg)
double parse_value(const std::string& field, const std::string& what);

// ---------------------------------------------------------------- edges [2]

struct Window {
  double from, to;
};
// inside the record, >= 2 samples
Window window(const Trace& tr, std::optional<double> from,
              std::optional<double> to);

// (max + min) / 2; a flat signal throws
double mid_level(const Trace& tr, const Window& w);

// interpolated crossings, whole record
std::vector<double> crossings(const Trace& tr, double level, bool rising);

// crossings with from <= t <= to
std::vector<double> within(const std::vector<double>& c, const Window& w);

// phase in cycles at t, one period of extrapolation at most
double cycle_phase(const std::vector<double>& c, double t);

// ---------------------------------------------------------------- clocks [3]

struct Freq {
  double freq_hz;   // fractional cycles over the window
  double period_s;  // mean of whole periods inside
  double cycles;
  int edges;        // rising crossings inside
};
Freq freq(const Trace& tr, const Window& w, double level);

struct Duty {
  double mean_pct, min_pct, max_pct;
  int cycles;
};
Duty duty(const Trace& tr, const Window& w, double level);

// FB minus REF at each REF edge (positive: FB late)
struct PhaseErr {
  std::vector<double> ref_t, err_s;
  double mean_s, min_s, max_s, max_abs_s, last_s;
};
// nearest FB edge; nullopt when a nearer one could lie outside the record
std::optional<double> nearest_error(const std::vector<double>& fb, double r,
                                    double t_start, double t_end);
PhaseErr phase_error(const Trace& ref, const Trace& fb, const Window& w,
                     double level_ref, double level_fb);

// lock criterion
struct LockSpec {
  int n = 0;             // divide ratio
  double fref = 0;       // Hz
  int cycles = 25;       // window, reference cycles
  double ferr = 1e-3;    // allowed |f / (n fref) - 1|
  double perr = 50e-12;  // allowed |FB - REF|, s
};
struct Lock {
  bool locked;
  double freq_err_pct;      // last window, signed
  double phase_err_max_s;   // last window, largest magnitude
  double lock_time_s;       // when locked
  int windows;              // windows judged
};
Lock lock(const Trace& out, const Trace& ref, const Trace& fb,
          const LockSpec& spec, std::optional<double> level);

// reference spur
struct Spur {
  double spur_dbc, upper_dbc, lower_dbc;
  double fout_hz;
  int ref_periods;
};
Spur spur(const Trace& out, const Window& w, double fref, double level);

// ---------------------------------------------------------------- tuning [3]

struct TuningRow {
  int band;
  double vctrl, freq_hz;
};
std::vector<TuningRow> read_tuning_csv(std::istream& in,
                                       const std::string& source);

struct Tuning {
  int bands;
  double vl, vmid, vh;
  double f_low_mhz, f_high_mhz;
  double overlap_min_pct;
  int overlap_min_band;  // pair (k, k+1)
  double step_max_pct;
  int step_max_band;     // pair (k, k+1)
  double span_min_pct;
  int span_min_band;
  int band_800;          // f(Vmid) nearest the target
  double kvco_vl_mhz_per_v, kvco_vmid_mhz_per_v, kvco_vh_mhz_per_v;
  double kvco_window_dev_pct;  // half-window slope against chord
  int kvco_window_dev_band;
  double kvco_spread_pct;      // chord / f(Vmid) over bands
};
Tuning tuning(const std::vector<TuningRow>& rows, int bands = 32,
              double target_hz = 800e6);

// ---------------------------------------------------------------- levels [4]

// linear between samples, exact at a sample
double value_at(const Trace& tr, double t);

// trapezoidal time average, ends interpolated
struct Mean {
  double mean, min, max;
};
Mean mean(const Trace& tr, const Window& w);

// CLK edges in each (fb_k, fb_k+1]
struct Count {
  std::vector<double> fb_t;  // FB rising edges in the window
  std::vector<long> counts;
  long min, max;
};
Count count(const Trace& clk, const Trace& fb, const Window& w, double level_clk,
            double level_fb);

// ---------------------------------------------------------------- calibration [5]

// trim rule, the logic's integers
struct Trim {
  long count_low, count_high;
  long q;    // K (C_H + C_L) / (64 (C_H - C_L)), rounded half up
  int trim;  // q - 1 clamped to 0..31
};
Trim trim_rule(long k, long count_low, long count_high);

// floor(W f / (N fref))
long gain_count(double f_hz, long n, double fref_hz, long w);

// one band's tuning curve
struct CurvePoint {
  double vctrl, freq_hz;
};
std::vector<CurvePoint> read_curve_csv(std::istream& in, const std::string& source);

struct LockPoint {
  double vlock_v, kvco_hz_per_v;
  int segment;  // lower point, after sorting
};
LockPoint lock_point(std::vector<CurvePoint> pts, double target_hz);

// least squares y = slope x + intercept
struct Fit {
  double slope, intercept, r2, zero_x;
  int rows;
};
std::vector<std::pair<double, double>> read_xy(std::istream& in, const std::string& source);
Fit fit_line(const std::vector<std::pair<double, double>>& xy);

// range from a subset of bands at VL and VH
struct Range {
  int bands;  // given
  double vl, vh;
  double f_low_mhz, f_high_mhz;
  double overlap_min_pct;
  int overlap_min_band, overlap_min_band_to;  // pair (a, b)
  int overlap_bound;                          // 1: b > a + 1, a lower bound
  double span_min_pct;
  int span_min_band;
};
Range range(const std::vector<TuningRow>& rows, int bands = 32);

// ---------------------------------------------------------------- noise [6]

// ngspice ASCII raw file of a noise plot ('setplot noise1', 'write')
struct NoiseRaw {
  std::string source;
  std::vector<std::string> names;         // names[0] the frequency
  std::vector<std::vector<double>> cols;  // cols[i] holds names[i]
};
NoiseRaw read_noise_raw(std::istream& in, const std::string& source);
NoiseRaw read_noise_raw_file(const std::string& path);

// one instance's part of the output noise power
struct NoiseShare {
  std::string name;    // instance path, e.g. xvco.xmnc2
  double pct;          // of the output power
  double flicker_pct;  // its 1/f part, of the output power
};
struct NoisePoint {
  double freq_hz;
  double density;                // onoise_spectrum
  std::optional<double> input;   // inoise_spectrum
  double flicker_pct;            // every 1/f part
  std::vector<NoiseShare> shares;  // largest first
};
// at a grid frequency (within 1e-6)
NoisePoint noise_at(const NoiseRaw& raw, double freq_hz);

// largest onoise_spectrum over [lo, hi], log-log between grid points
struct NoiseMax {
  double density, freq_hz;
};
NoiseMax noise_max(const NoiseRaw& raw, double lo, double hi);

}  // namespace meas
