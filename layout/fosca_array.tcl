# fosca_array: the preamplifier array of fosca-flash, drawn in Magic from the sky130 kit's device generators.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/fosca_array.tcl
# writes build/layout/fosca_array.gds (and .mag files). Schematic: cells/fosca_array.spice, cells/fosca_preamp.spice.
#
# Floorplan (x along the row, y up; um):
#   - one resistor unit u = 3.33 um wide (res_high_po w 2.85 l 11 plus the 0.48 um unit spacing), one orientation;
#   - preamp pitch P = 10 u = 33.3 um, so the latch pitch is 16.65 um: preamp p serves the latch of its own odd k
#     (op/on at 3u and 8u of its column) and the interpolated even k (the mid of its averaging pair, 4u and 9u);
#   - bottom, away from the latches: the two dummy latch-input nfets on the closing midpoints, channel B (the
#     interface amplifiers' outputs), resistor row 2: the termination R_T and the closing halves of each end as
#     one serpentine (at most 90 units at each end), dummy units between the two ends. A closing half of
#     n + 0.5 units is n units in series and then two units side by side in parallel (the schematic's half
#     unit), strapped on both pads;
#   - then the input buses (metal2, one track a net) and the preamp row: per preamp, tail TA, pair A as four
#     fingers A B B A on one diffusion (common centroid), the equaliser, pair B likewise, tail TB;
#   - resistor row 1, on the latches' side: per column, for each polarity, three load units in series from vdd
#     and the two averaging halves towards the next preamp, strapped to their neighbours; dummy units at both
#     ends of both rows;
#   - top edge, where the latches sit: the vdd rail and the output pins (metal3). Each output leaves the cell
#     across row 1 only (the odd ones from the preamp, the even ones from row 1's top pads): the output
#     route through both rows to a top edge beyond row 2 was 31 fF on each odd output and slowed the settling.
#   The tails are the mirror's outputs on vbn; its reference stays in fosca_bias (the array's schematic has none).
#   Dummy preamps (a pair diffusion with every terminal on vss) and dummy resistors (both ends on vss) at both ends:
#   signoff's LVS drops them as shorted dummies.
# Layers: metal1 device strips and straps, metal2 horizontal lines, metal3 vertical lines, metal4 vss grid.

