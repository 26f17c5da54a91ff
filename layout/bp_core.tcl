# bp_core: three ring stages with their references, six stage capacitors, hold switches and kick sink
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

# Via arrays from metal lo up to metal hi over a whole box (Magic cuts each area into an array)
proc vias {x1 y1 x2 y2 lo hi} {
    for {set level $lo} {$level < $hi} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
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

proc centre {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    shift $name [expr {$x - ($x1 + $x2) / 2.0}] [expr {$y - ($y1 + $y2) / 2.0}]
}

# MOS FROM THE KIT GENERATOR
# The device is centred on x y. Even diffusion stripes are strapped on metal3 near the top or the
# bottom edge as asked, odd stripes on the other edge. Returns the two strap centre lines.
proc mos {name type w l nf x y evens} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 viagate 0 conn_gates 1
    centre $name $x $y

    # a 2 um device gets narrow straps
    set strap [expr {$w < 4 ? 0.4 : 0.6}]
    set inset [expr {$w < 4 ? 0.65 : 0.8}]
    set pitch [expr {$l + 0.38}]
    set top [expr {$y + $w / 2.0 - $inset}]
    set bottom [expr {$y - $w / 2.0 + $inset}]
    set left [expr {$x - $nf * $pitch / 2.0}]
    hline metal3 $top [expr {$left - 0.1}] [expr {$left + $nf * $pitch + 0.1}] $strap
    hline metal3 $bottom [expr {$left - 0.1}] [expr {$left + $nf * $pitch + 0.1}] $strap
    set half [expr {$strap / 2.0 - 0.1}]
    for {set i 0} {$i <= $nf} {incr i} {
        set y_strap [expr {($i % 2 == 0) == ($evens eq "top") ? $top : $bottom}]
        set sx [expr {$left + $i * $pitch}]
        rect via2 [expr {$sx - 0.1}] [expr {$y_strap - $half}] [expr {$sx + 0.1}] [expr {$y_strap + $half}]
    }
    return [list $top $bottom]
}

# Gate strap of a generated MOS on the top or bottom edge, in metal1
proc gate_y {w y side} {
    expr {$side eq "top" ? $y + $w / 2.0 + 0.22 : $y - $w / 2.0 - 0.22}
}

# Half the drawn width of an nf-finger device of length l
proc half_width {l nf} {
    expr {$nf * ($l + 0.38) / 2.0}
}

# Supply strap of a MOS: a via3 row along its metal3 strap into a metal4 plate over the device,
# and a via4 array up to the block's metal5 plate. y1 y2 bound the metal4 plate.
proc supply_strap {x half strap y1 y2} {
    rect via3 [expr {$x - $half + 0.2}] [expr {$strap - 0.2}] [expr {$x + $half - 0.2}] [expr {$strap + 0.2}]
    rect metal4 [expr {$x - $half - 0.1}] $y1 [expr {$x + $half + 0.1}] $y2
    vias [expr {$x - $half + 0.3}] [expr {$y1 + 0.3}] [expr {$x + $half - 0.3}] [expr {$y2 - 0.3}] 4 5
}

proc npn {name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell npn13G2 child 0 0
    identify $name
    select clear
}

# FLOORPLAN
# Every ring net runs the whole core in the channels it uses, so the six nets carry the same
# wiring. Neighbouring tracks are 60 degrees apart in phase, never the two sides of one stage.
set ring {a_p b_n c_p a_n b_p c_n}
set stage_width 140.0
set core_width [expr {3 * $stage_width}]
proc track {channel index} {
    switch $channel {
        below { expr {9.9 + 2.0 * $index} }
        above { expr {$index == 0 ? 29.6 : 33.4} }
        ring  { expr {-11.9 - 2.0 * $index} }
    }
}

# Leads into the ring channel cross all of it, whichever track they tap.
set y_ring_top -10.9
set y_ring_bottom -22.9
set y_top -25.9
set cap_size 41.1    ;# cap_cmim of 39.9 um with its bottom plate

# Each stage uses the same two tracks of its own channel above.
proc above {side} {
    expr {$side eq "p" ? 0 : 2}
}

