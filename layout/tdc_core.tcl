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
# Coordinates in um. Everything is drawn in a frame: local (x, y) lands at (ox + sx x, oy + sy y), so
# one unit list draws the slow half and, mirrored, the fast half, and a row can face down.

proc um {v} { return [expr {round($v * 200.0) / 200.0}] }

set ox 0
set oy 0
set sx 1
set sy 1

proc frame {x y {mx 1} {my 1}} {
    global ox oy sx sy
    lassign [list $x $y $mx $my] ox oy sx sy
}

proc gx {x} { global ox sx; return [expr {$ox + $sx * $x}] }
proc gy {y} { global oy sy; return [expr {$oy + $sy * $y}] }

set dry 0

proc grect {layer x1 y1 x2 y2} {
    if {$::dry} { return }
    box values [um [expr {min($x1, $x2)}]]um [um [expr {min($y1, $y2)}]]um \
        [um [expr {max($x1, $x2)}]]um [um [expr {max($y1, $y2)}]]um
    paint $layer
}

proc rect {layer x1 y1 x2 y2} { grect $layer [gx $x1] [gy $y1] [gx $x2] [gy $y2] }

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# via2 and via3 are drawn in core coordinates
proc via2 {x y} {
    grect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    grect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    grect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    grect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    grect m3 [expr {$x - 0.19}] [expr {$y - 0.17}] [expr {$x + 0.19}] [expr {$y + 0.17}]
    grect m4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc vline {layer x y1 y2 half} {
    grect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc hline {layer y x1 x2 half} {
    grect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc netlabel {net x y layer} {
    box values [um [expr {$x - 0.17}]]um [um [expr {$y - 0.17}]]um [um [expr {$x + 0.17}]]um [um [expr {$y + 0.17}]]um
    label [string map {. _} $net] c $layer
}

# DEVICE CELLS
# One generated cell per type, size and finger count, no guard ring, gate contacts on one side. The
# contact columns and the gate pads are read back from the generated cell.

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

proc device {kind w l nf} {
    global device_types device_cache
    set key "$kind/$w/$l/$nf"
    if {[info exists device_cache($key)]} { return $device_cache($key) }
    set type [dict get $device_types $kind]
    box values 0 0 0 0
    magic::gencell sky130::$type gen_tmp w $w l $l nf $nf m 1 guard 0 topc 1 botc 0
    set def [instance list celldef gen_tmp]
    select cell gen_tmp
    delete
    load $def
    set pol [string index $kind 0]
    set contacts [layer_bbox ${pol}diffc]
    set pad [layer_bbox polycont]
    set well [expr {$pol eq "p" ? [lindex [layer_bbox nwell] 1] : 0}]
    set bottom [lindex [layer_bbox poly] 1]
    load tdc_core
    set first [expr {[lindex $contacts 0] + 0.085}]
    set pitch [expr {($nf > 1) ? ([lindex $contacts 2] - 0.085 - $first) / $nf : 2 * -$first}]
    set device_cache($key) [dict create def $def first $first pitch $pitch \
        pad_low [expr {[lindex $pad 1] - 0.03}] pad_high [expr {[lindex $pad 3] + 0.03}] pad_right [lindex $pad 2] well $well bottom $bottom]
    return $device_cache($key)
}

proc place {def x y} {
    global sx sy
    if {$::dry} { return }
    set orient [dict get {1,1 {} -1,1 h 1,-1 v -1,-1 180} "$sx,$sy"]
    # getcell takes the parent point in the snap units, here 5 nm
    getcell $def {*}$orient child 0 0 parent [expr {round([gx $x] * 200)}] [expr {round([gy $y] * 200)}]
}

# UNITS
# A row is drawn leftwards or rightwards from its centre in the local frame, with its top line at
# y = 0: gate pads end 0.2 um below it and devices hang down, so stubs to the channel are short
# whatever the width. Every unit returns the x where the next one starts. A unit is a device
# {kind w l nf columns gate} with the nets of its contact columns in order, a tie {tie p|n net}, a
# buffer {buffer in out}, or the skew device {skew columns gate}.

set gap 0.39                ;# gate via to contact column: met1 and met2 spacing around the via pads
set terminals {}

proc terminal {x y net} {
    global terminals
    if {$::dry} { return }
    lappend terminals [list [gx $x] [gy $y] $net]
}

proc finger {x kind w l nf columns gate {twin 0}} {
    global gap
    set d [device $kind $w $l $nf]
    set first [dict get $d first]
    set pitch [dict get $d pitch]
    set center [expr {$x + $gap - $first}]
    set y [expr {-0.2 - [dict get $d pad_high]}]
    if {$twin} {
        twin_shapes $center $y
    } else {
        place [dict get $d def] $center $y
    }
    set ::depth [expr {min($::depth, $y + [dict get $d well])}]
    set ::bottom [expr {min($::bottom, $y + [dict get $d bottom])}]
    set pad_low [expr {$y + [dict get $d pad_low]}]
    set pad_mid [expr {($pad_low - 0.2) / 2}]
    set via_y [expr {$pad_low - 0.31}]
    rect m1 [expr {$x - 0.13}] $pad_low [expr {$center + [dict get $d pad_right] - 0.02}] -0.2
    via1 $x $pad_mid
    terminal $x $pad_mid $gate
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$center + $first + $k * $pitch}]
        via1 $cx $via_y
        terminal $cx $via_y [lindex $columns $k]
    }
    return [expr {$center + $first + $nf * $pitch + $gap}]
}

# Twin of the skew device (nfet 0.42/0.15, one finger) without its diffusion: the same gate poly,
# contact pad and column metal, so it loads SB's wires as the skew device loads FB's, and is no
# transistor. Shapes copied from the kit generator's cell, relative to its origin.
proc twin_shapes {x y} {
    foreach {layer x1 y1 x2 y2} {
        poly -0.075 -0.495 0.075 0.165  poly -0.165 0.165 0.165 0.495  pc -0.085 0.245 0.085 0.415
        li -0.165 0.245 0.165 0.415  mcon -0.085 0.245 0.085 0.415  m1 -0.145 0.215 0.145 0.445
        m1 -0.335 -0.365 -0.105 0.055  m1 0.105 -0.365 0.335 0.055
    } {
        rect $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
    }
}

