# DEVICES OF EACH BLOCK: name model W L nf drain gate source bulk (W is the sum over the nf fingers;
# a group of equal nf=1 units in blocks/*.spice is one device here, a finger for each unit)
set sizes {
    apc {
        XMCN1 nfet_01v8     0.42 0.15 1  CLKB CLK  VSSD VSSD
        XMCP1 pfet_01v8     0.84 0.25 1  CLKB CLK  VDDD VDDD
        XMCN2 nfet_01v8     0.84 0.15 1  CLKI CLKB VSSD VSSD
        XMCP2 pfet_01v8     1.68 0.25 1  CLKI CLKB VDDD VDDD
        XMAN1 nfet_01v8     1.26 0.15 1  ENB  CLKI AX1  VSSD
        XMAN2 nfet_01v8     1.26 0.15 1  AX1  LP   AX2  VSSD
        XMAN3 nfet_01v8     1.26 0.15 1  AX2  LN   VSSD VSSD
        XMAP1 pfet_01v8     1    0.25 1  ENB  CLKI VDDD VDDD
        XMAP2 pfet_01v8     1    0.25 1  ENB  LP   VDDD VDDD
        XMAP3 pfet_01v8     1    0.25 1  ENB  LN   VDDD VDDD
        XMEN  nfet_01v8     1    0.15 1  EN   ENB  VSSD VSSD
        XMEP  pfet_01v8     2    0.25 1  EN   ENB  VDDD VDDD
    }
    latch {
        XMD1N nfet_01v8     0.42 0.8  1  D1   CLKI VSSD VSSD
        XMD1P pfet_01v8     0.42 0.8  1  D1   CLKI VDDD VDDD
        XMD2N nfet_01v8     0.42 0.8  1  D2   D1   VSSD VSSD
        XMD2P pfet_01v8     0.42 0.8  1  D2   D1   VDDD VDDD
        XMD3N nfet_01v8     0.42 0.8  1  D3   D2   VSSD VSSD
        XMD3P pfet_01v8     0.42 0.8  1  D3   D2   VDDD VDDD
        XMD4N nfet_01v8     0.84 0.15 1  CLKR D3   VSSD VSSD
        XMD4P pfet_01v8     1.68 0.25 1  CLKR D3   VDDD VDDD
        XMF1N nfet_01v8     0.42 0.8  1  E1   CLKR VSSD VSSD
        XMF1P pfet_01v8     0.42 0.8  1  E1   CLKR VDDD VDDD
        XMF2N nfet_01v8     0.42 0.8  1  CLKF E1   VSSD VSSD
        XMF2P pfet_01v8     0.42 0.8  1  CLKF E1   VDDD VDDD
        XMR1  pfet_01v8     1.5  0.15 1  OP   CLKR VDDD VDDD
        XMR2  pfet_01v8     1.5  0.15 1  ON   CLKR VDDD VDDD
        XMP5  pfet_01v8_lvt 2    1    1  OP   ON   VDDD VDDD
        XMP6  pfet_01v8_lvt 2    1    1  ON   OP   VDDD VDDD
        XMN7  nfet_01v8     0.84 0.5  1  OP   ON   FT   VSSD
        XMN8  nfet_01v8     0.84 0.5  1  ON   OP   FT   VSSD
        XMNF  nfet_01v8     0.84 0.15 1  FT   HOLD VSSD VSSD
        XMTN1 nfet_01v8     0.42 0.15 1  DP   OP   VSSD VSSD
        XMTP1 pfet_01v8     0.42 0.25 1  DP   OP   VDDD VDDD
        XMBN1 nfet_01v8     0.42 0.15 1  LP   DP   VSSD VSSD
        XMBP1 pfet_01v8     0.84 0.25 1  LP   DP   VDDD VDDD
        XMTN2 nfet_01v8     0.42 0.15 1  DN   ON   VSSD VSSD
        XMTP2 pfet_01v8     0.42 0.25 1  DN   ON   VDDD VDDD
        XMBN2 nfet_01v8     0.42 0.15 1  LN   DN   VSSD VSSD
        XMBP2 pfet_01v8     0.84 0.25 1  LN   DN   VDDD VDDD
        XMSN1 nfet_01v8     0.42 0.15 1  SPL  LP   SX   VSSD
        XMSN2 nfet_01v8     0.42 0.15 1  SX   LN   VSSD VSSD
        XMSP1 pfet_01v8     0.42 0.25 1  SPL  LP   VDDD VDDD
        XMSP2 pfet_01v8     0.42 0.25 1  SPL  LN   VDDD VDDD
        XMHN1 nfet_01v8     0.42 0.15 1  HB   CLKR HX   VSSD
        XMHN2 nfet_01v8     0.42 0.15 1  HX   SPL  VSSD VSSD
        XMHN4 nfet_01v8     0.42 0.15 1  HX   CLKF VSSD VSSD
        XMHP1 pfet_01v8     0.42 0.25 1  HB   CLKR VDDD VDDD
        XMHP2 pfet_01v8     0.42 0.25 1  HB   SPL  HY   VDDD
        XMHP4 pfet_01v8     0.42 0.25 1  HY   CLKF VDDD VDDD
        XMHN3 nfet_01v8     0.42 0.15 1  HOLD HB   VSSD VSSD
        XMHP3 pfet_01v8     0.84 0.25 1  HOLD HB   VDDD VDDD
    }
    testmux {
        XMIN  nfet_01v8     0.84 0.15 1  TESTB TEST  VSSD VSSD
        XMIP  pfet_01v8     1.68 0.25 1  TESTB TEST  VDDD VDDD
        XMGN1 nfet_01v8_lvt 6    0.5  2  INP   TESTB COL  VSSD
        XMGP1 pfet_01v8     24   0.25 24 INP   TEST  COL  VDDD
        XMGN2 nfet_01v8_lvt 6    0.5  2  INN   TESTB RAMP VSSD
        XMGP2 pfet_01v8     24   0.25 24 INN   TEST  RAMP VDDD
        XMGN3 nfet_01v8_lvt 6    0.5  2  INP   TEST  TPA  VSSD
        XMGP3 pfet_01v8     24   0.25 24 INP   TESTB TPA  VDDD
        XMGN4 nfet_01v8_lvt 6    0.5  2  INN   TEST  TPB  VSSD
        XMGP4 pfet_01v8     24   0.25 24 INN   TESTB TPB  VDDD
    }
    preamp {
        XMP1  pfet_01v8_lvt 11.2 1.4  4  S1 INP SP   VDDA
        XMP2  pfet_01v8_lvt 11.2 1.4  4  S2 INN SP   VDDA
        XMPT  pfet_01v8     3.2  4    4  TP PB  VDDA VDDA
        XMPS  pfet_01v8     2    0.25 1  SP ENB TP   VDDA
        XMN1  nfet_01v8_lvt 8    0.5  4  F1 INP SN   VSSA
        XMN2  nfet_01v8_lvt 8    0.5  4  F2 INN SN   VSSA
        XMNS  nfet_01v8     2    0.15 1  SN EN  TN   VSSA
        XMNT  nfet_01v8     3.75 3    5  TN NB  VSSA VSSA
        XMS1  pfet_01v8     10   6    5  F1 PB  VDDA VDDA
        XMS2  pfet_01v8     10   6    5  F2 PB  VDDA VDDA
        XMC1  pfet_01v8_lvt 4    0.6  2  G1 PC  F1   VDDA
        XMC2  pfet_01v8_lvt 4    0.6  2  G2 PC  F2   VDDA
        XMCS1 nfet_01v8     1    0.15 1  G1 EN  S1   VSSA
        XMCS2 nfet_01v8     1    0.15 1  G2 EN  S2   VSSA
        XMK1  nfet_01v8     20   8    10 S1 NB  VSSA VSSA
        XMK2  nfet_01v8     20   8    10 S2 NB  VSSA VSSA
        XMD1  nfet_01v8_lvt 24   0.6  6  D1 NC  S1   VSSA
        XMD2  nfet_01v8_lvt 24   0.6  6  D2 NC  S2   VSSA
        XMDS1 nfet_01v8     1    0.15 1  OP EN  D1   VSSA
        XMDS2 nfet_01v8     1    0.15 1  ON EN  D2   VSSA
    }
}