# Taps on the channel above are kept per stage.
set taps [dict create]
set group ""
proc tap {channel index x from} {
    global taps group
    dict lappend taps $channel,$index,[expr {$channel eq "above" ? $group : ""}] $x
    if {$from < 3} {
        stack $x [track $channel $index] $from 3
    } else {
        stack $x [track $channel $index] 3 4
    }
}
set y_npn 25.5
set y_pmos 44.5
set y_tail_bus 6.6
set y_vdda_npn 36.2
set y_vdda_shield 27.0    ;# under the outputs above, as the vdda bus is over them
set y_vdda_top 51.2
set y_pbias 52.2
set y_vss -6.4
set y_nbias -7.4
set y_icas -8.4

hline metal3 $y_pbias 0 $core_width
hline metal3 $y_nbias 0 $core_width
hline metal3 $y_icas 0 $core_width

# SUPPLY PLATES
# Each stage has one metal5 plate for vss over its tail row and one for vdda over its bipolar and
# source rows, which is also its capacitors' bottom plate.
# The star straps on TopMetal1 and TopMetal2 meet at the ports in the middle of the core: stages
# a and c reach them on their own halves, and stage b's plate joins them only under the ports.
set vss_plate {-7.0 5.6}
set vdda_plate {23.0 81.0}    ;# over the bipolar row and the stage capacitors
set vss_band {-7.0 23.0}
set vdda_band {28.0 81.0}
set y_slot 52.5    ;# centre of the 1 um slot in each vdda plate, where vdda's top metals split
set port_x1 [expr {$core_width / 2.0 - 10.0}]
set port_x2 [expr {$core_width / 2.0 + 10.0}]

