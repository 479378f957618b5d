# ----------------------------------------------------------------------------
# vco_bank.tcl  Band bank, gate drivers and plate bias layout
# ----------------------------------------------------------------------------
# Cell vco_bankblk: origin at the lower left corner, outline 167.0 x 37.0 um.
#
#   pin    layer   edge     centre (x, y) um           width
#   VDD    met1    west     (0.15, 9.7)                rail 0.8, full width
#   VSS    met1    west     (0.15, 0.9)                rail 0.8, full width
#   vbp    met3    east     (166.85, 7.615)            0.34
#   na     met4    top      (8.25, 36.85)              0.5
#   nb     met4    top      (5.75, 36.85)              0.5
#   nc     met4    top      (3.25, 36.85)              0.5
#   Tk     met2    bottom   (7.7 + 5.0 (k - 1), 0.13)  0.26, k = 1 .. 31
#
# VDD and VSS rails run from edge to edge, the other VSS rails join them on
# met2 at x = 1.0.  Every MIM edge lies 1.34 um or more inside the outline
# (capm.11), so met3 outside the cell needs no extra keep-out.
#
# Stand-alone build, checks and extraction into build/layout/:
#   VCO_BANK_ALONE=1 magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco_bank.tcl

namespace eval vco_bank {
    # columns: one bank unit of each bank and one driver per column
    variable pitch    5.0   ;# 3.35 MIM + 0.2 plate rim + 1.34 capm.11, rounded
    variable x1      10.0   ;# column 1, west of it the nb and nc risers
    variable ncol    31
    variable east   167.0   ;# XMK and the vbp pin east of column 31
    variable top     37.0   ;# 1.5 um above the top row's MIM edge

    # driver band rows (y of lower edges)
    variable rail0    0.5   ;# VSS, sources of the replica
    variable kd_db    1.8   ;# replica diffusion, w 4 along x
    variable vk_lo    2.96  ;# vk strap over the replica gate pads
    variable rail1    3.8   ;# VSS, first inverter sources
    variable vk3_lo   5.0   ;# vk rail on met3, second inverter sources
    variable dn_db    5.1   ;# driver NMOS diffusion, w 0.42
    variable dp_org   8.175 ;# driver PMOS origin, flipped: gate pads face down
    variable vdd_lo   9.3
    variable nw_lo    7.0
    variable nw_hi   10.6

    # bank rows, c nearest the drivers; 8.5 um a row fits the 5.5 um switch
    variable bank_y0  {c 11.5 b 20.0 a 28.5}
    variable trunk_x0 {a 8.0 b 5.5 c 3.0}

    # switch widths, units 1 .. 31
    variable sw_w {5.5 4.61 3.78 3.07 2.34 1.62 0.88 0.93 0.96 1 1.05 1.09
        1.15 1.2 1.26 1.32 1.37 1.44 1.5 1.57 1.65 1.71 1.78 1.85 1.94
        2.03 2.11 2.21 2.3 2.4 2.52}
    # MIM unit sides, units 1 .. 31
    variable cap_s {2 2 2 2 2 2 2 2.06 2.08 2.13 2.18 2.22 2.28 2.33 2.38
        2.43 2.48 2.54 2.59 2.65 2.72 2.77 2.82 2.88 2.94 3.01 3.07 3.14
        3.21 3.27 3.35}

    # pins, drawn last in port order
    variable pins {}
}

# ----------------------------------------------------------------------------
# drawing primitives
# ----------------------------------------------------------------------------

proc vco_bank::um {v} {
    return [format "%.3fum" $v]
}

proc vco_bank::rect {layer xa ya xb yb} {
    box values [um $xa] [um $ya] [um $xb] [um $yb]
    paint $layer
}

# via1 centred at (x, y), metal1 grown along y or x
proc vco_bank::via1 {x y {dir y}} {
    set h 0.13
    set gx [expr {$dir eq "x" ? 0.05 : 0.0}]
    set gy [expr {$dir eq "x" ? 0.0 : 0.06}]
    rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect m1 [expr {$x - $h - $gx}] [expr {$y - $h - $gy}] [expr {$x + $h + $gx}] [expr {$y + $h + $gy}]
    rect m2 [expr {$x - $h}] [expr {$y - $h - 0.06}] [expr {$x + $h}] [expr {$y + $h + 0.06}]
}

# via2 centred at (x, y)
proc vco_bank::via2 {x y} {
    set h 0.14
    rect via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect m2 [expr {$x - $h}] [expr {$y - $h - 0.05}] [expr {$x + $h}] [expr {$y + $h + 0.05}]
    rect m3 [expr {$x - $h - 0.05}] [expr {$y - $h}] [expr {$x + $h + 0.05}] [expr {$y + $h}]
}