# NT (units of each termination resistor R_T) and NC (units of each closing half R_A'/2: a whole number, or n + 0.5,
# n units and a parallel pair) are read from the schematic that scripts/gen_array.py writes, so the two cannot differ.
set fh [open cells/fosca_array.spice r]
set sch [read $fh]
close $fh
if {![regexp {Termination: R_T = ([0-9.]+) units, closing R_A' halves ([0-9.]+) units each} $sch -> NT NC]} {
    puts stderr "fosca_array.tcl: cells/fosca_array.spice names no termination (run scripts/gen_array.py)"
    exit 1
}
set NP 18   ;# preamps p = 0..17

set NCW [expr {int($NC)}] ; set NCH [expr {$NC - $NCW > 0.25 ? 1 : 0}]   ;# whole units, parallel pair (0/1) of a half
set NCS [expr {$NCW + 2*$NCH}]                                         ;# slots of a closing half
if {$NT % 2 || ($NCW + $NCH) % 2} { puts stderr "NT and a closing half's stages must be even (end nodes at the serpentine's bottom)"; exit 1 }

set out [file normalize build/layout]
file mkdir $out
cd $out
foreach f [glob -nocomplain *.mag] { file delete $f }   ;# draw from nothing: load would read an old cell

# ---------------------------------------------------------------- helpers (um in, internal units of 5 nm)
proc iu {v} { return [expr {int(round($v * 200.0 + 1e-6))}] }
proc bx {x1 y1 x2 y2} { box values [iu $x1] [iu $y1] [iu $x2] [iu $y2] }
proc rect {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
# wires: horizontal and vertical segments of a given width centred on the line
proc hw {layer y x1 x2 w} { if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}; rect $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
proc vw {layer x y1 y2 w} { if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}; rect $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
proc m1h {y x1 x2} { hw metal1 $y $x1 $x2 0.26 }
proc m1v {x y1 y2} { vw metal1 $x $y1 $y2 0.26 }
proc m2h {y x1 x2} { hw metal2 $y $x1 $x2 0.30 }
proc m2v {x y1 y2} { vw metal2 $x $y1 $y2 0.30 }
proc m3v {x y1 y2} { vw metal3 $x $y1 $y2 0.30 }
proc m3h {y x1 x2} { hw metal3 $y $x1 $x2 0.30 }
proc sq {layer x y h} { rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc v1 {x y} { rect metal1 [expr {$x-0.13}] [expr {$y-0.19}] [expr {$x+0.13}] [expr {$y+0.19}]; sq metal2 $x $y 0.19; sq via1 $x $y 0.13 }
proc v2 {x y} { sq metal2 $x $y 0.23; sq metal3 $x $y 0.25; sq via2 $x $y 0.14 }
proc v3 {x y} { sq metal3 $x $y 0.25; sq metal4 $x $y 0.25; sq via3 $x $y 0.16 }
proc v12 {x y} { v1 $x $y; v2 $x $y }
proc v23 {x y} { v2 $x $y; v3 $x $y }
proc pin {name layer x y} { bx [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]; label $name c $layer }

# device generators: one cell each, placed by centre
proc gen {args} {
    box values 0 0 0 0
    set inst tmp[incr ::ngen]
    eval magic::gencell $args
    select cell [lindex $args 1]
    set cd [instance list celldef]
    set b [box values]
    delete
    select clear
    set ::half($cd) [list [expr {([lindex $b 2]-[lindex $b 0])/400.0}] [expr {([lindex $b 3]-[lindex $b 1])/400.0}]]
    return $cd
}
proc place {cd x y} {
    bx $x $y $x $y
    getcell $cd child 0 0
    select clear
}

load fosca_array -force
snap internal
set ngen 0
set RES  [gen sky130::sky130_fd_pr__res_high_po_2p85 g1 w 2.85 l 11 guard 0]
# pairs: metal1 on the drain strips (outer and centre diffusions) only over their middle 20 %, round the output
# vias; li carries the rest of the strip. Full-length metal1 drain strips beside the source strips put 9 fF of
# wiring on each output (5.6 fF now, li beside metal1). The li costs a few mV of drain voltage at a strip's ends
# (about 0.5 kohm of li from an end to the metal, half a finger's current), not gain; the C-only extraction here
# carries no resistance. The sources keep full metal1: li there would degenerate the pair.
set PAIR [gen sky130::sky130_fd_pr__nfet_01v8 g2 w 16 l 0.25 nf 4 guard 0 viadrn 20]
set DPAIR [gen sky130::sky130_fd_pr__nfet_01v8 g6 w 16 l 0.25 nf 4 guard 0]
set TAIL [gen sky130::sky130_fd_pr__nfet_01v8 g3 w 14 l 1 nf 4 guard 1 viagl 100 viagr 100 topc 1 botc 0]
set EQ   [gen sky130::sky130_fd_pr__pfet_01v8 g4 w 4 l 0.15 nf 1 guard 1 viagl 100 viagr 100 topc 0 botc 1]
set DL   [gen sky130::sky130_fd_pr__nfet_01v8 g5 w 10 l 0.7 nf 1 guard 1 viagl 100 viagr 100 topc 1 botc 0]
load fosca_array
snap internal

# ---------------------------------------------------------------- grid
set u 3.33
set P [expr {10*$u}]
set X0 [expr {3*$u}]                      ;# left dummy column
proc XC {c} { return [expr {$::X0 + $c*$::P}] }
set XEND [expr {[XC $NP] + 3*$u}]
# y levels
set YTRK0 14.5                            ;# top input track (eqb); the others below it
set YP 25.0                               ;# preamp row centre
set YTP 35.3 ; set YTN 36.1               ;# channel A: averaging links p -> p+1
set YR1 44.58                             ;# resistor row 1 centre
set YVDD 54.0                             ;# vdd rail (metal1, 2 um)
set YTOP 56.0                              ;# top edge: output pins (the latches' side)
# below the input buses (YR2 etc. are set once the buses are laid out, from their lowest track):
#   resistor row 2 centre YR2, channel B (YT3, YT2, YT1 downwards: an0/an17, ap17, ap0), dummy latch-input nfets YDL
set PT 6.5                                ;# via places on the resistor pads (pads 5.475..7.52 from the unit centre)

# input tracks, top to bottom. eqb (the equalisers' clock), vbn, hp and hn each lie between vss shields,
# so that hp and hn see the same neighbours and neither the clock nor each other (0.9 um pitch there);
# the taps follow at 0.6 um pitch.
set tracks {} ; set shields {}
set y $YTRK0
foreach t {eqb vbn hp hn} {
    set YIN($t) $y ; lappend tracks $t
    lappend shields [expr {$y - 0.9}]
    set y [expr {$y - 1.8}]
}
set y [expr {$y + 0.3}]
for {set i 0} {$i < $NP} {incr i} { set YIN(r$i) $y ; lappend tracks r$i ; set y [expr {$y - 0.6}] }
set YLOW [expr {$y + 0.3}]
set YR2 [expr {round(($YLOW - 8.3)*100)/100.0}]   ;# row 2's top pads 0.78 um below the lowest tap track
set YT3 [expr {$YR2 - 8.38}] ; set YT2 [expr {$YT3 - 0.8}] ; set YT1 [expr {$YT2 - 0.8}]
set YDL [expr {$YT1 - 6.0}]                       ;# the gate pad's via 0.86 um below channel B
foreach t $tracks {
    m2h $YIN($t) 0 $XEND
    pin $t metal2 0.3 $YIN($t)
}
foreach ys $shields { m2h $ys 0 $XEND }

# ---------------------------------------------------------------- resistor units
# res_unit x y: unit centred at (x, y); pads at y +- PT
proc res {x y} { place $::RES $x $y }
# metal1 strap over the pads of neighbouring units; y is a pad's via place (unit centre +- PT), the strap the pads' own height
proc padstrap {y x1 x2} {
    if {$y > $::ycur} { rect metal1 $x1 [expr {$::ycur+5.475}] $x2 [expr {$::ycur+7.52}] } else { rect metal1 $x1 [expr {$::ycur-7.52}] $x2 [expr {$::ycur-5.475}] }
}
# a dummy unit: both pads on vss through metal2 and the metal4 rail at its row
proc resdummy {x y} {
    res $x $y
    v1 $x [expr {$y+$::PT}]; v1 $x [expr {$y-$::PT}]
    m2v $x [expr {$y-$::PT}] [expr {$y+$::PT}]
    v23 $x $y
}
proc sx {g} { return [expr {$::X0 + ($g+0.5)*$::u}] }   ;# centre of slot g of a row
proc gx {g} { return [expr {$::X0 + $g*$::u}] }         ;# gap before slot g

# ---------------------------------------------------------------- row 1: loads and averaging
set b1 [expr {$YR1-$PT}] ; set t1 [expr {$YR1+$PT}] ; set ycur $YR1
for {set p 0} {$p < $NP} {incr p} {
    set g0 [expr {10*$p}]
    for {set s 0} {$s < 10} {incr s} {
        set x [sx [expr {$g0+$s}]]
        if {$p == $NP-1 && ($s == 3 || $s == 4 || $s == 8 || $s == 9)} { resdummy $x $YR1 } else { res $x $YR1 }
    }
    # loads: L1 (top vdd) - lp1 (bottom) - L2 - lp2 (top) - L3 - out (bottom); same for the negative side at s5..s7
    foreach s0 {0 5} {
        set xa [sx [expr {$g0+$s0}]]
        rect metal1 [expr {$xa-1.405}] $t1 [expr {$xa+1.405}] [expr {$YVDD+0.5}]
        padstrap $b1 [sx [expr {$g0+$s0}]] [sx [expr {$g0+$s0+1}]]
        padstrap $t1 [sx [expr {$g0+$s0+1}]] [sx [expr {$g0+$s0+2}]]
    }
    if {$p < $NP-1} {
        # out - a (bottom), a - mid - b (top); b's bottom goes to the next preamp's output on track P / N
        padstrap $b1 [sx [expr {$g0+2}]] [sx [expr {$g0+3}]]
        padstrap $t1 [sx [expr {$g0+3}]] [sx [expr {$g0+4}]]
        padstrap $b1 [sx [expr {$g0+7}]] [sx [expr {$g0+8}]]
        padstrap $t1 [sx [expr {$g0+8}]] [sx [expr {$g0+9}]]
        # mids: metal3 up to the top edge
        foreach {s nm} [list 4 op[expr {2*$p}] 9 on[expr {2*$p}]] {
            set x [gx [expr {$g0+$s}]]
            v12 $x $t1
            m3v $x $t1 $YTOP
            pin $nm metal3 $x [expr {$YTOP-0.3}]
        }
        # b -> next column on tracks P and N
        foreach {s y sn} [list 4 $YTP 3 9 $YTN 8] {
            set x [sx [expr {$g0+$s}]]
            m1v $x $b1 $y
            v1 $x $y
            m2h $y $x [gx [expr {$g0+10+$sn}]]
        }
    }
    # outputs of preamp p: op at 3u (2.5u on the last column), on at 8u (7.5u)
    foreach {s y pol} [list 3 $YTP p 8 $YTN n] {
        if {$p == $NP-1} { set x [sx [expr {$g0+$s-1}]] } else { set x [gx [expr {$g0+$s}]] }
        m1v $x $b1 $y
        v12 $x $y
        set XO($pol,$p) $x
    }
}
# end dummies of row 1 and row 2
foreach y [list $YR1 $YR2] {
    foreach g {-3 -2 -1 180 181 182} { resdummy [sx $g] $y }
}

# ---------------------------------------------------------------- row 2: termination and closing, dummies
set LB [expr {$NT + 2*$NCS}]
if {2*$LB > 180} { puts stderr "R_T and closing do not fit in one row (2 x $LB > 180 units)"; exit 1 }
set b2 [expr {$YR2-$PT}] ; set t2 [expr {$YR2+$PT}] ; set ycur $YR2
# a serpentine of stages from slot g0: a stage is one unit (1) or two units in parallel (2); stage i enters on the
# bottom pads if i is even, on the top pads if odd, and leaves on the other side
proc serpentine {g0 y stages} {
    set g $g0 ; set i 0
    foreach n $stages {
        for {set k 0} {$k < $n} {incr k} { res [sx [expr {$g+$k}]] $y }
        set ye [expr {$i % 2 ? $y+$::PT : $y-$::PT}] ; set yx [expr {$i % 2 ? $y-$::PT : $y+$::PT}]
        set gs [expr {$i > 0 ? $g-1 : $g}] ; set gl [expr {$g+$n-1}]
        if {$gl > $gs} { padstrap $ye [sx $gs] [sx $gl] }
        if {$n > 1} { padstrap $yx [sx $g] [sx $gl] }
        incr g $n ; incr i
    }
}
# a closing half as stages, its parallel pair first or last (the schematic's chain ends on it)
proc chalf {ppfirst} {
    set st [lrepeat $::NCW 1]
    if {$::NCH} { if {$ppfirst} { set st [linsert $st 0 2] } else { lappend st 2 } }
    return $st
}
set gR [expr {180 - $LB}]
# left: ap0 - R_T - an0 - closing 1 (an0 - cpn - ap17, each half's pair at its an0 / cpn end)
serpentine 0 $YR2 [concat [lrepeat $NT 1] [chalf 1] [chalf 1]]
# right: ap17 - R_T - an17 - closing 2 (an17 - cnp - ap0, each half's pair at its cnp / ap0 end)
serpentine $gR $YR2 [concat [lrepeat $NT 1] [chalf 0] [chalf 0]]
for {set g $LB} {$g < $gR} {incr g} { resdummy [sx $g] $YR2 }
# stubs from the bottom pads of row 2 down to channel B's tracks
proc stub2 {x ytrk} { m1v $x $::b2 $ytrk; v1 $x $ytrk }
stub2 [sx 0] $YT1                         ;# ap0: start of rt0
stub2 [gx $NT] $YT3                       ;# an0: rt0 end, closing 1 start
stub2 [sx [expr {$LB-1}]] $YT2            ;# ap17: closing 1 end
stub2 [sx $gR] $YT2                       ;# ap17: start of rt17
stub2 [gx [expr {$gR+$NT}]] $YT3          ;# an17: rt17 end, closing 2 start
stub2 [sx 179] $YT1                       ;# ap0: closing 2 end
m2h $YT1 [sx 0] [sx 179]
m2h $YT2 [sx [expr {$LB-1}]] $XO(p,17)
m2h $YT3 $XO(n,0) [gx $NT]
m2h $YT3 [gx [expr {$gR+$NT}]] $XO(n,17)
# the interface amplifiers' outputs reach channel B on metal3, down across the preamps, the buses and row 2
foreach {pol p y} [list p 0 $YT1 n 0 $YT3 p 17 $YT2 n 17 $YT3] {
    m3v $XO($pol,$p) $YTP $y
    v2 $XO($pol,$p) $y
}
# preamps 1..16: outputs up to the top edge
for {set p 1} {$p < $NP-1} {incr p} {
    m3v $XO(p,$p) $YTP $YTOP ; pin op[expr {2*$p-1}] metal3 $XO(p,$p) [expr {$YTOP-0.3}]
    m3v $XO(n,$p) $YTN $YTOP ; pin on[expr {2*$p-1}] metal3 $XO(n,$p) [expr {$YTOP-0.3}]
}
# vdd rail
rect metal1 0 [expr {$YVDD-1.0}] $XEND [expr {$YVDD+1.0}]
pin vdd metal1 0.3 $YVDD

# dummy latch-input nfets on the closing midpoints (gate cpn / cnp, drain, source and body on vss)
foreach {gm nm} [list [gx [expr {$NT+$NCS}]] cpn [gx [expr {$gR+$NT+$NCS}]] cnp] {
    place $DL $gm $YDL
    # gate: top pad at YDL + 5.12, up to the midpoint on metal3 across channel B
    set yg [expr {$YDL + 5.12}]
    v12 $gm $yg
    v12 $gm $b2
    m3v $gm $b2 $yg
    # drain, source, guard ring to vss on metal2, then the metal4 rail
    m2h $YDL [expr {$gm-1.3}] [expr {$gm+1.3}]
    foreach dx {-1.065 -0.495 0.495 1.065} { v1 [expr {$gm+$dx}] $YDL }
    v23 [expr {$gm+1.065}] $YDL
}

# ---------------------------------------------------------------- preamps
# finger positions (x from the column's left edge)
set TAX 5.0 ; set TBX 29.4 ; set EQX 18.2
set XA 13.3 ; set XB 22.3                 ;# pair centres
set yop [expr {$YP+1.0}] ; set yon [expr {$YP-1.0}]
set ysa [expr {$YP+4.0}] ; set yss [expr {$YP-4.0}]
m2h $yss 0 $XEND                          ;# vss line of the preamp row
pin vss metal2 0.3 $yss
# a pair: one four-finger diffusion, fingers A B B A (common centroid), inner drain shared by the B fingers.
# The kit's generator puts gate contacts below fingers 1, 3 and above fingers 2, 4: gate A (fingers 1, 4) is
# joined by a metal1 loop on the pair's left, gate B (fingers 2, 3) by metal2 to a metal3 line on its right.
# dA: outer diffusions (A drains), dB: centre diffusion (B drain), s: the two sources.
proc pair {xc dA dB s gA gB} {
    global YP
    place $::PAIR $xc $YP
    set xL [expr {$xc-1.75}] ; set xR [expr {$xc+1.75}]
    # gate A: finger 4 up, finger 1 down, joined on the left
    rect metal1 [expr {$xc+0.665}] [expr {$YP+8.16}] [expr {$xc+0.955}] [expr {$YP+8.98}]
    rect metal1 [expr {$xL-0.13}] [expr {$YP+8.70}] [expr {$xc+0.955}] [expr {$YP+8.98}]
    rect metal1 [expr {$xc-0.955}] [expr {$YP-8.98}] [expr {$xc-0.665}] [expr {$YP-8.16}]
    rect metal1 [expr {$xL-0.13}] [expr {$YP-8.98}] [expr {$xc-0.665}] [expr {$YP-8.70}]
    m1v $xL [expr {$YP-8.98}] [expr {$YP+8.98}]
    v12 $xL [expr {$YP-8.6}]
    m3v $xL [expr {$YP-8.6}] $::YIN($gA) ; v2 $xL $::YIN($gA)
    # gate B: finger 2 (top) and finger 3 (bottom) to the metal3 line on the right
    foreach {xg yv ye} [list [expr {$xc-0.27}] [expr {$YP+8.36}] [expr {$YP+9.35}] [expr {$xc+0.27}] [expr {$YP-8.36}] [expr {$YP-9.35}]] {
        rect metal1 [expr {$xg-0.19}] [expr {$yv-0.16}] [expr {$xg+0.19}] [expr {$yv+0.16}]
        sq metal2 $xg $yv 0.19 ; sq via1 $xg $yv 0.13
        m2v $xg $yv $ye
        m2h $ye $xg $xR
        v2 $xR $ye
    }
    m3v $xR [expr {$YP+9.35}] $::YIN($gB) ; v2 $xR $::YIN($gB)
    # diffusions
    v1 [expr {$xc-1.08}] $dA ; v1 [expr {$xc+1.08}] $dA
    v1 $xc $dB
    v1 [expr {$xc-0.54}] $s ; v1 [expr {$xc+0.54}] $s
}
proc tail {x s} {
    global YP
    place $::TAIL $x $YP
    # gate pads joined on top, to vbn
    rect metal1 [expr {$x-2.415}] [expr {$YP+7.005}] [expr {$x+2.415}] [expr {$YP+7.235}]
    set xg [expr {$x-0.645}]                 ;# between strips, clear of their ends
    v12 $xg [expr {$YP+7.12}]
    m3v $xg [expr {$YP+7.12}] $::YIN(vbn) ; v2 $xg $::YIN(vbn)
    foreach dx {-2.58 0 2.58 -3.15 3.15} { v1 [expr {$x+$dx}] $::yss }
    foreach dx {-1.29 1.29} { v1 [expr {$x+$dx}] $s }
}
for {set p 0} {$p < $NP} {incr p} {
    set xc [XC $p]
    set q [expr {$NP-1-$p}]
    set xa [expr {$xc+$XA}] ; set xb [expr {$xc+$XB}]
    # pair A: ip = hp on fingers 1, 4 (drains on), rp = r_p on fingers 2, 3 (shared drain op)
    pair $xa $yon $yop $ysa hp r$p
    # pair B: in = hn on fingers 1, 4 (drains op), rn = r_(17-p) on fingers 2, 3 (shared drain on)
    pair $xb $yop $yon $ysa hn r$q
    tail [expr {$xc+$TAX}] $ysa
    tail [expr {$xc+$TBX}] $ysa
    m2h $ysa [expr {$xc+$TAX-1.5}] [expr {$xa+0.8}]
    m2h $ysa [expr {$xb-0.8}] [expr {$xc+$TBX+1.5}]
    m2h $yop [expr {$xc+8.0}] [expr {$xb+1.3}]
    m2h $yon [expr {$xa-1.3}] [expr {$xc+26.8}]
    # equaliser: source op, drain on, gate eqb (bottom pad), n-well ring on vdd
    set xe [expr {$xc+$EQX}]
    place $EQ $xe $YP
    v1 [expr {$xe-0.22}] $yop ; v1 [expr {$xe+0.22}] $yon
    rect metal1 [expr {$xe-0.145}] [expr {$YP-2.9}] [expr {$xe+0.145}] [expr {$YP-2.1}]
    v12 $xe [expr {$YP-2.7}]
    m3v $xe [expr {$YP-2.7}] $YIN(eqb) ; v2 $xe $YIN(eqb)
    v1 [expr {$xe-0.79}] $YP ; v1 [expr {$xe+0.79}] $YP
    set xv [expr {$xc+5*$u}]
    m2h $YP $xv [expr {$xe+0.9}]
    v2 $xv $YP
    m3v $xv $YP $YVDD
    v12 $xv $YVDD
    # outputs: metal3 from the op / on lines up to channel A
    m3v $XO(p,$p) $yop $YTP ; v2 $XO(p,$p) $yop
    m3v $XO(n,$p) $yon $YTN ; v2 $XO(n,$p) $yon
}
# dummy preamps at both ends: one pair diffusion each, gates, drains and sources on vss
foreach xd [list [expr {1.5*$u}] [expr {[XC $NP]+1.5*$u}]] {
    place $DPAIR $xd $YP
    foreach dx {-1.08 -0.54 0 0.54 1.08} { v1 [expr {$xd+$dx}] $yss }
    rect metal1 [expr {$xd-1.195}] [expr {$YP+7.9}] [expr {$xd+1.195}] [expr {$YP+8.39}]
    rect metal1 [expr {$xd-1.195}] [expr {$YP-8.39}] [expr {$xd+1.195}] [expr {$YP-7.9}]
}

# ---------------------------------------------------------------- vss grid on metal4
foreach y [list $YR1 $YR2 $YDL] { rect metal4 0 [expr {$y-1.0}] $XEND [expr {$y+1.0}] }
foreach x [list 0.9 [expr {$XEND-0.9}]] {
    rect metal4 [expr {$x-0.6}] [expr {$YDL-1.0}] [expr {$x+0.6}] [expr {$YR1+1.0}]
    v23 $x $yss
    foreach ys $shields { v23 $x $ys }
}
pin vss metal4 0.9 $YR1

# ---------------------------------------------------------------- write
select top cell
lassign [box values] bx1 by1 bx2 by2
puts "fosca_array: [format %.2f [expr {($bx2-$bx1)/200.0}]] x [format %.2f [expr {($by2-$by1)/200.0}]] um"
select clear
writeall force
gds write fosca_array.gds
quit -noprompt
