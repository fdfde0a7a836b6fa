drc off
load vga_stage -silent
box 0 0 0 0

source [file join [file dirname [info script]] lib.tcl]


# NMOS MIRRORS
# Every mirror device is built from one 2/2 finger. The Ia row carries the tail
# in two halves around its diode, with the fold source at one end; the Ib row
# above it has the sinks beside their diode under the outputs, the CMFB
# reference sink split around them and the CMFB fold on the right.

set yn2 0.0
set ia_units [list [dummy dia0 n 2 2 vss] \
    [list xmfa n 4 2 2 ia {vss pa vss} top] \
    [list xmt0 n 32 2 16 ia [concat {*}[lrepeat 8 {vss tail}] vss] top] \
    [list xmia n 8 2 4 ia {vss ia vss ia vss} top] \
    [list xmt1 n 32 2 16 ia [concat {*}[lrepeat 8 {vss tail}] vss] top] \
    [dummy dia1 n 2 2 vss]]
set n2 [dict create vss -0.7 tail -1.4 pa -2.1]
straps [row 0 $yn2 $ia_units] $n2

set yn3 7.2
set ib_units [list [dummy dib0 n 2 2 vss] \
    [list xmrb0 n 4 2 2 ib {vss pr vss} top] \
    [list xmkp n 8 2 4 ib {vss outp vss outp vss} top] \
    [list xmib n 8 2 4 ib {vss ib vss ib vss} top] \
    [list xmkn n 8 2 4 ib {vss outn vss outn vss} top] \
    [list xmrb1 n 4 2 2 ib {vss pr vss} top] \
    [dummy dib1 n 2 2 vss]]
set fold_units [list \
    [list xmnf n 8 4 2 sn {vss sn vss} top] \
    [list xmnh n 8 4 2 sn {vss h vss} top]]
set n3 [dict create vss [- $yn3 0.7] outp [- $yn3 1.4] pr [- $yn3 2.1] outn [- $yn3 2.8] h [- $yn3 3.5]]
set wib [row_width $ib_units]
set xfold [expr {$wib / 2 + 1.0 + [row_width $fold_units] / 2}]
straps [row 0 $yn3 $ib_units] $n3
straps [row $xfold $yn3 $fold_units] $n3

# INPUT PAIR
# Fingers in ABBA order (A is xmpp on gp, B is xmpn on gn), drawn as two-finger
# units that share a drain, with one single finger at each end. A has its gate
# bar above the row and B below. Metal1 covers only the part of each stripe
# that its track crosses: A's drains at the bottom, B's at the top and every
# source in the middle, so the outputs neither run side by side nor cross
# another net's metal1.

set yn1 13.0
set alow {viadrn 20 viasrc +15}
set bhigh {viadrn 20 viasrc -15}
set pair [list [dummy dp0 n 10 1 vss] [list pp0 n 10 1 1 gp {tail outn} top $alow]]
for {set i 0} {$i < 12} {incr i} {
    lappend pair [list pn[expr {2 * $i + 1}] n 20 1 2 gn {tail outp tail} bottom $bhigh]
    lappend pair [list pp[expr {2 * $i + 1}] n 20 1 2 gp {tail outn tail} top $alow]
}
lappend pair [list pn25 n 10 1 1 gn {tail outp} bottom $bhigh] [dummy dp1 n 10 1 vss bottom]
set n1 [dict create sr [+ $yn1 0.25] outn [+ $yn1 1.0] tail [+ $yn1 5.0] outp [+ $yn1 9.0]]
set wpair [row_width $pair]
set pair_placed [row 0 $yn1 $pair]
straps $pair_placed $n1

# INPUT COMMON MODE REPLICA
set replica [list [list xmrv n 30 1 3 vicm {sr vicm sr vicm} top] \
    [list xmrt n 1 2.5 1 vicm {sr vss:free} top]]
set xrep [expr {$wpair / 2 + 0.6 + [row_width $replica] / 2}]
set rep [row $xrep $yn1 $replica]
straps $rep $n1

# xmrt's gate bar sits low on its short finger; join it to xmrv's diode stripe
set rvx [lindex $rep 0 3 end]
set rtbar [barc n top $yn1 1]
rect m1 [- $rvx 0.115] [- $rtbar 0.25] [+ [lindex $rep 1 3 0] 0.4] [+ $rtbar 0.25]

# SUBSTRATE RING
set nx0 [expr {-max($wpair, [row_width $ia_units]) / 2 - 0.75}]
set nx1 [expr {max($xrep + [row_width $replica] / 2, [row_width $ia_units] / 2) + 0.7}]
set ny0 -3.0
set ny1 [+ $yn1 11.4]
ring $nx0 $ny0 $nx1 $ny1 psd psc
foreach x [list $nx0 $nx1] {
    foreach y [list [dict get $n2 vss] [dict get $n3 vss]] {
        tie $x $y
        extend vss $y $x
    }
}

