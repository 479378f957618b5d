// ----------------------------------------------------------------------------
// filter.hpp  Loop filter solved exactly between events
// ----------------------------------------------------------------------------
#pragma once

#include <array>
#include <vector>

#include "fit.hpp"

namespace loopsim {

// Nodes x = (v1, vA, vB): v1 on C1, pump into A, VCTRL at B.
//   C1 dv1/dt = (vA - v1) / R2
//   C2 dvA/dt = i - (vA - v1) / R2 - (vA - vB) / R3
//   C3 dvB/dt = (vA - vB) / R3
// dx/dt = -C^-1 L x + b i with L the network's conductance matrix. With
// y = C^1/2 x the matrix S = C^-1/2 L C^-1/2 is symmetric, its eigenvalues
// mu_k >= 0 and mu_0 = 0 (the charge C1 v1 + C2 vA + C3 vB moves only with
// i). Over t at constant i, for each node,
//   x(t) = sum_k u_k [ a_k e^(-mu_k t) + c_k i phi_k(t) ],
//   phi_k(t) = (1 - e^(-mu_k t)) / mu_k,  phi_0(t) = t.
using State = std::array<double, 3>;

struct FilterValues {
  double r2 = 0, c1 = 0, c2 = 0, r3 = 0, c3 = 0;
};
FilterValues filter_at(const std::vector<FilterRow>& rows, double temp_c);

// a node's voltage over one interval: a0 + a1 s + sum c_k e^(-m_k s)
struct Trace {
  double a0 = 0, a1 = 0;
  double c[2] = {0, 0}, m[2] = {0, 0};
  double at(double s) const;
};

class Filter {
 public:
  explicit Filter(const FilterValues& v);
  const FilterValues& values() const { return v_; }
  // the pump's current i held over t
  State step(const State& x0, double i, double t) const;
  Trace trace(const State& x0, double i, int node) const;
  // every node drawn to vtap with time constant tau (precharge)
  static State precharge(const State& x0, double vtap, double tau, double t);
  static Trace precharge_trace(const State& x0, double vtap, double tau, int node);
  double mu(int k) const { return mu_[k]; }

 private:
  FilterValues v_;
  double sq_[3];          // C^1/2
  double mu_[3];          // eigenvalues, mu_[0] = 0
  double u_[3][3];        // u_[k] eigenvector k
  double ci_[3];          // u_k . C^1/2 b
};

}  // namespace loopsim
