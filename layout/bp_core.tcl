# bp_core: three ring stages, six stage capacitors, hold switch and kick sink
# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/bp_core.tcl

gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load bp_core
snap internal

# DRAWING PRIMITIVES
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via stack from metal lo up to metal hi, centred on x y
proc stack {x y lo hi} {
    for {set level $lo} {$level < $hi} {incr level} {
        set half [expr {$level == 5 ? 0.65 : 0.2}]
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc vline {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hline {layer y x1 x2 {width 0.6}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc shift {name dx dy} {
    select cell $name
    if {$dx != 0} { move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}]um }
    if {$dy != 0} { move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]um }
    select clear
}

# MOS FROM THE KIT GENERATOR
# The device is centred on x y. Even diffusion stripes are strapped on metal3 near the top or the
# bottom edge as asked, odd stripes on the other edge. Returns the two strap centre lines.
proc mos {name type w l nf x y evens} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 viagate 0 conn_gates 1
    select cell $name
    lassign [box values] x1 y1 x2 y2
    shift $name [expr {$x - ($x1 + $x2) / 2.0}] [expr {$y - ($y1 + $y2) / 2.0}]

    set pitch [expr {$l + 0.38}]
    set top [expr {$y + $w / 2.0 - 0.8}]
    set bottom [expr {$y - $w / 2.0 + 0.8}]
    set left [expr {$x - $nf * $pitch / 2.0}]
    hline metal3 $top [expr {$left - 0.1}] [expr {$left + $nf * $pitch + 0.1}]
    hline metal3 $bottom [expr {$left - 0.1}] [expr {$left + $nf * $pitch + 0.1}]
    for {set i 0} {$i <= $nf} {incr i} {
        set strap [expr {($i % 2 == 0) == ($evens eq "top") ? $top : $bottom}]
        set sx [expr {$left + $i * $pitch}]
        rect via2 [expr {$sx - 0.1}] [expr {$strap - 0.2}] [expr {$sx + 0.1}] [expr {$strap + 0.2}]
    }
    return [list $top $bottom]
}

# Gate strap of a generated MOS on the top or bottom edge, in metal1
proc gate_y {w y side} {
    expr {$side eq "top" ? $y + $w / 2.0 + 0.22 : $y - $w / 2.0 - 0.22}
}

proc npn {name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell npn13G2 child 0 0
    identify $name
    select clear
}

# FLOORPLAN
# Ring nets share one track index in the three ring channels.
set ring {a_p a_n b_p b_n c_p c_n}
set stage_width 112.0
set core_width [expr {3 * $stage_width}]
proc track {channel index} {
    switch $channel {
        below { expr {7.9 + 1.5 * $index} }
        above { expr {24.2 + 1.5 * $index} }
        ring  { expr {-9.7 - 1.5 * $index} }
    }
}

# Tracks are drawn last, each only as long as its taps need, to keep the ring nets' coupling low.
set taps [dict create]
proc tap {channel index x from} {
    global taps
    dict lappend taps $channel,$index $x
    if {$from < 3} {
        stack $x [track $channel $index] $from 3
    } else {
        stack $x [track $channel $index] 3 4
    }
}
set y_npn 19.5
set y_pmos 38.5
set y_tail_bus 6.6
set y_vdda_npn 33.2
set y_vdda_top 45.2
set y_pbias 46.2
set y_vss -6.4
set y_nbias -7.4
set y_ncas -8.4

hline metal3 $y_vdda_npn 0 $core_width
hline metal3 $y_vdda_top 0 $core_width
hline metal3 $y_pbias 0 $core_width
hline metal3 $y_vss 0 $core_width
hline metal3 $y_nbias 0 $core_width
hline metal3 $y_ncas 0 $core_width

