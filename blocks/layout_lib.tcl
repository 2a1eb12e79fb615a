# layout_lib.tcl -- shared Magic Tcl procedures for slope-pair block layouts (sky130A).
#
# A "row and channel" placer/router for small analog/digital blocks built from the kit's device
# generators (magic::gencell sky130::sky130_fd_pr__nfet_01v8 / pfet_01v8, no guard ring):
#
#   * devices sit in rows; every device in a row has the same type (n or p) and the same gate side:
#     a row with gates "up" has its source/drain strips facing down, and the other way round;
#   * each row carries a continuous substrate (n rows: psd) or well (p rows: nsd in nwell) tap strip
#     on its source/drain side, under the source/drain stubs (tap on li1; stubs on met1 cross it);
#   * between rows (and below the first / above the last row) lies a routing channel: every terminal
#     is brought into the channel by a vertical met1 stub at the terminal's own x, and joins its net's
#     horizontal met2 track through a via1.  Tracks are assigned by the constrained left-edge
#     algorithm: nets with disjoint spans may share a track; where a stub from below and a stub from
#     above overlap in x, the lower one's net must take the lower track.  A cyclic constraint is
#     broken by splitting one net in that channel into a lower and an upper part joined by its riser;
#   * a net present in more than one channel (or a port) gets one vertical met3 riser, with a via2
#     onto each of its tracks; port risers run to the cell edge and carry the port label;
#   * symmetry aids: "match" pairs get equal track spans in every channel, "mirror" pairs get risers
#     placed mirror-symmetrically about the axis of an anchored (centred) device group; "shield"
#     channels draw each matched pair as adjacent tracks between two supply tracks; "symspan" nets
#     span their mirror image; "riser_x"/"keepout" keep other risers on the axis or off the core;
#   * the finished cell is flat (the device generators' subcells are flattened into it) so that
#     Magic's ext2spice gives every source/drain its own junction area (see splay::write_outputs).
#
# Nothing here is specific to one block: a block script gives a device table (type, size, nets), a
# row table (order of devices) and the ports, then calls splay::build and splay::write_outputs.  All
# geometry is computed in Magic internal units (5 nm = the sky130 manufacturing grid, so every shape
# is on grid).  The clean result was checked with Magic drc(full) and the kit KLayout deck
# (feol/beol/offgrid); the values below are the rule minima plus a margin.

namespace eval splay {
    variable U 200.0            ;# internal units per micron (checked in splay::init)

    variable R
    array set R {
        stub_w        0.26
        v1            0.26
        v1_pad_h      0.32
        v2            0.28
        trk_w         0.28
        trk_p         0.46
        trk_ext       0.25
        trk_min       0.60
        trk_gap       0.30
        ch_margin     0.34
        riser_w       0.34
        riser_p       0.70
        riser_ext     0.20
        diff_gap      0.34
        group_gap     0.60
        tap_gap       0.34
        tap_h         0.41
        tap_c         0.17
        tap_li_h      0.33
        tap_x0        0.20
        tap_term_dx   0.45
        mcon          0.17
        nwell_enc     0.18
        row_sep       0.70
        stub_conflict 0.42
        sd_overlap    0.10
        comb_pad      0.30
        sd_m1_cov     10
        riser_min     0.80
        comb_conn     0.23
        tap_poly      0.21
    }
    # stub_w      met1 stub width (via1 0.15 + 2 x 0.055 enclosure)
    # v1, v1_pad_h Magic via1 box (cut + enclosure) and its met1 pad height (+0.03 each end: via.5a)
    # v2          Magic via2 box (0.20 cut + 2 x 0.04)
    # trk_w       met2 track width (covers the via2 box)
    # trk_p       track pitch: two 0.32 via pads from opposite sides on adjacent tracks keep 0.14
    # trk_ext     track end beyond the outermost via centre (via enclosure 0.085 + margin)
    # trk_min     shortest track (met2 min area); trk_gap: end-to-end gap of tracks sharing a line
    # ch_margin   first/last track centre to the channel edge (pad half height + met1 spacing)
    # riser_w/p   met3 riser width (via2 + 2 x 0.03) and minimum pitch (met3 spacing 0.30)
    # riser_ext   riser end beyond its outermost via2
    # diff_gap    diffusion to diffusion between neighbouring devices (difftap.3 0.27 + margin)
    # tap_gap     device diffusion edge to tap strip (diff/tap spacing, poly end to tap)
    # tap_h/c/li_h tap strip diffusion height, contact height, li height (licon.7 0.12, li.5 0.08)
    # tap_x0, tap_term_dx  tap strip start and x of its met1 connection (left of every device)
    # nwell_enc   nwell enclosure of the n-tap strip
    # row_sep     minimum gap between the non-metal extents of neighbouring rows (nwell to n-diff)
    # stub_conflict  two stubs closer than this (centre to centre) cannot share a y range
    # sd_overlap  overlap of a stub into a source/drain strip
    # sd_m1_cov   met1 length over a source/drain contact strip, % of the finger (the generator's
    #             minimum applies), anchored at the stub end
    # riser_min   shortest riser (met3 minimum area 0.24 um2 at riser_w)
    # comb_pad    room reserved left of a MOS capacitor comb for its gate connector (comb_conn wide)
    # tap_poly    poly on the source/drain side to the tap strip (poly.4 + implant margins)
    variable probes
    array set probes {}
    variable probedir ""
    # gate_trims: boxes of poly erased after flattening (see splay::write_outputs)
    variable gate_trims {}
}

proc splay::i {um} {
    variable U
    return [expr {int(round($um * $U))}]
}
proc splay::um {iu} {
    variable U
    return [format %.3f [expr {$iu / $U}]]
}
proc splay::r {key} {
    variable R
    return [splay::i $R($key)]
}

# Paint one rectangle (internal units, any corner order).
proc splay::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc splay::fail {msg} {
    error "layout error: $msg"
}

# --------------------------------------------------------------------------------------------
# Device probing: generate a device once in a scratch cell, save it, and read back its geometry
# (diffusion box, source/drain met1 strips, gate met1 pads), relative to the point where gencell
# puts the cell when the box is at that point.
# --------------------------------------------------------------------------------------------

proc splay::read_mag {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set scale 2
    set layer ""
    set rects [dict create]
    set uses {}
    set cur_use ""
    foreach line [split $text \n] {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> m n]} {
            set scale [expr {2 * $m / $n}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> a b c d]} {
            if {$layer ne "checkpaint"} {
                dict lappend rects $layer [list [expr {$a*$scale}] [expr {$b*$scale}] \
                                               [expr {$c*$scale}] [expr {$d*$scale}]]
            }
        } elseif {[regexp {^use\s+(\S+)\s+(\S+)} $line -> cdef inst]} {
            set cur_use $cdef
        } elseif {[regexp {^transform\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b c d e f]} {
            lappend uses [list $cur_use [expr {$c*$scale}] [expr {$f*$scale}]]
        }
    }
    return [list $rects $uses]
}

proc splay::bbox_of {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        if {$a < $x1} {set x1 $a}
        if {$b < $y1} {set y1 $b}
        if {$c > $x2} {set x2 $c}
        if {$d > $y2} {set y2 $d}
    }
    return [list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]]
}

# Group rectangles that touch or overlap into connected pieces; return the bounding box of each.
proc splay::components {rects} {
    set n [llength $rects]
    for {set k 0} {$k < $n} {incr k} {set parent($k) $k}
    proc ::splay::_find {arrname k} {
        upvar $arrname p
        while {$p($k) != $k} {set k $p($k)}
        return $k
    }
    for {set a 0} {$a < $n} {incr a} {
        lassign [lindex $rects $a] ax1 ay1 ax2 ay2
        for {set b [expr {$a+1}]} {$b < $n} {incr b} {
            lassign [lindex $rects $b] bx1 by1 bx2 by2
            if {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2} {
                set ra [_find parent $a]; set rb [_find parent $b]
                if {$ra != $rb} {set parent($ra) $rb}
            }
        }
    }
    set groups [dict create]
    for {set k 0} {$k < $n} {incr k} {
        dict lappend groups [_find parent $k] [lindex $rects $k]
    }
    set out {}
    dict for {k rs} $groups {lappend out [bbox_of $rs]}
    return $out
}

