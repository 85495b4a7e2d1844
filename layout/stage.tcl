# imacyc_stage: capacitor array, switches and early-edge gating
source [file join [file dirname [info script]] lib.tcl]
start imacyc_stage

# Capacitor array
# Columns 1 to 12 and rows 1 to 10 hold the 118 units, columns 0 and 13 and
# rows 0 and 11 the dummy ring. A column shares one top plate, and C1 and C2
# alternate along it with the phase mirrored about the centre; the two slots
# left over, at the foot of columns 2 and 12, hold dummies too.
set px 6.8
set py 3.9
set kinds {- T12P T12N T3P T3N T12P T12N T12N T12P T3N T3P T12N T12P}
set phase {- 0 1 - - 0 1 0 1 - - 0 1}
set spares {{12 1} {2 1}}

set unit [unitcap]

proc dummy {c r} {
    global px py
    set x [expr {$c * $px}]
    set y [expr {$r * $py}]
    rect m4 [expr {$x - 1.71}] [expr {$y - 0.98}] [expr {$x + 2.085}] [expr {$y + 0.98}]
}

set count [dict create]
for {set c 0} {$c <= 13} {incr c} {
    for {set r 0} {$r <= 11} {incr r} {
        set x [expr {$c * $px}]
        set y [expr {$r * $py}]
        set edge [expr {$c == 0 || $c == 13 || $r == 0 || $r == 11}]
        if {$edge || [lsearch $spares [list $c $r]] >= 0} {
            set name D_${c}_$r
        } else {
            set kind [lindex $kinds $c]
            set side [string index $kind end]
            if {[string match T3* $kind]} {
                set cap C3$side
            } elseif {($r % 2 == 1) == ([lindex $phase $c] == 0)} {
                set cap C1$side
            } else {
                set cap C2$side
            }
            dict incr count $cap
            set name ${cap}_[dict get $count $cap]
        }
        place $unit $name $x $y
    }
}
puts "units: $count"

# Dummies: top plate shorted to the bottom plate and tied to VSS. They are
# joined on metal 4 and, along the top row where the top-plate lines leave,
# on metal 5, since metal 3 must keep 1.34 um from every other unit's MiM.
for {set c 0} {$c <= 13} {incr c} {
    dummy $c 0
    dummy $c 11
    via via4 [expr {$c * $px + 0.93}] [expr {11 * $py}]
    if {$c < 13} {
        rect m4 [expr {$c * $px + 2.0}] -0.6 [expr {($c + 1) * $px - 1.6}] 0.6
    }
}
rect m5 -0.6 [expr {11 * $py - 0.8}] [expr {13 * $px + 0.6}] [expr {11 * $py + 0.8}]
foreach c {0 13} {
    for {set r 0} {$r <= 10} {incr r} {
        if {$r > 0} {dummy $c $r}
        rect m4 [expr {$c * $px - 0.6}] [expr {$r * $py + 0.9}] [expr {$c * $px + 0.6}] [expr {($r + 1) * $py - 0.9}]
    }
}
foreach spare $spares {
    lassign $spare c r
    dummy $c $r
    rect m4 [expr {$c * $px - 0.6}] [expr {($r - 1) * $py + 0.9}] [expr {$c * $px + 0.6}] [expr {$r * $py - 0.9}]
}

# Channels around the array
set ytop [expr {11 * $py + 1.375}]
channel BC -8.0 {OUTP B1P B2P VSS B2N B1N OUTN}
set ts0 [expr {$ytop + 1.4}]
set ts1 [channel TS $ts0 {XN T3N T12N VCMI T12P T3P XP}]

