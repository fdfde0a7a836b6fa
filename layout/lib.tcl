# GEOMETRY HELPERS

namespace path ::tcl::mathop

proc g {v} {return [expr {round($v * 200) / 200.0}]}

proc rect {layer x0 y0 x1 y1} {
    box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    paint $layer
}

proc via1 {x y} {
    rect via1 [- $x 0.13] [- $y 0.13] [+ $x 0.13] [+ $y 0.13]
    rect m2 [- $x 0.13] [- $y 0.18] [+ $x 0.13] [+ $y 0.18]
    rect m1 [- $x 0.18] [- $y 0.13] [+ $x 0.18] [+ $y 0.13]
}

proc via2 {x y} {
    rect via2 [- $x 0.14] [- $y 0.14] [+ $x 0.14] [+ $y 0.14]
    rect m2 [- $x 0.14] [- $y 0.19] [+ $x 0.14] [+ $y 0.19]
    rect m3 [- $x 0.19] [- $y 0.165] [+ $x 0.19] [+ $y 0.165]
}

proc via3 {x y} {
    rect via3 [- $x 0.16] [- $y 0.16] [+ $x 0.16] [+ $y 0.16]
    rect m4 [- $x 0.165] [- $y 0.165] [+ $x 0.165] [+ $y 0.165]
    rect m3 [- $x 0.21] [- $y 0.16] [+ $x 0.21] [+ $y 0.16]
}

proc lab {net layer x y} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $net center $layer
}

# A tap ring of diffusion, contact and li, drawn on the rectangle's edges
proc ring {x0 y0 x1 y1 diff cont} {
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1] {
        rect $diff [- $a 0.205] [- $b 0.205] [+ $c 0.205] [+ $d 0.205]
        rect $cont [+ $a 0.3] [- $b 0.085] [- $c 0.3] [+ $d 0.085]
        rect li [- $a 0.145] [- $b 0.145] [+ $c 0.145] [+ $d 0.145]
    }
    foreach {a b c d} [list $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect $diff [- $a 0.205] [- $b 0.205] [+ $c 0.205] [+ $d 0.205]
        rect $cont [- $a 0.085] [+ $b 0.3] [+ $c 0.085] [- $d 0.3]
        rect li [- $a 0.145] [- $b 0.145] [+ $c 0.145] [+ $d 0.145]
    }
}

# li of a ring to an m2 rail
proc tie {x y} {
    rect mcon [- $x 0.085] [- $y 0.085] [+ $x 0.085] [+ $y 0.085]
    rect m1 [- $x 0.145] [- $y 0.18] [+ $x 0.145] [+ $y 0.18]
    via1 $x $y
}

# DEVICE ROWS
# A unit is {name kind w l nf gate columns side extra}; columns name the net of
# each source or drain stripe from left to right (NET:KEY picks another track of
# the net, NET:free a stripe strapped by hand), side puts the gate pads above
# (top) or below (bottom) the diffusion, and extra holds more generator
# parameters. Units sit 0.27 um apart.

set gap 0.27

proc unit_width {kind l nf} {
    set width [expr {$nf * $l + ($nf + 1) * 0.29}]
    if {$kind eq "p"} {set width [expr {$width + 0.36}]}
    return $width
}

proc row_width {units} {
    set total [expr {-$::gap}]
    foreach u $units {
        lassign $u name kind w l nf
        set total [expr {$total + [unit_width $kind $l $nf] + $::gap}]
    }
    return $total
}

# Place a row with its diffusion bottom at y, centred on xc
proc row {xc y units} {
    set x [expr {$xc - [row_width $units] / 2.0}]
    set placed {}
    foreach u $units {
        lassign $u name kind w l nf gate cols side extra

        # Offsets of the generator's stripes and gate pads from the corner placed
        if {$kind eq "n"} {
            set edge 0.145
            set off [expr {$side eq "top" ? 0.13 : 0.44}]
            set pad {0.16 0.39 0.05 0.28}
        } else {
            set edge 0.325
            set off [expr {$side eq "top" ? 0.31 : 0.5}]
            set pad {0.205 0.435 0.065 0.295}
        }
        set t [expr {$side eq "top"}]
        box [g $x]um [g [- $y $off]]um [g $x]um [g [- $y $off]]um
        magic::gencell sky130::sky130_fd_pr__${kind}fet_01v8 $name w [g [expr {double($w) / $nf}]] l $l nf $nf \
            guard 0 topc $t botc [expr {!$t}] {*}$extra
        set colx {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend colx [expr {$x + $edge + $k * ($l + 0.29)}]
        }
        set top [expr {$y + double($w) / $nf}]
        if {$t} {
            set pad0 [expr {$top + [lindex $pad 0]}]
            set pad1 [expr {$top + [lindex $pad 1]}]
        } else {
            set pad0 [expr {$y - $off + [lindex $pad 2]}]
            set pad1 [expr {$y - $off + [lindex $pad 3]}]
        }
        lappend placed [list $name $gate $cols $colx $y $top $pad0 $pad1 $side]
        set x [expr {$x + [unit_width $kind $l $nf] + $::gap}]
    }
    return $placed
}

