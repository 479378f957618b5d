// ----------------------------------------------------------------------------
// bringup_main.cpp  Command line of the bring-up run on the model
// ----------------------------------------------------------------------------
#include <sys/resource.h>

#include <cstdio>
#include <string>
#include <vector>

#include "bringup_cases.hpp"
#include "fit.hpp"
#include "pumpfit.hpp"
#include "vcofit.hpp"

namespace {

const char* kUsage =
    "usage: bringup --fit DIR [CASE...]\n"
    "  CASE: cold | cold:N | changes | track | unreachable   (none: all)\n";

double cpu_s() {
  rusage u{};
  getrusage(RUSAGE_SELF, &u);
  return u.ru_utime.tv_sec + u.ru_utime.tv_usec * 1e-6 + u.ru_stime.tv_sec + u.ru_stime.tv_usec * 1e-6;
}

}  // namespace

int main(int argc, char** argv) {
  std::vector<std::string> args(argv + 1, argv + argc);
  std::string dir;
  std::vector<std::string> cases;
  for (size_t i = 0; i < args.size(); ++i) {
    if (args[i] == "--fit" && i + 1 < args.size()) {
      dir = args[++i];
    } else if (!args[i].empty() && args[i][0] != '-') {
      cases.push_back(args[i]);
    } else {
      std::fprintf(stderr, "bringup: '%s' not understood\n%s", args[i].c_str(), kUsage);
      return 2;
    }
  }
  if (dir.empty()) {
    std::fprintf(stderr, "%s", kUsage);
    return 2;
  }
  try {
    const loopsim::FitDir fit = loopsim::read_fit(dir);
    const loopsim::VcoFit vco(fit.vco);
    const loopsim::TablePump pump(fit.pump);
    const loopsim::Model m{fit, vco, pump};
    bringup::Report r;
    bringup::run(m, cases, r);
    if (r.steps().empty()) throw loopsim::Error("no routine was run");
    std::string failed;
    for (const auto& s : r.steps()) {
      std::printf("bringup %s %s: %s\n", s.pass ? "pass" : "FAIL", s.name.c_str(), s.text.c_str());
      if (!s.pass) failed += (failed.empty() ? "" : "; ") + s.name;
    }
    std::printf("model.bringup_failures = %ld\n", r.failures());
    std::printf("case bringup: %zu routine calls checked on %s (%s), %ld failed%s%s\n", r.steps().size(),
                dir.c_str(), fit.p.corner.c_str(), r.failures(), failed.empty() ? "" : ": ", failed.c_str());
    std::printf("bringup_cpu_s = %.2f\n", cpu_s());
  } catch (const std::exception& e) {
    std::fprintf(stderr, "bringup: %s\n", e.what());
    return 1;
  }
  return 0;
}
