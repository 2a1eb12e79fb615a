# dac_sh.tcl -- layout of the DAC and sample-and-hold cell dac_sh (sky130A, Magic Tcl).
#
# Run (batch):
#   SP_OUT=<dir> magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#           blocks/dac/layout/dac_sh.tcl
# Writes <dir>/dac_sh.mag (flat) and <dir>/dac_sh.gds.
#
# Floor plan (y up):
#   switch blocks        side by side above the channel: at the strip's left end, just right of the trunks, the bit
#                        drivers (bit 7's four sp_drv first, then MH's nine fingers, MTN/MTP (track gate), XItrk, the
#                        drivers of bits 6 down to 0; pins d0..d7, trk, hold, vin on its top edge); on the array's
#                        axis XIrst, MRD (dac8's MR) and MRH (sample_hold's MR) mirror-symmetric about it, MC (the
#                        calibration tie) on it (pins rst, cal, VDD on its top edge); VDD comes over both blocks on a
#                        0.6 um met2 line from the VDD trunk, and each block's VDD riser meets it
#   channel              one met1 track a bottom-plate net (hb, bb0..bb7), from the left trunks to the left block's
#                        risers (left of the top block: no track passes under the vdac / vhold jogs); hb's and bb7's
#                        wider (0.40, 0.30 um)
#   top shield           met3 VSS plane under the vdac / vhold met4 runs
#   array                18 x 34 unit positions: 16 x 32 active units (DAC and hold in row pairs) inside a
#                        ring of 100 dummy units (both plates on VSS); met3 VSS shields left, right and below
#   trunks               met2, left of the array: hb and bb7 under the left shield (0.44 and 0.36 um wide), the
#                        others outside it (0.14 um)
# Issue 15 (the comparator's kickback) set the switch strip: the two top plates must see the same source impedance
# (blocks/dac/README.md, "Kickback"), and the wiring between a driver and its units adds to it, weighted as the
# driver's own resistance: by (C_i / C_total)^2 for a DAC bit (bit 7 a quarter), fully for the hold's hb. Hence the
# drivers beside the trunks, short and wide hb and bb7 tracks and trunks, every source on a met2 supply track (not
# the rows' li1 tap strips), and VDD from a wide line above the blocks.
# (layout/AREA.md records the floor plans tried against dac.area.)
#
# The unit (sky130_fd_pr__cap_mim_m3_1, 1.25 x 1.25 um, the schematic's W = L = 1.25) is drawn here, not by the
# generator: capm on a met3 plate enclosing it by 0.14 um (capm.3) and by 0.405 um on its left, where the bottom
# plate's via2 sits (0.1 um from the capm: capm.8, with its 0.025 um met3 enclosure); the top plate goes up through
# one mimcc (via3 on capm) at the unit's centre to a met4 pad. Every unit, dummies included, is the same, and is
# symmetric about its horizontal centre line. Columns come in pairs whose via2 margins face each other (the left
# column of a pair has its margin on the right): 1.745 um between the pair's capms (0.405 margin + 1.34 to the other
# capm: capm.11), 1.48 um between pairs (plates 1.2 um apart: capm.2b), a mean pitch of 2.8625 um across against 2.995
# with every margin on one side; 2.73 um up (capm 1.25 + 2 x 0.14 + plates 1.2 um apart: capm.2b). The pairs keep the
# array mirror-symmetric about its vertical axis (column j's image, 33 - j, has its margin on the other side).
#
# Row plan (it replaced a checkerboard of DAC and hold units; layout/AREA.md has both layouts' figures): the active
# rows alternate in pairs, hold, DAC, DAC, hold, hold, ..., DAC, DAC, hold (row r is the DAC's when r mod 4 is 1 or 2).
# Under the point reflection (r, c) -> (15 - r, 31 - c) both sets map onto themselves: both arrays have their centroid
# at the array's centre. Every DAC bit is a set of point-reflected pairs, so every bit shares that centroid, except
# bit 0 (one unit) and the dummy CD (its image), 0.5 column and 2.5 rows off it. Row pairs (r, 15 - r): bit 7 pairs 1
# and 6 (rows 1 6 9 14: mean square distance from the centre 22.25 row pitches^2 against the DAC's 20.25), bit 6 pair 2
# (rows 2 13), bits 5..0 and CD pair 5 (rows 5 10).
# Why rows and not the checkerboard (C extraction, dac.energy_per_conversion and dac.dnl): in the checkerboard every DAC
# unit had four hold units as neighbours and every row a hold lane beside its DAC lanes; the bottom plates' coupling to
# hb (static during a conversion) was switched charge: 4.89 pJ (bench, tt) against 3.51 with rows, and the lanes'
# uneven exposure made the small bits heavier (nominal DNL 0.225 LSB against 0.065; layout/AREA.md has the figures).
#
# Top plates: every unit's met4 pad has a spur to a met4 line in the gap on its partner row's side: the two DAC rows of
# a pair meet at a vdac line (gaps 2 6 10 14), the two hold rows at a vhold line (gaps 4 8 12, and the edge gaps 0 and
# 16 for rows 0 and 15); a gap between a DAC row and a hold row carries no line. The whole array is symmetric about its
# horizontal axis (rows 8..15 mirror 7..0) but vhold has five lines to vdac's four, the two edge ones beside the dummy
# rows: VSS-only trims on vdac balance them (TRIM_DH, TRIM_DB below). The vdac lines run out to a met4 bus on the
# left, the vhold lines to one on the right; both buses rise over met3 VSS shields (a ring round the array) and turn in
# over the top shield to the two reset devices: mirror images about the array's vertical axis, but for the trims. No
# bottom-plate wire runs under a top-plate line.
#
# Bottom plates (met1 lanes out to met2 trunks on the left, each unit joined to its lane by a met2 stub from its via2):
# a row of one net (every hold row, the bit 7 and bit 6 rows) has one lane 0.26 um wide under its plates (bit 7's on
# the vdac line's side, the others off the middle, 0.28..0.54 um: lane_y); the small bits' rows six lanes 0.14 um wide
# at a 0.38 um pitch, from under the plates out under the empty gap towards the hold row, bit 5's nearest the vdac line
# (charge model of the C extraction, before bit 7's lanes moved: DNL 0.092 LSB, 0.101 with bit 0's nearest). Trunks
# and channel tracks are 0.14 um wide.
# The dummies' plates are bridged (met3) to the VSS ring and their top plates tied to them (mimcc, met4, via3 in the
# bridge): both plates on VSS (the schematic must list the 100 dummies as MIM units on VSS, VSS).

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. layout_lib.tcl]