# STAGE
# Loads at both ends and the pair interdigitated ABBA about the row's centre.
proc stage {index in_p in_n out_p out_n} {
    global ring stage_width y_npn y_pmos y_tail_bus y_vdda_npn y_vdda_top y_pbias y_vss y_nbias y_ncas
    set x0 [expr {$index * $stage_width}]
    set tin_p [lsearch $ring $in_p]
    set tin_n [lsearch $ring $in_n]
    set tout_p [lsearch $ring $out_p]
    set tout_n [lsearch $ring $out_n]
    set s [string index "abc" $index]

    # bipolar row
    set roles {lp ln p n n p p n n p p n n p ln lp}
    for {set i 0} {$i < 16} {incr i} {
        set x [expr {$x0 + 4.0 + 6.6 * $i}]
        set role [lindex $roles $i]
        npn q_${s}_$i $x $y_npn
        set t_out [expr {[string index $role end] eq "p" ? $tout_p : $tout_n}]
        set t_in [expr {$role eq "p" ? $tin_p : $tin_n}]
        if {[string index $role 0] eq "l"} {
            # diode load: base strapped to collector, emitter to the output
            rect metal1 [expr {$x - 0.975}] [expr {$y_npn - 1.26}] [expr {$x - 0.725}] [expr {$y_npn + 1.25}]
            vline metal1 [expr {$x - 0.725}] [expr {$y_npn + 1.1}] [expr {$y_vdda_npn + 0.2}]
            stack [expr {$x - 0.725}] $y_vdda_npn 1 3
            vline metal2 $x [expr {$y_npn + 0.5}] [expr {[track above $t_out] + 0.2}]
            tap above $t_out $x 2
        } else {
            vline metal1 [expr {$x - 0.725}] [expr {$y_npn + 1.1}] [expr {[track above $t_out] + 0.2}]
            tap above $t_out [expr {$x - 0.725}] 1
            vline metal1 [expr {$x + 0.725}] [expr {$y_npn - 1.1}] [expr {[track below $t_in] - 0.2}]
            tap below $t_in [expr {$x + 0.725}] 1
            vline metal2 $x [expr {$y_npn - 0.5}] [expr {$y_tail_bus - 0.2}]
            stack $x $y_tail_bus 2 3
        }
    }
    hline metal3 $y_tail_bus [expr {$x0 + 2.0}] [expr {$x0 + 106.0}]

    # load sources, sources on even stripes
    rect nwell [expr {$x0 + 11.5}] [expr {$y_pmos - 5.8}] [expr {$x0 + 79.0}] [expr {$y_pmos + 5.8}]
    foreach x [list [expr {$x0 + 13.0}] [expr {$x0 + 45.0}] [expr {$x0 + 77.5}]] {
        rect hvntap [expr {$x - 0.6}] [expr {$y_pmos - 4.0}] [expr {$x + 0.6}] [expr {$y_pmos + 4.0}]
        rect hvntapc [expr {$x - 0.3}] [expr {$y_pmos - 3.7}] [expr {$x + 0.3}] [expr {$y_pmos + 3.7}]
        vline metal1 $x [expr {$y_pmos - 3.7}] [expr {$y_vdda_top + 0.2}] 0.6
        stack $x $y_vdda_top 1 3
    }
    foreach side {p n} x [list [expr {$x0 + 30.0}] [expr {$x0 + 60.0}]] t [list $tout_p $tout_n] {
        lassign [mos m_source_${s}_$side sg13_hv_pmos 10 1 18 $x $y_pmos top] top bottom
        vline metal3 $x $top $y_vdda_top 0.6
        vline metal4 $x $bottom [track above $t]
        stack $x $bottom 3 4
        tap above $t $x 4
        set gy [gate_y 10 $y_pmos top]
        vline metal1 [expr {$x + 0.5}] $gy [expr {$y_pbias + 0.2}]
        stack [expr {$x + 0.5}] $y_pbias 1 3
    }

    # tail: cascode sources and tail drains share the top strap (foot)
    set xc [expr {$x0 + 20.0}]
    set xt [expr {$x0 + 60.0}]
    lassign [mos m_cascode_$s sg13_hv_nmos 10 0.5 30 $xc 0 top] foot tail
    lassign [mos m_tail_$s sg13_hv_nmos 10 1 30 $xt 0 bottom] foot source
    hline metal3 $foot $xc $xt
    vline metal4 $xc $tail $y_tail_bus
    stack $xc $tail 3 4
    stack $xc $y_tail_bus 3 4
    foreach x [list $xt [expr {$xt - 15.0}] [expr {$xt + 15.0}]] {
        vline metal3 $x $source $y_vss 0.6
    }
    foreach x [list $xc $xt] bus [list $y_ncas $y_nbias] {
        vline metal1 $x [gate_y 10 0 bottom] [expr {$bus - 0.2}]
        stack $x $bus 1 3
    }

    # substrate ties under the vss bus, broken where the gate leads pass
    foreach {x1 x2} [list 2.0 [expr {$xc - $x0 - 1.5}] [expr {$xc - $x0 + 1.5}] [expr {$xt - $x0 - 1.5}] \
            [expr {$xt - $x0 + 1.5}] 84.0] {
        rect ptap [expr {$x0 + $x1}] [expr {$y_vss - 0.6}] [expr {$x0 + $x2}] [expr {$y_vss + 0.6}]
        rect ptapc [expr {$x0 + $x1 + 0.3}] [expr {$y_vss - 0.3}] [expr {$x0 + $x2 - 0.3}] [expr {$y_vss + 0.3}]
        stack [expr {$x0 + ($x1 + $x2) / 2.0}] $y_vss 1 3
    }

    # supply joins between the top and bipolar vdda buses
    vline metal4 [expr {$x0 + 0.5}] $y_vdda_npn $y_vdda_top
    stack [expr {$x0 + 0.5}] $y_vdda_npn 3 4
    stack [expr {$x0 + 0.5}] $y_vdda_top 3 4

    # outputs down to the channel below and the ring channel
    foreach t [list $tout_p $tout_n] x [list [expr {$x0 + 108.0}] [expr {$x0 + 109.0}]] {
        vline metal4 $x [track above $t] [track ring $t]
        foreach channel {above below ring} { tap $channel $t $x 4 }
    }
}

