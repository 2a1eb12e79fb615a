# comparator_pair.tcl -- layout of the rail-to-rail clocked comparator pair (sky130A, Magic Tcl).
#
# Run (batch):
#   SP_OUT=<dir> SP_FAULT=<none|missize_input|short|open|spacing|poly_spacing|offgrid> \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#           blocks/comparator/layout/comparator_pair.tcl
# Writes <dir>/comparator_pair.mag (flat: the device subcells are flattened into it, see
# splay::write_outputs) and <dir>/comparator_pair.gds.
# Fault offgrid draws the clean layout: Magic cannot draw below the 5 nm grid (scalegrid is refused:
# "Grid scaling is finer than limit set by the process"), so slope_pair.signoff.layout plants it in
# the GDS after this script (see block.yaml).
#
# Every transistor comes from the kit generators (sky130_fd_pr__nfet_01v8 / pfet_01v8, and
# pfet_01v8_lvt for the pFET half's input units, dummies and latch pair MP3/MP4; no guard ring);
# placement, taps and routing are done by blocks/layout_lib.tcl (rows of devices, met1 stubs,
# met2 tracks in channels, met3 risers between channels).  Floor plan, bottom to top, every row
# centred on ONE axis (anchor CORE) shared by both halves:
#
#   channel 0  : sources/drains of row 0
#   row 0  (n) : XIselb_MN | nFET-half core MN3 MND1 MN1A~ MN2A MN2B~ MN1B MND2 MN4~ | MNtail~ and the
#                clock gating nFETs (XNclkn XIclkn XNclkp)
#   channel 1  : gates of rows 0 and 1  (inp, inn, on_p, on_n, clkn ...)
#   row 1  (p) : XNoutp XIopn | nFET-half loads MN9 MN7 MN5 MN6~ MN8~ MN10~ | XIopp XNoutn (mirrored),
#                then the clock gating and done pFETs and MPtail
#   channel 2  : sources/drains of rows 1 and 2
#   row 2  (n) : XNoutp XIopn | pFET-half loads MP10 MP8 MP6 MP5~ MP7~ MP9~ | XIopp XNoutn, done nFETs
#   channel 3  : gates of rows 2 and 3
#   row 3  (p) : pFET-half core  MP4 MPD1 MP1A~ MP2A~ MP2B~ MP1B~ MPD2 MP3~ (all pfet_01v8_lvt)
#   channel 4  : sources/drains of row 3
# Inputs, clock, select and supplies leave at the bottom edge on met3, outp/outn/done at the top.
#
# Symmetry (the extracted comparator's systematic offset follows every capacitance imbalance of the
# differential nodes): the left half holds on_p, op_n, dn_p, dp_n, op_nb, outp and the right half
# their mirror nets on_n, op_p, dn_n, dp_p, op_pb, outn.  The input pairs are common-centroid
# A B B A with a dummy at each end; the units are oriented so that every drain strip has the same
# neighbours (n: ntail | dn_p dn_n | ntail ..., p: all units with sources at both ends).  In every
# channel each differential pair has adjacent tracks of equal span between two supply shield tracks
# (S a b S), so both nets see the same neighbours and the same crossings; clocks, tails and supplies
# span symmetrically about the axis; the pairs' risers are mirrored, ptail's riser is on the axis,
# VDD/VSS risers sit at the left edge and done's beyond the right edge, and every other riser keeps
# 8 um off the axis (off the cores).