# Substrate or well tie, 1 um of tap under the top line, centred on x + 0.3
proc tie {x type net} {
    set c [expr {$x + 0.3}]
    if {$type eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff [expr {$c - 0.205}] -1.425 [expr {$c + 0.205}] -0.175
    rect $cont [expr {$c - 0.085}] -1.3 [expr {$c + 0.085}] -0.3
    rect li [expr {$c - 0.085}] -1.38 [expr {$c + 0.085}] -0.22
    rect mcon [expr {$c - 0.085}] -1.2 [expr {$c + 0.085}] -1.03
    rect m1 [expr {$c - 0.13}] -1.35 [expr {$c + 0.13}] -0.35
    via1 $c -0.55
    terminal $c -0.55 $net
    return [expr {$c + 0.45}]
}

# Kit tap cell and kit inverter; the cell's top rail lies 0.2 um under the top line
proc buffer {x in out} {
    set cell [expr {$x + 0.9}]
    set y0 -3.16
    place sky130_fd_sc_hd__tapvpwrvgnd_1 $cell $y0
    place sky130_fd_sc_hd__inv_1 [expr {$cell + 0.46}] $y0
    rect m1 [expr {$x + 0.1}] [expr {$y0 - 0.24}] $cell [expr {$y0 + 0.24}]
    via1 [expr {$x + 0.3}] $y0
    terminal [expr {$x + 0.3}] $y0 VSS
    via1 [expr {$cell + 0.23}] [expr {$y0 + 2.72}]
    terminal [expr {$cell + 0.23}] [expr {$y0 + 2.72}] VDD
    foreach {dx net} [list 0.485 $in 0.935 $out] {
        set px [expr {$cell + 0.46 + $dx}]
        rect mcon [expr {$px - 0.085}] [expr {$y0 + 1.11}] [expr {$px + 0.085}] [expr {$y0 + 1.28}]
        via1 $px [expr {$y0 + 1.195}]
        terminal $px [expr {$y0 + 1.195}] $net
    }
    return [expr {$cell + 0.46 + 1.38 + 0.6}]
}

proc resolve {map word} { expr {[dict exists $map $word] ? [dict get $map $word] : $word} }

# Draws units from local x; roles are looked up in the map, other names are nets. A tie goes in
# whenever the last one is more than 8 um back, well inside the 15 um latch-up rule.
proc units {x units map tie_type tie_net {last_tie 0}} {
    foreach unit $units {
        set kind [lindex $unit 0]
        if {$kind ne "tie" && $x - $last_tie > 8.0} {
            set x [tie $x $tie_type $tie_net]
            set last_tie $x
        }
        switch $kind {
            tie {
                set x [tie $x [lindex $unit 1] [resolve $map [lindex $unit 2]]]
                set last_tie $x
            }
            buffer { set x [buffer $x [resolve $map [lindex $unit 1]] [resolve $map [lindex $unit 2]]] }
            skew {
                set columns [lmap c [lindex $unit 1] {resolve $map $c}]
                set x [finger $x n 0.42 0.15 1 $columns [resolve $map [lindex $unit 2]] [expr {$::half eq "s"}]]
            }
            default {
                lassign $unit kind w l nf columns gate
                set x [finger $x $kind $w $l $nf [lmap c $columns {resolve $map $c}] [resolve $map $gate]]
            }
        }
    }
    return $x
}

# A row: centre units (unmirrored, centred on cx), then the slow half drawn leftwards and the fast
# half rightwards, each from the centre's edge. Centre units "tie" stand for one tie on the centre.
# Returns the row's half width.
set half c
set depth 0
set bottom 0
proc row {cx top facing center_units center_width half_units maps tie_type tie_net {start 0.15}} {
    global half
    set ::depth -1.7
    set ::bottom -3.5
    frame [expr {$cx - $center_width / 2.0}] $top 1 $facing
    set half c
    if {$center_units eq "tie"} {
        tie [expr {$center_width / 2.0 - 0.3}] $tie_type $tie_net
    } else {
        # 0.15 um ahead of the first tie, so it sits as far from the slow half as the last one from the fast
        units $start $center_units [dict get $maps c] $tie_type $tie_net
    }
    set reach 0
    foreach h {s f} mirror {-1 1} {
        set half $h
        frame [expr {$cx + $mirror * $center_width / 2.0}] $top $mirror $facing
        set x [units 0 $half_units [dict get $maps $h] $tie_type $tie_net]
        set x [tie $x $tie_type $tie_net]
        set reach [expr {max($reach, $x + $center_width / 2.0)}]
    }
    frame 0 0
    return $reach
}

# CHANNEL
# One met3 track per net, met2 stubs from every terminal to its net's track. The slow and fast copy
# of a net are mirror partners: each one's track covers its own span and the mirror of its
# partner's, so the two stay mirror images even where one has an extra terminal. Nets in full run
# the whole core and are drawn once, later.

proc channel {slice_center terms tracks partners full extra} {
    set spans [dict create]
    foreach t $terms {
        lassign $t x y net
        # net@twin: a stub of net drawn as long as the stubs of its mirror twin
        lassign [split $net @] net twin
        if {![dict exists $tracks $net]} { error "no track for $net" }
        set ty [dict get $tracks $net]
        # a net whose partner has a farther track gets stubs as long as the partner's
        if {$twin eq "" && [dict exists $partners $net]} { set twin [dict get $partners $net] }
        set end $ty
        if {$twin ne "" && [dict exists $tracks $twin]} {
            set tp [dict get $tracks $twin]
            if {abs($tp - $y) > abs($ty - $y)} { set end $tp }
        }
        vline m2 $x $y $end 0.07
        dict lappend spans $net $x
    }
    # a stub closer than 0.6 um to the last via of its net joins that via on met2
    dict for {net xs} $spans {
        set ty [dict get $tracks $net]
        set last -1e9
        foreach x [lsort -real $xs] {
            if {$x - $last < 0.6} {
                grect m2 [expr {$last - 0.14}] [expr {$ty - 0.185}] [expr {$x + 0.07}] [expr {$ty + 0.185}]
            } else {
                via2 $x $ty
                set last $x
            }
        }
    }
    dict for {net xs} $extra {
        if {[dict exists $tracks $net]} { dict lappend spans $net {*}$xs }
    }
    dict for {net xs} $spans {
        if {$net in $full} { continue }
        set partner [expr {[dict exists $partners $net] ? [dict get $partners $net] : $net}]
        if {$slice_center ne "" && [dict exists $spans $partner]} {
            foreach x [dict get $spans $partner] { lappend xs [expr {2 * $slice_center - $x}] }
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 0.6)}]
        hline m3 [dict get $tracks $net] $x1 $x2 0.17
        netlabel $net $x1 [dict get $tracks $net] m3
    }
    return $spans
}

