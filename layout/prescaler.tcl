# Prescaler layout

# Output folder, from the project root
set out build/layout
file mkdir $out
load prescaler -silent
units microns
box values 0 0 0 0

# Rows and tracks, in um
set railN   {0.0 0.6}
set railP   {14.2 14.8}
set diffTop 5.9
set diffBot 9.4
set tracksN {1.0 1.5 2.0 2.5}
set tracksC {6.7 7.2 7.7 8.2 8.7}
set tracksP {12.8 13.3 13.8}
set gap     0.45
set height  15.1

# Track of each net in each region
set track(N) {na 0 ndom 0 n1x 0 n2x 0 nn1 0 a 1 ckx 1 x1 1 x2 1 nn2 1
              b 2 ckxb 2 y1 2 y2 2 mcx 2 out2 3 out 3}
set track(C) {mcx 0 ckx 1 out 1 in 2 y1 2 y2 2 mc 2 b 3 out2 3
              a 4 ckxb 4 x1 4 x2 4}
set track(P) {a 0 ckx 0 x1 0 x2 0 mcx 0 nb 1 ckxb 1 p1y 1 p1z 1 p2y 1 p2z 1
              b 2 y1 2 out2 2 y2 2 out 2}

set cursor(N) 0.4
set cursor(P) 0.4
set stubs {}
set gateVias {}

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Record one pin of a net in a region; tracks span their pins
proc pin {region net x} {
    global pins
    lappend pins($region,$net) $x
}

proc trackY {region net} {
    global track tracksN tracksC tracksP
    set index [dict get $track($region) $net]
    return [lindex [set tracks$region] $index]
}

# Line both rows up at the start of a group
proc group {} {
    global cursor
    set x [expr {max($cursor(N), $cursor(P))}]
    set cursor(N) $x
    set cursor(P) $x
}

