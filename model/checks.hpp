// ----------------------------------------------------------------------------
// checks.hpp  The model tests' checks and their tally
// ----------------------------------------------------------------------------
#pragma once

#include <cmath>
#include <cstdio>
#include <exception>
#include <sstream>
#include <string>

namespace checks {

inline int passed = 0, failed = 0;

inline void check(bool ok, const std::string& what) {
  if (ok) {
    ++passed;
  } else {
    ++failed;
    std::printf("FAIL: %s\n", what.c_str());
  }
}

// got within tol of want
inline void near(double got, double want, double tol, const std::string& what) {
  std::ostringstream s;
  s.precision(12);
  s << what << ": got " << got << ", want " << want << " +- " << tol;
  check(std::isfinite(got) && std::fabs(got - want) <= tol, s.str());
}

// got within a fraction rel of want
inline void near_rel(double got, double want, double rel, const std::string& what) {
  std::ostringstream s;
  s.precision(10);
  s << what << ": got " << got << ", want " << want << " within " << rel * 100 << " %";
  check(std::isfinite(got) && std::fabs(got - want) <= rel * std::fabs(want), s.str());
}

inline void same(long got, long want, const std::string& what) {
  check(got == want, what + ": got " + std::to_string(got) + ", want " + std::to_string(want));
}

// f fails with the library's own error E
template <class E, class F>
void throws(F f, const std::string& what) {
  try {
    f();
  } catch (const E&) {
    ++passed;
    return;
  } catch (const std::exception& e) {
    check(false, what + ": threw another exception: " + e.what());
    return;
  }
  check(false, what + ": did not fail");
}

// the tally's line; the exit code
inline int summary(const char* name) {
  std::printf("%s: %d passed, %d failed\n", name, passed, failed);
  return failed ? 1 : 0;
}

}  // namespace checks
