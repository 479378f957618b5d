# ----------------------------------------------------------------------------
# vco.tcl  VCO top cell: ring, bias chain, V-to-I, bank
# ----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco.tcl
# run in the output folder (make layout: build/layout); writes vco.gds, *.mag
# units: um; the kit's own device generators (sky130A.tcl), wires by coordinate
#
# plan, left to right: fixed-current filter, V-to-I, IRP replica, starving
# bias, the three ring stages, the bank block (vco_bank.tcl,
# turned a quarter left). Every column keeps one vertical metal3 track a
# net; each device brings its terminals on metal2 rows to the tracks;
# metal4 rows join the columns in a channel below; the ring nodes run on
# metal4 rows at the bank's pin pitch straight into its pins.
# env: VCO_BANK_TCL another bank script; VCO_NO_BANK a build without the
# bank (a stand-in); VCO_DEBUG prints placements and tracks

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::env(VCO_BANK_TCL)]} { set bank_tcl $::env(VCO_BANK_TCL) } else {
  set bank_tcl $root/layout/vco_bank.tcl }
# a fresh cell in the output folder
foreach f [glob -nocomplain vco.mag vco.gds sky130_fd_pr__*.mag] { file delete $f }
drc off
# the bank block first: its namespace code sets any global of a name it uses
if {![info exists ::env(VCO_NO_BANK)]} {
  if {![file exists $bank_tcl]} { error "no bank block script $bank_tcl" }
  source $bank_tcl
  vco_bankblk_draw
}
snap internal
load vco -silent

# --- drawing primitives
proc u {v} { return [expr {int(round($v * 200.0))}] }
proc rect {layer x1 y1 x2 y2} {
  box values [u $x1] [u $y1] [u $x2] [u $y2]
  paint $layer
}
proc crect {layer x y hw hh} {  ;# centred on the grid: exact widths
  set cx [u $x]; set cy [u $y]; set a [u $hw]; set b [u $hh]
  box values [expr {$cx - $a}] [expr {$cy - $b}] [expr {$cx + $a}] [expr {$cy + $b}]
  paint $layer
}
proc via1 {x y} {  ;# m1 pad 0.26 x 0.32: 0.085 end cover
  crect metal1 $x $y 0.13 0.16
  crect via1 $x $y 0.13 0.13
}
proc via2 {x y} { crect via2 $x $y 0.14 0.14 }
proc via3 {x y} { crect via3 $x $y 0.16 0.16 }

# --- one generated device, its origin at (x, y)
proc place {name gen x y params} {
  box values 0 0 0 0
  magic::gencell sky130::$gen $name {*}$params
  set cd [instance list celldef $name]
  select cell $name
  delete
  getcell $cd child 0 0 parent [u $x] [u $y]
  identify $name
  select clear
}

# device kinds: finger pitch over l (0.48 at least), gate pad, guard row, half-height over w/2
#          pitch  gate   guard  ext    half-width over nf*pitch/2
array set K {
  n   {0.29  0.275  0.785  1.05  0.84}
  p   {0.29  0.32   0.83   1.10  0.84}
  nvt {0.29  0.275  0.965  1.30  1.00}
}
# one finger, or fingers of 0.3 um or more: gate pads on the top only
# (botc 0; shorter ones alternate top and bottom), which
# moves the diffusion down from the cell's origin by this much
array set SHIFT {n 0.155 p 0.18 nvt 0}
proc one_side {t l nf} { return [expr {($l >= 0.3 || $nf == 1) && $t ne "nvt"}] }
array set GEN {
  n sky130_fd_pr__nfet_01v8  nl sky130_fd_pr__nfet_01v8_lvt
  p sky130_fd_pr__pfet_01v8  pl sky130_fd_pr__pfet_01v8_lvt
  nvt sky130_fd_pr__nfet_03v3_nvt
}
proc kind_of {t} { switch $t { n - nl {return n} p - pl {return p} default {return $t} } }

