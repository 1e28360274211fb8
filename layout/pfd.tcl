# pfd: the phase detector's layout, drawn from the kit's Magic PCells.
# run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pfd.tcl
# writes build/layout/pfd.mag (with its device subcells) and build/layout/pfd.gds.
#
# floorplan: two standard-cell-like rows sharing one VSS rail in the middle.
# each row has NMOS next to the shared VSS rail, a routing channel, and PMOS in
# an n-well by its own VREG rail at the outer edge. The top row holds the REF
# path, the bottom row its mirror image (DIV path), column for column at the
# same x, so the two edge pulses see the same devices and the same wires.
# wiring: Metal1 inside devices and rails, Metal2 vertical in each column,
# Metal3 horizontal tracks, Metal4 for the few nets that cross between rows.
# every track below is assigned by hand (net, track, pins).

set errors 0
proc fail {msg} { global errors; incr errors; puts stderr "pfd.tcl ERROR: $msg" }
set XW 0.145  ;# west end of the input tracks (their Metal3 starts at x = 0)

# ---------------------------------------------------------------- geometry
# row-local y (um): 0 is the shared VSS rail's centre, y grows toward VREG.
set yNt   2.55       ;# top edge of every NMOS diffusion (aligned: gate pads on one line);
                     ;# the widest (2 um) then ends 0.4 um from the substrate tap (pSD.j)
set TP    0.42       ;# Metal3 track pitch
set NCH   7          ;# channel tracks c0..c6
set yC0   [expr {$yNt + 0.65}]               ;# first channel track, clear of the NMOS gate vias
set yPb   [expr {$yC0 + $NCH*$TP + 0.22}]    ;# bottom edge of every PMOS diffusion
set yV    [expr {$yPb + 2.81}]               ;# VREG rail centre: widest PMOS (2 um), p0/p1, tap
set yTop  [expr {$yV + 0.70}]                ;# outer edge of the row (n-well edge)
set Y0    $yTop      ;# global y of the VSS rail centre: the bottom row starts at y = 0
set GAP   0.30       ;# diffusion gap between columns
# channel tracks c0.. above the NMOS gate line; outer tracks n0/n1 under the
# narrow NMOS (transmission-gate gates), p0/p1 above the narrow PMOS
proc trackY {t} {
    global TP yC0 yNt yPb
    set k [string range $t 1 end]
    switch [string index $t 0] {
        c { return [expr {$yC0 + $k*$TP}] }
        n { return [expr {$yNt - 1.05 - $k*$TP}] }
        p { return [expr {$yPb + 1.06 + $k*$TP}] }
    }
    fail "unknown track $t"; return 0
}

proc f {v} { return [format %.3f [expr {round($v/0.005)*0.005}]] }
# global y of a row-local y
proc gy {row y} { global Y0; if {$row eq "T"} { return [expr {$Y0+$y}] } { return [expr {$Y0-$y}] } }
# paint a rectangle given in row-local coordinates
proc rr {row layer x1 y1 x2 y2} {
    set a [gy $row $y1]; set b [gy $row $y2]
    if {$a > $b} { set t $a; set a $b; set b $t }
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    box values [f $x1]um [f $a]um [f $x2]um [f $b]um
    paint $layer
}
# vias (0.2 um squares as the kit's via procs draw them) with their metal pads;
# dir v: lower metal pad long in y, h: long in x
proc via1 {row x y {dir v}} {
    rr $row via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    if {$dir eq "v"} {
        rr $row m1 [expr {$x-0.105}] [expr {$y-0.15}] [expr {$x+0.105}] [expr {$y+0.15}]
    } elseif {$dir eq "vn"} {
        # on an NMOS stripe: as wide as the stripe, longer away from the
        # channel (Metal1 minimum area on a 0.3 um device)
        rr $row m1 [expr {$x-0.13}] [expr {$y-0.21}] [expr {$x+0.13}] [expr {$y+0.15}]
    } elseif {$dir eq "vp"} {
        rr $row m1 [expr {$x-0.13}] [expr {$y-0.15}] [expr {$x+0.13}] [expr {$y+0.21}]
    } elseif {$dir eq "w"} {
        # wide pad: an outer gate contact alone would be under Metal1's minimum area
        rr $row m1 [expr {$x-0.25}] [expr {$y-0.105}] [expr {$x+0.25}] [expr {$y+0.105}]
    } else {
        rr $row m1 [expr {$x-0.2}] [expr {$y-0.105}] [expr {$x+0.2}] [expr {$y+0.105}]
    }
    rr $row m2 [expr {$x-0.1}] [expr {$y-0.145}] [expr {$x+0.1}] [expr {$y+0.145}]
}
proc via2 {row x y} {
    rr $row via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    rr $row m2 [expr {$x-0.1}] [expr {$y-0.145}] [expr {$x+0.1}] [expr {$y+0.145}]
    rr $row m3 [expr {$x-0.145}] [expr {$y-0.1}] [expr {$x+0.145}] [expr {$y+0.1}]
}
proc via3 {row x y} {
    rr $row via3 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    rr $row m3 [expr {$x-0.145}] [expr {$y-0.1}] [expr {$x+0.145}] [expr {$y+0.1}]
    rr $row m4 [expr {$x-0.1}] [expr {$y-0.145}] [expr {$x+0.1}] [expr {$y+0.145}]
}

