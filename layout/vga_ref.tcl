drc off
load vga_ref -silent
box 0 0 0 0

source [file join [file dirname [info script]] lib.tcl]

# DEVICE COUNTS
# Units of 4/4 on each mirror gate, as {device drain count}, and the bars of R2.
set ptat_units {xpp1 emitter_one 4 xpp2 ptat_top 4 xpb bias_n 2 xprp iref 3}
set ctat_units {xpc ctat_top 9 xpuc iu 19 xprc iref 2}
set sink_units 10
set r2_bars 3

# UNITS
# Every current unit is one 4/4 finger with its own source and drain stripes.
proc unit {kind name gate drain} {
    set rail [expr {$kind eq "n" ? "vss" : "vdd"}]
    return [list $name $kind 4 4 1 $gate [list $rail $drain] top]
}

# Spread the units of several devices along a row: each step places the device that is furthest
# behind its share, so every device's units are spread over the whole row.
proc spread {kind gate devices} {
    set total 0
    foreach {name drain count} $devices { set total [expr {$total + $count}] }
    foreach {name drain count} $devices { set placed($name) 0 }
    set units {}
    for {set k 0} {$k < $total} {incr k} {
        set best ""
        set lag -1e9
        foreach {name drain count} $devices {
            set behind [expr {($k + 0.5) * $count / double($total) - $placed($name)}]
            if {$placed($name) < $count && $behind > $lag} { set best $name; set lag $behind; set bd $drain }
        }
        lappend units [unit $kind ${best}_$placed($best) $gate $bd]
        incr placed($best)
    }
    return $units
}

# Input pair in ABBA order, two fingers per unit around a shared drain. Each gate run is
# linked to its track by its own spine.
proc pair {a b tail ga da gb db} {
    set units {}
    foreach side {a b b a a b b a} k {0 0 1 1 2 2 3 3} {
        if {$side eq "a"} {
            lappend units [list ${a}_$k n 8 4 2 $ga [list $tail $da $tail] top]
        } else {
            lappend units [list ${b}_$k n 8 4 2 $gb [list $tail $db $tail] top]
        }
    }
    return $units
}

set pitch 0.7
proc stack {y nets} {
    set tracks [dict create]
    set i 1
    foreach net $nets {
        dict set tracks $net [expr {$y - $i * $::pitch}]
        incr i
    }
    return $tracks
}

# Link every gate run of a placed row to its track: a via1 on the bar, a short metal2 step
# and a metal3 link down to the track. The step keeps the two vias apart.
proc gate_links {runs tracks} {
    foreach run $runs {
        lassign $run gate bar left right
        if {![dict exists $tracks $gate]} continue
        set x [expr {($left + $right) / 2.0}]
        set yb [expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}]
        set yt [dict get $tracks $gate]
        via1 $x $yb
        rect m2 [- $x 0.13] [- $yb 0.15] [+ $x 0.73] [+ $yb 0.15]
        via2 [+ $x 0.6] $yb
        rect m3 [+ $x 0.4] [- $yt 0.2] [+ $x 0.8] [+ $yb 0.2]
        via2 [+ $x 0.6] $yt
        extend $gate $yt [+ $x 0.6]
    }
}

# Tap strip across a well region, joined to its ring at both ends
proc tap_strip {x0 x1 y diff cont} {
    rect $diff [- $x0 0.205] [- $y 0.205] [+ $x1 0.205] [+ $y 0.205]
    rect $cont [+ $x0 0.3] [- $y 0.085] [- $x1 0.3] [+ $y 0.085]
    rect li [- $x0 0.145] [- $y 0.145] [+ $x1 0.145] [+ $y 0.145]
}

# ROWS, BOTTOM TO TOP
# Each row is {name kind units nets}, its tracks below it in the order given, a tap strip
# below the tracks. The rows are centred on x = 0.
set n_rows {}
set na [list [dummy dna0 n 4 4 vss]]
foreach name {xnt1_0 xnt1_1 xnb_0 xnb_1} drain {tail_ptat tail_ptat bias_n bias_n} { lappend na [unit n $name bias_n $drain] }
lappend na [unit n xnt2_0 bias_n tail_ctat]
foreach name {xnb_2 xnb_3 xnt1_2 xnt1_3} drain {bias_n bias_n tail_ptat tail_ptat} { lappend na [unit n $name bias_n $drain] }
lappend na [dummy dna1 n 4 4 vss] [list xms2 n 8 1 2 bias_n {vss start vss} top] \
    [list xms1 n 0.42 16 1 start {vss gate_ptat} top] [dummy dna2 n 4 4 vss]