# Straps of a placed row: gate bars in m1, every other stripe by via1 to its m2
# track at the height given in tracks (a dict of net and y). A stripe on the
# gate's own net (a diode or a dummy) runs into the gate bar instead.
proc straps {placed tracks} {
    set runs {}
    foreach p $placed {
        lassign $p name gate cols colx y0 y1 pad0 pad1 side
        set left [expr {[lindex $colx 0] + 0.165}]
        set right [expr {[lindex $colx end] - 0.165}]
        foreach key $cols x $colx {
            set net [lindex [split $key :] 0]
            if {$net eq $gate} {
                set left [expr {min($left, $x - 0.115)}]
                set right [expr {max($right, $x + 0.115)}]
                if {$side eq "top"} {
                    rect m1 [- $x 0.115] $y1 [+ $x 0.115] $pad1
                } else {
                    rect m1 [- $x 0.115] $pad0 [+ $x 0.115] $y0
                }
            }
            if {[dict exists $tracks $key]} {
                set yt [dict get $tracks $key]
                if {$yt < $y0} {
                    rect m1 [- $x 0.115] [- $yt 0.13] [+ $x 0.115] $y0
                } elseif {$yt > $y1} {
                    rect m1 [- $x 0.115] $y1 [+ $x 0.115] [+ $yt 0.13]
                }
                via1 $x $yt
                extend $net $yt $x
            } elseif {$net ne $gate && ![string match *:free $key]} {
                error "no track for $net in $name"
            }
        }
        if {$side eq "top"} {
            set bar [list $pad0 [+ $pad0 0.5]]
        } else {
            set bar [list [- $pad1 0.5] $pad1]
        }
        set found -1
        for {set i [expr {[llength $runs] - 1}]} {$i >= 0} {incr i -1} {
            if {[lindex $runs $i 1] eq $bar} {set found $i; break}
        }
        if {$found >= 0 && [lindex $runs $found 0] eq $gate} {
            lset runs $found 3 $right
        } else {
            lappend runs [list $gate $bar $left $right]
        }
    }
    foreach r $runs {
        lassign $r gate bar left right
        rect m1 $left [lindex $bar 0] $right [lindex $bar 1]
    }
    return $runs
}

# Track extents, drawn once every via and spine is known
proc extend {net y x} {
    global span
    set key "$net,$y"
    if {[info exists span($key)]} {
        lassign $span($key) a b
        set span($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}

proc tracks_draw {} {
    global span
    foreach key [array names span] {
        lassign [split $key ,] net y
        lassign $span($key) a b
        rect m2 [- $a 0.2] [- $y 0.15] [+ $b 0.2] [+ $y 0.15]
    }
}

# A vertical m3 link at x through the m2 tracks of net at the given heights
proc spine {net x ys} {
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    rect m3 [- $x 0.2] [- $lo 0.2] [+ $x 0.2] [+ $hi 0.2]
    foreach y $ys {
        via2 $x $y
        extend $net $y $x
    }
}

# Centre of a gate bar
proc barc {kind side y w} {
    if {$side eq "top"} {
        return [expr {$y + $w + ($kind eq "n" ? 0.16 : 0.205) + 0.25}]
    }
    return [expr {$y - 0.16 - 0.25}]
}

proc dummy {name kind w l rail {side top} {nf 1}} {
    return [list $name $kind $w $l $nf $rail [lrepeat [expr {$nf + 1}] $rail] $side]
}

# A square of one layer centred on a point
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [- $x $h] [- $y $h] [+ $x $h] [+ $y $h]
}
