# ----------------------------------------------------------------------------
# vco_guide.sh  The ring's guide frequency and duty-loop level
# ----------------------------------------------------------------------------
# sourced by benches/vco.sh, model.sh and jitter.sh

# duty loop's settled vc by corner (benches/duty.sh at 800 MHz)
vc_loop_of() { # corner
  case $1 in ss) echo 1.066 ;; ff) echo 0.947 ;; *) echo 1.024 ;; esac
}

# guide frequency, Hz
guide() { # band frac corner temp
  awk -v b="$1" -v fr="$2" -v c="$3" -v T="$4" 'BEGIN{
    if (c == "ss") { m0 = 0.845; m31 = 0.760; h0 = 0.749; h31 = 0.708; gl = 0.70; gh = 1.27 }
    else if (c == "ff") { m0 = 1.331; m31 = 1.399; h0 = 1.141; h31 = 1.229; gl = 0.65; gh = 1.36 }
    else { m0 = 1.076; m31 = 1.041; h0 = 0.903; h31 = 0.930; gl = 0.67; gh = 1.31 }
    if (c == "tt") {
      if (T <= 27) { a0 = m0 + (1 - m0) * (T + 40) / 67; a31 = m31 + (1 - m31) * (T + 40) / 67 }
      else { a0 = 1 + (h0 - 1) * (T - 27) / 98; a31 = 1 + (h31 - 1) * (T - 27) / 98 }
    } else { a0 = m0 + (h0 - m0) * (T + 40) / 165; a31 = m31 + (h31 - m31) * (T + 40) / 165 }
    # VCTRL: straight lines through VL, Vmid and VH
    g = (fr < 0.5) ? 1 + (fr - 0.5) * (1 - gl) / 0.18 : 1 + (fr - 0.5) * (gh - 1) / 0.18
    printf "%.5g\n", 1110e6 * 0.965^b * (a0 + (a31 - a0) * b / 31) * g }'
}
