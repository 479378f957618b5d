// ----------------------------------------------------------------------------
// jitter.hpp  Jitter estimate by source: ISF, device noise, loop
// ----------------------------------------------------------------------------
// An estimate from simulated sensitivities and device noise (ngspice has no
// periodic noise analysis; its devices are silent in a transient).
//
// Ring devices (impulse sensitivity function, ISF). A charge q put on node n
// at phase theta of the cycle moves the ring's phase for good by
//   dphi = h_n(theta) q,          h in rad/C, dphi > 0: edges earlier.
// A noise current i(t) landing on the nodes gives dphi/dt = sum_n h_n i_n.
// A device's current noise, frozen at the cycle's instants t_k, has the
// one-sided density S(t_k, f) = W(t_k) + F(t_k) (f1 / f)^alpha. With the
// effective ISF h_d(t) = sum_n h_n(t) g_dn (g_dn: the share of the device's
// current that lands on node n, with its sign):
//   white    S_phi(f) = <h_d^2 W> / (2 pi f)^2
//   flicker  S_phi(f) = <h_d sqrt(F)>^2 (f1 / f)^alpha / (2 pi f)^2
// with <> the mean over the cycle (cyclostationary noise; the flicker source
// is slow, so only the mean of h_d sqrt(F) over a cycle acts).
//
// Static sources (bias, V-to-I, mirrors): frequency noise of the ring
//   S_f = |kp v_p + kn v_n|^2,  kp, kn = df/dV on the starvers' gate lines,
//   S_phi = S_f / f^2.
//
// Loop (model/loopcalc.hpp: G with the PFD's sampling lag, T = G / (1 + G)):
//   VCO sources                  x |1 / (1 + G)|^2
//   pump, R2, R3 (current i or Norton current into node A)
//                                x |Z H3|^2 Kvco^2 / f^2 |1 / (1 + G)|^2
//   reference, PFD, divider edges (timing density S_tau, s^2/Hz)
//                                S_phi = (2 pi fout)^2 S_tau |T|^2
//   output path (outside the loop)  S_phi = (2 pi fout)^2 S_tau
// Random jitter: sigma = sqrt(integral of S_phi df) / (2 pi fout), f over
// 10 kHz .. 12.5 MHz (S_phi one-sided; the same as sqrt(2 int L df)).
#pragma once

#include <cmath>
#include <complex>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "loopcalc.hpp"

namespace jitter {

using loopcalc::Error;

// ---------------------------------------------------------------- input

// An ngspice wrdata record (set wr_singlescale, set wr_vecnames): a header
// line of names, then one row of numbers per point, the first column the
// scale (time or frequency). Throws on a missing file, a short or garbled
// row, a scale that goes back, or fewer than two rows.
struct Table {
  std::vector<std::string> names;           // names[0] is the scale
  std::vector<std::vector<double>> col;     // col[j][row]
  const std::vector<double>& scale() const { return col[0]; }
  // a column by exact name; throws naming the file when missing
  const std::vector<double>& get(const std::string& name) const;
  bool has(const std::string& name) const;
  std::string source;
};
Table read_table(const std::string& path);

// `key = value` lines (loopsim cal, meas, an ngspice log); other lines
// ignored; figure() throws on a missing key or a value that is not a finite
// number
std::map<std::string, double> read_figures(const std::string& path);
double figure(const std::map<std::string, double>& m, const std::string& key, const std::string& source);

// ---------------------------------------------------------------- edges and ISF

// crossings of level, linear between samples (rising or falling)
std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v, double level,
                              bool rising);
// value at time x, linear between samples; throws outside the record
double value_at(const std::vector<double>& t, const std::vector<double>& v, double x);

struct Kick {
  double t = 0;       // s, centre of the charge pulse
  std::string node;   // na, pa or qa
  double q = 0;       // C, into the node
};
// lines `time node charge`; throws on a garbled line, an unknown node, times
// not rising, or fewer than two kicks
std::vector<Kick> read_kicks(const std::string& path);

// Edges of the ring: per edge type e (na, nb, nc rising and falling) its
// times. The ring's phase in cycles is phi = n + p_e at the n-th edge of
// type e, p_e the type's place in the cycle (na rising: 0), read over the
// kick-free lead before the first kick. Each kick's jump is fitted over the
// edges from gap cycles after the kick before it to the kick, and from gap
// cycles after it to the next kick:
//   t = a + b x + c x^2 + J [after],  x = phi - mean
// (a slow drift of the ring's period is the c term), and
//   h = 2 pi f0 (-J) / q   (edges earlier: phase gained).
struct IsfPoint {
  std::string node;
  double theta = 0;    // cycles after na's rising crossing, 0..1
  double h = 0;        // rad/C
  double jump_s = 0;   // J
  double rms_s = 0;    // the fit's residual
  int edges = 0;
};
struct IsfFit {
  double period_s = 0;       // over the run-in
  double t_lead = 0;         // na rising edge that starts the run-in's last whole cycle
  std::vector<double> p;     // p_e, six types
  std::vector<IsfPoint> pts;
};
// types: na rise, na fall, nb rise, nb fall, nc rise, nc fall
IsfFit fit_isf(const std::vector<std::vector<double>>& edges, const std::vector<Kick>& kicks,
               double gap_cycles);