# =====================================================================================
# SIZES -- the one table of transistor sizes (um).  Keep in step with the schematic
# (blocks/comparator/xschem, blocks/cells/xschem).  w is the total width W of one device as in the
# schematic (the generator gets w/nf a finger; nf > 1 needs l >= 0.26).  Each input transistor is
# drawn as two parallel units: MNin/MPin give ONE unit; the dummies take the unit size.
# Keys listed in LVT are drawn as sky130_fd_pr__pfet_01v8_lvt (see the comparator README: the pFET
# half needs the low-Vth pair to reach mid-rail at ss/-40 C/1.62 V, and a low-Vth latch pair so the
# input pair stays in saturation until MP3/MP4 turn on).  The logic pFETs use L = 0.2 (off-state
# leakage at ff/85 C), as in blocks/cells/xschem.
# =====================================================================================
set SIZES {
    MNin    {w 5    l 1    nf 1}
    MNtail  {w 0.42 l 1    nf 1}
    MNlat   {w 2    l 1    nf 1}
    MNld    {w 1    l 0.5  nf 1}
    MNrst   {w 0.42 l 0.15 nf 1}
    MPin    {w 35   l 1    nf 4}
    MPtail  {w 0.42 l 1    nf 1}
    MPlat   {w 4    l 1    nf 1}
    MPld    {w 1    l 0.5  nf 1}
    MPrsto  {w 0.42 l 0.15 nf 1}
    MPrstd  {w 1    l 0.5  nf 1}
    INVn    {w 0.42 l 0.15 nf 1}
    INVp    {w 0.84 l 0.2  nf 1}
    NANDn   {w 0.84 l 0.15 nf 1}
    NANDp   {w 0.84 l 0.2  nf 1}
    NORn    {w 0.42 l 0.15 nf 1}
    NORp    {w 1.0  l 0.2  nf 1}
}
set LVT {MPin MPlat}
# MNin/MPin: MN1A MN1B MN2A MN2B MND1 MND2 / MP1A ... MPD2     MNtail/MPtail: tail switches
# MNlat: MN3 MN4 (n, cross-coupled)   MNld: MN5 MN6 (p, cross-coupled)   MNrst: MN7..MN10 (p reset)
# MPlat: MP3 MP4 (p, cross-coupled)   MPld: MP5 MP6 (n, cross-coupled)
# MPrsto: MP7 MP8 (n, reset of op_p/op_n)   MPrstd: MP9 MP10 (n, reset of dp_p/dp_n)

# =====================================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. layout_lib.tcl]

