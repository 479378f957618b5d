# ----------------------------------------------------------------------------
# vco_guide.sh  The ring's guide frequency and duty-loop level
# ----------------------------------------------------------------------------
# sourced by benches/vco.sh, model.sh and jitter.sh; the caller sets
# vco_kind (schematic or extracted, vco_kind_of in benches/vco_nets.sh)

# duty loop's settled vc by corner (benches/duty.sh at 800 MHz)
vc_loop_of() { # corner
  case $1 in ss) echo 1.066 ;; ff) echo 0.947 ;; *) echo 1.024 ;; esac
}

# the extraction against the schematic's guide: measured band 0 and 31
# ratios by corner and temperature (benches/vco_guide_fit.sh)
# shellcheck source=benches/vco_guide_ext.sh
. "$(dirname "${BASH_SOURCE[0]}")/vco_guide_ext.sh"

# extracted over schematic at band b: 1 / (1 + k q^b), the wiring's share
# of a node's charge falling as the bank's grows; k, q from r0 and r31
# (straight in b where they lie either side of 1), straight in temperature
# between the table's rows
guide_ratio() { # band corner temp
  case ${vco_kind:-} in
    schematic) echo 1; return 0 ;;
    extracted) ;;
    *) echo "vco_guide.sh: vco_kind '${vco_kind:-}' is neither schematic nor extracted" >&2; return 1 ;;
  esac
  printf '%s\n' "$guide_ext" | awk -v b="$1" -v c="$2" -v T="$3" '
    $1 == c { n++; t[n] = $2; a[n] = $3; z[n] = $4 }
    END {
      if (n == 0) { print "vco_guide.sh: no extraction ratio for corner " c > "/dev/stderr"; exit 1 }
      k = 1; while (k < n - 1 && T > t[k + 1]) k++
      if (n == 1) { r0 = a[1]; r31 = z[1] }
      else { w = (T - t[k]) / (t[k + 1] - t[k]); r0 = a[k] + (a[k + 1] - a[k]) * w; r31 = z[k] + (z[k + 1] - z[k]) * w }
      kk = 1 / r0 - 1; y = (kk != 0) ? (1 / r31 - 1) / kk : -1
      # both ratios on one side of 1: the wiring share; else straight in b
      if (y > 0) printf "%.5g\n", 1 / (1 + kk * y ^ (b / 31))
      else printf "%.5g\n", r0 + (r31 - r0) * b / 31 }'
}

# guide frequency, Hz
guide() { # band frac corner temp
  local r
  r=$(guide_ratio "$1" "$3" "$4") || return 1
  awk -v b="$1" -v fr="$2" -v c="$3" -v T="$4" -v r="$r" 'BEGIN{
    if (c == "ss") { m0 = 0.845; m31 = 0.760; h0 = 0.749; h31 = 0.708; gl = 0.70; gh = 1.27 }
    else if (c == "ff") { m0 = 1.331; m31 = 1.399; h0 = 1.141; h31 = 1.229; gl = 0.65; gh = 1.36 }
    else { m0 = 1.076; m31 = 1.041; h0 = 0.903; h31 = 0.930; gl = 0.67; gh = 1.31 }
    if (c == "tt") {
      if (T <= 27) { a0 = m0 + (1 - m0) * (T + 40) / 67; a31 = m31 + (1 - m31) * (T + 40) / 67 }
      else { a0 = 1 + (h0 - 1) * (T - 27) / 98; a31 = 1 + (h31 - 1) * (T - 27) / 98 }
    } else { a0 = m0 + (h0 - m0) * (T + 40) / 165; a31 = m31 + (h31 - m31) * (T + 40) / 165 }
    # VCTRL: straight lines through VL, Vmid and VH
    g = (fr < 0.5) ? 1 + (fr - 0.5) * (1 - gl) / 0.18 : 1 + (fr - 0.5) * (gh - 1) / 0.18
    printf "%.5g\n", r * 1110e6 * 0.965^b * (a0 + (a31 - a0) * b / 31) * g }'
}