lappend n_rows [list bias n $na {vss bias_n tail_ptat tail_ctat start gate_ptat}]
set sink [list [dummy dns0 n 4 4 vss]]
for {set k 0} {$k < $sink_units} {incr k} { lappend sink [unit n xnsub_$k bias_n iu] }
lappend sink [dummy dns1 n 4 4 vss]
lappend n_rows [list sink n $sink {vss bias_n iu}]
lappend n_rows [list pair_ptat n [concat [list [dummy dnb0 n 4 4 vss]] \
    [pair xni1p xni1n tail_ptat ptat_top mirror_ptat emitter_one gate_ptat] [list [dummy dnb1 n 4 4 vss]]] \
    {vss tail_ptat mirror_ptat gate_ptat ptat_top emitter_one}]
lappend n_rows [list pair_ctat n [concat [list [dummy dnc0 n 4 4 vss]] \
    [pair xni2p xni2n tail_ctat ctat_top mirror_ctat emitter_one gate_ctat] [list [dummy dnc1 n 4 4 vss]] \
    [list [list xmc n 8 0.5 1 emitter_one {ctat_top gate_ctat} top]]] \
    {vss tail_ctat mirror_ctat gate_ctat ctat_top emitter_one}]

set p_rows {}
set ptat [spread p gate_ptat $ptat_units]
lappend p_rows [list ptat p [concat [list [dummy dpa0 p 4 4 vdd]] $ptat [list [dummy dpa1 p 4 4 vdd]]] \
    {vdd emitter_one ptat_top bias_n iref gate_ptat}]

# The CTAT units fill rows of at most 16, in the order spread gives.
set ctat [spread p gate_ctat $ctat_units]
set per_row [expr {int(ceil([llength $ctat] / ceil([llength $ctat] / 16.0)))}]
set ctat_rows {}
for {set k 0} {$k * $per_row < [llength $ctat]} {incr k} {
    set part [lrange $ctat [expr {$k * $per_row}] [expr {($k + 1) * $per_row - 1}]]
    lappend p_rows [list ctat_$k p [concat [list [dummy dpc${k}l p 4 4 vdd]] $part [list [dummy dpc${k}r p 4 4 vdd]]] \
        {vdd ctat_top iu iref gate_ctat}]
    lappend ctat_rows ctat_$k
}
lappend p_rows [list loads p [list [dummy dpd0 p 4 4 vdd] \
    [unit p xpl1d mirror_ptat mirror_ptat] [unit p xpl1o mirror_ptat gate_ptat] \
    [unit p xpl2o mirror_ctat gate_ctat] [unit p xpl2d mirror_ctat mirror_ctat] \
    [list xms3a p 0.42 18 1 vss {vdd start_mid} top] [list xms3b p 0.42 18 1 vss {start_mid start} top] \
    [dummy dpd1 p 4 4 vdd]] {vdd mirror_ptat gate_ptat mirror_ctat gate_ctat start_mid start vss}]

set half 0
foreach r [concat $n_rows $p_rows] { set half [expr {max($half, [row_width [lindex $r 2]] / 2.0)}] }
set rx [+ $half 0.8]

proc place_rows {rows ycur diff cont} {
    global rx row_y row_tracks
    set taps {}
    foreach r $rows {
        lassign $r name kind units nets
        set ytap [+ $ycur 0.7]
        lappend taps $ytap
        set y [expr {$ytap + 0.6 + [llength $nets] * $::pitch + 0.3}]
        set tracks [stack $y $nets]
        set runs [straps [row 0 $y $units] $tracks]
        set rail [expr {$kind eq "n" ? "vss" : "vdd"}]
        gate_links $runs [dict remove $tracks $rail]
        tap_strip -$rx $rx $ytap $diff $cont
        foreach x [list -$rx $rx] {
            tie $x [dict get $tracks $rail]
            extend $rail [dict get $tracks $rail] $x
        }
        set row_y($name) $y
        set row_tracks($name) $tracks
        set wmax 0
        foreach u $units { set wmax [expr {max($wmax, [lindex $u 2] / double([lindex $u 4]))}] }
        set ycur [expr {$y + $wmax + 0.8}]
    }
    set ytop [+ $ycur 0.5]
    tap_strip -$rx $rx $ytop $diff $cont
    return [list [lindex $taps 0] $ytop]
}

# SUBSTRATE AND WELL
lassign [place_rows $n_rows 0.0 psd psc] ny0 ny1
ring -$rx $ny0 $rx $ny1 psd psc
lassign [place_rows $p_rows [+ $ny1 0.6] nsd nsc] py0 py1
ring -$rx $py0 $rx $py1 nsd nsc
rect nwell [- -$rx 0.4] [- $py0 0.4] [+ $rx 0.4] [+ $py1 0.4]