# height and width of a device record
proc dev_h {d} {
  lassign $d name t w l nf nets
  switch $t {
    r0 - r1 { return [expr {$l + 5.3}] }
    mim { return [expr {$w + 0.4}] }
  }
  set k [kind_of $t]
  lassign $::K($k) pc gg gb ext
  set sh [expr {[one_side $t $l $nf] ? $::SHIFT($k) : 0}]
  return [expr {$w + 2 * $ext - 2 * $sh}]
}
proc dev_w {d} {
  lassign $d name t w l nf nets
  switch $t {
    r0 { return [expr {$nf * 0.83 + 0.65}] }
    r1 { return [expr {$nf * 1.89 + 0.65}] }
    mim { return [expr {$w + 1.76}] }
  }
  lassign $::K([kind_of $t]) pc gg gb ext hw
  return [expr {$nf * max($l + $pc, 0.48) + 2 * $hw}]
}

# --- a MOSFET: gencell, gate straps, S/D and guard taps to metal2 rows
# nets: G D S B; opts sb: source to guard in local interconnect (w < 1)
proc fet {name t w l nf cx cy nets {opts {}}} {
  set k [kind_of $t]
  lassign $::K($k) pc gg gb ext
  set pitch [expr {max($l + $pc, 0.48)}]
  set one [one_side $t $l $nf]
  # ring devices: contacts and metal1 on the middle of each strip only, less
  # strip to strip capacitance: 40 % on the starvers (opt cov: a source in
  # series with a current source), 60 % on the inverter switches (cov60)
  set cov 100
  if {[lsearch $opts cov] >= 0} { set cov 40 }
  if {[lsearch $opts cov60] >= 0} { set cov 60 }
  place $name $::GEN($t) $cx $cy [list w $w l $l nf $nf m 1 viagt 100 topc 1 \
    botc [expr {!$one}] viasrc $cov viadrn $cov]
  if {$one} { set cy [expr {$cy - $::SHIFT($k)}] }
  array set N $nets
  set rows {}
  # gate straps, top and bottom (short fingers alternate their pads);
  # vias on the strap itself: the strips' metal1 reaches the diffusion edge
  set x0 [expr {$cx - ($nf - 1) * $pitch / 2.0}]
  set x1 [expr {$cx + ($nf - 1) * $pitch / 2.0}]
  foreach s [expr {$one ? {1} : {1 -1}}] {
    set yg [expr {$cy + $s * ($w / 2.0 + $gg)}]
    crect metal1 $cx $yg [expr {($x1 - $x0) / 2.0 + 0.165}] 0.13
    for {set f 0} {$f < $nf} {incr f} { crect via1 [expr {$x0 + $f * $pitch}] $yg 0.13 0.13 }
    lappend rows $N(G) $yg
  }
  # guard: metal1 row on its top side
  set yb [expr {$cy + $w / 2.0 + $gb}]
  set half [expr {$nf * $pitch / 2.0}]
  for {set x [expr {$cx - $half + 0.3}]} {$x <= $cx + $half - 0.3 + 1e-6} {set x [expr {$x + 2.0}]} {
    via1 $x $yb
  }
  if {$nf * $pitch < 0.6} { via1 $cx $yb }
  lappend rows $N(B) $yb
  # source (even strips) and drain (odd strips)
  set sb [expr {[lsearch $opts sb] >= 0}]
  set off [expr {$cov < 100 ? $cov / 100.0 * $w / 2.0 - 0.2 : $w / 4.0}]
  set yd [expr {$sb ? $cy : $cy + $off}]
  set ys [expr {$cy - $off}]
  for {set s 0} {$s <= $nf} {incr s} {
    set xs [expr {$cx + ($s - $nf / 2.0) * $pitch}]
    if {$s % 2} { via1 $xs $yd } elseif {$sb} {
      # li bridge to the guard's left side
      rect locali [expr {$cx - $half - 0.65}] [expr {$cy - 0.085}] $xs [expr {$cy + 0.085}]
    } else { via1 $xs $ys }
  }
  lappend rows $N(D) $yd
  if {!$sb} { lappend rows $N(S) $ys }
  return $rows
}

