# Shared drawing procedures for the MDAC cells. Units are um.

proc g {v} { format %.3f [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um \
        [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    paint $layer
}

# Straight path on one layer, centre line from (x1,y1) to (x2,y2)
proc path {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}]
    } elseif {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2
    } else {
        error "path $layer ($x1,$y1)-($x2,$y2) is not straight"
    }
}

# Via with its landing pads; pads are long in y, where the one-sided
# enclosure rules are met, and no wider in x than the vertical drops
array set viaspec {
    mcon {li m1 0.17 {0.29 0.29} {0.29 0.29}}
    via1 {m1 m2 0.26 {0.26 0.32} {0.26 0.32}}
    via2 {m2 m3 0.28 {0.28 0.37} {0.33 0.33}}
    via3 {m3 m4 0.32 {0.38 0.32} {0.40 0.40}}
    via4 {m4 m5 1.18 {1.18 1.18} {1.60 1.60}}
}
proc via {kind x y} {
    global viaspec
    lassign $viaspec($kind) lower upper cut lpad upad
    foreach layer [list $lower $upper] size [list $lpad $upad] {
        lassign $size px py
        rect $layer [expr {$x - $px / 2.0}] [expr {$y - $py / 2.0}] [expr {$x + $px / 2.0}] [expr {$y + $py / 2.0}]
    }
    set c [expr {$cut / 2.0}]
    rect $kind [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

proc pin {name layer x1 y1 x2 y2 {use ""}} {
    box [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um \
        [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    label $name c $layer
    port make
    if {$use ne ""} {
        port use $use
        port class inout
    }
}

# Kit transistor, origin placed so that the diffusion edge on the gate side
# lies at yedge and the finger centre at x. Pins are kept in ::dev(NAME,*):
# g is the gate landing on metal 2, a and b the source/drain landings.
# Multi-finger devices whose gate contacts alternate (short L) are drawn as
# finger-sized instances side by side, since a bar joining their gates would
# have to touch the kit cell's poly contacts.
proc mos {name model w l nf x yedge side} {
    global dev
    if {$nf > 1 && $l < 0.25} {
        set wf [expr {double($w) / $nf}]
        foreach key {g a b} {set dev($name,$key) {}}
        lassign [kitcell $model $wf $l 1 $side] cd width
        set pitch [expr {$width + 0.3}]
        for {set k 1} {$k <= $nf} {incr k} {
            set xf [expr {$x + ($k - ($nf + 1) / 2.0) * $pitch}]
            finger ${name}_$k $model $wf $l 1 $xf $yedge $side
            foreach key {g a b} {lappend dev($name,$key) {*}$dev(${name}_$k,$key)}
        }
        return
    }
    finger $name $model $w $l $nf $x $yedge $side
}

# Cell of a kit device from its generator, placed afterwards with getcell: its name and width
proc gendef {device args} {
    box 0 0 0 0
    magic::gencell sky130::$device gen {*}$args
    set cd [instance list celldef gen]
    select cell gen
    set width [expr {[lindex [box values] 2] * 0.005}]
    delete
    return [list $cd $width]
}

# Kit cell for one parameter set: its name and width
proc kitcell {model w l nf side} {
    if {$side eq "bottom"} {set tc 0; set bc 1} else {set tc 1; set bc 0}
    return [gendef sky130_fd_pr__$model w [expr {double($w) / $nf}] l $l nf $nf guard 0 topc $tc botc $bc]
}

proc finger {name model w l nf x yedge side} {
    global dev
    set cd [lindex [kitcell $model $w $l $nf $side] 0]

    # The kit cell's gate pads sit 0.275 um (NMOS) or 0.32 um (PMOS) off the
    # diffusion, which is off the cell's centre by 0.155 or 0.18 um, as read
    # from its GDS; the finger pitch is L + 0.29 um.
    set pmos [string match p* $model]
    set wf [expr {double($w) / $nf}]
    set gap [expr {$pmos ? 0.32 : 0.275}]
    set shift [expr {$pmos ? 0.18 : 0.155}]
    if {$side eq "top"} {set shift [expr {-$shift}]}
    if {$side eq "bottom"} {
        set y [expr {$yedge + $wf / 2.0 - $shift}]
    } else {
        set y [expr {$yedge - $wf / 2.0 - $shift}]
    }
    box [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $cd child 0 0
    identify $name

    set db [expr {$y - $wf / 2.0 + $shift}]
    set dt [expr {$y + $wf / 2.0 + $shift}]
    set pitch [expr {$l + 0.29}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend fingers [expr {([lindex $strips $k] + [lindex $strips $k+1]) / 2.0}]
    }

    # Gates joined by a metal 1 bar over their pads
    set pw [expr {max($l - 0.04, 0.29)}]
    set f0 [lindex $fingers 0]
    set fn [lindex $fingers end]
    set xg $f0
    set pc [expr {$side eq "bottom" ? $db - $gap : $dt + $gap}]
    if {$nf > 1} {
        rect m1 [expr {$f0 - $pw / 2.0}] [expr {$pc - 0.115}] [expr {$fn + $pw / 2.0}] [expr {$pc + 0.115}]
    }
    # Unused gate pads lengthened to the metal 1 minimum area
    foreach xf $fingers {
        if {$side eq "bottom"} {
            rect m1 [expr {$xf - 0.145}] [expr {$db - $gap - 0.115}] [expr {$xf + 0.145}] [expr {$db - $gap - 0.3}]
        } else {
            rect m1 [expr {$xf - 0.145}] [expr {$dt + $gap + 0.115}] [expr {$xf + 0.145}] [expr {$dt + $gap + 0.3}]
        }
    }
    if {$side eq "bottom"} {
        rect m1 [expr {$xg - 0.16}] [expr {$pc - 0.4}] [expr {$xg + 0.16}] [expr {$pc + 0.115}]
        set yg [expr {$pc - 0.13}]
        set ysd [expr {$dt - 0.2}]
    } else {
        rect m1 [expr {$xg - 0.16}] [expr {$pc - 0.115}] [expr {$xg + 0.16}] [expr {$pc + 0.4}]
        set yg [expr {$pc + 0.13}]
        set ysd [expr {$db + 0.2}]
    }
    via via1 $xg $yg
    set dev($name,g) [list [list $xg $yg]]
    set dev($name,a) {}
    set dev($name,b) {}
    set k 0
    foreach xs $strips {
        via via1 $xs $ysd
        lappend dev($name,[expr {$k % 2 ? "b" : "a"}]) [list $xs $ysd]
        incr k
    }
}

# Horizontal metal 3 tracks, one a net, bottom up from y0; returns the top
proc channel {chan y0 nets} {
    global track
    set y [expr {$y0 + 0.4}]
    foreach net $nets {
        set track($chan,$net) $y
        set track($chan,$net,xs) {}
        set y [expr {$y + 0.8}]
    }
    return [expr {$y - 0.4}]
}

# Metal 2 drop from a landing to the net's track
proc drop {x y chan net} {
    global track
    set yt $track($chan,$net)
    set e [expr {$yt > $y ? 0.19 : -0.19}]
    set s [expr {$yt > $y ? -0.16 : 0.16}]
    path m2 0.3 $x [expr {$y + $s}] $x [expr {$yt + $e}]
    via via2 $x $yt
    lappend track($chan,$net,xs) $x
}

proc hook {name term chan net} {
    global dev
    foreach p $dev($name,$term) {
        drop [lindex $p 0] [lindex $p 1] $chan $net
    }
}

# Metal 4 link between the tracks of one net in two channels
proc link {net x chan1 chan2} {
    global track
    set y1 $track($chan1,$net)
    set y2 $track($chan2,$net)
    path m4 0.4 $x [expr {min($y1,$y2) - 0.2}] $x [expr {max($y1,$y2) + 0.2}]
    via via3 $x $y1
    via via3 $x $y2
    lappend track($chan1,$net,xs) $x
    lappend track($chan2,$net,xs) $x
}

# Draw every track of a channel over the span of its landings
proc tracks {chan} {
    global track
    foreach key [array names track $chan,*,xs] {
        set net [lindex [split $key ,] 1]
        set xs $track($key)
        if {$xs eq ""} continue
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        path m3 0.4 $x1 $track($chan,$net) $x2 $track($chan,$net)
    }
}

# Width a device takes in a row
proc devwidth {model w l nf side} {
    if {$nf > 1 && $l < 0.25} {
        set wc [lindex [kitcell $model [expr {double($w) / $nf}] $l 1 $side] 1]
        return [expr {$nf * ($wc + 0.3) - 0.3}]
    }
    return [lindex [kitcell $model $w $l $nf $side] 1]
}

# Devices side by side from x0, each {name model w l nf}; returns the right end
# The centres of the gaps between them are left in ::gaps.
proc row {side yedge x0 gap devices} {
    set x $x0
    set ::gaps {}
    foreach d $devices {
        lassign $d name model w l nf
        set width [devwidth $model $w $l $nf $side]
        mos $name $model $w $l $nf [expr {$x + $width / 2.0}] $yedge $side
        set x [expr {$x + $width + $gap}]
        lappend ::gaps [expr {$x - $gap / 2.0}]
    }
    set ::gaps [lrange $::gaps 0 end-1]
    return [expr {$x - $gap}]
}

# Tap of kind p or n, contacted along its length
proc tap {kind x1 y1 x2 y2} {
    set c [expr {min(abs($x2 - $x1), abs($y2 - $y1)) / 2.0 - 0.085}]
    rect ${kind}sd $x1 $y1 $x2 $y2
    if {abs($x2 - $x1) > abs($y2 - $y1)} {
        rect li [expr {$x1 + 0.1}] [expr {$y1 + $c}] [expr {$x2 - 0.1}] [expr {$y2 - $c}]
        rect ${kind}sc [expr {$x1 + 0.18}] [expr {$y1 + $c}] [expr {$x2 - 0.18}] [expr {$y2 - $c}]
    } else {
        rect li [expr {$x1 + $c}] [expr {$y1 + 0.1}] [expr {$x2 - $c}] [expr {$y2 - 0.1}]
        rect ${kind}sc [expr {$x1 + $c}] [expr {$y1 + 0.18}] [expr {$x2 - $c}] [expr {$y2 - 0.18}]
    }
}

# Local interconnect up to metal 3 at one point
proc stack {x y} {
    via mcon $x $y
    via via1 $x $y
    via via2 $x $y
}

# Port on a net's track, brought out on metal 3 to 1 um past the ring's left
# side, where the parent lands on it
proc terminal {net chan {use ""}} {
    global track ring ports
    set x [expr {[lindex $ring 0] - 1.0}]
    set y $track($chan,$net)
    path m3 0.4 $x $y [expr {[tcl::mathfunc::min {*}$track($chan,$net,xs)] - 0.3}] $y
    pin $net m3 $x [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}] $use
    lappend ports [list $net $x $y]
}

# Unit MIM capacitor cell
proc unitcap {} {
    return [lindex [gendef sky130_fd_pr__cap_mim_m3_1 w 2.35 l 2.35 nx 1 ny 1] 0]
}

# Kit high-resistance poly resistor
proc rescell {w l} {
    return [lindex [gendef sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] l $l guard 0] 0]
}

proc place {cd name x y} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $cd child 0 0
    identify $name
}

# Substrate guard ring around everything drawn so far; returns its extent
proc guardring {} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    set x1 [expr {$x1 * 0.005 - 1.5}]
    set y1 [expr {$y1 * 0.005 - 1.5}]
    set x2 [expr {$x2 * 0.005 + 1.5}]
    set y2 [expr {$y2 * 0.005 + 1.5}]
    tap p $x1 $y1 $x2 [expr {$y1 + 0.5}]
    tap p $x1 [expr {$y2 - 0.5}] $x2 $y2
    tap p $x1 $y1 [expr {$x1 + 0.5}] $y2
    tap p [expr {$x2 - 0.5}] $y1 $x2 $y2
    set ::ring [list $x1 $y1 $x2 $y2]
}

# Tie a track to the ring's right side
proc tie {chan net x2} {
    global track
    set xv [expr {$x2 - 0.25}]
    set y $track($chan,$net)
    path m3 0.4 [expr {[tcl::mathfunc::max {*}$track($chan,$net,xs)] + 0.3}] $y $xv $y
    stack $xv $y
}

# Magic's own DRC count, printed for make, the ports and ring for the parent,
# and the cell with its kit cells; the parent saves only itself
proc finish {cell} {
    global ring ports
    if {[info exists ports]} {
        set out [open $cell.ports w]
        puts $out "RING $ring"
        foreach p $ports {puts $out $p}
        close $out
    }
    select top cell
    drc check
    drc catchup
    puts "drc errors: [drc list count total]"
    if {[info exists ports]} {writeall force} else {save $cell}
    gds write $cell
    quit -noprompt
}

# A fresh top cell: a .mag left by an earlier run would be loaded and drawn over
proc start {cell} {
    global topcell
    set topcell $cell
    file delete -force $cell.mag
    load $cell
}

# Channel order with the two sides of each differential pair at opposite
# ends, so that they couple to each other as little as the channel allows
set pairs {OUTP OUTN INP INN FP FN GP GN SP SN AF1P AF1N AF2P AF2N ATP ATN ADP ADN}
proc apart {nets} {
    global pairs
    set first {}
    set middle {}
    set last {}
    foreach net [lsort -unique $nets] {
        set k [lsearch $pairs $net]
        if {$k < 0} {
            lappend middle $net
        } elseif {$k % 2 == 0} {
            lappend first $net
        } else {
            set last [linsert $last 0 $net]
        }
    }
    concat $first $middle $last
}

# Dummy with its gate tied to its own source and drain over the finger, so
# that no line of its net runs the length of the gate channel
proc shorted {name} {
    global dev
    lassign [lindex $dev($name,g) 0] xg yg
    set xs [lmap p [concat $dev($name,a) $dev($name,b)] {lindex $p 0}]
    set ysd [lindex $dev($name,a) 0 1]
    path m2 0.3 $xg $yg $xg $ysd
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$ysd - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$ysd + 0.16}]
}

