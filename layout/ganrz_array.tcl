# Ganrz unit array: dummy, C0 to C3, REF, C4 to C7, dummy in one row, drawn from the kit's generators
drc off
cellname create ganrz_array
load ganrz_array

# row plan, in um
set pitch 31.8
set gate_x 9.2

# G tree tracks on met4, level 1 lowest; the reference folds over tracks of its own
set track(1) 1.0
set track(a) 1.8
set track(2) 2.6
set track(b) 2.6
set track(c) 3.4
set track(3) 4.2
set track(d) 4.2

# lower row: M1 and trim bit 4 share one gate bar, switch S4 below
set vss_low 5.6
set top_low 11.5
set s4_bot 7.5
set s4_bar 10.0
set n1_bar 12.6

# upper row: M2 to M4, trim bits 3 to 0 with their switches above
set bot_up 13.4
set s_bar 14.6
set s_bot 15.7
set vss_up 18.9

# buses
set cal_bus {19.9 23.9}
set outn_bus {24.4 27.4}
set outp_bus {27.9 30.9}
set row_top 31.9

# x origin of the position being drawn
set ox 0.0

proc f {v} { format %.3f $v }

proc rect {layer x1 y1 x2 y2} {
    set x1 [expr {$x1 + $::ox}]
    set x2 [expr {$x2 + $::ox}]
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}

# ports in the schematic's order
set order {OUTP OUTN CAL CALREF G PARK}
foreach prefix {SWP SWN SEL} { for {set i 7} {$i >= 0} {incr i -1} { lappend order $prefix$i } }
for {set i 39} {$i >= 0} {incr i -1} { lappend order TRIM$i }
lappend order VDD VSS

proc pin {name layer x1 y1 x2 y2} {
    set x1 [expr {$x1 + $::ox}]
    set x2 [expr {$x2 + $::ox}]
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $name c $layer
    port make [expr {[lsearch -exact $::order $name] + 1}]
    lappend ::pins $name
}

# label span on a gate bar, finger centre to finger centre
proc gbar {x ytop l nf} {
    set dx [fpitch $l $nf]
    list [expr {$x + 0.145 + 0.5 * $dx}] [expr {$ytop + 0.16}] [expr {$x + 0.145 + ($nf - 0.5) * $dx}] [expr {$ytop + 0.39}]
}

# finger pitch and gate-contact half width of the generator's nfet_01v8
proc fpitch {l {nf 2}} { expr {$l < 0.2 && $nf > 1 ? 0.48 : $l + 0.29} }
proc padhalf {l} { expr {$l < 0.2 ? 0.145 : $l / 2.0 - 0.02} }
proc cx {x l j {nf 2}} { expr {$x + 0.145 + $j * [fpitch $l $nf]} }

# One nfet with every gate contact on top, joined by a bar. Below L = 0.26 um the generator
# would alternate the gate contacts top and bottom; min_allc 0 keeps them in one row, and the
# poly and li bars close the gaps between neighbouring contacts.
proc fet {name x ybot w l nf} {
    set ax [f [expr {$x + $::ox}]]
    set ay [f [expr {$ybot - 0.13}]]
    box values ${ax}um ${ay}um ${ax}um ${ay}um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $::prefix$name w $w l $l nf $nf \
        guard 0 topc 1 botc 0 min_allc 0
    set dx [fpitch $l $nf]
    set top [expr {$ybot + $w}]
    set first [expr {$x + 0.145 + 0.5 * $dx}]
    set last [expr {$first + ($nf - 1) * $dx}]
    set h [padhalf $l]
    set right [expr {$last + $h}]
    if {$l < 0.2 && $nf == 1} {
        # a lone short gate's contact is under met1's minimum area: the bar runs on over the source
        set right [expr {[cx $x $l 1 1] + 0.115}]
    }
    rect m1 [expr {$first - $h}] [expr {$top + 0.16}] $right [expr {$top + 0.39}]
    if {$l < 0.2 && $nf > 1} {
        rect poly [expr {$first - 0.165}] [expr {$top + 0.11}] [expr {$last + 0.165}] [expr {$top + 0.44}]
        rect li [expr {$first - 0.165}] [expr {$top + 0.19}] [expr {$last + 0.165}] [expr {$top + 0.36}]
    }
}