# --- a high-po resistor: nf bars of l, series (ser) or parallel (par)
proc res {name t w l nx cx cy mode a b} {
  set pitch [expr {$t eq "r0" ? 0.83 : 1.89}]
  set pw [expr {$t eq "r0" ? 0.25 : 1.31}]
  set gen [expr {$t eq "r0" ? "sky130_fd_pr__res_high_po_0p35" : "sky130_fd_pr__res_high_po_1p41"}]
  place $name $gen $cx $cy [list l $l nx $nx]
  set yt [expr {$cy + $l / 2.0 + 1.0}]
  set yb [expr {$cy - $l / 2.0 - 1.0}]
  set xk {}
  for {set k 0} {$k < $nx} {incr k} { lappend xk [expr {$cx + ($k - ($nx - 1) / 2.0) * $pitch}] }
  set rows {}
  switch $mode {
    ser {
      for {set k 0} {$k < $nx - 1} {incr k} {
        set y [expr {$k % 2 ? $yt : $yb}]
        rect metal1 [lindex $xk $k] [expr {$y - 0.2}] [lindex $xk [expr {$k + 1}]] [expr {$y + 0.2}]
      }
      via1 [lindex $xk 0] [expr {$yt + 0.5}]
      set ye [expr {($nx % 2) ? $yb - 0.5 : $yt - 0.5}]
      via1 [lindex $xk end] $ye
      lappend rows $a [expr {$yt + 0.5}] $b $ye
    }
    par {
      foreach y [list $yt $yb] n [list $a $b] {
        rect metal1 [expr {[lindex $xk 0] - $pw / 2}] [expr {$y - 0.2}] \
          [expr {[lindex $xk end] + $pw / 2}] [expr {$y + 0.2}]
        foreach x $xk { via1 $x $y }
        lappend rows $n $y
      }
    }
  }
  return $rows
}

# --- a MIM at a column's top; its plates reached by the column's tracks
proc mim {name s cx cy} {
  place $name sky130_fd_pr__cap_mim_m3_1 $cx $cy [list w $s l $s]
}

# --- columns ---------------------------------------------------------------
# col NAME X {devices bottom to top}; a device: {name type w l nf nets opts}
set cols {}
set gap 1.4
set track_pitch 0.7
proc col {cname x devs {mims {}} {order {}}} {
  global COL
  # track order: the given nets, the others where "*" stands (or after)
  set rest {}
  set width 0
  foreach d $devs {
    lassign $d name t w l nf nets
    foreach {p n} $nets {
      if {[lsearch -exact $order $n] < 0 && [lsearch -exact $rest $n] < 0} { lappend rest $n }
    }
    set width [expr {max($width, [dev_w $d])}]
  }
  set i [lsearch -exact $order *]
  set tracks [expr {$i < 0 ? [concat $order $rest] : [concat [lrange $order 0 [expr {$i - 1}]] $rest [lrange $order [expr {$i + 1}] end]]}]
  foreach m $mims {
    lassign $m name s top bot
    foreach n [list $bot $top] { if {[lsearch -exact $tracks $n] < 0} { lappend tracks $n } }
    set width [expr {max($width, $s + 1.76)}]
  }
  set width [expr {max($width, [llength $tracks] * $::track_pitch + 0.6)}]
  set COL($cname,x) $x
  set COL($cname,w) $width
  set COL($cname,tracks) $tracks
  set COL($cname,devs) $devs
  set COL($cname,mims) $mims
  lappend ::cols $cname
  return [expr {$x + $width}]
}
proc track_x {cname net} {
  global COL
  set i [lsearch -exact $COL($cname,tracks) $net]
  if {$i < 0} { error "column $cname has no track $net" }
  return [expr {$COL($cname,x) + 0.5 + $i * $::track_pitch}]
}

