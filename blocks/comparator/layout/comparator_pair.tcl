# comparator_pair.tcl -- layout of the rail-to-rail clocked comparator pair (sky130A, Magic Tcl).
#
# Run (batch):
#   SP_OUT=<dir> magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#           blocks/comparator/layout/comparator_pair.tcl
# Writes <dir>/comparator_pair.mag (flat: the device subcells are flattened into it, see
# splay::write_outputs) and <dir>/comparator_pair.gds.
#
# Every transistor comes from the kit generators (sky130_fd_pr__nfet_01v8 / pfet_01v8, and
# pfet_01v8_lvt for the pFET half's input units, dummies and latch pair MP3/MP4; no guard ring);
# placement, taps and routing are done by blocks/layout_lib.tcl (rows of devices, met1 stubs,
# met2 tracks in the channels between rows, met3 risers between channels).  The trim capacitors of
# 2..8 fingers at L = 0.15 are drawn as combs (splay::paint_comb).
#
# Floor plan, bottom to top.  Every row is centred on ONE axis (anchor CORE) shared by both halves,
# and each half is stacked so that its nodes live in few, short channels:
#
#   ch0  trim_n control lines tn/tnb (static)
#   R0 n  trim_n: inverter nFETs | X caps (dn_p) | Y caps (dn_n), mirrored | inverter nFETs
#   ch1  dn_p dn_n (cap gates from below, input drains and MN3/MN4 sources from above), ntail
#   R1 n  MND1 MN1A MN2A MN3 MNtail MN4 MN2B MN1B MND2  (ABBA input pair, latch pair in the middle)
#   ch2  inp inn clkn on_p on_n (gates of R1 and R2), tn (trim inverter inputs, at the edges)
#   R2 p  trim_n inverter pFETs | MN9 MN7 MN5 | MN6 MN8 MN10 | trim_n inverter pFETs
#   ch3  on dn (R2) and the p-logic outputs (L1)
#   L1 p  output, clock and done logic (pFETs): one column a gate, the outp side left, outn side right
#   ch4  logic gate inputs (L1 and L2)
#   L2 n  the same logic's nFETs
#   ch5  n-logic outputs (L2), op dp (R3)
#   R3 n  trim_p inverter nFETs | MP10 MP8 MP6 | MP5 MP7 MP9 | trim_p inverter nFETs
#   ch6  op_n op_p clkpb (gates of R3), inp inn clkpt op (gates of R4), tp
#   R4 p  MPD1 MP1A MP2A MP4 | MP3 MP2B MP1B MPD2  MPtail  (all pfet_01v8_lvt but MPtail)
#   ch7  dp_n dp_p (input drains and MP3/MP4 sources from below, cap gates from above), ptail, op
#   R5 p  trim_p: inverter pFETs | Y caps (dp_n) | X caps (dp_p), mirrored | inverter pFETs
#   ch8  trim_p control lines tp/tpb (static)
# Ports: VDD and VSS leave at the bottom edge; every signal port is a pin on its met3 riser inside
# the cell (reached from met4 above), so no riser runs across the cell just to reach an edge.
#
# Symmetry (the extracted comparator's systematic offset follows every capacitance imbalance of the
# differential nodes, and above all every unequal coupling to a net that switches at the clock
# edge): the left half holds on_p, dn_p, op_n, dp_n, op_nb, outp, holdpb and the right half their
# mirror nets.  Each differential pair (dn, on, op, dp) gets mirror-image track spans and mirrored
# risers; where its two tracks overlap they lie between two supply shield tracks (S a b S), since
# any other neighbour would sit nearer one member than the other; the clocks and tails (clkn,
# clkpb, clkpt, ntail, ptail) span symmetrically about the axis in the core channels; each trim
# bit's X and Y capacitors sit mirror-symmetric about the axis, right under the channel of their
# node (one short gate stub each).  MPtail sits at the row's end and a spacer keeps its place on
# the axis, so MP3 and MP4 are exact mirror images.
# Load: source/drain met1 only at the stub end of each finger, supplies of the analog rows stubbed
# straight onto their tap strips (direct_tap: no supply tracks there), the output NAND3s next to
# the axis where the latch nodes come up, trim risers at the cell's edges (riser_near).