# CIRCUIT
# Roles name the nets of one half; maps turn them into the slice's nets. Column lists run from the
# centre outwards in both halves.

proc stage_maps {i} {
    set previous [expr {($i + 6) % 7}]
    set maps [dict create]
    foreach h {s f} ring {S F} {
        set p "$h$i."
        set m [dict create IN $ring$previous OUT $ring$i n1 ${p}n1 n2 ${p}n2 p1 ${p}p1 p2 ${p}p2 \
            B a$i.${h}b T T$ring$i]
        if {$i == 0} {
            dict set m nb ${p}n3
            dict set m NE EN_$ring
            dict set m PD EN_$ring
            dict set m ne_d ${p}n2
            dict set m ne_s ${p}n3
        } else {
            dict set m nb ${p}n2
            dict set m NE VSS
            dict set m PD VDD
            dict set m ne_d VSS
            dict set m ne_s VSS
        }
        foreach other {s f} {
            foreach n {n1 n2 p1 p2} { dict set m $other.$n $other$i.$n }
        }
        dict set maps $h $m
    }
    dict set maps c [dict create]
    return $maps
}

# Stage rows: the input-only switches sit next to the centre, then the switch with input and
# output, the keeper, the tap inverter and the buffer, so both tap tracks stay short. Control rows:
# the fast stage's device next to the centre and the slow stage's outside, so each stage's centroid
# is the slice centre, with a dummy at each end. A control device is one tall finger a side for
# the n stage (10 um of 20) and two 8.5 um fingers for the p stage (17 of 34, so latch-up ties stay
# within reach): the control rows get taller, not wider.
set stage_n_units {
    {n 3.35 0.15 1 {VSS n1} IN} {n 3.35 0.15 1 {n1 VSS} IN}
    {n 3.35 0.15 1 {nb OUT} IN} {n 3.35 0.15 1 {OUT nb} IN} {n 0.42 0.15 1 {VSS n1} OUT}
    {n 1.5 0.5 1 {VSS B} OUT} {buffer OUT T}
    {n 3.35 0.15 1 {ne_d ne_s} NE} {n 3.35 0.15 1 {ne_d ne_s} NE}
}
set stage_cn_units {
    {nl 10.0 0.82 1 {f.n1 f.n2} VBN_F} {nl 10.0 0.82 1 {s.n1 s.n2} VBN_S} {nl 10.0 0.82 1 {VSS VSS} VSS}
}
set stage_p_units {
    {pl 4.3 0.35 2 {VDD p1 VDD} IN} {pl 4.0 0.35 3 {p2 OUT p2 OUT} IN} {p 2.0 0.15 1 {OUT VDD} PD}
    {p 2.0 0.15 1 {OUT VDD} PD} {p 0.42 0.15 1 {p1 VDD} OUT} {pl 3 0.4 1 {B VDD} OUT}
}
set stage_cp_units {
    {pl 8.5 0.5 2 {f.p1 f.p2 f.p1} VBP_F} {pl 8.5 0.5 2 {s.p1 s.p2 s.p1} VBP_S} {pl 8.5 0.5 1 {VDD VDD} VDD}
}

# Arbiter: the second tap inverter, the rising and the falling latch in each half, the output and
# CLR inverter in the centre. K is the gate held at VDD on the slow side and at clr_b on the fast
# side. The skew device sits in the fast half on FB; the slow half has its twin on SB.
proc arbiter_maps {i} {
    set a "a$i."
    set maps [dict create]
    dict set maps s [dict create B ${a}sb 2 ${a}s2 K VDD@${a}clrb \
        rX ${a}rise.so rY ${a}rise.fo rn1 ${a}rise.n1 rn2 ${a}rise.n2 rn5 ${a}rise.n5 rH ${a}hit_rise \
        fX ${a}fall.so fY ${a}fall.fo fn1 ${a}fall.n1 fn2 ${a}fall.n2 fn5 ${a}fall.n5 fH ${a}hit_fall]
    dict set maps f [dict create B ${a}fb 2 ${a}f2 K ${a}clrb \
        rX ${a}rise.fo rY ${a}rise.so rn1 ${a}rise.n3 rn2 ${a}rise.n4 rn5 ${a}rise.n6 rH ${a}rise.n7 \
        fX ${a}fall.fo fY ${a}fall.so fn1 ${a}fall.n3 fn2 ${a}fall.n4 fn5 ${a}fall.n6 fH ${a}fall.n7]
    dict set maps c [dict create clrb ${a}clrb o1 ${a}o1 o2 ${a}o2 hr ${a}hit_rise hf ${a}hit_fall CATCH CATCH$i]
    foreach h {s f} { dict set maps $h [dict merge [dict get $maps $h] [dict create o2 ${a}o2 CATCH CATCH$i]] }
    return $maps
}