# via1 on every second diffusion contact (parity 0 or 1), met2 from y1 to y2; vias from v1 to v2
# when given, else along the whole finger
proc stripes {x ybot w l nf parity y1 y2 {v1 {}} {v2 {}}} {
    set inset [expr {$w > 0.5 ? 0.1 : 0.05}]
    if {$v1 eq {}} {
        set v1 [expr {$ybot + $inset}]
        set v2 [expr {$ybot + $w - $inset}]
    }
    for {set j $parity} {$j <= $nf} {incr j 2} {
        set c [cx $x $l $j $nf]
        rect m2 [expr {$c - 0.13}] $y1 [expr {$c + 0.13}] $y2
        rect via1 [expr {$c - 0.13}] $v1 [expr {$c + 0.13}] $v2
    }
}

# gate bar tied to the diffusion contact j below it (dummies and fixed bits)
proc tie {x ybot w l nf j} {
    set c [cx $x $l $j $nf]
    set top [expr {$ybot + $w}]
    rect m1 [expr {$c - 0.115}] [expr {$top - 0.01}] [expr {$c + 0.115}] [expr {$top + 0.39}]
}

# substrate tap under a VSS bar, via1 only in the given spans
proc tap {x1 x2 y spans} {
    rect psd $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect psc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.14}] [expr {$y - 0.145}] [expr {$x2 - 0.14}] [expr {$y + 0.145}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    foreach {s1 s2} $spans {
        rect via1 $s1 [expr {$y - 0.13}] $s2 [expr {$y + 0.13}]
    }
}

# met2 bar to the VSS strap: via2, via3, via4 side by side
proc vss_stack {x y} {
    rect m3 [expr {$x - 0.05}] [expr {$y - 0.35}] [expr {$x + 1.55}] [expr {$y + 0.35}]
    rect via2 $x [expr {$y - 0.3}] [expr {$x + 0.6}] [expr {$y + 0.3}]
    rect via3 [expr {$x + 0.9}] [expr {$y - 0.3}] [expr {$x + 1.5}] [expr {$y + 0.3}]
    rect via4 [expr {$x + 1.8}] [expr {$y - 0.6}] [expr {$x + 3.0}] [expr {$y + 0.6}]
}

