# ----------------------------------------------------------------------------
# bias.tcl  Bias block: beta multiplier, V/R reference, outputs
# ----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl
# run in the output folder (make layout: build/layout); writes bias.gds, *.mag
# units: um; the kit's own device generators (sky130A.tcl), wires by coordinate
#
# plan, left to right: enable and start-up switches, beta-multiplier core
# with the vbp mirror row, V/R OTA with the vgr mirror row and the tap
# MIM, R_R with the Miller MIM, Rz, the V/R ladder. As layout/vco.tcl: one
# vertical metal3 track a net in each column, metal2 rows from each device's
# terminals to the tracks, metal4 rows joining the columns in a channel below.
# env: BIAS_DEBUG prints placements and tracks

foreach f [glob -nocomplain bias.mag bias.gds] { file delete $f }
drc off
snap internal
load bias -silent

# --- drawing primitives (layout/vco.tcl)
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
  box values [u $x] [u $y] [u $x] [u $y]
  getcell $cd child 0 0 parent [u $x] [u $y]
  identify $name
  select clear
}

# device kinds: finger pitch over l (0.48 at least), gate pad, guard row,
# half-height over w/2, half-width over nf*pitch/2
array set K {
  n   {0.29  0.275  0.785  1.05  0.84}
  p   {0.29  0.32   0.83   1.10  0.84}
}
# one finger, or fingers of 0.3 um or more: gate pads on the top only,
# which moves the diffusion down from the cell's origin by this much
array set SHIFT {n 0.155 p 0.18}
proc one_side {t l nf} { return [expr {$l >= 0.3 || $nf == 1}] }
array set GEN { n sky130_fd_pr__nfet_01v8  p sky130_fd_pr__pfet_01v8 }
# resistor kinds: generator, bar width, bar pitch (0.48 apart); the kit's
# drawn widths only (r141 as the VCO's Rd)
array set RK {
  r69  {sky130_fd_pr__res_high_po_0p69 0.69 1.17}
  r141 {sky130_fd_pr__res_high_po_1p41 1.41 1.89}
}
proc is_res {t} { return [info exists ::RK($t)] }

proc dev_h {d} {
  lassign $d name t w l nf nets
  if {[is_res $t]} { return [expr {$l + 5.3}] }
  lassign $::K($t) pc gg gb ext
  set sh [expr {[one_side $t $l $nf] ? $::SHIFT($t) : 0}]
  return [expr {$w + 2 * $ext - 2 * $sh}]
}
proc dev_w {d} {
  lassign $d name t w l nf nets
  if {[is_res $t]} { return [expr {$nf * [lindex $::RK($t) 2] + 0.65}] }
  lassign $::K($t) pc gg gb ext hw
  return [expr {$nf * max($l + $pc, 0.48) + 2 * $hw}]
}

