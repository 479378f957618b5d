// ----------------------------------------------------------------------------
// loopsim.cpp  Event-driven loop: PFD, pump, filter, ring, divider
// ----------------------------------------------------------------------------
#include "loopsim.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace loopsim {

namespace {

// 8-point Gauss-Legendre on [-1, 1]
const double kX[4] = {0.1834346424956498, 0.5255324099163290, 0.7966664774136267, 0.9602898564975363};
const double kW[4] = {0.3626837833783620, 0.3137066458778873, 0.2223810344533745, 0.1012285362903763};

// a decay this many time constants old is dropped
const double kGone = 60;

std::string fmt(double x) {
  char b[64];
  std::snprintf(b, sizeof b, "%.6g", x);
  return b;
}

}  // namespace

// one interval between events, from t0
struct LoopSim::Interval {
  Trace vb;
  const Curve* cv = nullptr;
  double t0 = 0, current = 0;
  double start_amp = 0, t_en = 0, tau_start = 1;
  double delta = 0, t_delta = 0, tau_step = 1;

  double freq(double s) const {
    double v = vb.at(s);
    if (start_amp != 0) v -= start_amp * std::exp(-(t0 + s - t_en) / tau_start);
    double f = cv->freq(v);
    if (delta != 0) f *= std::exp(delta * std::exp(-(t0 + s - t_delta) / tau_step));
    return f;
  }
  double integral(double h) const {
    if (h <= 0) return 0;
    const double m = 0.5 * h;
    double sum = 0;
    for (int i = 0; i < 4; ++i) sum += kW[i] * (freq(m * (1 - kX[i])) + freq(m * (1 + kX[i])));
    return m * sum;
  }
  // s in (0, h] where the integral reaches need (integral(h) >= need)
  double reach(double need, double h, double at_h) const {
    double lo = 0, hi = h;
    double s = std::clamp(h * need / at_h, 0.0, h);
    for (int it = 0; it < 100; ++it) {
      const double g = integral(s) - need;
      if (std::fabs(g) < 1e-12) return s;
      (g < 0 ? lo : hi) = s;
      double sn = s - g / freq(s);
      if (!(sn > lo && sn < hi)) sn = 0.5 * (lo + hi);
      if (hi - lo < 1e-22) return hi;
      s = sn;
    }
    throw Error("loop: the feedback edge's root did not converge");
  }
};

LoopSim::LoopSim(const FitDir& fit, const VcoFit& vco, const PumpModel& pump, Controller& ctrl, TempFn temp,
                 double t0)
    : fit_(fit), p_(fit.p), vco_(vco), pump_(pump), ctrl_(ctrl), temp_(std::move(temp)), tref_(1 / fit.p.fref_hz),
      t_(t0) {
  k_rise_ = static_cast<long>(std::ceil(t0 / tref_ - 1e-9));
  k_fall_ = static_cast<long>(std::ceil(t0 / tref_ - 0.5 - 1e-9));
  refresh_temp(t0);
  // REF's delay in the PFD: the measured static offset less the part that
  // the pump's own mismatch makes (trim 15, Vmid, the corner's temperature)
  const PumpCurrents pc = pump_.at(15, vco_.curve(16, p_.temp_c).irp_at(p_.vmid_v), p_.vmid_v / p_.vdd_v, p_.temp_c);
  double mismatch = 0;
  if (pc.up_a > 0 && pc.dn_a > 0)
    mismatch = pc.up_a > pc.dn_a ? -p_.pfd_reset_s * (pc.up_a - pc.dn_a) / pc.dn_a
                                 : p_.pfd_reset_s * (pc.dn_a - pc.up_a) / pc.up_a;
  ref_delay_ = p_.pfd_offset_s - mismatch;
  k_pfd_ = static_cast<long>(std::ceil((t0 - ref_delay_) / tref_ - 1e-9));
}

void LoopSim::refresh_temp(double t) {
  const double T = temp_(t);
  if (!std::isfinite(T)) throw Error("loop: temperature not finite at " + fmt(t) + " s");
  if (T != t_curve_temp_) {
    for (auto& c : curves_) c.reset();
    t_curve_temp_ = T;
  }
  if (!filter_ || std::fabs(T - t_filter_temp_) > 0.05) {
    filter_ = std::make_unique<Filter>(filter_at(fit_.filter, T));
    t_filter_temp_ = T;
  }
}

const Curve& LoopSim::curve(int band) {
  if (band < 0 || band > 31) throw Error("loop: band " + std::to_string(band) + " outside 0..31");
  auto& c = curves_[static_cast<size_t>(band)];
  if (!c) c = vco_.curve(band, t_curve_temp_);
  return *c;
}