# draw a column: devices stacked from y0, rows, vias to tracks; MIMs on top
proc draw_col {cname y0} {
  global COL TR
  set x $COL($cname,x); set W $COL($cname,w)
  set cx [expr {round(($x + $W / 2.0) * 100) / 100.0}]
  set y $y0
  set prev ""
  foreach d $COL($cname,devs) {
    lassign $d name t w l nf nets opts
    # gaps: wells of one kind merge, p-tap to n-well 0.13 at least
    set g 0.3
    set kp [kind_of $prev]; set kt [kind_of $t]
    if {$kp eq $kt && $kt eq "p"} { set g -0.02 }
    if {$kp eq $kt && $kt eq "n"} { set g 0.1 }
    if {$t in {r0 r1} || $prev in {r0 r1}} { set g $::gap }
    if {$t eq "nvt" || $prev eq "nvt"} { set g 2.2 }
    if {$prev ne ""} { set y [expr {$y + $g}] }
    set h [expr {[dev_h $d]}]
    set dy [expr {round(($y + $h / 2.0) * 100) / 100.0}]
    array unset N; array set N $nets
    switch $t {
      r0 - r1 { set rows [res $name $t 0 $l $nf $cx $dy $opts $N(A) $N(B)] }
      default { set rows [fet $name $t $w $l $nf $cx $dy $nets $opts] }
    }
    set COL($name,y) $dy
    if {[info exists ::env(VCO_DEBUG)]} { puts "DEV $name $cx $dy" }
    # metal2 rows from the device's terminals to the net's track only
    set hd [expr {[dev_w $d] / 2.0 - 0.5}]
    foreach {n yr} $rows {
      set tx [track_x $cname $n]
      set xa [expr {min($cx - $hd, $tx - 0.25)}]
      set xb [expr {max($cx + $hd, $tx + 0.25)}]
      crect metal2 [expr {($xa + $xb) / 2.0}] $yr [expr {($xb - $xa) / 2.0}] 0.15
      via2 $tx $yr
      lappend TR($cname,$n) $yr
    }
    set y [expr {$y + $h}]
    set prev $t
  }
  # MIMs: top plate by a metal4 stub from its track, bottom plate on its track
  set ytr [expr {$y + 0.4}]
  set y [expr {$y + 2.4}]  ;# 1.34 from the plate (capm.11)
  set first 1
  foreach m $COL($cname,mims) {
    lassign $m name s top bot
    set mx [expr {[track_x $cname $top] + $s / 2.0 - 0.9}]
    set my [expr {$y + $s / 2.0 + 0.2}]
    mim $name $s $mx $my
    if {$first} {
      set tx [track_x $cname $top]
      lappend TR($cname,$top) $ytr
      via3 $tx $ytr
      rect metal4 [expr {$tx - 0.17}] [expr {$ytr - 0.17}] [expr {$tx + 0.17}] [expr {$my - $s / 2.0 + 1.0}]
      lappend TR($cname,$bot) [expr {$y + 0.5}]
      set first 0
    } else {
      # stacked: plates joined, metal3 below and metal4 above
      rect metal3 [expr {$mx - $s / 2.0 - 0.88}] [expr {$y - 1.6}] [expr {$mx + $s / 2.0 + 0.88}] [expr {$y + 0.2}]
      set tx [track_x $cname $top]
      rect metal4 [expr {$tx - 0.17}] [expr {$y - 2.0}] [expr {$tx + 0.17}] [expr {$y + 1.5}]
    }
    set y [expr {$my + $s / 2.0 + 0.2 + 1.4}]
  }
  set COL($cname,top) $y
  if {[info exists ::env(VCO_DEBUG)]} { puts "COL $cname $x $W $y" }
}

# draw tracks: each from its lowest to its highest tap
proc draw_tracks {} {
  global COL TR
  array set named {}
  foreach c $::cols {
    foreach n $COL($c,tracks) {
      if {![info exists TR($c,$n)]} { continue }
      set ys [lsort -real $TR($c,$n)]
      set tx [track_x $c $n]
      if {[info exists ::env(VCO_DEBUG)]} { puts "TRACK $c $n $tx [lindex $ys 0] [lindex $ys end]" }
      set y0 [expr {[lindex $ys 0] - 0.2}]; set y1 [expr {max([lindex $ys end] + 0.2, $y0 + 0.8)}]
      crect metal3 $tx [expr {($y0 + $y1) / 2.0}] 0.17 [expr {($y1 - $y0) / 2.0}]
      # inner nets named for probes (ports are labelled below)
      if {![string is upper [string index $n 0]] && ![info exists named($n)]} {
        crect metal3 $tx [expr {$y0 + 0.3}] 0.17 0.1
        label $n c metal3
        set named($n) 1
      }
    }
  }
}