# --- a MOSFET: gencell, gate strap, S/D and guard taps to metal2 rows
# nets: G D S B; opts sb: source to guard in local interconnect (w < 1);
# opts strips {n0 n1 ...}: one net a diffusion strip (mirror rows, where
# fingers sharing a source strip belong to different outputs)
proc fet {name t w l nf cx cy nets {opts {}}} {
  lassign $::K($t) pc gg gb ext
  set pitch [expr {max($l + $pc, 0.48)}]
  set one [one_side $t $l $nf]
  place $name $::GEN($t) $cx $cy [list w $w l $l nf $nf m 1 viagt 100 topc 1 \
    botc [expr {!$one}] viasrc 100 viadrn 100]
  if {$one} { set cy [expr {$cy - $::SHIFT($t)}] }
  array set N $nets
  set rows {}
  # gate straps; vias on the strap itself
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
  set i [lsearch -exact $opts strips]
  if {$i >= 0} {
    # one metal2 row a net, 0.55 apart about the middle
    set strips [lindex $opts [expr {$i + 1}]]
    if {[llength $strips] != $nf + 1} { error "$name: [llength $strips] strips for $nf fingers" }
    set nets_s {}
    foreach n $strips { if {[lsearch -exact $nets_s $n] < 0} { lappend nets_s $n } }
    set k [llength $nets_s]
    set j 0
    foreach n $nets_s {
      set Y($n) [expr {$cy + ($j - ($k - 1) / 2.0) * 0.55}]
      lappend rows $n $Y($n)
      incr j
    }
    for {set s 0} {$s <= $nf} {incr s} {
      via1 [expr {$cx + ($s - $nf / 2.0) * $pitch}] $Y([lindex $strips $s])
    }
    return $rows
  }
  # source (even strips) and drain (odd strips)
  set sb [expr {[lsearch $opts sb] >= 0}]
  set off [expr {$w / 4.0}]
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

# --- a high-po resistor array: nx bars of l in series, ends A and B;
# taps {k net}: the link after bar k (from 0) brought out as net
proc res {name t l nx cx cy a b {taps {}}} {
  lassign $::RK($t) gen w pitch
  place $name $gen $cx $cy [list w $w l $l nx $nx]
  set yt [expr {$cy + $l / 2.0 + 1.0}]
  set yb [expr {$cy - $l / 2.0 - 1.0}]
  set xk {}
  for {set k 0} {$k < $nx} {incr k} { lappend xk [expr {$cx + ($k - ($nx - 1) / 2.0) * $pitch}] }
  for {set k 0} {$k < $nx - 1} {incr k} {
    set y [expr {$k % 2 ? $yt : $yb}]
    rect metal1 [lindex $xk $k] [expr {$y - 0.2}] [lindex $xk [expr {$k + 1}]] [expr {$y + 0.2}]
  }
  via1 [lindex $xk 0] [expr {$yt + 0.5}]
  set ye [expr {($nx % 2) ? $yb - 0.5 : $yt - 0.5}]
  via1 [lindex $xk end] $ye
  set rows [list $a [expr {$yt + 0.5}] $b $ye]
  foreach {k n} $taps {
    set y [expr {$k % 2 ? $yt : $yb}]
    via1 [expr {([lindex $xk $k] + [lindex $xk [expr {$k + 1}]]) / 2.0}] $y
    lappend rows $n $y
  }
  return $rows
}

proc mim {name s cx cy} {
  place $name sky130_fd_pr__cap_mim_m3_1 $cx $cy [list w $s l $s]
}

# --- columns (layout/vco.tcl) -----------------------------------------------
# col NAME X {devices bottom to top}; a device: {name type w l nf nets opts}
set cols {}
set gap 1.4
set track_pitch 0.7
proc col {cname x devs {mims {}} {order {}}} {
  global COL
  set rest {}
  set width 0
  foreach d $devs {
    lassign $d name t w l nf nets opts
    set ns {}
    foreach {p n} $nets { lappend ns $n }
    set i [lsearch -exact $opts strips]
    if {$i >= 0} { set ns [concat $ns [lindex $opts [expr {$i + 1}]]] }
    if {[is_res $t]} { foreach {k n} $opts { lappend ns $n } }
    foreach n $ns {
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
    if {$prev eq $t && $t eq "p"} { set g -0.02 }
    if {$prev eq $t && $t eq "n"} { set g 0.1 }
    if {[is_res $t] || [is_res $prev]} { set g $::gap }
    if {$prev ne ""} { set y [expr {$y + $g}] }
    set h [dev_h $d]
    set dy [expr {round(($y + $h / 2.0) * 100) / 100.0}]
    array unset N; array set N $nets
    if {[is_res $t]} {
      set rows [res $name $t $l $nf $cx $dy $N(A) $N(B) $opts]
    } else {
      set rows [fet $name $t $w $l $nf $cx $dy $nets $opts]
    }
    if {[info exists ::env(BIAS_DEBUG)]} { puts "DEV $name $cx $dy" }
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
  # MIM: top plate by a metal4 stub from its track, bottom plate on its track;
# inside the column when these are its first two tracks
  set ytr [expr {$y + 0.4}]
  set y [expr {$y + 2.4}]  ;# 1.34 from the plate (capm.11)
  foreach m $COL($cname,mims) {
    lassign $m name s top bot
    set mx [expr {[track_x $cname $top] + $s / 2.0 - 0.9}]
    set my [expr {$y + $s / 2.0 + 0.2}]
    mim $name $s $mx $my
    set tx [track_x $cname $top]
    lappend TR($cname,$top) $ytr
    via3 $tx $ytr
    rect metal4 [expr {$tx - 0.17}] [expr {$ytr - 0.17}] [expr {$tx + 0.17}] [expr {$my - $s / 2.0 + 1.0}]
    lappend TR($cname,$bot) [expr {$y + 0.5}]
    set y [expr {$my + $s / 2.0 + 0.2 + 1.4}]
  }
  set COL($cname,top) $y
  if {[info exists ::env(BIAS_DEBUG)]} { puts "COL $cname $x $W $y" }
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
      if {[info exists ::env(BIAS_DEBUG)]} { puts "TRACK $c $n $tx [lindex $ys 0] [lindex $ys end]" }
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
proc row4 {net y cnames {hw 0.17}} {
  global TR
  set xs {}
  foreach c $cnames {
    set tx [track_x $c $net]
    lappend xs $tx
    lappend TR($c,$net) $y
    via3 $tx $y
  }
  set xs [lsort -real $xs]
  set xa [expr {[lindex $xs 0] - 0.17}]
  set xe [expr {[lindex $xs end] + 0.17}]
  crect metal4 [expr {($xa + $xe) / 2.0}] $y [expr {($xe - $xa) / 2.0}] $hw
}

# --- the columns -----------------------------------------------------------
# {name type w_finger l fingers {terminal net ...} opts}; fingers in parallel
# stand for the schematic's m at its unit width (5 um PMOS units, 4 um M1/M2)
set x 0
set cg 2.6  ;# between columns: wells and guards

# enable and start-up: the small devices together, away from the mirrors;
# w under 1 um: source to guard in li (no room for two metal2 rows)
set x [col sw $x {
  {XEn    n 0.5  0.15 1 {G EN D enb S VSS B VSS} sb}
  {XMoff2 n 1    0.15 1 {G enb D vbn S VSS B VSS}}
  {XMoff3 n 0.42 0.15 1 {G enb D x S VSS B VSS} sb}
  {XMs    n 0.42 1    1 {G x D vbp S VSS B VSS} sb}
  {XEp    p 1    0.15 1 {G EN D enb S VDD B VDD}}
  {XMoff1 p 1    0.15 1 {G EN D vbp S VDD B VDD}}
  {XMoff4 p 1    0.15 1 {G EN D vgr S VDD B VDD}}
  {XMpu   p 0.42 8    1 {G enb D x S VDD B VDD} sb}
}]
# beta-multiplier core: Rs under M2 (short nrs); M2 split 2-1-2 about M1
# (common centroid in y: the ratio K sets the current); Mx on vbn below;
# the ten vbp units in one row of fingers, M3 (diode) in the middle strip,
# M4 beside it, the outputs outside (one diffusion: no edge mismatch)
set x [col core [expr {$x + $cg}] {
  {XRs  r141 1.41 17.37 2 {A nrs B VSS}}
  {XMx  n 1 2 1 {G vbn D x S VSS B VSS}}
  {XM2a n 4 2 2 {G vbn D vbp S nrs B VSS}}
  {XM1  n 4 2 1 {G vbn D vbn S VSS B VSS}}
  {XM2b n 4 2 2 {G vbn D vbp S nrs B VSS}}
  {XMP  p 5 1 10 {G vbp B VDD} {strips {VDD IB_CP VDD vbn VDD vbp VDD IB_VCO VDD IB_CMP VDD}}}
}]
# V/R OTA: tail under the pair; the pair split A-BB-A (common centroid in
# y, one finger width); the load pair as two fingers on one source strip;
# the 17 vgr units in one row, Mr's four in the middle strips; the tap
# filter MIM on top, at the pair's input it filters
set x [col ota [expr {$x + $cg}] {
  {XMt   n 2 2 1 {G vbn D ntail S VSS B VSS}}
  {XMi1a n 5 2 1 {G va D no1 S ntail B VSS}}
  {XMi2  n 5 2 2 {G vtap D vgr S ntail B VSS}}
  {XMi1b n 5 2 1 {G va D no1 S ntail B VSS}}
  {XMl   p 5 1 2 {G no1 B VDD} {strips {no1 VDD vgr}}}
  {XMR   p 5 1 17 {G vgr B VDD} {strips {IR_CP VDD IR_VCO VDD IR_VCO VDD IR_VCO VDD va VDD va VDD IR_VCO VDD IR_CP VDD IR_CP VDD}}}
} {
  {XCf 20 vtap VSS}
} {VSS vtap *}]
# R_R: nine bars in series; the Miller MIM above it, next to Rz
set x [col rr [expr {$x + $cg}] {
  {XRR r141 1.41 42.19 9 {A va B VSS}}
} {
  {XCc 14 vz vgr}
} {vgr vz *}]
# Rz: one 127.38 um bar (one device in the schematic)
set x [col rz [expr {$x + $cg}] {
  {XRz r141 1.41 127.38 1 {A va B vz}}
}]
# V/R ladder: twelve equal bars in one array (alpha = 1/2 by count), its
# switches at its ends
set x [col rl [expr {$x + $cg}] {
  {XMlb n 2 0.15 1 {G EN D lb S VSS B VSS}}
  {XRL r69 0.69 60 12 {A lt B lb} {5 vtap}}
  {XMlt p 4 0.15 1 {G enb D lt S VDD B VDD}}
}]

# --- draw ------------------------------------------------------------------
foreach c $cols { draw_col $c 0 }

# channel below the columns: one metal4 row a shared net
set shared {}
foreach c $cols {
  foreach n $COL($c,tracks) {
    lappend where($n) $c
    if {[llength $where($n)] == 2} { lappend shared $n }
  }
}
set yc -2.0
foreach n $shared {
  set hw [expr {$n eq "VDD" || $n eq "VSS" ? 0.6 : 0.17}]
  set yc [expr {$yc - $hw - 0.35}]
  row4 $n $yc $where($n) $hw
  set yc [expr {$yc - $hw}]
}

draw_tracks

# --- ports: labels on the tracks ------------------------------------------
set pi 0
foreach n {VDD VSS EN IB_CMP IB_CP IB_VCO IR_CP IR_VCO} {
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
gds write bias.gds
puts "bias: bbox [box values]"
quit -noprompt