double LoopSim::vtap() const {
  switch (c_.sel) {
    case 0: return p_.vmid_v;
    case 1: return p_.vl_v;
    case 2: return p_.vh_v;
    default: throw Error("loop: precharge select " + std::to_string(c_.sel) + " is not 00, 01 or 10");
  }
}

double LoopSim::pump_current() {
  if (!c_.en || c_.pre || (!up_ && !dn_)) return 0;
  const double ir = curve(c_.band).irp_at(x_[2]);
  const PumpCurrents pc = pump_.at(c_.trim, ir, x_[1] / p_.vdd_v, t_curve_temp_);
  return (up_ ? pc.up_a : 0) - (dn_ ? pc.dn_a : 0);
}

LoopSim::Interval LoopSim::interval() {
  Interval iv;
  iv.t0 = t_;
  iv.cv = &curve(c_.band);
  if (c_.pre) {
    iv.vb = Filter::precharge_trace(x_, vtap(), p_.precharge_tau_s, 2);
  } else {
    iv.current = pump_current();
    iv.vb = filter_->trace(x_, iv.current, 2);
  }
  if (starting_ && t_ - t_en_ >= kGone * p_.vco_start_tau_s) starting_ = false;
  if (starting_) {
    iv.start_amp = iv.cv->rd_ohm * iv.cv->ifix_a;
    iv.t_en = t_en_;
    iv.tau_start = p_.vco_start_tau_s;
  }
  if (delta_ != 0 && p_.vco_step_tau_s > 0 && t_ - t_delta_ < kGone * p_.vco_step_tau_s) {
    iv.delta = delta_;
    iv.t_delta = t_delta_;
    iv.tau_step = p_.vco_step_tau_s;
  }
  return iv;
}

double LoopSim::freq_now() { return interval().freq(0); }

double LoopSim::quad_check(double h, int splits) {
  Interval iv = interval();
  double sum = 0;
  for (int i = 0; i < splits; ++i) {
    Interval part = iv;
    const double a = h * i / splits;
    // the same functions, shifted
    part.vb.a0 = iv.vb.at(a) - iv.vb.c[0] * std::exp(-iv.vb.m[0] * a) - iv.vb.c[1] * std::exp(-iv.vb.m[1] * a);
    part.vb.c[0] = iv.vb.c[0] * std::exp(-iv.vb.m[0] * a);
    part.vb.c[1] = iv.vb.c[1] * std::exp(-iv.vb.m[1] * a);
    part.t0 = iv.t0 + a;
    sum += part.integral(h / splits);
  }
  return sum;
}

void LoopSim::set_controls(const Controls& c) { apply(c); }

void LoopSim::apply(const Controls& n) {
  if (n.band < 0 || n.band > 31) throw Error("loop: band " + std::to_string(n.band) + " outside 0..31");
  if (n.trim < 0 || n.trim > 31) throw Error("loop: trim " + std::to_string(n.trim) + " outside 0..31");
  if (n.p < 1 || n.p > 15 || n.s < 0 || n.s > 3) throw Error("loop: divider P, S outside their fields");
  // enable: ring, pump, comparators
  if (n.en && !c_.en) {
    ring_on_ = true;
    starting_ = true;
    t_en_ = t_;
  }
  if (!n.en && c_.en) {
    ring_on_ = false;
    up_ = dn_ = resetting_ = false;
    above_in_ = below_in_ = above_ = below_ = false;
    comp_queue_.clear();
  }
  // divider held while rstb is low
  if (n.rstb && !c_.rstb) {
    div_on_ = true;
    div_phase_ = 0;
    n_cur_ = 4 * n.p + n.s;
  }
  if (!n.rstb) div_on_ = false;
  // band step: the ring's frequency moves to the new band's with tau_step
  if (n.band != c_.band && c_.en && n.en && p_.vco_step_tau_s > 0) {
    double v = x_[2];
    if (starting_)
      v -= curve(c_.band).rd_ohm * curve(c_.band).ifix_a * std::exp(-(t_ - t_en_) / p_.vco_start_tau_s);
    double now = 0;
    if (delta_ != 0 && t_ - t_delta_ < kGone * p_.vco_step_tau_s)
      now = delta_ * std::exp(-(t_ - t_delta_) / p_.vco_step_tau_s);
    delta_ = now + std::log(curve(c_.band).freq(v)) - std::log(curve(n.band).freq(v));
    t_delta_ = t_;
  }
  c_ = n;
}

void LoopSim::pfd_ref(double t) {
  if (!c_.en || resetting_) return;  // off, or the edge lost in the reset
  if (!up_) {
    up_ = true;
    t_up_ = t;
  }
  if (up_ && dn_) {
    resetting_ = true;
    t_reset_end_ = t + p_.pfd_reset_s;
    const double t_ref = t_up_ - ref_delay_;
    if (on_pair) on_pair(t_ref, t_dn_ - t_ref);
  }
}

