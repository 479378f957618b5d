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
std::vector<Figure> case_sweep(const Model& m);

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
};
Calibration calibrate(const Model& m, long n, double temp_c, long k);
// cal "N TEMP_C": the calibration with K = 290 and the searched band's curve
// (f and IRP at VL, Vmid, VH; lock point and gain at N fref), for a bench
// that starts the transistor loop where the logic would
std::vector<Figure> case_cal(const Model& m, const std::string& args);

}  // namespace loopsim
