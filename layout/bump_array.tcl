# units of each class sink (w=2 l=8) and of its cascode (w=2 l=1)
set sink_units 4

# Magic writes every cell into the working folder, so this runs in build/layout:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/bump_array.tcl
drc off
set track_pitch 0.56
set spine_pitch 1.0

# geometry, in um on the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc microns {values} {
    return [lmap value $values {magic::i2u $value}]
}

# the box is set in internal units, because the box command prints a report on every call
proc span {x0 y0 x1 y1} {
    set scale [expr {1 / [magic::i2u 1]}]
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {expr {round($value * $scale)}}]
}

proc rect {layer x0 y0 x1 y1} {
    span $x0 $y0 $x1 $y1
    paint $layer
}

proc via {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
    span [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

# one generated device, with its gate contacts on top only and no guard ring of its own, and where its terminals lie
# the contact strips lie 0.145 um inside the diffusion's ends and evenly between
proc unit {key device w l nf} {
    global units
    set cell [magic::gencell_makecell sky130::$device w $w l $l nf $nf guard 0 botc 0]
    load $cell
    select top cell
    set outline [microns [box values]]
    select clear
    select area pdiff,pdiffc,pfet,ndiff,ndiffc,nfet
    lassign [microns [select bbox]] x0 y0 x1 y1
    select clear
    span $x0 $y1 $x1 [lindex $outline 3]
    select area m1
    lassign [microns [select bbox]] - g0 - g1
    select clear
    set step [expr {($x1 - $x0 - 0.29) / $nf}]
    set strips {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x0 + 0.145 + $k * $step}]
        if {$k < $nf} {lappend gates [expr {$x0 + 0.145 + ($k + 0.5) * $step}]}
    }
    dict set units $key [dict create cell $cell outline $outline end [expr {$y0 + 0.25}] gate [expr {($g0 + $g1) / 2}] \
        strips $strips gates $gates]
}

# a terminal at (x, y) that a first-metal strap joins to the track of its net in a channel
proc point {channel net x y} {
    global points
    lappend points [list $channel $net $x $y]
}

# tap ring on its centre line, with first metal down both sides
proc ring {kind net x0 y0 x1 y1 channel down} {
    set tap [dict get {n nsd p psd} $kind]
    set contact [dict get {n nsc p psc} $kind]
    if {$kind eq "n"} {
        rect nwell [expr {$x0 - 0.345}] [expr {$y0 - 0.345}] [expr {$x1 + 0.345}] [expr {$y1 + 0.345}]
    }
    foreach {layer half} [list $tap 0.145 li 0.165] {
        rect $layer [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y0 + $half}]
        rect $layer [expr {$x0 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x0 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]
    }
    rect $contact [expr {$x0 + 0.3}] [expr {$y0 - 0.085}] [expr {$x1 - 0.3}] [expr {$y0 + 0.085}]
    rect $contact [expr {$x0 + 0.3}] [expr {$y1 - 0.085}] [expr {$x1 - 0.3}] [expr {$y1 + 0.085}]
    foreach x [list $x0 $x1] {
        rect $contact [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y1 - 0.3}]
        rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.4}] [expr {$x + 0.085}] [expr {$y1 - 0.4}]
        rect m1 [expr {$x - 0.145}] [expr {$y0 + 0.34}] [expr {$x + 0.145}] [expr {$y1 - 0.34}]
        point $channel $net $x [expr {$down ? $y0 + 0.6 : $y1 - 0.6}]
    }
}