# Row of devices {name model w l nf a b gate}: gates up to a channel above
# and sources and drains down to one below, or the other way round with
# down set; body taps along both edges and, for PMOS, the well. A band with
# gates up can share the gate channel of a band above it, named in gchan.
# Returns the band's bottom.
proc band {name ytop x0 gap devices body {ring 0} {down 0} {gchan ""}} {
    global track
    set pmos [string match p* [lindex $devices 0 1]]
    set kind [expr {$pmos ? "n" : "p"}]
    set gnets [apart [concat [lmap d $devices {lindex $d 7}] $body]]
    set sdnets [apart [concat [lmap d $devices {lindex $d 5}] [lmap d $devices {lindex $d 6}] $body]]
    set wmax [tcl::mathfunc::max {*}[lmap d $devices {expr {double([lindex $d 2]) / [lindex $d 4]}}]]

    if {$down} {
        set s0 [expr {$ytop - 0.8 * [llength $sdnets]}]
        channel ${name}S $s0 $sdnets
        set yt [expr {$s0 - 0.6}]
        set yedge [expr {$yt - 0.9 - $wmax}]
        set xend [row bottom $yedge $x0 $gap $devices]
        set yb [expr {$yedge - 1.0}]
        set g0 [expr {$yb - 0.6 - 0.8 * [llength $gnets]}]
        set gchan ${name}G
        channel $gchan $g0 $gnets
        set bottom $g0
        set taps [list $yt ${name}S $yb $gchan]
    } else {
        if {$gchan eq ""} {
            set g0 [expr {$ytop - 0.8 * [llength $gnets]}]
            set gchan ${name}G
            channel $gchan $g0 $gnets
            set yt [expr {$g0 - 0.6}]
        } else {
            set yt [expr {$ytop - 0.6}]
        }
        set yedge [expr {$yt - 1.0}]
        set xend [row top $yedge $x0 $gap $devices]
        set yb [expr {$yedge - $wmax - 0.9}]
        set s0 [expr {$yb - 0.6 - 0.8 * [llength $sdnets]}]
        channel ${name}S $s0 $sdnets
        set bottom $s0
        set taps [list $yt $gchan $yb ${name}S]
    }
    foreach d $devices {
        lassign $d dname - - - - a b gate
        hook $dname a ${name}S $a
        hook $dname b ${name}S $b
        if {$gate eq $a && $gate eq $b} {
            shorted $dname
        } else {
            hook $dname g $gchan $gate
        }
    }

    set xl [expr {$x0 - 2.0}]
    set xr [expr {$xend + 1.0}]
    foreach {y chan} $taps {
        tap $kind $xl [expr {$y - 0.25}] $xr [expr {$y + 0.25}]
        via mcon [expr {$x0 - 1.0}] $y
        via via1 [expr {$x0 - 1.0}] $y
        drop [expr {$x0 - 1.0}] $y $chan $body
    }
    # Edge taps more than 30 um apart leave the middle of the longest
    # fingers out of latch-up reach (LU.3), so every gap gets a tap too
    if {$yt - $yb > 30.0} {
        foreach xg $::gaps {
            tap $kind [expr {$xg - 0.25}] [expr {$yb - 0.25}] [expr {$xg + 0.25}] [expr {$yt + 0.25}]
        }
    }
    if {$ring} {
        tap $kind $xl [expr {$yb - 0.25}] [expr {$xl + 0.5}] [expr {$yt + 0.25}]
        tap $kind [expr {$xr - 0.5}] [expr {$yb - 0.25}] $xr [expr {$yt + 0.25}]
    }
    if {$pmos} {
        rect nwell [expr {$xl - 0.6}] [expr {$yb - 0.7}] [expr {$xr + 0.6}] [expr {$yt + 0.7}]
    }
    return $bottom
}

# Metal 4 line joining a net's tracks in every channel that has one
proc bus {net x} {
    global track
    set keys [array names track *,$net]
    if {[llength $keys] < 2} return
    set ys {}
    foreach key $keys {
        lappend ys $track($key)
        via via3 $x $track($key)
        lappend track($key,xs) $x
    }
    path m4 0.4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] $x [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}