void LoopSim::pfd_fb(double t) {
  if (!c_.en || resetting_) return;
  if (!dn_) {
    dn_ = true;
    t_dn_ = t;
  }
  if (up_ && dn_) {
    resetting_ = true;
    t_reset_end_ = t + p_.pfd_reset_s;
    const double t_ref = t_up_ - ref_delay_;
    if (on_pair) on_pair(t_ref, t_dn_ - t_ref);
  }
}

void LoopSim::update_comparators(double v0, double v1, double ta, double tb) {
  if (!c_.en) return;
  auto cross = [&](double thr) {
    const double w = v1 == v0 ? 1 : std::clamp((thr - v0) / (v1 - v0), 0.0, 1.0);
    return ta + w * (tb - ta) + p_.comp_delay_s;
  };
  if (!above_in_ && v1 > p_.above_rise_v) {
    above_in_ = true;
    comp_queue_.push_back({cross(p_.above_rise_v), 1});
  } else if (above_in_ && v1 < p_.above_fall_v) {
    above_in_ = false;
    comp_queue_.push_back({cross(p_.above_fall_v), 0});
  }
  if (!below_in_ && v1 < p_.below_fall_v) {
    below_in_ = true;
    comp_queue_.push_back({cross(p_.below_fall_v), 3});
  } else if (below_in_ && v1 > p_.below_rise_v) {
    below_in_ = false;
    comp_queue_.push_back({cross(p_.below_rise_v), 2});
  }
}

void LoopSim::drain_comparators(double t) {
  while (!comp_queue_.empty() && comp_queue_.front().first <= t) {
    const int c = comp_queue_.front().second;
    if (c < 2) above_ = c == 1;
    else below_ = c == 3;
    comp_queue_.pop_front();
  }
}

void LoopSim::run_until(double t_end) {
  while (t_ < t_end) {
    const double t_rise = k_rise_ * tref_, t_fall = (k_fall_ + 0.5) * tref_;
    const double t_pfd = k_pfd_ * tref_ + ref_delay_;
    double tn = std::min({t_rise, t_fall, t_pfd, t_end});
    if (resetting_) tn = std::min(tn, t_reset_end_);
    if (forced_fb_) tn = std::min(tn, *forced_fb_);
    tn = std::max(tn, t_);
    const Interval iv = interval();
    double h = tn - t_;
    bool fb = false;
    if (ring_on_) {
      double got = iv.integral(h);
      if (div_on_ && !forced_fb_) {
        const double need = n_cur_ - div_phase_;
        if (got >= need) {
          h = need <= 0 ? 0 : iv.reach(need, h, got);
          got = std::max(need, 0.0);
          fb = true;
        }
        div_phase_ += got;
      }
      cycles_ += got;
      if (!std::isfinite(cycles_)) throw Error("loop: the ring's phase is not finite");
    }
    // the filter over h; the comparators watch IN (node A), as wcomp
    const double va0 = x_[1];
    if (h > 0) {
      x_ = c_.pre ? Filter::precharge(x_, vtap(), p_.precharge_tau_s, h) : filter_->step(x_, iv.current, h);
      for (double& v : x_) v = std::clamp(v, 0.0, p_.vdd_v);  // the rails
    }
    t_ = fb ? t_ + h : tn;
    update_comparators(va0, x_[1], iv.t0, t_);
    // events now due
    if (resetting_ && t_ >= t_reset_end_) up_ = dn_ = resetting_ = false;
    if (forced_fb_ && t_ >= *forced_fb_) {
      forced_fb_.reset();
      div_on_ = true;
      div_phase_ = n_cur_;
      fb = true;
    }
    if (fb) {
      div_phase_ -= n_cur_;
      n_cur_ = 4 * c_.p + c_.s;
      ++fb_count_;
      pfd_fb(t_);
      Controls nc = c_;
      ctrl_.fb_edge(t_, nc);
      apply(nc);
      if (on_fb) on_fb(t_);
    }
    if (t_ >= t_pfd) {
      pfd_ref(t_pfd);
      ++k_pfd_;
    }
    if (t_ >= t_rise) {
      refresh_temp(t_);
      drain_comparators(t_);
      if (on_ref) on_ref(t_, k_rise_, cycles_);
      Controls nc = c_;
      ctrl_.ref_edge(t_, true, above_, below_, nc);
      ++k_rise_;
      apply(nc);
    }
    if (t_ >= t_fall) {
      drain_comparators(t_);
      Controls nc = c_;
      ctrl_.ref_edge(t_, false, above_, below_, nc);
      ++k_fall_;
      apply(nc);
    }
  }
}

}  // namespace loopsim