# Returns a dict: bbox, diff (boxes relative to the gencell anchor), sd (list of strip boxes, left to
# right), gate (list of gate pad boxes), poly (bounding box of all its poly).  Cached by generator +
# parameters.
proc splay::probe {gen params} {
    variable probes
    variable probedir
    set key [list $gen $params]
    if {[info exists probes($key)]} {return $probes($key)}
    if {$probedir eq ""} {splay::fail "splay::init was not called"}
    load splay_probe -silent
    box values 0 0 0 0
    magic::gencell $gen splay_probe_dev {*}$params
    set def [lindex [cellname list children splay_probe] 0]
    set oldwd [pwd]
    cd $probedir
    save splay_probe
    load $def -silent
    save $def
    load splay_probe -silent
    cd $oldwd
    lassign [read_mag $probedir/splay_probe.mag] dummy uses
    lassign [lindex $uses 0] udef tx ty
    lassign [read_mag $probedir/$def.mag] rects dummy
    cellname delete splay_probe
    cellname delete $def
    file delete $probedir/splay_probe.mag $probedir/$def.mag

    set all {}
    dict for {layer rs} $rects {
        foreach r $rs {lappend all $r}
    }
    set diffs {}
    foreach layer {ndiff pdiff nmos pmos nmoslvt pmoslvt ndiffc pdiffc} {
        if {[dict exists $rects $layer]} {foreach r [dict get $rects $layer] {lappend diffs $r}}
    }
    set m1 {}
    if {[dict exists $rects metal1]} {set m1 [dict get $rects metal1]}
    set mv [list]
    foreach r $m1 {
        lassign $r a b c d
        lappend mv [list [expr {$a+$tx}] [expr {$b+$ty}] [expr {$c+$tx}] [expr {$d+$ty}]]
    }
    lassign [bbox_of $diffs] dx1 dy1 dx2 dy2
    set diff [list [expr {$dx1+$tx}] [expr {$dy1+$ty}] [expr {$dx2+$tx}] [expr {$dy2+$ty}]]
    lassign [bbox_of $all] bx1 by1 bx2 by2
    set bbox [list [expr {$bx1+$tx}] [expr {$by1+$ty}] [expr {$bx2+$tx}] [expr {$by2+$ty}]]
    set sd {}
    set gate {}
    lassign $diff dx1 dy1 dx2 dy2
    foreach c [components $mv] {
        lassign $c a b cc d
        set cy [expr {($b + $d) / 2.0}]
        if {$cy > $dy1 && $cy < $dy2} {lappend sd $c} else {lappend gate $c}
    }
    set sd [lsort -integer -index 0 $sd]
    set gate [lsort -integer -index 0 $gate]
    # every poly piece (gates, necks, contact pads): how far poly reaches out on the source/drain side
    # (a comb's gate contacts) sets the tap strip's distance in splay::build
    set polys {}
    foreach layer {poly polycont nmos pmos nmoslvt pmoslvt} {
        if {![dict exists $rects $layer]} continue
        foreach r [dict get $rects $layer] {
            lassign $r a b c d
            lappend polys [list [expr {$a+$tx}] [expr {$b+$ty}] [expr {$c+$tx}] [expr {$d+$ty}]]
        }
    }
    # gstripe: the gate's poly stripe (transistor area and the plain poly necks of the same width out
    # to the contact pads) of a single-finger device, for splay::build's gate trim
    set trans {}
    foreach layer {nmos pmos nmoslvt pmoslvt} {
        if {![dict exists $rects $layer]} continue
        foreach r [dict get $rects $layer] {
            lassign $r a b c d
            lappend trans [list [expr {$a+$tx}] [expr {$b+$ty}] [expr {$c+$tx}] [expr {$d+$ty}]]
        }
    }
    set gstripe {}
    if {[llength $trans]} {
        lassign [bbox_of $trans] gx1 gy1 gx2 gy2
        if {[dict exists $rects poly]} {
            foreach r [dict get $rects poly] {
                lassign $r a b c d
                if {$a + $tx == $gx1 && $c + $tx == $gx2} {
                    set gy1 [expr {min($gy1, $b + $ty)}]; set gy2 [expr {max($gy2, $d + $ty)}]
                }
            }
        }
        set gstripe [list $gx1 $gy1 $gx2 $gy2]
    }
    set res [dict create bbox $bbox diff $diff sd $sd gate $gate poly [bbox_of $polys] gstripe $gstripe]
    set probes($key) $res
    return $res
}

proc splay::init {outdir} {
    variable probedir
    variable U
    set probedir [file join $outdir .splay_probe]
    file mkdir $probedir
    units internal
    snap internal
    box values 0 0 0 0
    box size 1um 1um
    if {[lindex [box values] 2] - [lindex [box values] 0] != int($U)} {
        splay::fail "Magic internal unit is not 5 nm (box of 1 um = [box values])"
    }
    box values 0 0 0 0
}

proc splay::finish_probes {} {
    variable probedir
    catch {file delete -force $probedir}
}

# --------------------------------------------------------------------------------------------
# Channel track assignment: constrained left-edge algorithm.
#   terms: list of {net x from}   (from = below | above)
#   risers: dict net -> x
# Returns dict net -> track index (0 = lowest), and the interval of each net.
# --------------------------------------------------------------------------------------------
proc splay::assign_tracks {chname terms risers {match {}} {order {}} {shield {}} {symm {}}} {
    set ext [r trk_ext]
    set tmin [r trk_min]
    set gap [r trk_gap]
    set conf [r stub_conflict]
    set lo [dict create]; set hi [dict create]
    foreach t $terms {
        lassign $t net x from
        if {![dict exists $lo $net] || $x < [dict get $lo $net]} {dict set lo $net $x}
        if {![dict exists $hi $net] || $x > [dict get $hi $net]} {dict set hi $net $x}
    }
    dict for {net x} $risers {
        if {![dict exists $lo $net]} continue
        if {$x < [dict get $lo $net]} {dict set lo $net $x}
        if {$x > [dict get $hi $net]} {dict set hi $net $x}
    }
    # matched pairs: equal track length and the same overlaps.  A pair with a mirror axis (third
    # element) gets mirror-image spans: each net's span grows by the mirror image of its partner's;
    # otherwise both nets get the union of their spans.
    foreach pr $match {
        lassign $pr na nb ax
        if {[dict exists $lo $na] && [dict exists $lo $nb]} {
            if {$ax ne ""} {
                set la [dict get $lo $na]; set ha [dict get $hi $na]
                set lb [dict get $lo $nb]; set hb [dict get $hi $nb]
                dict set lo $na [expr {min($la, 2 * $ax - $hb)}]; dict set hi $na [expr {max($ha, 2 * $ax - $lb)}]
                dict set lo $nb [expr {min($lb, 2 * $ax - $ha)}]; dict set hi $nb [expr {max($hb, 2 * $ax - $la)}]
                continue
            }
            set l [expr {min([dict get $lo $na], [dict get $lo $nb])}]
            set h [expr {max([dict get $hi $na], [dict get $hi $nb])}]
            foreach n [list $na $nb] {dict set lo $n $l; dict set hi $n $h}
        }
    }
    # symmetric nets: the track spans the mirror image of its extent too (a common-mode net such as
    # a clock or a tail then crosses the stubs of both sides of the core alike)
    dict for {n ax} $symm {
        if {![dict exists $lo $n]} continue
        set l [dict get $lo $n]; set h [dict get $hi $n]
        dict set lo $n [expr {min($l, 2 * $ax - $h)}]
        dict set hi $n [expr {max($h, 2 * $ax - $l)}]
    }
    set nets [dict keys $lo]
    set iv [dict create]
    foreach net $nets {
        set a [expr {[dict get $lo $net] - $ext}]
        set b [expr {[dict get $hi $net] + $ext}]
        if {$b - $a < $tmin} {
            set m [expr {($a + $b) / 2}]
            set a [expr {$m - $tmin/2}]; set b [expr {$a + $tmin}]
        }
        dict set iv $net [list $a $b]
    }
    if {[llength $order] > 0} {
        return [splay::order_tracks $chname $terms $risers $iv $order $symm]
    }
    # Shielded symmetric mode: each matched pair present here is packed as one unit and drawn as
    # four adjacent tracks  shield | a | b | shield, so both members see the same neighbours.
    # With shield "-" the outer tracks stay empty instead (no shield net): both members still see
    # the same neighbours, at no added load.  A mirrored pair whose (mirror-image) spans do not
    # overlap shares one track instead (merged), which is symmetric by itself.
    set unit [dict create]     ;# net -> unit name
    set first [dict create]    ;# pair unit -> {a b} in track order
    set merged [dict create]   ;# unit -> {a b} sharing one track
    if {$shield ne ""} {
        foreach pr $match {
            lassign $pr na nb
            if {![dict exists $iv $na] || ![dict exists $iv $nb]} continue
            lassign [dict get $iv $na] a1 b1
            lassign [dict get $iv $nb] a2 b2
            set apart [expr {$b1 + $gap <= $a2 || $b2 + $gap <= $a1}]
            foreach ta $terms {
                lassign $ta n1 x1 f1
                foreach tb $terms {
                    lassign $tb n2 x2 f2
                    if {$n1 eq $na && $n2 eq $nb && $f1 ne $f2 && abs($x1 - $x2) < $conf} {set apart 0}
                }
            }
            dict set unit $na "$na|$nb"; dict set unit $nb "$na|$nb"
            if {$apart && $shield eq "-"} {
                dict set merged "$na|$nb" [list $na $nb]
            } else {
                dict set first "$na|$nb" [list $na $nb]
            }
        }
    }
    proc ::splay::_unit {unitd net} {expr {[dict exists $unitd $net] ? [dict get $unitd $net] : $net}}
    # vertical constraints: below-net must sit on a lower track than above-net
    set below [dict create]   ;# net (or unit) -> list of nets (units) that must be lower
    set units {}
    foreach net $nets {
        set u [_unit $unit $net]
        if {![dict exists $below $u]} {dict set below $u {}; lappend units $u}
        if {$u ne $net} {
            # a unit spans both of its members
            lassign [dict get $iv $net] a b
            if {[dict exists $iv $u]} {
                lassign [dict get $iv $u] ua ub
                set a [expr {min($a, $ua)}]; set b [expr {max($b, $ub)}]
            }
            dict set iv $u [list $a $b]
        }
    }
    set intra [dict create]
    foreach ta $terms {
        lassign $ta na xa fa
        if {$fa ne "below"} continue
        foreach tb $terms {
            lassign $tb nb xb fb
            if {$fb ne "above" || $na eq $nb} continue
            if {abs($xa - $xb) < $conf} {
                set ua [_unit $unit $na]; set ub [_unit $unit $nb]
                if {$ua eq $ub} {
                    if {[dict exists $intra $ua] && [dict get $intra $ua] ne [list $na $nb]} {
                        splay::fail "channel $chname: pair $ua has vertical constraints both ways"
                    }
                    dict set intra $ua [list $na $nb]
                    dict set first $ua [list $na $nb]
                } elseif {[lsearch -exact [dict get $below $ub] $ua] < 0} {dict lappend below $ub $ua}
            }
        }
    }
    set nets $units
    set placed [dict create]
    set unplaced $nets
    set track 0
    while {[llength $unplaced] > 0} {
        set elig {}
        foreach net $unplaced {
            set ok 1
            foreach p [dict get $below $net] {
                if {![dict exists $placed $p]} {set ok 0; break}
            }
            if {$ok} {lappend elig [list $net {*}[dict get $iv $net]]}
        }
        if {[llength $elig] == 0} {
            return [list cycle $unplaced]
        }
        set elig [lsort -integer -index 1 $elig]
        set right -1000000000
        set chosen {}
        foreach e $elig {
            lassign $e net a b
            if {$a >= $right + $gap} {
                lappend chosen $net
                set right $b
            }
        }
        foreach net $chosen {
            dict set placed $net $track
            set k [lsearch -exact $unplaced $net]
            set unplaced [lreplace $unplaced $k $k]
        }
        incr track
    }
    if {$shield eq ""} {return [list ok $placed $iv $track]}
    set slots {}
    for {set t 0} {$t < $track} {incr t} {
        set here {}
        dict for {u k} $placed {if {$k == $t} {lappend here $u}}
        set pa {}; set pb {}; set single {}
        foreach u $here {
            if {[dict exists $first $u]} {
                lappend pa [lindex [dict get $first $u] 0]; lappend pb [lindex [dict get $first $u] 1]
            } elseif {[dict exists $merged $u]} {
                lappend single {*}[dict get $merged $u]
            } else {lappend single $u}
        }
        if {[llength $pa] == 0} {lappend slots $single; continue}
        if {[lindex $slots end] ne "=$shield"} {lappend slots "=$shield"}
        lappend slots [concat $pa $single] $pb "=$shield"
    }
    foreach u [concat [dict keys $first] [dict keys $merged]] {dict unset iv $u}
    # empty slots at the channel's edges are no use
    if {$shield eq "-"} {
        while {[lindex $slots 0] eq "=-"} {set slots [lrange $slots 1 end]}
        while {[lindex $slots end] eq "=-"} {set slots [lrange $slots 0 end-1]}
    }
    # a shield next to the shield net's own track (which spans every neighbour) is redundant
    proc ::splay::_covers {iv real slot} {
        lassign [dict get $iv $real] ra rb
        foreach n $slot {
            if {[string index $n 0] eq "="} {return 0}
            lassign [dict get $iv $n] a b
            if {$a < $ra || $b > $rb} {return 0}
        }
        return 1
    }
    set out {}
    for {set k 0} {$k < [llength $slots]} {incr k} {
        set sl [lindex $slots $k]
        if {$sl eq "=$shield" && [dict exists $iv $shield]} {
            set prev [lindex $slots [expr {$k-1}]]; set next [lindex $slots [expr {$k+1}]]
            if {($prev eq [list $shield] && $k > 0 && [_covers $iv $shield $next]) ||
                ($next eq [list $shield] && [_covers $iv $shield $prev])} continue
        }
        lappend out $sl
    }
    return [splay::order_tracks $chname $terms $risers $iv $out $symm]
}

