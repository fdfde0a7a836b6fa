source [file join [file dirname [info script]] lib.tcl]

set pitch 0.7   ;# metal1 tracks and metal2 trunks, 0.4 um wide

# Vertical metal2 stub from a device terminal to a metal1 track
proc strap {x y1 y2 {width 0.26}} {
    set h [expr {$width / 2.0}]
    set lo [expr {min($y1, $y2) - 0.18}]
    set hi [expr {max($y1, $y2) + 0.18}]
    rect m2 [expr {$x - $h}] $lo [expr {$x + $h}] $hi
    square v1 $x $y2 0.26
}

proc add_track {net y x} {
    global tracks
    lappend tracks($net,$y) $x
}

proc tie_ring {kind x1 y1 x2 y2} {
    if {$kind eq "nfet"} {
        set tap psd; set cont psc
    } else {
        set tap nsd; set cont nsc
        rect nwell [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    }
    foreach side [list \
            [list $x1 $y1 $x2 [expr {$y1 + 0.5}]] \
            [list $x1 [expr {$y2 - 0.5}] $x2 $y2] \
            [list $x1 $y1 [expr {$x1 + 0.5}] $y2] \
            [list [expr {$x2 - 0.5}] $y1 $x2 $y2]] {
        lassign $side a b c d
        rect $tap $a $b $c $d
        rect li $a $b $c $d
    }
    rect $cont [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y1 + 0.335}]
    rect $cont [expr {$x1 + 0.165}] [expr {$y2 - 0.335}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect $cont [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x1 + 0.335}] [expr {$y2 - 0.165}]
    rect $cont [expr {$x2 - 0.335}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y1 + 0.335}]
    rect m1 $x1 $y1 $x2 [expr {$y1 + 0.5}]
}

# Nets of a row: gate and drain nets on tracks above, source-only nets below
proc row_nets {kind units} {
    set rail [expr {$kind eq "pfet" ? "vdd" : "vss"}]
    set above {}
    set below {}
    foreach unit $units {
        lassign $unit w l s g d
        foreach net [list $g $d] {
            if {$net ne $rail && [lsearch -exact $above $net] < 0} { lappend above $net }
        }
    }
    foreach unit $units {
        lassign $unit w l s g d
        if {$s ne $rail && [lsearch -exact $above $s] < 0 && [lsearch -exact $below $s] < 0} {
            lappend below $s
        }
    }
    return [list $rail $above $below]
}