# Top plates: metal 4 along each column, out through the channel to its left
# above the last unit, since the dummies' metal 4 fills the column itself
for {set c 1} {$c <= 12} {incr c} {
    set net [lindex $kinds $c]
    set x [expr {$c * $px}]
    set r0 [expr {[lsearch $spares [list $c 1]] >= 0 ? 2 : 1}]
    rect m4 [expr {$x - 1.71}] [expr {$r0 * $py - 0.98}] [expr {$x + 0.25}] [expr {10 * $py + 0.98}]
    rect m4 [expr {$x - 3.3}] [expr {10 * $py - 0.6}] [expr {$x - 1.71}] [expr {10 * $py + 0.6}]
    set xe [expr {$x - 3.0}]
    rect m4 [expr {$xe - 0.3}] [expr {10 * $py - 0.6}] [expr {$xe + 0.3}] [expr {$track(TS,$net) + 0.3}]
    via via3 $xe $track(TS,$net)
    lappend track(TS,$net,xs) $xe
}

# Bottom plates: metal 3 stubs to metal 2 lines in the channel on the right
for {set c 1} {$c <= 12} {incr c} {
    set kind [lindex $kinds $c]
    set side [string index $kind end]
    set x [expr {$c * $px}]
    set used {}
    for {set r 1} {$r <= 10} {incr r} {
        if {[lsearch $spares [list $c $r]] >= 0} continue
        set y [expr {$r * $py}]
        if {[string match T3* $kind]} {
            set net OUT$side
            set xt [expr {$x + 2.6}]
        } elseif {($r % 2 == 1) == ([lindex $phase $c] == 0)} {
            set net B1$side
            set xt [expr {$x + 2.6}]
        } else {
            set net B2$side
            set xt [expr {$x + 3.3}]
        }
        rect m3 [expr {$x + 2.0}] [expr {$y - 0.25}] [expr {$xt + 0.2}] [expr {$y + 0.25}]
        via via2 $xt $y
        dict set used $net [list $xt $y]
    }
    dict for {net p} $used {
        drop [lindex $p 0] [lindex $p 1] BC $net
    }
}

# Shields left of the C3 columns
# The C2 stubs of the column to the left coupled about 0.45 fF into the other
# side's C3 top plate. B2 steps from its DAC level to the output when the hold
# starts, so that charge moved the held residue by about 3 mV. VSS strips on
# metal 4, tied to the dummy ring at the foot of the array, screen the stubs.
foreach c {3 4 9 10} {
    set x [expr {$c * $px}]
    rect m4 [expr {$x - 2.5}] 0.6 [expr {$x - 2.1}] [expr {10 * $py - 1.0}]
}

rect m4 -0.3 -0.9 0.3 $track(BC,VSS)
via via3 0 $track(BC,VSS)
lappend track(BC,VSS,xs) 0

# Top-plate switches
set t1 [expr {$ts1 + 0.6 + 8}]
set topsw {
    {MT12VP nfet_01v8 8 0.15 2 T12P VCMI T12V}
    {MT12XP nfet_01v8 8 0.15 2 XP T12P T12XE}
    {MT3VP nfet_01v8 8 0.15 2 T3P VCMI T3V}
    {MT3XP nfet_01v8 16 0.15 2 XP T3P T3XE}
    {MRXP nfet_01v8 4 0.15 1 XP VCMI RST}
    {MRXN nfet_01v8 4 0.15 1 XN VCMI RST}
    {MT3XN nfet_01v8 16 0.15 2 XN T3N T3XE}
    {MT3VN nfet_01v8 8 0.15 2 T3N VCMI T3V}
    {MT12XN nfet_01v8 8 0.15 2 XN T12N T12XE}
    {MT12VN nfet_01v8 8 0.15 2 T12N VCMI T12V}
}
set xt1 [row top $t1 2 1.5 $topsw]
set tg1 [channel TG [expr {$t1 + 0.9}] {T12V T12XE T3V T3XE RST P1 T12X T12XB NOE T3X NA}]
foreach d $topsw {
    lassign $d name - - - - a b gate
    hook $name a TS $a
    hook $name b TS $b
    hook $name g TG $gate
}