# a metal4 row joining the tracks of one net in the listed columns
proc row4 {net y cnames {hw 0.17} {x2 {}}} {
  global TR
  set xs {}
  foreach c $cnames {
    set tx [track_x $c $net]
    lappend xs $tx
    lappend TR($c,$net) $y
    via3 $tx $y
  }
  set xs [lsort -real $xs]
  set xe [expr {$x2 eq "" ? [lindex $xs end] + 0.17 : $x2}]
  set xa [expr {[lindex $xs 0] - 0.17}]
  crect metal4 [expr {($xa + $xe) / 2.0}] $y [expr {($xe - $xa) / 2.0}] $hw
}

# --- the columns -----------------------------------------------------------
# {name type w_finger l fingers {terminal net ...} opts}; fingers in parallel
# stand for the schematic's m, at its unit width where the schematic has
# units; a mirror's sides share one finger (MNS and the N starvers 4.8 um,
# MPS and the P starvers 7.2 um, M1's family 8 um); long devices in rows
set x 0
set cg 2.6  ;# between columns: wells and guards

# fixed current: IR diode, MF sink, EN switch
set x [col fix $x {
  {XMDa  n 1 8 3 {G IR D IR S VSS B VSS}}
  {XMDb  n 1 8 3 {G IR D IR S VSS B VSS}}
  {XMFa  n 1 8 3 {G vf D nf S VSS B VSS}}
  {XMFb  n 1 8 3 {G vf D nf S VSS B VSS}}
  {XMFc  n 1 8 3 {G vf D nf S VSS B VSS}}
  {XSF   n 2 0.15 5 {G EN D x S nf B VSS}}
}]
# filter resistor: 12 x 106.4 um in series
set x [col rf [expr {$x + $cg}] {
  {XRf r0 0.35 106.4 12 {A IR B vf} ser}
}]
# filter capacitor: four 22 x 22 MIM
set x [col cf [expr {$x + $cg}] {} {
  {XCf1 22 vf VSS} {XCf2 22 vf VSS} {XCf3 22 vf VSS} {XCf4 22 vf VSS}
}]
# V-to-I input: native pair (thick oxide), tail, bias, mirror load
set x [col vin [expr {$x + $cg + 2}] {
  {XMB0  n 8 1 1 {G IB D IB S VSS B VSS}}
  {XMT   n 8 1 8 {G IB D ntl S nt0 B VSS}}
  {XST   n 4 0.15 4 {G EN D nt0 S VSS B VSS}}
  {XMA   nvt 10 0.9 8 {G VCTRL D fa S ntl B VSS}}
  {XMBx  nvt 10 0.9 8 {G x D fb S ntl B VSS}}
  {XMN5  n 4 4 1 {G ob D ob S VSS B VSS}}
  {XMN6  n 4 4 1 {G ob D oa S VSS B VSS}}
  {XMB1  n 8 1 1 {G IB D vbo S nb1 B VSS}}
  {XSB1  n 4 0.15 1 {G EN D nb1 S VSS B VSS}}
  {XMB4  n 4 1 1 {G IB D vcas S nb4 B VSS}}
  {XSB4  n 4 0.15 1 {G EN D nb4 S VSS B VSS}}
}]
# V-to-I PMOS: folding sources and cascodes, their bias, EN pull-ups
set x [col vpm [expr {$x + $cg + 2}] {
  {XMP3  p 8 2 5 {G vbo D fa S VDD B VDD}}
  {XMP4  p 8 2 5 {G vbo D fb S VDD B VDD}}
  {XMC1  p 16 0.5 1 {G vcas D oa S fa B VDD}}
  {XMC2  p 16 0.5 1 {G vcas D ob S fb B VDD}}
  {XMB2  p 8 2 1 {G vbo D vbo S VDD B VDD}}
  {XMB3  p 1 2 1 {G vcas D vcas S VDD B VDD}}
  {XPo1  p 1 0.15 1 {G EN D vbo S VDD B VDD}}
  {XPo2  p 1 0.15 1 {G EN D oa S VDD B VDD}}
}]
# output devices: M1 (I_sum), M1b (2 I_sum), M1c (I_sum / 4); 16 fingers a row
set x [col m1 [expr {$x + $cg}] {
  {XM1_1  pl 8 1 16 {G oa D x S s1 B VDD}}
  {XM1_2  pl 8 1 16 {G oa D x S s1 B VDD}}
  {XM1b_1 pl 8 1 16 {G oa D vbn S s2 B VDD}}
  {XM1b_2 pl 8 1 16 {G oa D vbn S s2 B VDD}}
  {XM1b_3 pl 8 1 16 {G oa D vbn S s2 B VDD}}
  {XM1b_4 pl 8 1 16 {G oa D vbn S s2 B VDD}}
  {XM1c   pl 8 1 8 {G oa D ic S s3 B VDD}}
}]
# degeneration, Rd, nulling resistor; Miller MIM on top
set x [col rs [expr {$x + $cg}] {
  {XRs1 r1 1.41 4.93 4 {A VDD B s1} par}
  {XRs2 r1 1.41 4.93 8 {A VDD B s2} par}
  {XRs3 r1 1.41 4.93 1 {A VDD B s3} par}
  {XRd  r1 1.41 15.2 1 {A x B VSS} par}
  {XRz  r1 1.41 10 1 {A cz B x} par}
} {
  {XCm 30 oa cz}
}]
# IRP replica: N diode and copy, switch, long P diode and output
set x [col irp [expr {$x + $cg}] {
  {XMNca n 3 6 3 {G ic D ic S VSS B VSS}}
  {XMNcb n 3 6 3 {G ic D ic S VSS B VSS}}
  {XMNcc n 3 6 3 {G ic D ic S VSS B VSS}}
  {XMNc3 n 3 6 4 {G ic D nc3 S VSS B VSS}}
  {XSC3  n 2 0.15 1 {G EN D ps S nc3 B VSS}}
  {XPoi  p 1 0.15 1 {G EN D ps S VDD B VDD}}
  {XMPLa pl 6.67 12 2 {G ps D ps S VDD B VDD}}
  {XMPLb pl 6.67 12 2 {G ps D ps S VDD B VDD}}
  {XMPLc pl 6.67 12 2 {G ps D ps S VDD B VDD}}
  {XMIRP pl 6.67 12 1 {G ps D IRP S VDD B VDD}}
}]
# starving bias lines and the enable inverter
set x [col bias [expr {$x + $cg}] {
  {XMNS  nl 4.8 0.6 8 {G vbn D vbn S VSS B VSS}}
  {XMNP  nl 4.8 0.6 4 {G vbn D vbp S VSS B VSS}}
  {XNoff n 1 0.15 1 {G enb D vbn S VSS B VSS}}
  {XEn   n 0.5 0.15 1 {G EN D enb S VSS B VSS} sb}
  {XEp   p 1 0.15 1 {G EN D enb S VDD B VDD}}
  {XPoff p 1 0.15 1 {G EN D vbp S VDD B VDD}}
  {XMPS  pl 7.2 0.7 4 {G vbp D vbp S VDD B VDD}}
}]
# ring: three stages left of the bank; the stage's input and output tracks
# on the column's bank side, an empty slot each side; the inverter pair
# adjacent, so the
# next stage's input track is short; the stage output spans the pair, the
# hold devices and the first tap around it;
# the node rows run straight into the bank's pins
set xring [expr {$x + 8}]
set x $xring
foreach {s o i hold hg dum dg tap1 tap2} {
  a na nc XHa enb XDa VDD ta OSC_O
  b nb na XHb EN  XDb VSS tb OSC_D
  c nc nb XHc enb XDc VDD tc td
} {
  set hk [expr {$s eq "b" ? "p" : "n"}]
  set dk [expr {$s eq "b" ? "n" : "p"}]
  set hs [expr {$s eq "b" ? "VDD" : "VSS"}]
  set ds [expr {$s eq "b" ? "VSS" : "VDD"}]
  set hb [expr {$hk eq "p" ? "VDD" : "VSS"}]
  set db [expr {$dk eq "p" ? "VDD" : "VSS"}]
  set hd [list [list $hold $hk 1 0.15 1 [list G $hg D $o S $hs B $hb]] \
              [list $dum $dk 1 0.15 1 [list G $dg D $o S $ds B $db]]]
  if {$s eq "b"} { set hd [lreverse $hd] }
  set x [col r$s $x [list \
    [list XN${s}1 nl 4.8 0.6 10 [list G vbn D q$s S VSS B VSS] cov] \
    [list XN${s}2 nl 4.8 0.6 10 [list G vbn D q$s S VSS B VSS] cov] \
    [list XT${s}1n n 1 0.15 1 [list G $o D $tap1 S VSS B VSS]] \
    [lindex $hd 0] \
    [list XI${s}n nl 8 0.15 4 [list G $i D $o S q$s B VSS] cov60] \
    [list XI${s}p pl 12 0.35 4 [list G $i D $o S p$s B VDD] cov60] \
    [lindex $hd 1] \
    [list XT${s}1p p 2 0.15 1 [list G $o D $tap1 S VDD B VDD]] \
    [list XP${s}1 pl 7.2 0.7 10 [list G vbp D p$s S VDD B VDD] cov] \
    [list XP${s}2 pl 7.2 0.7 10 [list G vbp D p$s S VDD B VDD] cov] \
    [list XT${s}2n n 3 0.15 1 [list G $tap1 D $tap2 S VSS B VSS]] \
    [list XT${s}2p p 3 0.15 2 [list G $tap1 D $tap2 S VDD B VDD]]] \
    {} [list VSS vbn q$s VDD * - $i - $o]]
  set x [expr {$x + $cg}]
}
set xring_end [expr {$x - $cg}]

