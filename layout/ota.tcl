# imacyc_ota: folded cascode with gain-boosted NMOS cascodes
source [file join [file dirname [info script]] lib.tcl]
start imacyc_ota

# PMOS on VDDA: output sources and cascodes mirrored, each source in two
# halves over two bands to keep the bands short, then the bias devices
set pvdd {
    {M9N_1 pfet_01v8 200 1.4 10 SN VDDA VBP}
    {M7N pfet_01v8 480 1 24 OUTN SN VCP}
    {M7P pfet_01v8 480 1 24 OUTP SP VCP}
    {M9P_1 pfet_01v8 200 1.4 10 SP VDDA VBP}
}
set pbias {
    {M9N_2 pfet_01v8 200 1.4 10 SN VDDA VBP}
    {MB7 pfet_01v8 160 1.4 6 VBP VDDA VBP}
    {MD1 pfet_01v8_hvt 1.6 0.15 1 PDB VDDA PD}
    {MD5 pfet_01v8 1 0.15 1 IN1 VDDA PDB}
    {MD6 pfet_01v8 1 0.15 1 IN2 VDDA PDB}
    {MD7 pfet_01v8 1 0.15 1 VBP VDDA PDB}
    {MD8 pfet_01v8 1 0.15 1 VCP VDDA PDB}
    {MB9 pfet_01v8 140 1 5 VCP YP VCP}
    {MB10 pfet_01v8 9 1 2 YP VDDA VCP}
    {M9P_2 pfet_01v8 200 1.4 10 SP VDDA VBP}
}
set ptail {
    {MD10 pfet_01v8_lvt 1 0.35 1 OUTP VCM PDB}
    {MD12 pfet_01v8_lvt 1 0.35 1 OUTN VCM PDB}
    {MA7N pfet_01v8_lvt 10 2 1 ADN VDDA ADN}
    {MA8N pfet_01v8_lvt 10 2 1 GN VDDA ADN}
    {MA0N pfet_01v8 20 1 2 ATN VDDA IN1}
    {M0A pfet_01v8 90 1 9 TAIL VDDA IN1}
    {MB4 pfet_01v8 10 1 1 IN1 VDDA IN1}
    {MB5 pfet_01v8 10 1 1 IN2 VDDA IN2}
    {M0B pfet_01v8 90 1 9 TAIL VDDA IN2}
    {MA0P pfet_01v8 20 1 2 ATP VDDA IN1}
    {MA8P pfet_01v8_lvt 10 2 1 GP VDDA ADP}
    {MA7P pfet_01v8_lvt 10 2 1 ADP VDDA ADP}
}

# Input pair, one finger an instance: the rows run A B A B and B A B A,
# with a dummy at each end, tied to TAIL. The two rows face each other
# across one gate channel, so INP and INN have one track each.
proc pairrow {first} {
    set fingers {{DUM pfet_01v8_lvt 10 0.35 1 TAIL TAIL TAIL}}
    for {set k 0} {$k < 48} {incr k} {
        if {($k % 2 == 0) == ($first eq "A")} {
            lappend fingers [list M1 pfet_01v8_lvt 10 0.35 1 FN TAIL INP]
        } else {
            lappend fingers [list M2 pfet_01v8_lvt 10 0.35 1 FP TAIL INN]
        }
    }
    lappend fingers {DUM pfet_01v8_lvt 10 0.35 1 TAIL TAIL TAIL}
    return $fingers
}
proc numbered {devices} {
    global serial
    lmap d $devices {
        set name [lindex $d 0]
        dict incr serial $name
        lreplace $d 0 0 ${name}_[dict get $serial $name]
    }
}
set serial [dict create]

# Boosters, each pair in its own well tied to its tail
set boostn {
    {MA1N pfet_01v8 20 1 2 AF1N ATN FN}
    {MA2N pfet_01v8 20 1 2 AF2N ATN YN}
}
set boostp {
    {MA2P pfet_01v8 20 1 2 AF2P ATP YN}
    {MA1P pfet_01v8 20 1 2 AF1P ATP FP}
}

# NMOS: folding sinks and cascodes mirrored; output presets first, where the
# output lines leave, then bias and power-down
set nfold {
    {MA3N nfet_01v8 44 2 4 AF1N VSS IP1}
    {MA4N nfet_01v8 44 2 4 AF2N VSS IP1}
    {M3N nfet_01v8 240 1 30 FN VSS IP1}
    {M4N nfet_01v8 80 1 10 FN VSS CMC}
    {M5N nfet_01v8 120 0.35 24 OUTN FN GN}
    {M5P nfet_01v8 120 0.35 24 OUTP FP GP}
    {M4P nfet_01v8 80 1 10 FP VSS CMC}
    {M3P nfet_01v8 240 1 30 FP VSS IP1}
    {MA4P nfet_01v8 44 2 4 AF2P VSS IP1}
    {MA3P nfet_01v8 44 2 4 AF1P VSS IP1}
}
set nbias {
    {MD9 nfet_01v8_lvt 1 0.15 1 OUTP VCM PD}
    {MD11 nfet_01v8_lvt 1 0.15 1 OUTN VCM PD}
    {MDN nfet_01v8 1 0.15 1 GN VSS PD}
    {MA5N nfet_01v8 12 0.5 1 GN AF1N IP2}
    {MA6N nfet_01v8 12 0.5 1 ADN AF2N IP2}
    {MB1 nfet_01v8 32 1 4 IP1 VSS IP1}
    {MB2 nfet_01v8 8.6 1 1 IP2 YN IP2}
    {MB3 nfet_01v8 5.2 4 1 YN VSS IP2}
    {MB6 nfet_01v8 64 1 8 VBP VSS IP1}
    {MB8 nfet_01v8 32 1 4 VCP VSS IP1}
    {MD2 nfet_01v8 0.5 0.15 1 PDB VSS PD}
    {MD3 nfet_01v8 1 0.15 1 IP1 VSS PD}
    {MD4 nfet_01v8 1 0.15 1 IP2 VSS PD}
    {MA6P nfet_01v8 12 0.5 1 ADP AF2P IP2}
    {MA5P nfet_01v8 12 0.5 1 GP AF1P IP2}
    {MDP nfet_01v8 1 0.15 1 GP VSS PD}
}