# Explicit track order for one channel (used where symmetry matters more than channel height):
#   order: list of slots, bottom to top; a slot is a list of nets sharing one track (disjoint spans).
#   "=NET" is a shield: an extra track of NET (a supply) without stubs, spanning the union of its
#   neighbouring slots and NET's riser, which joins it by a via2.  Shields give the two members of a
#   differential pair the same neighbours, so that their coupling is equal.
#   Every net of the channel must be listed; a vertical constraint the order breaks is an error.
proc splay::order_tracks {chname terms risers iv order {symm {}}} {
    set conf [r stub_conflict]
    set placed [dict create]
    set t 0
    foreach slot $order {
        foreach net $slot {
            if {[string index $net 0] eq "="} continue
            if {$net eq "-"} continue
            if {![dict exists $iv $net]} {splay::fail "channel $chname: ordered net $net has no terminal or riser here"}
            if {[dict exists $placed $net]} {splay::fail "channel $chname: net $net ordered twice"}
            dict set placed $net $t
        }
        incr t
    }
    dict for {net x} $iv {
        if {![dict exists $placed $net]} {splay::fail "channel $chname: net $net is missing from the track order"}
    }
    # nets sharing a slot must not overlap
    foreach slot $order {
        set ivs {}
        foreach net $slot {if {[string index $net 0] ne "="} {lappend ivs [dict get $iv $net]}}
        set ivs [lsort -integer -index 0 $ivs]
        for {set k 1} {$k < [llength $ivs]} {incr k} {
            if {[lindex $ivs $k 0] < [lindex $ivs [expr {$k-1}] 1] + [r trk_gap]} {
                splay::fail "channel $chname: nets of slot {$slot} overlap"
            }
        }
    }
    # vertical constraints
    foreach ta $terms {
        lassign $ta na xa fa
        if {$fa ne "below"} continue
        foreach tb $terms {
            lassign $tb nb xb fb
            if {$fb ne "above" || $na eq $nb} continue
            if {abs($xa - $xb) < $conf && [dict get $placed $na] >= [dict get $placed $nb]} {
                splay::fail "channel $chname: order puts $na (from below) above $nb (from above) at x=[um $xa]"
            }
        }
    }
    # shields
    set t 0
    set nsh [dict create]
    foreach slot $order {
        if {$slot eq "=-"} {
            # an empty track (shield "-")
        } elseif {[llength $slot] == 1 && [string index [lindex $slot 0] 0] eq "="} {
            set net [string range [lindex $slot 0] 1 end]
            set a 1000000000; set b -1000000000
            foreach k [list [expr {$t-1}] [expr {$t+1}]] {
                if {$k < 0 || $k >= [llength $order]} continue
                foreach n [lindex $order $k] {
                    if {[string index $n 0] eq "="} continue
                    lassign [dict get $iv $n] na nb
                    if {$na < $a} {set a $na}
                    if {$nb > $b} {set b $nb}
                }
            }
            if {![dict exists $risers $net]} {splay::fail "channel $chname: shield net $net has no riser"}
            set rx [dict get $risers $net]
            set e [r trk_ext]
            if {$rx - $e < $a} {set a [expr {$rx - $e}]}
            if {$rx + $e > $b} {set b [expr {$rx + $e}]}
            if {[dict exists $symm $net]} {
                # a shield of a symmetric supply spans its mirror image too
                set ax [dict get $symm $net]
                lassign [list [expr {min($a, 2 * $ax - $b)}] [expr {max($b, 2 * $ax - $a)}]] a b
            }
            dict incr nsh $net
            set key $net@[dict get $nsh $net]
            dict set placed $key $t
            dict set iv $key [list $a $b]
        } elseif {[lsearch -glob $slot =*] >= 0} {
            splay::fail "channel $chname: a shield must have a slot of its own"
        }
        incr t
    }
    return [list ok $placed $iv $t]
}

# A MOS capacitor of nf > 1 fingers below l = 0.26 um: the generator puts the gate contacts of
# alternate fingers at the bottom (the first finger) and at the top (the last one, nf even).
# The comb ties them up: a met1 bar over the top contacts, one over the bottom contacts, and a
# vertical connector beside the diffusion (met1.2 from the end strip); a met1 bar over the
# diffusion joins every source/drain strip (0.16 um from the contact rows).  The row router then
# needs one gate and one source/drain stub (see the terminals of splay::build): the source/drain
# stub leaves from the end strip whose finger has no contact on the source/drain side, so the
# connector is on the left in a gate-up row (stub from the last strip, downwards) and on the
# right in a gate-down row (stub from the first strip, upwards).  x y: where the generator placed
# the device.
proc splay::paint_comb {pr x y up} {
    set sds [dict get $pr sd]
    lassign [lindex $sds 0] s0x1 s0y1 s0x2 s0y2
    lassign [lindex $sds end] snx1 sny1 snx2 sny2
    splay::rect metal1 [expr {$x + $s0x1}] [expr {$y + $s0y1}] [expr {$x + $snx2}] [expr {$y + $sny2}]
    if {$up} {
        set cx2 [expr {$x + $s0x1 - [i 0.14]}]
        set cx1 [expr {$cx2 - [r comb_conn]}]
    } else {
        set cx1 [expr {$x + $snx2 + [i 0.14]}]
        set cx2 [expr {$cx1 + [r comb_conn]}]
    }
    set top {}; set bot {}
    foreach g [dict get $pr gate] {
        lassign $g gx1 gy1 gx2 gy2
        if {$gy1 >= $s0y2} {lappend top $g} elseif {$gy2 <= $s0y1} {lappend bot $g}
    }
    if {[llength $top] == 0 || [llength $bot] == 0} {splay::fail "comb: no gate contacts on both sides"}
    set ylo 0; set yhi 0
    foreach side [list $top $bot] {
        set gx1 [tcl::mathfunc::min {*}[lmap g $side {lindex $g 0}]]
        set gx2 [tcl::mathfunc::max {*}[lmap g $side {lindex $g 2}]]
        lassign [lindex $side 0] a gy1 c gy2
        if {$up} {
            splay::rect metal1 $cx1 [expr {$y + $gy1}] [expr {$x + $gx2}] [expr {$y + $gy2}]
        } else {
            splay::rect metal1 [expr {$x + $gx1}] [expr {$y + $gy1}] $cx2 [expr {$y + $gy2}]
        }
        if {$side eq $top} {set yhi [expr {$y + $gy2}]} else {set ylo [expr {$y + $gy1}]}
    }
    splay::rect metal1 $cx1 $ylo $cx2 $yhi
}