# PNP ARRAY
# A 5 x 5 array of 6.7 um cells: the single unit in the middle, its eight partners around it,
# and a ring of dummies whose emitters are tied to their bases. Collectors and bases of all
# cells are tied together in li, since both are vss.
set cell 6.44
set nch 16
set xch [expr {-$rx - 1.5}]
set xq [expr {$xch - $nch * 0.8 - 2.0 - 5 * $cell}]
set yq 0.0
puts "PNP origin $xq $yq"
for {set i 0} {$i < 5} {incr i} {
    for {set j 0} {$j < 5} {incr j} {
        set x [expr {$xq + $i * $cell}]
        set y [expr {$yq + $j * $cell}]
        box [g $x]um [g $y]um [g $x]um [g $y]um
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 q_${i}_$j
        rect li [+ $x 3.0] [+ $y 0.5] [+ $x 3.7] [+ $y 1.05]
        rect li [+ $x 3.0] [+ $y 5.65] [+ $x 3.7] [+ $y 6.2]
        if {$i == 0 || $i == 4 || $j == 0 || $j == 4} {
            rect li [+ $x 3.0] [+ $y 1.2] [+ $x 3.7] [+ $y 1.7]
        } else {
            via1 [+ $x 3.35] [+ $y 3.35]
        }
    }
}
set xe0 [expr {$xq + $cell + 3.35}]
set xe1 [expr {$xq + 3 * $cell + 3.35}]
set ye0 [expr {$yq + $cell + 3.35}]
set ye1 [expr {$yq + 3 * $cell + 3.35}]
foreach {a b c d} [list $xe0 $ye0 $xe1 $ye0  $xe0 $ye1 $xe1 $ye1  $xe0 $ye0 $xe0 $ye1  $xe1 $ye0 $xe1 $ye1] {
    rect m2 [- $a 0.3] [- $b 0.3] [+ $c 0.3] [+ $d 0.3]
}

# Collector strip on the right edge, down to the vss line below the array
set xqs [expr {$xq + 4 * $cell + 6.32}]
set yline(vss) -2.0
set yline(emitter_one) -2.8
rect m1 [- $xqs 0.2] $yline(vss) [+ $xqs 0.2] [expr {$yq + 5 * $cell - 0.5}]
for {set y [+ $yq 0.5]} {$y < $yq + 5 * $cell - 0.5} {set y [+ $y 1.0]} {
    rect mcon [- $xqs 0.085] [- $y 0.085] [+ $xqs 0.085] [+ $y 0.085]
}
via1 $xqs $yline(vss)
extend vss $yline(vss) $xqs

# The single unit's emitter leaves on metal3 straight down
set xm [expr {$xq + 2 * $cell + 3.35}]
set ym [expr {$yq + 2 * $cell + 3.35}]
via2 $xm $ym
rect m3 [- $xm 0.2] [- $yline(emitter_one) 0.2] [+ $xm 0.2] $ym
via2 $xm $yline(emitter_one)
extend emitter_one $yline(emitter_one) $xm

# RESISTORS
# R1 of I_PTAT in the middle of the bars of R2. The bars stand 1.75 um apart and R2's bars are
# joined in series at alternate ends, starting at the bottom; a joint that passes R1's end goes
# over it on metal3.
set chain {}
for {set k 0} {$k < $r2_bars} {incr k} { lappend chain xr2_$k }
set middle [expr {$r2_bars / 2}]
set bars [concat [lrange $chain 0 [expr {$middle - 1}]] xr1 [lrange $chain $middle end]]
set xr0 [expr {$xq - 4.0 - [llength $bars] * 1.75}]
set yr 0.0
set k 0
foreach name $bars {
    set x [expr {$xr0 + $k * 1.75}]
    box [g $x]um [g $yr]um [g $x]um [g $yr]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l 50 guard 0
    set xbar($name) [+ $x 0.175]
    incr k
}
select clear
set ylow [+ $yr 1.08]
set yhigh [+ $yr 53.08]
for {set k 0} {$k < $r2_bars - 1} {incr k} {
    set a [lindex $chain $k]
    set b [lindex $chain [+ $k 1]]
    set y [expr {$k % 2 ? $yhigh : $ylow}]
    if {$k + 1 == $middle} {
        foreach name [list $a $b] {
            via1 $xbar($name) $y
            via2 $xbar($name) $y
        }
        rect m3 [- $xbar($a) 0.2] [- $y 0.2] [+ $xbar($b) 0.2] [+ $y 0.2]
    } else {
        rect m1 $xbar($a) [- $y 0.15] $xbar($b) [+ $y 0.15]
    }
}

# R1 to the eight-unit emitters, on metal2 to the left side of the emitter ring
set yeight [+ $ye0 3.0]
via1 $xbar(xr1) $ylow
rect m2 [- $xbar(xr1) 0.15] [- $ylow 0.15] [+ $xbar(xr1) 0.15] [+ $yeight 0.15]
rect m2 [- $xbar(xr1) 0.15] [- $yeight 0.15] [+ $xe0 0.3] [+ $yeight 0.15]