# STAGE
# Loads at both ends and the pair interdigitated ABBA about the row's centre, an end dummy on
# either side. Slots right of the tail and source rows hold bp_ref's devices.
proc stage {index in_p in_n out_p out_n} {
    global ring stage_width y_npn y_pmos y_tail_bus y_vdda_npn y_vdda_top y_pbias y_vss y_nbias y_icas
    global y_vdda_shield
    global vss_plate vdda_plate
    set x0 [expr {$index * $stage_width}]
    set tin_p [lsearch $ring $in_p]
    set tin_n [lsearch $ring $in_n]
    set tout_p [lsearch $ring $out_p]
    set tout_n [lsearch $ring $out_n]
    set s [string index "abc" $index]
    set ::group $s

    # bipolar row
    set roles {d lp ln p n n p p n n p p n n p ln lp d}
    for {set i 0} {$i < 18} {incr i} {
        set x [expr {$x0 + 4.0 + 6.6 * $i}]
        set role [lindex $roles $i]
        npn q_${s}_$i $x $y_npn
        set side [string index $role end]
        set t_in [expr {$role eq "p" ? $tin_p : $tin_n}]
        set ya [track above [above $side]]
        if {$role eq "d"} {
            # dummy: collector, base and emitter on vdda, each on a 2 by 2 array at the bus
            rect metal1 [expr {$x - 0.975}] [expr {$y_npn - 1.26}] [expr {$x - 0.725}] [expr {$y_npn + 1.25}]
            vline metal1 [expr {$x - 0.725}] [expr {$y_npn + 1.1}] [expr {$y_vdda_npn + 0.2}]
            vline metal2 $x [expr {$y_npn + 0.5}] [expr {$y_vdda_npn + 0.2}]
            set y1 [expr {$y_vdda_npn - 0.65}]
            set y2 [expr {$y_vdda_npn + 0.65}]
            rect metal1 [expr {$x - 1.65}] $y1 [expr {$x - 0.5}] $y2
            rect metal2 [expr {$x - 1.65}] $y1 [expr {$x - 0.5}] $y2
            rect metal2 [expr {$x - 0.2}] $y1 [expr {$x + 1.0}] $y2
            rect metal3 [expr {$x - 1.65}] $y1 [expr {$x + 1.0}] $y2
            vias [expr {$x - 1.6}] [expr {$y1 + 0.05}] [expr {$x - 0.55}] [expr {$y2 - 0.05}] 1 3
            vias [expr {$x - 0.15}] [expr {$y1 + 0.05}] [expr {$x + 0.95}] [expr {$y2 - 0.05}] 2 3
        } elseif {[string index $role 0] eq "l"} {
            # diode load: collector and base on a pad left of the device with arrays of every level up
            # to the vdda plate, emitter on a lead as wide as its pad with an array onto the output track
            set y1 [expr {$y_npn - 2.4}]
            set y2 [expr {$y_npn + 2.8}]
            rect metal1 [expr {$x - 4.2}] $y1 [expr {$x - 0.725}] $y2
            foreach layer {metal2 metal3 metal4} {
                rect $layer [expr {$x - 4.2}] $y1 [expr {$x - 1.2}] $y2
            }
            vias [expr {$x - 4.1}] [expr {$y1 + 0.1}] [expr {$x - 1.3}] [expr {$y2 - 0.1}] 1 5
            vline metal1 [expr {$x - 0.725}] [expr {$y_npn + 1.1}] [expr {$y_vdda_npn + 0.2}]
            stack [expr {$x - 0.725}] $y_vdda_npn 1 3
            rect metal2 [expr {$x - 0.925}] [expr {$y_npn + 0.5}] [expr {$x + 0.925}] [expr {$ya + 1.0}]
            vias [expr {$x - 0.825}] [expr {$ya - 0.9}] [expr {$x + 0.825}] [expr {$ya + 0.9}] 2 3
            dict lappend ::taps above,[above $side],$s $x

            # supply vias beside each load
            vias [expr {$x + 1.0}] [expr {$y_vdda_npn - 0.3}] [expr {$x + 3.0}] [expr {$y_vdda_npn + 0.3}] 3 5
        } else {
            # pair: collector up to the output track, base down to the input track, emitter down to the
            # tail bus, each on 2 by 2 arrays
            vline metal1 [expr {$x - 0.725}] [expr {$y_npn + 1.1}] [expr {$ya + 0.6}] 1.2
            rect metal2 [expr {$x - 1.325}] [expr {$ya - 0.6}] [expr {$x - 0.125}] [expr {$ya + 0.6}]
            vias [expr {$x - 1.275}] [expr {$ya - 0.55}] [expr {$x - 0.175}] [expr {$ya + 0.55}] 1 3
            dict lappend ::taps above,[above $side],$s [expr {$x - 0.725}]

            # the base pad stands 0.275 um clear of the 0.6 um emitter line, over the 0.24 um that
            # metal2 asks beside a line wider than 0.39 um (M2.e)
            set yb [track below $t_in]
            vline metal1 [expr {$x + 1.125}] [expr {$y_npn - 1.1}] [expr {$yb - 0.6}] 1.2
            rect metal2 [expr {$x + 0.575}] [expr {$yb - 0.6}] [expr {$x + 1.725}] [expr {$yb + 0.6}]
            rect metal3 [expr {$x + 0.575}] [expr {$yb - 0.6}] [expr {$x + 1.725}] [expr {$yb + 0.6}]
            vias [expr {$x + 0.625}] [expr {$yb - 0.55}] [expr {$x + 1.675}] [expr {$yb + 0.55}] 1 3

            vline metal2 $x [expr {$y_npn - 0.5}] $y_tail_bus 0.6
            rect metal2 [expr {$x - 0.6}] [expr {$y_tail_bus - 0.6}] [expr {$x + 0.6}] [expr {$y_tail_bus + 0.6}]
            rect metal3 [expr {$x - 0.6}] [expr {$y_tail_bus - 0.6}] [expr {$x + 0.6}] [expr {$y_tail_bus + 0.6}]
            vias [expr {$x - 0.55}] [expr {$y_tail_bus - 0.55}] [expr {$x + 0.55}] [expr {$y_tail_bus + 0.55}] 2 3
        }
    }
    hline metal3 $y_tail_bus [expr {$x0 + 20.0}] [expr {$x0 + 100.0}]
    hline metal3 $y_vdda_shield [expr {$x0 + 3.0}] [expr {$x0 + 138.0}]
    hline metal3 $y_vdda_npn [expr {$x0 + 2.0}] [expr {$x0 + 120.0}] 1.0

    # load sources, sources on even stripes; the well also holds the slot's PMOS
    rect nwell [expr {$x0 + 11.5}] [expr {$y_pmos - 5.8}] [expr {$x0 + 119.5}] [expr {$y_pmos + 5.8}]
    foreach x [list [expr {$x0 + 13.0}] [expr {$x0 + 45.0}] [expr {$x0 + 77.5}] [expr {$x0 + 84.0}] \
            [expr {$x0 + 117.0}]] {
        rect hvntap [expr {$x - 0.6}] [expr {$y_pmos - 4.0}] [expr {$x + 0.6}] [expr {$y_pmos + 4.0}]
        rect hvntapc [expr {$x - 0.3}] [expr {$y_pmos - 3.7}] [expr {$x + 0.3}] [expr {$y_pmos + 3.7}]
        vline metal1 $x [expr {$y_pmos - 3.7}] [expr {$y_vdda_top + 0.2}] 0.6
        stack $x $y_vdda_top 1 3
    }
    hline metal3 $y_vdda_top [expr {$x0 + 12.0}] [expr {$x0 + 118.0}]
    foreach side {p n} x [list [expr {$x0 + 30.0}] [expr {$x0 + 60.0}]] {
        lassign [mos m_source_${s}_$side sg13_hv_pmos 10 1 18 $x $y_pmos top] top bottom
        vline metal3 $x $top $y_vdda_top 0.6
        supply_strap $x [half_width 1 18] $top [expr {$y_pmos - 2.2}] [expr {$top + 0.5}]
        vline metal4 $x $bottom [track above [above $side]]
        stack $x $bottom 3 4
        tap above [above $side] $x 4
        set gy [gate_y 10 $y_pmos top]
        vline metal1 [expr {$x + 0.5}] $gy [expr {$y_pbias + 0.2}]
        stack [expr {$x + 0.5}] $y_pbias 1 3
    }
    vias [expr {$x0 + 12.0}] [expr {$y_vdda_top - 0.3}] [expr {$x0 + 14.0}] [expr {$y_vdda_top + 0.3}] 3 5
    # a slot between the capacitors keeps the plate within the 30 um slit rule (Slt.c)
    rect metal5 [expr {$x0 + 6.2}] [lindex $vdda_plate 0] [expr {$x0 + 133.8}] [lindex $vdda_plate 1]
    box values [expr {$x0 + 6.2 + $::cap_size}]um [expr {$::y_slot - 0.5}]um \
        [expr {$x0 + 133.8 - $::cap_size}]um [expr {$::y_slot + 0.5}]um
    erase metal5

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
    supply_strap $xt [half_width 1 30] $source [expr {$y_vss - 0.3}] 5.0
    rect via3 [expr {$xt - 20.0}] [expr {$y_vss - 0.2}] [expr {$xt + 20.0}] [expr {$y_vss + 0.2}]
    foreach x [list $xc $xt] bus [list $y_icas $y_nbias] {
        vline metal1 $x [gate_y 10 0 bottom] [expr {$bus - 0.2}]
        stack $x $bus 1 3
    }
    rect metal5 [expr {$x0 + 2.0}] [lindex $vss_plate 0] [expr {$x0 + 134.0}] [lindex $vss_plate 1]

    hline metal3 $y_vss [expr {$x0 + 2.0}] [expr {$x0 + 134.0}]

    # outputs and stage capacitors, _p at the stage's left edge and _n at its right
    # A lead runs down across the channels below and ring, and a via stack beside the vdda plate
    # runs up to the capacitor, whose bottom plate is the vdda plate itself. Everything is drawn
    # relative to the output's track, so the six nets carry the same wiring.
    global taps y_ring_bottom cap_size
    foreach t [list $tout_p $tout_n] side {p n} x [list [expr {$x0 + 3.1}] [expr {$x0 + 136.9}]] \
            cx [list [expr {$x0 + 6.2}] [expr {$x0 + 133.8 - $cap_size}]] net [list $out_p $out_n] {
        set ya [track above [above $side]]
        vline metal4 $x $ya [expr {$y_ring_bottom - 0.5}] 3.0
        dict lappend taps above,[above $side],$s $x
        foreach channel {below ring} {
            set y [track $channel $t]
            vias [expr {$x - 1.3}] [expr {$y - 0.2}] [expr {$x + 1.3}] [expr {$y + 0.2}] 3 4
        }

        # via stack up to TopMetal1
        set x1 [expr {$x - 2.1}]
        set x2 [expr {$x + 2.1}]
        set top [expr {$ya + 20.0}]
        rect metal3 $x1 [expr {$ya - 1.0}] $x2 [expr {$ya + 5.3}]
        vias [expr {$x1 + 0.3}] [expr {$ya - 0.7}] [expr {$x2 - 0.3}] [expr {$ya + 5.0}] 3 4
        rect metal4 $x1 [expr {$ya - 1.0}] $x2 $top
        rect metal5 $x1 [expr {$ya - 1.0}] $x2 $top
        vias [expr {$x1 + 0.3}] [expr {$ya - 0.7}] [expr {$x2 - 0.3}] [expr {$top - 0.3}] 4 5
        rect metal6 $x1 [expr {$ya - 1.0}] $x2 $top
        vias [expr {$x1 + 0.5}] [expr {$ya - 0.5}] [expr {$x2 - 0.5}] [expr {$top - 0.5}] 5 6
        pin $net metal3 [expr {$x - 0.5}] [expr {$ya - 0.3}] [expr {$x + 0.5}] [expr {$ya + 0.3}]

        # capacitor on the vdda plate, its top plate joined by a TopMetal1 tab
        set cy [expr {$ya + 5.4}]
        box values ${cx}um ${cy}um ${cx}um ${cy}um
        magic::gencell sg13g2::cap_cmim c_${s}_$side w 39.9 l 39.9 wmax 40 lmax 40
        if {$side eq "p"} {
            rect metal6 $x1 [expr {$cy + 1.0}] [expr {$cx + 6.0}] $top
        } else {
            rect metal6 [expr {$cx + $cap_size - 6.0}] [expr {$cy + 1.0}] $x2 $top
        }
    }
}