# a row of units in its own tap ring, from (x, y), with the gates above unless flipped
# each entry is a unit and its nets from the left: strip, gate, strip and so on
proc row {x y below above flip kind net entries {gap 0.5}} {
    global units edge
    set low 1e9
    set high -1e9
    foreach {key nets} $entries {
        lassign [dict get $units $key outline] - b0 - b1
        if {$flip} {lassign [list [expr {-$b1}] [expr {-$b0}]] b0 b1}
        set low [expr {min($low, $b0)}]
        set high [expr {max($high, $b1)}]
    }
    set ringbottom [expr {$y + 0.4}]
    set originy [grid [expr {$ringbottom + 0.445 - $low}]]
    set ringtop [expr {$originy + $high + 0.445}]
    set ringleft [expr {$x + 0.4}]
    set left [expr {$ringleft + 0.445}]
    set sign [expr {$flip ? -1 : 1}]
    lassign [expr {$flip ? [list $above $below] : [list $below $above]}] drains gates
    foreach {key nets} $entries {
        set info [dict get $units $key]
        lassign [dict get $info outline] a0 - a1 -
        set originx [grid [expr {$left - $a0}]]
        span $originx $originy $originx $originy
        getcell [dict get $info cell] {*}[expr {$flip ? "v" : ""}] child 0 0
        foreach strip [dict get $info strips] {strip_net gate_net} $nets gate [dict get $info gates] {
            point $drains $strip_net [expr {$originx + $strip}] [expr {$originy + $sign * [dict get $info end]}]
            if {$gate ne ""} {
                point $gates $gate_net [expr {$originx + $gate}] [expr {$originy + $sign * [dict get $info gate]}]
            }
        }
        set left [expr {$originx + $a1 + $gap}]
    }
    set ringright [expr {$left - $gap + 0.445}]
    ring $kind $net $ringleft $ringbottom $ringright $ringtop $drains [expr {!$flip}]
    set edge [expr {max($edge, $ringright + 0.4)}]
    return [list $x $y [expr {$ringright + 0.4}] [expr {$ringtop + 0.4}]]
}

# second-metal tracks across the cell, one a net, from the bottom up
# every channel takes straps from one side only, so that no two straps meet
proc channel {name y nets} {
    global tracks track_pitch
    set k 0
    foreach net $nets {
        dict set tracks $name $net [expr {$y + 0.45 + $k * $track_pitch}]
        incr k
    }
    return [expr {$y + [llength $nets] * $track_pitch + 0.2}]
}

# straps, tracks and third-metal spines of the cell
# the spines of the current chain and of the shared nets reach the cell edges, so that stacked cells join by abutment
proc wire {height ends locals} {
    global points tracks edge column spine_pitch
    if {![info exists column]} {set column [expr {$edge + 0.6}]}
    if {$edge > $column - 0.4} {error "the cell reaches into the spine column"}
    set channels {}
    foreach point $points {
        dict lappend channels [lindex $point 1] [lindex $point 0]
    }
    # slots of the shared spines, the same in every cell
    set spines {}
    dict for {net slot} {iin 0 iout 0 first 0 vdd 1 vss 2 vcp 3 vfw 4 x1 5 x2 6 vbn 7 vcn 8} {
        if {[dict exists $ends $net]} {dict set spines $net [expr {$column + $slot * $spine_pitch}]}
    }
    set slot 9
    foreach net [lsort [dict keys $channels]] {
        if {![dict exists $spines $net] && ([llength [lsort -unique [dict get $channels $net]]] > 1 || $net in $locals)} {
            dict set spines $net [expr {$column + $slot * $spine_pitch}]
            incr slot
        }
    }

    # straps
    set straps {}
    foreach point $points {
        lassign $point name net x y
        if {![dict exists $tracks $name $net]} {error "no track for $net in $name"}
        set track [dict get $tracks $name $net]
        set y0 [expr {min($y, $track)}]
        set y1 [expr {max($y, $track)}]
        foreach other $straps {
            lassign $other other_x other_y0 other_y1 other_net
            if {$other_net ne $net && abs($other_x - $x) < 0.5 && $other_y0 < $y1 + 0.3 && $y0 < $other_y1 + 0.3} {
                error "the strap of $net at x = $x meets $other_net"
            }
        }
        lappend straps [list $x $y0 $y1 $net $name]
        rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
        via via1 $x $track
    }

    # tracks, on to their spine
    dict for {name nets} $tracks {
        dict for {net track} $nets {
            set xs {}
            foreach strap $straps {
                if {[lrange $strap 3 4] eq [list $net $name]} {lappend xs [lindex $strap 0]}
            }
            if {$xs eq {}} {error "the track of $net in $name has no strap"}
            if {[dict exists $spines $net]} {lappend xs [dict get $spines $net]}
            rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$track - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$track + 0.2}]
        }
    }

    # spines
    dict for {net x} $spines {
        set ys {}
        dict for {name nets} $tracks {
            if {[dict exists $nets $net]} {
                lappend ys [dict get $nets $net]
                via via2 $x [dict get $nets $net]
            }
        }
        set end [expr {[dict exists $ends $net] ? [dict get $ends $net] : ""}]
        if {$end in {top both}} {lappend ys [expr {$height - 0.2}]}
        if {$end in {bottom both}} {lappend ys 0.2}
        rect m3 [expr {$x - 0.21}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$x + 0.21}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    }
    return $spines
}