# The output inverter is split in two fingers, one at each edge of the centre block, so SB and FB
# have the same neighbour there.
set arbiter_p_units {
    {p 1.0 0.15 1 {CATCH VDD} o2} {pl 1.5 0.35 1 {2 VDD} B}
    {p 0.42 0.15 1 {rX VDD} 2} {pl 1 0.35 1 {rX VDD} rY} {p 0.42 0.15 1 {rX VDD} K}
    {p 0.42 0.15 1 {rn5 VDD} B} {p 0.84 0.15 1 {rH rn5} rY}
    {p 0.42 0.15 1 {fX VDD} B} {pl 1 0.35 1 {fX VDD} fY} {p 0.42 0.15 1 {fX VDD} K}
    {p 0.42 0.15 1 {fn5 VDD} 2} {p 0.84 0.15 1 {fH fn5} fY}
}
set arbiter_p_center {
    {tie n VDD} {p 0.84 0.15 1 {clrb VDD} CLR} {p 0.84 0.15 1 {o1 VDD} hr} {p 0.84 0.15 1 {o2 o1} hf}
    {tie n VDD}
}
set arbiter_n_units {
    {n 0.5 0.15 1 {CATCH VSS} o2} {n 0.75 0.35 1 {2 VSS} B} {skew {VSS VSS} B}
    {nl 1 0.35 1 {rX rn1} rY} {n 1 0.35 1 {rn1 rn2} 2} {n 1 0.35 1 {rn2 VSS} K}
    {nl 1 0.15 1 {rH VSS} rY} {n 0.42 0.15 1 {rH VSS} B}
    {nl 1 0.35 1 {fX fn1} fY} {n 1 0.35 1 {fn1 fn2} B} {n 1 0.35 1 {fn2 VSS} K}
    {nl 1 0.15 1 {fH VSS} fY} {n 0.42 0.15 1 {fH VSS} 2}
}
set arbiter_n_center {
    {tie p VSS} {n 0.42 0.15 1 {clrb VSS} CLR} {n 0.42 0.15 1 {o2 VSS} hr} {n 0.42 0.15 1 {o2 VSS} hf}
    {tie p VSS}
}


# FLOORPLAN
# Bottom to top: two tiers of arbiters (slices at even positions in the lower tier, odd in the
# upper, so an arbiter may be wider than a slice), the row of n control devices, the stage n row,
# the band of tap wires, the stage p row and the row of p control devices. Every slice is mirrored
# about its centre line, slow half left, fast half right.

set stage_maps1 [stage_maps 1]
set arbiter_maps1 [arbiter_maps 1]
set dry 1
# The arbiter's centre gets 1 um of margin a side, away from SB and FB
set center_pad 1.0
set arbiter_p_width [expr {[units 0.15 $arbiter_p_center [dict get $arbiter_maps1 c] n VDD] + 2 * $center_pad}]
set arbiter_n_width [expr {[units 0.15 $arbiter_n_center [dict get $arbiter_maps1 c] p VSS] + 2 * $center_pad}]
foreach {part center_units width units tie_type tie_net maps} [list \
        sn tie 0.9 $stage_n_units p VSS $stage_maps1 sp tie 0.9 $stage_p_units n VDD $stage_maps1 \
        cn tie 0.9 $stage_cn_units p VSS $stage_maps1 cp tie 0.9 $stage_cp_units n VDD $stage_maps1 \
        ap $arbiter_p_center $arbiter_p_width $arbiter_p_units n VDD $arbiter_maps1 \
        an $arbiter_n_center $arbiter_n_width $arbiter_n_units p VSS $arbiter_maps1] {
    set reach($part) [row 0 0 1 $center_units $width $units $maps $tie_type $tie_net]
    set bottom_of($part) $bottom
}
set dry 0

# Vertical posts on met4, as offsets from the slice centre towards the slow side (the fast side is
# the mirror): the output post of the tap, the two input posts (one is fed from the left, one from
# the right), SB, and the buffer output going down to its pin. Posts stay clear of the arbiter's
# centre block, the one part of a slice that is not mirrored.
set delta 1.8               ;# 1.2 um gave 0.9 fF more on each tap, 2.2 um no less than 1.8
set post_out 2.5
set post_in [list [expr {$post_out - $delta}] [expr {$post_out + $delta}]]
set post_b 6.1
set post_t 6.9
# jumpers of the control nets between the control rows' channels and the stage rows' far channels
set post_ctl [dict create n1 1.0 n2 1.8 p1 1.0 p2 1.8]

# Slice pitch: the widest stage row and 0.6 um between the end ties of neighbouring slices, and room
# for the other tier's posts between two arbiters of one tier
set stage_reach [expr {max($reach(sn), $reach(sp), $reach(cn), $reach(cp))}]
set arbiter_reach [expr {max($reach(ap), $reach(an))}]
set pitch [expr {ceil(max(2 * $stage_reach + 0.6, $arbiter_reach + $post_t + 0.8) * 10) / 10.0}]
set order {0 6 1 5 2 4 3}
foreach i {0 1 2 3 4 5 6} { set position($i) [lsearch $order $i] }

# Rows and channels, bottom up (y of each row's top line, and of its first track). The stage rows
# bring only the tap nets (and SB on the p side) to the channels facing the band; every other net
# goes to a channel on the far side of its row, so the tap stubs stay short.
set pitch_track 0.7         ;# via2 and via3 pads of neighbouring tracks keep met3 spacing
set ap_nets {VDD CLR o1 {rn5} {fn5} rso rfo fso ffo hit_rise rn7 hit_fall fn7 clrb o2 CATCH {s2} {sb}}
set an_nets {VSS VDD CLR rn1 rn2 fn1 fn2 rso rfo fso ffo hit_rise rn7 hit_fall fn7 clrb o2 CATCH s2 sb}
set y 3.6
foreach tier {0 1} {
    set ap_top($tier) $y
    set ap_base($tier) [expr {$y + 1.0}]
    set an_top($tier) [expr {$ap_base($tier) + ([llength $ap_nets] - 1) * $pitch_track + 3.0}]
    set an_base($tier) [expr {$an_top($tier) + 1.0}]
    set y [expr {$an_base($tier) + ([llength $an_nets] - 1) * $pitch_track + 1.0 - $bottom_of(ap) + 0.5}]
}
set cn_nets {VSS VBN_F VBN_S s.n1 f.n1 s.n2 f.n2}
set cn_top [expr {$y - 0.5 - $bottom_of(cn)}]
set cn_base [expr {$cn_top + 1.0}]
set nf_nets {T B f.n1 s.n1 f.n2 s.n2 n3 EN_F EN_S VDD VSS}
set nf_base [expr {$cn_base + ([llength $cn_nets] - 1 + [llength $nf_nets] - 1) * $pitch_track + 1.0}]
set sn_top [expr {$nf_base + 0.8 - $bottom_of(sn)}]
set sn_nets {OUT - IN}
set sn_base [expr {$sn_top + 1.0}]
set band_pitch 1.7          ;# 1.5 to 3.0 um were tried, 1.7 um gave the least tap capacitance
set band_base [expr {$sn_base + ([llength $sn_nets] - 1) * $pitch_track + $band_pitch}]
set band_rows {shield S.fwd S.bwd F.bwd F.fwd shield}
set sp_base [expr {$band_base + ([llength $band_rows] - 1) * $band_pitch + $band_pitch}]
set sp_nets {IN - OUT B}
set sp_top [expr {$sp_base + ([llength $sp_nets] - 1) * $pitch_track + 1.0}]
set pf_nets {f.p1 s.p1 f.p2 s.p2 EN_F EN_S VDD}
set pf_base [expr {$sp_top - $bottom_of(sp) + 0.8}]
set cp_nets {VDD VBP_F VBP_S s.p1 f.p1 s.p2 f.p2}
set cp_base [expr {$pf_base + ([llength $pf_nets] - 1 + [llength $cp_nets] - 1) * $pitch_track + 1.0}]
set cp_top [expr {$cp_base + 1.0}]
set core_top [expr {$cp_top - $bottom_of(cp) + 0.5}]
puts "rows: arbiters $ap_top(0) $ap_top(1) cn $cn_top nf $nf_base sn $sn_top band $band_base sp $sp_top pf $pf_base cp $cp_top top $core_top"

