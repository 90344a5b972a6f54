# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/shel_row.tcl

# device sizes, w and l in um, as in the schematics
array set ::size {
    tw   {2 0.15}
    tc   {1.8 1.0}
    trx  {0.5 0.15}
    tm   {0.42 0.15}
    tpre {0.42 0.15}
    te   {1 0.15}
    cs   {1.9 3.6}
    pch  {1 0.15}
    rs   {0.42 0.15}
    latp {1 0.15}
    latn {1 0.15}
    in   {2 0.3}
    tail {2 0.15}
    outp {1 0.15}
    outn {0.5 0.15}
}

# row plan, um
set ::height 6.0
set ::cap_pitch 2.74
set ::half [expr {2 * $::cap_pitch}]
set ::pair [expr {2 * $::half}]
set ::pairs 8
set ::cap_bottom 0.42
set ::island_y 5.57

# the storage strip starts near the pair's edge, so that the match-line contact beside Tm
# stays clear of its far end
set ::strip_x 0.305
set ::strip_y 3.295
set ::center_y 1.875
set ::sense_gap 0.6

# contacts on the edge rails stay 0.095 um inside the row, clear of a mirrored neighbour's
set ::rail_via 0.18
set ::rail_low 0.095
set ::left -0.4

# metal1 tracks: centre and width
array set ::track {
    VDD  {0.15 0.3}
    PREN {0.7 0.23}
    VSS  {1.2 0.23}
    RL   {1.665 0.23}
    EVAL {2.65 0.23}
    WL   {3.02 0.23}
    ML   {3.39 0.23}
}

# gate to gate across a shared contact: 0.02 um more than the generator's own fingers, so
# that a poly contact keeps 0.21 um from the next gate, and more where the diffusions differ
# in width, so that a poly contact keeps 0.19 um and a gate 0.075 um from the wider one
set ::share 0.31
set ::share_drain 0.40
set ::to_contact 0.145
set ::to_end 0.29

proc u {value} { return [expr {round($value * 200)}] }

proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
        [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

# a via drawn by the kit's procedure, centred
proc via {kind x y {w 0} {h 0} args} {
    array set least {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    if {$w == 0} { set w $least($kind) }
    if {$h == 0} { set h $least($kind) }
    box values [u [expr {$x - $w / 2.0}]] [u [expr {$y - $h / 2.0}]] \
        [u [expr {$x + $w / 2.0}]] [u [expr {$y + $h / 2.0}]]
    sky130::${kind}_draw {*}$args
}

proc tap {kind x y} {
    set contact [dict get {p psc n nsc} $kind]
    set diffusion [dict get {p psd n nsd} $kind]
    rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect $diffusion [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
}

# one generated device cell for each kind and size, placed by the centre of its gate (or of
# its capacitor), since the generator centres the whole cell and not the device
proc device {model dims args} {
    global devices centre
    lassign $dims w l
    set key [list $model $w $l {*}$args]
    if {![info exists devices($key)]} {
        if {[string match cap* $model]} {
            set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l {*}$args]
            set layer mimcap
        } else {
            set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l \
                guard 0 viasrc 0 viadrn 0 viagate 0 {*}$args]
            set layer [dict get {nfet_01v8 nfet pfet_01v8 pfet nfet_01v8_lvt nfetlvt} $model]
        }
        set here [cellname list self]
        load $cell
        box values -100000 -100000 100000 100000
        select area $layer
        lassign [select bbox] x0 y0 x1 y1
        set centre($cell) [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
        select clear
        load $here
        set devices($key) $cell
    }
    return $devices($key)
}

proc place {cell x y {orient 0}} {
    global centre
    set point {0 0}
    if {[info exists centre($cell)]} { set point $centre($cell) }
    box values 0 0 0 0
    lappend ::placed [getcell $cell $orient child {*}$point parent [u $x] [u $y]]
}

# a contact shared by two flattened devices is redrawn as one rectangle, because Magic cuts
# no contact at all into two contacts that overlap with an offset
proc junction {model xa ya wa xb yb wb} {
    lappend ::junctions [list [string index $model 0] $xa $ya $wa $xb $yb $wb]
}

proc merge_contacts {} {
    foreach item $::junctions {
        lassign $item kind xa ya wa xb yb wb
        set diffusion [dict get {n ndiff p pdiff} $kind]
        set contact [dict get {n ndc p pdc} $kind]
        set low [expr {max($ya - $wa / 2.0, $yb - $wb / 2.0) + 0.06}]
        set high [expr {min($ya + $wa / 2.0, $yb + $wb / 2.0) - 0.06}]
        box values [u [expr {min($xa, $xb) - 0.085}]] [u [expr {min($ya - $wa / 2.0, $yb - $wb / 2.0)}]] \
            [u [expr {max($xa, $xb) + 0.085}]] [u [expr {max($ya + $wa / 2.0, $yb + $wb / 2.0)}]]
        erase $contact
        foreach x [list $xa $xb] y [list $ya $yb] w [list $wa $wb] {
            rect $diffusion [expr {$x - 0.085}] [expr {$y - $w / 2.0 + 0.06}] [expr {$x + 0.085}] [expr {$y + $w / 2.0 - 0.06}]
            rect li [expr {$x - 0.085}] [expr {$y - $w / 2.0 - 0.02}] [expr {$x + 0.085}] [expr {$y + $w / 2.0 + 0.02}]
        }
        set middle [expr {($xa + $xb) / 2.0}]
        rect $contact [expr {$middle - 0.085}] $low [expr {$middle + 0.085}] $high
    }
}

# centre of the next gate across a shared contact
proc next_gate {x l0 l1 {across 0}} {
    if {$across == 0} { set across $::share }
    return [expr {$x + $l0 / 2.0 + $across + $l1 / 2.0}]
}

# devices on one diffusion from x rightwards, each {model size pc}, aligned at y by their
# bottom or top edge; returns the gate and the contact centres
proc strip {x y align parts} {
    set gates {}
    set contacts {}
    set previous {}
    foreach part $parts {
        lassign $part model dims pc
        lassign $dims w l
        if {$previous eq ""} {
            set gate [expr {$x + $::to_end + $l / 2.0}]
            lappend contacts [expr {$gate - $l / 2.0 - $::to_contact}]
        } else {
            lassign $previous pw pl ppc gx pcentre
            set across $::share
            if {$pw != $w || ($pc eq $ppc && $pc ne "both" && ($pl < 0.3 || $l < 0.3))} {
                set across $::share_drain
            }
            set gate [next_gate $gx $pl $l $across]
            lappend contacts [expr {($gx + $pl / 2.0 + $gate - $l / 2.0) / 2.0}]
        }
        set centre [expr {$align eq "bottom" ? $y + $w / 2.0 : $y - $w / 2.0}]
        if {$previous ne ""} {
            junction $model [expr {$gx + $pl / 2.0 + $::to_contact}] $pcentre $pw \
                [expr {$gate - $l / 2.0 - $::to_contact}] $centre $w
        }
        set top [expr {$pc in {top both}}]
        set bottom [expr {$pc in {bottom both}}]
        place [device $model $dims topc $top botc $bottom] $gate $centre
        lappend gates $gate
        set previous [list $w $l $pc $gate $centre]
    }
    lappend contacts [expr {$gate + $l / 2.0 + $::to_contact}]
    return [list $gates $contacts]
}

# one cell of a pair, from the pair's edge (x = 0) to its centre (x = half)
proc draw_cell {} {
    global size strip_x strip_y center_y island_y half track to_contact to_end
    lassign $size(tw) tw_w tw_l
    lassign $size(tc) tc_w tc_l
    lassign $size(trx) trx_w trx_l
    lassign $size(tm) tm_w tm_l
    lassign $size(tpre) tpre_w tpre_l
    lassign $size(te) te_w te_l
    lassign $size(cs) cs_w cs_l

    # storage strip: sb1 | Tw1 | BL | Tc1 | xor | Tc0 | BLB | Tw0 | sb0
    set gw1 [expr {$strip_x + $to_end + $tw_l / 2.0}]
    set gc1 [next_gate $gw1 $tw_l $tc_l $::share_drain]
    set gc0 [next_gate $gc1 $tc_l $tc_l]
    set gw0 [next_gate $gc0 $tc_l $tw_l $::share_drain]
    set yw [expr {$strip_y + $tw_w / 2.0}]
    set yc [expr {$strip_y + $tc_w / 2.0}]
    place [device nfet_01v8 $size(tw) topc 0 botc 1] $gw1 $yw
    place [device nfet_01v8 $size(tc) topc 1 botc 0] $gc1 $yc
    place [device nfet_01v8 $size(tc) topc 1 botc 0] $gc0 $yc
    place [device nfet_01v8 $size(tw) topc 0 botc 1] $gw0 $yw
    set sb1 [expr {$gw1 - $tw_l / 2.0 - $to_contact}]
    set sb0 [expr {$gw0 + $tw_l / 2.0 + $to_contact}]
    set bl [expr {$gw1 + $tw_l / 2.0 + $to_contact}]
    set blb [expr {$gw0 - $tw_l / 2.0 - $to_contact}]
    set ::bit_lines [list $bl $blb]
    set xor [expr {($gc1 + $gc0) / 2.0}]
    set strip_top [expr {$strip_y + $tw_w}]
    set tc_top [expr {$strip_y + $tc_w}]
    junction nfet [expr {$gw1 + $tw_l / 2.0 + $to_contact}] $yw $tw_w [expr {$gc1 - $tc_l / 2.0 - $to_contact}] $yc $tc_w
    junction nfet [expr {$gc1 + $tc_l / 2.0 + $to_contact}] $yc $tc_w [expr {$gc0 - $tc_l / 2.0 - $to_contact}] $yc $tc_w
    junction nfet [expr {$gc0 + $tc_l / 2.0 + $to_contact}] $yc $tc_w [expr {$gw0 - $tw_l / 2.0 - $to_contact}] $yw $tw_w

    # word line on the access gates
    set wl_y [expr {$strip_y - 0.275}]
    via mcon $gw1 $wl_y
    via mcon $gw0 $wl_y

    # storage nodes up to the capacitor islands
    set pc_y [expr {$tc_top + 0.275}]
    set strap_y [expr {$::cap_bottom + $cs_l - 0.5}]
    foreach node [list $sb1 $sb0] gate [list $gc1 $gc0] {
        rect li [expr {$node - 0.085}] [expr {$strip_y - 0.02}] [expr {$node + 0.085}] [expr {$island_y + 0.085}]
        rect li [expr {$node - 0.085}] [expr {$island_y - 0.085}] [expr {$gate + 0.085}] [expr {$island_y + 0.085}]
        rect li [expr {$gate - $tc_l / 2.0}] $pc_y [expr {$gate + $tc_l / 2.0}] [expr {$island_y + 0.085}]
        via mcon $node $island_y
        via via1 $node $island_y
        via via2 $node $island_y
        via via3 $node $island_y
        rect m3 [expr {$node - 0.25}] 5.37 [expr {$node + 0.25}] 5.85

        # the strap stays on the top plate's metal4, clear of the bottom-plate contact that the
        # generator draws right of every capacitor, and so of the mirrored cell's on its left
        set plate [expr {(floor($node / $::cap_pitch) + 0.5) * $::cap_pitch}]
        set reach [expr {$cs_w / 2.0 - 0.195 - 0.165}]
        set strap [expr {max($plate - $reach, min($node, $plate + $reach))}]
        rect m4 [expr {$strap - 0.165}] $strap_y [expr {$strap + 0.165}] [expr {$island_y + 0.165}]
        rect m4 [expr {min($strap, $node) - 0.165}] [expr {$island_y - 0.165}] \
            [expr {max($strap, $node) + 0.165}] [expr {$island_y + 0.165}]
    }

    # bit line contacts, under lines drawn in the top cell with their labels
    set pad_y [expr {$strip_top - 0.245}]
    foreach line [list $bl $blb] {
        via mcon $line $pad_y
        via via1 $line $pad_y
    }

    # read and precharge devices under the storage strip
    set xor_left [expr {$xor - 0.085}]
    set xor_right [expr {$xor + 0.085}]
    set tpre_y [lindex $track(PREN) 0]
    set trx_y 1.95
    set trx_x [expr {$xor - 0.805}]
    place [device pfet_01v8 $size(tpre) topc 0 botc 1] $xor $tpre_y 90
    place [device nfet_01v8 $size(trx) topc 0 botc 1] $trx_x $trx_y 90
    set tpre_pc [expr {$xor - $tpre_w / 2.0 - 0.275}]
    set trx_pc [expr {$trx_x - $trx_w / 2.0 - 0.275}]
    via mcon $tpre_pc $tpre_y
    set rl_y [lindex $track(RL) 0]
    rect li [expr {$trx_pc - 0.085}] [expr {$rl_y - 0.115}] [expr {$trx_pc + 0.085}] $trx_y
    via mcon $trx_pc $rl_y
    set tpre_drain [expr {$tpre_y + $tpre_l / 2.0 + $to_contact}]
    set tpre_source [expr {$tpre_y - $tpre_l / 2.0 - $to_contact}]
    set trx_drain [expr {$trx_y + $trx_l / 2.0 + $to_contact}]
    set trx_source [expr {$trx_y - $trx_l / 2.0 - $to_contact}]

    # xor node
    rect li $xor_left $tpre_drain $xor_right [expr {$strip_y - 0.02}]
    rect li $trx_x [expr {$trx_drain - 0.085}] $xor_right [expr {$trx_drain + 0.085}]

    # precharge source to VDD, read source to VSS
    rect li [expr {$xor - 0.085}] $::rail_low [expr {$xor + 0.085}] $tpre_source
    via mcon $xor $::rail_via
    rect li [expr {$trx_x - 0.085}] [lindex $track(VSS) 0] [expr {$trx_x + 0.085}] $trx_source
    via mcon $trx_x [lindex $track(VSS) 0]

    # match and evaluate: ML | Tm | ne | Te | VSS, mirrored about the centre
    set ge [expr {$half - $to_contact - $te_l / 2.0}]
    set gm [next_gate $ge [expr {-$te_l}] [expr {-$tm_l}] [expr {-$::share_drain}]]
    place [device nfet_01v8 [list [expr {$te_w / 2.0}] $te_l] topc 1 botc 0] $ge [expr {$center_y + $te_w / 4.0}]
    place [device nfet_01v8 $size(tm) topc 0 botc 1] $gm [expr {$center_y + $tm_w / 2.0}]
    junction nfet [expr {$gm + $tm_l / 2.0 + $to_contact}] [expr {$center_y + $tm_w / 2.0}] $tm_w \
        [expr {$ge - $te_l / 2.0 - $to_contact}] [expr {$center_y + $te_w / 4.0}] [expr {$te_w / 2.0}]
    set tm_pc [expr {$center_y - 0.275}]
    set te_pc [expr {$center_y + $te_w / 2.0 + 0.275}]
    rect li $xor_left [expr {$tm_pc - 0.085}] $gm [expr {$tm_pc + 0.085}]

    # evaluate gates joined across the centre
    rect poly [expr {$ge - 0.165}] [expr {$te_pc - 0.165}] $half [expr {$te_pc + 0.165}]
    rect li [expr {$ge - 0.165}] [expr {$te_pc - 0.085}] $half [expr {$te_pc + 0.085}]
    via mcon $half $te_pc

    # the evaluate device's halves share VSS, so their drains are joined on metal2
    set ne [expr {$ge - $te_l / 2.0 - $::share_drain / 2.0}]
    set ne_y 2.13
    via mcon $ne $ne_y
    via via1 $ne $ne_y
    rect m2 $ne [expr {$ne_y - 0.07}] $half [expr {$ne_y + 0.07}]

    # evaluate source to VSS, match drain to ML
    rect li [expr {$half - 0.085}] [lindex $track(VSS) 0] [expr {$half + 0.085}] $center_y
    via mcon $half [lindex $track(VSS) 0]
    set ml_x [expr {$gm - $tm_l / 2.0 - $to_contact}]
    rect li [expr {$ml_x - 0.085}] $center_y [expr {$ml_x + 0.085}] [lindex $track(ML) 0]
    via mcon $ml_x [lindex $track(ML) 0]

    # well along the row, and taps at the pair's edge
    rect nwell $::left 0 $half 1.245
    tap p 0 1.85
    rect li -0.085 [lindex $track(VSS) 0] 0.085 1.85
    via mcon 0 [lindex $track(VSS) 0]
    tap n 0 0.65
    rect li -0.085 $::rail_low 0.085 0.65
    via mcon 0 $::rail_via
}

# match-line sense: pfets on the well, the latch's nfets above them on the same gates, then the
# input pair and the tail under the VSS rail
proc draw_sense {} {
    global size
    set in [list [expr {[lindex $size(in) 0] / 2.0}] [lindex $size(in) 1]]
    set tail [list [expr {[lindex $size(tail) 0] / 2.0}] [lindex $size(tail) 1]]
    set p_top 1.4
    set p_pc [expr {$p_top + 0.275}]
    set n1 2.4
    set n1_pc [expr {$n1 - 0.275}]
    set n2 4.2
    set n2_pc [expr {$n2 + [lindex $in 0] + 0.275}]
    set tail_pc [expr {$n2 - 0.275}]
    set hop 3.795

    # devices
    lassign [strip 0.2 $p_top top [list [list pfet_01v8 $size(pch) top] [list pfet_01v8 $size(rs) top]]] g c
    lassign $g pch rs3
    lassign $c ml_p vdd0 dm_p
    lassign [strip 1.75 $p_top top [list [list pfet_01v8 $size(outp) top]]] g c
    set balance [lindex $g 0]
    lassign $c vdd1 outb_p
    lassign [strip 2.75 $p_top top [list [list pfet_01v8 $size(rs) top] [list pfet_01v8 $size(latp) top]]] g c
    lassign $g rs1 latm
    lassign $c outm_rs vdd2 outm_p
    set latr [expr {$latm + 1.18}]
    lassign [strip [expr {$latr - 0.365}] $p_top top [list [list pfet_01v8 $size(latp) top] [list pfet_01v8 $size(rs) top]]] g c
    set rs2 [lindex $g 1]
    lassign $c outr_p vdd3 outr_rs
    lassign [strip [expr {$rs2 + 0.635}] $p_top top [list [list pfet_01v8 $size(rs) top] [list pfet_01v8 $size(outp) top]]] g c
    lassign $g rs4 out
    lassign $c dr_p vdd4 match_p
    foreach x [list $balance $latm $latr $out] dims [list $size(outn) $size(latn) $size(latn) $size(outn)] {
        strip [expr {$x - 0.365}] $n1 bottom [list [list nfet_01v8 $dims bottom]]
        rect poly [expr {$x - 0.165}] $p_pc [expr {$x + 0.165}] $n1_pc
    }
    # input pair in common centroid, dm | Dmy | A | B | Dmy Dmy Dmy | B | A | Dmy | dm: the end
    # dummies sit on dm and three more on dr, so that both carry the same diffusion
    set parts {}
    foreach pc {top top top top top top top top top} {
        lappend parts [list nfet_01v8_lvt $in $pc]
    }
    lassign [strip [expr {$latm - 1.69}] $n2 bottom $parts] g c
    lassign $g dmy0 a0 b0 dmr0 dmr1 dmr2 b1 a1 dmy1
    lassign $c dm0 dm1 tail0 dr dr1 dr2 dr3 tail1 dm2 dm3
    lassign [strip 0.4 $n2 bottom [list [list nfet_01v8 $tail bottom] [list nfet_01v8 $tail bottom]]] g c
    lassign $g tail_g0 tail_g1
    lassign $c vss0 tail_d vss1
    set n2_top [expr {$n2 + [lindex $in 0]}]
    set outm_col [expr {$latm + 0.42}]
    set outr_col [expr {$latr - 0.42}]

    # supplies
    foreach x [list $vdd0 $vdd1 $vdd2 $vdd3 $vdd4] {
        rect li [expr {$x - 0.085}] $::rail_low [expr {$x + 0.085}] 1.0
        via mcon $x $::rail_via
    }
    set join [expr {-$::sense_gap}]
    rect m1 $join 0 7.5 0.3
    rect m1 -0.5 5.77 7.9 6.0
    set vss_n1 [expr {$balance - 0.22}]
    set top_via [expr {$::height - $::rail_via}]
    set top_high [expr {$::height - $::rail_low}]
    rect li [expr {$vss0 - 0.085}] $n2_top [expr {$vss0 + 0.085}] $top_high
    via mcon $vss0 $top_via
    rect li [expr {$vss1 - 0.085}] $n2_top [expr {$vss1 + 0.085}] $top_high
    via mcon $vss1 $top_via
    set vss_out [expr {$out - 0.22}]
    foreach x [list $vss_n1 $vss_out] { via mcon $x 2.65 }
    rect m1 -0.2 2.535 $vss_n1 2.765
    via via1 -0.2 2.65
    rect m1 $vss_out 2.535 7.715 2.765
    rect m1 7.485 2.535 7.715 5.77
    rect m1 $join 1.085 -0.2 1.315
    via via1 -0.2 1.2
    rect m2 -0.27 1.2 -0.13 5.82
    via via1 -0.2 5.82
    rect nwell -0.6 0 7.5 1.245
    rect nwell -0.15 0 7.5 1.9

    # match line: precharge drain and the outer input gates
    rect m1 $join 3.275 0.33 3.505
    rect m2 0.13 0.8 0.27 4.95
    via via1 0.2 3.39
    via mcon $ml_p 0.8
    rect m1 0.1 0.685 $ml_p 0.915
    via via1 0.2 0.8
    foreach x [list $a0 $a1] {
        via mcon $x $n2_pc
        rect m1 [expr {$x - 0.115}] 4.95 [expr {$x + 0.115}] $n2_pc
    }
    rect m1 0.1 4.835 $a1 5.065
    via via1 0.2 4.95

    # reference on the inner input gates, over the dr dummies' gates
    foreach x [list $b0 $b1] { via mcon $x $n2_pc }
    rect m1 $b0 [expr {$n2_pc - 0.115}] $b1 [expr {$n2_pc + 0.115}]
    set vref [expr {($b0 + $b1) / 2.0}]
    foreach kind {via1 via2} { via $kind $vref $n2_pc }
    rect m3 [expr {$vref - 0.15}] 0 [expr {$vref + 0.15}] 6.0

    # precharge gate
    foreach kind {mcon via1 via2} { via $kind $pch $p_pc }
    rect m3 [expr {$pch - 0.15}] 0 [expr {$pch + 0.15}] 6.0

    # sense clock: reset gates and tail gates
    set sae 1.22
    foreach x [list $rs3 $rs1 $rs2 $rs4] {
        via mcon $x $p_pc
        via via1 $x $p_pc
        rect m2 [expr {$x - 0.13}] 1.2 [expr {$x + 0.13}] $p_pc
    }
    rect m2 [expr {$rs3 - 0.13}] 1.2 [expr {$sae + 0.14}] $p_pc
    rect m2 [expr {$rs3 - 0.07}] 1.13 [expr {$rs4 + 0.07}] 1.27
    via via2 $sae 1.2
    rect poly [expr {$tail_g0 - 0.165}] [expr {$tail_pc - 0.165}] [expr {$tail_g1 + 0.165}] [expr {$tail_pc + 0.165}]
    rect li [expr {$tail_g0 - 0.165}] [expr {$tail_pc - 0.085}] [expr {$tail_g1 + 0.165}] [expr {$tail_pc + 0.085}]
    foreach kind {mcon via1 via2} { via $kind $sae $tail_pc }
    rect m3 [expr {$sae - 0.15}] 0 [expr {$sae + 0.15}] 6.0

    # latch outputs
    set p_low [expr {$p_top - [lindex $size(latp) 0] - 0.02}]
    set p_high [expr {$p_top + 0.02}]
    set n_high [expr {$n1 + [lindex $size(latn) 0] + 0.02}]
    foreach col [list $outm_col $outr_col] drain [list $outm_p $outr_p] {
        rect li [expr {min($col, $drain) - 0.085}] $p_low [expr {max($col, $drain) + 0.085}] $p_high
        rect li [expr {min($col, $drain) - 0.085}] [expr {$n1 - 0.02}] [expr {max($col, $drain) + 0.085}] $n_high
        rect li [expr {$col - 0.085}] $p_low [expr {$col + 0.085}] $n_high
    }

    # reset drains
    foreach from [list $outm_rs $outr_rs] to [list $outm_p $outr_p] {
        via mcon $from 1.19 0 0 vert
        via mcon $to 1.19 0 0 vert
        rect m1 $from 1.075 $to 1.305
    }

    # cross coupling, outr at the pfet contacts and outm at the nfet contacts
    via mcon $latm $p_pc
    via mcon $outr_col $p_pc
    rect m1 $latm [expr {$p_pc - 0.115}] $outr_col [expr {$p_pc + 0.115}]
    via mcon $latr $n1_pc
    via mcon $outm_col $n1_pc
    rect m1 $outm_col [expr {$n1_pc - 0.115}] $latr [expr {$n1_pc + 0.115}]

    # output and balancing inverter gates
    via via1 $outm_col $n1_pc
    foreach kind {mcon via1} { via $kind $out $n1_pc }
    rect m2 $outm_col [expr {$n1_pc - 0.07}] $out [expr {$n1_pc + 0.07}]
    foreach kind {mcon via1} { via $kind $outr_col 2.6 }
    foreach kind {mcon via1} { via $kind $balance $n1_pc }
    rect m2 $balance 2.53 $outr_col 2.67
    rect m2 [expr {$balance - 0.07}] $n1_pc [expr {$balance + 0.07}] 2.67

    # inverter outputs
    set p_out [expr {$p_top - [lindex $size(outp) 0] - 0.02}]
    set n_out [expr {$n1 + [lindex $size(outn) 0] + 0.02}]
    foreach drain [list $match_p $outb_p] col [list [expr {$match_p + 0.2}] [expr {$outb_p + 0.2}]] {
        rect li [expr {$drain - 0.085}] $p_out [expr {$col + 0.085}] $p_high
        rect li [expr {$drain - 0.085}] [expr {$n1 - 0.02}] [expr {$col + 0.085}] $n_out
        rect li [expr {$col - 0.085}] $p_out [expr {$col + 0.085}] $n_out
    }
    set match_col [expr {$match_p + 0.2}]
    via mcon $match_col 1.0
    rect m1 [expr {$match_col - 0.115}] 0.885 7.9 1.115

    # input pair drains between the nfet rows, dm crossing dr on metal1
    set ch0 [expr {$hop - 0.085}]
    set ch1 [expr {$hop + 0.085}]
    set n1_top [expr {$n1 + [lindex $size(latn) 0] + 0.02}]
    set n2_bottom [expr {$n2 - 0.02}]
    set dm_n [expr {$latm - 0.22}]
    set dr_n [expr {$latr + 0.22}]
    rect li [expr {$dm0 - 0.085}] $ch0 [expr {$dm_n + 0.085}] $ch1
    foreach x [list $dm0 $dm1] { rect li [expr {$x - 0.085}] $ch0 [expr {$x + 0.085}] $n2_bottom }
    rect li [expr {$dm_n - 0.085}] $n1_top [expr {$dm_n + 0.085}] $ch1
    rect li [expr {$dr - 0.085}] $ch0 [expr {$dr3 + 0.085}] $ch1
    foreach x [list $dr $dr1 $dr2 $dr3] { rect li [expr {$x - 0.085}] $ch0 [expr {$x + 0.085}] $n2_bottom }
    rect li [expr {$dr_n - 0.085}] $n1_top [expr {$dr_n + 0.085}] $ch1
    rect li [expr {$dm2 - 0.085}] $ch0 [expr {$dm3 + 0.085}] $ch1
    foreach x [list $dm2 $dm3] { rect li [expr {$x - 0.085}] $ch0 [expr {$x + 0.085}] $n2_bottom }
    via mcon [expr {$dm1 - 0.1}] $hop
    via mcon [expr {$dm2 + 0.1}] $hop
    rect m1 2.6 [expr {$hop - 0.115}] [expr {$dm2 + 0.1}] [expr {$hop + 0.115}]

    # dm and dr to their reset devices
    via mcon $dm_p 1.19
    rect m1 $dm_p 1.075 2.605 1.305
    rect m1 2.465 1.075 2.605 [expr {$hop + 0.115}]
    rect li [expr {$dr_p - 0.085}] 0.6 [expr {$dr_p + 0.085}] $p_high
    via mcon $dr_p 0.7
    via mcon $dr_n 3.0
    rect m1 5.9 0.585 $dr_p 0.815
    rect m1 5.9 0.585 6.04 3.115
    rect m1 $dr_n 2.885 6.04 3.115

    # dummies: the middle three tied to dr at their gates, the end ones to dm
    rect li [expr {$dmr0 - 0.165}] [expr {$n2_pc - 0.085}] [expr {$dmr2 + 0.165}] [expr {$n2_pc + 0.085}]
    foreach x [list $dr1 $dr2] {
        rect li [expr {$x - 0.085}] $n2_top [expr {$x + 0.085}] [expr {$n2_pc + 0.085}]
    }
    foreach gate [list $dmy0 $dmy1] contact [list $dm0 $dm3] {
        rect li [expr {$contact - 0.085}] $n2_top [expr {$contact + 0.085}] [expr {$n2_pc + 0.085}]
        rect li [expr {min($gate, $contact) - 0.085}] [expr {$n2_pc - 0.085}] [expr {max($gate, $contact) + 0.085}] [expr {$n2_pc + 0.085}]
    }

    # tail
    foreach x [list $tail0 $tail1 $tail_d] { via mcon $x 4.45 }
    rect m1 $tail_d 4.335 $tail1 4.565

    set ::sense_ports [list PRECHN m3 $pch 3.0 SAE m3 $sae 3.0 VREF m3 $vref 3.0 MATCH m1 7.8 1.0]
}

proc draw_row {} {
    global size track pair half pairs cap_pitch cap_bottom

    # pairs: a cell and its mirror image about the pair's centre
    set length [expr {$pairs * $pair}]
    for {set k 0} {$k < $pairs} {incr k} {
        set x [expr {$k * $pair}]
        place shel_row_cell $x 0
        place shel_row_cell [expr {$x + $pair}] 0 h
    }

    # storage capacitors on one VSS bottom plate
    set cap [device cap_mim_m3_1 $size(cs) end_spacing 0.2]
    lassign $size(cs) cs_w cs_l
    for {set i 0} {$i < 4 * $pairs} {incr i} {
        set left [expr {$i * $cap_pitch + ($cap_pitch - $cs_w) / 2.0}]
        place $cap [expr {$left + $cs_w / 2.0}] [expr {$cap_bottom + $cs_l / 2.0}]
    }
    rect m3 [expr {($cap_pitch - $cs_w) / 2.0 - 0.2}] 0 [expr {$length - ($cap_pitch - $cs_w) / 2.0 + 0.7}] \
        [expr {$cap_bottom + $cs_l + 0.14}]
    for {set k 0} {$k < $pairs} {incr k} {
        set x [expr {$k * $pair + $half}]
        via via2 $x [lindex $track(VSS) 0]
        via via1 $x [lindex $track(VSS) 0]
    }

    # tracks
    foreach name [array names track] {
        lassign $track($name) y w
        rect m1 $::left [expr {$y - $w / 2.0}] $length [expr {$y + $w / 2.0}]
    }
    place shel_row_sense [expr {$length + $::sense_gap}] 0

    # bit lines on metal2, the full row height
    lassign $::bit_lines bl blb
    for {set k 0} {$k < $pairs} {incr k} {
        set x [expr {$k * $pair}]
        foreach line [list [expr {$x + $bl}] [expr {$x + $blb}] [expr {$x + $pair - $bl}] [expr {$x + $pair - $blb}]] {
            rect m2 [expr {$line - 0.07}] 0 [expr {$line + 0.07}] $::height
        }
    }

    # ports
    for {set k 0} {$k < $pairs} {incr k} {
        set x [expr {$k * $pair}]
        pin BL[expr {2 * $k}] m2 [expr {$x + $bl}] 3.0
        pin BLB[expr {2 * $k}] m2 [expr {$x + $blb}] 3.0
        pin BL[expr {2 * $k + 1}] m2 [expr {$x + $pair - $bl}] 3.0
        pin BLB[expr {2 * $k + 1}] m2 [expr {$x + $pair - $blb}] 3.0
    }
    foreach name {WL RL PREN EVAL ML VDD VSS} {
        pin $name m1 0.2 [lindex $track($name) 0]
    }
    foreach {name layer x y} $::sense_ports {
        pin $name $layer [expr {$length + $::sense_gap + $x}] $y
    }
}

# a port label at a point, on a square of its metal drawn in the top cell
proc pin {name layer x y} {
    set half_width [expr {$layer eq "m3" ? 0.15 : 0.07}]
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_width}] [expr {$x + $half_width}] [expr {$y + $half_width}]
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make
}

tech unlock *
cellname create shel_row_cell
load shel_row_cell
set placed {}
set junctions {}
draw_cell

# devices that share diffusion are flattened into their cell, because Magic refuses contacts
# that partly overlap across cells
foreach name $placed {
    flatten -doinplace $name
}
merge_contacts
cellname create shel_row_sense
load shel_row_sense
set placed {}
set junctions {}
draw_sense
foreach name $placed {
    flatten -doinplace $name
}
merge_contacts

cellname create shel_row
load shel_row
draw_row
file mkdir build/layout
gds write build/layout/shel_row.gds
quit -noprompt