# TRANSISTOR ROW
# Each unit is {w l source gate drain}, one kit device with its own straps.
proc mos_row {name kind units} {
    global ycur x0 pitch track_order
    lassign [row_nets $kind $units] rail above below
    if {[info exists track_order($name)]} {
        if {[lsort $track_order($name)] ne [lsort $above]} { error "track order of $name: $above" }
        set above $track_order($name)
    }
    set nb [llength $below]
    set i 0
    foreach net $below {
        set ty($net) [expr {$ycur + 0.2 + ($nb - 1 - $i) * $pitch}]
        incr i
    }
    set yr [expr {$ycur + $nb * $pitch}]
    set ty($rail) [expr {$yr + 0.25}]
    set yd [expr {$yr + 0.95}]
    set wmax 0
    foreach unit $units { set wmax [expr {max($wmax, [lindex $unit 0])}] }
    set yt [expr {$yd + $wmax + 0.85}]
    set i 0
    foreach net $above {
        set ty($net) [expr {$yt + 1.0 + $i * $pitch}]
        incr i
    }

    # The kit's box is 0.13 um below the diffusion (0.31 um of n-well for a pfet, 0.18 um to the
    # side), its contact stripes sit 0.145 um in from the diffusion ends and its gate contact strip
    # is centred 0.275 um (pfet 0.32 um) above the diffusion.
    set xd [expr {$x0 + 0.95}]
    set n 0
    foreach unit $units {
        lassign $unit w l s g d
        set dw [expr {$l + 0.58}]
        if {$kind eq "nfet"} {
            box [g $xd]um [g [expr {$yd - 0.13}]]um [g $xd]um [g [expr {$yd - 0.13}]]um
            set ygate [expr {$yd + $w + 0.275}]
        } else {
            box [g [expr {$xd - 0.18}]]um [g [expr {$yd - 0.31}]]um [g [expr {$xd - 0.18}]]um [g [expr {$yd - 0.31}]]um
            set ygate [expr {$yd + $w + 0.32}]
        }
        magic::gencell sky130::sky130_fd_pr__${kind}_01v8 ${name}_$n w $w l $l nf 1 guard 0 \
            topc 1 botc 0 full_metal 1
        set xs [expr {$xd + 0.145}]
        set xg [expr {$xd + $dw / 2.0}]
        set xr [expr {$xd + $dw - 0.145}]
        foreach {x net} [list $xs $s $xr $d] {
            if {$net eq $rail} {
                rect m1 [expr {$x - 0.115}] $ty($rail) [expr {$x + 0.115}] [expr {$yd + 0.2}]
            } else {
                if {$ty($net) > $yd} { set yv [expr {$yd + $w - 0.2}] } else { set yv [expr {$yd + 0.2}] }
                rect m1 [expr {$x - 0.13}] [expr {$yv - 0.16}] [expr {$x + 0.13}] [expr {$yv + 0.16}]
                square v1 $x $yv 0.26
                strap $x $yv $ty($net)
            }
            add_track $net $ty($net) $x
        }
        rect m1 [expr {$xg - 0.16}] [expr {$ygate - 0.13}] [expr {$xg + 0.16}] [expr {$ygate + 0.13}]
        square v1 $xg $ygate 0.26
        strap $xg $ygate $ty($g)
        add_track $g $ty($g) $xg
        set xd [expr {$xd + $dw + 0.4}]
        incr n
    }
    set xe [expr {$xd + 0.55}]
    tie_ring $kind $x0 $yr $xe [expr {$yt + 0.5}]
    add_track $rail $ty($rail) $xe
    set ycur [expr {$yt + 0.5 + 0.3 + [llength $above] * $pitch + 1.0}]
}

