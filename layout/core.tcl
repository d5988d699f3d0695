# DEVICES OF EACH BLOCK: name model W L nf drain gate source bulk (W is the sum over the nf fingers)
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
        XMD1N nfet_01v8     0.42 4    1  D1   CLKI VSSD VSSD
        XMD1P pfet_01v8     0.84 4    1  D1   CLKI VDDD VDDD
        XMD1C nfet_01v8     2    2    1  VSSD D1   VSSD VSSD
        XMD2N nfet_01v8     0.84 0.15 1  CLKR D1   VSSD VSSD
        XMD2P pfet_01v8     1.68 0.25 1  CLKR D1   VDDD VDDD
        XMR1  pfet_01v8     0.84 0.25 1  OP   CLKR VDDD VDDD
        XMR2  pfet_01v8     0.84 0.25 1  ON   CLKR VDDD VDDD
        XMP5  pfet_01v8_lvt 1    0.35 1  OP   ON   VDDD VDDD
        XMP6  pfet_01v8_lvt 1    0.35 1  ON   OP   VDDD VDDD
        XMN7  nfet_01v8     0.42 0.15 1  OP   ON   FT   VSSD
        XMN8  nfet_01v8     0.42 0.15 1  ON   OP   FT   VSSD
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
        XMHP1 pfet_01v8     0.42 0.25 1  HB   CLKR VDDD VDDD
        XMHP2 pfet_01v8     0.42 0.25 1  HB   SPL  VDDD VDDD
        XMHN3 nfet_01v8     0.42 0.15 1  HOLD HB   VSSD VSSD
        XMHP3 pfet_01v8     0.84 0.25 1  HOLD HB   VDDD VDDD
    }
    testmux {
        XMIN  nfet_01v8     0.42 0.15 1  TESTB TEST  VSSD VSSD
        XMIP  pfet_01v8     0.84 0.25 1  TESTB TEST  VDDD VDDD
        XMGN1 nfet_01v8_lvt 1    0.15 1  COL   TESTB INP  VSSD
        XMGP1 pfet_01v8_lvt 2    0.35 1  COL   TEST  INP  VDDD
        XMGN2 nfet_01v8_lvt 1    0.15 1  RAMP  TESTB INN  VSSD
        XMGP2 pfet_01v8_lvt 2    0.35 1  RAMP  TEST  INN  VDDD
        XMGN3 nfet_01v8_lvt 1    0.15 1  TPA   TEST  INP  VSSD
        XMGP3 pfet_01v8_lvt 2    0.35 1  TPA   TESTB INP  VDDD
        XMGN4 nfet_01v8_lvt 1    0.15 1  TPB   TEST  INN  VSSD
        XMGP4 pfet_01v8_lvt 2    0.35 1  TPB   TESTB INN  VDDD
    }
    preamp {
        XMN1  nfet_01v8_lvt 8    1    4  F1 INP SN   VSSA
        XMN2  nfet_01v8_lvt 8    1    4  F2 INN SN   VSSA
        XMNT  nfet_01v8     4    4    2  TN NB  VSSA VSSA
        XMNS  nfet_01v8     2    0.15 1  SN EN  TN   VSSA
        XMP1  pfet_01v8_lvt 8    1    4  S1 INP SP   VDDA
        XMP2  pfet_01v8_lvt 8    1    4  S2 INN SP   VDDA
        XMPT  pfet_01v8     4    4    2  TP PB  VDDA VDDA
        XMPS  pfet_01v8     2    0.25 1  SP ENB TP   VDDA
        XMS1  pfet_01v8     4    4    2  U1 PB  VDDA VDDA
        XMS2  pfet_01v8     4    4    2  U2 PB  VDDA VDDA
        XMSS1 pfet_01v8     2    0.25 1  F1 ENB U1   VDDA
        XMSS2 pfet_01v8     2    0.25 1  F2 ENB U2   VDDA
        XMC1  pfet_01v8_lvt 4    0.5  2  S1 PC  F1   VDDA
        XMC2  pfet_01v8_lvt 4    0.5  2  S2 PC  F2   VDDA
        XMK1  nfet_01v8     4    8    2  K1 NB  VSSA VSSA
        XMK2  nfet_01v8     4    8    2  K2 NB  VSSA VSSA
        XMKS1 nfet_01v8     2    0.15 1  S1 EN  K1   VSSA
        XMKS2 nfet_01v8     2    0.15 1  S2 EN  K2   VSSA
        XMD1  nfet_01v8     4    0.5  2  D1 NC  S1   VSSA
        XMD2  nfet_01v8     4    0.5  2  D2 NC  S2   VSSA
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
proc R {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc L {text layer x1 y1 x2 y2} {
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
# One of two rows of a cross-quad: half of each
proc half {a b} {
    global dev
    set n [lindex $dev($a) 3]
    concat [reps $a [expr {$n / 2}]] [reps $b [expr {$n / 2}]]
}
# Dummies at both ends: sharing the diffusion where the island ends on its source, else
# separate and tied to the rail, which keeps their gates off the drains
proc cc {fingers} {
    global dev
    set nets [terminals $fingers]
    set a [lindex $fingers 0]; set b [lindex $fingers end]
    if {[lindex $nets 0] eq [lindex $dev($a) 6] && [lindex $nets end] eq [lindex $dev($b) 6]} {
        return [list [concat D $fingers D]]
    }
    list [list DUM $a] $fingers [list DUM $b]
}
# Two devices with no shared net: A's halves in islands of their own on either side of B
proc inter {a b} {
    global dev
    set n [lindex $dev($a) 3]
    list [list DUM $a] [reps $a [expr {$n / 2}]] [reps $b $n] [concat ~ [reps $a [expr {$n - $n / 2}]]] [list DUM $a]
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
    global chan track via1
    set c $chan($side)
    if {![info exists track($c,$net)]} {return 0}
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
#   TAP: the row's well or substrate tap; {DUM DEV}: a lone dummy of DEV's size on the rail;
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
        set l [lindex $dev([lindex $refs $i]) 2]
        if {$i > 0} {
            set lp [lindex $dev([lindex $refs [expr {$i - 1}]]) 2]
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
#   {ch NAME {nets, bottom to top; - leaves a track free}}: metal 2 tracks
#   {row NAME n|p flip {islands}}: flip 0 has the gates below the row, 1 above; the channel on
#     the gate side takes the gates, the one on the other side the sources and drains
#   risers {NET X}: metal 3 through every track of NET, labelled where NET is a port
#   ring NET: a p tap ring on NET around the block, over a substrate of its own
proc block {name stack risers {wellnet VDDD} {subnet VSSD} {ring ""}} {
    global dev devs TP TW MARGIN RW GAP RING yb sgn wrow chan track via1 reach sub well ports pin count
    array unset dev; array set dev $devs($name)
    array unset track; array unset via1; array unset reach; array unset count
    set sub $subnet; set well $wellnet
    set stack [subst $stack]
    cellname create $name
    load $name
    # Heights
    set y 0
    foreach item $stack {
        lassign $item kind id a b c
        if {$kind eq "ch"} {
            set y [expr {$y + $MARGIN}]
            foreach net $a {
                if {$net ne "-"} {set track($id,$net) [expr {$y + $TW / 2}]}
                set y [expr {$y + $TP}]
            }
            set y [expr {$y - $TP + $TW + $MARGIN}]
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
    set x0 0; set x1 0
    set wells {}
    set prev ""
    for {set i 0} {$i < [llength $stack]} {incr i} {
        lassign [lindex $stack $i] kind id a b c
        if {$kind eq "ch"} {set prev $id; continue}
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
            set ys [lsort -real [list [Y -0.18] [Y [expr {$wrow + 0.18}]]]]
            lappend wells [list [expr {$xa - 0.18}] [lindex $ys 0] [expr {$x + 0.18}] [lindex $ys 1] $i]
        }
    }
    foreach d [array names dev] {
        if {[lindex [array get count $d] 1] != [lindex $dev($d) 3]} {
            error "$name: $d has [lindex [array get count $d] 1] fingers drawn and nf = [lindex $dev($d) 3]"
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
    # Guard ring, tied to the ring net's tracks at both ends, and its substrate (81/53)
    if {$ring ne ""} {
        set rx0 [expr {$x0 - 1.2}]; set rx1 [expr {$x1 + 1.2}]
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
    # Risers
    foreach r $risers {
        lassign $r net x
        set ys {}
        foreach k [array names track *,$net] {
            lappend ys $track($k)
            lappend reach($k) $x
            R via2 [expr {$x - 0.14}] [expr {$track($k) - 0.14}] [expr {$x + 0.14}] [expr {$track($k) + 0.14}]
        }
        if {$ys eq {}} {error "$name: no track for $net"}
        set y0 [expr {min([tcl::mathfunc::min {*}$ys] - 0.5, [tcl::mathfunc::max {*}$ys] - 1)}]
        set y1 [expr {max([tcl::mathfunc::max {*}$ys] + 0.5, $y0 + 1)}]
        R m3 [expr {$x - $RW / 2}] $y0 [expr {$x + $RW / 2}] $y1
        lappend pin($name,$net) [list $x $y0 $y1]
        set idx [lsearch -exact $ports($name) $net]
        if {$idx >= 0} {
            L $net m3 [expr {$x - $RW / 2}] $y0 [expr {$x + $RW / 2}] $y1
            port make [expr {$idx + 1}]
        }
    }
    # Tracks, each from its first via to its last
    foreach k [array names track] {
        if {![info exists via1($k)]} {set via1($k) {}}
        set yt $track($k)
        set xs [lsort -real [concat $via1($k) [lindex [array get reach $k] 1]]]
        if {$xs eq {}} {continue}
        R m2 [expr {[lindex $xs 0] - 0.2}] [expr {$yt - $TW / 2}] [expr {[lindex $xs end] + 0.2}] [expr {$yt + $TW / 2}]
        foreach x $via1($k) {
            R via1 [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
        }
        set x [expr {[lindex $xs 0] - 0.17}]
        L [lindex [split $k ,] 1] m2 $x $yt $x $yt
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

# TEST MUX: transmission gates from the column and ramp, or from the test pins
block testmux {
    {ch nsd {VSSD COL INP TPA TESTB TPB INN RAMP}}
    {row N n 1 {TAP {XMGN1 XMGN3} XMIN {~ XMGN2 XMGN4} TAP}}
    {ch ng {TEST TESTB}}
    {ch pg {TEST TESTB}}
    {row P p 0 {TAP {XMGP1 XMGP3} XMIP {~ XMGP2 XMGP4} TAP}}
    {ch psd {COL INP TPA TESTB TPB INN RAMP VDDD}}
} {
    {VSSD -3.5} {COL -2.8} {INP -2.1} {TPA -1.4} {TESTB -0.7} {TEST 0} {TPB 1.4} {INN 2.1} {RAMP 2.8} {VDDD 3.5}
}

# LATCH: the cross-coupled pair, its reset and the split detectors mirrored about x = 0,
# with the reset delay and the foot control in rows of their own below and above
block latch {
    {ch xg {CLKI D1 CLKR SPL LP LN HB HOLD}}
    {row XN n 0 {TAP XMD1N XMD1C {XMD2N XMNF} {XMSN1 XMSN2 XMHN2 XMHN1} XMHN3 TAP}}
    {ch xsd {D1 CLKR SPL HB HOLD FT VSSD}}
    {ch lsd {VSSD FT LP DP OP ON DN LN}}
    {row LN n 1 {TAP {XMBN1 XMTN1} {XMN7 XMN8} {XMTN2 XMBN2} TAP}}
    {ch lng {DP OP ON DN}}
    {ch lpg {CLKR DP OP ON DN}}
    {row LP p 0 {TAP XMBP1 XMTP1 XMR1 {XMP5 XMP6} {~ XMR2} {~ XMTP2} {~ XMBP2} TAP}}
    {ch lpsd {LP DP OP ON DN LN VDDD}}
    {ch xpsd {VDDD D1 CLKR SPL HB HOLD}}
    {row XP p 1 {TAP XMD1P XMD2P {XMSP1 XMSP2 XMHP2 XMHP1} XMHP3 TAP}}
    {ch xpg {CLKI D1 CLKR SPL LP LN HB}}
} {
    {VSSD -5.6} {CLKI -4.9} {LP -4.2} {DP -3.5} {OP -2.8} {CLKR -2.1} {SPL -1.4} {HB -0.7} {FT 0}
    {HOLD 0.7} {D1 2.1} {ON 2.8} {DN 3.5} {LN 4.2} {VDDD 5.6}
}

# PREAMPLIFIER: NMOS rows below, PMOS rows above, in a VSSA tap ring over a substrate of its own;
# pairs ABBA with dummies, sinks and sources cross-quad over two rows, cascodes interleaved
block preamp {
    {ch c0 {VSSA K1 K2}}
    {row N1a n 1 {TAP [cc [half XMK1 XMK2]] TAP}}
    {ch c1 {NB}}
    {row N1b n 0 {TAP [cc [half XMK2 XMK1]] TAP}}
    {ch c2 {VSSA K1 K2}}
    {ch c3 {VSSA TN SN F1 F2 S1 S2 K1 K2}}
    {row N2 n 1 {TAP {[all XMNT]} XMNS XMKS1 [cc [abba XMN1 XMN2]] {~ XMKS2} TAP}}
    {ch c4 {NB EN INP INN}}
    {ch c5 {NC EN}}
    {row N3 n 0 {TAP [inter XMD1 XMD2] XMDS1 {~ XMDS2} TAP}}
    {ch c6 {VSSA S1 S2 D1 D2 OP ON}}
    {ch c7 {S1 S2 F1 F2 U1 U2 VDDA}}
    {row P3 p 1 {TAP [inter XMC1 XMC2] XMSS1 {~ XMSS2} TAP}}
    {ch c8 {PC ENB}}
    {ch c9 {PB ENB INP INN}}
    {row P2 p 0 {TAP {[all XMPT]} XMPS [cc [abba XMP1 XMP2]] TAP}}
    {ch c10 {VDDA TP SP S1 S2}}
    {ch c11 {VDDA U1 U2}}
    {row P1a p 1 {TAP [cc [half XMS1 XMS2]] TAP}}
    {ch c12 {PB}}
    {row P1b p 0 {TAP [cc [half XMS2 XMS1]] TAP}}
    {ch c13 {VDDA U1 U2}}
} {
    {INP -15.1} {INN -10.9} {ENB -1.6} {EN -0.9} {OP 6.2} {ON 11.8}
    {NB -7.0} {NC -6.3} {VSSA -5.6} {VDDA 2.8} {PB 3.5} {PC 4.2}
    {SN -4.9} {SP -4.2} {F1 -3.5} {F2 -2.8} {S1 0} {S2 0.7} {K1 1.4} {K2 2.1} {U1 1.4} {U2 2.1}
} VDDA VSSA VSSA

# CORE: the test mux, power control and latch stand above the preamplifier, each placed so
# that its pins meet the preamplifier's pins of the same nets on straight metal 4 lines; the
# other pins reach horizontal metal 3 lines above the blocks, or the core's edge
proc bbox {cell} {
    load $cell
    select top cell
    lmap v [box values] {expr {$v * 0.005}}
}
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
        if {$x0 + $dx < $right + 1.5} {error "$c overlaps its left neighbour"}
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