proc start {name} {
    global points tracks edge
    set edge 0
    set points {}
    set tracks {}
    cellname create $name
    load $name
}

# where a net's spine lies in a placed cell
proc at {instance net} {
    global placed cells
    lassign [dict get $placed $instance] x y
    return [list [expr {$x + [dict get $cells [regsub {\d+$} $instance ""] spines $net]}] $y]
}

# fourth-metal jumper between two spines
proc jumper {x0 x1 y} {
    rect m4 [expr {min($x0, $x1) - 0.2}] [expr {$y - 0.2}] [expr {max($x0, $x1) + 0.2}] [expr {$y + 0.2}]
    via via3 $x0 $y
    via via3 $x1 $y
}

# units
unit pair sky130_fd_pr__pfet_01v8 16 0.5 2
unit pairdummy sky130_fd_pr__pfet_01v8 16 0.5 1
unit mirror sky130_fd_pr__pfet_01v8 1 4 1
unit pcascode sky130_fd_pr__pfet_01v8 2 1 1
unit load sky130_fd_pr__nfet_01v8 2.5 2.5 1
unit correlator sky130_fd_pr__nfet_01v8 2.5 3 1
unit sink sky130_fd_pr__nfet_01v8 2 8 1
unit ncascode sky130_fd_pr__nfet_01v8 2 1 1

# spines that every cell carries from edge to edge
set through {vdd both vss both vcp both vfw both x1 both x2 both vbn both vcn both}

# bump
start bump
set y [channel c0 0 {iout stack2 stack1 vss}]

# correlator, common centroid with the gates swapped between the branches
set b1 {stack1 load_in vss}
set t1 {iout load_r stack1}
set b2 {stack2 load_r vss}
set t2 {iout load_in stack2}
set off {vss vss vss}
set extent [row 0 $y c0 c1 0 p vss [list correlator $off correlator $b1 correlator $t1 correlator $b2 correlator $t2 \
    correlator $t2 correlator $b2 correlator $t1 correlator $b1 correlator $off]]
set y [channel c1 [lindex $extent 3] {vss load_in load_r}]
set y [channel c2 $y {load_in load_r sourcea sourceb vw vfw vss vcp vdd}]

# doublet wells, each in common centroid with dummies at the ends
set x 0
foreach {net a b} {vw {sourcea vin load_in vin sourcea} {sourceb vr load_r vr sourceb}
                   vfw {sourceb vin load_in vin sourceb} {sourcea vr load_r vr sourcea}} {
    set off [list $net $net $net]
    set extent [row $x $y c2 c5 0 n $net [list pairdummy $off pair $a pair $b pair $b pair $a pairdummy $off]]
    set x [expr {[lindex $extent 2] + 1.4}]
    set wells [lindex $extent 3]
}

# beside the wells, the diode loads and the cascodes, which are upside down to put their gates on the channel below
set off {vss vss vss}
set extent [row $x $y c2 c3 0 p vss [list load $off load {load_in load_in vss} load {load_r load_r vss} load $off]]
set loads [lindex $extent 3]
set off {vdd vdd vdd}
set extent [row [expr {[lindex $extent 2] + 1.4}] $y c2 c3 1 n vdd [list pcascode $off pcascode {sourcea vcp tailac} \
    pcascode {iin vcp inputc} pcascode {iin vcp inputc} pcascode {sourceb vcp tailbc} pcascode $off] 0.3]
set y [channel c3 [expr {max($loads, [lindex $extent 3])}] {load_in load_r vss sourcea sourceb iin inputc tailac tailbc vdd}]
set y [channel c4 $y {iin vdd}]

