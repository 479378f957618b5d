// ----------------------------------------------------------------------------
// bringup_cases.hpp  Bring-up routines run from cold on the model
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "cases.hpp"
#include "climb_fw.h"

namespace bringup {

// one routine call and what the model showed after it
struct Step {
  std::string name;
  bool pass = false;
  std::string text;
};

class Report {
 public:
  void add(const std::string& name, bool pass, const std::string& text);
  const std::vector<Step>& steps() const { return steps_; }
  long failures() const;

 private:
  std::vector<Step> steps_;
};

std::string status_text(climb_status s);

// each its own cold start at the fit's temperature
void case_cold(const loopsim::Model& m, int n, Report& r);
// one-step writes and jumps up and down, refused values, power-down
void case_changes(const loopsim::Model& m, Report& r);
// tracking on through -40..125 C ramps, calibrated at the opposite end
void case_track(const loopsim::Model& m, Report& r);
// a 100 MHz reference at N 32, beyond band 0 at VDD: cal_err
void case_unreachable(const loopsim::Model& m, Report& r);

// cases by name: cold, cold:N, changes, track, unreachable (empty: all)
void run(const loopsim::Model& m, const std::vector<std::string>& which, Report& r);

}  // namespace bringup