set y 0
set y [band PV $y 0 1.2 $pvdd VDDA]
set y [band PW [expr {$y - 1.5}] 0 1.2 $pbias VDDA]
set y [band PL [expr {$y - 1.5}] 0 1.2 $ptail VDDA]
set y [band PA [expr {$y - 2.0}] 0 0.3 [numbered [pairrow A]] TAIL 1 1]
# Row B sits half a finger to the right, so that the gate drops of the two
# rows into their shared channel never meet
set half [expr {([devwidth pfet_01v8_lvt 10 0.35 1 top] + 0.3) / 2.0}]
set y [band PB $y $half 0.3 [numbered [pairrow B]] TAIL 1 0 PAG]
set y [band NF [expr {$y - 1.5}] 0 1.2 $nfold VSS]
set y [band BN [expr {$y - 2.0}] 0 1.2 $boostn ATN 1]
set y [band BP [expr {$y - 2.0}] 0 1.2 $boostp ATP 1]
set y [band NB [expr {$y - 1.5}] 0 1.2 $nbias VSS]

# Compensation capacitors, CN and CP to VSS, top plates down on metal 4;
# eight units a net in four rows
set unit [unitcap]
set ccrows 4
set yc [expr {$y - 1.5 - 1.375 - 1.34}]
set count [dict create]
foreach c {0 1 2 3} net {CN CP CP CN} {
    for {set r 0} {$r < $ccrows} {incr r} {
        set cap [expr {$net eq "CN" ? "CCN" : "CCP"}]
        dict incr count $cap
        place $unit ${cap}_[dict get $count $cap] [expr {$c * 6.8}] [expr {$yc - $r * 3.9}]
    }
}
channel CC [expr {$yc - ($ccrows - 1) * 3.9 - 1.175 - 1.34 - 0.2 - 4.0}] {VSS GP GN CP CN}
foreach c {0 1 2 3} net {CN CP CP CN} {
    set x [expr {$c * 6.8}]
    rect m4 [expr {$x - 1.71}] [expr {$track(CC,$net) - 0.2}] [expr {$x + 0.25}] [expr {$yc + 0.98}]
    via via3 [expr {$x - 0.73}] $track(CC,$net)
    lappend track(CC,$net,xs) [expr {$x - 0.73}]
    for {set r 0} {$r < $ccrows} {incr r} {
        set yu [expr {$yc - $r * 3.9}]
        rect m3 [expr {$x + 2.0}] [expr {$yu - 0.25}] [expr {$x + 2.8}] [expr {$yu + 0.25}]
        via via2 [expr {$x + 2.6}] $yu
    }
    drop [expr {$x + 2.6}] $yc CC VSS
}

# Series resistors of the compensation, upright right of the capacitors;
# the kit cell is centred on its origin with a metal 1 head at each end
set rcell [rescell 0.35 13]
set ycr [expr {$yc - 5.8}]
foreach name {RZN RZP} top {GN GP} bottom {CN CP} xr {25.0 28.0} {
    place $rcell $name $xr $ycr
    set yh [expr {$ycr + 7.53}]
    via via1 $xr $yh
    path m2 0.3 $xr $yh [expr {$xr + 1.0}] $yh
    drop [expr {$xr + 1.0}] $yh CC $top
    set yl [expr {$ycr - 7.53}]
    via via1 $xr $yl
    drop $xr $yl CC $bottom
}

# One metal 4 line a net, all on the left where the bands start: outputs,
# inputs and folding nodes nearest, each pair with a supply or TAIL between
set nets {}
foreach key [array names track *,*] {
    if {![string match *,xs $key]} {dict lappend nets [lindex [split $key ,] 1] [lindex [split $key ,] 0]}
}
set order {OUTP VSS OUTN INP TAIL INN FN VDDA FP GN VCM GP SN SP VCP VBP AF1N AF2N AF1P AF2P
    ATN ATP ADN ADP YN YP PDB CMC PD IP1 IP2 IN1 IN2 CN CP}
foreach net [dict keys $nets] {
    if {$net ni $order} {error "$net has no place in the bus order"}
}
set xb -4.0
foreach net $order {
    if {[dict exists $nets $net] && [llength [dict get $nets $net]] > 1} {
        bus $net $xb
        set xb [expr {$xb - 0.8}]
    }
}

foreach key [array names track *,*,xs] {lappend chans [lindex [split $key ,] 0]}
foreach chan [lsort -unique $chans] {tracks $chan}
guardring
lassign $ring x1 y1 x2 y2
tie NBS VSS $x2

# Ports
terminal VDDA PVS power
terminal VSS NBS ground
foreach net {INP INN} {terminal $net PAG}
foreach net {OUTP OUTN} {terminal $net PVS}
terminal CMC NFG
foreach net {VCM IP1 IP2} {terminal $net NBS}
terminal PD NBG
foreach net {IN1 IN2} {terminal $net PLG}

finish $topcell
