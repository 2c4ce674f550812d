# ==============================================================================
# tonal_lib.tcl            Drawing procedures shared by the TONAL layouts
# ==============================================================================

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Vias from metal FROM up to metal TO, one cut each. Metals between get a pad
# of 0.39 um, which keeps them above the minimum area and below wide metal.
proc via {x y from to} {
    for {set metal [expr {$from + 1}]} {$metal < $to} {incr metal} {
        rect m$metal [expr {$x - 0.195}] [expr {$y - 0.195}] \
                     [expr {$x + 0.195}] [expr {$y + 0.195}]
    }
    for {set cut $from} {$cut < $to} {incr cut} {
        rect via$cut [expr {$x - 0.145}] [expr {$y - 0.145}] \
                     [expr {$x + 0.145}] [expr {$y + 0.145}]
    }
}

# TopVia1 on a Metal5 landing; TopMetal1 encloses it by 0.61 um on every side
proc topvia {x y} {
    rect m6   [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# substrate or n-well tie
proc tie {kind x1 x2 y} {
    set diffusion [expr {$kind eq "psub" ? "psd" : "nsd"}]
    set contact   [expr {$kind eq "psub" ? "psc" : "nsc"}]
    rect m1         $x1                [expr {$y - 0.15}] $x2                [expr {$y + 0.15}]
    rect $diffusion [expr {$x1 + 0.1}] [expr {$y - 0.18}] [expr {$x2 - 0.1}] [expr {$y + 0.18}]
    rect $contact   [expr {$x1 + 0.2}] [expr {$y - 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.08}]
}

# Magic places a new cell by its bounding box, so the box of the child is read
# back to put the device's own origin on (x, y). Leading upsidedown or sideways
# flips it first.
proc device {name x y generator args} {
    global top
    set flips {}
    while {[lindex $args 0] in {upsidedown sideways}} {
        lappend flips [lindex $args 0]
        set args [lrange $args 1 end]
    }
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    load [instance list celldef $name]
    select top cell
    lassign [box values] llx lly urx ury
    load $top
    select cell $name
    set dx [expr {-$llx}]
    set dy [expr {-$lly}]
    foreach flip $flips {
        $flip
        if {$flip eq "upsidedown"} {set dy $ury} else {set dx $urx}
    }
    move to [expr {$x - $dx}] [expr {$y - $dy}]
}

proc label_on {net layer x y {kind label}} {
    box values $x $y $x $y
    label $net c $layer
    if {$kind eq "port"} {
        select area label
        port make
    }
}

# Metal2 stub to a track
proc stub {x y ytrack} {
    rect m2 [expr {$x - 0.1}] [expr {min($y, $ytrack)}] [expr {$x + 0.1}] [expr {max($y, $ytrack)}]
    via $x $ytrack 2 3
}

# Gate of a device with a short channel: the pad is too narrow for a via, so
# Metal1 rises and steps right over the source side
proc small_gate {x pad_top} {
    rect m1 [expr {$x - 0.13}] [expr {$pad_top - 0.16}] [expr {$x + 0.13}] [expr {$pad_top + 0.5}]
    rect m1 [expr {$x - 0.13}] [expr {$pad_top + 0.21}] [expr {$x + 0.545}] [expr {$pad_top + 0.5}]
    via [expr {$x + 0.4}] [expr {$pad_top + 0.355}] 1 2
    return [list [expr {$x + 0.4}] [expr {$pad_top + 0.355}]]
}

# gate via over a long pad
proc wide_gate {x pad_top} {
    rect m1 [expr {$x - 0.15}] [expr {$pad_top - 0.16}] [expr {$x + 0.15}] [expr {$pad_top + 0.5}]
    via $x [expr {$pad_top + 0.355}] 1 2
    return [list $x [expr {$pad_top + 0.355}]]
}

# Drain and gate of a single-finger device onto their Metal3 tracks. Returns
# the gate's x; the reach dictionary collects the x of every stub on a track.
proc hook_up {pins x l tracks drain gate reach_name} {
    upvar $reach_name reach
    stub [dict get $pins drain_x] [dict get $pins drain_y] [dict get $tracks $drain]
    dict lappend reach $drain [dict get $pins drain_x]
    if {$l >= 1} {
        lassign [wide_gate $x [dict get $pins pad_top]] x_gate y_gate
    } else {
        lassign [small_gate $x [dict get $pins pad_top]] x_gate y_gate
    }
    stub $x_gate $y_gate [dict get $tracks $gate]
    dict lappend reach $gate $x_gate
    return $x_gate
}

# Single-finger device, Activ bottom on y_activ, drain on the left strip. Returns
# the drain x, a point inside the drain Metal2, the source Metal1 x range and
# bottom, and the top of the gate pad. Devices under 0.3 um wide get 0.3 um
# of Activ at the contacts, so their strips sit wider and lower.
proc mos {name x y_activ type w l args} {
    global nmos pmos
    set narrow       [expr {$w < 0.3}]
    set span         [expr {$narrow ? 0.3 : $w}]
    set shift        [expr {$narrow ? -0.04 : 0.0}]
    set out          [expr {$narrow ? 0.03 : 0.0}]
    set activ_bottom [expr {-$span / 2.0 - 0.095 + $shift}]
    set y            [expr {$y_activ - $activ_bottom}]
    device $name $x $y {*}[set $type] w $w l $l {*}$args
    set half    [expr {$l / 2.0}]
    set drain_x [expr {$x - $half - 0.19 - $out}]
    # a narrow drain strip is below the Metal1 minimum area on its own
    if {$w < 0.5} {
        rect m1 [expr {$drain_x - 0.15}] [expr {$y_activ - 0.13}] \
                [expr {$drain_x + 0.15}] [expr {$y_activ + 0.17}]
    }
    return [dict create drain_x $drain_x drain_y [expr {$y_activ + 0.1}] \
        source_left [expr {$x + $half + 0.06 + $out}] source_right [expr {$x + $half + 0.32 + $out}] \
        source_bottom [expr {$y_activ + 0.07}] pad_top [expr {$y + $span / 2.0 - 0.095 + $shift + 0.3}]]
}

set nmos {sg13_lv_nmos topc 1 botc 0 viagate 0}
set pmos {sg13_lv_pmos topc 1 botc 0 viagate 0}
set bare {viasrc 0 viadrn 0}