# Substrate ties under a stage's vss bus, broken where gate leads pass
proc ties {x0 gaps} {
    global y_vss
    set edges [list [expr {$x0 + 2.0}]]
    foreach x [lsort -real $gaps] { lappend edges [expr {$x - 1.5}] [expr {$x + 1.5}] }
    lappend edges [expr {$x0 + 134.0}]
    foreach {x1 x2} $edges {
        if {$x2 - $x1 < 2.0} continue
        rect ptap $x1 [expr {$y_vss - 0.6}] $x2 [expr {$y_vss + 0.6}]
        rect ptapc [expr {$x1 + 0.3}] [expr {$y_vss - 0.3}] [expr {$x2 - 0.3}] [expr {$y_vss + 0.3}]
        stack [expr {($x1 + $x2) / 2.0}] $y_vss 1 3
    }
}

stage 0 c_p c_n a_p a_n
stage 1 a_p a_n b_p b_n
stage 2 b_p b_n c_p c_n

# TAIL REFERENCE AND COPY
# The reference sits in stage b's tail slot and the copy stack in stage c's, each a third of a
# tail stack drawn the same way, on the stage's own vss plate. The lead leaves at x0 + 124.
proc reference {x0 name_unit name_cascode lead} {
    global y_nbias y_icas y_vss
    set xu [expr {$x0 + 95.0}]
    set xq [expr {$x0 + 111.0}]
    lassign [mos $name_unit sg13_hv_nmos 10 1 10 $xu 0 bottom] foot source
    lassign [mos $name_cascode sg13_hv_nmos 10 0.5 10 $xq 0 top] foot drain
    hline metal3 $foot $xu $xq
    hline metal3 $drain $xq [expr {$x0 + 124.3}]
    supply_strap $xu [half_width 1 10] $source [expr {$y_vss - 0.3}] 5.0
    vline metal3 $xu $source $y_vss 0.6
    rect via3 [expr {$xu - 6.5}] [expr {$y_vss - 0.2}] [expr {$xu + 6.5}] [expr {$y_vss + 0.2}]
    foreach x [list $xu $xq] bus [list $y_nbias $y_icas] {
        vline metal1 $x [gate_y 10 0 bottom] [expr {$bus - 0.2}]
        stack $x $bus 1 3
    }
    return $drain
}

