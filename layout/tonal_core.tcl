# ==============================================================================
# tonal_core.tcl           TONAL core layout, drawn with the kit generators
# ==============================================================================

# The first box command must be this one, or the first gencell is lost.
box values 0 0 0 0
set top tonal_core
load $top
source layout/tonal_lib.tcl

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Bands from the bottom: amplifier (y 0 to 10.5), tail units and switch row
# (10.5 to 35), output devices and the Miller block (35 to 122.5). Ground and
# supply rise on Metal1 spines at the left and right edges, long nets on
# Metal4 trunks beside them.

set vss_x   0.55                 ;# Metal1 spines
set vdd_x   127.45
set vref_x  1.5                  ;# Metal4 trunks
set tail_x  2.5
set hs_x    3.5
set gate_x  124.5
set bal_x   91.0                 ;# bal rises beside the mirror, far from gate

# sizes from the schematic that the placement below follows: w l (fingers)
array set size {
    unit  {0.3 0.13}
    msrs  {1 0.13}
    inv   {0.15 0.13}
    invp  {0.15 0.5}
    mbc   {5 2 10}
    mi1p  {1 16}
    mbr1p {1 16}
    mqr   {1 32}
    mpr  {0.4 1}
    mv   {1 10}
    mcb  {0.5 1}
    mca  {2 1}
    mrp  {0.15 0.13}
    mrc  {1 12}
    mrd  {1 4}
    mpu  {1 1}
    crel 25.8
}


# ==============================================================================
# Amplifier band
# ==============================================================================

# ------------------------------------------------------------------------------
# Input quad: M1A M2A M2B M1B over M2A M1A M1B M2B
# ------------------------------------------------------------------------------
# Each row is one four-finger device whose strips read D S D S D, so both
# sides share the sources. Row 1 takes vfb on its outer fingers, row 2 on
# its inner ones; vref meets both rows on one bar between them.

set x_quad       14.0
set y_quad1      3.6
set y_quad2      7.7
set x_gate_riser 23.5            ;# Metal3 risers between quad and mirror
set x_mir_riser  24.5
set x_vfb        4.5

device quad1 $x_quad $y_quad1 sg13_lv_nmos w 2.5 l 2 nf 4 {*}$bare viagate 0
device quad2 $x_quad $y_quad2 sg13_lv_nmos w 2.5 l 2 nf 4 {*}$bare viagate 0

# strips: net and strap height for each row
set strips {-4.76 -2.38 0 2.38 4.76}
set row1 {mir tail gate tail mir}
set row2 {gate tail mir tail gate}
array set strap1 {mir -0.7 tail 0 gate 0.7}
array set strap2 {gate -0.7 tail 0 mir 0.7}
foreach offset $strips net1 $row1 net2 $row2 {
    set x [expr {$x_quad + $offset}]
    foreach y [list [expr {$y_quad1 + $strap1($net1)}] [expr {$y_quad2 + $strap2($net2)}]] {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
    }
}

# straps
hwire m2 [expr {$y_quad1 - 0.7}] [expr {$x_quad - 4.89}] [expr {$x_mir_riser + 0.145}]
hwire m2 $y_quad1                [expr {$tail_x - 0.145}] [expr {$x_quad + 2.51}]
hwire m2 [expr {$y_quad1 + 0.7}] [expr {$x_quad - 0.13}] [expr {$x_gate_riser + 0.145}]
hwire m2 [expr {$y_quad2 - 0.7}] [expr {$x_quad - 4.89}] [expr {$x_gate_riser + 0.145}]
hwire m2 $y_quad2                [expr {$tail_x - 0.145}] [expr {$x_quad + 2.51}]
hwire m2 [expr {$y_quad2 + 0.7}] [expr {$x_quad - 0.13}] [expr {$x_mir_riser + 0.145}]
via $tail_x $y_quad1 2 4
via $tail_x $y_quad2 2 4
foreach y [list [expr {$y_quad1 - 0.7}] [expr {$y_quad2 + 0.7}]] { via $x_mir_riser $y 2 3 }
foreach y [list [expr {$y_quad1 + 0.7}] [expr {$y_quad2 - 0.7}]] { via $x_gate_riser $y 2 3 }

# vref: inner fingers of row 1 from above, outer fingers of row 2 from below
set y_vref [expr {$y_quad1 + 2.05}]
rect m1 [expr {$x_quad - 0.3}] [expr {$y_quad1 + 1.39}] [expr {$x_quad + 0.3}] [expr {$y_quad1 + 1.55}]
rect m1 [expr {$x_quad - 0.15}] [expr {$y_quad1 + 1.39}] [expr {$x_quad + 0.15}] [expr {$y_vref + 0.145}]
via $x_quad $y_vref 1 2
foreach dx {-3.57 3.57} {
    set x [expr {$x_quad + $dx}]
    rect m1 [expr {$x - 0.15}] [expr {$y_vref - 0.145}] [expr {$x + 0.15}] [expr {$y_quad2 - 1.39}]
    via $x $y_vref 1 2
}
hwire m2 $y_vref [expr {$vref_x - 0.145}] [expr {$x_quad + 3.72}]
via $vref_x $y_vref 2 4