# Track tables of one slice: pairs share a row, slow net on the left, fast net on the right
proc tracks_of {base names table {pitch 0.7}} {
    set tracks [dict create]
    set k 0
    foreach name $names {
        foreach net [expr {[dict exists $table $name] ? [dict get $table $name] : [list $name]}] {
            dict set tracks $net [expr {$base + $k * $pitch}]
        }
        incr k
    }
    return $tracks
}

proc slice_names {i} {
    set previous [expr {($i + 6) % 7}]
    set a "a$i."
    return [dict create \
        IN [list S$previous F$previous] OUT [list S$i F$i] B [list ${a}sb ${a}fb] T [list TS$i TF$i] \
        n3 [list s$i.n3 f$i.n3] s.n1 s$i.n1 f.n1 f$i.n1 s.n2 s$i.n2 f.n2 f$i.n2 \
        s.p1 s$i.p1 f.p1 f$i.p1 s.p2 s$i.p2 f.p2 f$i.p2 \
        sb [list ${a}sb ${a}fb] s2 [list ${a}s2 ${a}f2] o1 ${a}o1 o2 ${a}o2 clrb ${a}clrb CATCH CATCH$i \
        rso ${a}rise.so rfo ${a}rise.fo fso ${a}fall.so ffo ${a}fall.fo \
        hit_rise ${a}hit_rise rn7 ${a}rise.n7 hit_fall ${a}hit_fall fn7 ${a}fall.n7 \
        rn1 [list ${a}rise.n1 ${a}rise.n3] rn2 [list ${a}rise.n2 ${a}rise.n4] \
        fn1 [list ${a}fall.n1 ${a}fall.n3] fn2 [list ${a}fall.n2 ${a}fall.n4] \
        rn5 [list ${a}rise.n5 ${a}rise.n6] fn5 [list ${a}fall.n5 ${a}fall.n6]]
}

proc slice_partners {i} {
    set previous [expr {($i + 6) % 7}]
    set a "a$i."
    set partners [dict create]
    foreach {s f} [list S$i F$i S$previous F$previous ${a}sb ${a}fb ${a}s2 ${a}f2 TS$i TF$i \
            s$i.n1 f$i.n1 s$i.n2 f$i.n2 s$i.n3 f$i.n3 s$i.p1 f$i.p1 s$i.p2 f$i.p2 \
            ${a}rise.so ${a}rise.fo ${a}fall.so ${a}fall.fo ${a}hit_rise ${a}rise.n7 ${a}hit_fall ${a}fall.n7 \
            ${a}rise.n1 ${a}rise.n3 ${a}rise.n2 ${a}rise.n4 ${a}rise.n5 ${a}rise.n6 \
            ${a}fall.n1 ${a}fall.n3 ${a}fall.n2 ${a}fall.n4 ${a}fall.n5 ${a}fall.n6] {
        dict set partners $s $f
        dict set partners $f $s
    }
    return $partners
}

set full_nets {VDD VSS VBN_S VBN_F VBP_S VBP_F EN_S EN_F}
set x_slices 0.0
set center_half [expr {min($arbiter_p_width, $arbiter_n_width) / 2.0 - 0.5}]
set band_extent [list 1e9 -1e9]

proc m4_free {x taken} {
    foreach t $taken { if {abs($x - $t) < 0.7} { return 0 } }
    return 1
}

