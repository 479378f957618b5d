// ----------------------------------------------------------------------------
// main.cpp  Command line of the measurements
// ----------------------------------------------------------------------------
// usage and output: README.md
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "meas.hpp"

namespace {

const char* kUsage =
    "usage:\n"
    "  meas edges FILE SIG [--level V] [--fall] [--from T] [--to T]\n"
    "  meas freq  FILE SIG [--level V] [--from T] [--to T]\n"
    "  meas duty  FILE SIG [--level V] [--from T] [--to T]\n"
    "  meas phase FILE REF FB [--level V] [--from T] [--to T] [--each]\n"
    "  meas lock  FILE OUT REF FB --n N --fref F [--cycles 25] [--ferr 0.001]\n"
    "             [--perr 50e-12] [--level V]\n"
    "  meas spur  FILE OUT --fref F [--level V] [--from T] [--to T]\n"
    "  meas tuning CSV [--bands 32] [--target 800e6]\n"
    "  meas mean  FILE SIG [--from T] [--to T]\n"
    "  meas count FILE CLK FB [--level V] [--from T] [--to T] [--each]\n"
    "  meas value FILE SIG [--at T]\n"
    "  meas trim  --k K (--cl CL --ch CH | --fl HZ --fh HZ --n N --fref HZ --w W)\n"
    "  meas lockpoint CSV --target HZ\n"
    "  meas fit   FILE\n"
    "  meas range CSV [--bands 32]\n"
    "  meas noise RAW [--at F,F,...] [--band LO:HI] [--scale S] [--shares 10]\n"
    "RAW: ngspice ASCII raw file of a noise plot (ptspersum 1).\n"
    "FILE: ngspice wrdata with 'set wr_singlescale' and 'set wr_vecnames'.\n"
    "Values take SPICE suffixes (2u, 25meg).\n";

struct Usage : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Args {
  std::vector<std::string> pos;
  std::map<std::string, std::string> opt;
  std::set<std::string> flags;
};

// valued: options that take a value; flag: options without one
Args parse(int argc, char** argv, int first, const std::set<std::string>& valued,
           const std::set<std::string>& flag) {
  Args a;
  for (int i = first; i < argc; ++i) {
    std::string s = argv[i];
    if (s.size() > 2 && s.compare(0, 2, "--") == 0) {
      std::string k = s.substr(2);
      if (flag.count(k)) {
        a.flags.insert(k);
      } else if (valued.count(k)) {
        if (i + 1 >= argc) throw Usage("option --" + k + " needs a value");
        if (a.opt.count(k)) throw Usage("option --" + k + " given twice");
        a.opt[k] = argv[++i];
      } else {
        throw Usage("unknown option " + s);
      }
    } else {
      a.pos.push_back(s);
    }
  }
  return a;
}

std::optional<double> opt_value(const Args& a, const std::string& k) {
  auto it = a.opt.find(k);
  if (it == a.opt.end()) return std::nullopt;
  return meas::parse_value(it->second, "--" + k);
}

double need_value(const Args& a, const std::string& k) {
  auto v = opt_value(a, k);
  if (!v) throw Usage("option --" + k + " is required");
  return *v;
}

// a whole number lo..hi, SPICE suffixes allowed
long need_whole(const Args& a, const std::string& k, double lo, double hi) {
  double v = need_value(a, k);
  if (v != std::floor(v) || v < lo || v > hi)
    throw Usage("option --" + k + " must be a whole number " + std::to_string(static_cast<long>(lo)) +
                ".." + std::to_string(static_cast<long>(hi)));
  return static_cast<long>(v);
}

void need_pos(const Args& a, size_t n, const std::string& what) {
  if (a.pos.size() != n) throw Usage("expected " + what);
}

// Figures are held until the whole subcommand has succeeded, so a failure
// never leaves part of the figures on stdout.
std::string out;

void put(const char* name, double x) {
  if (!std::isfinite(x)) throw meas::Error(std::string(name) + " is not a finite number");
  char buf[128];
  std::snprintf(buf, sizeof buf, "%s = %.12g\n", name, x);
  out += buf;
}
void put_int(const char* name, long x) {
  char buf[128];
  std::snprintf(buf, sizeof buf, "%s = %ld\n", name, x);
  out += buf;
}

// a frequency as a name: 10k, 1meg, 12.5meg
std::string freq_tag(double f) {
  char buf[64];
  if (f >= 1e6)
    std::snprintf(buf, sizeof buf, "%gmeg", f / 1e6);
  else if (f >= 1e3)
    std::snprintf(buf, sizeof buf, "%gk", f / 1e3);
  else
    std::snprintf(buf, sizeof buf, "%g", f);
  return buf;
}

int run(int argc, char** argv) {
  if (argc < 2) throw Usage("no subcommand");
  const std::string cmd = argv[1];
  const std::set<std::string> win = {"level", "from", "to"};

  if (cmd == "edges" || cmd == "freq" || cmd == "duty") {
    Args a = parse(argc, argv, 2, win, cmd == "edges" ? std::set<std::string>{"fall"}
                                                      : std::set<std::string>{});
    need_pos(a, 2, "FILE SIG");
    meas::Trace tr = meas::pick(meas::read_wrdata_file(a.pos[0]), a.pos[1]);
    meas::Window w = meas::window(tr, opt_value(a, "from"), opt_value(a, "to"));
    double level = opt_value(a, "level").value_or(0);
    if (!a.opt.count("level")) level = meas::mid_level(tr, w);
    if (cmd == "edges") {
      auto e = meas::within(meas::crossings(tr, level, !a.flags.count("fall")), w);
      if (e.empty()) throw meas::Error(tr.name + ": no crossing in the window");
      for (double t : e) put("edge_s", t);
    } else if (cmd == "freq") {
      meas::Freq f = meas::freq(tr, w, level);
      put("freq_hz", f.freq_hz);
      put("period_s", f.period_s);
      put("cycles", f.cycles);
      put_int("edges", f.edges);
    } else {
      meas::Duty d = meas::duty(tr, w, level);
      put("duty_pct", d.mean_pct);
      put("duty_min_pct", d.min_pct);
      put("duty_max_pct", d.max_pct);
      put_int("cycles", d.cycles);
    }
    return 0;
  }
  if (cmd == "phase") {
    Args a = parse(argc, argv, 2, win, {"each"});
    need_pos(a, 3, "FILE REF FB");
    meas::Table tb = meas::read_wrdata_file(a.pos[0]);
    meas::Trace ref = meas::pick(tb, a.pos[1]), fb = meas::pick(tb, a.pos[2]);
    meas::Window w = meas::window(ref, opt_value(a, "from"), opt_value(a, "to"));
    auto lv = opt_value(a, "level");
    meas::PhaseErr p = meas::phase_error(ref, fb, w, lv ? *lv : meas::mid_level(ref, w),
                                         lv ? *lv : meas::mid_level(fb, w));
    if (a.flags.count("each"))
      for (size_t i = 0; i < p.err_s.size(); ++i) put("phase_err_ps", p.err_s[i] * 1e12);
    put("phase_err_mean_ps", p.mean_s * 1e12);
    put("phase_err_min_ps", p.min_s * 1e12);
    put("phase_err_max_ps", p.max_s * 1e12);
    put("phase_err_max_abs_ps", p.max_abs_s * 1e12);
    put("phase_err_last_ps", p.last_s * 1e12);
    put_int("ref_edges", static_cast<long>(p.err_s.size()));
    return 0;
  }
  if (cmd == "lock") {
    Args a = parse(argc, argv, 2, {"n", "fref", "cycles", "ferr", "perr", "level"}, {});
    need_pos(a, 4, "FILE OUT REF FB");
    meas::Table tb = meas::read_wrdata_file(a.pos[0]);
    meas::LockSpec s;
    double n = need_value(a, "n");
    if (n != std::floor(n) || n < 1 || n > 1e6) throw Usage("--n must be a positive integer");
    s.n = static_cast<int>(n);
    s.fref = need_value(a, "fref");
    if (auto c = opt_value(a, "cycles")) {
      if (*c != std::floor(*c) || *c < 1 || *c > 1e7) throw Usage("--cycles must be a positive integer");
      s.cycles = static_cast<int>(*c);
    }
    s.ferr = opt_value(a, "ferr").value_or(s.ferr);
    s.perr = opt_value(a, "perr").value_or(s.perr);
    meas::Lock L = meas::lock(meas::pick(tb, a.pos[1]), meas::pick(tb, a.pos[2]),
                              meas::pick(tb, a.pos[3]), s, opt_value(a, "level"));
    put_int("locked", L.locked ? 1 : 0);
    put("freq_err_pct", L.freq_err_pct);
    put("phase_err_max_ps", L.phase_err_max_s * 1e12);
    if (L.locked) put("lock_time_us", L.lock_time_s * 1e6);
    put_int("windows", L.windows);
    return 0;
  }
  if (cmd == "spur") {
    Args a = parse(argc, argv, 2, {"fref", "level", "from", "to"}, {});
    need_pos(a, 2, "FILE OUT");
    meas::Trace tr = meas::pick(meas::read_wrdata_file(a.pos[0]), a.pos[1]);
    meas::Window w = meas::window(tr, opt_value(a, "from"), opt_value(a, "to"));
    double fref = need_value(a, "fref");
    auto lv = opt_value(a, "level");
    meas::Spur sp = meas::spur(tr, w, fref, lv ? *lv : meas::mid_level(tr, w));
    put("spur_dbc", sp.spur_dbc);
    put("spur_upper_dbc", sp.upper_dbc);
    put("spur_lower_dbc", sp.lower_dbc);
    put("fout_hz", sp.fout_hz);
    put_int("ref_periods", sp.ref_periods);
    return 0;
  }
  if (cmd == "tuning") {
    Args a = parse(argc, argv, 2, {"bands", "target"}, {});
    need_pos(a, 1, "CSV");
    std::ifstream in(a.pos[0]);
    if (!in) throw meas::Error(a.pos[0] + ": cannot open");
    double bands = opt_value(a, "bands").value_or(32);
    if (bands != std::floor(bands) || bands < 2 || bands > 1024)
      throw Usage("--bands must be a whole number from 2");
    meas::Tuning t = meas::tuning(meas::read_tuning_csv(in, a.pos[0]),
                                  static_cast<int>(bands), opt_value(a, "target").value_or(800e6));
    put_int("bands", t.bands);
    put("vl_v", t.vl);
    put("vmid_v", t.vmid);
    put("vh_v", t.vh);
    put("f_low_mhz", t.f_low_mhz);
    put("f_high_mhz", t.f_high_mhz);
    put("overlap_min_pct", t.overlap_min_pct);
    put_int("overlap_min_band", t.overlap_min_band);
    put("step_max_pct", t.step_max_pct);
    put_int("step_max_band", t.step_max_band);
    put("span_min_pct", t.span_min_pct);
    put_int("span_min_band", t.span_min_band);
    put_int("band_800", t.band_800);
    put("kvco_vl_mhz_per_v", t.kvco_vl_mhz_per_v);
    put("kvco_vmid_mhz_per_v", t.kvco_vmid_mhz_per_v);
    put("kvco_vh_mhz_per_v", t.kvco_vh_mhz_per_v);
    put("kvco_window_dev_pct", t.kvco_window_dev_pct);
    put_int("kvco_window_dev_band", t.kvco_window_dev_band);
    put("kvco_spread_pct", t.kvco_spread_pct);
    return 0;
  }
  if (cmd == "mean") {
    Args a = parse(argc, argv, 2, {"from", "to"}, {});
    need_pos(a, 2, "FILE SIG");
    meas::Trace tr = meas::pick(meas::read_wrdata_file(a.pos[0]), a.pos[1]);
    meas::Mean m = meas::mean(tr, meas::window(tr, opt_value(a, "from"), opt_value(a, "to")));
    put("mean", m.mean);
    put("min", m.min);
    put("max", m.max);
    return 0;
  }
  if (cmd == "count") {
    Args a = parse(argc, argv, 2, win, {"each"});
    need_pos(a, 3, "FILE CLK FB");
    meas::Table tb = meas::read_wrdata_file(a.pos[0]);
    meas::Trace clk = meas::pick(tb, a.pos[1]), fb = meas::pick(tb, a.pos[2]);
    meas::Window w = meas::window(fb, opt_value(a, "from"), opt_value(a, "to"));
    auto lv = opt_value(a, "level");
    meas::Count n = meas::count(clk, fb, w, lv ? *lv : meas::mid_level(clk, w),
                                lv ? *lv : meas::mid_level(fb, w));
    if (a.flags.count("each"))
      for (long k : n.counts) put_int("count", k);
    put_int("periods", static_cast<long>(n.counts.size()));
    put_int("count_min", n.min);
    put_int("count_max", n.max);
    return 0;
  }
  if (cmd == "value") {
    Args a = parse(argc, argv, 2, {"at"}, {});
    need_pos(a, 2, "FILE SIG");
    meas::Trace tr = meas::pick(meas::read_wrdata_file(a.pos[0]), a.pos[1]);
    put("value", meas::value_at(tr, opt_value(a, "at").value_or(tr.t.back())));
    return 0;
  }
  if (cmd == "trim") {
    Args a = parse(argc, argv, 2, {"k", "cl", "ch", "fl", "fh", "n", "fref", "w"}, {});
    need_pos(a, 0, "no positional argument");
    bool counts = a.opt.count("cl") || a.opt.count("ch");
    bool freqs = a.opt.count("fl") || a.opt.count("fh") || a.opt.count("n") || a.opt.count("fref") ||
                 a.opt.count("w");
    if (counts == freqs) throw Usage("give either --cl and --ch, or --fl --fh --n --fref --w");
    long k = need_whole(a, "k", 0, 1023);
    long cl, ch;
    if (counts) {
      cl = need_whole(a, "cl", 0, 1e9);
      ch = need_whole(a, "ch", 0, 1e9);
    } else {
      long n = need_whole(a, "n", 1, 1e6), w = need_whole(a, "w", 1, 1e6);
      double fref = need_value(a, "fref");
      cl = meas::gain_count(need_value(a, "fl"), n, fref, w);
      ch = meas::gain_count(need_value(a, "fh"), n, fref, w);
    }
    meas::Trim t = meas::trim_rule(k, cl, ch);
    put_int("count_low", t.count_low);
    put_int("count_high", t.count_high);
    put_int("trim", t.trim);
    return 0;
  }
  if (cmd == "lockpoint") {
    Args a = parse(argc, argv, 2, {"target"}, {});
    need_pos(a, 1, "CSV");
    std::ifstream in(a.pos[0]);
    if (!in) throw meas::Error(a.pos[0] + ": cannot open");
    meas::LockPoint L = meas::lock_point(meas::read_curve_csv(in, a.pos[0]), need_value(a, "target"));
    put("vlock_v", L.vlock_v);
    put("kvco_hz_per_v", L.kvco_hz_per_v);
    return 0;
  }
  if (cmd == "fit") {
    Args a = parse(argc, argv, 2, {}, {});
    need_pos(a, 1, "FILE");
    std::ifstream in(a.pos[0]);
    if (!in) throw meas::Error(a.pos[0] + ": cannot open");
    meas::Fit F = meas::fit_line(meas::read_xy(in, a.pos[0]));
    put("slope", F.slope);
    put("intercept", F.intercept);
    put("r2", F.r2);
    put("zero_x", F.zero_x);
    put_int("rows", F.rows);
    return 0;
  }
  if (cmd == "range") {
    Args a = parse(argc, argv, 2, {"bands"}, {});
    need_pos(a, 1, "CSV");
    std::ifstream in(a.pos[0]);
    if (!in) throw meas::Error(a.pos[0] + ": cannot open");
    double bands = opt_value(a, "bands").value_or(32);
    if (bands != std::floor(bands) || bands < 2 || bands > 1024)
      throw Usage("--bands must be a whole number from 2");
    meas::Range R = meas::range(meas::read_tuning_csv(in, a.pos[0]), static_cast<int>(bands));
    put_int("bands_given", R.bands);
    put("vl_v", R.vl);
    put("vh_v", R.vh);
    put("f_low_mhz", R.f_low_mhz);
    put("f_high_mhz", R.f_high_mhz);
    put("overlap_min_pct", R.overlap_min_pct);
    put_int("overlap_min_band", R.overlap_min_band);
    put_int("overlap_min_band_to", R.overlap_min_band_to);
    put_int("overlap_bound", R.overlap_bound);
    put("span_min_pct", R.span_min_pct);
    put_int("span_min_band", R.span_min_band);
    return 0;
  }
  if (cmd == "noise") {
    Args a = parse(argc, argv, 2, {"at", "band", "scale", "shares"}, {});
    need_pos(a, 1, "RAW");
    meas::NoiseRaw raw = meas::read_noise_raw_file(a.pos[0]);
    double scale = opt_value(a, "scale").value_or(1.0);
    if (!(scale > 0)) throw Usage("--scale must be positive");
    double shares = opt_value(a, "shares").value_or(10);
    if (shares != std::floor(shares) || shares < 0) throw Usage("--shares must be a whole number >= 0");
    if (!a.opt.count("at") && !a.opt.count("band")) throw Usage("noise needs --at or --band");
    if (a.opt.count("at")) {
      std::stringstream ss(a.opt["at"]);
      std::string item;
      std::set<std::string> seen;
      while (std::getline(ss, item, ',')) {
        double f = meas::parse_value(item, "--at");
        std::string tag = freq_tag(f);
        if (!seen.insert(tag).second) throw Usage("--at names " + tag + " twice");
        meas::NoisePoint P = meas::noise_at(raw, f);
        put(("density_" + tag).c_str(), P.density * scale);
        if (P.input) put(("input_" + tag).c_str(), *P.input);
        put(("flicker_" + tag + "_pct").c_str(), P.flicker_pct);
        for (size_t i = 0; i < P.shares.size() && i < static_cast<size_t>(shares); ++i) {
          put(("share_" + tag + "_" + P.shares[i].name + "_pct").c_str(), P.shares[i].pct);
          put(("share_" + tag + "_" + P.shares[i].name + "_flicker_pct").c_str(), P.shares[i].flicker_pct);
        }
      }
      if (seen.empty()) throw Usage("--at is empty");
    }
    if (a.opt.count("band")) {
      const std::string& b = a.opt["band"];
      size_t c = b.find(':');
      if (c == std::string::npos) throw Usage("--band is LO:HI");
      meas::NoiseMax M =
          meas::noise_max(raw, meas::parse_value(b.substr(0, c), "--band LO"), meas::parse_value(b.substr(c + 1), "--band HI"));
      put("band_max", M.density * scale);
      put("band_max_hz", M.freq_hz);
    }
    return 0;
  }
  if (cmd == "help" || cmd == "--help" || cmd == "-h") {
    std::fputs(kUsage, stdout);
    return 0;
  }
  throw Usage("unknown subcommand '" + cmd + "'");
}

}  // namespace

int main(int argc, char** argv) {
  try {
    int rc = run(argc, argv);
    std::fputs(out.c_str(), stdout);
    return rc;
  } catch (const Usage& e) {
    std::fprintf(stderr, "meas: %s\n%s", e.what(), kUsage);
    return 2;
  } catch (const std::exception& e) {
    std::fprintf(stderr, "meas: %s\n", e.what());
    return 1;
  }
}
