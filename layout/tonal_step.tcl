# ==============================================================================
# tonal_step.tcl           Supply-step paths, a band under the core
# ==============================================================================

# Draws tonal_step under y = -1 and returns where the core must reach it: the
# top of the ib riser, the lowest gate track and the lowest rails.
proc step_band {vss_x vdd_x gate_x} {
    global nmos pmos bare

    # --------------------------------------------------------------------------
    # Floorplan
    # --------------------------------------------------------------------------
    # Capacitors at the left end, then from the top: four bias chain rows, the
    # NMOS copy row and the PMOS sense row. Copy-row nets run on the upper
    # tracks over the chains, sense-row nets on the lower tracks between the
    # two rows; Metal4 links join the nets that both rows use.

    set y_chains  {-2.7 -5.3 -7.9 -10.5}   ;# Activ bottoms
    set y_copy    -14.4
    set y_sense   -21.5
    set x_row     42.84                    ;# end dummies of both rows
    set pitch     2.0
    set gap       1.2
    set x_ib      38.3                     ;# Metal2 risers left of the rows
    set x_udet    39.0
    set x_fdet    39.7
    set x_u       40.5                     ;# Metal4 drops and links
    set x_pf      90.6
    set x_udet_b  102.9
    set x_fdet_b  106.9
    set y_entry   -0.6

    set upper {
        fa -12.1  f -11.4  ib -10.7  pf -10.0  gate -10.0  udet -9.3  fdet -8.6
        udet_b -7.9  fdet_b -7.9
    }
    set lower {
        u -15.6  fz -15.6  gate -15.6  ua -16.3  udet -17.0  fdet -17.7
        pf -18.4  udet_b -18.4  fdet_b -19.1  fq -19.8
    }
    set upper_reach [dict create]
    set lower_reach [dict create]

    # --------------------------------------------------------------------------
    # Sense capacitors
    # --------------------------------------------------------------------------
    # CU's top plate (u) leaves over CD on TopMetal1; both top plates come down
    # through TopVia1 right of CD. CD's bottom plate is vdd.

    set cu_plate [expr {20.0 / 2.0 + 0.6}]
    set cd_plate [expr {14.1 / 2.0 + 0.6}]
    set x_cu     [expr {0.3 + $cu_plate}]
    set y_cu     [expr {-1.4 - $cu_plate}]
    set x_cd     [expr {$x_cu + $cu_plate + 0.6 + $cd_plate}]
    set y_cd     [expr {$y_cu - $cu_plate + $cd_plate}]
    device cu $x_cu $y_cu cap_cmim w 20.0 l 20.0
    device cd $x_cd $y_cd cap_cmim w 14.1 l 14.1
    via $vss_x $y_cu 1 5

    set x_landing_u 36.0
    set y_landing_u -3.4
    rect m6 [expr {$x_cu + $cu_plate - 1.75}] [expr {$y_landing_u - 0.82}] \
            [expr {$x_landing_u + 0.82}]      [expr {$y_landing_u + 0.82}]
    via $x_landing_u $y_landing_u 3 5
    topvia $x_landing_u $y_landing_u
    hwire m3 $y_landing_u [expr {$x_landing_u - 0.145}] [expr {$x_u + 0.145}]
    via $x_u $y_landing_u 3 4

    set x_landing_f [expr {$x_cd + $cd_plate + 1.15}]
    set y_f [dict get $upper f]
    rect m6 [expr {$x_cd + $cd_plate - 1.75}] [expr {$y_f - 0.82}] \
            [expr {$x_landing_f + 0.82}]      [expr {$y_f + 0.82}]
    via $x_landing_f $y_f 3 5
    topvia $x_landing_f $y_f
    dict lappend upper_reach f $x_landing_f

    # --------------------------------------------------------------------------
    # Bias chains: MUB, MUK, MFK, MFB
    # --------------------------------------------------------------------------
    # One six-finger 1u/10u device a row. Its strips are left apart, so the
    # fingers form a series chain; the rows join at their right ends.

    set chains {
        {u    ub8 ub7 ub6 ub5 ub4 ub3}
        {udet uk  vss ub0 ub1 ub2 ub3}
        {fdet fk  vss fb0 fb1 fb2 fb3}
        {f    fb8 fb7 fb6 fb5 fb4 fb3}
    }
    set step    10.38
    set x_first 42.3
    set x_chain [expr {$x_first + 3 * $step}]
    set x_last  [expr {$x_first + 6 * $step}]
    set index   0
    foreach ya $y_chains strips $chains {
        incr index
        mos chain$index $x_chain $ya nmos 1 10 nf 6 {*}$bare
        set rail    [expr {$ya - 0.75}]
        set pad_top [expr {$ya + 1.3}]
        set y_strip [expr {$ya + 0.5}]
        tie psub $vss_x [expr {$x_last + 0.6}] $rail
        rect m1 [expr {$x_ib - 0.15}] [expr {$pad_top - 0.16}] \
                [expr {$x_chain + 2.5 * $step + 4.98}] [expr {$pad_top + 0.14}]
        via $x_ib [expr {$pad_top - 0.01}] 1 2
        foreach net $strips k {0 1 2 3 4 5 6} {
            set x [expr {$x_first + $k * $step}]
            if {$net eq "vss"} {
                vwire m1 $x $rail [expr {$ya + 0.2}] 0.26
            } elseif {$k == 0 || $k == 6} {
                via $x $y_strip 1 2
            }
        }
        set y_end($index) $y_strip
    }
    vwire m2 $x_last $y_end(2) $y_end(1) 0.26
    vwire m2 $x_last $y_end(4) $y_end(3) 0.26

    # chain ends on the left
    via $x_first $y_end(1) 2 3
    rect m2 [expr {$x_first - 0.2}] [expr {$y_end(1) - 0.2}] [expr {$x_first + 0.2}] [expr {$y_end(1) + 0.2}]
    hwire m3 $y_end(1) [expr {$x_u - 0.145}] [expr {$x_first + 0.145}]
    via $x_u $y_end(1) 3 4
    foreach row {2 3} x [list $x_udet $x_fdet] net {udet fdet} {
        hwire m2 $y_end($row) [expr {$x - 0.1}] $x_first
        vwire m2 $x $y_end($row) [dict get $lower $net] 0.2
        via $x [dict get $upper $net] 2 3
        via $x [dict get $lower $net] 2 3
        dict lappend upper_reach $net $x
        dict lappend lower_reach $net $x
    }
    stub $x_first $y_end(4) $y_f
    dict lappend upper_reach f $x_first

    # ib riser: chain gates, then the upper track
    via $x_ib $y_entry 2 4
    vwire m2 $x_ib [dict get $upper ib] $y_entry
    via $x_ib [dict get $upper ib] 2 3
    dict lappend upper_reach ib $x_ib

    # --------------------------------------------------------------------------
    # Matched rows: MZD and its copies, MUD and MFP with theirs
    # --------------------------------------------------------------------------
    # Single-finger 1u/1u devices at one pitch, all drains on the left strip,
    # one gate bar a group. Diodes join their drain to the bar.

    set copy_row [concat dummy [lrepeat 11 mzo] mzd [lrepeat 10 mzo] dummy]
    set sense_row [concat dummy [lrepeat 8 muo] mud mut [lrepeat 8 muo] mft mfp mfq dummy]
    # kind: drain net, gate group
    array set role {
        mzo {fa fz}  mzd {diode fz}
        muo {ua u}   mud {diode u}  mut {udet u}
        mft {fdet pf}  mfp {diode pf}  mfq {fz pf}
    }

    foreach row {copy sense} type {nmos pmos} ya [list $y_copy $y_sense] \
            kinds [list $copy_row $sense_row] reach_name {upper_reach lower_reach} \
            tracks [list $upper $lower] {
        set rail    [expr {$ya - 0.75}]
        set pad_top [expr {$ya + 1.3}]
        set last    [expr {[llength $kinds] - 1}]
        array unset group
        for {set k 0} {$k <= $last} {incr k} {
            set x    [expr {$x_row + $k * $pitch}]
            set kind [lindex $kinds $k]
            set name ${row}_$k
            if {$kind eq "dummy"} {
                set pins [mos $name $x $ya $type 1 1 {*}$bare]
                vwire m1 [dict get $pins drain_x] $rail [expr {$ya + 0.2}] 0.26
                set side [expr {$k == 0 ? -1 : 1}]
                rect m1 [expr {min($x + 1.4 * $side, $x - 0.48)}] [expr {$pad_top - 0.16}] \
                        [expr {max($x + 1.4 * $side, $x + 0.48)}] [expr {$pad_top + 0.14}]
                vwire m1 [expr {$x + 1.25 * $side}] $rail [expr {$pad_top + 0.14}]
            } elseif {$kind eq "mfq"} {
                set pins [mos $name $x $ya $type 1 1]
                stub [expr {$x + 0.69}] [expr {$ya + 0.1}] [dict get $tracks fq]
                dict lappend $reach_name fq [expr {$x + 0.69}]
            } else {
                set pins [mos $name $x $ya $type 1 1 viasrc 0]
            }
            if {$kind ne "mfq"} {
                rect m1 [dict get $pins source_left]  [expr {$rail - 0.1}] \
                        [dict get $pins source_right] [expr {[dict get $pins source_bottom] + 0.1}]
            }
            if {$kind eq "dummy"} continue

            lassign $role($kind) drain gate
            set drain_x [dict get $pins drain_x]
            if {$drain eq "diode"} {
                rect m1 [expr {$drain_x - 0.13}] [expr {$ya + 0.8}] \
                        [expr {$drain_x + 0.13}] [expr {$pad_top - 0.1}]
                set diode($gate) $x
            } else {
                stub $drain_x [dict get $pins drain_y] [dict get $tracks $drain]
                dict lappend $reach_name $drain $drain_x
            }
            lappend group($gate) $x
        }
        foreach gate [array names group] {
            set xs [lsort -real $group($gate)]
            rect m1 [expr {[lindex $xs 0] - 0.48}]   [expr {$pad_top - 0.16}] \
                    [expr {[lindex $xs end] + 0.48}] [expr {$pad_top + 0.14}]
        }
        set right($row) [expr {$x_row + $last * $pitch + 1.4}]
    }

    # group bars to their nets
    set x_bar [expr {$x_row + $pitch}]
    lassign [wide_gate $x_bar [expr {$y_sense + 1.3}]] x y
    stub $x $y [dict get $lower u]
    dict lappend lower_reach u $x $x_u
    via $x_u [dict get $lower u] 3 4
    vwire m4 $x_u [dict get $lower u] $y_end(1)

    lassign [wide_gate $diode(pf) [expr {$y_sense + 1.3}]] x y
    stub $x $y [dict get $lower pf]
    dict lappend lower_reach pf $x

    lassign [wide_gate $diode(fz) [expr {$y_copy + 1.3}]] x y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via $x $y 2 4
    vwire m4 $x [dict get $lower fz] $y
    via $x [dict get $lower fz] 3 4
    dict lappend lower_reach fz $x

    # --------------------------------------------------------------------------
    # Copy row, right end: MFC, MZS, MUIN, MFIN
    # --------------------------------------------------------------------------
    # MFC's four fingers read pf f pf f pf. The stacked inverter pull-downs
    # join at the bottom on Metal1, and MZS's source leaves sideways, because
    # its gate via sits over the strip.

    set ya      $y_copy
    set rail    [expr {$ya - 0.75}]
    set pad_top [expr {$ya + 1.3}]
    set edge    [expr {$right(copy) + 0.4 + $gap}]

    set span  [expr {2 * 1.38}]
    set x_mfc [expr {$edge + $span + 0.15}]
    mos mfc $x_mfc $ya nmos 1 1 nf 4
    for {set k 0} {$k <= 4} {incr k} {
        set x   [expr {$x_mfc - $span + 1.38 * $k}]
        set net [expr {$k % 2 ? "f" : "pf"}]
        stub $x [expr {$ya + 0.5}] [dict get $upper $net]
        dict lappend upper_reach $net $x
    }
    set x_gate [expr {$x_mfc + $span + 0.57}]
    rect m1 [expr {$x_mfc - $span + 0.69 - 0.48}] [expr {$pad_top - 0.16}] \
            [expr {$x_gate + 0.145}]              [expr {$pad_top + 0.14}]
    via $x_gate [expr {$pad_top - 0.01}] 1 2
    stub $x_gate [expr {$pad_top - 0.01}] [dict get $upper ib]
    dict lappend upper_reach ib $x_gate
    set edge [expr {$x_gate + 0.145 + $gap}]

    # MZS: gate fdet fa
    set x [expr {$edge + 0.405}]
    set pins [mos mzs $x $ya nmos 0.3 0.13 viasrc 0]
    hook_up $pins $x 0.13 $upper gate fdet upper_reach
    set x_source [expr {$x + 1.0}]
    rect m1 [dict get $pins source_left] [expr {$ya - 0.13}] [expr {$x_source + 0.15}] [expr {$ya + 0.17}]
    via $x_source [expr {$ya + 0.02}] 1 2
    stub $x_source [expr {$ya + 0.02}] [dict get $upper fa]
    dict lappend upper_reach fa $x_source
    set edge [expr {$x_source + 0.15 + $gap}]

    # inverter pull-downs: output, middle node and input of each. The first
    # pair straddles the Metal2 join of the chains, so its gate stubs miss it.
    foreach {upper_name lower_name output input} {muin1 muin0 udet_b udet mfin1 mfin0 fdet_b fdet} {
        set x [expr {max($edge + 0.435, $x_last - 1.0)}]
        set pins [mos $upper_name $x $ya nmos 0.15 0.13 viasrc 0]
        hook_up $pins $x 0.13 $upper $output $input upper_reach
        set x_lower [expr {$x + 1.4}]
        set lower_pins [mos $lower_name $x_lower $ya nmos 0.15 0.13 {*}$bare]
        rect m1 [dict get $pins source_left] [expr {$ya - 0.13}] \
                [expr {[dict get $lower_pins drain_x] + 0.15}] [expr {$ya + 0.17}]
        rect m1 [dict get $lower_pins source_left]  [expr {$rail - 0.1}] \
                [dict get $lower_pins source_right] [expr {[dict get $lower_pins source_bottom] + 0.1}]
        lassign [small_gate $x_lower [dict get $lower_pins pad_top]] x_gate y_gate
        stub $x_gate $y_gate [dict get $upper $input]
        dict lappend upper_reach $input $x_gate
        set edge [expr {$x_gate + 0.145 + $gap + 0.5}]
    }
    tie psub $vss_x [expr {$edge - $gap}] $rail

    # --------------------------------------------------------------------------
    # Sense row, right end: MUIP, MFIP, MFS, MUS
    # --------------------------------------------------------------------------

    set ya      $y_sense
    set rail    [expr {$ya - 0.75}]
    set edge    [expr {$right(sense) + 0.15 + $gap + 1.8}]
    # name w l drain gate
    foreach {name w l drain gate} {
        muip 0.15 0.13 udet_b udet
        mfip 0.15 0.13 fdet_b fdet
        mfs  1    1    fq     fdet_b
    } {
        set half [expr {$l / 2.0 + 0.34 + ($w < 0.3 ? 0.03 : 0.0)}]
        set x [expr {$edge + $half}]
        set pins [mos $name $x $ya pmos $w $l viasrc 0]
        rect m1 [dict get $pins source_left]  [expr {$rail - 0.1}] \
                [dict get $pins source_right] [expr {[dict get $pins source_bottom] + 0.1}]
        set x_gate [hook_up $pins $x $l $lower $drain $gate lower_reach]
        set edge [expr {max($x + $half, $x_gate + 0.145) + $gap}]
    }

    # MUS: gate udet_b ua
    set x [expr {$edge + 0.84}]
    set pins [mos mus $x $ya pmos 1 1]
    hook_up $pins $x 1 $lower gate udet_b lower_reach
    stub [expr {$x + 0.69}] [expr {$ya + 0.1}] [dict get $lower ua]
    dict lappend lower_reach ua [expr {$x + 0.69}]

    set well_left  [expr {$x_row - 1.7}]
    set well_right [expr {$x + 0.84 + 0.8}]
    rect nwell $well_left [expr {$rail - 0.48}] $well_right [expr {$ya + 1.35}]
    tie ntap [expr {$well_left + 0.3}] [expr {$well_right - 0.3}] $rail
    hwire m1 $rail [expr {$well_right - 0.3}] [expr {$vdd_x + 0.15}]
    hwire m1 $rail [expr {$x_cd - 0.2}] [expr {$well_left + 0.3}]
    via $x_cd $rail 1 5

    # --------------------------------------------------------------------------
    # Links and tracks
    # --------------------------------------------------------------------------

    foreach net {pf udet_b fdet_b} x [list $x_pf $x_udet_b $x_fdet_b] {
        via $x [dict get $upper $net] 3 4
        via $x [dict get $lower $net] 3 4
        vwire m4 $x [dict get $lower $net] [dict get $upper $net]
        dict lappend upper_reach $net $x
        dict lappend lower_reach $net $x
    }
    foreach tracks [list $upper $lower] {
        via $gate_x [dict get $tracks gate] 3 4
    }
    dict lappend upper_reach gate $gate_x
    dict lappend lower_reach gate $gate_x

    foreach tracks [list $upper $lower] reach [list $upper_reach $lower_reach] {
        dict for {net x_list} $reach {
            set x_list [lsort -real $x_list]
            hwire m3 [dict get $tracks $net] \
                [expr {[lindex $x_list 0] - 0.145}] [expr {[lindex $x_list end] + 0.145}]
        }
    }

    return [dict create ib_x $x_ib ib_y $y_entry gate_y [dict get $lower gate] \
        vss_y [expr {$y_copy - 0.9}] vdd_y [expr {$rail - 0.15}]]
}