# SLICES
foreach i {0 1 2 3 4 5 6} {
    set cx [expr {$x_slices + $position($i) * $pitch + $pitch / 2.0}]
    set tier [expr {$position($i) % 2}]
    set names [slice_names $i]
    set partners [slice_partners $i]
    set start [expr {0.15 + $center_pad}]

    foreach part {sn sp cn cp ap an} {
        set terminals {}
        set maps [stage_maps $i]
        switch $part {
            sn { row $cx $sn_top 1 tie 0.9 $stage_n_units $maps p VSS }
            sp { row $cx $sp_top -1 tie 0.9 $stage_p_units $maps n VDD }
            cn { row $cx $cn_top 1 tie 0.9 $stage_cn_units $maps p VSS }
            cp { row $cx $cp_top -1 tie 0.9 $stage_cp_units $maps n VDD }
            ap { row $cx $ap_top($tier) 1 $arbiter_p_center $arbiter_p_width $arbiter_p_units [arbiter_maps $i] n VDD $start }
            an { row $cx $an_top($tier) 1 $arbiter_n_center $arbiter_n_width $arbiter_n_units [arbiter_maps $i] p VSS $start }
        }
        set terms($part) $terminals
        set well_depth($part) [expr {min([info exists well_depth($part)] ? $well_depth($part) : 0, $depth)}]
    }
    set track(ap) [tracks_of $ap_base($tier) $ap_nets $names]
    set track(an) [tracks_of $an_base($tier) $an_nets $names]
    set track(sn) [tracks_of $sn_base $sn_nets $names]
    set track(sp) [tracks_of $sp_base $sp_nets $names]
    set track(cn) [tracks_of $cn_base $cn_nets $names]
    set track(cp) [tracks_of $cp_base $cp_nets $names -0.7]
    set track(nf) [tracks_of $nf_base $nf_nets $names -0.7]
    set track(pf) [tracks_of $pf_base $pf_nets $names]
    set previous [expr {($i + 6) % 7}]
    set near [list S$i F$i S$previous F$previous]
    foreach part {sn sp} far {nf pf} {
        if {$part eq "sp"} { lappend near a$i.sb a$i.fb }
        set terms($far) [lmap t $terms($part) { expr {[lindex $t 2] in $near ? [continue] : $t} }]
        set terms($part) [lmap t $terms($part) { expr {[lindex $t 2] in $near ? $t : [continue]} }]
    }
    foreach part {ap an sn sp cn cp nf pf} { set extra($part) [dict create] }

    # posts of the stage
    foreach side {-1 1} ring {S F} a "a$i.sb a$i.fb" t "TS$i TF$i" h {s f} {
        set out [expr {$cx + $side * $post_out}]
        set ins [lmap d $post_in {expr {$cx + $side * $d}}]
        set b [expr {$cx + $side * $post_b}]
        set tx [expr {$cx + $side * $post_t}]
        foreach part {sn sp} {
            dict lappend extra($part) $ring$i $out
            dict lappend extra($part) $ring$previous {*}$ins
        }
        foreach part {ap an nf sp} { dict lappend extra($part) $a $b }
        dict lappend extra(nf) $t $tx
        vline m4 $out [dict get $track(sn) $ring$i] [dict get $track(sp) $ring$i] 0.15
        via3 $out [dict get $track(sn) $ring$i]
        via3 $out [dict get $track(sp) $ring$i]
        foreach x $ins {
            vline m4 $x [dict get $track(sn) $ring$previous] [dict get $track(sp) $ring$previous] 0.15
            via3 $x [dict get $track(sn) $ring$previous]
            via3 $x [dict get $track(sp) $ring$previous]
        }
        vline m4 $b [dict get $track(ap) $a] [dict get $track(sp) $a] 0.17
        foreach part {ap an nf sp} { via3 $b [dict get $track($part) $a] }
        vline m4 $tx [dict get $track(nf) $t] 0 0.17
        via3 $tx [dict get $track(nf) $t]
        set pin($t) $tx

        # control nets between the control rows and the stage rows
        foreach {name d} $post_ctl {
            set net $h$i.$name
            set x [expr {$cx + $side * $d}]
            set pair [expr {[string index $name 0] eq "n" ? {cn nf} : {pf cp}}]
            lassign $pair low high
            vline m4 $x [dict get $track($low) $net] [dict get $track($high) $net] 0.17
            foreach part $pair {
                via3 $x [dict get $track($part) $net]
                dict lappend extra($part) $net $x
            }
        }
    }

    # arbiter jumpers between its two channels, on met4 clear of the posts
    set taken [list [expr {$cx - $post_b}] [expr {$cx + $post_b}] [expr {$cx - $post_t}] [expr {$cx + $post_t}]]
    set ap_nets_here [lsort -unique [lmap t $terms(ap) {lindex [split [lindex $t 2] @] 0}]]
    set an_xs [dict create]
    foreach t $terms(an) { dict lappend an_xs [lindex [split [lindex $t 2] @] 0] [lindex $t 0] }
    set jumpers [list CATCH$i]
    foreach net [lsort [dict keys $an_xs]] {
        if {$net in $ap_nets_here && $net ni [list VDD VSS a$i.sb a$i.fb CATCH$i]} { lappend jumpers $net }
    }
    set done {}
    foreach net $jumpers {
        if {$net in $done} { continue }
        set partner [expr {[dict exists $partners $net] ? [dict get $partners $net] : $net}]
        # nearest the centre first; a net without a partner stays inside the centre block, a pair
        # outside it
        set candidates {}
        foreach step {0 0.1 -0.1 0.2 -0.2 0.3 -0.3 0.4 -0.4 0.5 -0.5 0.6 -0.6 0.7 -0.7 0.8 -0.8 1.0 -1.0 1.2 -1.2 1.5 -1.5} {
            foreach x [dict get $an_xs $net] {
                set d [expr {$x - $cx + $step}]
                if {($partner ne $net && abs($d) > $center_half + 1.0) || ($partner eq $net && abs($d) < $center_half)} {
                    lappend candidates $d
                }
            }
        }
        set candidates [lsort -real -command {apply {{a b} {expr {abs($a) < abs($b) ? -1 : 1}}}} $candidates]
        set chosen ""
        foreach d $candidates {
            set x [expr {$cx + $d}]
            set mirror [expr {$cx - $d}]
            if {![m4_free $x $taken]} { continue }
            if {$partner ne $net && (abs($x - $mirror) < 0.7 || ![m4_free $mirror $taken])} { continue }
            set chosen $d
            break
        }
        if {$chosen eq ""} { error "no room for the jumper of $net in slice $i" }
        set pairs [list $net [expr {$cx + $chosen}]]
        if {$partner ne $net} { lappend pairs $partner [expr {$cx - $chosen}] }
        foreach {n x} $pairs {
            lappend taken $x
            lappend done $n
            dict lappend extra(ap) $n $x
            dict lappend extra(an) $n $x
            set bottom [dict get $track(ap) $n]
            if {$n eq "CATCH$i"} { set bottom 0; set pin(CATCH$i) $x }
            vline m4 $x $bottom [dict get $track(an) $n] 0.17
            via3 $x [dict get $track(ap) $n]
            via3 $x [dict get $track(an) $n]
        }
    }

    # met2 guards at both edges of the arbiter's centre block, on the supply of the row, so SB and
    # FB see the same neighbour rather than different centre nets
    foreach part {ap an} supply {VDD VSS} top [list $ap_top($tier) $an_top($tier)] {
        set ty [dict get $track($part) $supply]
        set last [tcl::mathfunc::max {*}[dict values $track($part)]]
        foreach side {-1 1} {
            set gx [expr {$cx + $side * ($arbiter_n_width / 2.0 - $center_pad / 2.0)}]
            vline m2 $gx [expr {$top - 0.2}] [expr {$last + 0.3}] 0.07
            via2 $gx $ty
        }
    }

    foreach part {ap an sn sp cn cp nf pf} {
        set full $full_nets
        if {$part eq "ap"} { lappend full CLR }
        channel $cx $terms($part) $track($part) $partners $full $extra($part)
    }
    set slice_tracks($i) [list $track(nf) $track(pf) $track(cn) $track(cp)]
    set tier_tracks($tier) [list $track(ap) $track(an)]
}
set slices_right [expr {$x_slices + 7 * $pitch}]

