# imacyc_cmfb: switched-capacitor common-mode sense and refresh
source [file join [file dirname [info script]] lib.tcl]
start imacyc_cmfb

# Capacitors, mirrored about the centre: refresh pairs outside, sense inside
set px 6.8
set py 3.9
set tops {ACP BCP CMC CMC CMC CMC BCN ACN}
set bottoms {
    {AOP AOP} {BOP BOP} {OUTP OUTN} {OUTN OUTP} {OUTN OUTP} {OUTP OUTN} {BON BON} {AON AON}
}
array set capname {AOP CRAP BOP CRBP AON CRAN BON CRBN OUTP CSP OUTN CSN}
set unit [unitcap]
set count [dict create]
for {set c 0} {$c < 8} {incr c} {
    for {set r 0} {$r < 2} {incr r} {
        set cap $capname([lindex $bottoms $c $r])
        dict incr count $cap
        place $unit ${cap}_[dict get $count $cap] [expr {$c * $px}] [expr {$r * $py}]
    }
}

# Top plates straight down on metal 4, bottom plates on metal 2 to the
# right; the outputs at the two ends of every channel
channel CA -11.2 {OUTN AON BON BCN ACN CMC ACP BCP BOP AOP OUTP}
for {set c 0} {$c < 8} {incr c} {
    set x [expr {$c * $px}]
    set net [lindex $tops $c]
    rect m4 [expr {$x - 1.71}] [expr {$track(CA,$net) - 0.2}] [expr {$x + 0.25}] [expr {$py + 0.98}]
    via via3 [expr {$x - 0.73}] $track(CA,$net)
    lappend track(CA,$net,xs) [expr {$x - 0.73}]
    set used {}
    for {set r 0} {$r < 2} {incr r} {
        set y [expr {$r * $py}]
        set bottom [lindex $bottoms $c $r]
        set xt [expr {$x + ($bottom eq "OUTN" ? 3.3 : 2.6)}]
        rect m3 [expr {$x + 2.0}] [expr {$y - 0.25}] [expr {$xt + 0.2}] [expr {$y + 0.25}]
        via via2 $xt $y
        dict set used $bottom [list $xt $y]
    }
    dict for {net p} $used {
        drop [lindex $p 0] [lindex $p 1] CA $net
    }
}

# Switches: transmission gates of each side, then the reference and
# the phase logic in the middle
set gates {
    {AP1 AOP VCM RA RAB} {AP2 ACP VREF RA RAB} {AP3 AOP OUTP P2 P2B} {AP4 ACP CMC P2 P2B}
    {BP1 BOP VCM RB RBB} {BP2 BCP VREF RB RBB} {BP3 BOP OUTP P1 P1B} {BP4 BCP CMC P1 P1B}
    {R1 VREF VBN PDB PD} {R2 VREF VCMI PD PDB} {R3 CMC VCMI PD PDB}
}
set logicn {
    {ML2 PDB VSS PD} {MLA3 RAB VSS P1} {MLA4 RAB VSS PD} {MLA6 RA VSS RAB}
    {MLB3 RBB VSS P2} {MLB4 RBB VSS PD} {MLB6 RB VSS RBB}
}
set logicp {
    {ML1 PDB VDDA PD} {MLA1 NA VDDA P1} {MLA2 RAB NA PD} {MLA5 RA VDDA RAB}
    {MLB1 NB VDDA P2} {MLB2 RBB NB PD} {MLB5 RB VDDA RBB}
}
set mirror {
    {BN4 BCN CMC P1 P1B} {BN3 BON OUTN P1 P1B} {BN2 BCN VREF RB RBB} {BN1 BON VCM RB RBB}
    {AN4 ACN CMC P2 P2B} {AN3 AON OUTN P2 P2B} {AN2 ACN VREF RA RAB} {AN1 AON VCM RA RAB}
}

set sd {OUTP AOP ACP BOP BCP VCM VREF CMC VBN VCMI BCN BON ACN AON OUTN}
set logicnets {PDB RAB RA RBB RB}
set s10 [expr {-11.2 - 0.6 - 16.8}]
channel S1 $s10 [concat $sd $logicnets VSS]
set n1 [expr {$s10 - 1.6}]
set g0 [expr {$n1 - 1.5 - 8.0}]
channel G $g0 {RA RAB RB RBB P1 P1B P2 P2B PD PDB}
set p1 [expr {$g0 - 0.8}]
set ytap [expr {$p1 - 3.0}]
channel S2 [expr {$ytap - 0.9 - 18.4}] [concat $sd $logicnets VDDA NA NB]

# The PMOS sits 0.8 um right of its NMOS so that their gate drops, which
# meet in the channel between the rows, never overlap
set x -2.0
foreach t [concat $gates [lmap n $logicn p $logicp {list L $n $p}] $mirror] {
    if {[lindex $t 0] eq "L"} {
        lassign [lindex $t 1] name a b gate
        mos $name nfet_01v8 0.5 0.15 1 $x $n1 bottom
        hook $name a S1 $a
        hook $name b S1 $b
        hook $name g G $gate
        lassign [lindex $t 2] name a b gate
        mos $name pfet_01v8_hvt 1.6 0.15 1 [expr {$x + 0.8}] $p1 top
        hook $name a S2 $a
        hook $name b S2 $b
        hook $name g G $gate
    } else {
        lassign $t name a b gaten gatep
        mos MN$name nfet_01v8_lvt 1 0.15 1 $x $n1 bottom
        mos MP$name pfet_01v8_lvt 2 0.35 1 [expr {$x + 0.8}] $p1 top
        hook MN$name a S1 $a
        hook MN$name b S1 $b
        hook MN$name g G $gaten
        hook MP$name a S2 $a
        hook MP$name b S2 $b
        hook MP$name g G $gatep
    }
    set x [expr {$x + 3.0}]
}
set xr $x

# Well and taps of the switch rows
tap n -3.5 [expr {$ytap - 0.25}] [expr {$xr - 0.5}] [expr {$ytap + 0.25}]
foreach xv [list -3.0 [expr {$xr - 1.0}]] {
    via mcon $xv $ytap
    via via1 $xv $ytap
    drop $xv $ytap S2 VDDA
}
rect nwell -4.1 [expr {$ytap - 0.8}] [expr {$xr + 0.1}] [expr {$p1 + 0.5}]

# Links between channels
set xl -5.0
foreach net {OUTN AON BON BCN ACN CMC ACP BCP BOP AOP OUTP} {
    link $net $xl CA S1
    set xl [expr {$xl - 0.8}]
}
set xl [expr {$xr + 0.5}]
foreach net [concat $sd $logicnets] {
    link $net $xl S1 S2
    set xl [expr {$xl + 0.8}]
}
foreach net $logicnets {
    link $net $xl S1 G
    set xl [expr {$xl + 0.8}]
}

foreach chan {CA S1 G S2} {tracks $chan}
guardring
lassign $ring x1 y1 x2 y2
tap p $x1 [expr {$n1 - 1.35}] [expr {$xr - 1.0}] [expr {$n1 - 0.85}]
tie S1 VSS $x2

# Ports
terminal VDDA S2 power
terminal VSS S1 ground
foreach net {OUTP OUTN CMC VCM VBN VCMI} {terminal $net S1}
foreach net {PD P1 P1B P2 P2B} {terminal $net G}

finish $topcell