# vfb: outer fingers of row 1 from below, inner fingers of row 2 from above
set y_vfb1 [expr {$y_quad1 - 2.05}]
set y_vfb2 [expr {$y_quad2 + 2.05}]
foreach dx {-3.57 3.57} {
    set x [expr {$x_quad + $dx}]
    rect m1 [expr {$x - 0.15}] [expr {$y_vfb1 - 0.145}] [expr {$x + 0.15}] [expr {$y_quad1 - 1.39}]
    via $x $y_vfb1 1 2
}
rect m1 [expr {$x_quad - 0.3}] [expr {$y_quad2 + 1.39}] [expr {$x_quad + 0.3}] [expr {$y_quad2 + 1.55}]
rect m1 [expr {$x_quad - 0.15}] [expr {$y_quad2 + 1.39}] [expr {$x_quad + 0.15}] [expr {$y_vfb2 + 0.145}]
via $x_quad $y_vfb2 1 2
hwire m2 $y_vfb1 [expr {$x_vfb - 0.145}] [expr {$x_quad + 3.72}]
hwire m2 $y_vfb2 [expr {$x_vfb - 0.145}] [expr {$x_quad + 0.145}]
via $x_vfb $y_vfb1 2 3
via $x_vfb $y_vfb2 2 3
vwire m3 $x_vfb $y_vfb1 $y_vfb2

# end dummies, every terminal on the substrate rails below and above
set rail_quad1 [expr {$y_quad1 - 2.6}]
set rail_quad2 [expr {$y_quad2 + 2.6}]
tie psub $vss_x [expr {$x_quad + 8.95}] $rail_quad1
tie psub $vss_x [expr {$x_quad + 8.95}] $rail_quad2
foreach side {-1 1} {
    set x_dummy [expr {$x_quad + 6.75 * $side}]
    set name [expr {$side < 0 ? "qdl" : "qdr"}]
    device ${name}1 $x_dummy [expr {$y_quad1 + 0.095}] {*}$nmos w 2.5 l 2 {*}$bare
    device ${name}2 $x_dummy [expr {$y_quad2 - 0.095}] sg13_lv_nmos upsidedown \
        w 2.5 l 2 topc 1 botc 0 viagate 0 {*}$bare
    set outer  [expr {$x_dummy + 1.9 * $side}]
    set column [expr {$x_dummy + 1.75 * $side}]
    foreach dx {-1.19 1.19} {
        vwire m1 [expr {$x_dummy + $dx}] $rail_quad1 [expr {$y_quad1 - 1.0}] 0.26
        vwire m1 [expr {$x_dummy + $dx}] [expr {$y_quad2 + 1.0}] $rail_quad2 0.26
    }
    rect m1 [expr {min($outer, $x_dummy - 0.98)}] [expr {$y_quad1 + 1.39}] \
            [expr {max($outer, $x_dummy + 0.98)}] [expr {$y_quad1 + 1.69}]
    vwire m1 $column $rail_quad1 [expr {$y_quad1 + 1.69}]
    rect m1 [expr {min($outer, $x_dummy - 0.98)}] [expr {$y_quad2 - 1.69}] \
            [expr {max($outer, $x_dummy + 0.98)}] [expr {$y_quad2 - 1.39}]
    vwire m1 $column [expr {$y_quad2 - 1.69}] $rail_quad2
}

# ------------------------------------------------------------------------------
# Mirror row: M3 M4 M5 interdigitated, one n-well
# ------------------------------------------------------------------------------
# Fourteen fingers with sources on the odd strips; the end fingers are
# dummies. Drain groups read M3 M4 M5 M5 M4 M3 from left to right.

set x_mirror     57.5
set y_mirror     5.7
set y_mirror_tap [expr {$y_mirror - 1.97}]
device mirror $x_mirror $y_mirror {*}$pmos w 2.5 l 4 nf 14 {*}$bare

rect nwell [expr {$x_mirror - 31.7}] [expr {$y_mirror - 2.45}] \
           [expr {$x_mirror + 31.7}] [expr {$y_mirror + 1.5}]
tie ntap [expr {$x_mirror - 31.4}] [expr {$x_mirror + 31.4}] $y_mirror_tap
hwire m1 $y_mirror_tap [expr {$x_mirror + 31.4}] [expr {$vdd_x + 0.15}]