# One position of the row. kind: cell (index k), ref or dummy.
proc position {slot kind k} {
    global pitch gate_x track vss_low top_low s4_bot s4_bar n1_bar bot_up s_bar s_bot vss_up
    global cal_bus outn_bus outp_bus row_top
    set ::ox [expr {$slot * $pitch}]
    set ::prefix "P${slot}_"

    # device columns
    set x_m1 0.5
    set x_m2 0.5
    set x_m3 3.3
    set x_m4 6.1
    set x_t4 9.7
    set x_t3 9.7
    set x_t2 20.61
    set x_t1 26.36
    set x_t0 29.53
    set x_s4 18.1
    set x_s3 14.0
    set x_s2 22.7
    set x_s1 27.4
    set x_s0 29.9
    set m1_bot [expr {$top_low - 5.0}]
    set t4_bot [expr {$top_low - 0.42}]

    # lower row: source M1, trim bit 4 and its switch
    fet M1 $x_m1 $m1_bot 5 0.5 10
    fet T4 $x_t4 $t4_bot 0.42 1 16
    fet S4 $x_s4 $s4_bot 2 0.15 8
    rect m1 [lindex [gbar $x_m1 $top_low 0.5 10] 0] [expr {$top_low + 0.16}] [lindex [gbar $x_t4 $top_low 1 16] 2] [expr {$top_low + 0.39}]
    # N1 takes the inner contacts of M1 and the trim devices, and its met2 stays clear of the
    # sources' to keep C(N1) small
    stripes $x_m1 $m1_bot 5 0.5 10 1 [expr {$top_low - 1.5}] [expr {$n1_bar + 0.4}] [expr {$top_low - 1.5}] [expr {$top_low - 0.1}]
    stripes $x_m1 $m1_bot 5 0.5 10 0 [expr {$vss_low - 0.4}] [expr {$top_low - 1.9}] [expr {$m1_bot + 0.1}] [expr {$top_low - 1.9}]
    stripes $x_t4 $t4_bot 0.42 1 16 1 [expr {$t4_bot + 0.05}] [expr {$n1_bar + 0.4}]
    stripes $x_t4 $t4_bot 0.42 1 16 0 $s4_bar [expr {$top_low - 0.05}]
    stripes $x_s4 $s4_bot 2 0.15 8 0 [expr {$s4_bot + 0.1}] [expr {$s4_bar + 0.6}]
    stripes $x_s4 $s4_bot 2 0.15 8 1 [expr {$vss_low - 0.4}] [expr {$s4_bot + 1.9}]
    rect m2 [expr {[cx $x_t4 1 0] - 0.13}] $s4_bar [expr {[cx $x_t4 1 16] + 0.13}] [expr {$s4_bar + 0.6}]

    # N1: M1 and trim drains, switch sources
    rect m2 [expr {[cx $x_m2 0.15 1] - 0.13}] $n1_bar [expr {[cx $x_t0 1 1 1] + 0.13}] [expr {$n1_bar + 0.4}]

    # lower VSS bar with its tap and strap contacts
    rect m2 0 [expr {$vss_low - 0.4}] $pitch [expr {$vss_low + 0.4}]
    tap 0.3 [expr {$pitch - 0.3}] $vss_low {0.6 1.8 2.8 12.8 13.8 22.8 23.8 31.2}
    foreach x {2.0 13.0 23.0} { vss_stack $x $vss_low }

    # gate entry: met3 from the tree, via2 and via1 onto the lower gate bar, met1 up to the upper one
    set g1 [expr {$gate_x - 0.16}]
    set g2 [expr {$gate_x + 0.16}]
    rect m2 $g1 [expr {$top_low - 0.545}] $g2 [expr {$top_low + 0.435}]
    rect via2 $g1 [expr {$top_low - 0.5}] $g2 [expr {$top_low - 0.18}]
    rect via1 $g1 [expr {$top_low + 0.145}] $g2 [expr {$top_low + 0.405}]
    rect m1 [expr {$gate_x - 0.15}] [expr {$top_low + 0.16}] [expr {$gate_x + 0.15}] [expr {$bot_up + 0.81}]
    if {$kind eq "dummy"} {
        rect m3 [expr {$gate_x - 0.2}] [expr {$top_low - 0.8}] [expr {$gate_x + 0.2}] [expr {$top_low - 0.13}]
    } else {
        rect m3 [expr {$gate_x - 0.2}] [expr {$track(3) - 0.2}] [expr {$gate_x + 0.2}] [expr {$top_low - 0.13}]
        rect via3 $g1 [expr {$track(3) - 0.16}] $g2 [expr {$track(3) + 0.16}]
    }

    # upper row: switch pair and calibration switch
    fet M2 $x_m2 $bot_up 5 0.15 4
    fet M3 $x_m3 $bot_up 5 0.15 4
    fet M4 $x_m4 $bot_up 5 0.15 4
    set up_top [expr {$bot_up + 5.0}]
    rect m1 [expr {$gate_x - 0.15}] [expr {$bot_up + 0.58}] [expr {[lindex [gbar $x_t0 $bot_up 1 1] 2] + 0.48}] [expr {$bot_up + 0.81}]
    foreach x [list $x_m2 $x_m3 $x_m4] {
        stripes $x $bot_up 5 0.15 4 1 $n1_bar [expr {$bot_up + 1.6}] [expr {$bot_up + 0.1}] [expr {$bot_up + 1.6}]
    }

    # trim bits 3 to 0 in units of 0.42 x 1 um, each with its switch above
    set bits [list T3 $x_t3 8 S3 $x_s3 2 4 T2 $x_t2 4 S2 $x_s2 2 2 T1 $x_t1 2 S1 $x_s1 2 1 T0 $x_t0 1 S0 $x_s0 1 1]
    foreach {t xt nt sw xs w ns} $bits {
        fet $t $xt $bot_up 0.42 1 $nt
        fet $sw $xs $s_bot $w 0.15 $ns
        stripes $xt $bot_up 0.42 1 $nt 1 $n1_bar [expr {$bot_up + 0.37}]
        stripes $xt $bot_up 0.42 1 $nt 0 [expr {$bot_up + 0.05}] [expr {$s_bar + 0.6}]
        stripes $xs $s_bot $w 0.15 $ns 0 $s_bar [expr {$s_bot + $w - 0.1}]
        stripes $xs $s_bot $w 0.15 $ns 1 [expr {$s_bot + 0.1}] [expr {$vss_up + 0.4}]
        set left [expr {min([cx $xt 1 0 $nt], [cx $xs 0.15 0 $ns]) - 0.13}]
        set right [expr {max([cx $xt 1 [expr {$nt - $nt % 2}] $nt], [cx $xs 0.15 [expr {$ns - $ns % 2}] $ns]) + 0.13}]
        rect m2 $left $s_bar $right [expr {$s_bar + 0.6}]
    }

    # upper VSS bar with its tap and strap contacts
    rect m2 9.5 [expr {$vss_up - 0.4}] [expr {$pitch - 0.3}] [expr {$vss_up + 0.4}]
    tap 9.6 [expr {$pitch - 0.4}] $vss_up {10.6 11.7 12.9 23.7 24.9 31.2}
    foreach x {12.0 24.0} { vss_stack $x $vss_up }

    # drains of the switch pair and calibration switch
    set cal_lo [lindex $cal_bus 0]
    set outn_lo [lindex $outn_bus 0]
    set outp_lo [lindex $outp_bus 0]
    set m4_end [expr {$kind eq "ref" ? $row_top : $cal_lo + 1.7}]
    set drain_lo [expr {$bot_up + 2.0}]
    if {$kind eq "dummy"} {
        foreach x [list $x_m2 $x_m3 $x_m4] { stripes $x $bot_up 5 0.15 4 0 $drain_lo [expr {$vss_up + 0.4}] $drain_lo [expr {$up_top - 0.1}] }
        rect m2 [expr {[cx $x_m2 0.15 0] - 0.13}] $vss_up 9.6 [expr {$vss_up + 0.4}]
    } else {
        stripes $x_m2 $bot_up 5 0.15 4 0 $drain_lo [expr {$outp_lo + 2.8}] $drain_lo [expr {$up_top - 0.1}]
        stripes $x_m3 $bot_up 5 0.15 4 0 $drain_lo [expr {$outn_lo + 2.8}] $drain_lo [expr {$up_top - 0.1}]
        stripes $x_m4 $bot_up 5 0.15 4 0 $drain_lo $m4_end $drain_lo [expr {$up_top - 0.1}]
        foreach {x lo} [list $x_m2 $outp_lo $x_m3 $outn_lo] {
            set a [expr {[cx $x 0.15 0] - 0.13}]
            set b [expr {[cx $x 0.15 4] + 0.13}]
            rect m2 $a [expr {$lo + 0.2}] $b [expr {$lo + 2.8}]
            rect via2 [expr {$a + 0.085}] [expr {$lo + 0.3}] [expr {$b - 0.085}] [expr {$lo + 2.7}]
        }
    }
    set a [expr {[cx $x_m4 0.15 0] - 0.13}]
    set b [expr {[cx $x_m4 0.15 4] + 0.13}]
    if {$kind eq "cell"} {
        rect m2 $a [expr {$cal_lo + 0.5}] $b [expr {$cal_lo + 1.7}]
        rect m3 $a [expr {$cal_lo + 0.5}] $b [expr {$cal_lo + 1.7}]
        rect via2 [expr {$a + 0.085}] [expr {$cal_lo + 0.55}] [expr {$b - 0.085}] [expr {$cal_lo + 0.9}]
        rect via3 [expr {$a + 0.085}] [expr {$cal_lo + 1.25}] [expr {$b - 0.085}] [expr {$cal_lo + 1.6}]
    }

    # control gates: cells bring them out as pins, the reference and the dummies tie them
    set g_m2 [gbar $x_m2 $up_top 0.15 4]
    set g_m3 [gbar $x_m3 $up_top 0.15 4]
    set g_m4 [gbar $x_m4 $up_top 0.15 4]
    set g_s4 [gbar $x_s4 [expr {$s4_bot + 2}] 0.15 8]
    set g_s3 [gbar $x_s3 [expr {$s_bot + 2}] 0.15 4]
    set g_s2 [gbar $x_s2 [expr {$s_bot + 2}] 0.15 2]
    set g_s1 [gbar $x_s1 [expr {$s_bot + 2}] 0.15 1]
    set g_s0 [gbar $x_s0 [expr {$s_bot + 1}] 0.15 1]
    switch $kind {
        cell {
            pin SWP$k m1 {*}$g_m2
            pin SWN$k m1 {*}$g_m3
            pin SEL$k m1 {*}$g_m4
            set bit [expr {5 * $k}]
            foreach g [list $g_s0 $g_s1 $g_s2 $g_s3 $g_s4] {
                pin TRIM$bit m1 {*}$g
                incr bit
            }
        }
        ref {
            # switch pair off: met3 from both gate bars to the upper VSS bar
            foreach x [list $x_m2 $x_m3] {
                set c [cx $x 0.15 1]
                rect m2 [expr {$c - 0.16}] [expr {$up_top + 0.145}] [expr {$c + 0.16}] [expr {$up_top + 1.125}]
                rect via1 [expr {$c - 0.16}] [expr {$up_top + 0.145}] [expr {$c + 0.16}] [expr {$up_top + 0.405}]
                rect via2 [expr {$c - 0.16}] [expr {$up_top + 0.76}] [expr {$c + 0.16}] [expr {$up_top + 1.08}]
            }
            rect m3 [expr {[cx $x_m2 0.15 1] - 0.185}] [expr {$up_top + 0.735}] 10.35 [expr {$up_top + 1.105}]
            rect m3 9.85 [expr {$vss_up - 0.35}] 10.35 [expr {$up_top + 1.105}]
            rect via2 9.9 [expr {$vss_up - 0.3}] 10.3 [expr {$vss_up + 0.3}]
            pin PARK m1 {*}$g_m4
            pin VDD m1 {*}$g_s4
            foreach {x w nf} [list $x_s3 2 4 $x_s2 2 2 $x_s1 2 1 $x_s0 1 1] { tie $x $s_bot $w 0.15 $nf 1 }
            rect m2 $a [expr {$row_top - 0.6}] $b $row_top
            pin CALREF m2 $a [expr {$row_top - 0.6}] $b $row_top
        }
        dummy {
            foreach x [list $x_m2 $x_m3 $x_m4] { tie $x $bot_up 5 0.15 4 0 }
            tie $x_m1 $m1_bot 5 0.5 10 2
            tie $x_s4 $s4_bot 2 0.15 8 1
            foreach {x w nf} [list $x_s3 2 4 $x_s2 2 2 $x_s1 2 1 $x_s0 1 1] { tie $x $s_bot $w 0.15 $nf 1 }
        }
    }
}