# substrate or well tap strip along x, centred on y
proc vco_bank::tap {kind xa xb y} {
    if {$kind eq "p"} {set c psc; set d psd} else {set c nsc; set d nsd}
    rect $c $xa [expr {$y - 0.085}] $xb [expr {$y + 0.085}]
    rect li [expr {$xa - 0.08}] [expr {$y - 0.085}] [expr {$xb + 0.08}] [expr {$y + 0.085}]
    rect $d [expr {$xa - 0.12}] [expr {$y - 0.085}] [expr {$xb + 0.12}] [expr {$y + 0.085}]
    rect mcon $xa [expr {$y - 0.085}] $xb [expr {$y + 0.085}]
}

# horizontal rail of metal1, its tap strip 1 um inside the ends
proc vco_bank::rail {kind xa xb ylo} {
    rect m1 $xa $ylo $xb [expr {$ylo + 0.8}]
    tap $kind [expr {$xa + 1.0}] [expr {$xb - 1.0}] [expr {$ylo + 0.4}]
}

proc vco_bank::place {cell orient x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    return [getcell $cell $orient child 0 0]
}

proc vco_bank::pin {name layer xa ya xb yb} {
    variable pins
    dict set pins $name [list $layer $xa $ya $xb $yb]
}

proc vco_bank::ports {} {
    variable pins
    set order {VDD VSS vbp na nb nc}
    for {set k 1} {$k <= 31} {incr k} {lappend order T$k}
    set index 1
    foreach name $order {
        lassign [dict get $pins $name] layer xa ya xb yb
        box values [um $xa] [um $ya] [um $xb] [um $yb]
        label $name c $layer
        port make $index
        incr index
    }
}

# kit device cells, one per size
proc vco_bank::nfet {w} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w $w l 0.15 nf 1 guard 0 topc 1 botc 0]
}

proc vco_bank::pfet {w} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w $w l 0.15 nf 1 guard 0 topc 1 botc 0]
}

proc vco_bank::mim {s} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $s l $s]
}

proc vco_bank::colx {k} {
    variable x1
    variable pitch
    return [expr {$x1 + ($k - 1) * $pitch}]
}

# ----------------------------------------------------------------------------
# plate bias replica: 30 diodes of w 4, one a column in columns 1 .. 30
# ----------------------------------------------------------------------------
# Each unit lies turned, its width along x and its gate pad east of it:
# the lower strip is the source, on metal1 down into rail 0; the upper strip
# and the gate pad join one metal1 plate up into the vk strap (a diode).

proc vco_bank::replica {} {
    variable rail0
    variable kd_db
    variable vk_lo
    set cell [nfet 4]
    set oy [expr {$kd_db + 0.365}]   ;# turned cell: diffusion 0.73 high
    for {set k 1} {$k <= 30} {incr k} {
        set ox [colx $k]
        place $cell 90 $ox $oy
        # source: lower strip to rail 0
        rect m1 [expr {$ox - 2.155}] [expr {$rail0 + 0.4}] [expr {$ox + 1.845}] [expr {$oy - 0.105}]
        # drain and gate pad to the vk strap
        rect m1 [expr {$ox - 2.155}] [expr {$oy + 0.105}] [expr {$ox + 2.235}] $vk_lo
    }
    rect m1 [expr {[colx 1] - 3.2}] $vk_lo [expr {[colx 30] + 2.235}] [expr {$vk_lo + 0.34}]
}

# ----------------------------------------------------------------------------
# gate drivers: T -> tb -> g, the second NMOS source on vk
# ----------------------------------------------------------------------------