# BAND OF TAP WIRES
# Every tap wire has the same length, two slice pitches less one post spacing, and runs between the
# same kind of neighbours. Rightward wires start at their output post and end at the next stage's
# left input post, and leftward wires end at their output post and start at the right input post.
# The two one-pitch wires (3 to 4 and 6 to 0) keep the same length and run on past one end. A row's
# ends are filled with grounded metal, and posts of the missing slices at both ends are drawn too.

set length [expr {2 * $pitch - $delta}]
set band_y [dict create]
set k 0
foreach name $band_rows {
    if {$name ne "shield"} { dict set band_y $name [expr {$band_base + $k * $band_pitch}] }
    incr k
}
set shield_ys [list $band_base [expr {$band_base + 5 * $band_pitch}]]
set segments [dict create]
foreach ring {S F} side {-1 1} {
    set a [expr {$x_slices + $pitch / 2.0 + $side * $post_out}]
    set hops {}
    foreach k {0 1 2 3 4 5 6} {
        set p $position($k)
        set q $position([expr {($k + 1) % 7}])
        set out [expr {$a + $p * $pitch}]
        if {$q == $p + 2} {
            lappend hops [list $k fwd $out [expr {$out + $length}] $out [expr {$a + $q * $pitch - $delta}]]
        } else {
            set in [expr {$a + $q * $pitch + $delta}]
            lappend hops [list $k bwd [expr {$out - $length}] $out $out $in]
        }
    }
    # a one-pitch wire that would overlap its neighbour starts at its input post instead
    set placed {}
    foreach hop $hops {
        lassign $hop k row x1 x2 out in
        foreach other $hops {
            lassign $other k2 row2 y1 y2
            if {$k2 != $k && $row2 eq $row && $x1 < $y2 + $delta / 2 && $y1 < $x2 - $delta / 2} {
                set x1 $in
                set x2 [expr {$in + $length}]
            }
        }
        lappend placed [list $k $row $x1 $x2 $out $in]
    }
    foreach hop $placed {
        lassign $hop k row x1 x2 out in
        set y [dict get $band_y $ring.$row]
        hline m3 $y $x1 $x2 0.15
        via3 $out $y
        via3 $in $y
        netlabel $ring$k $x1 $y m3
        dict lappend segments $ring.$row [list $x1 $x2]
        lset band_extent 0 [expr {min([lindex $band_extent 0], $x1)}]
        lset band_extent 1 [expr {max([lindex $band_extent 1], $x2)}]
    }
}
lassign $band_extent band_x1 band_x2

# fills at the row ends, tied to VSS: outer rows by met3 to their shield, inner rows by met4
dict for {name spans} $segments {
    set y [dict get $band_y $name]
    set spans [lsort -real -index 0 $spans]
    set fills [list [list $band_x1 [expr {[lindex $spans 0 0] - $delta}]] \
                    [list [expr {[lindex $spans end 1] + $delta}] $band_x2]]
    foreach fill $fills {
        lassign $fill x1 x2
        if {$x2 - $x1 < 0.6} { continue }
        hline m3 $y $x1 $x2 0.15
        switch $name {
            S.fwd { vline m3 [expr {$x1 + 0.2}] $y [lindex $shield_ys 0] 0.17 }
            F.fwd { vline m3 [expr {$x1 + 0.2}] $y [lindex $shield_ys 1] 0.17 }
            S.bwd { set shield [lindex $shield_ys 0] }
            F.bwd { set shield [lindex $shield_ys 1] }
        }
        if {$name in {S.bwd F.bwd}} {
            set xm [expr {($x1 + $x2) / 2}]
            vline m4 $xm $y $shield 0.17
            via3 $xm $y
            via3 $xm $shield
        }
    }
}

# posts of the slices beyond both ends, across the band only
foreach p {-1 7} {
    set cx [expr {$x_slices + $p * $pitch + $pitch / 2.0}]
    foreach side {-1 1} {
        foreach d [list $post_out {*}$post_in $post_b] {
            set x [expr {$cx + $side * $d}]
            if {$x < $band_x1 + 0.3 || $x > $band_x2 - 0.3} { continue }
            vline m4 $x [lindex $shield_ys 0] [lindex $shield_ys 1] 0.17
            via3 $x [lindex $shield_ys 0]
        }
    }
}

# LAUNCH EXTRAS
# The enable inverters and their matching loads of both stage 0s sit left of the band, with their
# posts between them and the band.
set ext_right [expr {$band_x1 - 6.0}]
set ext_sn_units {}
set ext_sp_units {}
foreach h {s f} ring {S F} {
    set p "${h}0."
    lappend ext_sn_units [list n 0.65 0.15 1 [list ${p}enb VSS] EN_$ring] [list n 1.0 0.15 1 [list ${p}enp VSS] ${p}enb] \
        [list nl 2.05 0.82 2 [list ${p}enb ${p}enb ${p}enb] VBN_$ring]
    lappend ext_sp_units [list p 1.3 0.15 1 [list ${p}enb VDD] EN_$ring] [list p 2.0 0.15 1 [list ${p}enp VDD] ${p}enb] \
        [list pl 4.25 0.5 4 [list ${p}enp ${p}enp ${p}enp ${p}enp ${p}enp] VBP_$ring]
}
lassign $slice_tracks(0) nf0 pf0 cn0 cp0
set ext_tracks(nf) [dict create s0.enb [dict get $nf0 s0.n2] s0.enp [dict get $nf0 f0.n2] \
    f0.enb [dict get $nf0 s0.n1] f0.enp [dict get $nf0 f0.n1]]
set ext_tracks(pf) [dict create s0.enb [dict get $pf0 s0.p1] s0.enp [dict get $pf0 f0.p1] \
    f0.enb [dict get $pf0 s0.p2] f0.enp [dict get $pf0 f0.p2]]