# the row
set pins {}
set slot 0
foreach kind {dummy cell cell cell cell ref cell cell cell cell dummy} k {- 0 1 2 3 - 4 5 6 7 -} {
    position $slot $kind $k
    incr slot
}
# x origin of the position being drawn
set ox 0.0
set length [expr {11 * $pitch}]

# G tree: root at the reference, 2.5, 1 and 0.5 pitches to each cell
proc hwire {x1 x2 y} { rect m4 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}] }
proc vwire {x y1 y2} { rect m4 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}] }
set root [expr {5 * $pitch + $gate_x}]
hwire [expr {$root - 2.5 * $pitch}] [expr {$root + 2.5 * $pitch}] $track(1)
foreach side {-1 1} {
    set half [expr {$root + $side * 2.5 * $pitch}]
    vwire $half $track(1) $track(2)
    hwire [expr {$half - $pitch}] [expr {$half + $pitch}] $track(2)
    foreach pair [list [expr {$half - $pitch}] [expr {$half + $pitch}]] {
        vwire $pair $track(2) $track(3)
        hwire [expr {$pair - 0.5 * $pitch}] [expr {$pair + 0.5 * $pitch}] $track(3)
    }
}

# The reference's branch folds to the same length: six runs of 2/3 pitch, rising like the others.
set fold [expr {2.0 * $pitch / 3.0}]
vwire $root $track(1) $track(a)
hwire $root [expr {$root - $fold}] $track(a)
vwire [expr {$root - $fold}] $track(a) $track(b)
hwire [expr {$root - $fold}] [expr {$root + $fold}] $track(b)
vwire [expr {$root + $fold}] $track(b) $track(c)
hwire [expr {$root + $fold}] [expr {$root - $fold}] $track(c)
vwire [expr {$root - $fold}] $track(c) $track(d)
hwire [expr {$root - $fold}] $root $track(d)
pin G m4 [expr {$root - 0.2}] [expr {$track(1) - 0.2}] [expr {$root + 0.2}] [expr {$track(1) + 0.2}]