proc splay::_riser_free {risers x pitch} {
    dict for {n rx} $risers {
        if {abs($rx - $x) < $pitch} {return 0}
    }
    return 1
}

# --------------------------------------------------------------------------------------------
# splay::build -- place and route a block.
#   top   : cell name
#   devs  : dict name -> {type n|p  gen GEN  params {w .. l .. nf ..}  nets {d g s}}
#           w is the total width of the device (W of the schematic), l its length, nf fingers
#   rows  : list (bottom to top) of dicts {type n|p  gate up|down  groups {{anchor DEVLIST} ...}}
#           A device name "_gap:W" is a spacer, W um of empty room.
#           anchor: "left" or "right" = a plain group; any other word centres the group on an x shared by
#           every group with the same anchor word (one anchored group a row; plain groups before
#           it are packed leftwards from it, those after it rightwards).  A device name ending in "~" is
#           mirrored (its source/drain nets swap sides), to draw mirror-symmetric pairs.
#   opts  : dict with keys
#           vdd, vss        : names of the well / substrate nets
#           ports           : list of {name index use edge}   (edge = bottom | top)
#           match           : list of net pairs routed alike (equal track spans; not split if avoidable)
#           mirror          : list of {neta netb anchor}: risers placed mirror-symmetric about the axis
#                             of the anchored groups named anchor
#           riser_x         : dict net -> riser x: a number (um), "axis:ANCHOR" (a common-mode net on
#                             the symmetry axis) or "right" (beyond the right end of the rows)
#           keepout         : {ANCHOR half_width_um}: the other risers stay that far off the axis
#           riser_near      : dict net -> device: the net's riser as near that device as is free
#   a row may set direct_tap 1: its devices' source/drains on the row's own supply (VSS in an n row,
#   VDD in a p row) are stubbed straight onto the tap strip (li1) instead of a supply track
#           shield          : dict channel -> supply net: in that channel every matched pair gets
#                             adjacent tracks between two shield tracks of the supply (S a b S)
#           symspan         : list of net ANCHOR: the net's tracks span their own mirror image too
#           symspan_in      : dict channel -> list of net ANCHOR: as symspan, in that channel only
#           order           : dict channel -> explicit track order (see splay::order_tracks)
#   SP_DUMP set in the environment prints every channel's tracks and constraints.
# Returns a dict with the cell size and statistics.
# --------------------------------------------------------------------------------------------
proc splay::build {top devs rows opts} {
    variable R
    set vdd [dict get $opts vdd]
    set vss [dict get $opts vss]

    # ---- 1. probe the devices ----
    set geo [dict create]
    set nrows [llength $rows]
    for {set k 0} {$k < $nrows} {incr k} {
        set row [lindex $rows $k]
        set gside [dict get $row gate]
        foreach grp [dict get $row groups] {
            foreach dn [lindex $grp 1] {
                set name [string trimright $dn ~]
                if {[string match _gap:* $name]} continue
                if {![dict exists $devs $name]} {splay::fail "row $k: unknown device $name"}
                set d [dict get $devs $name]
                if {[dict get $d type] ne [dict get $row type]} {
                    splay::fail "device $name ([dict get $d type]) placed in a [dict get $row type] row"
                }
                set p [dict get $d params]
                if {$gside eq "up"} {set tb {topc 1 botc 0}} else {set tb {topc 0 botc 1}}
                set fullp [dict merge {nf 1 m 1} $p {guard 0} $tb]
                # Source/drain met1 only at the stub end of each finger (the li1 contact strip still
                # runs the full finger): a full-height met1 strip beside the gate fingers roughly
                # doubles the strip's coupling to the gate and to its neighbour strips.
                set cov [expr {$gside eq "up" ? "+$R(sd_m1_cov)" : "-$R(sd_m1_cov)"}]
                dict set fullp viasrc $cov
                dict set fullp viadrn $cov
                # below l = 0.26 um the generator alternates the gate contacts of a multi-finger
                # device top and bottom; the row scheme needs every gate contact on one side, except
                # for a MOS capacitor (drain = source), drawn as a comb (see splay::paint_comb)
                set comb 0
                if {[dict get $fullp nf] > 1 && [dict get $fullp l] < 0.26} {
                    lassign [dict get $d nets] cd cg cs
                    if {$cd ne $cs} {
                        splay::fail "device $name: nf > 1 needs l >= 0.26 um (gate contacts on one side),\
                            unless it is a MOS capacitor (drain = source)"
                    }
                    set comb 1
                }
                if {[dict get $fullp m] != 1} {splay::fail "device $name: m must be 1 (draw units as devices)"}
                # w in the table is the total width (as W in the schematic); the generator takes
                # the width of one finger
                set nf [dict get $fullp nf]
                set wf [expr {[dict get $fullp w] / double($nf)}]
                if {abs($wf * 200 - round($wf * 200)) > 1e-6} {
                    splay::fail "device $name: w/nf = $wf is not on the 5 nm grid"
                }
                dict set fullp w [format %g $wf]
                set pr [splay::probe [dict get $d gen] $fullp]
                if {$comb} {
                    # the comb's gate connector lies beside its diffusion (left in a gate-up row, right
                    # in a gate-down row): reserve the room
                    lassign [dict get $pr diff] a b c dd
                    if {$gside eq "up"} {
                        dict set pr diff [list [expr {$a - [r comb_pad]}] $b $c $dd]
                    } else {
                        dict set pr diff [list $a $b [expr {$c + [r comb_pad]}] $dd]
                    }
                }
                dict set geo $name [dict create params $fullp probe $pr row $k comb $comb \
                    flip [expr {[string index $dn end] eq "~"}]]
            }
        }
    }
    dict for {name d} $devs {
        if {![dict exists $geo $name]} {splay::fail "device $name is in no row"}
    }
    load $top -silent

    # ---- 2. x placement ----
    # Devices of a group sit side by side at diff_gap (diffusion to diffusion).  In a row with an
    # anchored group, that group is centred on the anchor's axis (the largest need over its rows);
    # groups before it are packed leftwards from it, groups after it rightwards.
    set dgap [r diff_gap]
    set ggap [r group_gap]
    set x0 [expr {[r tap_x0] + [r tap_term_dx] + [r stub_w] + [i 1.1]}]
    proc ::splay::_gw {geo list dgap} {
        set w [expr {-$dgap}]
        foreach dn $list {
            if {[string match _gap:* $dn]} {
                # a spacer "_gap:W": empty room W um wide (as a device of that diffusion width)
                incr w [expr {[splay::i [string range $dn 5 end]] + $dgap}]
                continue
            }
            lassign [dict get $geo [string trimright $dn ~] probe diff] a b c d
            incr w [expr {$c - $a + $dgap}]
        }
        return $w
    }
    set anchors [dict create]
    for {set k 0} {$k < $nrows} {incr k} {
        set pre 0
        foreach grp [dict get [lindex $rows $k] groups] {
            lassign $grp anchor list
            set w [_gw $geo $list $dgap]
            if {$anchor in {left right far_left far_right}} {
                incr pre [expr {$w + $ggap}]
            } else {
                set need [expr {$x0 + $pre + $w / 2}]
                if {![dict exists $anchors $anchor] || [dict get $anchors $anchor] < $need} {
                    dict set anchors $anchor $need
                }
                break
            }
        }
    }
    proc ::splay::_place {geoname list start dgap} {
        upvar $geoname geo
        set cur $start
        foreach dn $list {
            if {[string match _gap:* $dn]} {
                set cur [expr {$cur + [splay::i [string range $dn 5 end]] + $dgap}]
                continue
            }
            set name [string trimright $dn ~]
            lassign [dict get $geo $name probe diff] a b c d
            dict set geo $name px [expr {$cur - $a}]
            set cur [expr {$cur + $c - $a + $dgap}]
        }
        return [expr {$cur - $dgap}]
    }
    set rowx1 {}
    set far {}
    for {set k 0} {$k < $nrows} {incr k} {
        # far_left / far_right groups are placed last, at the cell's left and right edges
        set groups {}
        foreach grp [dict get [lindex $rows $k] groups] {
            if {[lindex $grp 0] in {far_left far_right}} {
                lappend far [list $k {*}$grp]
            } else {
                lappend groups $grp
            }
        }
        set ai -1
        for {set j 0} {$j < [llength $groups]} {incr j} {
            if {[lindex $groups $j 0] ni {left right far_left far_right}} {
                if {$ai >= 0} {splay::fail "row $k has more than one anchored group"}
                set ai $j
            }
        }
        if {$ai < 0} {
            set cur $x0
            foreach grp $groups {set cur [expr {[_place geo [lindex $grp 1] $cur $dgap] + $ggap}]}
            lappend rowx1 [expr {$cur - $ggap}]
            continue
        }
        lassign [lindex $groups $ai] anchor list
        set w [_gw $geo $list $dgap]
        set start [expr {[dict get $anchors $anchor] - $w / 2}]
        set cur [expr {[_place geo $list $start $dgap] + $ggap}]
        foreach grp [lrange $groups [expr {$ai + 1}] end] {
            set cur [expr {[_place geo [lindex $grp 1] $cur $dgap] + $ggap}]
        }
        lappend rowx1 [expr {$cur - $ggap}]
        set cur [expr {$start - $ggap}]
        foreach grp [lreverse [lrange $groups 0 [expr {$ai - 1}]]] {
            set gw [_gw $geo [lindex $grp 1] $dgap]
            _place geo [lindex $grp 1] [expr {$cur - $gw}] $dgap
            set cur [expr {$cur - $gw - $ggap}]
        }
    }
    # far groups: far_left from the left edge x0, far_right ending at the right end of the widest row
    set xmax [tcl::mathfunc::max {*}$rowx1]
    foreach f $far {
        lassign $f k anchor list
        if {$anchor eq "far_right"} {
            set need [expr {[lindex $rowx1 $k] + $ggap + [_gw $geo $list $dgap]}]
            if {$need > $xmax} {set xmax $need}
        }
    }
    foreach f $far {
        lassign $f k anchor list
        set gw [_gw $geo $list $dgap]
        set row_lo 1000000000
        foreach grp [dict get [lindex $rows $k] groups] {
            if {[lindex $grp 0] in {far_left far_right}} continue
            foreach dn [lindex $grp 1] {
                set name [string trimright $dn ~]
                if {[string match _gap:* $name]} continue
                set a [lindex [dict get $geo $name probe diff] 0]
                set row_lo [expr {min($row_lo, [dict get $geo $name px] + $a)}]
            }
        }
        if {$anchor eq "far_left"} {
            if {$x0 + $gw + $ggap > $row_lo} {splay::fail "row $k: no room for its far_left group"}
            _place geo $list $x0 $dgap
        } else {
            _place geo $list [expr {$xmax - $gw}] $dgap
            lset rowx1 $k $xmax
        }
    }

    # ---- 3. terminals (x absolute, y relative to the row base) ----
    # row base: diffusion bottoms (gate up) or diffusion tops (gate down) at y = 0.
    set terms {}   ;# {net row side x y1 y2 kind dev}   side: gate|sd ; y1,y2 of the terminal metal
    set rowinfo {}
    set tapstubs {} ;# {row x y1 y2}: supply source/drains stubbed straight onto their row's tap strip
    for {set k 0} {$k < $nrows} {incr k} {
        set row [lindex $rows $k]
        set up [expr {[dict get $row gate] eq "up"}]
        set mtop -1000000; set mbot 1000000; set ftop -1000000; set fbot 1000000
        set sdpoly 0
        foreach grp [dict get $row groups] {
            foreach dn [lindex $grp 1] {
                set name [string trimright $dn ~]
                if {[string match _gap:* $name]} continue
                set pr [dict get $geo $name probe]
                lassign [dict get $pr diff] a b c d
                set py [expr {$up ? -$b : -$d}]
                dict set geo $name py $py
                set px [dict get $geo $name px]
                lassign [dict get $devs $name nets] nd ng ns
                set sdn [list $nd $ns]
                if {[dict get $geo $name flip]} {set sdn [list $ns $nd]}
                # direct_tap row: a source/drain on the tap's own supply goes straight down (or up)
                # onto the tap strip, not into the channel (no supply track there)
                set tapnet [expr {[dict get $row type] eq "n" ? $vss : $vdd}]
                set direct [expr {[dict exists $row direct_tap] && [dict get $row direct_tap]}]
                # poly reaching out on the source/drain side (a comb's gate contacts) moves the tap strip
                lassign [dict get $pr poly] ppx1 ppy1 ppx2 ppy2
                set pext [expr {$up ? $b - $ppy1 : $ppy2 - $d}]
                if {$pext > $sdpoly} {set sdpoly $pext}
                if {[dict get $geo $name comb]} {
                    # MOS capacitor comb: one source/drain terminal (the strip at the end away from
                    # the gate connector: its stub clears the gate contacts on the source/drain side)
                    # and one gate terminal (the gate-side contact nearest the middle of the comb)
                    set sds [dict get $pr sd]
                    lassign [lindex $sds [expr {$up ? "end" : 0}]] sx1 sy1 sx2 sy2
                    lappend terms [list $nd $k sd [expr {($sx1 + $sx2) / 2 + $px}] [expr {$sy1 + $py}] \
                        [expr {$sy2 + $py}] $name]
                    set gs {}
                    foreach g [dict get $pr gate] {
                        lassign $g gx1 gy1 gx2 gy2
                        if {($up && $gy1 >= $d) || (!$up && $gy2 <= $b)} {lappend gs $g}
                    }
                    lassign [lindex $gs [expr {[llength $gs] / 2}]] gx1 gy1 gx2 gy2
                    lappend terms [list $ng $k gate [expr {($gx1 + $gx2) / 2 + $px}] [expr {$gy1 + $py}] \
                        [expr {$gy2 + $py}] $name]
                    foreach g [concat $sds [dict get $pr gate]] {
                        lassign $g gx1 gy1 gx2 gy2
                        if {$gy1 + $py < $mbot} {set mbot [expr {$gy1 + $py}]}
                        if {$gy2 + $py > $mtop} {set mtop [expr {$gy2 + $py}]}
                    }
                    lassign [dict get $pr bbox] bx1 by1 bx2 by2
                    if {$by1 + $py < $fbot} {set fbot [expr {$by1 + $py}]}
                    if {$by2 + $py > $ftop} {set ftop [expr {$by2 + $py}]}
                    continue
                }
                set j 0
                foreach s [dict get $pr sd] {
                    lassign $s sx1 sy1 sx2 sy2
                    set snet [lindex $sdn [expr {$j % 2}]]
                    if {$direct && $snet eq $tapnet} {
                        lappend tapstubs [list $k [expr {($sx1 + $sx2) / 2 + $px}] [expr {$sy1 + $py}] [expr {$sy2 + $py}]]
                    } else {
                        lappend terms [list $snet $k sd \
                            [expr {($sx1 + $sx2) / 2 + $px}] [expr {$sy1 + $py}] [expr {$sy2 + $py}] $name]
                    }
                    incr j
                    if {$sy1 + $py < $mbot} {set mbot [expr {$sy1 + $py}]}
                    if {$sy2 + $py > $mtop} {set mtop [expr {$sy2 + $py}]}
                }
                foreach g [dict get $pr gate] {
                    lassign $g gx1 gy1 gx2 gy2
                    if {($up && $gy1 < $d) || (!$up && $gy2 > $b)} {
                        splay::fail "device $name: a gate contact is on the source/drain side"
                    }
                    lappend terms [list $ng $k gate [expr {($gx1 + $gx2) / 2 + $px}] \
                        [expr {$gy1 + $py}] [expr {$gy2 + $py}] $name]
                    if {$gy1 + $py < $mbot} {set mbot [expr {$gy1 + $py}]}
                    if {$gy2 + $py > $mtop} {set mtop [expr {$gy2 + $py}]}
                }
                lassign [dict get $pr bbox] bx1 by1 bx2 by2
                if {$by1 + $py < $fbot} {set fbot [expr {$by1 + $py}]}
                if {$by2 + $py > $ftop} {set ftop [expr {$by2 + $py}]}
            }
        }
        # tap strip on the source/drain side
        set tg [expr {max([r tap_gap], $sdpoly + [r tap_poly])}]; set th [r tap_h]
        if {$up} {
            set ty2 [expr {-$tg}]; set ty1 [expr {$ty2 - $th}]
        } else {
            set ty1 $tg; set ty2 [expr {$ty1 + $th}]
        }
        set tx1 [r tap_x0]
        set tx2 [expr {[lindex $rowx1 $k] + [i 0.1]}]
        set tnet [expr {[dict get $row type] eq "n" ? $vss : $vdd}]
        set ttx [expr {$tx1 + [r tap_term_dx] + ($up ? 0 : [i 0.5])}]
        set tcy [expr {($ty1 + $ty2) / 2}]
        set mh [expr {[r mcon] / 2 + [i 0.09]}]
        lappend terms [list $tnet $k tap $ttx [expr {$tcy - $mh}] [expr {$tcy + $mh}] tap$k]
        set enc [expr {[dict get $row type] eq "p" ? [r nwell_enc] : 0}]
        if {$ty1 - $enc < $fbot} {set fbot [expr {$ty1 - $enc}]}
        if {$ty2 + $enc > $ftop} {set ftop [expr {$ty2 + $enc}]}
        if {$up} {
            if {$tcy - $mh < $mbot} {set mbot [expr {$tcy - $mh}]}
        } else {
            if {$tcy + $mh > $mtop} {set mtop [expr {$tcy + $mh}]}
        }
        lappend rowinfo [dict create up $up mtop $mtop mbot $mbot ftop $ftop fbot $fbot \
                             tap [list $tx1 $ty1 $tx2 $ty2] tnet $tnet]
    }

    # ---- 4. channels ----
    # row k (gate up): gates -> channel k+1 (from below), sd/tap -> channel k (from above)
    # row k (gate down): gates -> channel k (from above), sd/tap -> channel k+1 (from below)
    set cterms [dict create]
    for {set c 0} {$c <= $nrows} {incr c} {dict set cterms $c {}}
    set tid 0
    set tlist {}
    foreach t $terms {
        lassign $t net k kind x y1 y2 dev
        set up [dict get [lindex $rowinfo $k] up]
        set isgate [expr {$kind eq "gate"}]
        if {$up == $isgate} {
            set c [expr {$k + 1}]; set from below
        } else {
            set c $k; set from above
        }
        lappend tlist [list $tid $net $k $kind $x $y1 $y2 $dev $c $from]
        dict lappend cterms $c [list $net $x $from $tid]
        incr tid
    }
    # nets per channel, risers
    set netch [dict create]
    set netx [dict create]
    foreach t $tlist {
        lassign $t id net k kind x y1 y2 dev c from
        if {![dict exists $netch $net] || [lsearch -exact [dict get $netch $net] $c] < 0} {
            dict lappend netch $net $c
        }
        dict lappend netx $net $x
    }
    set portnets {}
    foreach p [dict get $opts ports] {lappend portnets [lindex $p 0]}
    foreach pn $portnets {
        if {![dict exists $netch $pn]} {splay::fail "port $pn is connected to nothing"}
    }
    # Riser slots, then tracks.  A cyclic vertical constraint in a channel is broken by splitting one
    # of its nets there into a lower part (terminals from below) and an upper part (terminals from
    # above), both joined by the net's riser; a net without a riser gets one.
    set cellx2 [expr {[tcl::mathfunc::max {*}$rowx1] + [i 0.2]}]
    set rp [r riser_p]
    set mirror {}
    if {[dict exists $opts mirror]} {set mirror [dict get $opts mirror]}
    set split [dict create]
    set extra {}
    set match {}
    if {[dict exists $opts match]} {set match [dict get $opts match]}
    # a matched pair that is also mirrored gets mirror-image track spans (the axis of its anchor)
    set axmatch {}
    foreach pr $match {
        lassign $pr na nb
        set ax ""
        foreach mp $mirror {
            lassign $mp ma mb man
            if {($ma eq $na && $mb eq $nb) || ($ma eq $nb && $mb eq $na)} {set ax [dict get $anchors $man]}
        }
        lappend axmatch [list $na $nb $ax]
    }
    set match $axmatch
    set critical {}
    foreach pr $match {lappend critical [lindex $pr 0] [lindex $pr 1]}
    while 1 {
        set need {}
        dict for {net chs} $netch {
            if {[llength $chs] > 1 || [lsearch -exact $portnets $net] >= 0 || [lsearch -exact $extra $net] >= 0} {
                set xs [lsort -integer [dict get $netx $net]]
                lappend need [list $net [lindex $xs [expr {[llength $xs] / 2}]]]
            }
        }
        # Riser x positions: any x at least one riser pitch from every other riser and inside
        # [pitch/2, ...).  Mirrored pairs first (symmetric about their anchor axis), then the
        # supply nets, then the rest, each as near its preferred x (median of its terminals) as free.
        set risers [dict create]
        set needd [dict create]
        foreach e $need {dict set needd [lindex $e 0] [lindex $e 1]}
        set step [i 0.05]
        # fixed risers first: {net x_um} or {net axis:ANCHOR} (a common-mode net on the symmetry axis)
        if {[dict exists $opts riser_x]} {
            dict for {net pos} [dict get $opts riser_x] {
                if {![dict exists $needd $net]} continue
                if {[string match axis:* $pos]} {
                    set x [dict get $anchors [string range $pos 5 end]]
                } elseif {$pos eq "right"} {
                    # beyond the right end of every row (and of a symmetric track's mirror image)
                    set ax [expr {[llength [dict values $anchors]] ? [lindex [dict values $anchors] 0] : 0}]
                    set x [expr {max($cellx2, 2 * $ax) + $rp / 2}]
                } else {
                    set x [i $pos]
                }
                if {![_riser_free $risers $x $rp]} {splay::fail "fixed riser of $net at [um $x] collides"}
                dict set risers $net $x
            }
        }
        foreach mp $mirror {
            lassign $mp na nb anchor
            if {![dict exists $needd $na] || ![dict exists $needd $nb]} continue
            set ax [dict get $anchors $anchor]
            for {set d [expr {$rp / 2}]} {1} {incr d $step} {
                set xa [expr {$ax - $d}]; set xb [expr {$ax + $d}]
                if {$xa < $rp / 2} {splay::fail "no room for mirrored risers $na $nb"}
                if {[_riser_free $risers $xa $rp] && [_riser_free $risers $xb $rp]} break
            }
            # the net whose terminals lie further left takes the left riser
            if {[dict get $needd $na] <= [dict get $needd $nb]} {
                dict set risers $na $xa; dict set risers $nb $xb
            } else {
                dict set risers $na $xb; dict set risers $nb $xa
            }
        }
        set order {}
        foreach e $need {
            if {[dict exists $risers [lindex $e 0]]} continue
            set pri [expr {[lsearch -exact [list $vdd $vss] [lindex $e 0]] >= 0 ? 0 : 1}]
            lappend order [list $pri {*}$e]
        }
        set order [lsort -integer -index 0 $order]
        # keepout {ANCHOR half_width_um}: the other risers stay off the symmetric core (a riser over
        # one side of the core would couple to that side's nodes only)
        set ko {}
        if {[dict exists $opts keepout]} {
            lassign [dict get $opts keepout] kan khw
            set kax [dict get $anchors $kan]
            set ko [list [expr {$kax - [i $khw]}] [expr {$kax + [i $khw]}]]
        }
        proc ::splay::_ko_ok {ko x} {
            if {[llength $ko] == 0} {return 1}
            expr {$x <= [lindex $ko 0] || $x >= [lindex $ko 1]}
        }
        foreach e $order {
            lassign $e pri net pref
            if {[dict exists $opts riser_near] && [dict exists [dict get $opts riser_near] $net]} {
                # riser_near: a net's riser as near the named device as is free
                set nd [dict get $opts riser_near $net]
                lassign [dict get $geo $nd probe diff] da db dc ddd
                set pref [expr {[dict get $geo $nd px] + ($da + $dc) / 2}]
            }
            set pref [expr {max($pref, $rp / 2)}]
            for {set d 0} {1} {incr d $step} {
                set xl [expr {$pref - $d}]; set xr [expr {$pref + $d}]
                if {$xl >= $rp / 2 && [_riser_free $risers $xl $rp] && [_ko_ok $ko $xl]} {set x $xl; break}
                if {[_riser_free $risers $xr $rp] && [_ko_ok $ko $xr]} {set x $xr; break}
            }
            dict set risers $net $x
        }
        set chtracks [dict create]
        set chiv [dict create]
        set chn [dict create]
        set again 0
        for {set c 0} {$c <= $nrows} {incr c} {
            set sp {}
            if {[dict exists $split $c]} {set sp [dict get $split $c]}
            set ts {}
            set sides [dict create]
            foreach e [dict get $cterms $c] {
                lassign $e net x from id
                dict set sides $net $from 1
                if {[lsearch -exact $sp $net] >= 0} {
                    set net [expr {$from eq "below" ? "$net@b" : "$net@a"}]
                }
                lappend ts [list $net $x $from]
            }
            set rs [dict create]
            dict for {net x} $risers {
                if {[lsearch -exact [dict get $netch $net] $c] < 0} continue
                if {[lsearch -exact $sp $net] >= 0} {
                    dict set rs $net@b $x; dict set rs $net@a $x
                } else {
                    dict set rs $net $x
                }
            }
            set ord {}
            if {[dict exists $opts order] && [dict exists [dict get $opts order] $c]} {
                set ord [dict get $opts order $c]
                # a shield's net needs its riser in this channel
                foreach slot $ord {
                    foreach n $slot {
                        if {[string index $n 0] ne "="} continue
                        set sn [string range $n 1 end]
                        if {[dict exists $risers $sn]} {dict set rs $sn [dict get $risers $sn]}
                    }
                }
            }
            set shn {}
            if {[dict exists $opts shield] && [dict exists [dict get $opts shield] $c]} {
                set shn [dict get $opts shield $c]
                if {[dict exists $risers $shn]} {dict set rs $shn [dict get $risers $shn]}
            }
            set symm [dict create]
            set sspans {}
            if {[dict exists $opts symspan]} {set sspans [dict get $opts symspan]}
            if {[dict exists $opts symspan_in] && [dict exists [dict get $opts symspan_in] $c]} {
                lappend sspans {*}[dict get $opts symspan_in $c]
            }
            foreach {sn san} $sspans {
                set sx [dict get $anchors $san]
                foreach k [list $sn $sn@b $sn@a] {dict set symm $k $sx}
            }
            set res [splay::assign_tracks $c $ts $rs $match $ord $shn $symm]
            if {[lindex $res 0] eq "cycle"} {
                # candidate to split: a net with terminals on both sides; prefer one that is not
                # in a matched (symmetric) pair, then one that already has a riser
                set cand ""; set cscore -1
                foreach net [lindex $res 1] {
                    if {[string match *@? $net]} continue
                    if {[dict exists $sides $net below] && [dict exists $sides $net above]} {
                        set score [expr {([lsearch -exact $critical $net] < 0 ? 2 : 0) + [dict exists $risers $net]}]
                        if {$score > $cscore} {set cand $net; set cscore $score}
                    }
                }
                if {$cand eq ""} {splay::fail "channel $c: cyclic vertical constraint among [lindex $res 1]"}
                puts "splay: channel $c: net $cand split to break a cyclic constraint"
                dict lappend split $c $cand
                if {![dict exists $risers $cand]} {lappend extra $cand}
                set again 1
                break
            }
            lassign $res st placed iv ntr
            dict set chtracks $c $placed
            dict set chiv $c $iv
            dict set chn $c $ntr
        }
        if {!$again} break
    }

    if {[info exists ::env(SP_DUMP)]} {
        # debug: every channel's nets with their sides, track and span (um), and the riser x
        for {set c 0} {$c <= $nrows} {incr c} {
            set sides [dict create]
            foreach e [dict get $cterms $c] {dict set sides [lindex $e 0] [lindex $e 2] 1}
            set drows {}
            dict for {net tr} [dict get $chtracks $c] {
                lassign [dict get $chiv $c $net] a b
                set bn [regsub {@(a|b|[0-9]+)$} $net {}]
                set sd [expr {[dict exists $sides $bn] ? [dict keys [dict get $sides $bn]] : "-"}]
                set rx [expr {[dict exists $risers $bn] ? [um [dict get $risers $bn]] : "-"}]
                lappend drows [list $tr $net $sd [um $a] [um $b] $rx]
            }
            foreach r [lsort -integer -index 0 $drows] {puts "DUMP ch $c $r"}
        }
        dict for {an ax} $anchors {puts "DUMP anchor $an [um $ax]"}
        for {set c 0} {$c <= $nrows} {incr c} {
            set cons {}
            foreach ta [dict get $cterms $c] {
                lassign $ta na xa fa
                if {$fa ne "below"} continue
                foreach tb [dict get $cterms $c] {
                    lassign $tb nb xb fb
                    if {$fb ne "above" || $na eq $nb || abs($xa - $xb) >= [r stub_conflict]} continue
                    if {[lsearch -exact $cons "$na<$nb"] < 0} {lappend cons "$na<$nb"}
                }
            }
            puts "DUMP cons $c $cons"
            set tl {}
            foreach ta [dict get $cterms $c] {lassign $ta na xa fa; lappend tl "$na:[um $xa]:[string index $fa 0]"}
            puts "DUMP terms $c [lsort $tl]"
        }
    }

    # ---- 5. y placement ----
    set P [r trk_p]; set M [r ch_margin]
    set chy [dict create]    ;# channel -> {ybot ytop}
    set rowbase {}
    set y 0
    set prev_ftop ""
    for {set c 0} {$c <= $nrows} {incr c} {
        set n [dict get $chn $c]
        set h [expr {$n > 0 ? 2 * $M + ($n - 1) * $P : 2 * $M}]
        dict set chy $c [list $y [expr {$y + $h}]]
        set y [expr {$y + $h}]
        if {$c == $nrows} break
        set ri [lindex $rowinfo $c]
        set base [expr {$y - [dict get $ri mbot]}]
        if {$prev_ftop ne ""} {
            set minbase [expr {$prev_ftop + [r row_sep] - [dict get $ri fbot]}]
            if {$base < $minbase} {
                set base $minbase
                # stretch the channel below: keep tracks where they are, top grows
                lassign [dict get $chy $c] a b
                dict set chy $c [list $a [expr {$base + [dict get $ri mbot]}]]
            }
        }
        lappend rowbase $base
        set prev_ftop [expr {$base + [dict get $ri ftop]}]
        set y [expr {$base + [dict get $ri mtop]}]
    }
    # track y
    proc ::splay::_tracky {chy c t} {
        set M [splay::r ch_margin]; set P [splay::r trk_p]
        return [expr {[lindex [dict get $chy $c] 0] + $M + $t * $P}]
    }
    set celly1 0
    set celly2 [lindex [dict get $chy $nrows] 1]
    # cell x extent: rows and risers
    set cellx1 0
    dict for {net x} $risers {
        if {$x + [r riser_p] / 2 > $cellx2} {set cellx2 [expr {$x + [r riser_p] / 2}]}
    }

    # ---- 6. paint ----
    # devices
    dict for {name g} $geo {
        set k [dict get $g row]
        set x [dict get $g px]
        set y [expr {[lindex $rowbase $k] + [dict get $g py]}]
        box values $x $y $x $y
        magic::gencell [dict get $devs $name gen] $name {*}[dict get $g params]
        # The generator centres the gate on the device and rounds L up to the 10 nm grid (0.185 is
        # drawn 0.19): an L on an odd number of 5 nm units gets one unit of its gate poly erased over
        # the diffusion after flattening, on the side away from the axis for a mirrored ("~") device.
        set lu [expr {[dict get $g params l] * $::splay::U}]
        if {abs($lu - round($lu)) > 1e-6} {splay::fail "$name: L is off the 5 nm grid"}
        if {int(round($lu)) % 2} {
            if {[dict get $g params nf] != 1} {splay::fail "$name: odd-unit L needs a single finger"}
            lassign [dict get $g probe gstripe] gx1 gy1 gx2 gy2
            if {$gx2 - $gx1 != int(round($lu)) + 1} {splay::fail "$name: unexpected gate width [um [expr {$gx2 - $gx1}]]"}
            set tx1 [expr {$x + ([dict get $g flip] ? $gx1 : $gx2 - 1)}]
            lappend ::splay::gate_trims [list $tx1 [expr {$y + $gy1}] [expr {$tx1 + 1}] [expr {$y + $gy2}]]
        }
        if {[dict get $g comb]} {
            splay::paint_comb [dict get $g probe] $x $y [expr {[dict get [lindex $rows $k] gate] eq "up"}]
        }
    }
    # taps and wells
    for {set k 0} {$k < $nrows} {incr k} {
        set ri [lindex $rowinfo $k]
        set base [lindex $rowbase $k]
        lassign [dict get $ri tap] tx1 ty1 tx2 ty2
        set ty1 [expr {$ty1 + $base}]; set ty2 [expr {$ty2 + $base}]
        set isp [expr {[dict get [lindex $rows $k] type] eq "p"}]
        set dl [expr {$isp ? "nsd" : "psd"}]
        set cl [expr {$isp ? "nsc" : "psc"}]
        splay::rect $dl $tx1 $ty1 $tx2 $ty2
        set cy [expr {($ty1 + $ty2) / 2}]
        set hc [expr {[r tap_c] / 2}]
        set e [i 0.12]
        splay::rect $cl [expr {$tx1 + $e}] [expr {$cy - $hc}] [expr {$tx2 - $e}] [expr {$cy - $hc + [r tap_c]}]
        set hl [expr {[r tap_li_h] / 2}]
        splay::rect locali [expr {$tx1 + $e - [i 0.08]}] [expr {$cy - $hl}] \
            [expr {$tx2 - $e + [i 0.08]}] [expr {$cy - $hl + [r tap_li_h]}]
        if {$isp} {
            set nx1 [expr {$tx1 - [r nwell_enc]}]
            set nx2 [expr {$tx2 + [r nwell_enc]}]
            set ny1 [expr {$base + [dict get $ri fbot]}]
            set ny2 [expr {$base + [dict get $ri ftop]}]
            splay::rect nwell $nx1 $ny1 $nx2 $ny2
        }
    }
    # supply source/drains of direct_tap rows: a met1 stub onto the tap strip, an mcon on its li1
    foreach t $tapstubs {
        lassign $t k x y1 y2
        set base [lindex $rowbase $k]
        lassign [dict get [lindex $rowinfo $k] tap] tx1 ty1 tx2 ty2
        set tcy [expr {$base + ($ty1 + $ty2) / 2}]
        set hw [expr {[r stub_w] / 2}]
        set mc [expr {[r mcon] / 2}]
        set hm [expr {$mc + [i 0.06]}]
        if {[dict get [lindex $rowinfo $k] up]} {
            splay::rect metal1 [expr {$x - $hw}] [expr {$tcy - $hm}] [expr {$x + $hw}] [expr {$base + $y1 + [r sd_overlap]}]
        } else {
            splay::rect metal1 [expr {$x - $hw}] [expr {$base + $y2 - [r sd_overlap]}] [expr {$x + $hw}] [expr {$tcy + $hm}]
        }
        splay::rect mcon [expr {$x - $mc}] [expr {$tcy - $mc}] [expr {$x + $mc}] [expr {$tcy + $mc}]
    }
    # stubs, vias, tracks, risers
    set hw [expr {[r stub_w] / 2}]
    set hv1 [expr {[r v1] / 2}]
    set hp1 [expr {[r v1_pad_h] / 2}]
    set hv2 [expr {[r v2] / 2}]
    set htw [expr {[r trk_w] / 2}]
    set hrw [expr {[r riser_w] / 2}]
    set ov [r sd_overlap]
    set vias1 {}
    set partner [dict create]
    foreach pr $match {lassign $pr na nb; dict set partner $na $nb; dict set partner $nb $na}
    foreach t $tlist {
        lassign $t id net k kind x y1 y2 dev c from
        set base [lindex $rowbase $k]
        set y1 [expr {$y1 + $base}]; set y2 [expr {$y2 + $base}]
        set tkey $net
        if {[dict exists $split $c] && [lsearch -exact [dict get $split $c] $net] >= 0} {
            set tkey [expr {$from eq "below" ? "$net@b" : "$net@a"}]
        }
        set tr [dict get $chtracks $c $tkey]
        set ty [_tracky $chy $c $tr]
        # where the stub leaves the terminal metal
        if {$kind eq "tap"} {
            set cy [expr {($y1 + $y2) / 2}]
            set mc [expr {[r mcon] / 2}]
            splay::rect mcon [expr {$x - $mc}] [expr {$cy - $mc}] [expr {$x - $mc + [r mcon]}] [expr {$cy - $mc + [r mcon]}]
            if {$from eq "above"} {set ys [expr {$y2}]} else {set ys [expr {$y1}]}
        } elseif {$kind eq "gate"} {
            set ys [expr {($y1 + $y2) / 2}]
        } else {
            if {$from eq "above"} {set ys [expr {$y1 + $ov}]} else {set ys [expr {$y2 - $ov}]}
        }
        if {$from eq "above"} {set ye [expr {$ty - $hp1}]} else {set ye [expr {$ty + $hp1}]}
        # In a shielded pair (adjacent tracks), the stub of the nearer member runs on over its
        # partner's track (met1 over met2, no via), so both members' stubs have the same length and
        # each crosses the other's track: otherwise the farther member's longer stubs couple more to
        # the neighbouring stubs (tail, supply).  Not where the partner has a stub from the other side
        # within reach (they would touch).
        if {[dict exists $partner $net] && [dict exists $opts shield] && [dict exists [dict get $opts shield] $c]} {
            set pn [dict get $partner $net]
            if {[dict exists $chtracks $c $pn] && [dict exists $chtracks $c $tkey]} {
                set tp [dict get $chtracks $c $pn]; set tself [dict get $chtracks $c $tkey]
                set other [expr {$from eq "below" ? "above" : "below"}]
                set clash 0
                foreach e [dict get $cterms $c] {
                    lassign $e en ex ef
                    if {($en eq $pn || $en eq $net) && $ef eq $other && abs($ex - $x) < [r stub_conflict]} {set clash 1}
                }
                if {!$clash && $from eq "below" && $tp == $tself + 1} {
                    set ye [expr {[_tracky $chy $c $tp] + $hp1}]
                } elseif {!$clash && $from eq "above" && $tp == $tself - 1} {
                    set ye [expr {[_tracky $chy $c $tp] - $hp1}]
                }
            }
        }
        splay::rect metal1 [expr {$x - $hw}] $ys [expr {$x + $hw}] $ye
        # two stubs of one net meeting its track from opposite sides a notch apart: one via, and a
        # met1 bridge over the pad height (a narrow same-net gap would break met1/via1 spacing)
        set near ""
        foreach v $vias1 {
            lassign $v vk vx
            if {$vk eq "$c/$tkey" && abs($vx - $x) < [r stub_conflict] && $vx != $x} {set near $vx; break}
        }
        if {$near ne ""} {
            splay::rect metal1 [expr {min($x, $near) - $hw}] [expr {$ty - $hp1}] \
                [expr {max($x, $near) + $hw}] [expr {$ty + $hp1}]
        } else {
            splay::rect via1 [expr {$x - $hv1}] [expr {$ty - $hv1}] [expr {$x + $hv1}] [expr {$ty + $hv1}]
            lappend vias1 [list $c/$tkey $x]
        }
    }
    set labelled [dict create]
    foreach p [dict get $opts ports] {dict set labelled [lindex $p 0] 1}
    for {set c 0} {$c <= $nrows} {incr c} {
        dict for {net tr} [dict get $chtracks $c] {
            lassign [dict get $chiv $c $net] a b
            set ty [_tracky $chy $c $tr]
            splay::rect metal2 $a [expr {$ty - $htw}] $b [expr {$ty + $htw}]
            # name every internal net once (readable extraction and LVS reports)
            set base [regsub {@(a|b|[0-9]+)$} $net {}]
            if {![dict exists $labelled $base]} {
                dict set labelled $base 1
                box values $a [expr {$ty - $htw}] [expr {$a + [i 0.3]}] [expr {$ty + $htw}]
                label $base c metal2
            }
        }
    }
    dict for {net rx} $risers {
        set lo 1e18; set hi -1e18
        for {set c 0} {$c <= $nrows} {incr c} {
            set keys [list $net $net@b $net@a]
            foreach k [dict keys [dict get $chtracks $c] $net@*] {
                if {[regexp {@[0-9]+$} $k]} {lappend keys $k}
            }
            foreach key $keys {
                if {![dict exists $chtracks $c $key]} continue
                set ty [_tracky $chy $c [dict get $chtracks $c $key]]
                splay::rect via2 [expr {$rx - $hv2}] [expr {$ty - $hv2}] [expr {$rx + $hv2}] [expr {$ty + $hv2}]
                if {$ty < $lo} {set lo $ty}
                if {$ty > $hi} {set hi $ty}
            }
        }
        set ry1 [expr {$lo - $hv2 - [r riser_ext]}]
        set ry2 [expr {$hi + $hv2 + [r riser_ext]}]
        if {$ry2 - $ry1 < [r riser_min]} {
            # a riser on one track only (an inside port): met3 minimum area
            set ry1 [expr {($lo + $hi) / 2 - [r riser_min] / 2}]
            set ry2 [expr {$ry1 + [r riser_min]}]
        }
        set pidx [lsearch -exact -index 0 [dict get $opts ports] $net]
        if {$pidx >= 0} {
            set edge [lindex [dict get $opts ports] $pidx 3]
            if {$edge eq "bottom"} {set ry1 $celly1} elseif {$edge eq "top"} {set ry2 $celly2}
        }
        splay::rect metal3 [expr {$rx - $hrw}] $ry1 [expr {$rx + $hrw}] $ry2
        dict set risers $net [list $rx $ry1 $ry2]
    }

    # ---- 7. ports ----
    foreach p [dict get $opts ports] {
        lassign $p name idx use edge
        lassign [dict get $risers $name] rx ry1 ry2
        if {$edge eq "bottom"} {
            box values [expr {$rx - $hrw}] $ry1 [expr {$rx + $hrw}] [expr {$ry1 + [i 0.5]}]
        } elseif {$edge eq "inside"} {
            set ym [expr {($ry1 + $ry2) / 2}]
            box values [expr {$rx - $hrw}] [expr {$ym - [i 0.25]}] [expr {$rx + $hrw}] [expr {$ym + [i 0.25]}]
        } else {
            box values [expr {$rx - $hrw}] [expr {$ry2 - [i 0.5]}] [expr {$rx + $hrw}] $ry2
        }
        label $name c metal3
        port make $idx
        port use $use
        if {$use eq "power" || $use eq "ground"} {port class inout} \
        elseif {[lsearch -exact [dict get $opts outputs] $name] >= 0} {port class output} \
        else {port class input}
    }

    # statistics (the size is the painted bounding box: symmetric tracks may reach past the rows)
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set cellx1 $bx1; set cellx2 $bx2; set celly1 $by1; set celly2 $by2
    set ntr 0
    dict for {c n} $chn {incr ntr $n}
    return [dict create width [um [expr {$cellx2 - $cellx1}]] height [um [expr {$celly2 - $celly1}]] \
                tracks $ntr risers [dict size $risers] devices [dict size $geo] \
                channels $chn rowlen [lmap x $rowx1 {um $x}] \
                rowy [lmap b $rowbase {um $b}] chnets [dict map {c t} $chtracks {dict keys $t}]]
}

