# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tdc_core.tcl
# with LAYOUT_DIR naming the output folder (default build/layout).

set out_dir build/layout
if {[info exists ::env(LAYOUT_DIR)]} { set out_dir $::env(LAYOUT_DIR) }
file mkdir $out_dir

drc off
snap internal
crashbackups stop
load tdc_core -force

# PAINT HELPERS
# Coordinates in um. Every device is a kit generator cell of one finger; wider devices are repeated
# fingers, which netgen merges back into the schematic's W.

proc um {v} { return [expr {round($v * 200.0) / 200.0}] }

# Rows are drawn in their own frame; ox and oy place that frame in the core
set ox 0
set oy 0

proc rect {layer x1 y1 x2 y2} {
    global ox oy
    box values [um [expr {$x1 + $ox}]]um [um [expr {$y1 + $oy}]]um [um [expr {$x2 + $ox}]]um [um [expr {$y2 + $oy}]]um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.17}] [expr {$x + 0.19}] [expr {$y + 0.17}]
    rect m4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc vline {layer x y1 y2 half} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc hline {layer y x1 x2 half} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# DEVICE CELLS
# One generated cell per type and size, no guard ring, gate contact on top only. The geometry that
# the wiring needs is read back from the generated cell: contact column offset, diffusion extent
# and gate pad.

set device_types {
    n  sky130_fd_pr__nfet_01v8
    nl sky130_fd_pr__nfet_01v8_lvt
    p  sky130_fd_pr__pfet_01v8
    pl sky130_fd_pr__pfet_01v8_lvt
}

proc layer_bbox {layer} {
    box values -100000 -100000 100000 100000
    select clear
    select area $layer
    set b [select bbox]
    select clear
    return [lmap v $b {expr {$v * 0.005}}]
}

proc device {kind w l} {
    global device_types device_cache
    set key "$kind/$w/$l"
    if {[info exists device_cache($key)]} { return $device_cache($key) }
    set type [dict get $device_types $kind]
    box values 0 0 0 0
    magic::gencell sky130::$type gen_tmp w $w l $l nf 1 m 1 guard 0 topc 1 botc 0
    set def [instance list celldef gen_tmp]
    select cell gen_tmp
    delete
    load $def
    set pol [string index $kind 0]
    set contacts [layer_bbox ${pol}diffc]
    set diffusion [layer_bbox ${pol}diff]
    set pad [layer_bbox polycont]
    load tdc_core
    set column [expr {[lindex $contacts 2] - 0.085}]
    set device_cache($key) [dict create def $def column $column \
        bottom [lindex $diffusion 1] top [lindex $diffusion 3] \
        pad_low [expr {[lindex $pad 1] - 0.03}] pad_high [expr {[lindex $pad 3] + 0.03}]]
    return $device_cache($key)
}

proc place {def x y} {
    global ox oy
    # getcell takes the parent point in the snap units, here 5 nm
    getcell $def child 0 0 parent [expr {round(($x + $ox) * 200)}] [expr {round(($y + $oy) * 200)}]
}

# ROW OF FINGERS
# Each finger brings its drain, gate and source up on met2 at three columns of its own: drain and
# source above their contacts, the gate through a met1 jog to a column left of the drain. A channel
# of met3 tracks, one per net, lies above the row, so no two wires of different nets share a layer
# where they cross. Units are {kind w l drain gate source}, {tap n|p net}, or {buffers a1 y1 a2 y2}.

set spacing 0.45
set terminals {}

proc add_terminal {x y net} {
    global terminals ox oy
    lappend terminals [list [expr {$x + $ox}] [expr {$y + $oy}] $net]
}

proc finger {x kind w l drain gate source} {
    global spacing
    set d [device $kind $w $l]
    set c [dict get $d column]
    set y [expr {-[dict get $d bottom]}]
    set center [expr {$x + $spacing + $c}]
    place [dict get $d def] $center $y
    set pad_low [expr {$y + [dict get $d pad_low]}]
    set pad_high [expr {$y + [dict get $d pad_high]}]
    set via_y [expr {$pad_low - 0.31}]
    set gate_x $x
    rect m1 [expr {$gate_x - 0.13}] $pad_low $center $pad_high
    via1 $gate_x [expr {($pad_low + $pad_high) / 2}]
    via1 [expr {$center - $c}] $via_y
    via1 [expr {$center + $c}] $via_y
    add_terminal $gate_x [expr {($pad_low + $pad_high) / 2}] $gate
    add_terminal [expr {$center - $c}] $via_y $drain
    add_terminal [expr {$center + $c}] $via_y $source
    return [list [expr {$center + $c + $spacing}] [expr {$y + [dict get $d pad_high] + 0.2}]]
}