# =====================================================================================
# SIZES -- the one table of transistor sizes (um).  Keep in step with the schematic
# (blocks/comparator/xschem, blocks/cells/xschem).  w is the total width W of one device as in the
# schematic (the generator gets w/nf a finger).  Each input transistor is drawn as two parallel
# units: MNin/MPin give ONE unit; the dummies take the unit size.  Keys listed in LVT are drawn as
# sky130_fd_pr__pfet_01v8_lvt (see the comparator README).  The logic pFETs use L = 0.2 (off-state
# leakage at ff/85 C), as in blocks/cells/xschem.
# =====================================================================================
set SIZES {
    MNin    {w 5    l 1    nf 1}
    MNtail  {w 0.42 l 1    nf 1}
    MNlat   {w 2    l 1    nf 1}
    MNld    {w 1    l 0.5  nf 1}
    MNrst   {w 0.42 l 0.15 nf 1}
    MPin    {w 28   l 1    nf 4}
    MPtail  {w 0.42 l 1    nf 1}
    MPlat   {w 4    l 1    nf 1}
    MPld    {w 1    l 0.5  nf 1}
    MPrsto  {w 0.42 l 0.15 nf 1}
    MPrstd  {w 1    l 0.5  nf 1}
    INVn    {w 0.42 l 0.15 nf 1}
    INVp    {w 0.84 l 0.2  nf 1}
    NANDn   {w 0.84 l 0.15 nf 1}
    NANDp   {w 0.84 l 0.2  nf 1}
    NAND3n  {w 1.26 l 0.15 nf 1}
    NAND3p  {w 0.84 l 0.2  nf 1}
    NORn    {w 0.42 l 0.15 nf 1}
    NORp    {w 1.0  l 0.2  nf 1}
    CnA0    {w 1    l 0.18 nf 1}
    CnA1    {w 1    l 0.20 nf 1}
    CpA0    {w 1    l 0.185 nf 1}
    CpA1    {w 1    l 0.22 nf 1}
    CB      {w 1    l 0.15 nf 1}
    CA2     {w 1    l 0.15 nf 1}
    CA3     {w 2    l 0.15 nf 2}
    CA4     {w 4    l 0.15 nf 4}
    CA5     {w 8    l 0.15 nf 8}
}
set LVT {MPin MPlat}
# The trim capacitors' w above counts unit fingers: every finger is TRIM_FINGER_W wide (the drawn w is
# that many fingers times TRIM_FINGER_W).
set TRIM_FINGER_W 0.63
foreach k {CnA0 CnA1 CpA0 CpA1 CB CA2 CA3 CA4 CA5} {
    dict set SIZES $k w [expr {[dict get $SIZES $k w] * $TRIM_FINGER_W}]
}
# MNin/MPin: MN1A MN1B MN2A MN2B MND1 MND2 / MP1A ... MPD2     MNtail/MPtail: tail switches
# MNlat: MN3 MN4 (n, cross-coupled)   MNld: MN5 MN6 (p, cross-coupled)   MNrst: MN7..MN10 (p reset)
# MPlat: MP3 MP4 (p, cross-coupled)   MPld: MP5 MP6 (n, cross-coupled)
# MPrsto: MP7 MP8 (n, reset of op_p/op_n)   MPrstd: MP9 MP10 (n, reset of dp_p/dp_n)
# Cn*/Cp*/CB/CA*: trim MOS capacitors (trim_n: nfet, body VSS; trim_p: pfet, body VDD), gate on the
# integrating node, source and drain on a control line.

# =====================================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. layout_lib.tcl]