# --------------------------------------------------------------------------------------------
# Write the cell (device subcells flattened into it, see below) and the GDS into outdir.  Everything
# is written into a staging folder first and moved into place only once complete; stale .mag files
# are removed (a stale top whose gencells were not rewritten reads back as empty devices).
# --------------------------------------------------------------------------------------------
proc splay::write_outputs {top outdir} {
    set stage [file join $outdir .stage[pid]]
    file delete -force $stage
    file mkdir $stage
    set oldwd [pwd]
    cd $stage
    # Flatten the device subcells into the top cell.  Magic 8.3's ext2spice reads a terminal's own
    # area/perimeter from the device record only for the FIRST instance of each subcell def (it
    # truncates the attribute string as it parses it), and gives the node's full area to one more
    # terminal: that instance's source/drain junctions were counted twice (e.g. 21.5 um2 on dp_n
    # against 15.0 um2 on dp_p), a large systematic offset of the extracted comparator.  With every
    # device in one flat cell each terminal gets exactly its own diffusion.
    load $top -silent
    select top cell
    set kids [cellname list children $top]
    if {[llength $kids] > 0} {
        flatten ${top}__flat
        load ${top}__flat -silent
        cellname delete $top
        foreach k $kids {catch {cellname delete $k}}
        cellname rename ${top}__flat $top
        load $top -silent
        select top cell
    }
    variable gate_trims
    foreach b $gate_trims {
        box values {*}$b
        erase poly
    }
    set gate_trims {}
    save $top
    gds write $top.gds
    cd $oldwd
    set need [list $top.mag $top.gds]
    foreach f $need {
        if {![file exists [file join $stage $f]]} {error "layout error: $f was not written"}
    }
    foreach f [glob -nocomplain -directory $outdir *.mag] {file delete $f}
    foreach f [glob -directory $stage *] {file rename -force $f $outdir}
    file delete -force $stage
}