# The pair's dummies reach the ring on their gate bars, so that no vss track
# runs along the outputs; xmrt's source joins the right-hand bar.
set dbar [barc n top $yn1 10]
rect m1 $nx0 [- $dbar 0.25] [+ [lindex $pair_placed 0 3 0] 0.1] [+ $dbar 0.25]
tie $nx0 $dbar
set dbar [barc n bottom $yn1 10]
rect m1 [- [lindex $pair_placed end 3 end] 0.1] [- $dbar 0.25] $nx1 [+ $dbar 0.25]
tie $nx1 $dbar
set rtx [lindex $rep 1 3 1]
rect m1 [- $rtx 0.115] $dbar [+ $rtx 0.115] $yn1

# IA/2 SOURCES
# Interleaved around the fold diode xmpa and the replica source xmpv.

set yp1 [+ $ny1 4.4]
set sources [list [dummy dsa0 p 3 2 vdd] [list xmsp0 p 3 2 1 pa {outp vdd} top]]
foreach {name net} {xmsn0 outn xmsp1 outp xmsn1 outn} {
    lappend sources [list $name p 6 2 2 pa [list vdd $net vdd] top]
}
lappend sources [list xmpa p 3 2 1 pa {pa vdd} top] [list xmpv p 3 2 1 pa {vicm vdd} top]
foreach {name net} {xmsp2 outp xmsn2 outn xmsp3 outp} {
    lappend sources [list $name p 6 2 2 pa [list vdd $net vdd] top]
}
lappend sources [list xmsn3 p 3 2 1 pa {outn vdd} top] [dummy dsa1 p 3 2 vdd]
set p1 [dict create outp [- $yp1 0.7] vdd [- $yp1 1.4] vicm [- $yp1 2.1] outn [- $yp1 2.8]]
straps [row 0 $yp1 $sources] $p1

# TRIM
set yp3 [+ $yp1 6.3]
set trims [list [list xmtp0 p 8 4 2 h {vdd outp vdd} top] [list xmtn0 p 8 4 2 h {vdd outn vdd} top] \
    [list xmtn1 p 8 4 2 h {vdd outn vdd} top] [list xmtp1 p 8 4 2 h {vdd outp vdd} top]]
set p3 [dict create outp [- $yp3 0.7] vdd [- $yp3 1.4] outn [- $yp3 2.1]]
straps [row 0 $yp3 $trims] $p3

# LOADS, SENSE COPIES AND REFERENCE
# One row of identical 1.25/1.05 fingers: each output's load and sense copy in
# the middle, the reference split in two halves outside them. Each entry below
# is one device piece: name, gate, drain and fingers.

set yp2 [+ $yp3 7.3]
set lw 1.25
set ll 1.05
set loads [list [dummy dl0 p $lw $ll vdd]]
foreach {name gate drain nf} {
    xmph0 pr h 8 xmpr0 pr pr 9
    xmln outn outn 3 xmsen outn sn 2
    xmsep outp sn 2 xmlp outp outp 3
    xmpr1 pr pr 9 xmph1 pr h 8
} {
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend cols [expr {$k % 2 ? "vdd" : $drain}]
    }
    lappend loads [list $name p [* $lw $nf] $ll $nf $gate $cols top]
}
lappend loads [dummy dl1 p $lw $ll vdd]
set p2 [dict create vdd [- $yp2 0.7] sn [- $yp2 1.4] h [- $yp2 2.1]]
set load_runs [straps [row 0 $yp2 $loads] $p2]

# The output links rise near the inner ends of the load bars. The two
# reference bars are joined by an m2 line just above the bars.
set bp2 [barc p top $yp2 $lw]
set ypr [+ $bp2 0.5]
set prx {}
foreach r $load_runs {
    lassign $r gate bar left right
    if {$gate eq "outp"} {set xout [+ $left 2.5]}
    if {$gate eq "pr"} {lappend prx [expr {($left + $right) / 2}]}
}
foreach x $prx {
    via1 $x $bp2
    rect m2 [- $x 0.13] $bp2 [+ $x 0.13] [+ $ypr 0.15]
}
rect m2 [lindex $prx 0] [- $ypr 0.15] [lindex $prx end] [+ $ypr 0.15]

# N-WELL AND ITS RING
set px [expr {max([row_width $sources], [row_width $loads]) / 2 + 1.0}]
set py0 [+ $ny1 0.8]
set py1 [+ $yp2 2.7]
rect nwell [- -$px 0.4] [- $py0 0.4] [+ $px 0.4] [+ $py1 0.4]
ring -$px $py0 $px $py1 nsd nsc
foreach y [list [dict get $p1 vdd] [dict get $p3 vdd] [dict get $p2 vdd]] {
    foreach x [list -$px $px] {
        tie $x $y
        extend vdd $y $x
    }
}

# OUTPUT COMMON MODE READ-OUT
# Each resistor has its output end right above its output spine and its cm
# end away from the signal wiring. Twenty bars of 27.04 um extract as 539.1 um,
# the nearest that the generator's grid gives to the schematic's 540 um.