# Early-edge gating, NMOS then PMOS
set t2 [expr {$tg1 + 1.0}]
set gaten {
    {MG3 nfet_01v8 0.5 0.15 1 NOE VSS P1}
    {MG4 nfet_01v8 0.5 0.15 1 NOE VSS T3V}
    {MG6 nfet_01v8 1 0.15 1 T12XB VSS T12X}
    {MG9 nfet_01v8 2 0.15 1 T12XE VSS T12XB}
    {MG10 nfet_01v8 2 0.15 1 T12XE VSS NOE}
    {MG13 nfet_01v8 1 0.15 1 NA G3 T3X}
    {MG14 nfet_01v8 1 0.15 1 G3 VSS T12V}
    {MG16 nfet_01v8 2 0.15 1 T3XE VSS NA}
}
set gatep {
    {MG1 pfet_01v8_hvt 3.2 0.15 1 G1 VDDA P1}
    {MG2 pfet_01v8_hvt 3.2 0.15 1 NOE G1 T3V}
    {MG5 pfet_01v8_hvt 3.2 0.15 1 T12XB VDDA T12X}
    {MG7 pfet_01v8_hvt 12.8 0.15 2 G2 VDDA T12XB}
    {MG8 pfet_01v8_hvt 12.8 0.15 2 T12XE G2 NOE}
    {MG11 pfet_01v8_hvt 1.6 0.15 1 NA VDDA T3X}
    {MG12 pfet_01v8_hvt 1.6 0.15 1 NA VDDA T12V}
    {MG15 pfet_01v8_hvt 6.4 0.15 1 T3XE VDDA NA}
}
# The gating row is placed clear of the switch row, so that the gate drops
# from both rows into the channel between them never share an x
set xn [row bottom $t2 [expr {$xt1 + 3.0}] 1.0 $gaten]
set xp0 [expr {$xn + 2.0}]
set xp [row bottom $t2 $xp0 1.0 $gatep]
set t2s [channel T2S [expr {$t2 + 7.0}] {VSS G1 NOE T12XB G2 T12XE NA G3 T3XE VDDA}]
foreach d [concat $gaten $gatep] {
    lassign $d name - - - - a b gate
    hook $name a T2S $a
    hook $name b T2S $b
    hook $name g TG $gate
}

# Well and tap of the gating PMOS
set xt [expr {$xp + 1.0}]
tap n [expr {$xp0 - 0.2}] [expr {$t2 - 1.35}] [expr {$xt + 0.5}] [expr {$t2 - 0.85}]
tap n $xt [expr {$t2 - 1.35}] [expr {$xt + 0.5}] [expr {$t2 + 2.5}]
via mcon [expr {$xt + 0.25}] [expr {$t2 + 2.2}]
via via1 [expr {$xt + 0.25}] [expr {$t2 + 2.2}]
drop [expr {$xt + 0.25}] [expr {$t2 + 2.2}] T2S VDDA
rect nwell [expr {$xp0 - 0.6}] [expr {$t2 - 1.75}] [expr {$xt + 1.0}] [expr {$t2 + 6.8}]

set xl [expr {$xt + 2.5}]
foreach net {NOE T12XB T12XE NA T3XE} {
    link $net $xl TG T2S
    set xl [expr {$xl + 0.8}]
}