set x0 $stage_width
set y_idac [reference $x0 xm_ref xm_ref_cascode idac]

# nbias resistor from idac, above the lead
box values 0 0 0 0
magic::gencell sg13g2::rppd xr_nbias w 1 l 2 guard 0 bar 0
centre xr_nbias [expr {$x0 + 120.0}] 0.5
stack [expr {$x0 + 120.0}] 1.74 2 3
vline metal3 [expr {$x0 + 120.0}] 1.74 $y_idac 0.4
hline metal3 $y_idac [expr {$x0 + 119.6}] [expr {$x0 + 120.4}]
vline metal2 [expr {$x0 + 121.0}] -0.74 [expr {$y_nbias + 0.2}]
rect metal2 [expr {$x0 + 119.6}] -0.94 [expr {$x0 + 121.2}] -0.54
stack [expr {$x0 + 121.0}] $y_nbias 2 3

# cascode diode on icas, beside the tail reference
lassign [mos xm_cascode_diode sg13_hv_nmos 2 4 1 [expr {$x0 + 129.0}] 0 top] source drain
vline metal4 [expr {$x0 + 129.0}] $drain $y_icas
stack [expr {$x0 + 129.0}] $drain 3 4
stack [expr {$x0 + 129.0}] $y_icas 3 4
vline metal1 [expr {$x0 + 127.0}] [gate_y 2 0 bottom] [expr {$y_icas - 0.2}]
stack [expr {$x0 + 127.0}] $y_icas 1 3
supply_strap [expr {$x0 + 129.0}] [half_width 4 1] $source 0.1 3.0
ties $x0 [list [expr {$x0 + 20.0}] [expr {$x0 + 60.0}] [expr {$x0 + 95.0}] [expr {$x0 + 111.0}] \
    [expr {$x0 + 121.0}] [expr {$x0 + 127.0}]]