if {[catch {
    set top comparator_pair
    if {![info exists env(SP_OUT)] || $env(SP_OUT) eq ""} {error "layout error: SP_OUT is not set"}
    set outdir [file normalize $env(SP_OUT)]
    set fault none
    if {[info exists env(SP_FAULT)] && $env(SP_FAULT) ne ""} {set fault $env(SP_FAULT)}
    set known_faults {none missize_input short open spacing poly_spacing offgrid}
    if {[lsearch -exact $known_faults $fault] < 0} {
        error "layout error: SP_FAULT=$fault is not one of $known_faults"
    }
    file mkdir $outdir
    cd $outdir
    set t_start [::tcl::clock::milliseconds]

    # missize_input fault: the nFET input units (not the dummies) are drawn 0.5 um wider.
    set sz [dict create {*}$SIZES]
    if {$fault eq "missize_input"} {
        dict set sz MNinF [dict merge [dict get $sz MNin] [list w [expr {[dict get $sz MNin w] + 0.5}]]]
    } else {
        dict set sz MNinF [dict get $sz MNin]
    }

    # -------------------------------------------------------------------------------------
    # Devices: name {type sizekey {d g s}}  (body: VSS for n, VDD for p)
    # -------------------------------------------------------------------------------------
    set DEVICES {
        MN1A    {n MNinF  {dn_p inp  ntail}}
        MN1B    {n MNinF  {dn_p inp  ntail}}
        MN2A    {n MNinF  {dn_n inn  ntail}}
        MN2B    {n MNinF  {dn_n inn  ntail}}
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
        MPtail  {p MPtail {ptail clkpb VDD}}
        MP3     {p MPlat  {op_p op_n dp_p}}
        MP4     {p MPlat  {op_n op_p dp_n}}
        MP5     {n MPld   {op_p op_n VSS}}
        MP6     {n MPld   {op_n op_p VSS}}
        MP7     {n MPrsto {op_p clkpb VSS}}
        MP8     {n MPrsto {op_n clkpb VSS}}
        MP9     {n MPrstd {dp_p clkpb VSS}}
        MP10    {n MPrstd {dp_n clkpb VSS}}
    }
    # Logic gates, drawn from single transistors like blocks/cells/xschem/sp_inv, sp_nand2, sp_nor2:
    #   inv   Y=!A       : MN (Y A VSS)  MP (Y A VDD)
    #   nand2 Y=!(A.B)   : MNA (Y A nab) MNB (nab B VSS)  MPA (Y A VDD) MPB (Y B VDD)
    #   nor2  Y=!(A+B)   : MNA (Y A VSS) MNB (Y B VSS)    MPB (nab B VDD) MPA (Y A nab)
    set GATES {
        XIselb {inv   sel    {}    selb}
        XNclkn {nand2 clk    sel   clknb}
        XIclkn {inv   clknb  {}    clkn}
        XNclkp {nand2 clk    selb  clkpb}
        XIopn  {inv   op_n   {}    op_nb}
        XIopp  {inv   op_p   {}    op_pb}
        XNoutp {nand2 on_p   op_nb outp}
        XNoutn {nand2 on_n   op_pb outn}
        XNdone {nor2  outp   outn  doneb}
        XIdone {inv   doneb  {}    done}
    }
    foreach {g spec} $GATES {
        lassign $spec kind a b y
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
        if {[lsearch -exact $LVT [string trimright $key F]] >= 0} {
            if {$type ne "p"} {error "layout error: $name: only pFETs are drawn low-Vth"}
            append gen _lvt
        }
        dict set devs $name [dict create type $type gen $gen params [dict get $sz $key] nets $nets]
    }

    # -------------------------------------------------------------------------------------
    # Rows, bottom to top.  The anchored groups (CORE) of all rows are centred on one axis.
    # "~" mirrors a device (source/drain swap sides) for the right-hand member of a symmetric pair.
    # -------------------------------------------------------------------------------------
    set ROWS [list \
        [dict create type n gate up groups {
            {left  {XIselb_MN}}
            {CORE  {MN3 MND1 MN1A~ MN2A MN2B~ MN1B MND2 MN4~}}
            {right {MNtail~ XNclkn_MNA XNclkn_MNB XIclkn_MN XNclkp_MNA XNclkp_MNB}}}] \
        [dict create type p gate down groups {
            {left  {XNoutp_MPB XNoutp_MPA XIopn_MP}}
            {CORE  {MN9 MN7 MN5 MN6~ MN8~ MN10~}}
            {right {XIopp_MP~ XNoutn_MPA~ XNoutn_MPB~}}
            {right {XIselb_MP XNclkn_MPA XNclkn_MPB XIclkn_MP XNclkp_MPA XNclkp_MPB
                    XNdone_MPB XNdone_MPA XIdone_MP MPtail}}}] \
        [dict create type n gate up groups {
            {left  {XNoutp_MNA XNoutp_MNB XIopn_MN}}
            {CORE  {MP10 MP8 MP6 MP5~ MP7~ MP9~}}
            {right {XIopp_MN~ XNoutn_MNB~ XNoutn_MNA~}}
            {right {XNdone_MNA XNdone_MNB XIdone_MN}}}] \
        [dict create type p gate down groups {
            {CORE  {MP4 MPD1 MP1A~ MP2A~ MP2B~ MP1B~ MPD2 MP3~}}}] \
    ]

    set PORTS {
        {VDD  1 power  bottom}
        {VSS  2 ground bottom}
        {inp  3 signal bottom}
        {inn  4 signal bottom}
        {clk  5 signal bottom}
        {sel  6 signal bottom}
        {outp 7 signal top}
        {outn 8 signal top}
        {done 9 signal top}
    }

    # -------------------------------------------------------------------------------------
    # Build
    # -------------------------------------------------------------------------------------
    splay::init $outdir
    set bfault [expr {$fault in {missize_input offgrid} ? "none" : $fault}]
    cellname rename (UNNAMED) $top
    set stats [splay::build $top $devs $ROWS [dict create vdd VDD vss VSS ports $PORTS \
        outputs {outp outn done} fault $bfault \
        fault_short {{outp outn} {on_p on_n} {op_p op_n} {* *}} \
        fault_open {outp sd} \
        fault_poly MN3 \
        match {{inp inn} {on_p on_n} {dn_p dn_n} {op_p op_n} {dp_p dp_n} {outp outn} {op_nb op_pb}} \
        shield {0 VSS 1 VSS 2 VDD 3 VDD 4 VDD} \
        riser_x {VSS 0.35 VDD 1.05 ptail axis:CORE done right} \
        keepout {CORE 8.0} \
        symspan {clkn CORE clkpb CORE ntail CORE ptail CORE inp CORE inn CORE on_p CORE on_n CORE
                 dn_p CORE dn_n CORE op_p CORE op_n CORE dp_p CORE dp_n CORE op_nb CORE op_pb CORE
                 outp CORE outn CORE VDD CORE VSS CORE} \
        mirror {{dn_p dn_n CORE} {inp inn CORE} {on_p on_n CORE} {dp_n dp_p CORE} {op_n op_p CORE}
                {op_nb op_pb CORE} {outp outn CORE}}]]
    splay::finish_probes

    splay::write_outputs $top $outdir
    set t_ms [expr {[::tcl::clock::milliseconds] - $t_start}]
    puts "comparator_pair: fault=$fault size [dict get $stats width] x [dict get $stats height] um,\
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