# Bottom-plate, DAC and reset transmission gates
set bs1 [expr {-8.0 - 0.6}]
set bs0 [expr {$bs1 - 7.2}]
channel BS $bs0 {OUTP B1P B2P VREFP VCM VREFN B2N B1N OUTN}
set b1 [expr {$bs0 - 0.6 - 5.0}]
set bg0 [expr {$b1 - 1.0 - 9.6}]
channel BG $bg0 {RSTB DMIDB DDNB DUPB B2OB B1OB RST DMID DDN DUP B2O B1O}
set b2 [expr {$bg0 - 0.8}]
set tgs {
    {B1OP B1P OUTP B1O}
    {B2OP B2P OUTP B2O}
    {DUPP B2P VREFP DUP 30 3}
    {DDNP B2P VREFN DDN}
    {DMIDP B2P VCM DMID}
    {RST OUTP OUTN RST}
    {DMIDN B2N VCM DMID}
    {DDNN B2N VREFP DDN 30 3}
    {DUPN B2N VREFN DUP}
    {B2ON B2N OUTN B2O}
    {B1ON B1N OUTN B1O}
}
set x 8
# The PMOS at VREFP is 30/0.35 in three fingers, the others 20/0.35 in two
foreach t $tgs {
    lassign $t name a b gate pw pnf
    if {$pw eq ""} {set pw 20; set pnf 2}
    mos MN$name nfet_01v8_lvt 10 0.15 2 [expr {$x + 1.6}] $b1 bottom
    mos MP$name pfet_01v8_lvt $pw 0.35 $pnf [expr {$x + 1.6}] $b2 top
    set x [expr {$x + 5.0}]
}
set xr [expr {$x - 1.8}]
set ytap [expr {$b2 - 10 - 1.0}]
set bs2 [channel BS2 [expr {$ytap - 0.9 - 8.0}] {OUTP B1P B2P VREFP VDDA VCM VREFN B2N B1N OUTN}]
foreach t $tgs {
    lassign $t name a b gate
    hook MN$name a BS $a
    hook MN$name b BS $b
    hook MN$name g BG $gate
    hook MP$name a BS2 $a
    hook MP$name b BS2 $b
    hook MP$name g BG ${gate}B
}

# Well and tap of the transmission-gate PMOS
tap n 7 [expr {$ytap - 0.25}] $xr [expr {$ytap + 0.25}]
foreach xv [list 7.5 [expr {$xr - 0.5}]] {
    via mcon $xv $ytap
    via via1 $xv $ytap
    drop $xv $ytap BS2 VDDA
}
rect nwell 6.4 [expr {$ytap - 0.8}] [expr {$xr + 0.6}] [expr {$b2 + 0.5}]

# Links between channels
set xl -3.5
foreach net {B1P B2P OUTP B1N B2N OUTN} {
    link $net $xl BC BS
    set xl [expr {$xl - 0.8}]
}
set xl [expr {$xr + 1.5}]
foreach net {B1P B2P OUTP VREFP VREFN VCM B1N B2N OUTN} {
    link $net $xl BS BS2
    set xl [expr {$xl + 0.8}]
}
set xl [expr {max($xl, 13 * $px + 3.5, $xp + 9)}]
link VDDA $xl T2S BS2
link VSS [expr {$xl + 0.8}] T2S BC
link RST [expr {$xl + 1.6}] TG BG

# The summing-node tracks run the same length, since both nodes float in the
# hold and their wiring to fixed nets must match (the XP spur in the parent
# balances the rest). XN's switches sit at the right of the row, so its track
# spans the channel, where XP's stopped half way.
lappend track(TS,XP,xs) [tcl::mathfunc::max {*}$track(TS,XN,xs)]

# Guard ring, tied to VSS on the right
foreach chan {BC TS TG T2S BS BG BS2} {tracks $chan}
guardring
lassign $ring x1 y1 x2 y2

# Substrate taps along the NMOS rows, joined to the ring on the left
tap p $x1 [expr {$t1 + 0.75}] [expr {$xt1 + 1.0}] [expr {$t1 + 1.25}]
tap p $x1 [expr {$t2 - 1.35}] [expr {$xn + 0.5}] [expr {$t2 - 0.85}]
tap p $x1 [expr {$b1 - 1.35}] [expr {$xr + 1.0}] [expr {$b1 - 0.85}]

tie T2S VSS $x2

# Ports
terminal VDDA T2S power
terminal VSS T2S ground
foreach net {B1P B2P B1N B2N OUTP OUTN} {terminal $net BC}
foreach net {VREFP VREFN VCM} {terminal $net BS}
foreach net {XP XN VCMI} {terminal $net TS}
foreach net {RST RSTB B1O B1OB B2O B2OB DUP DUPB DMID DMIDB DDN DDNB} {terminal $net BG}
foreach net {T12V T12X T3V T3X P1} {terminal $net TG}

finish $topcell