pin idac metal3 [expr {$x0 + 123.3}] [expr {$y_idac - 0.3}] [expr {$x0 + 124.3}] [expr {$y_idac + 0.3}]

# copy stack on pbias
# Its current returns on a metal5 line of its own to the source reference's drain, so the pbias
# bus carries no current and every source gate sees the diode's own voltage.
set y_return 21.4    ;# clear of the vdda plate over the bipolar rows
set x0 [expr {2 * $stage_width}]
set y_copy [reference $x0 xm_copy xm_copy_cascode pbias]
vline metal4 [expr {$x0 + 124.0}] $y_copy $y_return
stack [expr {$x0 + 124.0}] $y_copy 3 4
stack [expr {$x0 + 124.0}] $y_return 4 5
hline metal5 $y_return [expr {$stage_width + 123.5}] [expr {$x0 + 124.5}] 1.0
ties $x0 [list [expr {$x0 + 20.0}] [expr {$x0 + 60.0}] [expr {$x0 + 95.0}] [expr {$x0 + 111.0}]]

# LOAD SOURCE REFERENCE
# The diode sits in stage b's source slot, on the same vdda plate as the sources it feeds.
set x0 $stage_width
set xs [expr {$x0 + 100.5}]
lassign [mos xm_source_ref sg13_hv_pmos 10 1 20 $xs $y_pmos top] top bottom
vline metal3 $xs $top $y_vdda_top 0.6
supply_strap $xs [half_width 1 20] $top [expr {$y_pmos - 2.2}] [expr {$top + 0.5}]
set gy [gate_y 10 $y_pmos top]
vline metal1 [expr {$xs + 0.5}] $gy [expr {$y_pbias + 0.2}]
stack [expr {$xs + 0.5}] $y_pbias 1 3
hline metal3 $bottom [expr {$xs - 13.9}] [expr {$x0 + 124.3}]
vline metal4 [expr {$x0 + 124.0}] $y_return $y_pbias
stack [expr {$x0 + 124.0}] $bottom 3 4
stack [expr {$x0 + 124.0}] $y_return 4 5
stack [expr {$x0 + 124.0}] $y_pbias 3 4

# KICK BIAS
# The kick source sits in stage a's source slot and its diode in stage a's tail slot. kbias runs
# down at x = 128 to the kick mirrors.
set y_sw_vss [expr {$y_top - 11.7}]
set y_kbias [expr {$y_top - 12.7}]
set y_kick [expr {$y_top - 13.7}]
set y_en [expr {$y_top - 14.7}]
set y_sw_vdda [expr {$y_top - 15.7}]
set x_kbias 128.0

set xk 100.5
lassign [mos xm_kick_source sg13_hv_pmos 9 1 5 $xk $y_pmos top] top bottom
vline metal3 $xk $top $y_vdda_top 0.6
supply_strap $xk [half_width 1 5] $top [expr {$y_pmos - 2.2}] [expr {$top + 0.5}]
set gy [gate_y 9 $y_pmos top]
vline metal1 [expr {$xk + 0.5}] $gy [expr {$y_pbias + 0.2}]
stack [expr {$xk + 0.5}] $y_pbias 1 3
hline metal3 $bottom [expr {$xk - 3.5}] [expr {$x_kbias + 0.3}]
stack $x_kbias $bottom 3 4

