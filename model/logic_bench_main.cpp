// ----------------------------------------------------------------------------
// logic_bench_main.cpp  Command line of the logic's self-checking bench
// ----------------------------------------------------------------------------
#include <sys/resource.h>

#include <cstdio>
#include <string>

#include "fit.hpp"
#include "logic_bench.hpp"

namespace {

double cpu_s() {
  rusage u{};
  getrusage(RUSAGE_SELF, &u);
  return u.ru_utime.tv_sec + u.ru_utime.tv_usec * 1e-6 + u.ru_stime.tv_sec + u.ru_stime.tv_usec * 1e-6;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 3 || std::string(argv[1]) != "--fit") {
    std::fprintf(stderr, "usage: logic_bench --fit DIR\n");
    return 2;
  }
  try {
    const loopsim::FitDir fit = loopsim::read_fit(argv[2]);
    logicbench::Report report;
    logicbench::run_all(fit, report);
    std::printf("%s", report.text().c_str());
    std::printf("bench_cpu_s = %.2f\n", cpu_s());
  } catch (const std::exception& e) {
    std::fprintf(stderr, "logic_bench: %s\n", e.what());
    return 1;
  }
  return 0;
}
