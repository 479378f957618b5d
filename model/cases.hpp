// ----------------------------------------------------------------------------
// cases.hpp  Settling, ramps, sweep and agreement cases
// ----------------------------------------------------------------------------
#pragma once

#include <iosfwd>
#include <string>
#include <vector>

#include "fit.hpp"
#include "pumpfit.hpp"
#include "vcofit.hpp"

namespace loopsim {

struct Figure {
  std::string name;
  double value = 0;
  std::string worst;  // the case that set it
};

struct Model {
  const FitDir& fit;
  const VcoFit& vco;
  const PumpModel& pump;
};

std::vector<Figure> case_step(const Model& m);
std::vector<Figure> case_full(const Model& m);
// N 16 to 32 and back, one write at a time, at -40 and 125 C:
// model.step_cross_us, model.step_excursion_pct
// with a line `stair ...` a write in listing
std::vector<Figure> case_stair(const Model& m, std::string* listing = nullptr);
// worst frequency outside f_old..f_new over windows of `periods` reference
// periods lying in t_from..t_to, in percent (0 when inside)
double stair_excursion_pct(const std::vector<double>& t, const std::vector<double>& cyc, double t_from, double t_to,
                           double f_old, double f_new, int periods);
// one ramp, fixed or edge (section 5.1 of the model's notes)
struct RampRun {
  std::string name;
  bool edge = false, skipped = false;
  long slips = 0, band_steps = 0;
  double phase_deg = 0, freq_pct = 0;
  std::string text;  // the case line
};
struct RampSet {
  bool fixed = true, edge = true;
};
std::vector<Figure> case_ramp(const Model& m, std::vector<RampRun>* runs = nullptr, RampSet set = {});

// ---- agreement with a transistor run: the response to a phase step
// Two transistor runs from one state: run A with REF e_A(1) ahead of the
// first FB edge, run B with REF a step (about 1 ns) further ahead. Their
// difference is the loop's step response; the run's own drift cancels.

struct AgreeInput {
  int n = 0, band = 0, trim = 0;
  double temp_c = 0, v_c1 = 0, v_a = 0, v_ctrl = 0;
  double f_start_hz = 0;         // the transistor ring's frequency at the start
  double offset_s = 0;           // run A's static offset (charge fit's zero)
  std::vector<double> err;       // run A, err[K - 1], K = 1..10, REF ahead of FB positive
  std::vector<double> step_err;  // run B, K = 1..M, 4 <= M <= 10
};
AgreeInput read_agree(std::istream& in, const std::string& source);
// the model's e(1..count) from the file's state and a first error e1
std::vector<double> agree_errors(const Model& m, const AgreeInput& a, double e1, int count);
// step response d(K) = e_B(K) - e_A(K) of model and runs, K = 1..M:
// 100 max_{K >= 2} |d_model(K) - d_run(K)| / |d_run(1)|
struct Agreement {
  double pct = 0, worst_s = 0, step_s = 0;
  int worst_k = 0;  // 1-based
};
Agreement agreement(const std::vector<double>& model_a, const std::vector<double>& model_b,
                    const std::vector<double>& run_a, const std::vector<double>& run_b);
// run A's drift: e_A(K) - o - (e_A(1) - o) d_run(K) / d_run(1), its worst
// magnitude over K = 1..M (the run's own step response, no model)
struct Drift {
  double worst_s = 0;
  int worst_k = 0;
};
Drift drift(const std::vector<double>& run_a, const std::vector<double>& run_b, double offset_s);
std::vector<Figure> case_agree(const Model& m, const std::string& file, std::string* listing);

// the logic's integer calibration at one temperature: band search at Vmid,
// gain counts at VL and VH, the trim rule with K
struct Calibration {
  int band = 0;
  long count_low = 0, count_high = 0;
  int trim = 0;
  // the power-up's N and temperature; how its counts read
  long n = 0;
  double temp_c = 0;
  int band_floor = 0;                     // the search's band, every count at its floor
  bool low_up = false, high_up = false;   // C_L, C_H read floor + 1
};
// every count at its floor: floor(W f / (N fref))
Calibration calibrate(const Model& m, long n, double temp_c, long k);
// every reading a power-up can make: each count of the search (32 cycles)
// and of the gain (256 cycles) reads floor or floor + 1 by the phase of
// its window; the bands the search can reach, then C_L and C_H each way
std::vector<Calibration> calibrations(const Model& m, long n, double temp_c, long k);
// the least and the greatest trim that power-ups at these temperatures,
// at every N 16..32, can leave (section 6.1 of doc/design.md: a one-step
// write keeps band and trim, so a trim set at any N can serve any N);
// the first reading to reach each
struct TrimSpan {
  Calibration least, greatest;
  long reads = 0;
};
TrimSpan trim_span(const Model& m, const std::vector<double>& cal_temps, long k);
// a calibration named: N, temperature, band and counts
std::string cal_text(const Calibration& c);

// the bandwidth sweep: at each grid temperature, every N 16..32 and every
// band whose lock point lies between the lower comparator's fall and the
// upper's rise (the loop holds there without a band step), at the least
// and the greatest trim of trim_span over -40 C, 125 C and the operating
// temperature: model.bw_min_mhz, model.bw_max_mhz, model.pm_min_deg;
// a line `sweep ...` a lock point in listing
struct SweepPoint {
  long n = 0;
  int band = 0;
  double temp_c = 0, v = 0, kvco = 0;
  Calibration cal[2];  // the least trim, the greatest
  double icp[2] = {0, 0}, bw_mhz[2] = {0, 0}, pm_deg[2] = {0, 0};
};
std::vector<Figure> case_sweep(const Model& m, std::string* listing = nullptr,
                               std::vector<SweepPoint>* points = nullptr);
// cal "N TEMP_C": the calibration with K = 290 and the searched band's curve
// (f and IRP at VL, Vmid, VH; lock point and gain at N fref), for a bench
// that starts the transistor loop where the logic would
std::vector<Figure> case_cal(const Model& m, const std::string& args);

}  // namespace loopsim