proc vco_bank::driver {k} {
    variable dn_db
    variable dp_org
    variable rail1
    variable vdd_lo
    variable vk3_lo
    set cx [colx $k]
    set n [nfet 0.42]
    set p [pfet 0.84]

    # devices: A at cx - 1.5, B at cx + 0.5
    set ony [expr {$dn_db + 0.21 + 0.155}]
    foreach ox [list [expr {$cx - 1.5}] [expr {$cx + 0.5}]] {
        place $n 0 $ox $ony
        place $p v $ox $dp_org
    }
    set ndt [expr {$dn_db + 0.42}]
    set pdb [expr {$dp_org - 0.24}]
    set pdt [expr {$dp_org + 0.6}]
    set gy  6.55

    # sources
    rect m1 [expr {$cx - 1.835}] [expr {$rail1 + 0.4}] [expr {$cx - 1.605}] $dn_db
    rect m1 [expr {$cx - 1.835}] $pdt [expr {$cx - 1.605}] [expr {$vdd_lo + 0.4}]
    rect m1 [expr {$cx + 0.165}] $pdt [expr {$cx + 0.395}] [expr {$vdd_lo + 0.4}]
    via1 [expr {$cx + 0.28}] [expr {$dn_db + 0.21}]
    via2 [expr {$cx + 0.28}] [expr {$dn_db + 0.21}]

    # input T on met2 from the bottom edge
    set tx [expr {$cx - 2.3}]
    rect m2 [expr {$tx - 0.13}] 0 [expr {$tx + 0.13}] [expr {$gy + 0.19}]
    via1 $tx $gy
    rect m1 [expr {$tx - 0.13}] [expr {$gy - 0.13}] [expr {$cx - 1.355}] [expr {$gy + 0.13}]
    pin T$k m2 [expr {$tx - 0.13}] 0 [expr {$tx + 0.13}] 0.26

    # first inverter gate and drain (tb)
    rect m1 [expr {$cx - 1.645}] [expr {$ndt + 0.16}] [expr {$cx - 1.355}] [expr {$pdb - 0.205}]
    via1 [expr {$cx - 1.28}] [expr {$dn_db + 0.21}]
    via1 [expr {$cx - 1.28}] [expr {$pdb + 0.195}]
    rect m2 [expr {$cx - 1.41}] [expr {$dn_db + 0.02}] [expr {$cx - 1.15}] [expr {$pdb + 0.385}]
    rect m2 [expr {$cx - 1.41}] [expr {$gy - 0.13}] [expr {$cx - 0.07}] [expr {$gy + 0.13}]
    via1 [expr {$cx - 0.2}] $gy

    # second inverter gate, drain (g) up to the banks
    rect m1 [expr {$cx + 0.355}] [expr {$ndt + 0.16}] [expr {$cx + 0.645}] [expr {$pdb - 0.205}]
    rect m1 [expr {$cx - 0.33}] [expr {$gy - 0.13}] [expr {$cx + 0.645}] [expr {$gy + 0.13}]
    via1 [expr {$cx + 0.72}] [expr {$dn_db + 0.21}]
    via1 [expr {$cx + 0.72}] [expr {$pdb + 0.195}]
}

# ----------------------------------------------------------------------------
# one bank row: 31 switches on a VSS rail, 31 MIM units, one met4 trunk
# ----------------------------------------------------------------------------
# The MIM top plate (first terminal) is the ring node; the met3 bottom plate
# is the switch drain b.  Units sit with their top edges on one line, turned
# so that the kit's bottom-plate contact points down at the switch.

proc vco_bank::bank {row} {
    variable bank_y0
    variable trunk_x0
    variable sw_w
    variable cap_s
    variable east
    variable ncol
    set y0 [dict get $bank_y0 $row]
    set ytop [expr {$y0 + 7.0}]
    set db [expr {$y0 + 1.0}]
    rail p 0.4 $east $y0

    for {set k 1} {$k <= $ncol} {incr k} {
        set cx [colx $k]
        set w [lindex $sw_w [expr {$k - 1}]]
        set s [lindex $cap_s [expr {$k - 1}]]
        set dt [expr {$db + $w}]

        # switch: source down, drain via up to the plate, gate right to g
        place [nfet $w] 0 [expr {$cx - 0.6}] [expr {$db + $w / 2.0 + 0.155}]
        rect m1 [expr {$cx - 0.935}] [expr {$y0 + 0.4}] [expr {$cx - 0.705}] $db
        via1 [expr {$cx - 0.38}] [expr {$db + 0.19}]
        set yv [expr {$ytop - $s - 0.81}]
        rect m2 [expr {$cx - 0.51}] [expr {$db + 0.0}] [expr {$cx - 0.25}] [expr {$yv + 0.19}]
        via2 [expr {$cx - 0.38}] $yv
        rect m1 [expr {$cx - 0.745}] [expr {$dt + 0.16}] [expr {$cx + 0.85}] [expr {$dt + 0.42}]
        via1 [expr {$cx + 0.72}] [expr {$dt + 0.29}] x

        # MIM unit, top edge on ytop
        place [mim $s] 90 $cx [expr {$ytop - $s / 2.0 - 0.73}]
    }

    # trunk inside the top plates' edge: a wider one off the plates doubled
    # the coupling between neighbouring ring nodes
    set xw [dict get $trunk_x0 $row]
    rect m4 $xw [expr {$ytop - 0.6}] [expr {[colx $ncol] + 1.2}] [expr {$ytop - 0.2}]
    return $ytop
}

# ----------------------------------------------------------------------------
# whole block
# ----------------------------------------------------------------------------

