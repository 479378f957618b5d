// ----------------------------------------------------------------------------
// loopcalc.hpp  Small-signal model of the charge-pump loop
// ----------------------------------------------------------------------------
// Filter (pump current I into node A, control voltage at node B):
//   node A: C2 to ground, and R2 in series with C1 to ground;
//   R3 from A to B; C3 from B to ground (the VCO input included).
// The R3-C3 section loads node A (design review R1: "C3 loading C2"):
//   Y(s)  = s C2 + s C1 / (1 + s R2 C1) + s C3 / (1 + s R3 C3)   (at A)
//   Z(s)  = 1 / Y(s),   H3(s) = 1 / (1 + s R3 C3),   Vctrl / I = Z H3.
// Open loop, Kvco in Hz/V, phases in radians:
//   G(s)  = Icp / (2 pi) * Z(s) H3(s) * 2 pi Kvco / (N s)
//         = Icp Kvco Z(s) H3(s) / (N s).
// The PFD's sampling lag (R1): the pump acts on the phase error once a
// reference period. A sample-and-hold of period T has
//   (1 - exp(-s T)) / (s T) = exp(-s T/2) sinc(w T / 2),
// whose phase is exactly -w T / 2 and whose gain is within 0.2% of 1 below
// fref / 30 (fc ~ fref / 29 here), so the lag is taken as the pure delay
//   G_lag(s) = G(s) exp(-s Tref / 2).
// Closed loop (output phase over reference phase, divided by N):
//   T(s) = G_lag / (1 + G_lag).
#pragma once

#include <complex>
#include <optional>
#include <stdexcept>
#include <vector>

namespace loopcalc {

struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Loop {
  double kvco = 0;  // Hz/V
  double icp = 0;   // A
  double n = 0;     // divide ratio
  double fref = 0;  // Hz
  double r2 = 0, c1 = 0, c2 = 0;  // ohm, F, F (c2 may be 0)
  double r3 = 0, c3 = 0;          // ohm, F (0 and 0: no third pole)
};

// Throws on a loop that has no meaning (non-positive gain, C1 = 0, ...).
void validate(const Loop& l);

std::complex<double> admittance(const Loop& l, double w);     // Y at node A
std::complex<double> transimpedance(const Loop& l, double w); // Vctrl / I
std::complex<double> open_loop(const Loop& l, double f, bool lag);
// Open-loop phase in degrees, continuous (no wrap):
//   -90 - arg Y(jw) - atan(w R3 C3) [- w Tref/2], with arg Y in (0, 90].
double phase_deg(const Loop& l, double f, bool lag);
std::complex<double> closed_loop(const Loop& l, double f, bool lag);

struct Figures {
  double fc_hz;          // |G| = 1 (the lag leaves |G| unchanged)
  double pm_deg;         // 180 + phase at fc, with the sampling lag
  double pm_nolag_deg;   // the same without it
  double bw_hz;          // highest f where |T| falls through 1/sqrt(2), with lag
  double bw_nolag_hz;
  double peaking_db;     // max 20 log10 |T|, with lag
  double peaking_nolag_db;
};
Figures analyse(const Loop& l);

// --design: given Kvco, N, fref, Icp, the crossover fc and the ratios
//   b = C1/C2, k3 = 1/(2 pi R3 C3 fc) (the R3C3 pole over fc), c = C3/C2,
// every time constant is fixed once tau_z = R2 C1 is chosen, and Z scales as
// 1/C2. So the phase at fc depends on tau_z alone: tau_z is chosen where
// that phase is greatest (the phase peak sits at fc), and then
//   C2 = Icp Kvco |Z1(j wc) H3(j wc)| / (N wc),
// with Z1 the transimpedance for C2 = 1 F, makes |G(j wc)| = 1. Then
// C1 = b C2, C3 = c C2, R2 = tau_z / C1, R3 = 1 / (2 pi k3 fc C3).
// When b is not given, the smallest b whose best phase margin (with lag)
// reaches pm_deg is found by bisection (the best margin rises with b).
struct DesignSpec {
  double kvco = 0, n = 0, fref = 0, icp = 0, fc = 0;
  std::optional<double> b;      // C1/C2
  double k3 = 8;                // R3C3 pole at k3 x fc (R1: >= 8)
  double c3c2 = 0.2;            // C3/C2 (R1: <= 1/5); 0: no R3-C3
  std::optional<double> pm_deg; // wanted, with lag
};
struct Design {
  Loop loop;
  double b;
  double pm_best_deg;  // with lag, at fc
};
Design design(const DesignSpec& d);
// The best phase margin (with lag) at fc for ratio b, and its tau_z.
double best_pm(const DesignSpec& d, double b, double* tau_z = nullptr);

// Kick: the PFD's phase error after the VCO's own frequency steps by df
// (Hz at the VCO), ramped in linearly over ramp_s (0: a step), from lock.
// theta is the error in radians of the reference, positive when the
// reference leads; the pump's mean current follows it half a reference
// period late (the sampling lag, as in the phase margin):
//   d theta / dt = -2 pi (Kvco vB + df(t)) / N
//   ip(t)        = Icp theta(t - Tref/2) / (2 pi)
//   C1 dv1/dt    = (vA - v1) / R2
//   C2 dvA/dt    = ip - (vA - v1) / R2 - (vA - vB) / R3
//   C3 dvB/dt    = (vA - vB) / R3
// (no R3-C3: vB = vA and C3 adds to C2; C2 + C3 = 0 at A: vA follows ip).
// RK4 at Tref/400, so the lag is 200 whole steps.
struct Kick {
  double peak_deg;  // max |theta|, degrees of the reference
  double t_peak_s;  // from the start of the step
};
Kick kick(const Loop& l, double df_hz, double ramp_s, bool lag = true);
// The logic's dithered band step: over R reference cycles, cycle c shows the
// new band when a first-order accumulator, started at R/2 and fed c,
// overflows (rtl/dither.sv); from cycle R on the new band stays.
std::vector<bool> dither_sequence(int cycles);
Kick kick_dithered(const Loop& l, double df_hz, int cycles, bool lag = true);
// The shortest ramp that keeps the peak at or under limit_deg (0 if a step
// already does), to 0.1 %.
double ramp_for(const Loop& l, double df_hz, double limit_deg);

}  // namespace loopcalc