stage 0 c_p c_n a_p a_n
stage 1 a_p a_n b_p b_n
stage 2 b_p b_n c_p c_n

# HOLD SWITCH, KICK SINK AND DUMMIES
set y_top -19.0
set y_sw_vss [expr {$y_top - 11.7}]
set y_kbias [expr {$y_top - 12.7}]
set y_kick [expr {$y_top - 13.7}]
set y_en [expr {$y_top - 14.7}]
set y_sw_vdda [expr {$y_top - 15.7}]
hline metal3 $y_sw_vss 0 $core_width
foreach y [list $y_kbias $y_kick $y_en] { hline metal3 $y 0 95 }
hline metal3 $y_sw_vdda 0 $core_width

# switch supplies joined to the stage buses
vline metal4 0.5 $y_sw_vdda [expr {$y_vdda_npn}]
stack 0.5 $y_sw_vdda 3 4
vline metal4 1.5 $y_sw_vss $y_vss
stack 1.5 $y_sw_vss 3 4
stack 1.5 $y_vss 3 4

# hold switch on stage A, drains on the _p side (even stripes)
set y_hold [expr {$y_top - 2.9}]
rect nwell 2.8 [expr {$y_hold - 3.4}] 25.0 [expr {$y_hold + 3.4}]
rect hvntap 3.6 [expr {$y_hold - 2.0}] 4.8 [expr {$y_hold + 2.0}]
rect hvntapc 3.9 [expr {$y_hold - 1.7}] 4.5 [expr {$y_hold + 1.7}]
vline metal1 4.2 [expr {$y_hold - 1.7}] [expr {$y_sw_vdda - 0.2}] 0.6
stack 4.2 $y_sw_vdda 1 3
foreach name {a b c} x {9.0 15.5 22.0} gate [list $y_en $y_sw_vdda $y_sw_vdda] {
    lassign [mos m_hold_$name sg13_hv_pmos 5 0.45 4 $x $y_hold top] top bottom
    set tp [lsearch $ring ${name}_p]
    set tn [lsearch $ring ${name}_n]
    vline metal4 [expr {$x - 1.0}] $top [track ring $tp]
    stack [expr {$x - 1.0}] $top 3 4
    tap ring $tp [expr {$x - 1.0}] 4
    vline metal4 [expr {$x + 1.0}] $bottom [track ring $tn]
    stack [expr {$x + 1.0}] $bottom 3 4
    tap ring $tn [expr {$x + 1.0}] 4
    vline metal1 $x [gate_y 5 $y_hold bottom] [expr {$gate - 0.2}]
    stack $x $gate 1 3
}

# kick sink on a_p and its five dummies: switch and mirror share the top strap
foreach net $ring k {0 1 2 3 4 5} {
    set x [expr {30.0 + 10.0 * $k}]
    set xm [expr {$x + 4.0}]
    lassign [mos m_kick_switch_$net sg13_hv_nmos 5 0.45 1 $x [expr {$y_top - 2.9}] bottom] internal drain
    lassign [mos m_kick_mirror_$net sg13_hv_nmos 10 1 2 $xm [expr {$y_top - 5.4}] bottom] internal source
    hline metal3 $internal $x $xm
    vline metal4 $x $drain [track ring $k]
    stack $x $drain 3 4
    tap ring $k $x 4
    vline metal3 $xm $source $y_sw_vss 0.6
    set gate [expr {$net eq "a_p" ? $y_kick : $y_sw_vss}]
    vline metal1 [expr {$x + 0.3}] [gate_y 5 [expr {$y_top - 2.9}] bottom] [expr {$gate - 0.2}]
    stack [expr {$x + 0.3}] $gate 1 3
    vline metal1 [expr {$xm + 0.6}] [gate_y 10 [expr {$y_top - 5.4}] bottom] [expr {$y_kbias - 0.2}]
    stack [expr {$xm + 0.6}] $y_kbias 1 3
    rect ptap [expr {$x + 6.9}] [expr {$y_top - 7.4}] [expr {$x + 8.1}] [expr {$y_top - 3.4}]
    rect ptapc [expr {$x + 7.2}] [expr {$y_top - 7.1}] [expr {$x + 7.8}] [expr {$y_top - 3.7}]
    vline metal1 [expr {$x + 7.5}] [expr {$y_top - 7.1}] [expr {$y_sw_vss + 0.2}] 0.6
    stack [expr {$x + 7.5}] $y_sw_vss 1 3
}
rect ptap 92.0 [expr {$y_sw_vss - 0.6}] 94.0 [expr {$y_sw_vss + 0.6}]
rect ptapc 92.3 [expr {$y_sw_vss - 0.3}] 93.7 [expr {$y_sw_vss + 0.3}]
rect metal1 90.8 [expr {$y_sw_vss - 0.3}] 93.7 [expr {$y_sw_vss + 0.3}]
stack 91.0 $y_sw_vss 1 3