// The ring's static gain on its two gate lines (a 0 V source in series with
// each line's starver gates, stepped). Per whole cycle c of na (rising
// crossing to rising crossing) its frequency f_c and the means of the gate
// voltages over it, gp_c and gn_c; cycles that start within skip_s after a
// step of either line are left out (the ring answers within a cycle, the
// lines settle slower), and
//   f_c = f0 + kp (gp_c - <gp>) + kn (gn_c - <gn>)
// is fitted by least squares over [from, to].
struct GateGain {
  double f0 = 0, kp = 0, kn = 0;  // Hz, Hz/V, Hz/V
  double rms_hz = 0;
  int cycles = 0;
};
GateGain gate_gain(const std::vector<double>& t, const std::vector<double>& gp, const std::vector<double>& gn,
                   const std::vector<double>& rise, double from, double to, const std::vector<double>& steps,
                   double skip_s);

// h_n(theta) of the measured nodes, periodic, linear between points
class Isf {
 public:
  void add(const std::string& node, double theta, double h);
  // throws for a node without at least three points
  double at(const std::string& node, double theta) const;
  bool has(const std::string& node) const { return pts_.count(node) > 0; }
  const std::map<std::string, std::vector<std::pair<double, double>>>& points() const { return pts_; }
  double rms(const std::string& node) const;   // sqrt(<h^2>) over a cycle
  double mean(const std::string& node) const;  // <h>

 private:
  std::map<std::string, std::vector<std::pair<double, double>>> pts_;
  const std::vector<std::pair<double, double>>& sorted(const std::string& node) const;
};

// The three stages are identical: stage b at theta is stage a at theta - 2/3,
// stage c at theta - 1/3 (nb rises 2/3 of a cycle after na, nc 1/3).
//   h_{x b}(theta) = h_{x a}(theta - 2/3),  h_{x c}(theta) = h_{x a}(theta - 1/3)
// node: na nb nc pa pb pc qa qb qc
double isf_ring(const Isf& isf, const std::string& node, double theta);

// The ring's devices by role, found by their connections in the VCO's
// netlist (benches/jitter.sh, vco_copy), never by their names, so the
// schematic and the extraction alike; each stage a, b, c has four roles:
//   p   P starver, its current into pa          h_p
//   ip  P inverter, from pa into na             h_n - h_p
//   in  N inverter, from na into qa             h_n - h_q
//   n   N starver, its current out of qa        h_q
// (stage b: pb, nb, qb; c alike). The sign is fixed by the role: a device
// drawn with drain and source swapped turns every instant's sign alike,
// which leaves <h_d sqrt(F)>^2 as it is.
struct RingRole {
  char stage = 0;     // a, b, c
  std::string role;   // p, ip, in, n
  std::string name() const;  // the schematic's form: XPa, XIap, XIan, XNa
};
// The map written beside the frozen-ring and static runs (ring.map): one
// line a device, `INSTANCE STAGE:ROLE`, the instance as ngspice names it
// inside the VCO (xm3, xpa); `#` starts a comment. Throws on a missing
// file, a garbled line, an instance listed twice, or a stage missing a role.
struct RingMap {
  std::map<std::string, RingRole> dev;  // by instance, lower case
  std::string source;
  // a noise table's instance path (xvco.xm3): its role, or null when the
  // device is not one of the ring's
  const RingRole* find(const std::string& path, const std::string& top = "xvco.") const;
};
RingMap read_ring_map(const std::string& path);
// the device's effective ISF at theta, rad/C
double device_isf(const Isf& isf, const RingRole& r, double theta);
// its sign at each instant (+1, -1); a device off the map (null): 0 at each,
// the flicker then bounded (combine)
std::vector<int> isf_signs(const Isf& isf, const RingRole* r, const std::vector<double>& theta);

// ---------------------------------------------------------------- noise tables

// One device's output noise from an ngspice noise1 plot written by
// `wrdata FILE all`: its total and its flicker part, V/rtHz, per frequency.
// Device totals are the `onoise` vectors that are not a part of another
// (`NAME.part` or `NAME_part`); the flicker part is `NAME.1overf` or
// `NAME_1overf` (none: zero). The instance is the name without `onoise`,
// its device letter and the kit's inner element (m.xvco.xpa.msky130_..:
// xvco.xpa).
struct DeviceNoise {
  std::string vector;    // ngspice's name
  std::string instance;  // the design's instance path
  std::vector<double> total, flicker;  // V/rtHz
};
struct NoiseTable {
  std::vector<double> f;
  std::vector<DeviceNoise> dev;
  std::string source;
};
NoiseTable read_noise(const std::string& path);