# ---------------------------------------------------------------- devices
# one PCell per distinct size, cached. Channel columns have the NMOS gate
# contact on top and the PMOS one below (both facing the channel); the
# transmission gates have them on the outer sides, so that the channel is
# left to their two signal terminals.
array set cellcache {}
proc devcell {type w l nf topc botc} {
    global cellcache
    set key "$type/$w/$l/$nf/$topc/$botc"
    if {![info exists cellcache($key)]} {
        set cg [expr {$nf > 1 ? 1 : 0}]
        set cellcache($key) [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf \
            topc $topc botc $botc conn_gates $cg viasrc 0 viadrn 0 viagate 0 guard 0]
    }
    return $cellcache($key)
}

# a table: one entry a line, lines starting with # are comments
proc table {text} {
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend rows [lindex $line 0]
    }
    return $rows
}
# column table: the placement. Each column is one NMOS below one PMOS.
#   name kind flip {N: inst w_total l nf drain gate source} {P: ...}
#   kind g: gates in the channel; t: transmission gate (gates outside);
#   flip 1: drawn mirrored left-right (drain on the east side).
# w in this table is the total width, as in blocks/pfd.spice; the PCell gets
# w/nf per finger.
set col(T) [table {
    # REF input buffer, at the west edge where REF enters
    {RI1 g 0 {XMRI1N 0.5 0.13 1 REFB REF VSS}  {XMRI1P 1 0.13 1 REFB REF VREG}}
    {RI2 g 0 {XMRI2N 1 0.13 1 REFI REFB VSS}   {XMRI2P 2 0.13 1 REFI REFB VREG}}
    # REF delay chain and pulse NAND: the DIV ones are their mirror image
    # in the bottom row (same x, same tracks), so both pulses match
    {RD1 g 0 {XMRD1N 0.5 0.18 1 RD1 REFI VSS}  {XMRD1P 1 0.18 1 RD1 REFI VREG}}
    {RD2 g 0 {XMRD2N 0.5 0.18 1 RD2 RD1 VSS}   {XMRD2P 1 0.18 1 RD2 RD1 VREG}}
    {RD3 g 0 {XMRD3N 0.5 0.18 1 RD3 RD2 VSS}   {XMRD3P 1 0.18 1 RD3 RD2 VREG}}
    {RPA g 0 {XMRPN1 1 0.13 1 SB REFI RPX}     {XMRPP1 1 0.13 1 SB REFI VREG}}
    {RPB g 0 {XMRPN2 1 0.13 1 RPX RD3 VSS}     {XMRPP2 1 0.13 1 SB RD3 VREG}}
    # set inverter and the latch's set-side pull devices, over their
    # reset-side mirror (XMRI*, XMRN, XMRP) in the bottom row
    {SI  g 0 {XMSIN 1 0.13 1 S SB VSS}         {XMSIP 2 0.13 1 S SB VREG}}
    {LS  g 0 {XMSN 1.5 0.13 1 QB S VSS}        {XMSP 2 0.13 1 Q SB VREG}}
    # keeper, over its twin K2: Q and QB cross between the rows here
    {K1  g 0 {XMK1N 0.3 0.13 1 Q QB VSS}       {XMK1P 0.5 0.13 1 Q QB VREG}}
    # toggle clock gate in the REF row, next to REFI's track
    {CGA g 0 {XMCGN1 1 0.13 1 CKB REFI CGX}    {XMCGP1 1 0.13 1 CKB REFI VREG}}
    {CGB g 0 {XMCGN2 1 0.13 1 CGX SRI VSS}     {XMCGP2 1 0.13 1 CKB SRI VREG}}
    {CKI g 0 {XMCKN 0.5 0.13 1 CK CKB VSS}     {XMCKP 1 0.13 1 CK CKB VREG}}
    # REF/2 toggle flop: transmission gates in pairs sharing their node
    # (T2 and T4 flipped), each next to the inverter they feed
    {T1  t 0 {XMT1N 0.3 0.13 1 F3 CKB F1}      {XMT1P 0.3 0.13 1 F3 CK F1}}
    {T2  t 1 {XMT2N 0.3 0.13 1 F2B CK F1}      {XMT2P 0.3 0.13 1 F2B CKB F1}}
    {F2  g 0 {XMF2N 0.3 0.13 1 F2 F1 VSS}      {XMF2P 0.6 0.13 1 F2 F1 VREG}}
    {F2B g 0 {XMF2BN 0.3 0.13 1 F2B F2 VSS}    {XMF2BP 0.6 0.13 1 F2B F2 VREG}}
    {T3  t 0 {XMT3N 0.3 0.13 1 F2 CK F3}       {XMT3P 0.3 0.13 1 F2 CKB F3}}
    {T4  t 1 {XMT4N 0.3 0.13 1 F4B CKB F3}     {XMT4P 0.3 0.13 1 F4B CK F3}}
    {F4  g 0 {XMF4N 0.3 0.13 1 T F3 VSS}       {XMF4P 0.6 0.13 1 T F3 VREG}}
    {F4B g 0 {XMF4BN 0.3 0.13 1 F4B T VSS}     {XMF4BP 0.6 0.13 1 F4B T VREG}}
    # UP driver at the east edge, the edge facing the loop filter; 2 um
    # fingers keep it within the row's height (4 and 10 fingers)
    {O2  g 0 {XMO2N 8 0.13 4 UP MD VSS}        {XMO2P 20 0.13 10 UP MD VREG}}
}]
set col(B) [table {
    # DIV input buffer, delay chain and pulse NAND: mirror of the REF row
    {DI1 g 0 {XMDI1N 0.5 0.13 1 DIVB DIV VSS}  {XMDI1P 1 0.13 1 DIVB DIV VREG}}
    {DI2 g 0 {XMDI2N 1 0.13 1 DIVI DIVB VSS}   {XMDI2P 2 0.13 1 DIVI DIVB VREG}}
    {DD1 g 0 {XMDD1N 0.5 0.18 1 DD1 DIVI VSS}  {XMDD1P 1 0.18 1 DD1 DIVI VREG}}
    {DD2 g 0 {XMDD2N 0.5 0.18 1 DD2 DD1 VSS}   {XMDD2P 1 0.18 1 DD2 DD1 VREG}}
    {DD3 g 0 {XMDD3N 0.5 0.18 1 DD3 DD2 VSS}   {XMDD3P 1 0.18 1 DD3 DD2 VREG}}
    {DPA g 0 {XMDPN1 1 0.13 1 RB DIVI DPX}     {XMDPP1 1 0.13 1 RB DIVI VREG}}
    {DPB g 0 {XMDPN2 1 0.13 1 DPX DD3 VSS}     {XMDPP2 1 0.13 1 RB DD3 VREG}}
    # reset inverter and reset-side pull devices: mirror of SI and LS
    {RI  g 0 {XMRIN 1 0.13 1 R RB VSS}         {XMRIP 2 0.13 1 R RB VREG}}
    {LR  g 0 {XMRN 1.5 0.13 1 Q R VSS}         {XMRP 2 0.13 1 QB RB VREG}}
    # keeper twin of K1, then the latch's output buffer on QB
    {K2  g 0 {XMK2N 0.3 0.13 1 QB Q VSS}       {XMK2P 0.5 0.13 1 QB Q VREG}}
    {LI  g 0 {XMLIN 1 0.13 1 QI QB VSS}        {XMLIP 2 0.13 1 QI QB VREG}}
    # SEARCH buffer: SEARCH enters from the south edge right here, so its
    # wire stays off the DIV path
    {SI1 g 0 {XMSI1N 0.5 0.13 1 SRB SEARCH VSS} {XMSI1P 1 0.13 1 SRB SEARCH VREG}}
    {SI2 g 0 {XMSI2N 0.5 0.13 1 SRI SRB VSS}   {XMSI2P 1 0.13 1 SRI SRB VREG}}
    # mux: two NANDs then the output NAND, in signal order toward the driver
    {MAA g 0 {XMMAN1 2 0.13 1 MA QI MAX}       {XMMAP1 2 0.13 1 MA QI VREG}}
    {MAB g 0 {XMMAN2 2 0.13 1 MAX SRB VSS}     {XMMAP2 2 0.13 1 MA SRB VREG}}
    {MBA g 0 {XMMBN1 2 0.13 1 MB T MBX}        {XMMBP1 2 0.13 1 MB T VREG}}
    {MBB g 0 {XMMBN2 2 0.13 1 MBX SRI VSS}     {XMMBP2 2 0.13 1 MB SRI VREG}}
    {MOA g 0 {XMMON1 2 0.13 1 M MA MOX}        {XMMOP1 2 0.13 1 M MA VREG}}
    {MOB g 0 {XMMON2 2 0.13 1 MOX MB VSS}      {XMMOP2 2 0.13 1 M MB VREG}}
    # pre-driver at the east edge, under the driver it feeds
    {O1  g 0 {XMO1N 4 0.13 2 MD M VSS}         {XMO1P 9 0.13 5 MD M VREG}}
}]