# STAGE CAPACITORS
# Columns a, b, c and rows _p over _n, each top plate led out north on a tab and down to metal4.
set cap_pitch 46.0
set cap_size 41.1
set cap_x0 100.0
set cap_top [expr {$y_top - 20.5}]
foreach column {a b c} ci {0 1 2} {
    foreach row {p n} ri {0 1} offset {-3.0 3.0} {
        set cx [expr {$cap_x0 + $ci * $cap_pitch}]
        set cy [expr {$cap_top - $cap_size - $ri * $cap_pitch}]
        box values ${cx}um ${cy}um ${cx}um ${cy}um
        magic::gencell sg13g2::cap_cmim c_${column}_$row w 39.9 l 39.9 wmax 40 lmax 40
        set tx [expr {$cx + $cap_size / 2.0 + $offset}]
        set ty [expr {$cy + $cap_size + 1.6}]
        rect metal6 [expr {$tx - 1.0}] [expr {$cy + $cap_size - 4.0}] [expr {$tx + 1.0}] [expr {$ty + 0.8}]
        stack $tx $ty 4 6
        set t [lsearch $ring ${column}_$row]
        vline metal4 $tx $ty [track ring $t]
        tap ring $t $tx 4
        # bottom plates joined to vdda along the column and along the rows
        rect metal5 [expr {$cx + 3.0}] $cy [expr {$cx + 6.0}] [expr {$cy + $cap_size + 5.5}]
        if {$ci < 2} {
            rect metal5 [expr {$cx + $cap_size}] [expr {$cy + 10.0}] [expr {$cx + $cap_pitch}] [expr {$cy + 13.0}]
        }
    }
}
stack [expr {$cap_x0 + 4.5}] $y_sw_vdda 3 5

# RING TRACKS
foreach key [dict keys $taps] {
    lassign [split $key ,] channel index
    set xs [lsort -real [dict get $taps $key]]
    hline metal3 [track $channel $index] [expr {[lindex $xs 0] - 0.5}] [expr {[lindex $xs end] + 0.5}]
}

# PORTS
foreach net $ring index {0 1 2 3 4 5} {
    set y [track ring $index]
    set x [expr {[lindex [lsort -real [dict get $taps ring,$index]] 0] - 0.5}]
    pin $net metal3 $x [expr {$y - 0.3}] [expr {$x + 1.0}] [expr {$y + 0.3}]
}
pin vdda metal3 0 [expr {$y_vdda_top - 0.3}] 1.0 [expr {$y_vdda_top + 0.3}]
pin pbias metal3 0 [expr {$y_pbias - 0.3}] 1.0 [expr {$y_pbias + 0.3}]
pin vss metal3 0 [expr {$y_vss - 0.3}] 1.0 [expr {$y_vss + 0.3}]
pin nbias metal3 0 [expr {$y_nbias - 0.3}] 1.0 [expr {$y_nbias + 0.3}]
pin ncas metal3 0 [expr {$y_ncas - 0.3}] 1.0 [expr {$y_ncas + 0.3}]
pin kbias metal3 0 [expr {$y_kbias - 0.3}] 1.0 [expr {$y_kbias + 0.3}]
pin kick_hv metal3 0 [expr {$y_kick - 0.3}] 1.0 [expr {$y_kick + 0.3}]
pin en_hv metal3 0 [expr {$y_en - 0.3}] 1.0 [expr {$y_en + 0.3}]

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/bp_core.gds
quit -noprompt
