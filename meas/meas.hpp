// climb-tile waveform measurements.
//
// Reads ngspice wrdata files (written with `set wr_singlescale` and
// `set wr_vecnames`: one header line of names, then rows of numbers, the
// first column the time) and measures clocks from linearly interpolated
// level crossings. Frequencies count fractional cycles (design review R9):
// the phase of a clock, in cycles, is k at its k-th rising crossing and is
// interpolated linearly in time between crossings.
//
// Every function throws meas::Error on input it can't measure; none returns
// a zero or a NaN in place of a figure.
#pragma once

#include <istream>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// ---------------------------------------------------------------- input

// A wrdata file: names[0] is the time column, names[i] the i-th vector.
// A row whose printed time equals the row before replaces it (steps finer
// than the printed digits); a time going back, or over 1% of such rows,
// fails.
struct Table {
  std::string source;                     // file name, for messages
  std::vector<std::string> names;         // as written in the header
  std::vector<double> time;               // strictly increasing after merging
  std::vector<std::vector<double>> cols;  // cols[i-1] holds names[i]
};

Table read_wrdata(std::istream& in, const std::string& source);
Table read_wrdata_file(const std::string& path);

// One signal against time.
struct Trace {
  std::string name;
  std::vector<double> t, v;
};

// Picks a vector by name: exactly as in the header, else with v( ) removed
// on either side ("osc" finds "v(osc)" and "v(osc)" finds "osc"), case
// insensitive. Unknown or ambiguous names throw.
Trace pick(const Table& table, const std::string& sig);

// Strict number parsing: the whole field must be a number ("1e-9", not
// "1e-9x"). Throws with `what` in the message.
double parse_number(const std::string& field, const std::string& what);

// Option values may carry a SPICE suffix: f p n u m k meg g t ("2u", "25meg").
double parse_value(const std::string& field, const std::string& what);

// ---------------------------------------------------------------- edges

// Time window [from, to]; must lie inside the record and hold >= 2 samples.
struct Window {
  double from, to;
};
Window window(const Trace& tr, std::optional<double> from,
              std::optional<double> to);

// (max + min) / 2 of the samples inside the window; throws if flat.
double mid_level(const Trace& tr, const Window& w);

// Level crossings over the whole record. A sample is high when v >= level;
// a rising crossing is a low sample followed by a high one, at
//   t = t[i] + (level - v[i]) * (t[i+1] - t[i]) / (v[i+1] - v[i]).
// Rising and falling crossings therefore alternate.
std::vector<double> crossings(const Trace& tr, double level, bool rising);

// The crossings with from <= t <= to.
std::vector<double> within(const std::vector<double>& c, const Window& w);

// Phase in cycles at time t from rising crossings c (phase k at c[k]),
// linear in time between crossings. Before the first or after the last
// crossing it is extrapolated with the outermost whole period, at most one
// period far; beyond that, or with fewer than 2 crossings, it throws.
double cycle_phase(const std::vector<double>& c, double t);

// ---------------------------------------------------------------- figures

struct Freq {
  double freq_hz;   // (phase(to) - phase(from)) / (to - from)
  double period_s;  // (last - first crossing in window) / (crossings - 1)
  double cycles;    // phase(to) - phase(from)
  int edges;        // rising crossings inside the window
};
Freq freq(const Trace& tr, const Window& w, double level);

struct Duty {
  double mean_pct, min_pct, max_pct;  // per whole cycle rise..fall..rise
  int cycles;
};
Duty duty(const Trace& tr, const Window& w, double level);

// For each REF rising edge in the window, the nearest FB rising edge minus
// the REF edge (positive: FB late).
struct PhaseErr {
  std::vector<double> ref_t, err_s;
  double mean_s, min_s, max_s, max_abs_s, last_s;
};
// nearest FB edge to r; nullopt when the record ends (or starts) closer to
// r than the nearest FB edge found, so that the true nearest edge may lie
// outside it.
std::optional<double> nearest_error(const std::vector<double>& fb, double r,
                                    double t_start, double t_end);
PhaseErr phase_error(const Trace& ref, const Trace& fb, const Window& w,
                     double level_ref, double level_fb);

// The architecture's lock criterion (section Benches and rows).
struct LockSpec {
  int n = 0;             // divide ratio
  double fref = 0;       // Hz
  int cycles = 25;       // window, in reference cycles
  double ferr = 1e-3;    // allowed |f / (n fref) - 1|
  double perr = 50e-12;  // allowed |FB - REF| per reference edge, s
};
struct Lock {
  bool locked;
  double freq_err_pct;      // last window, signed
  double phase_err_max_s;   // last window, largest magnitude
  double lock_time_s;       // only meaningful when locked
  int windows;              // windows judged
};
Lock lock(const Trace& out, const Trace& ref, const Trace& fb,
          const LockSpec& spec, std::optional<double> level);

// Reference spur of OUT: the larger first sideband at fout +- fref against
// the carrier, from a Blackman-Harris windowed DFT over the last whole
// number K >= 8 of reference periods of the window.
struct Spur {
  double spur_dbc, upper_dbc, lower_dbc;
  double fout_hz;
  int ref_periods;
};
Spur spur(const Trace& out, const Window& w, double fref, double level);

// ---------------------------------------------------------------- levels

// The value of the signal at time t, linear between samples:
//   v(t) = v[i] + (t - t[i]) (v[i+1] - v[i]) / (t[i+1] - t[i]),  t[i] <= t <= t[i+1].
// Exact at a sample; outside [t.front(), t.back()] it throws.
double value_at(const Trace& tr, double t);

// The time average over the window of the signal taken linear between
// samples (trapezoidal), with v(from) and v(to) interpolated at the ends:
//   mean = (1 / (to - from)) sum_j (u_{j+1} - u_j) (v(u_j) + v(u_{j+1})) / 2
// over the points u = from, the samples strictly inside, to. min and max
// are over the same points (the extremes of the linear signal there).
struct Mean {
  double mean, min, max;
};
Mean mean(const Trace& tr, const Window& w);

// A divider's count: for each pair of consecutive FB rising edges
// fb_k < fb_{k+1} in the window, the number of CLK rising crossings c with
// fb_k < c <= fb_{k+1}. Fails with fewer than 2 FB edges in the window, or
// with no CLK edge at all between the first and last FB edge (a wrong level
// or signal, not a count).
struct Count {
  std::vector<double> fb_t;  // FB rising edges in the window
  std::vector<long> counts;  // counts[k]: CLK edges in (fb_t[k], fb_t[k+1]]
  long min, max;
};
Count count(const Trace& clk, const Trace& fb, const Window& w, double level_clk,
            double level_fb);

// ---------------------------------------------------------------- tuning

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
  int overlap_min_band;  // the pair (k, k+1)
  double step_max_pct;
  int step_max_band;     // the pair (k, k+1)
  double span_min_pct;
  int span_min_band;
  int band_800;          // band with f(Vmid) nearest the target
  double kvco_vl_mhz_per_v, kvco_vmid_mhz_per_v, kvco_vh_mhz_per_v;
  double kvco_window_dev_pct;  // worst band: half-window slope vs chord
  int kvco_window_dev_band;
  double kvco_spread_pct;      // spread of chord slope / f(Vmid) over bands
};
// bands: how many bands there must be (0..bands-1); target_hz: 800 MHz.
Tuning tuning(const std::vector<TuningRow>& rows, int bands = 32,
              double target_hz = 800e6);

}  // namespace meas