# --- draw ------------------------------------------------------------------
foreach c $cols { draw_col $c 0 }

# ring nodes: metal4 rows at the bank's pin pitch, between the inverters
set yr [expr {round(($COL(XIan,y) + $COL(XIap,y)) * 50) / 100.0}]

# channel below the columns: one metal4 row a shared net
set ring_nets {na nb nc}
set shared {}
foreach c $cols {
  foreach n $COL($c,tracks) {
    if {[lsearch -exact $ring_nets $n] >= 0} { continue }
    lappend where($n) $c
    if {[llength $where($n)] == 2} { lappend shared $n }
  }
}
set yc -2.0
foreach n $shared {
  set hw [expr {$n eq "VDD" || $n eq "VSS" ? 0.6 : 0.17}]
  set yc [expr {$yc - $hw - 0.35}]
  set CH($n) $yc
  row4 $n $yc $where($n) $hw
  set yc [expr {$yc - $hw}]
}

# --- bank block, turned a quarter left beside the ring --------------------
# its pins (vco_bank.tcl, own frame, outline 167 x 37): na nb nc met4 on the
# top edge at x 8.25 5.75 3.25; T1..T31 met2 on the bottom edge at
# 7.7 + 5 (k - 1); VSS and VDD met1 rails at y 0.5-1.3 and 9.3-10.1 along
# it; vbp met3 at its east end, y 7.445-7.785. Turned (x, y) -> (-y, x):
# the pins face the ring, the rails run up, vbp at the top end, the band
# lines on the right.
set BH 37.0
set X0 [expr {$xring_end + 1.6}]      ;# bank's left edge: no node MIMs, short node rows
set Y0 [expr {$yr - 5.75}]             ;# nb pin at the inverters' middle
proc bx {x y} { return [list [expr {$::X0 + $::BH - $y}] [expr {$::Y0 + $x}]] }
if {[info exists ::env(VCO_NO_BANK)]} {
  puts "vco: no bank block (VCO_NO_BANK): a stand-in build"
} else {
  box values [u [expr {$X0 + $BH}]] [u $Y0] [u [expr {$X0 + $BH}]] [u $Y0]
  getcell vco_bankblk 270 child 0 0 parent [u [expr {$X0 + $BH}]] [u $Y0]
  identify XBANK
  select clear
}
# ring rows into the pins: nc lowest, na highest
foreach {n px cs} {nc 3.25 {ra rc} nb 5.75 {rb rc} na 8.25 {ra rb}} {
  set Y($n) [expr {$Y0 + $px}]
  row4 $n $Y($n) $cs 0.17 [expr {$X0 + 0.3}]
}
# a metal3 strap from the net's channel row up to y, the row carried to x
proc row_to {net x} {
  global CH
  set hw [expr {$net eq "VDD" || $net eq "VSS" ? 0.6 : 0.17}]
  crect metal4 [expr {($x + $::xring) / 2.0}] $CH($net) [expr {abs($x - $::xring) / 2.0 + 0.2}] $hw
}
proc strap3 {net x y} {
  global CH
  crect metal3 $x [expr {($y + $CH($net)) / 2.0}] 0.17 [expr {($y - $CH($net)) / 2.0 + 0.2}]
  via3 $x $CH($net)
  row_to $net $x
}
proc stack13 {x y} {
  crect metal1 $x $y 0.16 0.2
  crect via1 $x $y 0.13 0.13
  crect metal2 $x $y 0.2 0.2
  via2 $x $y
}
# bank rails at their lower ends, vbp from its top end round the right side
lassign [bx 0 0.9] rx ry
crect metal1 $rx [expr {$Y0 - 0.6}] 0.4 0.9
stack13 $rx [expr {$Y0 - 1.2}]
strap3 VSS $rx [expr {$Y0 - 1.2}]
lassign [bx 0 9.7] rx ry
crect metal1 $rx [expr {$Y0 - 0.6}] 0.4 0.9
stack13 $rx [expr {$Y0 - 1.2}]
strap3 VDD $rx [expr {$Y0 - 1.2}]
lassign [bx 167 7.615] px py
set vx [expr {$X0 + $BH + 2.5}]
crect metal3 $px [expr {$py + 0.6}] 0.17 0.9
crect metal3 [expr {($px + $vx) / 2.0}] [expr {$py + 1.3}] [expr {($vx - $px) / 2.0 + 0.17}] 0.17
strap3 vbp $vx [expr {$py + 1.3}]
# band lines T1..T31: labelled stubs on the bank's pins
for {set k 1} {$k <= 31 && ![info exists ::env(VCO_NO_BANK)]} {incr k} {
  lassign [bx [expr {7.7 + 5.0 * ($k - 1)}] 0] tx ty
  crect metal2 [expr {$tx + 0.2}] $ty 0.4 0.13
  box values [u [expr {$tx + 0.3}]] [u [expr {$ty - 0.13}]] [u [expr {$tx + 0.6}]] [u [expr {$ty + 0.13}]]
  label T$k c metal2
  port make [expr {100 + $k}]
}

draw_tracks

# --- ports: labels on the tracks ------------------------------------------
set pi 0
foreach n {VDD VSS EN VCTRL IR IB OSC_O OSC_D IRP} {
  set done 0
  foreach c $cols {
    if {$done || ![info exists TR($c,$n)]} { continue }
    set tx [track_x $c $n]
    set y [lindex [lsort -real $TR($c,$n)] 0]
    box values [u [expr {$tx - 0.17}]] [u [expr {$y - 0.2}]] [u [expr {$tx + 0.17}]] [u [expr {$y + 0.2}]]
    label $n c metal3
    port make [incr pi]
    set done 1
  }
  if {!$done} { error "port $n has no track" }
}

select top cell
writeall force
gds write vco.gds
puts "vco: bbox [box values]"
quit -noprompt