# RESISTOR BARS
# Each bar is {l left right}, bottom to top, a 0.35 um high-resistance poly bar laid on its side.
# Left ends run straight to the channel. Right ends meet on metal2 columns: nets found only there
# join their bars, others drop to a track below and run back to the channel.
proc bar_block {name bars} {
    global ycur x0 pitch trunk
    set columns {}
    set below {}
    foreach bar $bars {
        lassign $bar l left right
        if {$left eq $right} continue
        if {[lsearch -exact $columns $right] < 0} { lappend columns $right }
        if {[info exists trunk($right)] && [lsearch -exact $below $right] < 0} { lappend below $right }
    }
    set nb [llength $below]
    set i 0
    foreach net $below {
        set ty($net) [expr {$ycur + 0.2 + ($nb - 1 - $i) * $pitch}]
        incr i
    }
    set yb [expr {$ycur + $nb * $pitch + 1.0}]

    set xb [expr {$x0 + 1.0}]
    set n 0
    set ends {}
    set xmax $xb
    foreach bar $bars {
        set y [expr {$yb + $n * 1.75}]
        box [g $xb]um [g $y]um [g $xb]um [g $y]um
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 ${name}_$n l [lindex $bar 0] guard 0
        select cell ${name}_$n
        clockwise 90
        select cell ${name}_$n
        set xr [expr {[lindex [box values] 2] * 0.005}]
        set xmax [expr {max($xmax, $xr)}]
        lappend ends [list [expr {$xb + 1.08}] [expr {$xr - 1.08}] [expr {$y + 0.175}]]
        incr n
    }
    select clear
    set i 0
    foreach net $columns {
        set xc($net) [expr {$xmax + 0.8 + $i * $pitch}]
        incr i
    }

    foreach bar $bars end $ends {
        lassign $bar l left right
        lassign $end xl xr y
        add_track $left $y $xl
        if {$left eq $right} {
            foreach x [list $xl $xr] {
                rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
                square v1 $x $y 0.26
            }
            rect m2 [expr {$xl - 0.2}] [expr {$y - 0.13}] [expr {$xr + 0.2}] [expr {$y + 0.13}]
            continue
        }
        rect m1 $xr [expr {$y - 0.15}] [expr {$xc($right) + 0.2}] [expr {$y + 0.15}]
        square v1 $xc($right) $y 0.26
        lappend rows($right) $y
    }
    foreach net $columns {
        set ys $rows($net)
        if {[info exists ty($net)]} {
            lappend ys $ty($net)
            square v1 $xc($net) $ty($net) 0.26
            add_track $net $ty($net) $xc($net)
        }
        rect m2 [expr {$xc($net) - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$xc($net) + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
    set ycur [expr {$yb + $n * 1.75 + 1.5}]
}

# MIM CAPACITORS
# Each capacitor is {w l top bottom n}, an n by n array of units, laid over the transistor rows
# from the left at height y. Top plates leave on metal4 and bottom plates on metal3, one line
# for each net below the capacitors, each line lower than those of the capacitors to its left,
# so no line crosses a tap. The lines run to the channel and drop onto the trunks there.
proc mim_over {name caps y} {
    global x0 trunk reach
    set order {}
    foreach cap $caps {
        foreach net [lrange $cap 2 3] {
            if {[lsearch -exact $order $net] < 0} { lappend order $net }
        }
    }
    set i 0
    foreach net $order {
        set yl($net) [expr {$y - 2.0 - $i * 1.5}]
        set xend($net) 0
        incr i
    }

    set xc [expr {$x0 + 1.0}]
    set top $y
    set n 0
    foreach cap $caps {
        lassign $cap w l ntop nbottom array
        box [g $xc]um [g $y]um [g $xc]um [g $y]um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${name}_$n w $w l $l nx $array ny $array

        # an array is centred on the box, so it is moved to its place
        select cell ${name}_$n
        move to [g $xc]um [g $y]um
        select cell ${name}_$n
        lassign [box values] bx1 by1 bx2 by2
        select clear

        # The kit joins the units of a column only, so each column gets its own pair of taps.
        set column [expr {(($bx2 - $bx1) * 0.005 + 1.2) / $array}]
        for {set k 0} {$k < $array} {incr k} {
            set xt [expr {$bx1 * 0.005 + $k * $column + 2.0}]
            rect m4 [expr {$xt - 0.5}] [expr {$yl($ntop) - 0.25}] [expr {$xt + 0.5}] [expr {$y + 2.5}]
            set xend($ntop) [expr {max($xend($ntop), $xt + 0.5)}]
            set xp [expr {$xt + 3.0}]
            rect m3 [expr {$xp - 0.5}] [expr {$yl($nbottom) - 0.25}] [expr {$xp + 0.5}] [expr {$y + 2.0}]
            set xend($nbottom) [expr {max($xend($nbottom), $xp + 0.5)}]
        }
        set layer($ntop) m4
        set layer($nbottom) m3
        set xc [expr {$bx2 * 0.005 + 3.0}]
        set top [expr {max($top, $by2 * 0.005)}]
        incr n
    }

    foreach net $order {
        set xt $trunk($net)
        set yn $yl($net)
        rect $layer($net) [expr {$xt - 0.25}] [expr {$yn - 0.25}] $xend($net) [expr {$yn + 0.25}]
        if {$layer($net) eq "m4"} {
            rect m3 [expr {$xt - 0.25}] [expr {$yn - 0.85}] [expr {$xt + 0.25}] [expr {$yn + 0.25}]
            square v3 $xt $yn 0.32
            square v2 $xt [expr {$yn - 0.6}] 0.28
            lappend reach($net) [expr {$yn - 0.6}]
        } else {
            square v2 $xt $yn 0.28
            lappend reach($net) $yn
        }
    }
    return $top
}

# Nets that a row puts on tracks
proc spec_nets {spec} {
    lassign $spec kind name units
    if {$kind eq "bars"} {
        set nets {}
        foreach bar $units { lappend nets {*}[lrange $bar 1 2] }
        return [lsort -unique $nets]
    }
    if {$kind eq "mim"} {
        set nets {}
        foreach cap $units { lappend nets {*}[lrange $cap 2 3] }
        return [lsort -unique $nets]
    }
    lassign [row_nets $kind $units] rail above below
    return [lsort -unique [concat [list $rail] $above $below]]
}

# TRACKS, TRUNKS AND LABELS
proc draw_tracks {} {
    global tracks trunk extent reach
    foreach key [array names tracks] {
        lassign [split $key ,] net y
        set xs $tracks($key)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {[info exists trunk($net)]} {
            set x1 [expr {$trunk($net) - 0.2}]
            square v1 $trunk($net) $y 0.26
            lappend ys($net) $y
        }
        rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        if {![info exists extent($net)]} { set extent($net) [list m1 [expr {$x2 - 0.3}] $y] }
    }
    foreach net [array names reach] { lappend ys($net) {*}$reach($net) }
    foreach net [array names trunk] {
        set y1 [expr {[tcl::mathfunc::min {*}$ys($net)] - 0.2}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys($net)] + 0.2}]
        rect m2 [expr {$trunk($net) - 0.2}] $y1 [expr {$trunk($net) + 0.2}] $y2
        set extent($net) [list m2 $trunk($net) [expr {($y1 + $y2) / 2.0}]]
    }
}

proc label_net {net {index ""}} {
    global extent
    lassign $extent($net) layer x y
    box [g [expr {$x - 0.05}]]um [g [expr {$y - 0.05}]]um [g [expr {$x + 0.05}]]um [g [expr {$y + 0.05}]]um
    label $net c $layer
    if {$index ne ""} { port make $index }
}

# UNITS

set pdum {10 1 vdd vdd vdd}
proc mirror_row {side} {
    set d [list 10 1 vdd diode_$side diode_$side]
    set c1 [list 10 1 vdd diode_$side i${side}1]
    set c2 [list 10 1 vdd diode_$side i${side}2]
    set t [list 10 1 vdd diode_$side fold_$side]
    set k [list 10 1 vdd diode_$side limit_$side]
    set half [list $d $c1 $c2 $t $d $c1 $c2 $d $c1 $c2 $t $d $c1 $c2]
    set group [concat $half [list $k] [lreverse $half]]
    return [concat [list $::pdum] $group $group [list $::pdum]]
}

set ndum {4 4 vss vss vss}
set i0 {4 4 vss i0 i0}
set la {4 4 vss i0 limit_a}
set lb {4 4 vss i0 limit_b}
set ca {4 4 vss i0 diode_a}
set cb {4 4 vss i0 diode_b}
set rf {4 4 vss i0 bias_p}
set sk {4 4 vss i0 vc_inv}
set tl {4 4 tail i0 vss}   ;# drain and source swapped, so the tail stays on the track below
set s1 {4 4 shift_1 i0 tap}
set s2 {4 4 shift_2 i0 shift_1}
set s3 {4 4 shift_3 i0 shift_2}
set s4 {4 4 shift_4 i0 shift_3}
set s5 {4 4 vss i0 shift_4}

# M1, M2 and the replica as two half-width units each, for a common centroid
set m1 {3 8 vss gate_a diode_a}
set mr {3 8 vss vmid vmid}
set m2 {3 8 vss gate_b diode_b}

set ta {6 1 vss fold_a ia_test}
set fa {6 1 vss fold_a fold_a}
set tb {6 1 vss fold_b ib_test}
set fb {6 1 vss fold_b fold_b}
set ka {4 1 vss limit_a gate_a}
set kb {4 1 vss limit_b gate_b}
set in {8 1 tail sum mirror}   ;# one finger of eight
set ip {8 1 tail vmid first}

set pf {4 2 vdd bias_p vmid}
set pb {4 2 vdd bias_p bias_p}
# Amplifier loads as half-width units, so the load pair can cross and the output keeps its ratio
set po {2 2 vdd first vc_inv}
set ld {2 2 vdd mirror mirror}
set lo {2 2 vdd mirror first}

# FLOOR PLAN, BOTTOM TO TOP
# Each string resistor is two equal bars placed symmetrically about the centre bar pair.
set specs [list \
    [list pfet mirror_a [mirror_row a]] \
    [list pfet mirror_b [mirror_row b]] \
    [list nfet folds [list {6 1 vss vss vss} $ta $ta $fa $ta $ta $tb $tb $fb $tb $tb {6 1 vss vss vss}]] \
    [list pfet ratio [list {2 2 vdd vdd vdd} $po $po $po $po $ld $lo $lo $ld $po $po $po $po {2 2 vdd vdd vdd} \
        {4 2 vdd vdd vdd} $pf $pf $pb $pf $pf $pb $pf $pf {4 2 vdd vdd vdd}]] \
    [list nfet amplifier [list {8 1 vss vss vss} \
        $in $ip $ip $in $in $ip $ip $in $in $ip $ip $in $in $ip $ip $in {8 1 vss vss vss} \
        $ndum $tl $tl $tl $tl $ndum $ndum $sk $sk $sk $sk $sk $sk $sk $sk $ndum \
        {4 1 vss vss vss} $ka $kb {4 1 vss vss vss}]] \
    [list bars feedback {{20 first comp}}] \
    [list bars scaling {{100 vss vss} {100 vc scale_a} {78 scale scale_b} \
        {100 tap scale_c} {100 sum scale_d} {100 tap gate_a} {100 vc_inv gate_b} \
        {100 vc_inv scale_d} {100 sum scale_c} {78 tap scale_b} {100 scale scale_a} {100 vss vss}}] \
    [list nfet control [list {3 8 vss vss vss} $m1 $mr $m2 $m2 $mr $m1 {3 8 vss vss vss}]] \
    [list nfet bias [list $ndum $la $lb $i0 $i0 $ca $i0 $i0 $lb $rf $la $i0 $i0 $cb $i0 $i0 $lb $la $ndum \
        $ndum $s1 $s2 $s3 $s4 $s5 $ndum]] \
]

# Quiet nets between the amplifier's high-impedance tracks
set track_order(ratio) {mirror bias_p first vmid vc_inv}
set track_order(amplifier) {sum i0 mirror vmid first limit_a vc_inv gate_a limit_b gate_b}

# The limit capacitors lie over the mirror rows, the Miller and lead capacitors over the amplifier rows.
set limit_caps {{15 15 limit_a vss 3} {15 15 limit_b vss 3}}
set miller_caps {{20 20 comp vc_inv 1} {14 14 sum vc_inv 1}}

# CHANNEL
# Nets on more than one row get a metal2 trunk in the channel at the left.
set order {}
foreach spec [concat $specs [list [list mim limit $limit_caps] [list mim miller $miller_caps]]] {
    foreach net [spec_nets $spec] {
        if {![info exists rows($net)]} { set rows($net) 0; lappend order $net }
        incr rows($net)
    }
    if {[lindex $spec 0] eq "bars"} {
        foreach bar [lindex $spec 2] { incr rows([lindex $bar 1]) }
    }
}
set n 0
foreach net $order {
    if {$rows($net) > 1} {
        set trunk($net) [expr {0.5 + $n * $pitch}]
        incr n
    }
}
set x0 [expr {0.5 + $n * $pitch + 0.5}]

# DRAW
load vga_ctrl -silent
set ycur 0.5
foreach spec $specs {
    lassign $spec kind name units
    set row_y($name) $ycur
    switch $kind {
        bars { bar_block $name $units }
        default { mos_row $name $kind $units }
    }
}
set top [mim_over limit $limit_caps 8.0]
mim_over miller $miller_caps [expr {max($top + 8.0, $row_y(ratio))}]
draw_tracks

set index 1
foreach net {vdd vss vc i0 ia1 ib1 ia2 ib2 ia_test ib_test} {
    label_net $net $index
    incr index
}
foreach net {vmid gate_a gate_b sum vc_inv limit_a limit_b diode_a diode_b tail first bias_p tap} {
    label_net $net
}

# The full DRC style loads its own CIF output style, so the GDS is written first.
gds write vga_ctrl

select top cell
drc style drc(full)
drc check
drc catchup
puts "DRC errors: [drc list count total]"
quit -noprompt