# Place one transistor and wire its gate and strips.
# Strips are listed left to right. An NMOS faces its gate contacts up to the channel and
# takes its strips down, a PMOS the other way round.
proc device {name kind w l nf gate strips} {
    global cursor diffTop diffBot railN railP gap devices stubs gateVias
    set row [expr {$kind eq "nmos" ? "N" : "P"}]

    # Short dogbone devices sit their contacts further from the gate
    set toContact [expr {$w < 0.3 ? 0.22 : 0.19}]
    set toPoly [expr {$w < 0.16 ? 0.23 : 0.22}]
    set fingerPitch [expr {$l + 2 * $toContact}]
    set width [expr {$nf * $fingerPitch + 0.3}]
    set x [expr {$cursor($row) + $width / 2.0}]
    set cursor($row) [expr {$cursor($row) + $width + $gap}]

    # Cell origin sits half the contact overhang off the channel centre
    set shift [expr {($toPoly - 0.03) / 2.0}]
    if {$row eq "N"} {
        set middle [expr {$diffTop - $w / 2.0}]
        set y [expr {$middle + $shift}]
        set params {topc 1 botc 0}
    } else {
        set middle [expr {$diffBot + $w / 2.0}]
        set y [expr {$middle - $shift}]
        set params {topc 0 botc 1}
    }
    set cell [magic::gencell_makecell sg13g2::sg13_lv_${kind} w $w l $l nf $nf {*}$params \
        viasrc 0 viadrn 0 viagate 0 guard 0 doports 0 conn_gates [expr {$nf > 1}]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name

    # Gate stub from the contact into the channel
    set padY [expr {$row eq "N" ? $diffTop + 0.22 : $diffBot - 0.22}]
    set ty [trackY C $gate]
    set end [expr {$row eq "N" ? $ty + 0.15 : $ty - 0.15}]
    rect m1 [expr {$x - 0.13}] [expr {min($padY, $end)}] [expr {$x + 0.13}] [expr {max($padY, $end)}]
    lappend stubs [list $gate $x [expr {min($padY, $end)}] [expr {max($padY, $end)}]]

    # A P and an N gate of one net that nearly line up share one via
    set shared ""
    foreach {other viaY} $gateVias {
        if {$viaY == $ty && abs($other - $x) < 0.42} {set shared $other}
    }
    if {$shared eq ""} {
        via via1 $x $ty
        lappend gateVias $x $ty
    } else {
        rect m1 [expr {min($x, $shared) - 0.13}] [expr {$ty - 0.15}] [expr {max($x, $shared) + 0.13}] [expr {$ty + 0.15}]
    }
    pin C $gate $x
    dict set devices $name gate $x

    # Strips to their rail or their own track
    set first [expr {$x - $nf * $fingerPitch / 2.0}]
    set index 0
    foreach net $strips {
        set sx [expr {$first + $index * $fingerPitch}]
        dict set devices $name $index $sx
        incr index
        if {$net in {vdd vss}} {
            set end [expr {$row eq "N" ? [lindex $railN 1] - 0.1 : [lindex $railP 0] + 0.1}]
        } else {
            set ty [trackY $row $net]
            set end [expr {$row eq "N" ? $ty - 0.15 : $ty + 0.15}]
            via via1 $sx $ty
            pin $row $net $sx
        }
        rect m1 [expr {$sx - 0.13}] [expr {min($middle, $end)}] [expr {$sx + 0.13}] [expr {max($middle, $end)}]
    }
}

# Where a device's gate or strip lies
proc at {name key} {
    global devices
    return [dict get $devices $name $key]
}

# Group 1: half-transparent register
group
device MPA   pmos 0.6 0.13 1 ckx {a vdd}
device MPB1  pmos 2.5 0.13 1 in  {vdd nb}
device MPB2  pmos 2.5 0.13 1 a   {nb b}
device MNA1  nmos 0.3 0.26 1 ckx {a na}
device MNA2  nmos 0.3 0.26 1 in  {na vss}
device MNB2  nmos 0.3 0.13 1 a   {b vss}

# Group 2: domino gate and its keeper
group
device MPPRE pmos 2.0 0.13 2 in   {ckx vdd ckx}
device MPK   pmos 0.15 0.5 1 ckxb {ckx vdd}
device MPKI  pmos 0.3 0.13 1 ckx  {vdd ckxb}
device MNMCX nmos 3.0 0.13 1 mcx  {ckx ndom}
device MNB   nmos 3.0 0.13 1 b    {ndom ckx}
device MNFOOT nmos 2.0 0.13 2 in  {vss ndom vss}
device MNKI  nmos 0.3 0.13 1 ckx  {ckxb vss}

# Group 3: first toggle flip-flop
group
device MP1X  pmos 1.0 0.13 1 out2 {vdd x1}
device MP1Y1 pmos 2.0 0.13 2 ckx  {p1y vdd p1y}
device MP1Y2 pmos 2.0 0.13 2 x1   {p1y y1 p1y}
device MP1Z1 pmos 3.0 0.13 2 ckx  {p1z vdd p1z}
device MP1Z2 pmos 3.0 0.13 2 y1   {p1z out2 p1z}
device MN1X1 nmos 1.0 0.13 1 out2 {x1 n1x}
device MN1X2 nmos 1.0 0.13 1 ckx  {n1x vss}
device MN1Y  nmos 1.0 0.13 1 ckx  {y1 vss}
device MN1Z  nmos 3.0 0.13 1 y1   {out2 vss}

# Group 4: second toggle flip-flop
# MP2Z1 and MP2Z2 are 8 um in three fingers. Each finger is drawn 2.67 um wide (0.1 % over)
# because a finger must sit on the 10 nm grid.
group
device MP2X  pmos 1.0 0.13 1 out  {vdd x2}
device MP2Y1 pmos 2.5 0.13 2 out2 {p2y vdd p2y}
device MP2Y2 pmos 2.5 0.13 2 x2   {p2y y2 p2y}
device MP2Z1 pmos 2.67 0.13 3 out2 {p2z vdd p2z vdd}
device MP2Z2 pmos 2.67 0.13 3 y2  {p2z out p2z out}
device MN2X1 nmos 1.0 0.13 1 out  {x2 n2x}
device MN2X2 nmos 1.0 0.13 1 out2 {n2x vss}
device MN2Y  nmos 1.0 0.13 1 out2 {y2 vss}
device MN2Z  nmos 2.5 0.13 2 y2   {out vss out}

# Group 5: mode-control NAND
group
device MPN3  pmos 1.0 0.13 1 out2 {vdd mcx}
device MPN2  pmos 1.0 0.13 1 out  {mcx vdd}
device MPN1  pmos 1.0 0.13 1 mc   {vdd mcx}
device MNN1  nmos 2.0 0.13 1 out2 {mcx nn1}
device MNN2  nmos 2.0 0.13 1 out  {nn1 nn2}
device MNN3  nmos 2.0 0.13 1 mc   {nn2 vss}
group
set width [expr {$cursor(N) - $gap + 0.4}]

# Join each net's tracks across the rows with a Metal3 jumper
set jumpers [list \
    a    [at MPA 0] \
    b    [at MPB2 1] \
    ckx  [at MPPRE 2] \
    ckxb [at MPKI 1] \
    x1   [at MP1X 1] \
    y1   [at MP1Y2 1] \
    out2 [at MP1Z2 1] \
    x2   [at MP2X 1] \
    y2   [at MP2Y2 1] \
    out  [at MP2Z2 1] \
    mcx  [at MPN1 1]]
foreach {net x} $jumpers {
    set ys {}
    foreach region {N C P} {
        if {[dict exists $track($region) $net]} {
            set ty [trackY $region $net]
            lappend ys $ty
            via via2 $x $ty
            pin $region $net $x
        }
    }
    rect m3 [expr {$x - 0.12}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$x + 0.12}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# Draw Metal2 tracks from first to last pin
set spans {}
foreach key [lsort [array names pins]] {
    lassign [split $key ,] region net
    set xs $pins($key)
    set ty [trackY $region $net]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]

    # Grow short stubs to the minimum Metal2 area
    set short [expr {0.7 - ($x1 - $x0)}]
    if {$short > 0} {
        set x0 [expr {$x0 - $short / 2.0}]
        set x1 [expr {$x1 + $short / 2.0}]
    }
    rect m2 $x0 [expr {$ty - 0.12}] $x1 [expr {$ty + 0.12}]
    lappend spans [list $net $x0 $ty $x1 $ty]
}

# Check the hand-assigned tracks and stubs for clashes between nets
proc clashes {what shapes space} {
    set count 0
    foreach first $shapes {
        foreach second $shapes {
            lassign $first net x0 y0 x1 y1
            lassign $second other u0 v0 u1 v1
            if {[string compare $net $other] >= 0} continue
            if {$u0 < $x1 + $space && $x0 < $u1 + $space && $v0 < $y1 + $space && $y0 < $v1 + $space} {
                puts "prescaler: $what of $net and $other clash near x = $x0"
                incr count
            }
        }
    }
    return $count
}
set stubShapes {}
foreach stub $stubs {
    lassign $stub net x y0 y1
    lappend stubShapes [list $net [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1]
}
set bad [expr {[clashes "gate stubs" $stubShapes 0.18] + [clashes tracks $spans 0.45]}]
if {$bad > 0} {
    puts "prescaler: $bad clashes, no GDS written"
    exit 1
}

# Rails over their taps, and the well
rect m1 0 [lindex $railN 0] $width [lindex $railN 1]
rect psd 0.2 0.1 [expr {$width - 0.2}] 0.5
rect psc 0.27 0.17 [expr {$width - 0.27}] 0.43
rect m1 0 [lindex $railP 0] $width [lindex $railP 1]
rect nsd 0.35 14.3 [expr {$width - 0.35}] 14.7
rect nsc 0.42 14.37 [expr {$width - 0.42}] 14.63
rect nwell 0 9.0 $width $height

# Ports
proc terminal {name layer x y index} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make $index
}
terminal in  m2 [expr {[tcl::mathfunc::min {*}$pins(C,in)] - 0.1}] [trackY C in] 1
terminal mc  m2 [expr {[tcl::mathfunc::max {*}$pins(C,mc)] + 0.1}] [trackY C mc] 2
terminal out m2 [expr {[tcl::mathfunc::max {*}$pins(C,out)] + 0.1}] [trackY C out] 3
terminal vdd m1 0.1 14.5 4
terminal vss m1 0.1 0.3 5

# Write the views
select top cell
puts "prescaler: [dict size $devices] transistors, [format %.2f $width] um x $height um"
gds write $out/prescaler.gds
quit -noprompt