# mir runs between gate and bal
array set mirror_strap {gate 0.605 mir -0.095 bal -0.795}
set drains {2 mir 4 gate 6 bal 8 bal 10 gate 12 mir}
for {set k 0} {$k <= 14} {incr k} {
    set x [expr {$x_mirror - 30.66 + 4.38 * $k}]
    if {[dict exists $drains $k]} {
        set y [expr {$y_mirror + $mirror_strap([dict get $drains $k])}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
    } else {
        vwire m1 $x $y_mirror_tap [expr {$y_mirror - 1.0}] 0.26
    }
}
set strip2  [expr {$x_mirror - 30.66 + 4.38 * 2}]
set strip6  [expr {$x_mirror - 30.66 + 4.38 * 6}]
set strip12 [expr {$x_mirror - 30.66 + 4.38 * 12}]
hwire m2 [expr {$y_mirror + 0.605}] [expr {$x_gate_riser - 0.145}] [expr {$gate_x + 0.145}]
hwire m2 [expr {$y_mirror - 0.095}] [expr {$x_mir_riser - 0.145}] [expr {$strip12 + 0.13}]
hwire m2 [expr {$y_mirror - 0.795}] [expr {$strip6 - 0.13}] [expr {$bal_x + 0.145}]
via $x_gate_riser [expr {$y_mirror + 0.605}] 2 3
via $x_mir_riser [expr {$y_mirror - 0.095}] 2 3
via $gate_x [expr {$y_mirror + 0.605}] 2 4
via $bal_x  [expr {$y_mirror - 0.795}] 2 4
vwire m3 $x_mir_riser [expr {$y_quad1 - 0.7}] [expr {$y_quad2 + 0.7}]
vwire m3 $x_gate_riser [expr {$y_quad1 + 0.7}] [expr {$y_quad2 - 0.7}]

# shared gate bar, tied to the M3 drains; dummy gates go to the tap rail
set finger1  [expr {$x_mirror - 28.47 + 4.38}]
set finger12 [expr {$x_mirror - 28.47 + 4.38 * 12}]
rect m1 [expr {$finger1 - 1.98}]  [expr {$y_mirror + 1.295}] \
        [expr {$finger12 + 1.98}] [expr {$y_mirror + 1.595}]
foreach x [list $strip2 $strip12] {
    rect m1 [expr {$x - 0.13}] [expr {$y_mirror + 1.0}] [expr {$x + 0.13}] [expr {$y_mirror + 1.4}]
}
set strip0  [expr {$x_mirror - 30.66}]
set strip14 [expr {$x_mirror + 30.66}]
rect m1 [expr {$strip0 - 0.75}] [expr {$y_mirror + 1.295}] \
        [expr {$strip0 + 4.17}] [expr {$y_mirror + 1.595}]
vwire m1 [expr {$strip0 - 0.6}] $y_mirror_tap [expr {$y_mirror + 1.595}]
rect m1 [expr {$strip14 - 4.17}] [expr {$y_mirror + 1.295}] \
        [expr {$strip14 + 0.75}] [expr {$y_mirror + 1.595}]
vwire m1 [expr {$strip14 + 0.6}] $y_mirror_tap [expr {$y_mirror + 1.595}]

# ==============================================================================
# Tail band
# ==============================================================================

# ------------------------------------------------------------------------------
# Unit rows
# ------------------------------------------------------------------------------
# 1u/10u units at one pitch, all in one orientation: drain on the left strip,
# source on the right, a dummy at each end of a row. Each row has its
# substrate tie under it and its gate bar (ib) over it; drains and sources
# reach Metal3 tracks under the row.
#   H  tail, hs        L  tail, vss       D  ib diode        B1 B2  bal, bsink
#   Q1 to Q4  qd, stacked to vss          R  rsense          C  ctail
#   N  bn, the boost inverter's sink

set x_units 12.0
set pitch   11.6
set ib_x    17.8

# row origin, units, and the depth of each track under the origin
set rows {
    12.8 {H H H H H H H H}  {tail 1.0 hs 2.0}
    15.8 {H H H L D L H H}  {tail 1.0 hs 2.0}
    18.8 {H H H H L H H H}  {tail 1.0 hs 2.0}
    22.8 {B1 B2 Q1 Q2 Q3 Q4 H H}  {tail 1.0 bal 1.7 hs 2.4 qd 3.1}
    25.8 {R C C N}          {rsense 1.0 ctail 1.7 bn 1.0}
}
# drain and source of each kind; vss goes down to the tie on Metal1
array set terminal {
    H {tail hs}  L {tail vss}  D {ib vss}  B1 {bal bsink}  B2 {bsink vss}
    Q1 {qd qb1}  Q2 {qb1 qb2}  Q3 {qb2 qb3}  Q4 {qb3 vss}  R {rsense vss}  C {ctail vss}
    N {bn vss}
}
# where each track ends: Metal4 trunk or riser
array set riser [list tail $tail_x hs $hs_x bal $bal_x qd 45.0 rsense 49.0 ctail 47.5 bn 54.0]

set track_ys [dict create]
foreach {y units depths} $rows {
    array unset track
    foreach {net depth} $depths {
        set track($net) [expr {$y - $depth}]
        dict lappend track_ys $net $track($net)
    }
    set rail [expr {$y - 1.27}]
    set last [expr {[llength $units] + 1}]
    tie psub $vss_x [expr {$x_units + 9 * $pitch + 5.9}] $rail

    # dummies
    foreach column [list 0 $last] side {-1 1} {
        set x [expr {$x_units + $column * $pitch}]
        device dummy_[format %.0f [expr {$y * 10}]]_$column $x $y {*}$nmos w 1 l 10 {*}$bare
        vwire m1 [expr {$x - 5.19}] $rail [expr {$y - 0.4}] 0.26
        vwire m1 [expr {$x + 5.19}] $rail [expr {$y - 0.4}] 0.26
        rect m1 [expr {min($x + 5.9 * $side, $x - 4.98)}] [expr {$y + 0.545}] \
                [expr {max($x + 5.9 * $side, $x + 4.98)}] [expr {$y + 0.845}]
        vwire m1 [expr {$x + 5.75 * $side}] $rail [expr {$y + 0.845}]
    }

    # units
    set reach [dict create]
    for {set column 1} {$column < $last} {incr column} {
        set x [expr {$x_units + $column * $pitch}]
        set kind [lindex $units [expr {$column - 1}]]
        device unit_[format %.0f [expr {$y * 10}]]_$column $x $y {*}$nmos w 1 l 10
        lassign $terminal($kind) drain source
        foreach net [list $drain $source] x_strip [list [expr {$x - 5.19}] [expr {$x + 5.19}]] {
            switch $net {
                vss { vwire m1 $x_strip $rail [expr {$y - 0.4}] }
                ib  { vwire m1 $x_strip [expr {$y + 0.3}] [expr {$y + 0.845}] }
                bsink - qb1 - qb2 - qb3 {}
                default {
                    stub $x_strip [expr {$y - 0.5}] $track($net)
                    dict lappend reach $net $x_strip
                }
            }
        }
        if {$kind in {B1 Q1 Q2 Q3}} {
            rect m1 [expr {$x + 5.04}] [expr {$y - 0.25}] [expr {$x + $pitch - 5.04}] [expr {$y + 0.05}]
        }
    }

    # gate bar, tracks
    rect m1 [expr {$ib_x - 0.3}] [expr {$y + 0.545}] \
            [expr {$x_units + ($last - 1) * $pitch + 4.98}] [expr {$y + 0.845}]
    via $ib_x [expr {$y + 0.695}] 1 2
    dict for {net x_list} $reach {
        lappend x_list $riser($net)
        set x_list [lsort -real $x_list]
        hwire m3 $track($net) [expr {[lindex $x_list 0] - 0.145}] [expr {[lindex $x_list end] + 0.145}]
        via $riser($net) $track($net) 3 4
    }
}
vwire m2 $ib_x [expr {[lindex $rows 0] + 0.55}] [expr {[lindex $rows end-2] + 0.84}]

# ------------------------------------------------------------------------------
# Switch band
# ------------------------------------------------------------------------------
# MBC at the left end, then one row of small devices with every Activ bottom
# on one line. Sources on vss or vdd go down to the ties on Metal1. Other
# terminals rise on Metal2 to tracks over the row, and the tracks are given
# levels once every net in the band is known.

set y_switch_rail 27.15
set y_activ       27.8
set gap           1.2
set switch_gap    0.6
set switch_levels {28.9 29.45 30.0 30.55 31.1 31.65 32.2 32.75 33.3 33.85 34.4 34.95}
set switch_stubs  {}                 ;# Metal2 from (x, y) to the net's track
set switch_risers {}                 ;# Metal4 from (x, y) to the net's track
set switch_reach  [dict create]
set internal      {}                 ;# series nodes, joined on Metal1

# gate via beside a rising source; a narrow device's source strip sits
# further out, and so does its via
proc far_gate {x pad_top {out 0}} {
    set x_via [expr {$x + 0.76 + 2 * $out}]
    rect m1 [expr {$x - 0.13}] [expr {$pad_top - 0.16}] [expr {$x + 0.13}] [expr {$pad_top + 0.5}]
    rect m1 [expr {$x - 0.13}] [expr {$pad_top + 0.21}] [expr {$x_via + 0.145}] [expr {$pad_top + 0.5}]
    via $x_via [expr {$pad_top + 0.355}] 1 2
    return [list $x_via [expr {$pad_top + 0.355}]]
}

# MBC with a gate bar under its fingers, on the ib riser. tail and hb take
# alternate strips.
lassign $size(mbc) w l fingers
set step        [expr {$l + 0.38}]
set x_mbc       [expr {$ib_x + $step / 2.0}]
set y_mbc_activ 28.3
device mbc $x_mbc [expr {$y_mbc_activ + $w / 2.0 - 0.095}] sg13_lv_nmos upsidedown \
    w $w l $l nf $fingers topc 1 botc 0 viagate 0 {*}$bare
for {set k 0} {$k <= $fingers} {incr k} {
    set x [expr {$x_mbc + ($k - $fingers / 2.0) * $step}]
    set y [expr {$y_mbc_activ + 0.4}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
    vwire m2 $x [expr {$y - 0.145}] [expr {$y_mbc_activ + $w - 0.2}] 0.26
    lappend switch_stubs [list [expr {$k % 2 ? "hb" : "tail"}] $x $y]
}
set bar_end [expr {($fingers - 1) / 2.0 * $step + $l / 2.0 - 0.02}]
rect m1 [expr {$x_mbc - $bar_end}] [expr {$y_mbc_activ - 0.44}] \
        [expr {$x_mbc + $bar_end}] [expr {$y_mbc_activ - 0.14}]
via $ib_x [expr {$y_mbc_activ - 0.29}] 1 2
vwire m2 $ib_x [expr {[lindex $rows end-2] + 0.5}] [expr {$y_mbc_activ - 0.14}]

# A source is on the rail, joined to the next drain on Metal1, or on a track.
# MASB, MAS and MQ3 are copies in one orientation, and the translinear loop
# MQ3 MQ4 MQ2 MAD follows them.
set small {
    msrs  nmos msrs hbs      burst_on rail
    msbb  nmos unit hb       boost    hbs
    masb5 nmos unit hb       qd       hbs
    masb4 nmos unit hb       qd       hbs
    masb3 nmos unit hb       qd       hbs
    masb2 nmos unit hb       qd       hbs
    masb1 nmos unit hb       qd       hbs
    masb0 nmos unit hb       qd       hbs
    mkhb  nmos unit hb       burst_b  tail
    mkhbs nmos unit hbs      burst_b  tail
    mas3  nmos unit hs       qd       ha
    mas2  nmos unit hs       qd       ha
    mas1  nmos unit hs       qd       ha
    mas0  nmos unit hs       qd       ha
    mq3   nmos unit qd       qd       rail
    mq4   nmos unit qs       qc       qd
    mq2   nmos unit qc       qc       join
    mad   nmos unit ad       ad       rail
    msr   nmos unit ha       range_on rail
    msrh  nmos unit ha       burst_on rail
    mkha1 nmos unit ha       burst_b  hm
    mkha2 nmos unit hm       range_b  tail
    mkha3 nmos inv  hm       burst_on tail
    msb   nmos unit hs       boost    rail
    mi1n  nmos inv  range_b  range_hi rst
    mi1s  nmos inv  rst      range_hi rail
    mkr   nmos inv  rst      range_b  rail
    mi2n  nmos inv  range_on range_b  rail
    mbr1n nmos inv  burst_b  burst    bst
    mbr1s nmos inv  bst      burst    rail
    mkb   nmos inv  bst      burst_b  rail
    mbr2n nmos inv  burst_on burst_b  rail
    mbn   nmos inv  boost    bal      bn
    mkqs1 nmos inv  qs       burst_b  qsm
    mkqs2 nmos inv  qsm      range_b  rail
    mkqs3 nmos inv  qsm      burst_on rail
    mi2p  pmos invp range_on range_b  rail
    mbr2p pmos invp burst_on burst_b  rail
    mqsh  pmos invp qs       range_b  rail
    mqsb  pmos invp qs       burst_b  rail
    mbp   pmos inv  boost    bal      rail
    mpr   pmos mpr  ad       gate     rail
}
set edge   [expr {$x_mbc + $fingers / 2.0 * $step + 0.6 + $switch_gap}]
set joined 0
foreach {name type kind drain gate source} $small {
    lassign $size($kind) w l
    set out  [expr {$w < 0.3 ? 0.03 : 0.0}]
    set half [expr {$l / 2.0 + 0.34 + $out}]
    if {$type eq "pmos" && ![info exists switch_well_left]} {
        set switch_well_left [expr {$edge + 0.3}]
        set edge [expr {$switch_well_left + 0.61}]
    }
    set x [expr {$edge + $half}]
    set options [expr {$source in {rail join} ? {viasrc 0} : {}}]
    if {$drain in $internal} {lappend options viadrn 0}
    set pins [mos $name $x $y_activ $type $w $l {*}$options]
    set drain_x [dict get $pins drain_x]
    if {$joined} {
        rect m1 $join_from [expr {$y_activ - 0.13}] [expr {$drain_x + 0.15}] [expr {$y_activ + 0.17}]
    }
    if {$drain ni $internal} {
        lappend switch_stubs [list $drain $drain_x [dict get $pins drain_y]]
    }
    set joined 0
    set pad_top [dict get $pins pad_top]
    switch $source {
        rail {
            rect m1 [dict get $pins source_left]  [expr {$y_switch_rail - 0.1}] \
                    [dict get $pins source_right] [expr {[dict get $pins source_bottom] + 0.1}]
            if {$l >= 1} {
                set gate_pin [wide_gate $x $pad_top]
            } else {
                set gate_pin [small_gate $x $pad_top]
            }
        }
        join {
            set joined 1
            set join_from [dict get $pins source_left]
            set gate_pin [small_gate $x $pad_top]
        }
        default {
            set source_x [expr {$x + $l / 2.0 + 0.19 + $out}]
            if {$w < 0.5} {
                rect m1 [expr {$source_x - 0.15}] [expr {$y_activ - 0.13}] \
                        [expr {$source_x + 0.15}] [expr {$y_activ + 0.17}]
            }
            lappend switch_stubs [list $source $source_x [dict get $pins drain_y]]
            if {$l >= 1} {
                set gate_pin [wide_gate $x $pad_top]
            } else {
                set gate_pin [far_gate $x $pad_top $out]
            }
        }
    }
    lassign $gate_pin x_gate y_gate
    lappend switch_stubs [list $gate $x_gate $y_gate]
    set edge [expr {max($x + $half, $x_gate + 0.145) + $switch_gap}]
}
set switch_well_right [expr {$edge - $switch_gap + 0.61}]

# The generator's gate pad on a 0.15u/0.5u pmos ends 0.15 um from the raised
# drain strip's corner. Its outer Metal1 beside the contact is cut back in
# the shared child, which leaves 0.18 um.
load [instance list celldef mi2p]
box values -0.23 0.125 -0.18 0.285
erase m1
load $top
tie psub $vss_x [expr {$switch_well_left - 0.8}] $y_switch_rail
rect nwell $switch_well_left 26.67 $switch_well_right 28.6
tie ntap [expr {$switch_well_left + 0.3}] [expr {$switch_well_right - 0.3}] $y_switch_rail
hwire m1 $y_switch_rail [expr {$switch_well_right - 0.3}] [expr {$vdd_x + 0.15}]

# ==============================================================================
# Output band
# ==============================================================================

set y_out_rail  35.2
set y_out_activ [expr {$y_out_rail + 0.75}]
set output_tracks {vref 53.0 release 53.7 rsense 54.4 ctail 55.1 gate 55.8}
set output_reach [dict create]

# ------------------------------------------------------------------------------
# Release capacitor
# ------------------------------------------------------------------------------
# Its top plate comes down through TopVia1 just right of the bottom plate.

set plate     [expr {$size(crel) / 2.0 + 0.6}]
set x_crel    [expr {6.25 + $plate}]
set x_landing [expr {$x_crel + $plate + 1.15}]
set crel_top  [expr {$y_out_activ + 2 * $plate}]
device crel $x_crel [expr {$y_out_activ + $plate}] cap_cmim w $size(crel) l $size(crel)
rect m5 0.3 [expr {$y_out_rail + 1.2}] 6.5 [expr {$y_out_rail + 1.8}]
via 0.6 [expr {$y_out_rail + 1.5}] 1 5
set y_release [dict get $output_tracks release]
rect m6 [expr {$x_crel + $plate - 1.75}] [expr {$y_release - 0.82}] \
        [expr {$x_landing + 0.82}]       [expr {$y_release + 0.82}]
via $x_landing $y_release 3 5
topvia $x_landing $y_release
dict lappend output_reach release $x_landing

# ------------------------------------------------------------------------------
# Supply detector: MV1 to MV4, each in its own well
# ------------------------------------------------------------------------------
# Alternate devices are mirrored, so each drain sits over the next source and
# one Metal2 riser joins them.

lassign $size(mv) w l
set half [expr {$l / 2.0}]
set x_mv [expr {$x_landing + 1.2 + $half + 1.0}]
set y_mv {50.8 46.4 42.0 37.6}
foreach name {mv1 mv2 mv3 mv4} y $y_mv flip {{} sideways {} sideways} {
    device $name $x_mv $y sg13_lv_pmos {*}$flip w $w l $l topc 1 botc 0 viagate 0 viasrc 0
    rect nwell [expr {$x_mv - $half - 1.0}] [expr {$y - 1.75}] \
               [expr {$x_mv + $half + 1.0}] [expr {$y + 0.75}]
    tie ntap [expr {$x_mv - $half - 0.5}] [expr {$x_mv + $half + 0.5}] [expr {$y - 1.27}]
    set side [expr {$flip eq "" ? -1 : 1}]
    set drain_x  [expr {$x_mv + ($half + 0.19) * $side}]
    set source_x [expr {$x_mv - ($half + 0.19) * $side}]
    vwire m1 $source_x [expr {$y - 1.35}] [expr {$y - 0.4}] 0.26
    # diode
    set pad_end [expr {$x_mv + ($half - 0.02) * $side}]
    set inner   [expr {$pad_end - 0.28 * $side}]
    rect m1 [expr {min($drain_x + 0.145 * $side, $inner)}] [expr {$y + 0.85}] \
            [expr {max($drain_x + 0.145 * $side, $inner)}] [expr {$y + 1.145}]
    rect m1 [expr {min($pad_end, $inner)}] [expr {$y + 0.545}] \
            [expr {max($pad_end, $inner)}] [expr {$y + 1.145}]
    via $drain_x [expr {$y + 1.0}] 1 2
    vwire m2 $drain_x $y [expr {$y + 1.145}] 0.2
}
set x_left  [expr {$x_mv - $half - 0.19}]
set x_right [expr {$x_mv + $half + 0.19}]
foreach upper [lrange $y_mv 0 2] lower [lrange $y_mv 1 3] x [list $x_left $x_right $x_left] {
    vwire m2 $x [expr {$lower - 1.27}] $upper 0.2
    via $x [expr {$lower - 1.27}] 1 2
}
vwire m2 $x_right [expr {$y_out_rail + 0.15}] [lindex $y_mv 3] 0.2
via $x_right [expr {$y_out_rail + 0.15}] 1 2
set y_vdd_line [expr {[lindex $y_mv 0] - 1.27}]
hwire m1 $y_vdd_line [expr {$x_mv + $half + 0.5}] [expr {$vdd_x + 0.15}]
set y_tap 44.0
via $x_right $y_tap 2 3

# ------------------------------------------------------------------------------
# Detector pair, release pull-down
# ------------------------------------------------------------------------------

set edge [expr {$x_mv + $half + 1.0 + 1.5}]

# MCB: release vref ctail
lassign $size(mcb) w l
set x [expr {$edge + $l / 2.0 + 0.34}]
set pins [mos mcb $x $y_out_activ nmos $w $l]
set source_x [expr {$x + $l / 2.0 + 0.19}]
stub [dict get $pins drain_x] [dict get $pins drain_y] $y_release
stub $source_x [dict get $pins drain_y] [dict get $output_tracks ctail]
lassign [wide_gate $x [dict get $pins pad_top]] x_gate y_gate
stub $x_gate $y_gate [dict get $output_tracks vref]
dict lappend output_reach release [dict get $pins drain_x]
dict lappend output_reach ctail $source_x
dict lappend output_reach vref $x_gate
set edge [expr {$source_x + 0.15 + $gap}]

# MCA: vdd tap ctail, gate on a Metal3 line from the detector
lassign $size(mca) w l
set x [expr {$edge + $l / 2.0 + 0.34}]
set pins [mos mca $x $y_out_activ nmos $w $l]
set source_x [expr {$x + $l / 2.0 + 0.19}]
vwire m2 [dict get $pins drain_x] [dict get $pins drain_y] $y_vdd_line 0.2
via [dict get $pins drain_x] $y_vdd_line 1 2
stub $source_x [dict get $pins drain_y] [dict get $output_tracks ctail]
dict lappend output_reach ctail $source_x
set pad_top [dict get $pins pad_top]
rect m1 [expr {$x - 0.15}] [expr {$pad_top - 0.16}] [expr {$x + 0.15}] [expr {$pad_top + 0.5}]
via $x [expr {$pad_top + 0.355}] 1 3
vwire m3 $x [expr {$pad_top + 0.21}] [expr {$y_tap + 0.15}]
hwire m3 $y_tap [expr {$x_right - 0.145}] [expr {$x + 0.15}]
set edge [expr {$source_x + 0.15 + $gap}]

# MRP: release vss vss, gate down to the tie beside its source
lassign $size(mrp) w l
set x [expr {$edge + $l / 2.0 + 0.37}]
set pins [mos mrp $x $y_out_activ nmos $w $l viasrc 0]
rect m1 [dict get $pins source_left]  [expr {$y_out_rail + 0.1}] \
        [dict get $pins source_right] [expr {[dict get $pins source_bottom] + 0.1}]
set pad_top [dict get $pins pad_top]
set x_column [expr {[dict get $pins source_right] + 0.285}]
rect m1 [expr {$x - 0.13}] [expr {$pad_top - 0.16}] [expr {$x_column + 0.3}] [expr {$pad_top + 0.14}]
rect m1 $x_column [expr {$y_out_rail + 0.1}] [expr {$x_column + 0.3}] [expr {$pad_top + 0.14}]
stub [dict get $pins drain_x] [dict get $pins drain_y] $y_release
dict lappend output_reach release [dict get $pins drain_x]
set tie_end [expr {$x_column + 0.6}]
tie psub $vss_x $tie_end [expr {$y_out_rail + 0.15}]

# ------------------------------------------------------------------------------
# Release mirror, pull-up and pass device, one n-well on vdd
# ------------------------------------------------------------------------------

set well_left [expr {$tie_end + 1.1}]
set edge [expr {$well_left + 0.66}]
# name size drain-net gate-net
foreach {name kind drain gate} {
    mrc mrc release rsense
    mrd mrd rsense  rsense
    mpu mpu gate    release
} {
    lassign $size($kind) w l
    set x [expr {$edge + $l / 2.0 + 0.34}]
    set pins [mos $name $x $y_out_activ pmos $w $l viasrc 0]
    rect m1 [dict get $pins source_left]  [expr {$y_out_rail + 0.1}] \
            [dict get $pins source_right] [expr {[dict get $pins source_bottom] + 0.1}]
    set x_gate [hook_up $pins $x $l $output_tracks $drain $gate output_reach]
    set edge [expr {max($x + $l / 2.0 + 0.34, $x_gate + 0.145) + $gap}]
}

# MP: four fingers of 10u; drains to the Cc bottom plate, sources to the rail
set x_pass [expr {$edge + 2.91}]
set y [expr {$y_out_activ + 5.095}]
device pass $x_pass $y {*}$pmos w 10 l 1 nf 4 viasrc 0
foreach dx {-1.38 1.38} {
    vwire m1 [expr {$x_pass + $dx}] [expr {$y_out_rail + 0.1}] [expr {$y - 4.9}] 0.26
}
set y_drain [expr {$y + 7.755}]
foreach dx {-2.76 0 2.76} {
    vwire m2 [expr {$x_pass + $dx}] [expr {$y + 4.7}] [expr {$y_drain + 0.15}] 0.2
}
hwire m2 $y_drain [expr {$x_pass - 2.86}] [expr {$x_pass + 2.86}]
via $x_pass $y_drain 2 5
set pad_top [expr {$y + 5.205}]
rect m1 [expr {$x_pass - 2.55}] [expr {$pad_top - 0.16}] \
        [expr {$x_pass + 3.75}] [expr {$pad_top + 0.14}]
via [expr {$x_pass + 3.6}] [expr {$pad_top - 0.01}] 1 2
stub [expr {$x_pass + 3.6}] [expr {$pad_top - 0.01}] [dict get $output_tracks gate]
dict lappend output_reach gate [expr {$x_pass + 3.6}]

set well_right [expr {$x_pass + 3.22 + 0.8}]
tie ntap [expr {$well_left + 0.3}] [expr {$well_right - 0.3}] [expr {$y_out_rail + 0.15}]
hwire m1 [expr {$y_out_rail + 0.15}] [expr {$well_right - 0.3}] [expr {$vdd_x + 0.15}]
rect nwell $well_left [expr {$y_out_rail - 0.3}] $well_right [expr {$y_out_activ + 10.45}]

# ------------------------------------------------------------------------------
# Receiver loads and follower source, right of the pass device
# ------------------------------------------------------------------------------
# MI1P and MBR1P sit on the rail with MQR over them, and their gates take
# rsense (pbias) from its output track. Drains and MQR's source drop on Metal4
# to their tracks in the switch band.

set block_left  $well_right
set block_right 126.9
set edge [expr {$block_left + 0.66}]
foreach {name drain} {mi1p range_b mbr1p burst_b} {
    lassign $size($name) w l
    set x [expr {$edge + $l / 2.0 + 0.34}]
    set pins [mos $name $x $y_out_activ pmos $w $l viasrc 0]
    rect m1 [dict get $pins source_left]  [expr {$y_out_rail + 0.1}] \
            [dict get $pins source_right] [expr {[dict get $pins source_bottom] + 0.1}]
    set drain_x [dict get $pins drain_x]
    set y [expr {$y_out_activ + $w / 2.0}]
    via $drain_x $y 2 4
    lappend switch_risers [list $drain $drain_x $y]
    lassign [wide_gate $x [dict get $pins pad_top]] x_gate y_gate
    stub $x_gate $y_gate [dict get $output_tracks rsense]
    dict lappend output_reach rsense $x_gate
    set edge [expr {$x + $l / 2.0 + 0.34 + $gap}]
}

lassign $size(mqr) w l
set y_mqr [expr {$y_out_activ + 2.6}]
set x [expr {$block_left + 0.66 + $l / 2.0 + 0.34 + 1.4}]
set pins [mos mqr $x $y_mqr pmos $w $l]
set y [expr {$y_mqr + $w / 2.0}]
foreach net {qc qs} x_strip [list [dict get $pins drain_x] [expr {$x + $l / 2.0 + 0.19}]] {
    via $x_strip $y 2 4
    lappend switch_risers [list $net $x_strip $y]
}
lassign [wide_gate $x [dict get $pins pad_top]] x_gate y_gate
stub $x_gate $y_gate [dict get $output_tracks rsense]
dict lappend output_reach rsense $x_gate

tie ntap [expr {$block_left + 0.3}] [expr {$block_right - 0.3}] [expr {$y_out_rail + 0.15}]
rect nwell $block_left [expr {$y_out_rail - 0.3}] $block_right [expr {$y_mqr + $w + 0.8}]

# ------------------------------------------------------------------------------
# Switch-band tracks
# ------------------------------------------------------------------------------
# Nets take levels in order of their left ends, each the lowest level free
# there. A terminal only rises to its own track, so the levels need no order.

proc assign_levels {spans levels} {
    set ends   [lrepeat [llength $levels] -1e9]
    set result [dict create]
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        set found 0
        for {set k 0} {$k < [llength $levels]} {incr k} {
            if {[lindex $ends $k] + 0.6 < $left} {
                lset ends $k $right
                dict set result $net [lindex $levels $k]
                set found 1
                break
            }
        }
        if {!$found} {error "no free switch track for $net"}
    }
    return $result
}

foreach item [concat $switch_stubs $switch_risers] {
    lassign $item net x
    dict lappend switch_reach $net $x
}
foreach {net x} [list hs $hs_x tail $tail_x gate $gate_x bal $bal_x qd $riser(qd) bn $riser(bn)] {
    dict lappend switch_reach $net $x
}
set spans {}
dict for {net x_list} $switch_reach {
    set x_list [lsort -real $x_list]
    lappend spans [list $net [expr {[lindex $x_list 0] - 0.145}] [expr {[lindex $x_list end] + 0.145}]]
}
set switch_tracks [assign_levels $spans $switch_levels]

# a short stub is lengthened to the Metal2 minimum area
foreach item $switch_stubs {
    lassign $item net x y
    set level [dict get $switch_tracks $net]
    stub $x $y $level
    if {abs($level - $y) < 0.8} {
        vwire m2 $x [expr {min($y, $level)}] [expr {min($y, $level) + 0.8}] 0.2
    }
}
foreach span $spans {
    lassign $span net left right
    hwire m3 [dict get $switch_tracks $net] $left $right
}
foreach item $switch_risers {
    lassign $item net x y
    vwire m4 $x [dict get $switch_tracks $net] $y
    via $x [dict get $switch_tracks $net] 3 4
}
foreach net {hs tail gate bal qd bn} {
    via [lindex [dict get $switch_reach $net] end] [dict get $switch_tracks $net] 3 4
}

# ------------------------------------------------------------------------------
# Miller network: Cc as one block of two plates, Rz beside it
# ------------------------------------------------------------------------------

set y_cc [expr {max($crel_top, [dict get $output_tracks gate] + 1.0) + 0.6 + 29.45}]
device cc0 32.2 $y_cc cap_cmim w 57.7 l 57.7 wmax 60 lmax 60
device cc1 92.9 $y_cc cap_cmim w 57.7 l 57.7 wmax 60 lmax 60
rect m5 61.6 [expr {$y_cc - 29.45}] 63.5 [expr {$y_cc + 29.45}]
rect m6 60.5 [expr {$y_cc - 5.0}] 64.6 [expr {$y_cc + 5.0}]
vwire m5 $x_pass [expr {$y_drain - 0.2}] [expr {$y_cc - 29.15}] 0.6

device rz1 123.6 $y_cc rhigh w 0.5 l 30 guard 0 bar 0
device rz0 125.2 $y_cc rhigh w 0.5 l 30 guard 0 bar 0
rect m2 123.42 [expr {$y_cc + 15.055}] 125.38 [expr {$y_cc + 15.425}]
vwire m2 123.6 [dict get $output_tracks gate] [expr {$y_cc - 15.1}] 0.2
via 123.6 [dict get $output_tracks gate] 2 3
dict lappend output_reach gate 123.6
set y_rc [expr {$y_cc - 17.35}]
vwire m2 125.2 $y_rc [expr {$y_cc - 15.1}] 0.2
via 125.2 $y_rc 2 5
topvia 125.2 $y_rc
rect m6 121.0 [expr {$y_rc - 0.82}] 126.02 [expr {$y_rc + 0.82}]

# ------------------------------------------------------------------------------
# Output tracks
# ------------------------------------------------------------------------------

dict lappend output_reach vref   $vref_x
dict lappend output_reach gate   $gate_x
dict lappend output_reach rsense $riser(rsense)
dict lappend output_reach ctail  $riser(ctail)
dict for {net x_list} $output_reach {
    set x_list [lsort -real $x_list]
    hwire m3 [dict get $output_tracks $net] \
        [expr {[lindex $x_list 0] - 0.145}] [expr {[lindex $x_list end] + 0.145}]
}
via $vref_x        [dict get $output_tracks vref]   3 4
via $gate_x        [dict get $output_tracks gate]   3 4
via $riser(rsense) [dict get $output_tracks rsense] 3 4
via $riser(ctail)  [dict get $output_tracks ctail]  3 4

# ==============================================================================
# Spines, trunks and labels
# ==============================================================================

vwire m1 $vss_x [expr {$rail_quad1 - 0.15}] [expr {$y_out_rail + 1.8}]
vwire m1 $vdd_x $y_mirror_tap [expr {$y_vdd_line + 0.15}]
vwire m4 $vref_x $y_vref [dict get $output_tracks vref]
vwire m4 $tail_x $y_quad1 [dict get $switch_tracks tail]
vwire m4 $hs_x   [tcl::mathfunc::min {*}[dict get $track_ys hs]] [dict get $switch_tracks hs]
vwire m4 $gate_x [expr {$y_mirror + 0.605}] [dict get $output_tracks gate]
vwire m4 $bal_x  [expr {$y_mirror - 0.795}] [dict get $switch_tracks bal]
foreach net {qd rsense ctail bn} tracks [list $switch_tracks $output_tracks $output_tracks $switch_tracks] {
    vwire m4 $riser($net) [dict get $track_ys $net] [dict get $tracks $net]
}

label_on vdd      m1 $vdd_x 20.0 port
label_on vss      m1 $vss_x 20.0 port
label_on ib       m2 $ib_x 20.0 port
label_on range_hi m3 [lindex [dict get $switch_reach range_hi] 0] [dict get $switch_tracks range_hi] port
label_on vref     m4 $vref_x 30.0 port
label_on vfb      m3 $x_vfb 5.0 port
label_on vout     m5 62.55 $y_cc port
label_on burst    m3 [lindex [dict get $switch_reach burst] 0] [dict get $switch_tracks burst] port

label_on gate     m4 $gate_x 30.0
label_on release  m3 [expr {$x_landing + 2.0}] $y_release
label_on tail     m4 $tail_x 15.0
label_on bal      m4 $bal_x 15.0
label_on rsense   m4 $riser(rsense) 40.0
label_on tap      m3 [expr {$x_right + 0.5}] $y_tap
label_on hs       m4 $hs_x 20.0
label_on ad       m3 [lindex [dict get $switch_reach ad] 0] [dict get $switch_tracks ad]
label_on qd       m4 $riser(qd) 25.0

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
file mkdir build/layout
cd build/layout
writeall force
gds write $top.gds
quit -noprompt