# PORTS IN THE ORDER OF EACH SUBCIRCUIT; the core adds NC and PC, the folded-cascode preamplifier's cascode biases
array set ports {
    apc     {VDDD VSSD CLK LP LN CLKI EN ENB}
    latch   {VDDD VSSD CLKI OP ON LP LN}
    testmux {VDDD VSSD TEST COL RAMP TPA TPB INP INN}
    preamp  {VDDA VSSA INP INN NB PB NC PC EN ENB OP ON}
    core    {VDDA VSSA VDDD VSSD NB PB NC PC CLK TEST COL RAMP TPA TPB LP LN}
}

# RULES (um)
set E      0.29  ;# end diffusion: contact and both surrounds
set SD     0.29  ;# diffusion between gates
set PAD    0.27  ;# poly pad around a gate contact
set GAP    0.30  ;# diffusion island spacing
set TP     0.42  ;# track pitch
set TW     0.28  ;# track width
set MARGIN 0.30  ;# row envelope to channel
set RW     0.34  ;# riser width
set RING   0.41  ;# guard ring tap width

# DRAWING
proc um {v} {format %.3fum $v}
proc snap {v} {expr {round($v / 0.005) * 0.005}}
set plan 0
set fixed {}
proc R {layer x1 y1 x2 y2} {
    if {$::plan} return
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc L {text layer x1 y1 x2 y2} {
    if {$::plan} return
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $text c $layer
}

# FINGER PATTERNS
proc reps {d k} {lrepeat $k $d}
proc all {d} {global dev; reps $d [lindex $dev($d) 3]}
# Common centroid in one row: half of A, all of B, the other half of A
proc abba {a b} {
    global dev
    set n [lindex $dev($a) 3]
    concat [reps $a [expr {$n / 2}]] [reps $b $n] [reps $a [expr {$n - $n / 2}]]
}
# Dummies at both ends of an island of fingers, as islands: an end on its finger's source shares
# the diffusion (D), any other end gets a dummy in a diffusion of its own, tied to the rail, which
# keeps dummy gates off the drains; a lone dummy may be shorter (L) than the long devices it flanks
proc dummies {fingers {l ""}} {
    global dev
    set nets [terminals $fingers]
    set a [lindex $fingers 0]; set b [lindex $fingers end]
    set out {}
    set isl $fingers
    if {[lindex $nets 0] eq [lindex $dev($a) 6]} {set isl [concat D $isl]} else {lappend out [list DUM $a {*}$l]}
    if {[lindex $nets end] eq [lindex $dev($b) 6]} {lappend isl D}
    lappend out $isl
    if {[lindex $nets end] ne [lindex $dev($b) 6]} {lappend out [list DUM $b {*}$l]}
    return $out
}

# Terminal nets along an island, each shared by the fingers on its two sides; D is a dummy
proc terminals {fingers} {
    global dev
    set first [lsearch -not -exact $fingers D]
    lassign $dev([lindex $fingers $first]) - - - - d - s
    foreach t0 [list $s $d] {
        set t $t0
        set nets [lrepeat [expr {$first + 1}] $t0]
        foreach f [lrange $fingers $first end] {
            if {$f ne "D"} {
                lassign $dev($f) - - - - d - s
                if {$t eq $s} {set t $d} elseif {$t eq $d} {set t $s} else {set nets {}; break}
            }
            lappend nets $t
        }
        if {$nets ne {}} {return $nets}
    }
    error "no shared terminals along $fingers"
}

# v runs from the gate-side edge of a row's diffusion towards its source and drain side
proc Y {v} {global yb sgn; expr {$yb + $sgn * $v}}
proc RV {layer x1 v1 x2 v2} {R $layer $x1 [Y $v1] $x2 [Y $v2]}

# Metal 1 from a terminal to its net's track in the channel on that side, if there is one
proc strap {net x v0 side} {
    global chan track via1 uses
    set c $chan($side)
    incr uses($net)
    if {![info exists track($c,$net)]} {
        lappend uses(-) $net $c
        return 0
    }
    set yt $track($c,$net)
    set dir [expr {$yt > [Y $v0] ? 1 : -1}]
    R m1 [expr {$x - 0.13}] [Y $v0] [expr {$x + 0.13}] [expr {$yt + $dir * 0.16}]
    lappend via1($c,$net) $x
    return 1
}

proc contacts {layer x w} {
    RV $layer [expr {$x - 0.085}] 0.06 [expr {$x + 0.085}] [expr {$w - 0.06}]
    RV li [expr {$x - 0.085}] -0.02 [expr {$x + 0.085}] [expr {$w + 0.02}]
}

# ISLAND: one diffusion with its fingers; returns its right edge
#   TAP: the row's well or substrate tap; {DUM DEV ?L?}: a lone dummy of DEV's width and length,
#   or length L, on the rail;
#   D: a dummy whose gate is tied to the terminal it shares; a leading ~ mirrors the island
proc island {type x0 spec} {
    global dev E SD PAD wrow sub well count
    set rail [expr {$type eq "n" ? $sub : $well}]
    if {$spec eq "TAP"} {
        if {$::dry} {return [expr {$x0 + 0.41}]}
        set x [expr {$x0 + 0.205}]
        RV [dict get {n psd p nsd} $type] $x0 0 [expr {$x0 + 0.41}] $wrow
        contacts [dict get {n psc p nsc} $type] $x $wrow
        if {[strap $rail $x 0 sd]} {
            RV mcon [expr {$x - 0.085}] 0.06 [expr {$x + 0.085}] [expr {$wrow - 0.06}]
        }
        return [expr {$x0 + 0.41}]
    }
    set mirror [expr {[lindex $spec 0] eq "~"}]
    if {$mirror} {set spec [lrange $spec 1 end]}
    if {[lindex $spec 0] eq "DUM"} {
        set fingers D
        set refs [list [lindex $spec 1]]
        set nets [list $rail $rail]
        set lens [list [lindex [concat [lindex $dev([lindex $spec 1]) 2] [lindex $spec 2]] end]]
    } else {
        set fingers $spec
        set nets [terminals [expr {$mirror ? [lreverse $spec] : $spec}]]
        if {$mirror} {set nets [lreverse $nets]}
        # A dummy takes the size of its nearest device
        set refs {}
        set n [llength $fingers]
        for {set i 0} {$i < $n} {incr i} {
            for {set k 0} {$k < $n} {incr k} {
                set f [lindex $fingers [expr {$i - $k}]]
                if {$f eq "" || $f eq "D"} {set f [lindex $fingers [expr {$i + $k}]]}
                if {$f ne "" && $f ne "D"} {break}
            }
            lappend refs $f
        }
        set lens [lmap f $refs {lindex $dev($f) 2}]
    }
    set n [llength $fingers]
    lassign $dev([lindex $refs 0]) model w - nf
    set wf [expr {$w / $nf}]
    if {abs([snap $wf] - $wf) > 1e-9} {error "finger width $wf of [lindex $refs 0] is off the 5 nm grid"}
    foreach f $refs {
        lassign $dev($f) m2 w2 - nf2
        if {$m2 ne $model || abs($w2 / $nf2 - $wf) > 1e-9} {error "$f differs from [lindex $refs 0] in kind or finger width"}
    }
    set gate [dict get {nfet_01v8 nfet nfet_01v8_lvt nfetlvt pfet_01v8 pfet pfet_01v8_lvt pfetlvt} $model]
    # Gate and terminal positions; short gates are spread so that their poly pads clear
    set x [expr {$x0 + $E}]
    set xs(0) [expr {$x0 + $E / 2}]
    for {set i 0} {$i < $n} {incr i} {
        set l [lindex $lens $i]
        if {$i > 0} {
            set lp [lindex $lens [expr {$i - 1}]]
            set sd [expr {max($SD, 0.21 + (max($lp, $PAD) - $lp) / 2 + (max($l, $PAD) - $l) / 2)}]
            set xs($i) [expr {$x + $sd / 2}]
            set x [expr {$x + $sd}]
        }
        set gl($i) $x
        set x [expr {$x + $l}]
        set gr($i) $x
    }
    set xs($n) [expr {$x + $E / 2}]
    set x1 [expr {$x + $E}]
    if {$::dry} {return $x1}
    RV [dict get {n ndiff p pdiff} $type] $x0 0 $x1 $wf
    for {set i 0} {$i <= $n} {incr i} {
        contacts [dict get {n ndc p pdc} $type] $xs($i) $wf
        if {[strap [lindex $nets $i] $xs($i) 0 sd]} {
            RV mcon [expr {$xs($i) - 0.085}] 0.06 [expr {$xs($i) + 0.085}] [expr {$wf - 0.06}]
        }
    }
    for {set i 0} {$i < $n} {incr i} {
        set gc [expr {($gl($i) + $gr($i)) / 2}]
        set hp [expr {max($gr($i) - $gl($i), $PAD) / 2}]
        RV poly $gl($i) -0.235 $gr($i) [expr {$wf + 0.13}]
        RV $gate $gl($i) 0 $gr($i) $wf
        RV poly [expr {$gc - $hp}] -0.565 [expr {$gc + $hp}] -0.235
        RV pc [expr {$gc - 0.085}] -0.485 [expr {$gc + 0.085}] -0.315
        RV li [expr {$gc - 0.085}] -0.565 [expr {$gc + 0.085}] -0.235
        set f [lindex $fingers $i]
        if {$f eq "D"} {
            set xo [expr {$i == 0 ? $xs(0) : $xs([expr {$i + 1}])}]
            RV li [expr {min($xo, $gc) - 0.085}] -0.565 [expr {max($xo, $gc) + 0.085}] -0.235
            RV li [expr {$xo - 0.085}] -0.565 [expr {$xo + 0.085}] 0
        } else {
            RV mcon [expr {$gc - 0.085}] -0.485 [expr {$gc + 0.085}] -0.315
            strap [lindex $dev($f) 5] $gc -0.255 g
            incr count($f)
        }
    }
    return $x1
}

proc width {type islands} {
    global GAP
    set ::dry 1
    set x 0
    foreach isl $islands {set x [expr {[island $type $x $isl] + $GAP}]}
    set ::dry 0
    expr {$x - $GAP}
}

# BLOCK: a stack of channels and rows from bottom to top, its risers and its pins
#   {ch NAME {nets, bottom to top; - leaves a track free} ?fixed?}: metal 2 tracks, shared by nets
#     whose spans lie apart, or with fixed, one for each net in the order listed (as in every
#     channel of the blocks named in fixed), which keeps matched nets' neighbours alike
#   {tap NAME NET}: a tap stripe across the block on NET, the well's or the substrate's, which keeps
#     the middle of long rows within the latch-up reach of a tap; it stands between two channels
#   {row NAME n|p flip {islands}}: flip 0 has the gates below the row, 1 above; the channel on
#     the gate side takes the gates, the one on the other side the sources and drains. Two rows
#     share a channel only where they are drawn alike, so that each x brings one net from both sides
#   risers {NET X ?full?}: metal 3 through every track of NET, labelled where NET is a port; full
#     runs it through the whole block, as a shield beside a matched net's riser
#   matched(NAME) {{NET NET} ...}: pairs of nets whose tracks run equally long in each channel
#   ring NET: a p tap ring on NET around the block, over a substrate of its own
proc block {name stack risers {wellnet VDDD} {subnet VSSD} {ring ""}} {
    global dev devs TP TW MARGIN RW GAP RING yb sgn wrow chan track via1 reach sub well ports pin count uses
    array unset dev; array set dev $devs($name)
    set sub $subnet; set well $wellnet
    set stack [uplevel #0 [list subst $stack]]
    cellname create $name
    load $name
    # Each block is laid out twice: first with no height, to find where the vias of each net fall
    # along its channel, then drawn, with nets whose spans lie apart sharing a track
    foreach item $stack {
        lassign $item kind id a
        if {$kind eq "tap"} {set stripe($id) $a}
        if {$kind in {ch tap}} {
            foreach net $a {if {$net ne "-"} {set slot($id,$net) 0}}
            set slots($id) 1
            set chnets($id) [lsearch -all -inline -not -exact $a -]
            if {[lindex $item 3] eq "fixed" || $name in $::fixed} {set chfixed($id) $a}
        }
    }
    foreach ::plan {1 0} {
        if {!$::plan} {
            # Matched nets run equally long in every channel that holds both
            foreach pair [lindex [array get ::matched $name] 1] {
                foreach id [array names slots] {
                    set xs {}
                    foreach net $pair {
                        set xs [concat $xs [lindex [array get via1 $id,$net] 1] [lindex [array get reach $id,$net] 1]]
                    }
                    if {![info exists slot($id,[lindex $pair 0])] || ![info exists slot($id,[lindex $pair 1])] || $xs eq {}} continue
                    foreach net $pair {set extra($id,$net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]}
                }
            }
            # In the order listed, each net takes the lowest track that is free along its span; a fixed
            # channel keeps a track for each net, in its order
            foreach {id nets} [array get chfixed] {
                foreach net $nets i [lsearch -all $nets *] {if {$net ne "-"} {set slot($id,$net) $i}}
                set slots($id) [llength $nets]
            }
            foreach id [array names slots] {
                if {[info exists chfixed($id)]} continue
                set taken {}
                foreach net $chnets($id) {
                    set k $id,$net
                    set xs [concat [lindex [array get via1 $k] 1] [lindex [array get reach $k] 1] [lindex [array get extra $k] 1]]
                    if {$xs eq {}} continue
                    set xa [tcl::mathfunc::min {*}$xs]; set xb [tcl::mathfunc::max {*}$xs]
                    for {set i 0} {$i < [llength $taken]} {incr i} {
                        set free 1
                        foreach {ya yb} [lindex $taken $i] {if {$xa < $yb + 0.7 && $ya < $xb + 0.7} {set free 0}}
                        if {$free} break
                    }
                    if {$i == [llength $taken]} {lappend taken {}}
                    lset taken $i [concat [lindex $taken $i] $xa $xb]
                    set slot($k) $i
                }
                set slots($id) [expr {max(1, [llength $taken])}]
            }
        }
        array unset track; array unset via1; array unset reach; array unset count; array unset uses
        array unset pin $name,*
        # Heights
        set y 0
        foreach item $stack {
            lassign $item kind id a b c
            if {$kind in {ch tap}} {
                set y [expr {$y + $MARGIN}]
                foreach k [array names slot $id,*] {
                    set track($k) [expr {$y + $slot($k) * $TP + $TW / 2}]
                }
                set y [expr {$y + ($slots($id) - 1) * $TP + $TW + $MARGIN}]
            } else {
                set w 0.42
                foreach isl $c {
                    foreach f $isl {
                        if {[info exists dev($f)]} {
                            lassign $dev($f) - wd - nf
                            set w [expr {max($w, $wd / $nf)}]
                        }
                    }
                }
                set wr($id) $w
                if {$b} {
                    set base($id) [expr {$y + 0.13 + $w}]
                    set y [expr {$base($id) + 0.565}]
                } else {
                    set base($id) [expr {$y + 0.565}]
                    set y [expr {$base($id) + $w + 0.13}]
                }
            }
        }
        set top $y
        # Rows, centred on x = 0
        set x0 0; set x1 0; set px0 0; set px1 0
        set wells {}
        set prev ""
        for {set i 0} {$i < [llength $stack]} {incr i} {
            lassign [lindex $stack $i] kind id a b c
            if {$kind in {ch tap}} {set prev $id; continue}
            set next [lindex $stack [expr {$i + 1}] 1]
            set yb $base($id)
            set sgn [expr {$b ? -1 : 1}]
            set wrow $wr($id)
            if {$b} {array set chan [list g $next sd $prev]} else {array set chan [list g $prev sd $next]}
            set x [snap [expr {-[width $a $c] / 2}]]
            set xa $x
            foreach isl $c {set x [expr {[island $a $x $isl] + $GAP}]}
            set x [expr {$x - $GAP}]
            set x0 [expr {min($x0, $xa)}]; set x1 [expr {max($x1, $x)}]
            if {$a eq "p"} {
                set px0 [expr {min($px0, $xa)}]; set px1 [expr {max($px1, $x)}]
                set ys [lsort -real [list [Y -0.18] [Y [expr {$wrow + 0.18}]]]]
                lappend wells [list [expr {$xa - 0.18}] [lindex $ys 0] [expr {$x + 0.18}] [lindex $ys 1] $i]
            }
        }
        foreach d [array names dev] {
            if {[lindex [array get count $d] 1] != [lindex $dev($d) 3]} {
                error "$name: $d has [lindex [array get count $d] 1] fingers drawn and nf = [lindex $dev($d) 3]"
            }
        }
        # A terminal may go without a track only on a net that it alone has, inside its island
        foreach {net c} [lindex [array get uses -] 1] {
            if {$uses($net) > 1 || $net in $ports($name)} {error "$name: $net has no track in channel $c"}
        }
        # A net with tracks in two channels needs a riser
        foreach k [array names track] {
            lassign [split $k ,] c net
            if {[llength [array names track *,$net]] > 1 && [lsearch -index 0 -exact $risers $net] < 0} {
                error "$name: $net has tracks in several channels and no riser"
            }
        }
        # One n-well over PMOS rows with no NMOS row between them
        set merged {}
        foreach wl $wells {
            lassign $wl ax0 ay0 ax1 ay1 ai
            lassign [lindex $merged end] bx0 by0 bx1 by1 bi
            if {$merged ne {} && [lsearch -index 0 -exact [lrange $stack $bi+1 $ai-1] row] < 0} {
                lset merged end [list [expr {min($ax0, $bx0)}] $by0 [expr {max($ax1, $bx1)}] $ay1 $ai]
            } else {
                lappend merged $wl
            }
        }
        foreach wl $merged {R nwell {*}[lrange $wl 0 3]}
        # Tap stripes: a substrate stripe runs into the guard ring, a well stripe stays in its n-well
        set rx0 [expr {$x0 - 1.2}]; set rx1 [expr {$x1 + 1.2}]
        foreach {id net} [array get stripe] {
            set yt $track($id,$net)
            set ay0 [expr {$yt - $RING / 2}]; set ay1 [expr {$yt + $RING / 2}]
            if {$net eq $well} {
                set ax0 $px0; set ax1 $px1
                R nsd $ax0 $ay0 $ax1 $ay1
                R nsc [expr {$ax0 + 0.12}] [expr {$ay0 + 0.12}] [expr {$ax1 - 0.12}] [expr {$ay1 - 0.12}]
            } else {
                if {$ring eq ""} {set ax0 $x0; set ax1 $x1} else {set ax0 $rx0; set ax1 $rx1}
                R psd $ax0 $ay0 $ax1 $ay1
                R psc [expr {$ax0 + 0.12}] [expr {$ay0 + 0.12}] [expr {$ax1 - 0.12}] [expr {$ay1 - 0.12}]
            }
            R li [expr {$ax0 + 0.04}] [expr {$ay0 + 0.04}] [expr {$ax1 - 0.04}] [expr {$ay1 - 0.04}]
            R mcon [expr {$ax0 + 0.12}] [expr {$ay0 + 0.12}] [expr {$ax1 - 0.12}] [expr {$ay1 - 0.12}]
            R m1 [expr {$ax0 + 0.06}] [expr {$ay0 + 0.06}] [expr {$ax1 - 0.06}] [expr {$ay1 - 0.06}]
            for {set x [expr {$ax0 + 1.0}]} {$x < $ax1 - 0.9} {set x [expr {$x + 4.0}]} {lappend via1($id,$net) $x}
        }
        # Guard ring, tied to the ring net's tracks at both ends, and its substrate (81/53)
        if {$ring ne ""} {
            set ry0 -0.8; set ry1 [expr {$top + 0.8}]
            foreach {ax0 ay0 ax1 ay1} [list $rx0 $ry0 $rx1 [expr {$ry0 + $RING}] \
                    $rx0 [expr {$ry1 - $RING}] $rx1 $ry1 \
                    $rx0 $ry0 [expr {$rx0 + $RING}] $ry1 \
                    [expr {$rx1 - $RING}] $ry0 $rx1 $ry1] {
                R psd $ax0 $ay0 $ax1 $ay1
                R psc [expr {$ax0 + 0.12}] [expr {$ay0 + 0.12}] [expr {$ax1 - 0.12}] [expr {$ay1 - 0.12}]
                R li [expr {$ax0 + 0.04}] [expr {$ay0 + 0.04}] [expr {$ax1 - 0.04}] [expr {$ay1 - 0.04}]
                R mcon [expr {$ax0 + 0.12}] [expr {$ay0 + 0.12}] [expr {$ax1 - 0.12}] [expr {$ay1 - 0.12}]
                R m1 [expr {$ax0 + 0.06}] [expr {$ay0 + 0.06}] [expr {$ax1 - 0.06}] [expr {$ay1 - 0.06}]
            }
            foreach k [array names track *,$ring] {
                lappend via1($k) [expr {$rx0 + $RING / 2}] [expr {$rx1 - $RING / 2}]
            }
            R isosub [expr {$rx0 - 0.5}] [expr {$ry0 - 0.5}] [expr {$rx1 + 0.5}] [expr {$ry1 + 0.5}]
        }
        # Risers; two less than 0.7 um apart in x must stand 0.3 um apart in y
        set spans {}
        foreach r $risers {
            lassign $r net x full
            set ys {}
            foreach k [array names track *,$net] {
                lappend ys $track($k)
                lappend reach($k) $x
                R via2 [expr {$x - 0.14}] [expr {$track($k) - 0.14}] [expr {$x + 0.14}] [expr {$track($k) + 0.14}]
            }
            if {$ys eq {}} {error "$name: no track for $net"}
            set y0 [expr {min([tcl::mathfunc::min {*}$ys] - 0.5, [tcl::mathfunc::max {*}$ys] - 1)}]
            set y1 [expr {max([tcl::mathfunc::max {*}$ys] + 0.5, $y0 + 1)}]
            if {$full eq "full"} {set y0 [expr {min($y0, 0.3)}]; set y1 [expr {max($y1, $top - 0.3)}]}
            foreach sp $spans {
                lassign $sp net2 x2 ya yb
                if {abs($x2 - $x) < 0.7 - 1e-6 && $y0 < $yb + 0.3 && $ya < $y1 + 0.3} {
                    error "$name: risers $net and $net2 are less than 0.7 um apart"
                }
            }
            lappend spans [list $net $x $y0 $y1]
            R m3 [expr {$x - $RW / 2}] $y0 [expr {$x + $RW / 2}] $y1
            lappend pin($name,$net) [list $x $y0 $y1]
            set idx [lsearch -exact $ports($name) $net]
            if {$idx >= 0 && !$::plan} {
                L $net m3 [expr {$x - $RW / 2}] $y0 [expr {$x + $RW / 2}] $y1
                port make [expr {$idx + 1}]
            }
        }
        # Tracks, each from its first via to its last
        foreach k [array names track] {
            if {![info exists via1($k)]} {set via1($k) {}}
            set yt $track($k)
            set xs [lsort -real [concat $via1($k) [lindex [array get reach $k] 1] [lindex [array get extra $k] 1]]]
            if {$xs eq {}} {continue}
            R m2 [expr {[lindex $xs 0] - 0.2}] [expr {$yt - $TW / 2}] [expr {[lindex $xs end] + 0.2}] [expr {$yt + $TW / 2}]
            foreach x $via1($k) {
                R via1 [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
            }
            set x [expr {[lindex $xs 0] - 0.17}]
            L [lindex [split $k ,] 1] m2 $x $yt $x $yt
        }
    }
    foreach p $ports($name) {
        if {![info exists pin($name,$p)]} {error "$name: port $p has no riser"}
    }
}

foreach {name table} $sizes {
    set devs($name) {}
    foreach {d model w l nf dn g s b} $table {lappend devs($name) $d [list $model $w $l $nf $dn $g $s $b]}
}
file mkdir build/layout

# APC: clock buffer, NAND3 of the clock and the detectors, EN driver
block apc {
    {ch nsd {VSSD EN ENB CLKI CLKB}}
    {row N n 1 {TAP XMCN1 XMCN2 {XMAN1 XMAN2 XMAN3} XMEN TAP}}
    {ch ng {CLK CLKB CLKI LP LN ENB}}
    {ch pg {CLK CLKB CLKI LP LN ENB}}
    {row P p 0 {TAP XMCP1 XMCP2 {XMAP1 XMAP2 XMAP3} XMEP TAP}}
    {ch psd {CLKB CLKI ENB EN VDDD}}
} {
    {VSSD -2.8} {CLK -2.1} {LP -1.4} {LN -0.7} {CLKB 0} {CLKI 0.7} {ENB 1.4} {EN 2.1} {VDDD 2.8}
}

# TEST MUX: transmission gates from the column and ramp, or from the test pins; the NMOS halves
# in one row with INP and INN between the fingers of each gate, the PMOS halves a row each
block testmux {
    {ch nsd {VSSD COL INP TPA TESTB TPB INN RAMP}}
    {row N n 1 {TAP {XMGN1 XMGN1} {XMGN3 XMGN3} XMIN {XMGN4 XMGN4} {XMGN2 XMGN2} TAP}}
    {ch ng {TEST TESTB}}
    {ch p1g {TEST}}
    {row P1 p 0 {TAP {[all XMGP1]} XMIP TAP}}
    {ch p1sd {COL INP TESTB VDDD}}
    {ch p3sd {TPA INP VDDD}}
    {row P3 p 1 {TAP {[all XMGP3]} TAP}}
    {ch p34g {TESTB}}
    {row P4 p 0 {TAP {[all XMGP4]} TAP}}
    {ch p4sd {TPB INN VDDD}}
    {ch p2sd {RAMP INN VDDD}}
    {row P2 p 1 {TAP {[all XMGP2]} TAP}}
    {ch p2g {TEST}}
} {
    {VSSD -3.5} {COL -2.8} {INP -2.1} {TPA -1.4} {TESTB -0.7} {TEST 0} {TPB 1.4} {INN 2.1} {RAMP 2.8} {VDDD 3.5}
}

# LATCH: the cross-coupled pair, its reset and the split detectors mirrored about x = 0, the
# foot control in a row below and a row above them, and at the top the reset and foot delay
# chains in an NMOS and a PMOS row drawn alike, which share their gate channel, so that each
# chain node is a short riser beside its stage rather than a wire across the latch; a tap stripe
# keeps the chain's risers clear of the latch's
block latch {
    {ch xg {CLKR CLKF HOLD LP LN SPL HB}}
    {row XN n 0 {TAP XMNF {XMSN1 XMSN2 XMHN2 XMHN1} XMHN4 XMHN3 TAP}}
    {ch xsd {VSSD HX FT SPL HB HOLD}}
    {ch lsd {FT LP DP OP ON DN LN VSSD} fixed}
    {row LN n 1 {TAP {XMBN1 XMTN1} {XMN7 XMN8} {XMTN2 XMBN2} TAP}}
    {ch lng {DP OP ON DN} fixed}
    {ch lpg {CLKR DP OP ON DN} fixed}
    {row LP p 0 {TAP XMBP1 XMTP1 XMR1 {XMP5 XMP6} {~ XMR2} {~ XMTP2} {~ XMBP2} TAP}}
    {ch lpsd {LP DP OP VDDD ON DN LN} fixed}
    {ch xpsd {VDDD SPL HB HOLD}}
    {row XP p 1 {TAP {XMHP4 XMHP2 XMHP1 XMSP1 XMSP2} XMHP3 TAP}}
    {ch xpg {CLKF SPL HB CLKR LP LN}}
    {tap cs VDDD}
    {ch cpsd {VDDD D1 D2 D3 CLKR E1 CLKF}}
    {row CP p 1 {TAP {XMD1P XMD2P} XMD3P XMD4P {XMF1P XMF2P} TAP TAP TAP}}
    {ch cg {CLKI D1 D2 D3 CLKR E1}}
    {row CN n 0 {TAP {XMD1N XMD2N} XMD3N XMD4N {XMF1N XMF2N} TAP TAP TAP}}
    {ch csd {VSSD D1 D2 D3 CLKR E1 CLKF}}
} {
    {CLKI -4.2} {D1 -3.5} {D2 -2.1} {D3 -0.7} {E1 2.1}
    {LP -3.5} {DP -2.8} {OP -2.1} {VSSD -1.4 full} {FT -0.7} {CLKR 0} {HB 0.7} {VDDD 1.4 full}
    {ON 2.1} {DN 2.8} {LN 3.5} {SPL 4.2} {CLKF 4.9} {HOLD 5.6}
}

# PREAMPLIFIER: NMOS rows below, PMOS rows above, in a VSSA tap ring over a substrate of its own.
# Pairs ABBA with dummies; sinks ABBA in five equal rows that share their channels; cascodes ABBA
# beside their pair; sources cross-coupled over two rows; the lone dummies of the long sinks and
# sources 1 um long. Matched nets run equally long, in channels that keep their mirrored order
proc sinks {} {concat TAP [dummies {XMK1 XMK2} 1] [dummies {XMK2 XMK1} 1] TAP}
set cascodes {{DUM XMD1} XMD1 XMD2 {XMD1 XMD1} {XMD2 XMD2} {XMD2 XMD2} {XMD1 XMD1} {~ XMD2} {~ XMD1} {DUM XMD1}}
set pcascodes {{DUM XMC1} XMC1 {~ XMC2} XMC2 {~ XMC1} {DUM XMC1}}
# Pins shared with the blocks above, which stand side by side 1.5 um apart, centred on x = 0,
# each such pin straight above its pin here; shift moves the three and latchgap the latch alone,
# so that those pins clear the preamplifier's own risers and OP and ON see alike surroundings
set shift -3.9
set latchgap 4.0
proc bbox {cell} {
    load $cell
    select top cell
    lmap v [box values] {expr {$v * 0.005}}
}
set above {}
set x [expr {0.75 + $::shift}]
foreach c {testmux apc latch} {lassign [bbox $c] x0 - x1; set x [expr {$x - ($x1 - $x0 + 1.5) / 2}]}
foreach {c nets} {testmux {INP INN} apc {EN ENB} latch {OP ON}} {
    lassign [bbox $c] x0 - x1
    foreach net $nets {lappend above [list $net [snap [expr {$x - $x0 + [lindex $pin($c,$net) 0 0]}]]]}
    set x [expr {$x + $x1 - $x0 + 1.5 + ($c eq "apc" ? $::latchgap : 0)}]
}
set matched(preamp) {{S1 S2} {F1 F2} {G1 G2} {D1 D2} {OP ON} {INP INN}}
lappend fixed preamp
block preamp {
    {ch k0 {S1 VSSA S2}}
    {row K1 n 1 {[sinks]}}
    {ch k1 {NB}}
    {row K2 n 0 {[sinks]}}
    {ch k2 {S1 VSSA S2}}
    {row K3 n 1 {[sinks]}}
    {ch k3 {NB}}
    {row K4 n 0 {[sinks]}}
    {ch k4 {S1 VSSA S2}}
    {row K5 n 1 {[sinks]}}
    {ch k5 {NB}}
    {tap tk VSSA}
    {ch t0 {NB EN}}
    {row T n 0 {TAP XMDS1 XMCS1 {XMNT XMNT} XMNS {~ XMNT XMNT XMNT} {~ XMCS2} {~ XMDS2} TAP}}
    {ch t1 {OP D1 G1 S1 - VSSA - S2 G2 D2 ON - SN TN}}
    {tap tn VSSA}
    {ch i0 {SN VSSA S1 D1 F1 - F2 D2 S2}}
    {row IN n 1 {TAP [dummies [abba XMN1 XMN2]] $cascodes TAP}}
    {ch i1 {INP NC INN}}
    {ch p0 {INP PC INN}}
    {row PP p 0 {TAP [dummies [abba XMP1 XMP2]] $pcascodes TAP}}
    {ch p1 {S1 G1 F1 - F2 G2 S2 VDDA SP}}
    {tap tp VDDA}
    {ch p2 {VDDA TP SP}}
    {row PT p 1 {TAP {[all XMPT]} XMPS TAP}}
    {ch p3 {ENB PB}}
    {ch s0 {F1 VDDA F2}}
    {row SA p 1 {TAP [dummies {XMS1 XMS2 XMS2 XMS1 XMS1} 1] TAP}}
    {ch s1 {PB}}
    {row SB p 0 {TAP [dummies {XMS2 XMS1 XMS1 XMS2 XMS2} 1] TAP}}
    {ch s2 {F1 VDDA F2}}
} [concat $above {
    {VSSA -10.5} {NB -9.8} {NC -9.1} {PB -8.4} {PC -7.7} {VDDA 7.7} {SN -2.8} {SN 2.8} {SP -2.1} {SP 2.1}
    {G1 -6.3} {F1 -5.6} {S1 -4.9} {D1 -4.2} {D2 4.2} {S2 4.9} {F2 5.6} {G2 6.3}
}] VDDA VSSA VSSA

# CORE: the test mux, power control and latch stand above the preamplifier, each placed so
# that its pins meet the preamplifier's pins of the same nets on straight metal 4 lines; the
# other pins reach horizontal metal 3 lines above the blocks, or the core's edge
proc via3 {x y} {R via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]}
proc core {align lines edge} {
    global pin ports at
    set order {preamp}
    foreach {c net} $align {lappend order $c}
    foreach c $order {set bb($c) [bbox $c]}
    lassign $bb(preamp) px0 py0 px1 py1
    set at(preamp) {0 0}
    set top $py1
    set right -1e9
    foreach {c net} $align {
        lassign $bb($c) x0 y0 x1 y1
        set dx [expr {[lindex $pin(preamp,$net) 0 0] - [lindex $pin($c,$net) 0 0]}]
        if {$x0 + $dx < $right + 1.49} {error "$c overlaps its left neighbour"}
        set right [expr {$x1 + $dx}]
        set at($c) [list $dx [expr {$py1 + 2.0 - $y0}]]
        set top [expr {max($top, $py1 + 2.0 + $y1 - $y0)}]
    }
    set y [expr {$top + 1.0}]
    foreach net $lines {set line($net) $y; set y [expr {$y + 0.8}]}
    set ytop [expr {$y + 0.2}]
    cellname create core
    load core
    foreach c $order {
        box values 0 0 0 0
        getcell $c child 0 0 parent [um [lindex $at($c) 0]] [um [lindex $at($c) 1]]
    }
    foreach c $order {
        lassign $at($c) dx dy
        foreach p $ports($c) {
            lassign [lindex $pin($c,$p) 0] x y0 y1
            set x [expr {$x + $dx}]; set y0 [expr {$y0 + $dy}]; set y1 [expr {$y1 + $dy}]
            set ys {}
            if {[info exists line($p)]} {lappend ys $line($p)}
            set port [expr {[dict exists $edge $p] && [dict get $edge $p] eq $c}]
            if {$port} {lappend ys [expr {$c eq "preamp" ? $py0 : $ytop}]}
            if {$c ne "preamp" && [info exists pin(preamp,$p)]} {
                lassign [lindex $pin(preamp,$p) 0] xp - yp
                if {abs($xp - $x) > 1e-6} {error "$c pin $p misses the preamplifier's"}
                lappend ys [expr {$yp - 0.25}]
                via3 $x [expr {$yp - 0.25}]
            }
            if {$ys eq {}} {continue}
            set ya [tcl::mathfunc::min {*}$ys]; set yz [tcl::mathfunc::max {*}$ys]
            set yv [expr {$ya > $y1 ? $y1 - 0.25 : $y0 + 0.25}]
            via3 $x $yv
            set ya [expr {min($ya, $yv)}]; set yz [expr {max($yz, $yv)}]
            R m4 [expr {$x - 0.2}] [expr {$ya - 0.2}] [expr {$x + 0.2}] [expr {$yz + 0.2}]
            if {[info exists line($p)]} {
                via3 $x $line($p)
                lappend reach($p) $x
            }
            if {$port} {
                set ya [expr {$c eq "preamp" ? $py0 - 0.2 : $ytop - 0.6}]
                L $p m4 [expr {$x - 0.2}] $ya [expr {$x + 0.2}] [expr {$ya + 0.8}]
                port make [expr {[lsearch -exact $ports(core) $p] + 1}]
            }
        }
    }
    foreach net [array names line] {
        set xs [lsort -real $reach($net)]
        R m3 [expr {[lindex $xs 0] - 0.3}] [expr {$line($net) - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$line($net) + 0.2}]
        L $net m3 [expr {[lindex $xs 0] - 0.25}] $line($net) [expr {[lindex $xs 0] - 0.25}] $line($net)
    }
}
core {testmux INP apc EN latch OP} {CLKI LP LN VDDD VSSD} {
    VSSA preamp VDDA preamp NB preamp PB preamp NC preamp PC preamp
    TEST testmux COL testmux RAMP testmux TPA testmux TPB testmux CLK apc
    VDDD latch VSSD latch LP latch LN latch
}

foreach cell {apc testmux latch preamp core} {
    load $cell
    gds write build/layout/$cell.gds
}
quit -noprompt