foreach net {VSS VDD EN_S EN_F} { dict set ext_tracks(nf) $net [dict get $nf0 $net] }
foreach net {VDD EN_S EN_F} { dict set ext_tracks(pf) $net [dict get $pf0 $net] }
# the control gates reach the bias tracks of the control rows' channels, just beyond
foreach net {VBN_S VBN_F} { dict set ext_tracks(nf) $net [dict get $cn0 $net] }
foreach net {VBP_S VBP_F} { dict set ext_tracks(pf) $net [dict get $cp0 $net] }
set ext_left $ext_right
foreach part {sn sp} top [list $sn_top $sp_top] facing {1 -1} type {p n} net {VSS VDD} {
    set terminals {}
    set depth -1.7
    frame $ext_right $top -1 $facing
    set half c
    set x [tie 0 $type $net]
    set x [units $x [set ext_${part}_units] {} $type $net $x]
    set x [tie $x $type $net]
    set ext_left [expr {min($ext_left, $ext_right - $x)}]
    set well_depth($part) [expr {min($well_depth($part), $depth)}]
    frame 0 0
    set ext_terms($part) $terminals
}
set ext_extra [dict create]
set k 0
foreach net {s0.enb s0.enp f0.enb f0.enp EN_S EN_F} {
    set x [expr {$ext_right + 1.0 + $k * 0.8}]
    vline m4 $x [dict get $ext_tracks(nf) $net] [dict get $ext_tracks(pf) $net] 0.17
    via3 $x [dict get $ext_tracks(nf) $net]
    via3 $x [dict get $ext_tracks(pf) $net]
    dict lappend ext_extra $net $x
    incr k
}
foreach part {sn sp} far {nf pf} {
    channel "" $ext_terms($part) $ext_tracks($far) {} $full_nets $ext_extra
}

# FULL TRACKS, SPINES AND PINS
set x_left [expr {$ext_left - 2.0}]
set x_right [expr {max($band_x2, $slices_right) + 1.0}]
lassign $slice_tracks(0) nf0 pf0 cn0 cp0
lassign $tier_tracks(0) ap0 an0
lassign $tier_tracks(1) ap1 an1
foreach {table nets} [list $nf0 {VSS VDD} $pf0 {VDD} $cn0 {VSS VBN_S VBN_F} $cp0 {VDD VBP_S VBP_F} \
        $ap0 {VDD CLR} $an0 {VSS VDD} $ap1 {VDD CLR} $an1 {VSS VDD}] {
    foreach net $nets { hline m3 [dict get $table $net] $x_left $x_right 0.17 }
}
foreach y $shield_ys { hline m3 $y $x_left $x_right 0.17 }
# EN runs to the right edge of slice 0, so its slow and fast copies stay alike
set en_end [expr {$x_slices + $position(0) * $pitch + $pitch}]
foreach net {EN_S EN_F} {
    foreach table [list $nf0 $pf0] { hline m3 [dict get $table $net] $x_left $en_end 0.17 }
}

# one n-well strip under each p row, ties included
grect nwell [expr {$ext_left - 0.2}] [expr {$sp_top - 0.1}] [expr {$slices_right + 0.2}] [expr {$sp_top - $well_depth(sp)}]
grect nwell [expr {$x_slices - 0.2}] [expr {$cp_top - 0.1}] [expr {$slices_right + 0.2}] [expr {$cp_top - $well_depth(cp)}]
# the arbiters reach past the slices at both ends
foreach tier {0 1} first {0 1} last {6 5} {
    set x1 [expr {$x_slices + ($first + 0.5) * $pitch - $reach(ap) - 0.2}]
    set x2 [expr {$x_slices + ($last + 0.5) * $pitch + $reach(ap) + 0.2}]
    grect nwell $x1 [expr {$ap_top($tier) + $well_depth(ap)}] $x2 [expr {$ap_top($tier) + 0.1}]
}

# supply and CLR spines on met4 at the left edge
set spine_vss [expr {$x_left + 0.5}]
set spine_vdd [expr {$x_left + 1.3}]
set spine_clr [expr {$x_left + 2.1}]
vline m4 $spine_vss [dict get $an0 VSS] [lindex $shield_ys 1] 0.17
foreach y [list [dict get $an0 VSS] [dict get $an1 VSS] [dict get $cn0 VSS] [dict get $nf0 VSS] {*}$shield_ys] { via3 $spine_vss $y }
vline m4 $spine_vdd [dict get $ap0 VDD] [dict get $cp0 VDD] 0.17
foreach y [list [dict get $ap0 VDD] [dict get $an0 VDD] [dict get $ap1 VDD] [dict get $an1 VDD] \
        [dict get $nf0 VDD] [dict get $pf0 VDD] [dict get $cp0 VDD]] { via3 $spine_vdd $y }
vline m4 $spine_clr [dict get $ap0 CLR] [dict get $ap1 CLR] 0.17
foreach y [list [dict get $ap0 CLR] [dict get $ap1 CLR]] { via3 $spine_clr $y }

# Port order follows the tdc_core subcircuit
set ports {EN_S EN_F CLR VBN_S VBP_S VBN_F VBP_F}
foreach k {6 5 4 3 2 1 0} { lappend ports CATCH$k }
foreach k {6 5 4 3 2 1 0} { lappend ports TS$k }
foreach k {6 5 4 3 2 1 0} { lappend ports TF$k }
lappend ports VDD VSS
set edge_pins [dict create EN_S [dict get $nf0 EN_S] EN_F [dict get $nf0 EN_F] CLR [dict get $ap0 CLR] \
    VBN_S [dict get $cn0 VBN_S] VBN_F [dict get $cn0 VBN_F] VBP_S [dict get $cp0 VBP_S] VBP_F [dict get $cp0 VBP_F] \
    VDD [dict get $ap0 VDD] VSS [dict get $nf0 VSS]]
set number 1
foreach net $ports {
    if {[dict exists $edge_pins $net]} {
        set y [dict get $edge_pins $net]
        box values [um [expr {$x_left - 0.17}]]um [um [expr {$y - 0.17}]]um [um [expr {$x_left + 0.17}]]um [um [expr {$y + 0.17}]]um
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
puts "tdc_core: [box values] (internal units of 5 nm), slice pitch $pitch um"
cd $out_dir
writeall force tdc_core {*}[lmap key [array names device_cache] {dict get $device_cache($key) def}]
gds write tdc_core.gds
quit -noprompt