set xd 123.0
lassign [mos xm_kick_diode sg13_hv_nmos 10 1 2 $xd 0 bottom] top source
hline metal3 $top [expr {$xd - 1.5}] [expr {$x_kbias + 0.3}]
stack $x_kbias $top 3 4
supply_strap $xd [half_width 1 2] $source [expr {$y_vss - 0.3}] 3.0
rect via3 [expr {$xd - 1.2}] [expr {$y_vss - 0.2}] [expr {$xd + 1.2}] [expr {$y_vss + 0.2}]
vline metal1 $xd [gate_y 10 0 top] 5.9
hline metal1 5.9 [expr {$xd - 0.2}] [expr {$x_kbias + 0.2}] 0.3
stack $x_kbias 5.9 1 4
vline metal4 $x_kbias $bottom $y_kbias
stack $x_kbias $y_kbias 3 4
ties 0 [list 20.0 60.0]

# SUPPLY STARS
# Each stage's metal5 plates reach the straps through via5 arrays, stages a and c over their own
# width and stage b only under the ports. vdda's TopMetal1 is cut into one piece a stage between
# the capacitors' top plates, and its TopMetal2 joins the pieces.
proc star {plate band gaps} {
    global stage_width core_width port_x1 port_x2
    lassign $plate p1 p2
    lassign $band b1 b2
    rect metal6 2.0 $b1 [expr {$core_width - 6.0}] $b2
    foreach x1 [list 4.0 [expr {2 * $stage_width + 4.0}]] {
        vias $x1 [expr {$p1 + 1.0}] [expr {$x1 + 126.0}] [expr {$p2 - 1.0}] 5 6
    }
    vias $port_x1 [expr {$p1 + 1.0}] $port_x2 [expr {$p2 - 1.0}] 5 6
    set edges [list 2.0]
    foreach x $gaps { lappend edges [expr {$x - 6.0}] [expr {$x + 6.0}] }
    lappend edges [expr {$core_width - 6.0}]
    foreach {x1 x2} $edges {
        rect metal7 $x1 $b1 $x2 $b2
        for {set x [expr {$x1 + 2.0}]} {$x < $x2 - 6.0} {set x [expr {$x + 16.0}]} {
            vias $x [expr {$b1 + 1.0}] [expr {min($x + 12.0, $x2 - 2.0)}] [expr {$b2 - 1.0}] 6 7
        }
    }
}
star $vss_plate $vss_band {}

# vdda's top metals in two bands, each under the 30 um slit rule, split where the plate is slotted.
# The bands are wider than 5 um and run the whole core, so they stand 5 um apart (TM2.bR).
lassign $vdda_band b1 b2
set y_split1 [expr {$y_slot - 2.5}]
set y_split2 [expr {$y_slot + 2.5}]
foreach {y1 y2} [list $b1 $y_split1 $y_split2 $b2] {
    rect metal7 2.0 $y1 [expr {$core_width - 6.0}] $y2
    foreach index {0 1 2} {
        set x1 [expr {$index * $stage_width + 48.4}]
        set x2 [expr {$index * $stage_width + 91.6}]
        rect metal6 $x1 $y1 $x2 $y2
        set v1 [expr {max($y1, [lindex $vdda_plate 0]) + 1.0}]
        if {$index == 1} {
            vias $port_x1 $v1 $port_x2 [expr {$y2 - 1.0}] 5 6
        } else {
            vias [expr {$x1 + 1.0}] $v1 [expr {$x2 - 1.0}] [expr {$y2 - 1.0}] 5 6
        }
        for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 6.0} {set x [expr {$x + 16.0}]} {
            vias $x [expr {$y1 + 1.0}] [expr {min($x + 12.0, $x2 - 1.0)}] [expr {$y2 - 1.0}] 6 7
        }
    }
}

# HOLD SWITCHES, KICK SINK AND DUMMIES
hline metal3 $y_sw_vss 0 130
hline metal3 $y_kbias 0 [expr {$x_kbias + 0.3}]
foreach y [list $y_kick $y_en] { hline metal3 $y 0 95 }
hline metal3 $y_sw_vdda 0 130

# switch supplies joined to stage a's buses, which carry no switch current at rest
vline metal4 26.0 $y_sw_vdda [expr {$y_vdda_npn}]
stack 26.0 $y_sw_vdda 3 4
stack 26.0 $y_vdda_npn 3 4
vline metal4 27.0 $y_sw_vss $y_vss
stack 27.0 $y_sw_vss 3 4
stack 27.0 $y_vss 3 4