// power density split at the table's frequencies: white W = total^2 -
// flicker^2 (its mean), flicker F at f1 (the lowest frequency) and its
// slope alpha from the fit of ln(flicker^2) on ln f; alpha = 1 when the
// flicker part is zero
struct Split {
  double white = 0;     // V^2/Hz
  double flick = 0;     // V^2/Hz at f1
  double f1 = 0, alpha = 1;
  double at(double f) const { return white + (flick > 0 ? flick * std::pow(f1 / f, alpha) : 0.0); }
};
Split split(const NoiseTable& t, const DeviceNoise& d);

// ---------------------------------------------------------------- combination

// One source's phase-noise density, one-sided, rad^2/Hz, at the VCO
// (free-running) or at the output (shaped).
using Density = std::function<double(double f)>;

// The ring: per device, the cycle's instants k = 0..K-1 each with the
// device's output noise o_k = |h_d(t_k)| sqrt(S_d(t_k)) (a weighted run,
// units rad/s/rtHz) split in white and flicker, and the sign of h_d(t_k)
// (0: unknown, the flicker then bounded by <|h_d| sqrt(F)>).
struct CycloDevice {
  std::string instance;
  std::vector<double> white;   // (rad/s)^2/Hz at each instant
  std::vector<double> flick;   // (rad/s)^2/Hz at f1 at each instant
  std::vector<int> sign;       // +1, -1, or 0
  double f1 = 0, alpha = 1;
};
struct Cyclo {
  double w = 0;   // <h^2 W>, (rad/s)^2/Hz
  double fl = 0;  // <h sqrt F>^2 at f1
  double f1 = 1, alpha = 1;
  double sphi(double f) const;  // (w + fl (f1/f)^alpha) / (2 pi f)^2
};
Cyclo combine(const CycloDevice& d);

// ---------------------------------------------------------------- loop

struct LoopShape {
  loopcalc::Loop loop;  // at the lock point
  double fout = 0;      // N fref
  bool lag = true;      // the PFD's sampling lag in G
  std::function<std::complex<double>(double f)> g;  // open loop; empty: loopcalc's
  std::complex<double> open(double f) const;
  double vco(double f) const;        // |1 / (1 + G)|^2
  double ref(double f) const;        // |T|^2
  // |Vctrl / i|^2 for a current into node A: |Z H3|^2
  double pump_to_vctrl(double f) const;
  // the Norton current of R2's noise into node A over its emf: |s C1 / (1 + s R2 C1)|^2
  double r2_norton(double f) const;
  // Vctrl over R3's emf: |(1/s C3) / (R3 + 1/s C3 + Z_A')|^2, Z_A' node A without R3-C3
  double r3_to_vctrl(double f) const;
};

// integral of s over [f1, f2] on a log grid (trapezoid in ln f, n per decade)
double integrate(const Density& s, double f1, double f2, int per_decade = 200);
// rms jitter, s, from a one-sided phase-noise integral, rad^2
double jitter_s(double integral_rad2, double fout);

// A source's share: its own rms jitter and its part of the total variance.
struct Share {
  std::string name;
  double var = 0;     // rad^2
  double ps = 0;      // its own jitter, ps
  double pct = 0;     // 100 var / total var
};
// sorted by var, largest first (equal: by name); throws on a negative or
// non-finite variance, or an empty list
std::vector<Share> shares(std::vector<Share> in, double fout, double* total_ps = nullptr);

// An edge through a chain of logic stages (a stated method): each transition
// charges its node C with the driving device's current I from the rail to
// the crossing at VDD/2, over t_w = C (VDD/2) / I. The device's white current
// noise W (one-sided) integrates on the node over t_w, and the node leaves
// the rail with k T / C on it:
//   sigma^2 = W t_w / (2 I^2) + k T C / I^2             (per transition)
// Its flicker part F(f) moves the delay slowly:
//   S_tau,fl(f) = (t_w / I)^2 F(f)
// An edge taken once a period 1/fs: S_tau(f) = 2 sigma^2 / fs + S_tau,fl(f).
struct Transition {
  double i_a = 0, c_f = 0, vdd_v = 0, temp_c = 27;
  Split noise;  // the driving device's current noise, A^2/Hz
  double t_w() const { return c_f * 0.5 * vdd_v / i_a; }
  double var() const;                 // s^2
  double s_tau(double f, double fs) const;  // s^2/Hz
};

// The flicker corner of a density made of white and flicker parts: the f
// where flicker(f) = white(f), searched on a log grid over [f1, f2]; returns
// f1 or f2 when it lies outside (the caller says so).
double corner(const Density& white, const Density& flicker, double f1, double f2);

}  // namespace jitter