set yres [+ $py1 2.2]
set term 1.645
box [g [- -$xout 16.51]]um [g $yres]um [g [- -$xout 16.51]]um [g $yres]um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrcn w 0.35 l 27.04 nx 20 snake 1 guard 1
box [g [- $xout 0.74]]um [g $yres]um [g [- $xout 0.74]]um [g $yres]um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrcp w 0.35 l 27.04 nx 20 snake 1 guard 1
set yt [+ $yres $term]
set ycm [+ $py1 1.2]
foreach x [list -$xout $xout [- -$xout 15.77] [+ $xout 15.77]] {
    rect mcon [- $x 0.085] [- $yt 0.5] [+ $x 0.085] [+ $yt 0.5]
    rect m1 [- $x 0.145] [- $yt 0.56] [+ $x 0.145] [+ $yt 0.56]
    via1 $x $yt
}
foreach x [list [- -$xout 15.77] [+ $xout 15.77]] {
    rect m2 [- $x 0.15] $ycm [+ $x 0.15] $yt
}
rect m2 [- -$xout 15.92] [- $ycm 0.15] [+ $xout 15.92] [+ $ycm 0.15]

# MIM CAPACITOR AT H
# Four units beside the n-well, above the replica. The top plates are joined
# below the array and the bottom plates above it; both links come down on one
# m3 line left of the plates, 1.6 um clear of them for the MiM spacing rules.

set xc [expr {$px + 3.6 + 25.56}]
set yc [+ $yp1 24.2]
box [g $xc]um [g $yc]um [g $xc]um [g $yc]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xch w 22.5 l 22.5 nx 2 ny 2
set xcl [- $xc 27.16]
foreach {a b} {-24.9 -3.3  0.6 22.3} {
    rect m4 [+ $xc $a] [+ $yc -25.1] [+ $xc $b] [+ $yc -24.5]
}
rect m4 [- $xcl 0.2] [+ $yc -25.7] [+ $xc 22.3] [+ $yc -25.1]
foreach {a b} {-1.72 -1.2  23.84 24.36} {
    rect m4 [+ $xc $a] [+ $yc 23.3] [+ $xc $b] [+ $yc 23.9]
}
rect m4 [- $xcl 0.2] [+ $yc 23.9] [+ $xc 24.36] [+ $yc 24.5]

# LINKS BETWEEN ROWS
# Vertical m3 links; a gate bar joins its link through a via1.

set bp1 [barc p top $yp1 3]
set bp3 [barc p top $yp3 4]
set bfold [barc n top $yn3 4]
set brep [barc n top $yn1 10]
set xrv [lindex $rep 0 3 1]
set xh -16
set xsn 25
foreach {x y} [list $xout $bp2 -$xout $bp2 -20 $bp1 $xh $bp3 $xsn $bfold $xrv $brep] {
    via1 $x $y
}
spine outp $xout [list [dict get $n3 outp] [dict get $n1 outp] [dict get $p1 outp] [dict get $p3 outp] $bp2 $yt]
spine outn -$xout [list [dict get $n3 outn] [dict get $n1 outn] [dict get $p1 outn] [dict get $p3 outn] $bp2 $yt]
spine pr 0 [list [dict get $n3 pr] $ypr]
spine tail -30 [list [dict get $n2 tail] [dict get $n1 tail]]
spine pa -20 [list [dict get $n2 pa] $bp1]
spine h $xh [list [dict get $n3 h] $bp3 [dict get $p2 h]]
spine sn $xsn [list $bfold [dict get $p2 sn]]
spine vicm $xrv [list $brep [dict get $p1 vicm]]

# h to the top plates, vdd to the bottom plates
spine h $xcl [list [dict get $p2 h]]
rect m3 [- $xcl 0.21] [+ $yc -25.6] [+ $xcl 0.21] [dict get $p2 h]
via3 $xcl [+ $yc -25.4]
spine vdd $xcl [list [dict get $p2 vdd]]
rect m3 [- $xcl 0.2] [dict get $p2 vdd] [+ $xcl 0.2] [+ $yc 24.2]
via3 $xcl [+ $yc 24.2]

tracks_draw

# PORTS AND PROBED NETS
lab vdd metal2 [+ -$px 1.0] [dict get $p1 vdd]
lab vss metal2 [+ $nx0 0.5] [dict get $n2 vss]
lab gp metal1 0 [barc n top $yn1 10]
lab gn metal1 0 [barc n bottom $yn1 10]
lab outp metal3 $xout 10
lab outn metal3 -$xout 10
lab ia metal1 0 [barc n top $yn2 2]
lab ib metal1 0 [barc n top $yn3 2]
lab vicm metal3 $xrv [+ $brep 1.0]
lab cm metal2 0 $ycm
lab h metal3 $xh 10
lab tail metal3 -30 5
lab sn metal3 $xsn [+ $bfold 1.0]
lab pr metal3 0 10
lab pa metal3 -20 10
lab sr metal2 [+ [lindex $rep 0 3 0] 0.6] [dict get $n1 sr]

select top cell
gds write vga_stage
quit -noprompt