# place one row; records per column its x, stripe positions and sizes
set X0 1.30   ;# west edge of the first column's diffusion
proc place_row {row} {
    global col X0 GAP yNt yPb geo
    set x $X0
    foreach c $col($row) {
        lassign $c name kind flip nspec pspec
        set nl [lindex $nspec 2]; set nnf [lindex $nspec 3]
        set pl [lindex $pspec 2]; set pnf [lindex $pspec 3]
        # finger pitch and the diffusion's width, as the PCell draws them
        set wN [expr {($nnf-1)*($nl+0.38) + $nl + 0.68}]
        set wP [expr {($pnf-1)*($pl+0.38) + $pl + 0.68}]
        set width [expr {max($wN,$wP)}]
        # both arrays start at the same x, so their first stripes line up
        set left [expr {$x}]
        set sgn [expr {$flip ? -1 : 1}]
        set geo($row,$name,kind) $kind
        set geo($row,$name,flip) $flip
        foreach side {n p} spec [list $nspec $pspec] wd [list $wN $wP] {
            lassign $spec inst wt l nf d g s
            set w [expr {$wt/double($nf)}]
            if {$kind eq "t"} {
                set topc [expr {$side eq "p"}]
            } else {
                set topc [expr {$side eq "n"}]
            }
            set botc [expr {1-$topc}]
            set type [expr {$side eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
            set cell [devcell $type [f $w] $l $nf $topc $botc]
            set cx [expr {$left + $wd/2.0}]
            # diffusion centre (row-local) and the PCell origin's offset
            if {$side eq "n"} { set yc [expr {$yNt - $w/2.0}] } { set yc [expr {$yPb + $w/2.0}] }
            set off [expr {$topc ? 0.095 : -0.095}]
            set orient [expr {$row eq "T" ? ($flip ? "h" : "0") : ($flip ? "180" : "v")}]
            getcell $cell $orient child 0 0 parent [f $cx]um [f [gy $row [expr {$yc+$off}]]]um
            identify $inst
            set pitch [expr {$l + 0.38}]
            # stripes k=0..nf from west to east; k even is the drain (PCell order),
            # mirrored when the column is flipped
            set stripes {}
            for {set k 0} {$k <= $nf} {incr k} {
                lappend stripes [expr {$cx + $sgn*($k - $nf/2.0)*$pitch}]
            }
            set geo($row,$name,$side,x) $cx
            set geo($row,$name,$side,w) $w
            set geo($row,$name,$side,l) $l
            set geo($row,$name,$side,nf) $nf
            set geo($row,$name,$side,stripes) $stripes
            set geo($row,$name,$side,nets) [list $d $g $s]
        }
        set geo($row,$name,x) [expr {$left + $width/2.0}]
        set x [expr {$left + $width + $GAP}]
    }
    set geo($row,xend) [expr {$x - $GAP}]
}

# ---------------------------------------------------------------- pins
# A pin is COL.TERM with TERM nd ng ns pd pg ps. It returns {x y dir} lists:
# where its Metal2 starts (a via1 is drawn there once).
proc pinpts {row pin} {
    global geo yNt yPb
    lassign [split $pin .] name term
    set side [string index $term 0]
    set t [string index $term 1]
    set kind $geo($row,$name,kind)
    set flip $geo($row,$name,flip)
    set w $geo($row,$name,$side,w)
    set l $geo($row,$name,$side,l)
    set st $geo($row,$name,$side,stripes)
    set sgn [expr {$flip ? -1 : 1}]
    set pts {}
    if {$t eq "g"} {
        if {$kind eq "t"} {
            # outer gate contact, via right on it
            set x $geo($row,$name,$side,x)
            if {$side eq "n"} { set y [expr {$yNt - $w - 0.22}] } { set y [expr {$yPb + $w + 0.22}] }
            lappend pts [list $x $y w]
            return $pts
        } else {
            # channel-side gate contact; the via sits toward the source side,
            # clear of the drain's Metal2 line (on the first source stripe for
            # a multi-finger device)
            if {[llength $st] > 2} {
                set x [lindex $st 1]
            } else {
                set x [expr {$geo($row,$name,$side,x) + $sgn*0.16}]
            }
            if {$side eq "n"} { set y [expr {$yNt + 0.22}] } { set y [expr {$yPb - 0.22}] }
        }
        lappend pts [list $x $y h]
    } else {
        # drain = even stripes, source = odd
        set par [expr {$t eq "d" ? 0 : 1}]
        set dy [expr {$kind eq "t" ? 0.0 : 0.215}]
        if {$side eq "n"} { set y [expr {$yNt - $dy}] } { set y [expr {$yPb + $dy}] }
        for {set k $par} {$k < [llength $st]} {incr k 2} {
            lappend pts [list [lindex $st $k] $y v$side]
        }
    }
    return $pts
}

array set via1done {}
proc pinvia {row x y dir} {
    global via1done
    set key "$row/[f $x]/[f $y]"
    if {![info exists via1done($key)]} { set via1done($key) 1; via1 $row $x $y $dir }
}
# Metal2 from a pin's via to a track (at least 0.8 um long: Metal2 minimum area)
proc m2line {row x y1 y2} {
    if {abs($y2-$y1) < 0.52} {
        if {$y2 >= $y1} { set y2 [expr {$y1+0.52}] } { set y2 [expr {$y1-0.52}] }
    }
    rr $row m2 [expr {$x-0.1}] [expr {min($y1,$y2)-0.145}] [expr {$x+0.1}] [expr {max($y1,$y2)+0.145}]
}

# route: one net on one Metal3 track. Pins: COL.TERM, W (west edge),
# E (east edge), J=<x> (a Metal4 jump to the other row lands here).
array set spans {}
proc route {row net track pins} {
    global XW geo spans
    set yt [trackY $track]
    set xs {}
    foreach p $pins {
        if {$p eq "W"} { lappend xs $XW; continue }
        if {$p eq "E"} { lappend xs [expr {$geo(xe) - 0.145}]; continue }
        if {[string match J=* $p]} {
            set x [string range $p 2 end]
            lappend xs $x
            via3 $row $x $yt
            continue
        }
        foreach pt [pinpts $row $p] {
            lassign $pt x y dir
            pinvia $row $x $y $dir
            m2line $row $x $y $yt
            via2 $row $x $yt
            lappend xs $x
        }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.145}]
    # Metal3 minimum area
    if {$x2 - $x1 < 0.75} { set x2 [expr {$x1 + 0.75}] }
    # hand-assigned tracks must not overlap: check
    foreach {k v} [array get spans "$row,$track,*"] {
        lassign $v a b n
        if {$x1 < $b + 0.21 && $a < $x2 + 0.21} { fail "track $row/$track: $net overlaps $n" }
    }
    set spans($row,$track,$net) [list $x1 $x2 $net]
    rr $row m3 $x1 [expr {$yt-0.1}] $x2 [expr {$yt+0.1}]
}
# link: a Metal2 line between pins in one column (no track)
proc link {row pins} {
    set ys {}
    foreach p $pins {
        foreach pt [pinpts $row $p] { lassign $pt x y dir; pinvia $row $x $y $dir; lappend ys $y }
    }
    rr $row m2 [expr {$x-0.1}] [expr {[tcl::mathfunc::min {*}$ys]-0.145}] [expr {$x+0.1}] [expr {[tcl::mathfunc::max {*}$ys]+0.145}]
}
# strap: Metal1 between two adjacent stripes of one net (a series node)
proc strap {row a b} {
    global geo yNt yPb
    lassign [split $a .] ca ta
    lassign [split $b .] cb tb
    set side [string index $ta 0]
    set xa [lindex [lindex [pinpts $row $a] 0] 0]
    set xb [lindex [lindex [pinpts $row $b] 0] 0]
    set w [expr {min($geo($row,$ca,$side,w), $geo($row,$cb,$side,w))}]
    if {$side eq "n"} { set y1 [expr {$yNt - $w + 0.07}]; set y2 [expr {$yNt - 0.07}] } \
    else              { set y1 [expr {$yPb + 0.07}]; set y2 [expr {$yPb + $w - 0.07}] }
    rr $row m1 [expr {min($xa,$xb)}] $y1 [expr {max($xa,$xb)}] $y2
}
# rails: every source on VSS or VREG gets Metal1 down (up) to its rail
proc rail_taps {row} {
    global col geo yNt yPb yV
    foreach c $col($row) {
        set name [lindex $c 0]
        foreach side {n p} {
            lassign $geo($row,$name,$side,nets) d g s
            set w $geo($row,$name,$side,w)
            foreach k {d s} net [list $d $s] {
                if {$net ne "VSS" && $net ne "VREG"} continue
                set st $geo($row,$name,$side,stripes)
                set par [expr {$k eq "d" ? 0 : 1}]
                for {set i $par} {$i < [llength $st]} {incr i 2} {
                    set x [lindex $st $i]
                    if {$side eq "n"} {
                        rr $row m1 [expr {$x-0.13}] 0 [expr {$x+0.13}] [expr {$yNt - $w + 0.07}]
                    } else {
                        rr $row m1 [expr {$x-0.13}] [expr {$yPb + $w - 0.07}] [expr {$x+0.13}] $yV
                    }
                }
            }
        }
    }
}

# ---------------------------------------------------------------- build
proc build {} {
    global geo col yV Y0 XW errors yPb yTop
    load pfd -force
    box values 0 0 0 0
    place_row T
    place_row B
    set geo(xe) [expr {max($geo(T,xend), $geo(B,xend)) + 1.0}]
    set XE $geo(xe)
    load pfd

    # rails, substrate and well taps, wells (row-local, both rows)
    foreach row {T B} {
        # the shared VSS rail with a substrate tap under it, the length of the block
        rr $row m1 0 0 $XE 0.40
        rr $row psd 0.30 -0.15 [expr {$XE-0.30}] 0.15
        rr $row psc 0.40 -0.08 [expr {$XE-0.40}] 0.08
        # VREG rail with its n-well tap; the n-well covers the PMOS and the tap
        rr $row nwell 0 [expr {$yPb-0.54}] $XE $yTop
        rr $row m1 0 [expr {$yV-0.40}] $XE [expr {$yV+0.40}]
        rr $row nsd 0.30 [expr {$yV-0.15}] [expr {$XE-0.30}] [expr {$yV+0.15}]
        rr $row nsc 0.40 [expr {$yV-0.08}] [expr {$XE-0.40}] [expr {$yV+0.08}]
        rail_taps $row
    }
    # the two VREG rails joined on Metal2 at both ends (crossing the VSS rail)
    foreach x [list 0.35 [expr {$XE-0.35}]] {
        foreach row {T B} { via1 $row $x [expr {$yV+0.21}] v; via1 $row $x [expr {$yV-0.21}] v }
        box values [f [expr {$x-0.1}]]um [f [gy B [expr {$yV+0.36}]]]um [f [expr {$x+0.1}]]um [f [gy T [expr {$yV+0.36}]]]um
        paint m2
    }

    # jump positions (Metal4 between the rows), on columns drawn at the same
    # x in both rows: the latch's Q and QB at the keepers (K1 over K2), SRI
    # at the search buffer's output, T at the toggle flop's output, MD from
    # the pre-driver to the driver's gate.
    set xQ   [expr {$geo(T,K1,n,x) - 0.255}]
    set xQB  [expr {$geo(T,K1,n,x) + 0.16}]
    set xSRI [expr {$geo(B,SI2,n,x) - 0.255}]
    set xT   [expr {$geo(T,F4,n,x) - 0.255}]
    set xMD  [lindex $geo(T,O2,n,stripes) 1]
    # SEARCH comes up from the south edge on Metal4 at the buffer's gate
    set xS   [expr {$geo(B,SI1,n,x) + 0.16}]

    # --- top row (REF)
    route T REF  c0 {W RI1.ng RI1.pg}
    route T REFB c1 {RI1.nd RI1.pd RI2.ng RI2.pg}
    route T REFI c2 {RI2.nd RI2.pd RD1.ng RD1.pg RPA.ng RPA.pg CGA.ng CGA.pg}
    route T RD1  c0 {RD1.nd RD1.pd RD2.ng RD2.pg}
    route T RD2  c1 {RD2.nd RD2.pd RD3.ng RD3.pg}
    route T RD3  c0 {RD3.nd RD3.pd RPB.ng RPB.pg}
    strap T RPA.ns RPB.nd
    route T SB   c3 {RPA.nd RPA.pd RPB.pd SI.ng SI.pg LS.pg}
    route T S    c0 {SI.nd SI.pd LS.ng}
    route T QB   c1 [list LS.nd K1.ng K1.pg J=$xQB]
    route T Q    c4 [list LS.pd K1.nd K1.pd J=$xQ]
    route T CKB  c0 {CGA.nd CGA.pd CGB.pd CKI.ng CKI.pg}
    strap T CGA.ns CGB.nd
    route T SRI  c1 [list CGB.ng CGB.pg J=$xSRI]
    # the clock pair also runs outside the devices, to the transmission
    # gates' outer gate contacts: under the NMOS (n0/n1), over the PMOS (p0/p1)
    route T CKB  n0 {CGA.nd T1.ng T4.ng}
    route T CKB  p0 {CGA.pd T2.pg T3.pg}
    route T CK   n1 {CKI.nd T2.ng T3.ng}
    route T CK   p1 {CKI.pd T1.pg T4.pg}
    link  T {CKI.nd CKI.pd}
    strap T T1.ns T2.ns
    strap T T1.ps T2.ps
    route T F1   c2 {T1.ns T1.ps F2.ng F2.pg}
    route T F3   c0 {T1.nd T1.pd T3.ns T3.ps F4.ng F4.pg}
    route T F2B  c1 {T2.nd T2.pd F2B.nd F2B.pd}
    route T F2   c3 {F2.nd F2.pd F2B.ng F2B.pg T3.nd T3.pd}
    strap T T3.ns T4.ns
    strap T T3.ps T4.ps
    route T T    c1 [list F4.nd F4.pd F4B.ng F4B.pg J=$xT]
    route T F4B  c2 {F4B.nd F4B.pd T4.nd T4.pd}
    route T MD   c4 [list O2.ng O2.pg J=$xMD]
    # UP on two tracks to the east edge
    route T UP   c5 {O2.nd O2.pd E}
    route T UP   c6 {O2.nd O2.pd E}

    # --- bottom row (DIV): the first nine columns wired exactly as the REF row
    route B DIV  c0 {W DI1.ng DI1.pg}
    route B DIVB c1 {DI1.nd DI1.pd DI2.ng DI2.pg}
    route B DIVI c2 {DI2.nd DI2.pd DD1.ng DD1.pg DPA.ng DPA.pg}
    route B DD1  c0 {DD1.nd DD1.pd DD2.ng DD2.pg}
    route B DD2  c1 {DD2.nd DD2.pd DD3.ng DD3.pg}
    route B DD3  c0 {DD3.nd DD3.pd DPB.ng DPB.pg}
    strap B DPA.ns DPB.nd
    route B RB   c3 {DPA.nd DPA.pd DPB.pd RI.ng RI.pg LR.pg}
    route B R    c0 {RI.nd RI.pd LR.ng}
    route B Q    c1 [list LR.nd K2.ng K2.pg J=$xQ]
    route B QB   c4 [list LR.pd K2.nd K2.pd LI.ng LI.pg J=$xQB]
    route B QI   c0 {LI.nd LI.pd MAA.ng MAA.pg}
    route B SEARCH c5 [list SI1.ng SI1.pg J=$xS]
    route B SRB  c1 {SI1.nd SI1.pd SI2.ng SI2.pg MAB.ng MAB.pg}
    route B SRI  c2 [list SI2.nd SI2.pd MBB.ng MBB.pg J=$xSRI]
    strap B MAA.ns MAB.nd
    strap B MBA.ns MBB.nd
    route B MA   c3 {MAA.nd MAA.pd MAB.pd MOA.ng MOA.pg}
    route B MB   c4 {MBA.nd MBA.pd MBB.pd MOB.ng MOB.pg}
    route B T    c5 [list MBA.ng MBA.pg J=$xT]
    strap B MOA.ns MOB.nd
    route B M    c0 {MOA.nd MOA.pd MOB.pd O1.ng O1.pg}
    route B MD   c1 [list O1.nd O1.pd J=$xMD]

    # Metal4 jumps between the rows
    foreach {x tt tb} [list $xQ c4 c1  $xQB c1 c4  $xSRI c1 c2  $xT c1 c5  $xMD c4 c1] {
        set ya [gy T [trackY $tt]]; set yb [gy B [trackY $tb]]
        box values [f [expr {$x-0.1}]]um [f [expr {$yb-0.145}]]um [f [expr {$x+0.1}]]um [f [expr {$ya+0.145}]]um
        paint m4
    }
    # SEARCH: Metal4 from the south edge up to its track
    set ys [gy B [trackY c5]]
    box values [f [expr {$xS-0.1}]]um 0um [f [expr {$xS+0.1}]]um [f [expr {$ys+0.145}]]um
    paint m4

    # ports, labelled on metal in this cell
    pin VREG m1 0.1 [gy T [expr {$yV-0.3}]] 0.9 [gy T [expr {$yV+0.3}]] 1
    pin VSS  m1 0.1 [expr {$Y0-0.3}] 0.9 [expr {$Y0+0.3}] 2
    set y [gy T [trackY c0]]
    pin REF  m3 $XW [expr {$y-0.1}] [expr {$XW+0.2}] [expr {$y+0.1}] 3
    set y [gy B [trackY c0]]
    pin DIV  m3 $XW [expr {$y-0.1}] [expr {$XW+0.2}] [expr {$y+0.1}] 4
    pin SEARCH m4 [expr {$xS-0.1}] 0 [expr {$xS+0.1}] 0.2 5
    set y [gy T [trackY c5]]
    pin UP   m3 [expr {$XE-0.3}] [expr {$y-0.1}] [expr {$XE-0.1}] [expr {$y+0.1}] 6
}

proc pin {name layer x1 y1 x2 y2 idx} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $name c $layer
    select area label
    port make $idx
    select clear
}

if {[catch build err]} { fail "build: $err"; puts stderr $::errorInfo }

# Magic's own DRC first (the kit's KLayout deck in signoff is what counts)
select top cell
puts "pfd: bounding box [box values] (um)"
drc check
drc catchup
set ndrc 0
foreach {why boxes} [drc listall why] {
    incr ndrc [llength $boxes]
    puts "pfd: Magic DRC: [llength $boxes] x $why"
}
puts "pfd: Magic DRC errors: $ndrc"

# write the top cell, its device subcells and the GDS into build/layout
file mkdir build/layout
set here [pwd]
if {[catch {
    cd build/layout
    foreach c [cellname list allcells] {
        if {$c eq "(UNNAMED)" || $c eq "pfd"} continue
        load $c
        save $c
    }
    load pfd
    save pfd
    gds write pfd.gds
} err]} { fail "write: $err" }
cd $here
if {$errors > 0} {
    file delete -force build/layout/pfd.gds
    puts stderr "pfd.tcl: $errors error(s); no GDS written"
    exit 1
}
puts "pfd: wrote build/layout/pfd.mag and build/layout/pfd.gds"
quit -noprompt
