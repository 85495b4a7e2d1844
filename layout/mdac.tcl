# imacyc_mdac: stage network, OTA and CMFB placed side by side and wired
# below them. Reads the leaves' GDS and port files from the build folder.
source [file join [file dirname [info script]] lib.tcl]

set leaves {imacyc_stage imacyc_ota imacyc_cmfb}
foreach cell $leaves {
    gds read $cell.gds
}
start imacyc_mdac

# Leaf port to parent net, where they differ
array set rename {
    imacyc_ota,INP XN imacyc_ota,INN XP imacyc_cmfb,VBN IP1
}
set power {VDDA power VSS ground}

# Leaves bottom-aligned, each with the landing lines of its ports on its left
set x 0
set nets {}
foreach cell $leaves {
    set in [open $cell.ports]
    set extent [lrange [gets $in] 1 end]
    set leafports($cell) {}
    while {[gets $in line] >= 0} {lappend leafports($cell) $line}
    close $in
    set x [expr {$x + 0.8 * [llength $leafports($cell)] + 3.0}]
    set dx [expr {$x - [lindex $extent 0]}]
    set dy [expr {-[lindex $extent 1]}]
    place $cell ${cell}_0 $dx $dy
    set origin($cell) [list $dx $dy]
    set x [expr {$dx + [lindex $extent 2]}]
    foreach p $leafports($cell) {
        set net [lindex $p 0]
        if {[info exists rename($cell,$net)]} {set net $rename($cell,$net)}
        if {[lsearch $nets $net] < 0} {lappend nets $net}
    }
}

channel PC [expr {-3.0 - 0.8 * [llength $nets]}] $nets

foreach cell $leaves {
    lassign $origin($cell) dx dy
    set k 0
    foreach p $leafports($cell) {
        lassign $p net xp yp
        if {[info exists rename($cell,$net)]} {set net $rename($cell,$net)}
        set xp [expr {$xp + $dx}]
        set yp [expr {$yp + $dy}]
        set xv [expr {$xp - 0.5 - 0.8 * $k}]
        path m3 0.4 [expr {$xp + 0.4}] $yp $xv $yp
        via via3 $xv $yp
        path m4 0.4 $xv [expr {$yp + 0.2}] $xv [expr {$track(PC,$net) - 0.2}]
        via via3 $xv $track(PC,$net)
        lappend track(PC,$net,xs) $xv
        incr k
    }
}
tracks PC

# Ports at the left end of each track
foreach net $nets {
    set xl [expr {[tcl::mathfunc::min {*}$track(PC,$net,xs)] - 0.3}]
    set y $track(PC,$net)
    set use [expr {[dict exists $power $net] ? [dict get $power $net] : ""}]
    if {[lsearch {XP XN CMC} $net] < 0} {
        pin $net m3 $xl [expr {$y - 0.2}] [expr {$xl + 0.4}] [expr {$y + 0.2}] $use
    }
}

finish $topcell