# The free ends rise to their lines above the cell, the rightmost to the lowest line. R2's
# grounded end, when it is at the bottom, drops to the vss line below the array.
set ytop [expr {max($py1, $yr + 54.16) + 1.5}]
set yline(vss_top) $ytop
set yline(ptat_top) [+ $ytop 0.7]
set yline(ctat_top) [+ $ytop 1.4]
set last [lindex $chain end]
set ends [list xr1 ptat_top ptat_top [lindex $chain 0] ctat_top ctat_top]
if {$r2_bars % 2 == 0} {
    set ends [concat [list $last vss_top vss] $ends]
} else {
    set x $xbar($last)
    via1 $x $ylow
    rect m2 [- $x 0.15] [- $yline(vss) 0.15] [+ $x 0.15] [+ $ylow 0.15]
    extend vss $yline(vss) $x
}
foreach {name line net} $ends {
    set x $xbar($name)
    via1 $x $yhigh
    rect m2 [- $x 0.15] [- $yhigh 0.15] [+ $x 0.15] [+ $yline($line) 0.15]
    extend $net $yline($line) $x
}

# MIM CAPACITORS
# Right of the rows, each above the row whose tracks it joins, as an n by n array of units of
# at most 30 um. The kit joins the units of a column only, so every column has its own taps:
# the top plate leaves on metal4 and the bottom plate on metal3, both straight down onto the
# tracks.
set xc [+ $rx 3.0]
foreach {name size n net rowname} {xcp1 20 1 gate_ptat ptat xcp2 20 2 gate_ctat ctat_0} {
    set yc [+ $row_y($rowname) 1.0]
    box [g $xc]um [g $yc]um [g $xc]um [g $yc]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size nx $n ny $n
    select cell $name
    move to [g $xc]um [g $yc]um
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set column [expr {(($bx2 - $bx1) * 0.005 + 1.2) / $n}]
    set yg [dict get $row_tracks($rowname) $net]
    set yv [dict get $row_tracks($rowname) vdd]
    for {set k 0} {$k < $n} {incr k} {
        set xt [expr {$bx1 * 0.005 + $k * $column + 2.0}]
        rect m4 [- $xt 0.5] [+ $yg 0.45] [+ $xt 0.5] [+ $yc 2.5]
        via3 $xt [+ $yg 0.6]
        rect m3 [- $xt 0.2] [- $yg 0.2] [+ $xt 0.2] [+ $yg 0.8]
        via2 $xt $yg
        extend $net $yg $xt
        set xb [+ $xt 3.0]
        rect m3 [- $xb 0.5] [- $yv 0.25] [+ $xb 0.5] [+ $yc 2.0]
        via2 $xb $yv
        extend vdd $yv $xb
    }
    set xc [expr {$bx2 * 0.005 + 3.0}]
}

# CHANNEL
# One metal3 spine per net that more than one row or block uses, left of the rows.
set channel {
    vss {bias pair_ptat pair_ctat loads} {vss vss_top}
    emitter_one {pair_ptat pair_ctat ptat} {emitter_one}
    ptat_top {pair_ptat ptat} {ptat_top}
    ctat_top {pair_ctat CTAT} {ctat_top}
    gate_ptat {bias pair_ptat ptat loads} {}
    gate_ctat {pair_ctat CTAT loads} {}
    mirror_ptat {pair_ptat loads} {}
    mirror_ctat {pair_ctat loads} {}
    bias_n {bias sink ptat} {}
    tail_ptat {bias pair_ptat} {}
    tail_ctat {bias pair_ctat} {}
    start {bias loads} {}
    iu {sink CTAT} {}
    iref {ptat CTAT} {}
}
set k 0
foreach {net rows lines} $channel {
    set x [expr {$xch - $k * 0.8}]
    set ys {}
    foreach r [string map [list CTAT $ctat_rows] $rows] { lappend ys [dict get $row_tracks($r) $net] }
    foreach l $lines { lappend ys $yline($l) }
    spine $net $x $ys
    set xspine($net) $x
    incr k
}

tracks_draw

# PORTS
lab vdd metal2 [+ -$rx 1.0] [dict get $row_tracks(ptat) vdd]
lab vss metal2 [+ -$rx 1.0] [dict get $row_tracks(bias) vss]
lab iu metal3 $xspine(iu) [+ [dict get $row_tracks(sink) iu] 0.5]
lab iref metal3 $xspine(iref) [+ [dict get $row_tracks(ptat) iref] 0.5]
gds write vga_ref
select top cell
drc style drc(full)
drc check
drc catchup
puts "DRC errors: [drc list count total]"
foreach {why boxes} [drc listall why] { puts "DRC: $why [llength $boxes]"; foreach b [lrange $boxes 0 7] { puts "   [lmap v $b {expr {$v * 0.005}}]" } }
quit -noprompt