# buses along the row
rect m4 0 [lindex $cal_bus 0] $length [lindex $cal_bus 1]
rect m3 0 [lindex $outn_bus 0] $length [lindex $outn_bus 1]
rect m3 0 [lindex $outp_bus 0] $length [lindex $outp_bus 1]
set mid [expr {5.5 * $pitch}]
# CAL leaves above the reference's calibration switch, so the cells under test sit one to four
# pitches from it on either side
set cal_x [expr {5 * $pitch + 7.2}]
pin CAL m4 [expr {$cal_x - 1}] [lindex $cal_bus 0] [expr {$cal_x + 1}] [lindex $cal_bus 1]
pin OUTN m3 [expr {$mid - 1}] [lindex $outn_bus 0] [expr {$mid + 1}] [lindex $outn_bus 1]
pin OUTP m3 [expr {$mid - 1}] [lindex $outp_bus 0] [expr {$mid + 1}] [lindex $outp_bus 1]

# VSS strap, fed at the middle: met5 from above the tree, which it would load with 40 fF, to past
# the buses, and met4 in parallel between the tree and CAL
rect m4 0 [expr {$vss_low - 0.6}] $length [expr {$vss_up + 0.6}]
rect m5 0 4.8 $length [expr {$row_top + 4.5}]
pin VSS m5 [expr {$mid - 1}] 14.0 [expr {$mid + 1}] 16.0

foreach name $order {
    if {[lsearch -exact $pins $name] < 0} { error "no pin $name" }
}

file mkdir build/layout
gds write build/layout/ganrz_array.gds
quit -noprompt