# =====================================================================================
# SIZES (um) -- keep in step with blocks/dac/xschem (dac8, sample_hold, dac_sh) and blocks/cells/xschem (sp_inv,
# sp_drv).
# =====================================================================================
set SIZES {
    INVn  {w 0.42 l 0.15 nf 1}
    INVp  {w 0.84 l 0.2  nf 1}
    DRVn  {w 0.5  l 0.15 nf 1}
    DRVp  {w 2.35 l 0.2  nf 1}
    MR    {w 2    l 0.35 nf 1}
    MTN   {w 0.42 l 1    nf 1}
    MTP   {w 0.84 l 1    nf 1}
    MHf   {w 0.5  l 0.15 nf 1}
    MC    {w 2    l 0.5  nf 1}
}
# Issue 15 (the comparator's kickback): bits 5, 6 and 7 are driven by 1, 2 and 4 sp_drv (DRVn / DRVp) in parallel, bits
# 0..4 by one sp_inv each (INVn / INVp); the hold's MH (nfet 4.5/0.15, nf 9 in the schematic) is drawn as nine
# single-finger 0.5/0.15 devices MH_0..MH_8, the drivers' nFET finger. The row placer draws a multi-finger device only
# at L >= 0.26 um (gate contacts on one side); netgen merges parallel devices (W added, nf ignored: the kit's
# sky130A_setup.tcl), so nine fingers match MH and four drawn drivers the four XI7[3:0] instances.
set MH_FINGERS 9
# bit -> {cell copies}: the drivers of blocks/dac/xschem/dac8.sch
set DRIVERS {0 {INV 1} 1 {INV 1} 2 {INV 1} 3 {INV 1} 4 {INV 1} 5 {DRV 1} 6 {DRV 2} 7 {DRV 4}}
set UNIT_W 1.25
# The balance of the top plates (C extraction, the row plan below). vhold has five lines to vdac's four, and its two
# edge lines lie beside the dummy rows (VSS): with equal lines vdac - vhold = -9.3 fF, all of it in the capacitance
# to VSS (the bottom plates' share, 1055 fF x 256/255 against hb's 1054.2, already matches). VSS-only trims on vdac
# (met4 over the ring's met3, no signal under them) make it up: its bus over the left shield widened over TRIM_DH um
# (kept below the top shield's upper edge: above it the widening reaches over the channel's bottom-plate tracks), and
# the bus carried down over the bottom bar and along it TRIM_DB um (about 0.2 fF/um). With 48.5 and 38: vdac - vhold
# -0.05 fF (-0.07 fF with issue 15's switch strip), predicted gain error (each top plate's bottom-plate share over its
# total, the comparator's 180 fF on both) +1.0e-3. The RC extraction puts more on vdac than the C extraction the longer
# the bottom-bar trim (+0.03 fF without it, +0.19 at 30 um, +0.40 at 38, +1.57 at 47; +0.30 at 38 with issue 15's
# switch strip; not understood; the sign-off test allows 1 fF). Widening vdac's run over
# the top shield (TRIM_DL, +1.7 fF for 45 um) couples it to the channel's tracks above: code 128's DNL +0.027 LSB.
# Widening the vdac lines instead (VDAC_WIDEN 0.4 um: -0.12 fF) balances the totals but adds bottom-plate share to vdac
# only: gain error +8.4e-3 (bench, tt). vhold's trims (0 here): its run over the top shield widened over TRIM_L, its
# bus over the right shield over TRIM_H.
set TRIM_L 0.0
set TRIM_H 0.0
set TRIM_DL 0.0
set TRIM_DH 48.5
set TRIM_DB 38.0
set VDAC_WIDEN 0.0
set VHOLD_WIDEN 0.0

# =====================================================================================
# Array geometry (um)
# =====================================================================================
# columns in pairs, their via2 margins facing: pair pitch 2 x 1.25 + 1.745 (the margins' gap: 0.405 + 1.34, capm.11)
# + 1.48 (plates 0.14 + 1.2 + 0.14: capm.2b); a mean pitch of 2.8625 um against 2.995 with every margin on one side
set PX 2.995
set PAIR 5.725
set PY 2.73
set NR 16
set NC 32
set GR [expr {$NR + 2}]
set GC [expr {$NC + 2}]