# above them, the input diode and half tails interleaved, upside down as well
set entries [list mirror $off]
foreach unit {input taila tailb input tailb input input taila input taila tailb input} {
    lappend entries mirror [list [dict get {input inputc taila tailac tailb tailbc} $unit] iin vdd]
}
lappend entries mirror $off
set extent [row $x $y c4 c5 1 n vdd $entries 0.3]
set y [channel c5 [expr {max($wells, [lindex $extent 3])}] {vin vr vw vfw vdd inputc tailac tailbc}]
dict set cells bump [dict create height $y tracks $tracks spines [wire $y [dict merge $through {iin top iout bottom}] {vin vr vw}]]

# class sink, with its cascode beside it
start sink
set y [channel s0 0 {first sinkc vss}]
set off {vss vss vss}
set sinks [list sink $off]
set cascodes [list ncascode $off]
for {set k 0} {$k < $sink_units} {incr k} {
    lappend sinks sink {sinkc vbn vss}
    lappend cascodes ncascode {first vcn sinkc}
}
lappend sinks sink $off
lappend cascodes ncascode $off
set extent [row 0 $y s0 s1 0 p vss $sinks]
set top [lindex $extent 3]
set extent [row [expr {[lindex $extent 2] + 1.4}] $y s0 s1 0 p vss $cascodes 0.3]
set y [channel s1 [expr {max($top, [lindex $extent 3])}] {vbn vcn vss}]
dict set cells sink [dict create height $y tracks $tracks spines [wire $y [dict merge $through {first bottom}] {}]]

# array, two columns of two classes, each class a sink above its two bumps
# the class current runs down the chain spine, which stops at the top of the next class's sink
load bump
select top cell
set width [expr {[lindex [microns [box values]] 2] + 2.0}]
start bump_array
foreach side {0 1} {
    set x [expr {$side * $width}]
    set y 0
    foreach class [list [expr {2 * $side + 1}] [expr {2 * $side}]] {
        foreach {name index} [list bump [expr {2 * $class + 1}] bump [expr {2 * $class}] sink $class] {
            span $x $y $x $y
            getcell $name child 0 0
            identify x$name$index
            dict set placed $name$index [list $x $y]
            set y [expr {$y + [dict get $cells $name height]}]
        }
    }
}

# each bump's input from its sensor line
set bump [dict get $cells bump]
for {set index 0} {$index < 8} {incr index} {
    lassign [at bump$index vin] x y
    jumper $x [lindex [at bump$index [expr {$index % 2 ? "x2" : "x1"}]] 0] [expr {$y + [dict get $bump tracks c5 vin]}]
}

# the second column takes the shared nets from the first
set k 0
foreach net {vdd vss vcp vfw x1 x2 vbn vcn} {
    set x [lindex [at bump3 $net] 0]
    jumper $x [expr {$x + $width}] [expr {1.2 + 0.8 * $k}]
    incr k
}

# ports, numbered in the schematic's order
set ports {}
foreach net {vdd vss x1 x2} {lappend ports $net bump3 $net 0.5}
for {set index 0} {$index < 8} {incr index} {lappend ports vr$index bump$index vr [dict get $bump tracks c5 vr]}
for {set index 0} {$index < 8} {incr index} {lappend ports vw$index bump$index vw [dict get $bump tracks c5 vw]}
foreach net {vfw vbn vcn vcp} {lappend ports $net bump3 $net 0.5}
for {set class 0} {$class < 4} {incr class} {lappend ports ic$class bump[expr {2 * $class + 1}] iout [dict get $bump tracks c0 iout]}
set number 1
foreach {port instance net height} $ports {
    lassign [at $instance $net] x y
    span [expr {$x - 0.1}] [expr {$y + $height - 0.1}] [expr {$x + 0.1}] [expr {$y + $height + 0.1}]
    label $port c m3
    port make $number
    incr number
}

writeall force
gds write bump_array
select top cell
lassign [microns [box values]] x0 y0 x1 y1
puts [format "bump_array: %.2f um x %.2f um, %.0f um2" [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {($x1 - $x0) * ($y1 - $y0)}]]
quit -noprompt
