# imacyc_mdac: OTA, stage network and CMFB around one column of landing
# lines. Reads the leaves' GDS and port files from the build folder.
source [file join [file dirname [info script]] lib.tcl]

set leaves {imacyc_ota imacyc_stage imacyc_cmfb}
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

# Placement. Every leaf has its ports on its left; the OTA is turned by 180
# degrees so that its ports face the stage's across the column, with its
# outputs low and its INN port level with the stage's XP port. The CMFB sits
# under the stage.
lassign $extent(imacyc_stage) sx1 sy1 sx2 sy2
lassign $extent(imacyc_ota) ox1 oy1 ox2 oy2
lassign $extent(imacyc_cmfb) cx1 cy1 cx2 cy2
# The gap keeps the XN jog 4 um from the last shared line (P1). At 2.4 um that
# line coupled 0.2 fF more into XN than into XP, and P1's step at the start of
# each hold offset the held residue by 1.8 mV.
set gap 16.0
set xo [g $ox2]
set xs [g [expr {$xo - $ox1 + $gap - $sx1}]]
set ys [g [expr {-$sy1}]]
set yo [g [expr {$ys + [lindex [portat imacyc_stage XP] 1] + [lindex [portat imacyc_ota INN] 1]}]]
set xc [g [expr {$xs + $sx1 - $cx1}]]
set yc [g [expr {-3.0 - $cy2}]]
box [g $xo]um [g $yo]um [g $xo]um [g $yo]um
getcell imacyc_ota 180 child 0 0
identify ota
place imacyc_stage stage $xs $ys
place imacyc_cmfb cmfb $xc $yc
set origin(imacyc_ota) [list $xo $yo -1]
set origin(imacyc_stage) [list $xs $ys 1]
set origin(imacyc_cmfb) [list $xc $yc 1]

# Outer end of a leaf port in the parent
proc outer {cell net} {
    global origin
    lassign $origin($cell) dx dy dir
    lassign [portat $cell $net] x y
    list [expr {$dx + $dir * $x}] [expr {$dy + $dir * $y}] $dir
}

# Summing nodes across the column, with a jog next to the stage where the
# two ports are not level
set k 0
set jogs {}
foreach a {XP XN} b {INN INP} {
    lassign [outer imacyc_stage $a] xa ya
    lassign [outer imacyc_ota $b] xb yb
    if {abs($ya - $yb) < 0.01} {
        path m3 0.4 [expr {$xb - 0.2}] $ya [expr {$xa + 0.2}] $ya
    } else {
        set xj [expr {$xa - 1.5 - 0.8 * $k}]
        lappend jogs [list $xj [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
        path m3 0.4 [expr {$xb - 0.2}] $yb $xj $yb
        via via3 $xj $yb
        path m4 0.4 $xj [expr {min($ya, $yb) - 0.2}] $xj [expr {max($ya, $yb) + 0.2}]
        via via3 $xj $ya
        path m3 0.4 $xj $ya [expr {$xa + 0.2}] $ya
        incr k
    }
}

# One metal 4 line a shared net, the outputs apart with a supply between
set users [dict create]
foreach cell $leaves {
    foreach p $leafports($cell) {dict lappend users [netof $cell [lindex $p 0]] $cell}
}
set shared {OUTP VSS OUTN VDDA CMC VCM IP1 VCMI PD P1}
dict for {net cells} $users {
    if {[llength $cells] > 1 && $net ni [concat $shared XP XN]} {error "$net joins leaves but has no line"}
}
set xl [expr {$xo - $ox1 + 1.5}]
foreach net $shared {
    set x($net) $xl
    set xl [expr {$xl + 0.8}]
}

# Landings, checked against each other: a line from the OTA side and one from
# the other side must not meet at the same height
set runs {}
foreach cell $leaves {
    foreach p $leafports($cell) {
        set net [netof $cell [lindex $p 0]]
        lassign [outer $cell [lindex $p 0]] xp yp dir
        if {$net in {XP XN}} {
            lappend runs [list [expr {$xo - $ox1}] [expr {$xs + $sx1}] $yp]
        } elseif {$net ni $shared} {
            if {$net ne "CMC"} {
                pin $net m3 $xp [expr {$yp - 0.2}] [expr {$xp + 0.4 * $dir}] [expr {$yp + 0.2}]
            }
        } else {
            set xv $x($net)
            foreach r $runs {
                lassign $r r1 r2 ry
                if {abs($ry - $yp) < 0.75 && $r1 < max($xp, $xv) && $r2 > min($xp, $xv)} {
                    error "$cell $net landing meets another at y $yp"
                }
            }
            lappend runs [list [expr {min($xp, $xv) - 0.2}] [expr {max($xp, $xv) + 0.2}] $yp]
            path m3 0.4 [expr {$xp + 0.4 * $dir}] $yp $xv $yp
            via via3 $xv $yp
            lappend landed($net) $yp
        }
    }
}
foreach net $shared {
    set y1 [expr {[tcl::mathfunc::min {*}$landed($net)] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$landed($net)] + 0.2}]
    path m4 0.4 $x($net) $y1 $x($net) $y2
    if {$net ne "CMC"} {
        pin $net m4 [expr {$x($net) - 0.2}] $y1 [expr {$x($net) + 0.2}] [expr {$y1 + 0.4}] \
            [expr {$net eq "VDDA" ? "power" : $net eq "VSS" ? "ground" : ""}]
    }
}

# VSS shield between P1 and each summing-node jog
# P1 steps at the start of every hold, while the summing nodes carry the held
# charge. With only 4.8 um of field between it and the XN jog, P1 coupled
# 0.13 fF more into XN than into XP, which shifted the held residue by about
# 0.9 mV. The strip rises to the VSS landing and takes its via there.
# The strip also reaches down beside the XP trim below.
lassign [outer imacyc_stage VSS] - yvss
lassign [outer imacyc_stage XP] - yxp
set trim 23.0
foreach jog $jogs {
    lassign $jog xj y1 y2
    set xsh [g [expr {($x(P1) + $xj) / 2.0}]]
    path m4 0.4 $xsh [expr {min($y1 - 2.0, $yxp - $trim - 0.5)}] $xsh [expr {$yvss + 0.2}]
    via via3 $xsh $yvss
}

# XP trim: a metal 4 spur on XP beside the XN jog's VSS strip, reaching down
# into the free part of the column. In the hold both summing nodes float and
# move together by tens of mV, so a difference in their wiring to fixed nets
# moves the held residue. The XN jog and its shield, and XN's longer track in
# the stage, gave XN 2.35 fF more; the spur leaves XP 0.57 fF more, which
# centres the held-residue shift over the corners.
set xtr [g [expr {$xsh + 1.2}]]
path m4 0.4 $xtr [expr {$yxp + 0.2}] $xtr [expr {$yxp - $trim}]
via via3 $xtr $yxp

finish $topcell
