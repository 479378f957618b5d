// ----------------------------------------------------------------------------
// filter.cpp  Loop filter solved exactly between events
// ----------------------------------------------------------------------------
#include "filter.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace loopsim {

namespace {

std::string fmt(double x) {
  char b[64];
  std::snprintf(b, sizeof b, "%.6g", x);
  return b;
}

// (1 - e^(-m t)) / m, t at m = 0
double phi(double m, double t) { return m == 0 ? t : -std::expm1(-m * t) / m; }

// Jacobi rotations on a symmetric 3 x 3: eigenvalues d, vectors in rows of v
void jacobi(double a[3][3], double d[3], double v[3][3]) {
  for (int i = 0; i < 3; ++i)
    for (int j = 0; j < 3; ++j) v[i][j] = i == j;
  for (int sweep = 0; sweep < 60; ++sweep) {
    double off = 0;
    for (int p = 0; p < 3; ++p)
      for (int q = p + 1; q < 3; ++q) off += a[p][q] * a[p][q];
    if (off < 1e-300) break;
    for (int p = 0; p < 3; ++p)
      for (int q = p + 1; q < 3; ++q) {
        if (a[p][q] == 0) continue;
        const double th = 0.5 * (a[q][q] - a[p][p]) / a[p][q];
        const double t = (th >= 0 ? 1 : -1) / (std::fabs(th) + std::sqrt(th * th + 1));
        const double c = 1 / std::sqrt(t * t + 1), s = t * c;
        for (int k = 0; k < 3; ++k) {  // columns p, q
          const double akp = a[k][p], akq = a[k][q];
          a[k][p] = c * akp - s * akq;
          a[k][q] = s * akp + c * akq;
        }
        for (int k = 0; k < 3; ++k) {  // rows p, q
          const double apk = a[p][k], aqk = a[q][k];
          a[p][k] = c * apk - s * aqk;
          a[q][k] = s * apk + c * aqk;
        }
        for (int k = 0; k < 3; ++k) {  // vectors as rows
          const double vp = v[p][k], vq = v[q][k];
          v[p][k] = c * vp - s * vq;
          v[q][k] = s * vp + c * vq;
        }
      }
  }
  for (int i = 0; i < 3; ++i) d[i] = a[i][i];
}

}  // namespace

FilterValues filter_at(const std::vector<FilterRow>& rows, double temp_c) {
  // linear in temperature between the nearest rows, held beyond
  const FilterRow *lo = nullptr, *hi = nullptr;
  for (const auto& r : rows) {
    if (r.temp_c <= temp_c && (!lo || r.temp_c > lo->temp_c)) lo = &r;
    if (r.temp_c >= temp_c && (!hi || r.temp_c < hi->temp_c)) hi = &r;
  }
  if (!lo) lo = hi;
  if (!hi) hi = lo;
  if (!lo) throw Error("filter: no rows");
  const double w = hi->temp_c > lo->temp_c ? (temp_c - lo->temp_c) / (hi->temp_c - lo->temp_c) : 0;
  auto mix = [&](double a, double b) { return (1 - w) * a + w * b; };
  return {mix(lo->r2, hi->r2), mix(lo->c1, hi->c1), mix(lo->c2, hi->c2), mix(lo->r3, hi->r3), mix(lo->c3, hi->c3)};
}

double Trace::at(double s) const {
  return a0 + a1 * s + c[0] * std::exp(-m[0] * s) + c[1] * std::exp(-m[1] * s);
}

Filter::Filter(const FilterValues& v) : v_(v) {
  if (!(v.r2 > 0 && v.c1 > 0 && v.c2 > 0 && v.r3 > 0 && v.c3 > 0))
    throw Error("filter: R2, C1, C2, R3, C3 must be positive (" + fmt(v.r2) + ", " + fmt(v.c1) + ", " + fmt(v.c2) +
                ", " + fmt(v.r3) + ", " + fmt(v.c3) + ")");
  const double g2 = 1 / v.r2, g3 = 1 / v.r3;
  const double cap[3] = {v.c1, v.c2, v.c3};
  const double L[3][3] = {{g2, -g2, 0}, {-g2, g2 + g3, -g3}, {0, -g3, g3}};
  double S[3][3];
  for (int i = 0; i < 3; ++i) sq_[i] = std::sqrt(cap[i]);
  for (int i = 0; i < 3; ++i)
    for (int j = 0; j < 3; ++j) S[i][j] = L[i][j] / (sq_[i] * sq_[j]);
  double d[3], vec[3][3];
  jacobi(S, d, vec);
  // the zero mode first, exact: u_0 = C^1/2 1 / |C^1/2 1|
  int z = 0;
  for (int k = 1; k < 3; ++k)
    if (std::fabs(d[k]) < std::fabs(d[z])) z = k;
  const double norm = std::sqrt(cap[0] + cap[1] + cap[2]);
  mu_[0] = 0;
  for (int j = 0; j < 3; ++j) u_[0][j] = sq_[j] / norm;
  int n = 1;
  for (int k = 0; k < 3; ++k) {
    if (k == z) continue;
    if (!(d[k] > 0)) throw Error("filter: a mode does not decay");
    mu_[n] = d[k];
    for (int j = 0; j < 3; ++j) u_[n][j] = vec[k][j];
    ++n;
  }
  // b = (0, 1/C2, 0): C^1/2 b = (0, 1/sqrt(C2), 0)
  for (int k = 0; k < 3; ++k) ci_[k] = u_[k][1] / sq_[1];
}

State Filter::step(const State& x0, double i, double t) const {
  double y0[3];
  for (int j = 0; j < 3; ++j) y0[j] = sq_[j] * x0[j];
  double coef[3];
  for (int k = 0; k < 3; ++k) {
    const double a = u_[k][0] * y0[0] + u_[k][1] * y0[1] + u_[k][2] * y0[2];
    coef[k] = a * std::exp(-mu_[k] * t) + ci_[k] * i * phi(mu_[k], t);
  }
  State x;
  for (int j = 0; j < 3; ++j) x[j] = (u_[0][j] * coef[0] + u_[1][j] * coef[1] + u_[2][j] * coef[2]) / sq_[j];
  return x;
}

Trace Filter::trace(const State& x0, double i, int node) const {
  double y0[3];
  for (int j = 0; j < 3; ++j) y0[j] = sq_[j] * x0[j];
  Trace tr;
  const double s = 1 / sq_[node];
  for (int k = 0; k < 3; ++k) {
    const double a = u_[k][0] * y0[0] + u_[k][1] * y0[1] + u_[k][2] * y0[2];
    const double w = u_[k][node] * s;
    if (k == 0) {
      tr.a0 += w * a;
      tr.a1 += w * ci_[0] * i;
    } else {
      // a e^(-mu s) + ci i (1 - e^(-mu s)) / mu
      const double fin = ci_[k] * i / mu_[k];
      tr.a0 += w * fin;
      tr.c[k - 1] = w * (a - fin);
      tr.m[k - 1] = mu_[k];
    }
  }
  return tr;
}

State Filter::precharge(const State& x0, double vtap, double tau, double t) {
  const double e = std::exp(-t / tau);
  return {vtap + (x0[0] - vtap) * e, vtap + (x0[1] - vtap) * e, vtap + (x0[2] - vtap) * e};
}

Trace Filter::precharge_trace(const State& x0, double vtap, double tau, int node) {
  Trace tr;
  tr.a0 = vtap;
  tr.c[0] = x0[node] - vtap;
  tr.m[0] = 1 / tau;
  return tr;
}

}  // namespace loopsim