# Substrate and well ties, 1 um of tap on the row base
proc tap {x type net} {
    set c [expr {$x + 0.3}]
    if {$type eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff [expr {$c - 0.205}] -0.125 [expr {$c + 0.205}] 1.125
    rect $cont [expr {$c - 0.085}] 0 [expr {$c + 0.085}] 1.0
    rect li [expr {$c - 0.085}] -0.08 [expr {$c + 0.085}] 1.08
    if {$type eq "n"} { lappend ::well_taps [expr {$c + $::ox}] }
    rect mcon [expr {$c - 0.085}] 0.1 [expr {$c + 0.085}] 0.27
    rect m1 [expr {$c - 0.13}] -0.05 [expr {$c + 0.13}] 0.95
    via1 $c 0.75
    add_terminal $c 0.75 $net
    return [list [expr {$c + 0.45}] 1.2]
}

# Two kit inverters behind one kit tap cell, sharing its rails
proc buffers {x in1 out1 in2 out2} {
    set cell [expr {$x + 0.9}]
    place sky130_fd_sc_hd__tapvpwrvgnd_1 $cell 0
    place sky130_fd_sc_hd__inv_1 [expr {$cell + 0.46}] 0
    place sky130_fd_sc_hd__inv_1 [expr {$cell + 1.84}] 0
    rect m1 [expr {$x + 0.1}] -0.24 $cell 0.24
    via1 [expr {$x + 0.3}] 0
    add_terminal [expr {$x + 0.3}] 0 VSS
    via1 [expr {$cell + 0.23}] 2.72
    add_terminal [expr {$cell + 0.23}] 2.72 VDD
    foreach {offset in out} [list 0.46 $in1 $out1 1.84 $in2 $out2] {
        set a [expr {$cell + $offset + 0.485}]
        set y [expr {$cell + $offset + 0.935}]
        rect mcon [expr {$a - 0.085}] 1.11 [expr {$a + 0.085}] 1.28
        via1 $a 1.195
        add_terminal $a 1.195 $in
        rect mcon [expr {$y - 0.085}] 1.11 [expr {$y + 0.085}] 1.28
        via1 $y 1.195
        add_terminal $y 1.195 $out
    }
    return [list [expr {$cell + 3.22 + 0.6}] 3.2]
}

# Places a row at x0, y0 and returns its right edge, its top and its terminals
proc row {x0 y0 units} {
    global terminals ox oy well_taps
    set terminals {}
    set well_taps {}
    set ox $x0
    set oy $y0
    set x 0
    set top 0
    set last_tap 0
    foreach unit $units {
        # a tap at least every 10 um, well inside the 15 um latch-up rule
        if {[string match {[np]*} [lindex $unit 0]] && $x - $last_tap > 10.0} {
            lassign [tap $x {*}$region] x height
            set last_tap $x
        }
        switch [lindex $unit 0] {
            tap {
                set region [lrange $unit 1 2]
                lassign [tap $x {*}$region] x height
                set last_tap $x
            }
            well {
                set x [expr {$x + [lindex $unit 1]}]
                set height 0
            }
            buffers { lassign [buffers $x {*}[lrange $unit 1 end]] x height }
            default { lassign [finger $x {*}$unit] x height }
        }
        set top [expr {max($top, $height)}]
    }
    set ox 0
    set oy 0

    # one n-well over the p region, from its first n tap to its last
    set xs [lsort -real $well_taps]
    rect nwell [expr {[lindex $xs 0] - 0.6}] [expr {$y0 - 0.6}] [expr {[lindex $xs end] + 0.6}] [expr {$y0 + $top + 0.1}]
    return [list [expr {$x0 + $x}] [expr {$y0 + $top}] $terminals]
}

# CHANNEL
# One met3 track per net at 0.7 um pitch above the row; met2 stubs rise from every terminal to its
# net's track. Nets that leave the block get a met4 column at the given x, which is returned with
# the track height so the caller can run it to the bus or to the edge.

proc channel {y0 terminals order columns} {
    set pitch 0.7
    set tracks [dict create]
    set spans [dict create]
    set k 0
    foreach net $order {
        dict set tracks $net [expr {$y0 + $k * $pitch}]
        incr k
    }
    foreach t $terminals {
        lassign $t x y net
        if {![dict exists $tracks $net]} {
            dict set tracks $net [expr {$y0 + $k * $pitch}]
            incr k
        }
        set ty [dict get $tracks $net]
        vline m2 $x $y $ty 0.07
        via2 $x $ty
        dict lappend spans $net $x
    }
    dict for {net xs} $spans {
        if {[dict exists $columns $net]} { lappend xs [dict get $columns $net] }
        set x1 [expr {min([tcl::mathfunc::min {*}$xs], [tcl::mathfunc::max {*}$xs] - 0.6)}]
        hline m3 [dict get $tracks $net] $x1 [tcl::mathfunc::max {*}$xs] 0.17
    }
    dict for {net x} $columns {
        via3 $x [dict get $tracks $net]
    }

    # inner nets keep their names in the extracted netlist
    dict for {net xs} $spans {
        if {[dict exists $columns $net] || $net in {VDD VSS}} { continue }
        set y [dict get $tracks $net]
        set x [tcl::mathfunc::min {*}$xs]
        box values [um [expr {$x - 0.17}]]um [um [expr {$y - 0.17}]]um [um [expr {$x + 0.17}]]um [um [expr {$y + 0.17}]]um
        label [string map {. _} $net] c m3
    }
    return [list $tracks [expr {$y0 + $k * $pitch}]]
}

# STAGES
# A slice holds slow stage i and fast stage i. Their control fingers (VBP and VBN gates) are one
# common-centroid group a side, in the order s f f s repeated, with a dummy finger at each end; the
# switches of the slow stage sit left of the group and the fast stage's mirror them on the right.

proc common_centroid {slow fast} {
    set order {}
    for {set k 0} {$k < [llength $slow]} {incr k 2} {
        lappend order [lindex $slow $k] [lindex $fast $k] [lindex $fast [expr {$k + 1}]] [lindex $slow [expr {$k + 1}]]
    }
    return $order
}

proc repeat {count unit} {
    return [lrepeat $count $unit]
}

# Fingers of one stage; stage 0 is the launch stage (cs_nand), the others cs_inv
proc stage {ring index input output en} {
    set p "$ring$index."
    set vbn [string toupper "VBN_$ring"]
    set vbp [string toupper "VBP_$ring"]
    set nsw {}
    set psw {}
    set nctl {}
    set pctl {}
    lappend psw {*}[repeat 2 [list pl 4.3 0.35 ${p}p1 $input VDD]]
    lappend psw {*}[repeat 3 [list pl 4.0 0.35 ${p}p2 $input $output]]
    lappend pctl {*}[repeat 8 [list pl 4.25 0.5 ${p}p2 $vbp ${p}p1]]
    lappend nctl {*}[repeat 4 [list nl 5.0 0.82 ${p}n2 $vbn ${p}n1]]
    lappend nsw {*}[repeat 2 [list n 3.35 0.15 ${p}n1 $input VSS]]
    lappend psw [list p 0.42 0.15 ${p}p1 $output VDD]
    lappend nsw [list n 0.42 0.15 ${p}n1 $output VSS]
    if {$index == 0} {
        lappend nsw {*}[repeat 2 [list n 3.35 0.15 ${p}n3 $input $output]]
        lappend nsw {*}[repeat 2 [list n 3.35 0.15 ${p}n2 $en ${p}n3]]
        lappend psw {*}[repeat 2 [list p 2.0 0.15 $output $en VDD]]
        lappend psw [list p 1.3 0.15 ${p}enb $en VDD]
        lappend nsw [list n 0.65 0.15 ${p}enb $en VSS]
        lappend psw [list p 2.0 0.15 ${p}enp ${p}enb VDD]
        lappend nsw [list n 1.0 0.15 ${p}enp ${p}enb VSS]
        lappend nctl {*}[repeat 2 [list nl 2.05 0.82 ${p}enb $vbn ${p}enb]]
        lappend pctl {*}[repeat 4 [list pl 4.25 0.5 ${p}enp $vbp ${p}enp]]
    } else {
        lappend nsw {*}[repeat 2 [list n 3.35 0.15 ${p}n2 $input $output]]
        lappend psw {*}[repeat 2 [list p 2.0 0.15 $output VDD VDD]]
    }
    return [list $nsw $nctl $psw $pctl]
}

proc stage_units {index} {
    set previous [expr {($index + 6) % 7}]
    lassign [stage s $index S$previous S$index EN_S] nsw_s nctl_s psw_s pctl_s
    lassign [stage f $index F$previous F$index EN_F] nsw_f nctl_f psw_f pctl_f
    set units [list {tap p VSS} {*}$nsw_s]
    lappend units {nl 5.0 0.82 VSS VSS VSS} {*}[common_centroid $nctl_s $nctl_f] {nl 5.0 0.82 VSS VSS VSS}
    lappend units {*}[lreverse $nsw_f] {tap p VSS} {well 1.6} {tap n VDD} {*}$psw_s
    lappend units {pl 4.25 0.5 VDD VDD VDD} {*}[common_centroid $pctl_s $pctl_f] {pl 4.25 0.5 VDD VDD VDD}
    lappend units {*}[lreverse $psw_f] {tap n VDD}
    return $units
}

# ARBITER
# Tap inverters, the rising and falling latches and the output, with every S-side finger placed
# as the mirror image of its F-side twin about the arbiter's centre. MCF, the skew trim on FB, has
# no twin and sits at the far right, which makes the FB track longer than the SB track.

proc latch {tag sin fin sbar fbar clrb hit} {
    set p "$tag."
    set s_side [list \
        [list p 0.42 0.15 ${p}so $sin VDD] [list pl 1 0.35 ${p}so ${p}fo VDD] [list p 0.42 0.15 ${p}so VDD VDD] \
        [list nl 1 0.35 ${p}so ${p}fo ${p}n1] [list n 1 0.35 ${p}n1 $sin ${p}n2] [list n 1 0.35 ${p}n2 VDD VSS] \
        [list p 0.42 0.15 ${p}n5 $sbar VDD] [list p 0.84 0.15 $hit ${p}fo ${p}n5] \
        [list nl 1 0.15 $hit ${p}fo VSS] [list n 0.42 0.15 $hit $sbar VSS]]
    set f_side [list \
        [list p 0.42 0.15 ${p}fo $fin VDD] [list pl 1 0.35 ${p}fo ${p}so VDD] [list p 0.42 0.15 ${p}fo $clrb VDD] \
        [list nl 1 0.35 ${p}fo ${p}so ${p}n3] [list n 1 0.35 ${p}n3 $fin ${p}n4] [list n 1 0.35 ${p}n4 $clrb VSS] \
        [list p 0.42 0.15 ${p}n6 $fbar VDD] [list p 0.84 0.15 ${p}n7 ${p}so ${p}n6] \
        [list nl 1 0.15 ${p}n7 ${p}so VSS] [list n 0.42 0.15 ${p}n7 $fbar VSS]]
    return [list $s_side $f_side]
}

proc arbiter_units {index} {
    set s S$index
    set f F$index
    set c "a$index."
    set s_side [list [list pl 3 0.4 ${c}sb $s VDD] [list n 1.5 0.5 ${c}sb $s VSS] \
        [list pl 1.5 0.35 ${c}s2 ${c}sb VDD] [list n 0.75 0.35 ${c}s2 ${c}sb VSS]]
    set f_side [list [list pl 3 0.4 ${c}fb $f VDD] [list n 1.5 0.5 ${c}fb $f VSS] \
        [list pl 1.5 0.35 ${c}f2 ${c}fb VDD] [list n 0.75 0.35 ${c}f2 ${c}fb VSS]]
    lassign [latch ${c}rise ${c}s2 ${c}f2 ${c}sb ${c}fb ${c}clrb ${c}hit_rise] rs rf
    lassign [latch ${c}fall ${c}sb ${c}fb ${c}s2 ${c}f2 ${c}clrb ${c}hit_fall] fs ff
    lappend s_side {*}$rs {*}$fs
    lappend f_side {*}$rf {*}$ff
    set out [list \
        [list p 0.84 0.15 ${c}clrb CLR VDD] [list n 0.42 0.15 ${c}clrb CLR VSS] \
        [list p 0.84 0.15 ${c}o1 ${c}hit_rise VDD] [list p 0.84 0.15 ${c}o2 ${c}hit_fall ${c}o1] \
        [list n 0.42 0.15 ${c}o2 ${c}hit_rise VSS] [list n 0.42 0.15 ${c}o2 ${c}hit_fall VSS] \
        [list p 2 0.15 CATCH$index ${c}o2 VDD] [list n 1 0.15 CATCH$index ${c}o2 VSS]]
    # Mixed rows: the n and p fingers go to their own well regions, keeping the mirror order
    set units {}
    foreach pol {n p} {
        if {$pol eq "n"} { lappend units {tap p VSS} } else { lappend units {well 1.6} {tap n VDD} }
        foreach u $s_side { if {[string index [lindex $u 0] 0] eq $pol} { lappend units $u } }
        foreach u $out { if {[string index [lindex $u 0] 0] eq $pol} { lappend units $u } }
        foreach u [lreverse $f_side] { if {[string index [lindex $u 0] 0] eq $pol} { lappend units $u } }
        if {$pol eq "n"} {
            lappend units [list n 0.42 0.15 VSS ${c}fb VSS] {tap p VSS}
        } else {
            lappend units {tap n VDD}
        }
    }
    lappend units {well 1.0} [list buffers $s TS$index $f TF$index]
    return $units
}

# SLICES
# Slices are placed in the folded order 0 6 1 5 2 4 3, so every tap wire, the ring-closing pair
# included, spans at most two slice pitches; the shorter ones are drawn out to the same length.

set order {0 6 1 5 2 4 3}
set bus_nets {VDD VSS VBN_S VBP_S VBN_F VBP_F EN_S EN_F CLR}
set taps {}
foreach k {0 1 2 3 4 5 6} { lappend taps S$k F$k }
set column_pitch 0.8
set edge 3.0
set base 3.0

# The arbiter rows are alike, so the first one fixes the height of every stage row
set stage_base 0
set x $edge
foreach index $order {
    lassign [row $x $base [arbiter_units $index]] arbiter_right arbiter_top arbiter_terminals
    if {$stage_base == 0} {
        set nets [lsort -unique [lmap t $arbiter_terminals {lindex $t 2}]]
        set stage_base [expr {$arbiter_top + 1.0 + [llength $nets] * 0.7 + 2.0}]
    }
    lassign [row $x $stage_base [stage_units $index]] stage_right stage_top stage_terminals

    # columns right of both rows: arbiter nets first, then stage nets
    set previous [expr {($index + 6) % 7}]
    set arbiter_nets [list S$index F$index CLR VDD VSS CATCH$index TS$index TF$index]
    set stage_nets [list S$previous S$index F$previous F$index VBN_S VBP_S VBN_F VBP_F VDD VSS]
    if {$index == 0} { lappend stage_nets EN_S EN_F }
    set column [expr {max($arbiter_right, $stage_right) + 1.0}]
    set arbiter_columns [dict create]
    foreach net $arbiter_nets {
        dict set arbiter_columns $net $column
        set column [expr {$column + $column_pitch}]
    }
    set stage_columns [dict create]
    foreach net $stage_nets {
        dict set stage_columns $net $column
        set column [expr {$column + $column_pitch}]
    }

    # matched pairs on adjacent tracks
    set arbiter_order [list S$index F$index a$index.sb a$index.fb a$index.s2 a$index.f2]
    lassign [channel [expr {$arbiter_top + 1.0}] $arbiter_terminals $arbiter_order $arbiter_columns] arbiter_tracks
    lassign [channel [expr {$stage_top + 1.0}] $stage_terminals {} $stage_columns] stage_tracks stage_end
    set slice($index,top) $stage_end
    set slice($index,arbiter_tracks) $arbiter_tracks
    set slice($index,stage_tracks) $stage_tracks
    set slice($index,arbiter_columns) $arbiter_columns
    set slice($index,stage_columns) $stage_columns
    set x [expr {$column + 2.0}]
}
set core_right [expr {$x + 1.0}]

# BUS
# Bias, supply and control tracks on met3 along the top with their pins on the left edge, then the
# 14 tap tracks, each between two VSS shields, so every tap has the same neighbours.

set bus_y [expr {[tcl::mathfunc::max {*}[lmap i $order {set slice($i,top)}]] + 2.0}]
set k 0
foreach net $bus_nets {
    set bus($net) [expr {$bus_y + $k * 0.7}]
    incr k
}
set shields {}
foreach net $taps {
    lappend shields [expr {$bus_y + $k * 0.7}]
    incr k
    set bus($net) [expr {$bus_y + $k * 0.7}]
    incr k
}
lappend shields [expr {$bus_y + $k * 0.7}]
set core_top [expr {$bus_y + $k * 0.7 + 2.0}]

# columns up to the bus, down to the bottom edge for the outputs
set bus_span [dict create]
foreach index $order {
    foreach {channel_tracks columns} [list $slice($index,arbiter_tracks) $slice($index,arbiter_columns) \
                                           $slice($index,stage_tracks) $slice($index,stage_columns)] {
        dict for {net cx} $columns {
            set ty [dict get $channel_tracks $net]
            if {[info exists bus($net)]} {
                vline m4 $cx $ty $bus($net) 0.17
                via3 $cx $bus($net)
                dict lappend bus_span $net $cx
            } else {
                vline m4 $cx $ty 0.0 0.17
                set pin($net) $cx
            }
        }
    }
}

# Tap tracks all get the length of the longest one
set tap_length 0
foreach net $taps {
    set xs [dict get $bus_span $net]
    set tap_length [expr {max($tap_length, [tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs])}]
}
foreach net $taps {
    set x1 [tcl::mathfunc::min {*}[dict get $bus_span $net]]
    hline m3 $bus($net) $x1 [expr {$x1 + $tap_length}] 0.17
    box values [um [expr {$x1 - 0.17}]]um [um [expr {$bus($net) - 0.17}]]um [um [expr {$x1 + 0.17}]]um [um [expr {$bus($net) + 0.17}]]um
    label $net c m3
    set core_right [expr {max($core_right, $x1 + $tap_length + 1.0)}]
}
foreach net $bus_nets {
    hline m3 $bus($net) 0.5 [tcl::mathfunc::max {*}[dict get $bus_span $net]] 0.17
}

# Shields join VSS through a met4 spine at the left edge
set spine 1.5
foreach y $shields {
    hline m3 $y $spine $core_right 0.17
    via3 $spine $y
}
via3 $spine $bus(VSS)
vline m4 $spine $bus(VSS) [lindex $shields end] 0.17

# PINS
# Port order follows the tdc_core subcircuit
set ports {EN_S EN_F CLR VBN_S VBP_S VBN_F VBP_F}
foreach k {6 5 4 3 2 1 0} { lappend ports CATCH$k }
foreach k {6 5 4 3 2 1 0} { lappend ports TS$k }
foreach k {6 5 4 3 2 1 0} { lappend ports TF$k }
lappend ports VDD VSS

set number 1
foreach net $ports {
    if {[info exists bus($net)]} {
        box values 0.5um [um [expr {$bus($net) - 0.17}]]um 0.84um [um [expr {$bus($net) + 0.17}]]um
        label $net w m3
    } else {
        box values [um [expr {$pin($net) - 0.17}]]um 0um [um [expr {$pin($net) + 0.17}]]um 0.34um
        label $net s m4
    }
    port make $number
    incr number
}

# SAVE
select top cell
puts "tdc_core: [box values] (internal units of 5 nm)"
cd $out_dir
writeall force tdc_core {*}[lmap key [array names device_cache] {dict get $device_cache($key) def}]
gds write tdc_core.gds
quit -noprompt
