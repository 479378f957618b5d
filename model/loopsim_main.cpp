// ----------------------------------------------------------------------------
// loopsim_main.cpp  Command line of the event-driven loop model
// ----------------------------------------------------------------------------
#include <sys/resource.h>

#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "cases.hpp"
#include "fit.hpp"
#include "pumpfit.hpp"
#include "vcofit.hpp"

namespace {

const char* kUsage =
    "usage: loopsim --fit DIR CASE...\n"
    "  CASE: step | full | stair | ramp | sweep | agree FILE | cal N TEMP_C\n";

double cpu_s() {
  rusage u{};
  getrusage(RUSAGE_SELF, &u);
  return u.ru_utime.tv_sec + u.ru_utime.tv_usec * 1e-6 + u.ru_stime.tv_sec + u.ru_stime.tv_usec * 1e-6;
}

}  // namespace

int main(int argc, char** argv) {
  std::vector<std::string> args(argv + 1, argv + argc);
  std::string dir;
  std::vector<std::pair<std::string, std::string>> cases;
  for (size_t i = 0; i < args.size(); ++i) {
    const std::string& a = args[i];
    if (a == "--fit" && i + 1 < args.size()) {
      dir = args[++i];
    } else if (a == "step" || a == "full" || a == "stair" || a == "ramp" || a == "sweep") {
      cases.push_back({a, ""});
    } else if (a == "agree" && i + 1 < args.size()) {
      cases.push_back({a, args[++i]});
    } else if (a == "cal" && i + 2 < args.size()) {
      cases.push_back({a, args[i + 1] + " " + args[i + 2]});
      i += 2;
    } else {
      std::fprintf(stderr, "loopsim: '%s' not understood\n%s", a.c_str(), kUsage);
      return 2;
    }
  }
  if (dir.empty() || cases.empty()) {
    std::fprintf(stderr, "%s", kUsage);
    return 2;
  }
  try {
    const loopsim::FitDir fit = loopsim::read_fit(dir);
    const loopsim::VcoFit vco(fit.vco);
    const loopsim::TablePump pump(fit.pump);
    const loopsim::Model m{fit, vco, pump};
    for (const auto& [name, file] : cases) {
      std::vector<loopsim::Figure> figs;
      std::string listing;
      if (name == "step") figs = loopsim::case_step(m);
      else if (name == "full") figs = loopsim::case_full(m);
      else if (name == "stair") figs = loopsim::case_stair(m, &listing);
      else if (name == "ramp") figs = loopsim::case_ramp(m);
      else if (name == "sweep") figs = loopsim::case_sweep(m, &listing);
      else if (name == "cal") figs = loopsim::case_cal(m, file);
      else figs = loopsim::case_agree(m, file, &listing);
      std::printf("%s", listing.c_str());
      for (const auto& f : figs) {
        if (!std::isfinite(f.value)) throw loopsim::Error(f.name + " has no finite value");
        std::printf("%s = %.6g\n", f.name.c_str(), f.value);
        std::printf("case %s\n", f.worst.c_str());
      }
      std::fflush(stdout);
    }
    std::printf("model_cpu_s = %.2f\n", cpu_s());
  } catch (const std::exception& e) {
    std::fprintf(stderr, "loopsim: %s\n", e.what());
    return 1;
  }
  return 0;
}