# hold switches, one a stage, four 10 um fingers, drains on the _p side (even stripes)
set y_hold [expr {$y_top - 5.9}]
rect nwell 2.8 [expr {$y_hold - 5.9}] 25.0 [expr {$y_hold + 5.9}]
rect hvntap 3.6 [expr {$y_hold - 2.0}] 4.8 [expr {$y_hold + 2.0}]
rect hvntapc 3.9 [expr {$y_hold - 1.7}] 4.5 [expr {$y_hold + 1.7}]
vline metal1 4.2 [expr {$y_hold - 1.7}] [expr {$y_sw_vdda - 0.2}] 0.6
stack 4.2 $y_sw_vdda 1 3
foreach name {a b c} x {9.0 15.5 22.0} {
    lassign [mos m_hold_$name sg13_hv_pmos 10 0.45 4 $x $y_hold top] top bottom
    set tp [lsearch $ring ${name}_p]
    set tn [lsearch $ring ${name}_n]
    vline metal4 [expr {$x - 1.0}] $top $y_ring_top
    stack [expr {$x - 1.0}] $top 3 4
    tap ring $tp [expr {$x - 1.0}] 4
    vline metal4 [expr {$x + 1.0}] $bottom $y_ring_top
    stack [expr {$x + 1.0}] $bottom 3 4
    tap ring $tn [expr {$x + 1.0}] 4
    vline metal1 $x [gate_y 10 $y_hold bottom] [expr {$y_en - 0.2}]
    stack $x $y_en 1 3
}

# kick sink on a_p and its five dummies: switch and mirror share the top strap
foreach net {a_p a_n b_p b_n c_p c_n} k {0 1 2 3 4 5} {
    set x [expr {30.0 + 10.0 * $k}]
    set xm [expr {$x + 4.0}]
    set t [lsearch $ring $net]
    lassign [mos m_kick_switch_$net sg13_hv_nmos 5 0.45 1 $x [expr {$y_top - 2.9}] bottom] internal drain
    lassign [mos m_kick_mirror_$net sg13_hv_nmos 10 1 2 $xm [expr {$y_top - 5.4}] bottom] internal source
    hline metal3 $internal $x $xm
    vline metal4 $x $drain $y_ring_top
    stack $x $drain 3 4
    tap ring $t $x 4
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

# RING TRACKS
# Every track of the channels below and ring spans the whole core. Each stage's own two tracks
# above its bipolar row are 2 um wide, because they carry its capacitor current to the edge.
foreach key [dict keys $taps] {
    lassign [split $key ,] channel index stage
    set xs [lsort -real [dict get $taps $key]]
    if {$channel eq "above"} {
        hline metal3 [track $channel $index] [expr {[lindex $xs 0] - 1.5}] [expr {[lindex $xs end] + 1.5}] 2.0
    }
}
foreach index {0 1 2 3 4 5} {
    foreach channel {below ring} {
        hline metal3 [track $channel $index] 1.0 [expr {$core_width - 0.5}]
    }
}

# SHIELDS
# A vss track at each end of the channels below and ring gives the end tracks the same
# neighbours as the others. Each pair joins vss at one point.
foreach y {7.9 21.9} {
    hline metal3 $y 3.0 [expr {$core_width - 2.5}]
    stack 210.0 $y 3 6
}
foreach y {-9.9 -23.9} {
    hline metal3 $y 3.0 [expr {$core_width - 2.5}]
    stack 230.0 $y 3 4
}
vline metal4 230.0 -23.9 $y_vss
stack 230.0 $y_vss 3 4

# PORTS
# The ring nets are labelled where their stage's lead leaves the channel above (see the stage).
pin vdda metal6 $port_x1 [lindex $vdda_band 0] $port_x2 $y_split1
pin vss metal6 $port_x1 [lindex $vss_band 0] $port_x2 [lindex $vss_band 1]
# icas enters at its diode, so the cascode gate line carries no current
pin icas metal3 [expr {$stage_width + 125.0}] [expr {$y_icas - 0.3}] [expr {$stage_width + 126.0}] [expr {$y_icas + 0.3}]
pin kick_hv metal3 0 [expr {$y_kick - 0.3}] 1.0 [expr {$y_kick + 0.3}]
pin en_hv metal3 0 [expr {$y_en - 0.3}] 1.0 [expr {$y_en + 0.3}]

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/bp_core.gds
quit -noprompt
