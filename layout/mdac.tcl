# imacyc_mdac: CMFB, OTA and stage network side by side. Reads the leaves'
# GDS and port files from the build folder.
source [file join [file dirname [info script]] lib.tcl]

set leaves {imacyc_cmfb imacyc_ota imacyc_stage}
foreach cell $leaves {
    gds read $cell.gds
    set in [open $cell.ports]
    set extent($cell) [lrange [gets $in] 1 end]
    set leafports($cell) {}
    while {[gets $in line] >= 0} {lappend leafports($cell) $line}
    close $in
}
start imacyc_mdac

# Leaf port to parent net, where they differ
array set rename {imacyc_ota,INP XN imacyc_ota,INN XP imacyc_cmfb,VBN IP1}
proc netof {cell net} {
    global rename
    expr {[info exists rename($cell,$net)] ? $rename($cell,$net) : $net}
}
proc portat {cell net} {
    global leafports
    foreach p $leafports($cell) {
        if {[lindex $p 0] eq $net} {return [lrange $p 1 2]}
    }
}

# Nets of more than one leaf meet in a channel below, the outputs apart with
# a supply between them; XP and XN, the summing nodes, run straight across
# from the stage to the OTA instead
set users [dict create]
foreach cell $leaves {
    foreach p $leafports($cell) {dict lappend users [netof $cell [lindex $p 0]] $cell}
}
set shared {}
foreach net {OUTP VSS OUTN VDDA CMC VCM IP1 VCMI PD P1} {
    if {[llength [dict get $users $net]] > 1} {lappend shared $net}
}
dict for {net cells} $users {
    if {[llength $cells] > 1 && $net ni [concat $shared XP XN]} {error "$net joins leaves but has no track"}
}

# Each leaf's shared ports in track order, so that its landing lines keep
# a supply between the two outputs
foreach cell $leaves {
    set sorted {}
    foreach net $shared {
        foreach p $leafports($cell) {
            if {[netof $cell [lindex $p 0]] eq $net} {lappend sorted $p}
        }
    }
    foreach p $leafports($cell) {
        if {[netof $cell [lindex $p 0]] ni $shared} {lappend sorted $p}
    }
    set leafports($cell) $sorted
}
foreach cell $leaves {
    set count($cell) 0
    foreach p $leafports($cell) {
        if {[netof $cell [lindex $p 0]] in $shared} {incr count($cell)}
    }
}

# The OTA is mirrored so that its ports face the stage's. It sits at the
# height where its INN port meets the stage's XP port.
lassign $extent(imacyc_cmfb) x1 y1 x2 y2
set xc [g [expr {0.8 * $count(imacyc_cmfb) + 3.0 - $x1}]]
place imacyc_cmfb cmfb $xc [g [expr {-$y1}]]
set origin(imacyc_cmfb) [list $xc [g [expr {-$y1}]] 1]

lassign $extent(imacyc_ota) ox1 oy1 ox2 oy2
set xo [g [expr {$xc + $x2 + 3.0 + $ox2}]]
lassign $extent(imacyc_stage) sx1 sy1 sx2 sy2
set gap [expr {0.8 * ($count(imacyc_ota) + $count(imacyc_stage)) + 6.0}]
set xs [g [expr {$xo - $ox1 + $gap - $sx1}]]
set ys [g [expr {-$sy1}]]
set yo [g [expr {$ys + [lindex [portat imacyc_stage XP] 1] - [lindex [portat imacyc_ota INN] 1]}]]
box [g $xo]um [g $yo]um [g $xo]um [g $yo]um
getcell imacyc_ota h child 0 0
identify ota
place imacyc_stage stage $xs $ys
set origin(imacyc_ota) [list $xo $yo -1]
set origin(imacyc_stage) [list $xs $ys 1]

# Outer end of a leaf port in the parent, and the way it faces
proc outer {cell net} {
    global origin
    lassign $origin($cell) dx dy dir
    lassign [portat $cell $net] x y
    list [expr {$dx + $dir * $x}] [expr {$dy + $y}] $dir
}

# Summing nodes
lassign [outer imacyc_stage XP] xa ya
lassign [outer imacyc_ota INN] xb yb
path m3 0.4 [expr {$xb - 0.2}] $ya [expr {$xa + 0.2}] $ya
lassign [outer imacyc_stage XN] xa ya
lassign [outer imacyc_ota INP] xb yb
set xj [expr {($xa + $xb) / 2.0}]
path m3 0.4 [expr {$xb - 0.2}] $yb $xj $yb
via via3 $xj $yb
path m4 0.4 $xj [expr {$yb + 0.2}] $xj [expr {$ya - 0.2}]
via via3 $xj $ya
path m3 0.4 $xj $ya [expr {$xa + 0.2}] $ya

# Shared nets down to the channel, one metal 4 line a leaf port
set bottom [tcl::mathfunc::min [expr {$yo + $oy1}] 0]
channel PC [expr {$bottom - 3.0 - 0.8 * [llength $shared]}] $shared
foreach cell $leaves {
    set k 0
    foreach p $leafports($cell) {
        set net [netof $cell [lindex $p 0]]
        lassign [outer $cell [lindex $p 0]] xp yp dir
        if {$net ni $shared} {
            if {$net ni {XP XN CMC}} {
                pin $net m3 $xp [expr {$yp - 0.2}] [expr {$xp + 0.4 * $dir}] [expr {$yp + 0.2}]
            }
            continue
        }
        set xv [expr {$xp - $dir * (0.5 + 0.8 * $k)}]
        path m3 0.4 [expr {$xp + 0.4 * $dir}] $yp $xv $yp
        via via3 $xv $yp
        path m4 0.4 $xv [expr {$yp + 0.2}] $xv [expr {$track(PC,$net) - 0.2}]
        via via3 $xv $track(PC,$net)
        lappend track(PC,$net,xs) $xv
        incr k
    }
}
tracks PC

foreach net $shared {
    if {$net eq "CMC"} continue
    set xl [expr {[tcl::mathfunc::min {*}$track(PC,$net,xs)] - 0.3}]
    set y $track(PC,$net)
    pin $net m3 $xl [expr {$y - 0.2}] [expr {$xl + 0.4}] [expr {$y + 0.2}] \
        [expr {$net eq "VDDA" ? "power" : $net eq "VSS" ? "ground" : ""}]
}

finish $topcell