proc U {v} {expr {int(round($v * 200.0))}}
# x of column gj's capm, and its via2 margin side: the pair's left column (even gj) has it on the right
proc colx {gj} {
    global PAIR PX
    expr {($gj / 2) * $PAIR + ($gj % 2) * $PX}
}
proc tab_right {gj} {expr {$gj % 2 == 0}}
# the unit's met3 plate left and right edges (relative to its capm's x)
proc plate_lr {gj} {expr {[tab_right $gj] ? {-0.14 1.655} : {-0.405 1.39}}}
proc R {layer x1 y1 x2 y2} {splay::rect $layer [U $x1] [U $y1] [U $x2] [U $y2]}
proc C {layer x y size} {
    set h [expr {$size / 2.0}]
    R $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# Magic contact boxes (cut + enclosure): via1 0.26, via2 0.28, via3 and mimcc 0.32
proc via1 {x y} {C via1 $x $y 0.26}
# a via1 on a narrow lane: its met1 0.085 um beyond the cut left and right (via.5a)
proc via1_lane {x y} {via1 $x $y; R metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]}
# a via1 on a narrow trunk: its met2 0.085 um beyond the cut above and below (met2.5)
proc via1_trunk {x y} {
    via1_lane $x $y
    R metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
proc via2 {x y} {C via2 $x $y 0.28}
proc via3 {x y} {C via3 $x $y 0.32}

# Row plan: the active rows alternate in pairs, hold, DAC, DAC, hold, hold, DAC, DAC, ... (row r belongs to the DAC
# when r mod 4 is 1 or 2): every DAC unit's left and right neighbours are DAC units, and under the point reflection
# (r, c) -> (15 - r, 31 - c) both sets map onto themselves (rows 1 2 5 6 9 10 13 14 against 0 3 4 7 8 11 12 15: both
# centroids at the array's centre).
proc is_dac {r} {expr {$r % 4 == 1 || $r % 4 == 2}}
# The DAC net of unit (r, c) of a DAC row. Row pairs (r, 15 - r): bit 7 pairs 1 and 6 (rows 1 14 6 9: mean square
# distance from the centre 22.25 row pitches^2 against the DAC's 20.25), bit 6 pair 2 (rows 2 13), the small bits
# pair 5 (rows 5 10). Row 5 left to right: bit 5 (16), bit 0, bit 1, bit 2 (2), bit 3 (4), bit 4 (8); row 10 holds its
# point image, with CD (VDD) in bit 0's place: every bit but bit 0 and CD has its centroid at the array's centre.
proc dacnet {r c} {
    set p [expr {min($r, 15 - $r)}]
    if {$p in {1 6}} {return bb7}
    if {$p == 2} {return bb6}
    set image [expr {$r > 7}]
    set cc [expr {$image ? 31 - $c : $c}]
    if {$cc < 16} {return bb5}
    if {$cc == 16} {return [expr {$image ? "VDD" : "bb0"}]}
    if {$cc == 17} {return bb1}
    if {$cc < 20} {return bb2}
    if {$cc < 24} {return bb3}
    return bb4
}
# Top-plate spur direction: a row's units go to the gap on the side of its partner row (rows 4k+1 and 4k+2, the DAC
# rows, meet at gap 4k+2: the vdac lines; rows 4k+3 and 4k+4, the hold rows, at gap 4k+4, and rows 0 and 15 at the
# edge gaps: the vhold lines). The gaps between a DAC row and a hold row carry no line.
proc spur_up {r} {expr {$r % 4 == 1 || $r % 4 == 3}}
# y extent (absolute, um) of the line of gap k (between active rows k - 1 and k; gap 0 below row 0): in the middle of
# the 1.2 um between the plates
proc line_y {k net} {
    global PY VDAC_WIDEN VHOLD_WIDEN
    set yb [expr {$k * $PY}]
    set h [expr {0.15 + ($net eq "vdac" ? $VDAC_WIDEN : $VHOLD_WIDEN) / 2.0}]
    list [expr {$yb + 1.99 - $h}] [expr {$yb + 1.99 + $h}]
}
# Bottom-plate lanes (met1, y relative to the row's origin). A row of one net (hb, bb7, bb6): one lane 0.26 wide under
# the middle of its plates. The small bits' rows (5 and 10): six lanes 0.14 wide at a 0.40 pitch (0.26 apart), from
# under the plates out under the empty gap towards the hold row, the net of the smallest bit nearest the vdac line.
set SMALL_ORDER {bb5 bb4 bb3 bb2 bb1 bb0}
proc lane_y {r net} {
    global SMALL_ORDER
    if {$net eq "bb7"} {
        # bit 7's lanes under the edge of its plates on the vdac line's side (centre 0.26 um inside the plate): a
        # lane's coupling to the line is about 1 aF/um, and bit 7's 380 um of lane then carry what the small bits' and
        # bit 6's wiring put on vdac beyond their units' share (0.40 fF by the charge model: code 128's DNL 0.097 LSB
        # with the lane under the middle of its plates in every bit 7 row, 0.139 with it on the far side in all four,
        # 0.064 here)
        set yc [expr {[spur_up $r] ? 0.99 : 0.26}]
        return [list [expr {$yc - 0.13}] [expr {$yc + 0.13}]]
    }
    if {min($r, 15 - $r) != 5} {return {0.28 0.54}}
    set k [lsearch -exact $SMALL_ORDER [expr {$net eq "VDD" ? "bb0" : $net}]]
    if {$k < 0} {error "layout error: net $net has no lane in row $r"}
    # row 5 has its vdac line above it, row 10 below: the lanes mirror about the unit's centre line
    set yc [lindex {1.00 0.40 0.02 -0.36 -0.74 -1.12} $k]
    if {$r > 7} {set yc [expr {1.25 - $yc}]}
    list [expr {$yc - 0.07}] [expr {$yc + 0.07}]
}

if {[catch {
    set top dac_sh
    if {![info exists env(SP_OUT)] || $env(SP_OUT) eq ""} {error "layout error: SP_OUT is not set"}
    set outdir [file normalize $env(SP_OUT)]
    file mkdir $outdir
    cd $outdir
    set t_start [::tcl::clock::milliseconds]
    splay::init $outdir
    cellname rename (UNNAMED) $top

    set sz [dict create {*}$SIZES]
    proc dev {type gen key nets} {
        upvar sz sz
        return [dict create type $type gen sky130::sky130_fd_pr__$gen params [dict get $sz $key] nets $nets]
    }

    # ---------------------------------------------------------------------------------
    # Left switch block: the bit drivers (sp_inv / sp_drv: MN Y A VSS, MP Y A VDD), XItrk, the track gate, MH.
    # It sits at the left end of the strip, right of the trunks, so that the channel tracks to the trunks are short;
    # bit 7's drivers first (nearest the trunks), then MH's nine fingers, then the smaller bits. Every source goes to
    # a met2 supply track in its channel (direct_tap 0), not along the rows' li1 tap strips (12.8 ohm/sq: a few
    # hundred ohm over the row, against MH's 0.26 kOhm); VSS leaves at the bottom, straight down onto the top shield,
    # VDD at the top, onto the VDD line above the blocks.
    # ---------------------------------------------------------------------------------
    set devs [dict create]
    set nrow {}; set prow {}
    set nsmall {}; set psmall {}
    dict for {k drv} $DRIVERS {
        lassign $drv kind copies
        for {set j 0} {$j < $copies} {incr j} {
            set nm [expr {$copies > 1 ? "XI${k}_${j}" : "XI${k}"}]
            dict set devs ${nm}_MN [dev n nfet_01v8 ${kind}n [list bb$k d$k VSS]]
            dict set devs ${nm}_MP [dev p pfet_01v8 ${kind}p [list bb$k d$k VDD]]
            if {$k == 7} {
                lappend nrow ${nm}_MN; lappend prow ${nm}_MP
            } else {
                lappend nsmall ${nm}_MN; lappend psmall ${nm}_MP
            }
        }
    }
    dict set devs XItrk_MN [dev n nfet_01v8 INVn {trkb trk VSS}]
    dict set devs XItrk_MP [dev p pfet_01v8 INVp {trkb trk VDD}]
    dict set devs MTN [dev n nfet_01v8_lvt MTN {hb trk vin}]
    dict set devs MTP [dev p pfet_01v8_lvt MTP {hb trkb vin}]
    set mh {}
    for {set j 0} {$j < $MH_FINGERS} {incr j} {
        # alternate fingers mirrored: neighbours face hb to hb and VSS to VSS
        dict set devs MH_$j [dev n nfet_01v8 MHf {hb hold VSS}]
        lappend mh [expr {$j % 2 ? "MH_$j~" : "MH_$j"}]
    }
    # n row: bit 7, MH, MTN, XItrk, the other bits (6 down to 0); p row: bit 7, a spacer over MH, MTP, XItrk, the
    # other bits, so that each bit's pFET stands over its nFET (short gate and drain spans: few channel tracks)
    proc devw {gen params} {
        set pr [splay::probe sky130::sky130_fd_pr__$gen [dict merge {nf 1 m 1} $params {guard 0 topc 1 botc 0}]]
        lassign [dict get $pr diff] a b c d
        expr {($c - $a) / 200.0}
    }
    set DG 0.34 ;# splay's diff_gap
    set wn7 0.0; set wp7 0.0
    foreach d $nrow {set wn7 [expr {$wn7 + [devw nfet_01v8 [dict get $devs $d params]] + $DG}]}
    foreach d $prow {set wp7 [expr {$wp7 + [devw pfet_01v8 [dict get $devs $d params]] + $DG}]}
    set wmh [expr {$MH_FINGERS * ([devw nfet_01v8 [dict get $sz MHf]] + $DG)}]
    set gap [expr {round(($wn7 + $wmh - $wp7 - $DG) * 200.0) / 200.0}]
    if {$gap < 0.3} {error "layout error: no room for the spacer over MH ($gap um)"}
    set nrow [concat $nrow $mh MTN XItrk_MN [lreverse $nsmall]]
    set prow [concat $prow _gap:$gap MTP XItrk_MP [lreverse $psmall]]
    set rows [list \
        [dict create type n gate up direct_tap 0 groups [list [list left $nrow]]] \
        [dict create type p gate down direct_tap 0 groups [list [list left $prow]]]]
    set ports {}
    set i 1
    # the block sits above the array's left end: array nets and VSS at its bottom edge, the inputs and VDD at its top
    foreach p {d0 d1 d2 d3 d4 d5 d6 d7 trk hold vin} {lappend ports [list $p $i signal top]; incr i}
    foreach p {bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 hb} {lappend ports [list $p $i signal bottom]; incr i}
    lappend ports [list VDD $i power top] [list VSS [incr i] ground bottom]
    # the heavy nets' risers beside their drivers (their channel tracks then run straight to the trunks)
    set near [dict create bb7 XI7_1_MN hb MH_4 VSS MH_4 VDD XI7_1_MP bb6 XI6_0_MN]
    load dac_sh_swb
    set bstats [splay::build dac_sh_swb $devs $rows \
        [dict create vdd VDD vss VSS ports $ports outputs {} riser_near $near]]

    # ---------------------------------------------------------------------------------
    # Top switch block: XIrst, MRD / MRH (mirror images), MC on the axis.
    # ---------------------------------------------------------------------------------
    set devs [dict create]
    dict set devs XIrst_MN [dev n nfet_01v8 INVn {rstb rst VSS}]
    dict set devs XIrst_MP [dev p pfet_01v8 INVp {rstb rst VDD}]
    dict set devs MRD [dev p pfet_01v8 MR {vdac rstb VDD}]
    dict set devs MRH [dev p pfet_01v8 MR {vhold rstb VDD}]
    dict set devs MC  [dev n nfet_01v8_lvt MC {vdac cal vhold}]
    set rows [list \
        [dict create type n gate up direct_tap 1 groups {{left {XIrst_MN}} {CORE {MC}}}] \
        [dict create type p gate down direct_tap 1 groups {{left {XIrst_MP}} {CORE {MRD MRH~}}}]]
    set ports {{rst 1 signal top} {cal 2 signal top} {vdac 3 signal bottom} {vhold 4 signal bottom}
               {VDD 5 power top} {VSS 6 ground bottom}}
    load dac_sh_swt
    set tstats [splay::build dac_sh_swt $devs $rows [dict create vdd VDD vss VSS ports $ports \
        outputs {vdac vhold} match {{vdac vhold}} mirror {{vdac vhold CORE}} symspan {rstb CORE}]]
    splay::finish_probes
    if {[llength $::splay::gate_trims]} {error "layout error: a switch has an odd-unit L (gate trims are not placed)"}

    # pin positions of a block (um, in the block's own coordinates) and its bounding box
    proc block_pins {cell names} {
        load $cell -silent
        select top cell
        set bb [lmap v [box values] {expr {$v / 200.0}}]
        set pins [dict create]
        foreach n $names {
            findlabel $n
            lassign [box values] a b c d
            dict set pins $n [list [expr {($a + $c) / 400.0}] [expr {$b / 200.0}] [expr {$d / 200.0}]]
        }
        return [list $bb $pins]
    }
    lassign [block_pins dac_sh_swb {d0 d1 d2 d3 d4 d5 d6 d7 trk hold vin bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 hb VDD VSS}] bbb bpins
    lassign [block_pins dac_sh_swt {rst cal vdac vhold VDD VSS}] tbb tpins

    # ---------------------------------------------------------------------------------
    # The array
    # ---------------------------------------------------------------------------------
    load $top -silent
    set XR [expr {[colx [expr {$GC - 1}]] + $UNIT_W}]
    set XC [expr {$XR / 2.0}]
    proc mir {x} {upvar XR XR; expr {$XR - $x}}
    set YT [expr {($GR - 1) * $PY + $UNIT_W}]
    # ring (met3 VSS): side shields, bottom bar, top plane
    set SH_IN 1.48
    set SH_OUT 2.60
    set TOP1 [expr {$YT + $SH_IN}]
    set TOP2 [expr {$TOP1 + 1.50}]
    R metal3 [expr {-$SH_OUT}] [expr {-$SH_OUT}] [expr {-$SH_IN}] $TOP2
    R metal3 [mir [expr {-$SH_IN}]] [expr {-$SH_OUT}] [mir [expr {-$SH_OUT}]] $TOP2
    R metal3 [expr {-$SH_OUT}] [expr {-$SH_OUT}] [mir [expr {-$SH_OUT}]] [expr {-$SH_IN}]
    R metal3 [expr {-$SH_OUT}] $TOP1 [mir [expr {-$SH_OUT}]] $TOP2

    # lane y (relative to a row's origin), stub x (relative to a unit's origin)
    set STUBX -0.24
    # the trunks (met2), all on the left: every lane, hb's too, runs out to the left. The two busiest lie under the
    # ring (its met3 shields them from the vdac bus above), the others outside it, 0.6 um apart.
    set TRUNKS {hb bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 VDD}
    # hb (the hold's bottom plate, weight 1 in its top plate's source impedance) and bb7 (weight 1/4) are wide: 0.44
    # and 0.36 um, about 0.28 and 0.35 ohm/um of met2 against 0.9 at 0.14 (issue 15: the wiring adds to the drivers'
    # resistance); the others stay at the minimum, 0.14 um (their lateral coupling is switched charge)
    set tx [dict create hb -1.75 bb7 -2.33]
    set TRW [dict create hb 0.44 bb7 0.36]
    set k 0
    foreach n [lrange $TRUNKS 2 end] {dict set tx $n [expr {-$SH_OUT - 0.40 - 0.60 * $k}]; incr k}
    set trunk_top [dict create]; set trunk_bot [dict create]

    set gapnets [dict create]
    set cent_n [dict create]; set cent_x [dict create]; set cent_y [dict create]
    for {set k 0} {$k <= $NR} {incr k} {dict set gapnets $k {}}
    set nunits 0
    for {set gi 0} {$gi < $GR} {incr gi} {
        set y0 [expr {$gi * $PY}]
        set lanes [dict create]   ;# net -> {lane xmin xmax}
        for {set gj 0} {$gj < $GC} {incr gj} {
            set x0 [colx $gj]
            lassign [plate_lr $gj] pl pr
            set pl [expr {$x0 + $pl}]; set pr [expr {$x0 + $pr}]
            set dummy [expr {$gi == 0 || $gj == 0 || $gi == $GR - 1 || $gj == $GC - 1}]
            # plate, tab, capm, mimcc, met4 pad
            R metal3 $pl [expr {$y0 - 0.14}] $pr [expr {$y0 + $UNIT_W + 0.14}]
            R mimcap $x0 $y0 [expr {$x0 + $UNIT_W}] [expr {$y0 + $UNIT_W}]
            C mimcc [expr {$x0 + 0.625}] [expr {$y0 + 0.625}] 0.32
            R metal4 [expr {$x0 + 0.425}] [expr {$y0 + 0.42}] [expr {$x0 + 0.825}] [expr {$y0 + 0.83}]
            incr nunits
            if {$dummy} {
                # bridges to the ring, and the top plate tied to the plate through a via3 in a bridge
                set tied 0
                if {$gj == 0} {
                    R metal3 [expr {-$SH_IN}] [expr {$y0 - 0.14}] $pl [expr {$y0 + 1.39}]
                    via3 -0.94 [expr {$y0 + 0.625}]
                    R metal4 -1.105 [expr {$y0 + 0.42}] [expr {$x0 + 0.825}] [expr {$y0 + 0.83}]
                    set tied 1
                }
                if {$gj == $GC - 1} {
                    R metal3 $pr [expr {$y0 - 0.14}] [mir [expr {-$SH_IN}]] [expr {$y0 + 1.39}]
                    via3 [mir -0.94] [expr {$y0 + 0.625}]
                    R metal4 [expr {$x0 + 0.425}] [expr {$y0 + 0.42}] [mir -1.105] [expr {$y0 + 0.83}]
                    set tied 1
                }
                if {$gi == 0} {
                    R metal3 $pl [expr {-$SH_IN}] $pr [expr {$y0 - 0.14}]
                    if {!$tied} {
                        via3 [expr {$x0 + 0.625}] -0.79
                        R metal4 [expr {$x0 + 0.425}] -0.955 [expr {$x0 + 0.825}] [expr {$y0 + 0.83}]
                    }
                }
                if {$gi == $GR - 1} {
                    R metal3 $pl [expr {$y0 + 1.39}] $pr $TOP1
                    if {!$tied} {
                        via3 [expr {$x0 + 0.625}] [expr {$y0 + 1.86}]
                        R metal4 [expr {$x0 + 0.425}] [expr {$y0 + 0.42}] [expr {$x0 + 0.825}] [expr {$y0 + 2.025}]
                    }
                }
                continue
            }
            set r [expr {$gi - 1}]; set c [expr {$gj - 1}]
            set cn [expr {[is_dac $r] ? [dacnet $r $c] : "hb"}]
            dict incr cent_n $cn
            dict set cent_x $cn [expr {([dict exists $cent_x $cn] ? [dict get $cent_x $cn] : 0.0) + $c - ($NC - 1) / 2.0}]
            dict set cent_y $cn [expr {([dict exists $cent_y $cn] ? [dict get $cent_y $cn] : 0.0) + $r - ($NR - 1) / 2.0}]
            set net [expr {[is_dac $r] ? [dacnet $r $c] : "hb"}]
            set up [spur_up $r]
            # top plate: the pad's spur up to the line of the gap above the row, or down to the one below
            set gap [expr {$up ? $r + 1 : $r}]
            lassign [line_y $gap [expr {$net eq "hb" ? "vhold" : "vdac"}]] ly1 ly2
            if {$up} {
                R metal4 [expr {$x0 + 0.425}] [expr {$y0 + 0.42}] [expr {$x0 + 0.825}] $ly2
            } else {
                R metal4 [expr {$x0 + 0.425}] $ly1 [expr {$x0 + 0.825}] [expr {$y0 + 0.83}]
            }
            dict set gapnets $gap [expr {$net eq "hb" ? "vhold" : "vdac"}] 1
            # bottom plate: via2 in the tab, met2 stub to the net's lane, via1
            set lk $net
            lassign [lane_y $r $net] ly1 ly2
            set sx [expr {[tab_right $gj] ? $x0 + $UNIT_W - $STUBX : $x0 + $STUBX}]
            via2 $sx [expr {$y0 + 0.625}]
            set lyc [expr {($ly1 + $ly2) / 2.0}]
            R metal2 [expr {$sx - 0.14}] [expr {$y0 + min(0.44, $lyc - 0.16)}] \
                     [expr {$sx + 0.14}] [expr {$y0 + max(0.81, $lyc + 0.16)}]
            via1_lane $sx [expr {$y0 + ($ly1 + $ly2) / 2.0}]
            if {[dict exists $lanes $net]} {
                lassign [dict get $lanes $net] lk0 a b
                dict set lanes $net [list $lk [expr {min($a, $sx)}] [expr {max($b, $sx)}]]
            } else {
                dict set lanes $net [list $lk $sx $sx]
            }
        }
        # lanes of the row, out to their trunks
        dict for {net lv} $lanes {
            lassign $lv lk a b
            lassign [lane_y [expr {$gi - 1}] $net] ly1 ly2
            set t [dict get $tx $net]
            set ym [expr {$y0 + ($ly1 + $ly2) / 2.0}]
            R metal1 [expr {min($a, $t) - 0.20}] [expr {$y0 + $ly1}] [expr {max($b, $t) + 0.20}] [expr {$y0 + $ly2}]
            via1_trunk $t $ym
            if {![dict exists $trunk_top $net] || [dict get $trunk_top $net] < $ym} {dict set trunk_top $net $ym}
            if {![dict exists $trunk_bot $net] || [dict get $trunk_bot $net] > $ym} {dict set trunk_bot $net $ym}
        }
    }

    # common centroid: every net's units centred on the array's centre (in unit pitches), but bit 0 and CD
    set want {hb 256 bb7 128 bb6 64 bb5 32 bb4 16 bb3 8 bb2 4 bb1 2 bb0 1 VDD 1}
    dict for {cn n} $want {
        if {[dict get $cent_n $cn] != $n} {error "layout error: $cn has [dict get $cent_n $cn] units, not $n"}
        set dx [expr {[dict get $cent_x $cn] / $n}]; set dy [expr {[dict get $cent_y $cn] / $n}]
        puts [format "dac_sh: centroid %-4s %3d units  %+.2f %+.2f pitches" $cn $n $dx $dy]
        if {$cn ni {bb0 VDD} && (abs($dx) > 1e-9 || abs($dy) > 1e-9)} {error "layout error: $cn is off the centroid"}
    }

    # ---- top-plate lines and buses ----
    set BUSL {-1.95 -1.45}
    set VBOT [lindex [line_y 0 vdac] 0]
    set RUN1 [expr {$TOP1 + 0.50}]
    set RUN2 [expr {$RUN1 + 0.50}]
    for {set k 0} {$k <= $NR} {incr k} {
        foreach net [dict keys [dict get $gapnets $k]] {
            lassign [line_y $k $net] ly1 ly2
            if {$net eq "vdac"} {
                R metal4 [lindex $BUSL 0] $ly1 [mir -0.405] $ly2
            } else {
                R metal4 -0.405 $ly1 [mir [lindex $BUSL 0]] $ly2
            }
        }
    }
    if {[dict keys [dict get $gapnets 0]] ne "vhold" || [dict keys [dict get $gapnets $NR]] ne "vhold"} {
        error "layout error: unexpected nets in the edge gaps"
    }
    R metal4 [lindex $BUSL 0] $VBOT [lindex $BUSL 1] $RUN2
    R metal4 [mir [lindex $BUSL 1]] $VBOT [mir [lindex $BUSL 0]] $RUN2
    # Balance trims. (The checkerboard's numbers; the row plan's are at TRIM_DH, TRIM_DB above.) The top block's reset
    # inverter (its output rstb beside MRD), the track of cal (beside MC's vhold
    # side), VDD and VSS and the small bits' longer lanes leave vhold with less capacitance than vdac (C extraction:
    # +1.1 rstb, -0.67 cal, +0.36 VDD, +0.62 VSS, +1.26 bottom-plate nets; 2.75 fF in all before the trim). A widening
    # of vhold's run over the top VSS plane, TRIM_L long, and of its bus outwards over the right shield, TRIM_H high
    # from the bottom (met4 over met3, 84 aF/um2 plus fringe), makes it up: measured 1.49 fF for 40 um of run and
    # 0.0225 fF/um of bus; with 46 and 46 um the difference is 0.11 fF. The trim sits over VSS only (no signal under
    # it), so it adds to vhold's fixed parasitic C_p,H as the one-sided parts add to C_p,D.
    if {$TRIM_L > 0} {
        R metal4 [expr {[mir [lindex $BUSL 0]] - $TRIM_L}] [expr {$TOP1 + 0.10}] [mir [lindex $BUSL 0]] [expr {$TOP2 - 0.10}]
    }
    if {$TRIM_H > 0} {
        R metal4 [mir [lindex $BUSL 1]] $VBOT [mir [expr {-$SH_OUT + 0.10}]] [expr {$VBOT + $TRIM_H}]
    }
    if {$TRIM_DL > 0} {
        R metal4 [lindex $BUSL 0] [expr {$TOP1 + 0.10}] [expr {[lindex $BUSL 0] + $TRIM_DL}] [expr {$TOP2 - 0.10}]
    }
    if {$TRIM_DB > 0} {
        R metal4 [lindex $BUSL 0] [expr {-$SH_OUT + 0.10}] [lindex $BUSL 1] $VBOT
        R metal4 [expr {-$SH_OUT + 0.10}] [expr {-$SH_OUT + 0.10}] [expr {-$SH_OUT + 0.10 + $TRIM_DB}] [expr {-$SH_IN - 0.10}]
    }
    if {$TRIM_DH > 0} {
        R metal4 [expr {-$SH_OUT + 0.10}] $VBOT [lindex $BUSL 1] [expr {$VBOT + $TRIM_DH}]
    }

    # ---- the channel above the top shield: one met1 track a net from the left trunks to the switch blocks ----
    # (the bottom-plate nets; it lies left of the top block, so no track passes under the vdac / vhold jogs). VDD no
    # longer runs here: the left block takes it from the VDD line above the blocks, as the top block does.
    set CHNETS {hb bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7}
    # trunks and channel tracks at the minimum width, 0.14 um (lateral coupling between the bottom-plate nets is
    # switched charge, C extraction: 3.62 pJ at 0.30 um, 3.53 at 0.14), but for hb and bb7 (the wide trunks above)
    set TW2 0.07
    set CW2 0.07
    set CH_W [dict create hb 0.40 bb7 0.30]
    set CH_GAP 0.32
    set CH_Y [dict create]
    set yb [expr {$TOP2 + 0.60 - $CW2}]
    foreach n $CHNETS {
        set w [expr {[dict exists $CH_W $n] ? [dict get $CH_W $n] : 2 * $CW2}]
        dict set CH_Y $n [expr {$yb + $w / 2.0}]
        set yb [expr {$yb + $w + $CH_GAP}]
    }
    set BLK_Y [expr {$yb - $CH_GAP - $CW2 + 0.60}]

    # ---- top switch block: its vdac / vhold risers mirror-symmetric about the array axis ----
    lassign $tbb tx1 ty1 tx2 ty2
    set tax [expr {([lindex [dict get $tpins vdac] 0] + [lindex [dict get $tpins vhold] 0]) / 2.0}]
    set TB_Y $BLK_Y
    # on the 5 nm grid (the array's axis XC is on a 2.5 nm point): the block's axis is 2.5 nm off at most
    set tdx [expr {round(($XC - $tax) * 200.0) / 200.0}]
    set tdy [expr {$TB_Y - $ty1}]
    box values [U [expr {$tx1 + $tdx}]] [U $TB_Y] [U [expr {$tx1 + $tdx}]] [U $TB_Y]
    getcell dac_sh_swt
    proc tp {n} {
        upvar tpins tpins tdx tdx tdy tdy
        lassign [dict get $tpins $n] x y1 y2
        list [expr {$x + $tdx}] [expr {$y1 + $tdy}] [expr {$y2 + $tdy}]
    }
    foreach n {vdac vhold} {
        lassign [tp $n] x y1 y2
        R metal3 [expr {$x - 0.17}] [expr {$y1 - 0.36}] [expr {$x + 0.17}] [expr {$y1 + 0.10}]
        if {$n eq "vdac"} {
            R metal4 [lindex $BUSL 0] $RUN1 [expr {$x + 0.20}] $RUN2
        } else {
            R metal4 [expr {$x - 0.20}] $RUN1 [mir [lindex $BUSL 0]] $RUN2
        }
        via3 $x [expr {$y1 - 0.17}]
        R metal4 [expr {$x - 0.20}] $RUN1 [expr {$x + 0.20}] [expr {$y1 - 0.005}]
    }
    # VSS of the top block down onto the top plane
    lassign [tp VSS] x y1 y2
    R metal3 [expr {$x - 0.17}] [expr {$TOP2 - 0.10}] [expr {$x + 0.17}] [expr {$y1 + 0.10}]
    # ---- the other switch block, at the strip's left end (right of the trunks), and the channel ----
    lassign $bbb bx1 by1 bx2 by2
    # its left edge 0.25 um right of the hb trunk: every riser it brings down lies right of the trunks
    set BLK_X [expr {[dict get $tx hb] + [dict get $TRW hb] / 2.0 + 0.25}]
    set bdx [expr {round(($BLK_X - $bx1) * 200.0) / 200.0}]
    set bdy [expr {$BLK_Y - $by1}]
    if {$bx2 + $bdx > $tx1 + $tdx - 1.00} {error "layout error: the left switch block reaches the top block"}
    box values [U [expr {$bx1 + $bdx}]] [U [expr {$by1 + $bdy}]] [U [expr {$bx1 + $bdx}]] [U [expr {$by1 + $bdy}]]
    getcell dac_sh_swb
    proc bp {n} {
        upvar bpins bpins bdx bdx bdy bdy
        lassign [dict get $bpins $n] x y1 y2
        list [expr {$x + $bdx}] [expr {$y1 + $bdy}] [expr {$y2 + $bdy}]
    }
    foreach n $CHNETS {
        set yt [dict get $CH_Y $n]
        set hw [expr {[dict exists $CH_W $n] ? [dict get $CH_W $n] / 2.0 : $CW2}]
        lassign [bp $n] x y1 y2
        R metal3 [expr {$x - 0.17}] [expr {$yt - 0.165}] [expr {$x + 0.17}] [expr {$y1 + 0.10}]
        via2 $x $yt
        R metal2 [expr {$x - 0.185}] [expr {$yt - 0.14}] [expr {$x + 0.185}] [expr {$yt + 0.14}]
        via1_lane $x $yt
        set t [dict get $tx $n]
        R metal1 [expr {min($x, $t) - 0.20}] [expr {$yt - $hw}] [expr {max($x, $t) + 0.20}] [expr {$yt + $hw}]
        via1_trunk $t $yt
        if {![dict exists $trunk_bot $n]} {error "layout error: net $n has no lane"}
        set ttop [expr {max($yt, [dict exists $trunk_top $n] ? [dict get $trunk_top $n] : $yt)}]
        set thw [expr {[dict exists $TRW $n] ? [dict get $TRW $n] / 2.0 : $TW2}]
        R metal2 [expr {$t - $thw}] [expr {[dict get $trunk_bot $n] - 0.16}] [expr {$t + $thw}] [expr {$ttop + 0.16}]
    }
    # VSS of the block down onto the top plane
    lassign [bp VSS] x y1 y2
    R metal3 [expr {$x - 0.17}] [expr {$TOP2 - 0.10}] [expr {$x + 0.17}] [expr {$y1 + 0.10}]

    # VDD: a met2 line 0.6 um wide over both blocks, from the VDD trunk (which rises on the left from the dummy CD's
    # lane) to the top block's VDD pin; each block's VDD riser meets it through a via2 (the drivers' pull-up current
    # takes this path: 0.2 ohm/um)
    lassign [tp VDD] x y1 y2
    lassign [bp VDD] xb yb1 yb2
    set yv [expr {max($y2, $yb2) + 0.80}]
    foreach {xr yr} [list $x $y2 $xb $yb2] {
        R metal3 [expr {$xr - 0.17}] [expr {$yr - 0.10}] [expr {$xr + 0.17}] [expr {$yv + 0.015}]
        via2 $xr [expr {$yv - 0.15}]
    }
    set xv [dict get $tx VDD]
    R metal2 [expr {$xv - 0.15}] [expr {$yv - 0.45}] [expr {$x + 0.185}] [expr {$yv + 0.15}]
    R metal2 [expr {$xv - $TW2}] [expr {[dict get $trunk_bot VDD] - 0.16}] [expr {$xv + $TW2}] $yv

    # ---- pins ----
    proc pin {name idx use layer x y} {
        R $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        box values [U [expr {$x - 0.15}]] [U [expr {$y - 0.15}]] [U [expr {$x + 0.15}]] [U [expr {$y + 0.15}]]
        label $name c $layer
        port make $idx
        port use $use
        if {$use in {power ground}} {port class inout} elseif {$name in {vdac vhold}} {port class output} \
        else {port class input}
    }
    lassign [tp VDD] x y1 y2
    pin VDD 1 power metal3 $x [expr {$y2 + 0.40}]
    pin VSS 2 ground metal3 [expr {-$SH_OUT + 0.40}] [expr {$TOP2 - 0.40}]
    set idx 3
    foreach n {vin d0 d1 d2 d3 d4 d5 d6 d7} {
        lassign [bp $n] x y1 y2
        pin $n $idx signal metal3 $x [expr {$y2 - 0.25}]
        incr idx
    }
    foreach n {rst trk hold cal} {
        if {$n in {rst cal}} {
            lassign [tp $n] x y1 y2
            pin $n $idx signal metal3 $x [expr {$y2 - 0.25}]
        } else {
            lassign [bp $n] x y1 y2
            pin $n $idx signal metal3 $x [expr {$y2 - 0.25}]
        }
        incr idx
    }
    set ym [expr {($RUN1 + $RUN2) / 2.0}]
    pin vdac 16 signal metal4 [expr {$XC - 8.0}] $ym
    pin vhold 17 signal metal4 [mir [expr {$XC - 8.0}]] $ym

    splay::write_outputs $top $outdir
    load $top -silent
    select top cell
    lassign [box values] a b c d
    set t_ms [expr {[::tcl::clock::milliseconds] - $t_start}]
    puts [format "dac_sh: size %.2f x %.2f um (%.0f um2), %d MIM units, switch blocks %s x %s and %s x %s um, %.1f s" \
        [expr {($c - $a) / 200.0}] [expr {($d - $b) / 200.0}] [expr {($c - $a) * ($d - $b) / 40000.0}] $nunits \
        [dict get $bstats width] [dict get $bstats height] [dict get $tstats width] [dict get $tstats height] \
        [expr {$t_ms / 1000.0}]]
} err]} {
    if {![string match "layout error:*" $err]} {puts stderr $::errorInfo}
    puts stderr [expr {[string match "layout error:*" $err] ? $err : "layout error: $err"}]
    catch {splay::finish_probes}
    exit 1
}
quit -noprompt