if {[catch {
    set top comparator_pair
    if {![info exists env(SP_OUT)] || $env(SP_OUT) eq ""} {error "layout error: SP_OUT is not set"}
    set outdir [file normalize $env(SP_OUT)]
    file mkdir $outdir
    cd $outdir
    set t_start [::tcl::clock::milliseconds]

    set sz [dict create {*}$SIZES]

    # -------------------------------------------------------------------------------------
    # Devices: name {type sizekey {d g s}}  (body: VSS for n, VDD for p)
    # -------------------------------------------------------------------------------------
    set DEVICES {
        MN1A    {n MNin   {dn_p inp  ntail}}
        MN1B    {n MNin   {dn_p inp  ntail}}
        MN2A    {n MNin   {dn_n inn  ntail}}
        MN2B    {n MNin   {dn_n inn  ntail}}
        MND1    {n MNin   {VSS  VSS  VSS}}
        MND2    {n MNin   {VSS  VSS  VSS}}
        MNtail  {n MNtail {ntail clkn VSS}}
        MN3     {n MNlat  {on_p on_n dn_p}}
        MN4     {n MNlat  {on_n on_p dn_n}}
        MN5     {p MNld   {on_p on_n VDD}}
        MN6     {p MNld   {on_n on_p VDD}}
        MN7     {p MNrst  {on_p clkn VDD}}
        MN8     {p MNrst  {on_n clkn VDD}}
        MN9     {p MNrst  {dn_p clkn VDD}}
        MN10    {p MNrst  {dn_n clkn VDD}}

        MP1A    {p MPin   {dp_p inp  ptail}}
        MP1B    {p MPin   {dp_p inp  ptail}}
        MP2A    {p MPin   {dp_n inn  ptail}}
        MP2B    {p MPin   {dp_n inn  ptail}}
        MPD1    {p MPin   {VDD  VDD  VDD}}
        MPD2    {p MPin   {VDD  VDD  VDD}}
        MPtail  {p MPtail {ptail clkpt VDD}}
        MP3     {p MPlat  {op_p op_n dp_p}}
        MP4     {p MPlat  {op_n op_p dp_n}}
        MP5     {n MPld   {op_p op_n VSS}}
        MP6     {n MPld   {op_n op_p VSS}}
        MP7     {n MPrsto {op_p clkpb VSS}}
        MP8     {n MPrsto {op_n clkpb VSS}}
        MP9     {n MPrstd {dp_p clkpb VSS}}
        MP10    {n MPrstd {dp_n clkpb VSS}}
    }
    # Trim capacitors (blocks/comparator/xschem/trim_n.sch, trim_p.sch): for bit i, A_i on X (the +
    # node) on control line t_i and on Y on tb_i; bits 0 and 1 also B_i, X on tb_i and Y on t_i.
    # Names: TN_/TP_ + the schematic's instance name.  tn_i/tp_i are the ports, tnb_i/tpb_i the
    # trim inverters' outputs.
    foreach {half type x y t tb} {TN n dn_p dn_n tn tnb  TP p dp_p dp_n tp tpb} {
        set lc [string tolower [string index $half 1]]
        for {set i 0} {$i < 6} {incr i} {
            set ka [expr {$i < 2 ? "C${lc}A$i" : "CA$i"}]
            lappend DEVICES ${half}_MA${i}X [list $type $ka [list $t$i $x $t$i]] \
                            ${half}_MA${i}Y [list $type $ka [list $tb$i $y $tb$i]]
            if {$i < 2} {
                lappend DEVICES ${half}_MB${i}X [list $type CB [list $tb$i $x $tb$i]] \
                                ${half}_MB${i}Y [list $type CB [list $t$i $y $t$i]]
            }
            lappend DEVICES ${half}_XI${i}_MN [list n INVn [list $tb$i $t$i VSS]] \
                            ${half}_XI${i}_MP [list p INVp [list $tb$i $t$i VDD]]
        }
    }
    # Logic gates, drawn from single transistors like blocks/cells/xschem/sp_inv, sp_nand2, sp_nand3,
    # sp_nor2:
    #   inv   Y=!A       : MN (Y A VSS)  MP (Y A VDD)
    #   nand2 Y=!(A.B)   : MNA (Y A nab) MNB (nab B VSS)  MPA (Y A VDD) MPB (Y B VDD)
    #   nand3 Y=!(A.B.C) : MNA (Y A na1) MNB (na1 B na2) MNC (na2 C VSS)  MPA MPB MPC (Y x VDD)
    #   nor2  Y=!(A+B)   : MNA (Y A VSS) MNB (Y B VSS)    MPB (nab B VDD) MPA (Y A nab)
    set GATES {
        XIselb   {inv   sel    {}     {}     selb}
        XNclkn   {nand2 clk    sel    {}     clknb}
        XIclkn   {inv   clknb  {}     {}     clkn}
        XNclkp   {nand2 clk    selb   {}     pgate}
        XIopn    {inv   op_n   {}     {}     op_nb}
        XIopp    {inv   op_p   {}     {}     op_pb}
        XNdone   {nor2  outp   outn   {}     doneb}
        XIdone   {inv   doneb  {}     {}     done}
        XIpen    {inv   pgate  {}     {}     pen}
        XNptail  {nand2 pen    doneb  {}     clkpt}
        XNoutp   {nand3 on_p   op_nb  holdpb outp}
        XNholdp  {nand2 outp   clk    {}     holdpb}
        XNoutn   {nand3 on_n   op_pb  holdnb outn}
        XNholdn  {nand2 outn   clk    {}     holdnb}
        XIdoneb2 {inv   done   {}     {}     doneb2}
        XNpreset {nand2 pen    doneb2 {}     clkpb}
    }
    foreach {g spec} $GATES {
        lassign $spec kind a b c y
        switch $kind {
            inv {
                lappend DEVICES ${g}_MN [list n INVn [list $y $a VSS]] ${g}_MP [list p INVp [list $y $a VDD]]
            }
            nand2 {
                lappend DEVICES ${g}_MNA [list n NANDn [list $y $a ${g}_nab]] \
                                ${g}_MNB [list n NANDn [list ${g}_nab $b VSS]] \
                                ${g}_MPA [list p NANDp [list $y $a VDD]] \
                                ${g}_MPB [list p NANDp [list $y $b VDD]]
            }
            nand3 {
                lappend DEVICES ${g}_MNA [list n NAND3n [list $y $a ${g}_na1]] \
                                ${g}_MNB [list n NAND3n [list ${g}_na1 $b ${g}_na2]] \
                                ${g}_MNC [list n NAND3n [list ${g}_na2 $c VSS]] \
                                ${g}_MPA [list p NAND3p [list $y $a VDD]] \
                                ${g}_MPB [list p NAND3p [list $y $b VDD]] \
                                ${g}_MPC [list p NAND3p [list $y $c VDD]]
            }
            nor2 {
                lappend DEVICES ${g}_MNA [list n NORn [list $y $a VSS]] \
                                ${g}_MNB [list n NORn [list $y $b VSS]] \
                                ${g}_MPB [list p NORp [list ${g}_nab $b VDD]] \
                                ${g}_MPA [list p NORp [list $y $a ${g}_nab]]
            }
        }
    }
    set devs [dict create]
    foreach {name spec} $DEVICES {
        lassign $spec type key nets
        set gen [expr {$type eq "n" ? "sky130::sky130_fd_pr__nfet_01v8" : "sky130::sky130_fd_pr__pfet_01v8"}]
        if {[lsearch -exact $LVT $key] >= 0} {
            if {$type ne "p"} {error "layout error: $name: only pFETs are drawn low-Vth"}
            append gen _lvt
        }
        dict set devs $name [dict create type $type gen $gen params [dict get $sz $key] nets $nets]
    }

    # -------------------------------------------------------------------------------------
    # Rows, bottom to top.  The anchored groups (CORE) of all rows are centred on one axis.
    # "~" mirrors a device (source/drain swap sides) for the right-hand member of a symmetric pair.
    # A trim row: each bit's X and Y capacitors mirror-symmetric about the axis, the largest next to
    # the axis.  The n half's X node (dn_p) is on the left, the p half's X node (dp_p) on the right.
    # -------------------------------------------------------------------------------------
    proc trim_core {half left right} {
        set order {MB0 MA0 MB1 MA1 MA2 MA3 MA4 MA5}
        set l {}; set r {}
        foreach d $order {lappend l ${half}_${d}$left}
        foreach d [lreverse $order] {lappend r ${half}_${d}$right}
        return [concat $l $r]
    }
    # The logic: one column a gate (its pFETs over its nFETs, in the same order, so each input's two
    # gate stubs meet in channel 4 at one x), left to right.  The output NAND3s sit either side of
    # XNdone on the axis, their input A (on_p / on_n) next to the axis, where the latch nodes' risers
    # come up: the latch nodes reach the logic with short tracks.  The right cluster (outn side)
    # mirrors the left one (outp side).
    set GATE_ORDER {
        XIselb XNclkn XIclkn
        XNholdp XIopn XNoutp<
        XNdone
        XNoutn>~ XIopp~ XNholdn~
        XIdone XIdoneb2 XNpreset XNptail XIpen XNclkp
    }
    # "<": devices in reverse order (input A last); "~": mirrored (devices reversed and flipped)
    set KIND [dict create]
    foreach {g spec} $GATES {dict set KIND $g [lindex $spec 0]}
    set LOGIC_N {}; set LOGIC_P {}
    foreach entry $GATE_ORDER {
        set g [string trimright $entry "<>~"]
        switch [dict get $KIND $g] {
            inv   {set ns {MN}; set ps {MP}}
            nand2 {set ns {MNA MNB}; set ps {MPA MPB}}
            nand3 {set ns {MNA MNB MNC}; set ps {MPA MPB MPC}}
            nor2  {set ns {MNA MNB}; set ps {MPA MPB}}
        }
        set f ""
        if {[string first "<" $entry] >= 0 || [string first "~" $entry] >= 0} {
            set ns [lreverse $ns]; set ps [lreverse $ps]
        }
        if {[string first "~" $entry] >= 0 || [string first "<" $entry] >= 0} {set f "~"}
        foreach d $ns {lappend LOGIC_N ${g}_$d$f}
        foreach d $ps {lappend LOGIC_P ${g}_$d$f}
    }
    set ROWS [list \
        [dict create type n gate up direct_tap 1 groups [list \
            {far_left  {TN_XI0_MN TN_XI2_MN TN_XI4_MN}} \
            [list CORE [trim_core TN X Y]] \
            {far_right {TN_XI5_MN TN_XI3_MN TN_XI1_MN}}]] \
        [dict create type n gate up direct_tap 1 groups {
            {CORE  {MND1 MN1A~ MN2A MN3 MNtail MN4~ MN2B~ MN1B MND2~}}}] \
        [dict create type p gate down direct_tap 1 groups {
            {far_left  {TN_XI0_MP TN_XI2_MP TN_XI4_MP}}
            {CORE  {MN9 MN7 MN5 MN6~ MN8~ MN10~}}
            {far_right {TN_XI5_MP TN_XI3_MP TN_XI1_MP}}}] \
        [dict create type p gate up direct_tap 1 groups [list [list CORE $LOGIC_P]]] \
        [dict create type n gate down direct_tap 1 groups [list [list CORE $LOGIC_N]]] \
        [dict create type n gate up direct_tap 1 groups {
            {far_left  {TP_XI0_MN TP_XI2_MN TP_XI4_MN}}
            {CORE  {MP10 MP8 MP6 MP5~ MP7~ MP9~}}
            {far_right {TP_XI5_MN TP_XI3_MN TP_XI1_MN}}}] \
        [dict create type p gate down direct_tap 1 groups {
            {CORE  {MPD1 MP1A~ MP2A~ MP4 _gap:1.58 MP3~ MP2B~ MP1B~ MPD2~}}
            {right {MPtail}}}] \
        [dict create type p gate down direct_tap 1 groups [list \
            {far_left  {TP_XI0_MP TP_XI2_MP TP_XI4_MP}} \
            [list CORE [trim_core TP Y X]] \
            {far_right {TP_XI5_MP TP_XI3_MP TP_XI1_MP}}]] \
    ]

    # Supplies leave at the bottom edge; every signal port is a pin on its met3 riser, where the
    # riser is (a riser run out to an edge would add its length to the net's load).
    # the trim control lines' risers beside their inverters, at the cell's edges, off the cores
    set RISER_NEAR {}
    foreach h {TN TP} t {tn tp} tb {tnb tpb} {
        for {set i 0} {$i < 6} {incr i} {lappend RISER_NEAR $t$i ${h}_XI${i}_MN $tb$i ${h}_XI${i}_MN}
    }
    set PORTS {
        {VDD  1  power  bottom}
        {VSS  2  ground bottom}
        {inp  3  signal inside}
        {inn  4  signal inside}
        {clk  5  signal inside}
        {sel  6  signal inside}
        {outp 7  signal inside}
        {outn 8  signal inside}
        {done 9  signal inside}
        {tn0  10 signal inside}
        {tn1  11 signal inside}
        {tn2  12 signal inside}
        {tn3  13 signal inside}
        {tn4  14 signal inside}
        {tn5  15 signal inside}
        {tp0  16 signal inside}
        {tp1  17 signal inside}
        {tp2  18 signal inside}
        {tp3  19 signal inside}
        {tp4  20 signal inside}
        {tp5  21 signal inside}
    }

    # -------------------------------------------------------------------------------------
    # Build
    # -------------------------------------------------------------------------------------
    splay::init $outdir
    cellname rename (UNNAMED) $top
    set stats [splay::build $top $devs $ROWS [dict create vdd VDD vss VSS ports $PORTS \
        outputs {outp outn done} \
        shield {0 - 1 VSS 2 VSS 3 VDD 4 - 5 VSS 6 VDD 7 VDD 8 -} \
        riser_x {VSS 0.35 VDD 1.05} \
        symspan_in {
            1 {ntail CORE}  2 {clkn CORE}  3 {clkn CORE}
            5 {clkpb CORE}  6 {clkpb CORE}  7 {ptail CORE}} \
        riser_near $RISER_NEAR \
        match {{inp inn} {on_p on_n} {dn_p dn_n} {op_p op_n} {dp_p dp_n}} \
        mirror {{dn_p dn_n CORE} {inp inn CORE} {on_p on_n CORE} {dp_n dp_p CORE} {op_n op_p CORE}
                {op_nb op_pb CORE} {outp outn CORE} {holdpb holdnb CORE}}]]
    splay::finish_probes

    splay::write_outputs $top $outdir
    set t_ms [expr {[::tcl::clock::milliseconds] - $t_start}]
    puts "comparator_pair: size [dict get $stats width] x [dict get $stats height] um,\
     [dict get $stats devices] devices, [dict get $stats tracks] tracks, [dict get $stats risers] risers,\
     channels {[dict get $stats channels]}, [expr {$t_ms / 1000.0}] s"
    if {[info exists env(SP_VERBOSE)]} {
        puts "row lengths: [dict get $stats rowlen]  row bases: [dict get $stats rowy]"
        dict for {c n} [dict get $stats chnets] {puts "channel $c: $n"}
    }
} err]} {
    if {![string match "layout error:*" $err]} {puts stderr $::errorInfo}
    puts stderr [expr {[string match "layout error:*" $err] ? $err : "layout error: $err"}]
    catch {splay::finish_probes}
    exit 1
}
quit -noprompt