proc vco_bankblk_draw {} {
    namespace eval vco_bank {
        # start from an empty cell
        load vco_bankblk
        select clear
        box values -10um -10um [um [expr {$east + 10}]] [um [expr {$top + 10}]]
        select area
        delete
        set pins {}

        # driver band rails
        rail p 0.0 $east $rail0
        rail p 0.4 $east $rail1
        rect nwell 0.5 $nw_lo [expr {$east - 0.5}] $nw_hi
        rail n 0.0 $east $vdd_lo

        replica
        for {set k 1} {$k <= $ncol} {incr k} {
            driver $k
        }

        # vk: replica strap to the met3 rail
        set xv [expr {[colx 1] - 3.0}]
        rect m3 [expr {$xv - 0.2}] $vk3_lo [expr {$east - 1.2}] [expr {$vk3_lo + 0.6}]
        via1 $xv [expr {$vk_lo + 0.17}]
        rect m2 [expr {$xv - 0.13}] [expr {$vk_lo + 0.0}] [expr {$xv + 0.13}] [expr {$vk3_lo + 0.5}]
        via2 $xv [expr {$vk3_lo + 0.3}]

        # plate bias source XMK, east end of the PMOS row
        set xk [expr {[colx $ncol] + 4.5}]
        set yk [expr {$dp_org - 0.21}]
        place [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
            w 0.42 l 0.7 nf 1 guard 0 topc 1 botc 0] v $xk $yk
        rect m1 [expr {$xk - 0.61}] [expr {$yk + 0.39}] [expr {$xk - 0.38}] [expr {$vdd_lo + 0.4}]
        via1 [expr {$xk + 0.495}] [expr {$yk + 0.16}]
        rect m2 [expr {$xk + 0.365}] [expr {$vk3_lo + 0.1}] [expr {$xk + 0.625}] [expr {$yk + 0.35}]
        via2 [expr {$xk + 0.495}] [expr {$vk3_lo + 0.3}]
        via1 [expr {$xk - 0.1}] [expr {$yk - 0.35}] x
        via2 [expr {$xk - 0.1}] [expr {$yk - 0.35}]
        rect m3 [expr {$xk - 0.29}] [expr {$yk - 0.52}] $east [expr {$yk - 0.18}]
        pin vbp m3 [expr {$east - 0.3}] [expr {$yk - 0.52}] $east [expr {$yk - 0.18}]

        # banks and their trunks to the top edge
        foreach row {c b a} {
            set yt [bank $row]
            set xw [dict get $trunk_x0 $row]
            rect m4 $xw [expr {$yt - 0.6}] [expr {$xw + 0.5}] $top
            pin n$row m4 $xw [expr {$top - 0.3}] [expr {$xw + 0.5}] $top
        }

        # g lines from the second inverter to the top bank
        set ga [expr {[dict get $bank_y0 a] + 1.0}]
        for {set k 1} {$k <= $ncol} {incr k} {
            set cx [colx $k]
            set w [lindex $sw_w [expr {$k - 1}]]
            rect m2 [expr {$cx + 0.59}] [expr {$dn_db + 0.02}] [expr {$cx + 0.85}] \
                [expr {$ga + $w + 0.48}]
        }

        # VSS rails joined on met2 at the west edge
        rect m2 0.6 $rail0 1.4 [expr {[dict get $bank_y0 a] + 0.8}]
        foreach y [list $rail0 $rail1 [dict get $bank_y0 c] [dict get $bank_y0 b] \
                [dict get $bank_y0 a]] {
            via1 1.0 [expr {$y + 0.4}]
        }

        pin VSS m1 0.0 $rail0 0.3 [expr {$rail0 + 0.8}]
        pin VDD m1 0.0 $vdd_lo 0.3 [expr {$vdd_lo + 0.8}]
        ports
    }
    select clear
    return vco_bankblk
}

# ----------------------------------------------------------------------------
# stand-alone build and checks
# ----------------------------------------------------------------------------

if {[info exists env(VCO_BANK_ALONE)]} {
    set out [file normalize build/layout]
    file mkdir $out
    cd $out
    drc off
    vco_bankblk_draw
    load vco_bankblk
    select top cell
    puts "bbox_um [lmap v [box values] {magic::i2u $v}]"
    writeall force
    drc style drc(full)
    drc on
    select top cell
    drc check
    drc catchup
    puts "drc_total [drc list count total]"
    set why [drc listall why]
    foreach {msg boxes} $why {
        puts "drc: [llength $boxes] x $msg : [lrange [lindex $boxes 0] 0 3]"
    }
    extract all
    ext2spice lvs
    ext2spice -o vco_bankblk.lvs.spice
    ext2spice cthresh 0
    ext2spice hierarchy off
    ext2spice -o vco_bankblk.cap.spice
    quit -noprompt
}
