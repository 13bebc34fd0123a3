# SIZES
# One line per drawn device: generator and parameters. A MOS w is one finger's width; a split device
# (the tail, C_FL) lists each part, and LVS adds the parts back up.
set device {
    XM12     {nfet_01v8 w 5 l 0.15 nf 14}
    XM3      {nfet_01v8 w 5 l 0.35 nf 2}
    XMP1     {nfet_01v8 w 1 l 0.15 nf 8}
    XMP2     {nfet_01v8 w 1 l 0.15 nf 8}
    XMN1     {nfet_01v8 w 1 l 0.15 nf 8}
    XMN2     {nfet_01v8 w 1 l 0.15 nf 8}
    XMTAIL1  {nfet_01v8 w 1 l 1 nf 17 topc 1 botc 0}
    XMTAIL2  {nfet_01v8 w 1 l 1 nf 16 topc 1 botc 0}
    XMCOPY   {nfet_01v8 w 1 l 2 nf 1 topc 1 botc 0}
    XMREP    {nfet_01v8 w 1 l 0.15 nf 1}
    XMIN     {nfet_01v8 w 0.5 l 0.15 nf 1}
    XMPDC    {pfet_01v8 w 5 l 1 nf 2 topc 1 botc 0}
    XMIP     {pfet_01v8 w 1 l 0.15 nf 1}
    XMSW     {pfet_01v8 w 2 l 0.15 nf 4}
    XLOAD    {pfet_01v8 w 2 l 2 nf 40 topc 1 botc 0}
    XCFL1    {pfet_01v8 w 10 l 5 nf 6 topc 0 botc 1}
    XCFL2    {pfet_01v8 w 10 l 5 nf 6 topc 0 botc 1}
    XCFL3    {pfet_01v8 w 10 l 5 nf 6 topc 0 botc 1}
    XCFL4    {pfet_01v8 w 10 l 5 nf 6 topc 0 botc 1}
    XRB1     {res_high_po_0p35 w 0.35 l 17.5 nx 3}
    XRB2     {res_high_po_0p35 w 0.35 l 17.5 nx 3}
    XRDP     {res_high_po_1p41 w 1.41 l 20.5 nx 1}
    XRDN     {res_high_po_1p41 w 1.41 l 20.5 nx 1}
    XRGP     {res_high_po_0p35 w 0.35 l 19.1 nx 1}
    XRGN     {res_high_po_0p35 w 0.35 l 19.1 nx 1}
    XRS      {res_high_po_0p35 w 0.35 l 140 nx 6}
    XRLU     {res_high_po_0p35 w 0.35 l 94 nx 8}
    XRLD     {res_high_po_0p35 w 0.35 l 94 nx 8}
    XRF      {res_high_po_0p35 w 0.35 l 8.5 nx 2}
    XRFL     {res_high_po_0p35 w 0.35 l 1000 nx 56}
    XCLO1    {cap_mim_m3_1 w 14 l 14}
    XCLO2    {cap_mim_m3_1 w 14 l 14}
    XCRF1    {cap_mim_m3_1 w 7 l 7}
    XCRF2    {cap_mim_m3_1 w 7 l 7}
    XCIP     {cap_mim_m3_1 w 16 l 16}
    XCIN     {cap_mim_m3_1 w 16 l 16}
}

# Drain strips of the load row from left to right: A and B are the halves, R the reference.
set loadorder {A B B A R A B B A R R A B B A R A B B A}

# HELPERS
# Geometry is kept in Magic's internal units of 5 nm.
proc u {microns} { return [expr {int(round($microns * 200.0))}] }
proc um {units} { return [expr {$units / 200.0}] }

# Boxes are given in microns, because Magic rescales its internal grid when a generator needs a finer one.
proc setbox {x1 y1 x2 y2} {
    box values {*}[lmap v [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        format %.3fum [expr {$v / 200.0}]}]
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Contacts are drawn at Magic's contact size (cut and its border); each metal is grown around them
# by x and y, lower then upper.
array set cut {via1 52 via2 56 via3 64 mcon 34}
array set lower {via1 metal1 via2 metal2 via3 metal3 mcon locali}
array set upper {via1 metal2 via2 metal3 via3 metal4 mcon metal1}
array set grow {via1 {6 6 6 4} via2 {9 2 5 5} via3 {6 6 2 2} mcon {0 0 6 6}}
proc via {type x y {around ""}} {
    global cut lower upper grow
    set h [expr {$cut($type) / 2}]
    lassign [expr {$around eq "" ? $grow($type) : $around}] lx ly ux uy
    rect $lower($type) [expr {$x - $h - $lx}] [expr {$y - $h - $ly}] [expr {$x + $h + $lx}] [expr {$y + $h + $ly}]
    rect $upper($type) [expr {$x - $h - $ux}] [expr {$y - $h - $uy}] [expr {$x + $h + $ux}] [expr {$y + $h + $uy}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Place a generated device with its lower left corner at x y (microns) and read back its shapes.
# -flip mirrors it; -right takes x as its right edge, -top y as its top edge.
proc place {name generator x y args} {
    global shapes
    set flip [expr {"-flip" in $args}]
    set right [expr {"-right" in $args}]
    set top [expr {"-top" in $args}]
    set args [lsearch -all -inline -not -regexp $args {^-(flip|right|top)$}]
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$generator $name {*}$args
    set def [instance list celldef $name]
    writeall force $def
    set file [open $def.mag]
    set layer ""
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend local($layer) [list $x1 $y1 $x2 $y2]
        }
        if {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set box [list $x1 $y1 $x2 $y2]
        }
    }
    close $file
    # A mirrored device is flipped, then moved so that its mirrored box sits at x y.
    if {$flip} {
        set box [mirror $box]
        foreach layer [array names local] { set local($layer) [lmap r $local($layer) {mirror $r}] }
        set drawn [expr {[tcl::mathfunc::min {*}[concat {*}[lmap layer [array names local] {
            expr {$layer eq "checkpaint" ? "" : [lmap r $local($layer) {lindex $r 0}]}}]]] - [lindex $box 0] + [u $x]}]
        select cell $name
        sideways
        select cell $name
        box size 1um 1um
        set scale [expr {[lindex [box values] 2] - [lindex [box values] 0]}]
        select cell $name
        set now [expr {[lindex [box values] 0] * 200.0 / $scale}]
        set offset [expr {$drawn - $now}]
        if {abs($offset) > 0.5} { move [expr {$offset > 0 ? "e" : "w"}] [format %.3fum [expr {abs($offset) / 200.0}]] }
    }
    if {$right} {
        set width [um [expr {[lindex $box 2] - [lindex $box 0]}]]
        select cell $name
        move w [format %.3fum $width]
        set x [expr {$x - $width}]
    }
    if {$top} {
        set height [um [expr {[lindex $box 3] - [lindex $box 1]}]]
        select cell $name
        move s [format %.3fum $height]
        set y [expr {$y - $height}]
    }
    set dx [expr {[u $x] - [lindex $box 0]}]
    set dy [expr {[u $y] - [lindex $box 1]}]
    dict set shapes $name bbox [shift $box $dx $dy]
    foreach layer [array names local] {
        dict set shapes $name $layer [lmap r $local($layer) {shift $r $dx $dy}]
    }
}

proc mirror {r} {
    lassign $r x1 y1 x2 y2
    return [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
}

# mirror image about the core pair's axis
proc reflect {r} {
    global axis
    set a [expr {2 * [u $axis]}]
    lassign $r x1 y1 x2 y2
    return [list [expr {$a - $x2}] $y1 [expr {$a - $x1}] $y2]
}

proc shift {r dx dy} {
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc shape {name layer} {
    global shapes
    if {[dict exists $shapes $name $layer]} { return [dict get $shapes $name $layer] }
    return {}
}

proc bbox {name} { global shapes; return [dict get $shapes $name bbox] }
proc left {name} { um [lindex [bbox $name] 0] }
proc bottom {name} { um [lindex [bbox $name] 1] }
proc right {name} { um [lindex [bbox $name] 2] }
proc top {name} { um [lindex [bbox $name] 3] }

# A pin is a rectangle on a metal, kept per device and terminal.
proc pin {name terminal layer r} {
    global pins
    dict set pins $name $terminal [list $layer $r]
}

# A bar's reach: DX microns further sideways, or @X to end where a drop at that end lands on X.
proc extend {x1 x2 reach} {
    if {$reach eq ""} { return [list $x1 $x2] }
    if {[string index $reach 0] eq "@"} {
        set to [u [string range $reach 1 end]]
        return [list [expr {min($x1, $to - 40)}] [expr {max($x2, $to + 40)}]]
    }
    set side [u $reach]
    if {$side < 0} { return [list [expr {$x1 + $side}] $x2] }
    return [list $x1 [expr {$x2 + $side}]]
}

proc reachof {key} {
    global reach
    return [expr {[info exists reach($key)] ? $reach($key) : ""}]
}

# MOS WIRING
# strips: the net of each source/drain strip from left to right; gates: the net of each finger.
# Each strip net gets a metal2 bar across the channel, each gate net a metal2 bar beyond its contacts,
# nearest first in the order of gateorder(NAME.SIDE) or else of the list.
proc mos {name generator x y params strips gates body options} {
    global gateorder
    place $name $generator $x $y {*}$options {*}$params viagl 100 viagr 100
    set fingers [lsort -integer -index 0 [concat [shape $name nmos] [shape $name pmos]]]
    set diffbottom [lindex $fingers 0 1]
    set difftop [lindex $fingers 0 3]
    set gateleft [lindex $fingers 0 0]
    set gateright [lindex $fingers end 2]
    set sd {}
    set pads {}
    foreach r [shape $name viali] {
        lassign $r x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2}]
        if {$xc < $gateleft - 80 || $xc > $gateright + 80} continue
        if {$y1 >= $diffbottom && $y2 <= $difftop} {
            lappend sd $r
        } else {
            lappend pads $r
        }
    }
    set sd [lsort -integer -index 0 $sd]
    set ring [lsort -integer -index 0 [lmap r [shape $name viali] {
        set xc [expr {([lindex $r 0] + [lindex $r 2]) / 2}]
        expr {$xc < $gateleft - 80 || $xc > $gateright + 80 ? $r : [continue]}}]]
    set ringleft [expr {([lindex $ring 0 0] + [lindex $ring 0 2]) / 2}]
    set ringright [expr {([lindex $ring end 0] + [lindex $ring end 2]) / 2}]
    if {[llength $sd] != [llength $strips] || [llength $fingers] != [llength $gates]} {
        error "$name: [llength $sd] strips and [llength $fingers] fingers drawn"
    }

    # source and drain bars
    set tied 0
    set nets [lsort -unique $strips]
    set levels [expr {[llength $fingers] == 1 ? 1 : [llength $nets]}]
    set pitch [expr {($difftop - $diffbottom) / $levels}]
    if {$pitch < 88} { error "$name: no room for $levels bars across the channel" }
    foreach net $nets {
        set level [expr {$levels == 1 ? 0 : [lsearch $nets $net]}]
        set yc [expr {$diffbottom + int(($level + 0.5) * $pitch)}]
        set xs {}
        foreach r $sd strip $strips {
            if {$strip ne $net} continue
            set xc [expr {([lindex $r 0] + [lindex $r 2]) / 2}]
            lappend xs $xc
            rect metal1 [expr {$xc - 26}] [expr {$yc - 32}] [expr {$xc + 26}] [expr {$yc + 32}]

            # a single finger's strips sit closer, so its pads stay narrow
            via via1 $xc $yc [expr {[llength $fingers] == 1 ? {0 6 0 6} : ""}]

            # an end strip on the body net ties the guard ring
            if {$net eq $body && $r eq [lindex $sd 0]} {
                rect metal1 $ringleft [expr {$yc - 26}] $xc [expr {$yc + 26}]
                set tied 1
            }
            if {$net eq $body && $r eq [lindex $sd end]} {
                rect metal1 $xc [expr {$yc - 26}] $ringright [expr {$yc + 26}]
                set tied 1
            }
        }
        set half [expr {[llength $fingers] == 1 ? 26 : 32}]
        lassign [extend [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {[tcl::mathfunc::max {*}$xs] + $half}] \
            [reachof $name:$net]] x1 x2
        rect metal2 $x1 [expr {$yc - 30}] $x2 [expr {$yc + 30}]
        pin $name $net metal2 [list $x1 [expr {$yc - 30}] $x2 [expr {$yc + 30}]]
    }

    # gate bars
    set order [dict keys [dict create {*}[concat {*}[lmap g $gates {list $g 1}]]]]
    foreach side {top bottom} {
        set level 0
        foreach net [expr {[info exists gateorder($name.$side)] ? $gateorder($name.$side) : $order}] {
            set xs {}
            foreach r $pads {
                lassign $r x1 y1 x2 y2
                if {($side eq "top") != ($y1 > $difftop)} continue
                set xc [expr {($x1 + $x2) / 2}]
                set finger [lsearch -exact [lmap f $fingers {expr {[lindex $f 0] <= $xc && $xc <= [lindex $f 2]}}] 1]
                if {[lindex $gates $finger] ne $net} continue

                # an end finger on the body net is a dummy, tied to the guard ring beside it
                if {$net eq $body && ($finger == 0 || $finger == [llength $fingers] - 1)} {
                    set ringx [expr {$finger == 0 ? $ringleft : $ringright}]
                    rect metal1 [expr {min($ringx, $x1)}] [expr {$y1 - 6}] [expr {max($ringx, $x2)}] [expr {$y2 + 6}]
                    continue
                }
                set sign [expr {$side eq "top" ? 1 : -1}]
                set edge [expr {$side eq "top" ? $y1 : $y2}]
                set yc [expr {$edge + $sign * (32 + $level * 88)}]
                rect metal1 [expr {$xc - 26}] $edge [expr {$xc + 26}] [expr {$yc + $sign * 32}]
                via via1 $xc $yc
                lappend xs $xc
            }
            if {$xs eq ""} continue
            lassign [extend [expr {[tcl::mathfunc::min {*}$xs] - 32}] [expr {[tcl::mathfunc::max {*}$xs] + 32}] \
                [reachof $name:$net.$side]] x1 x2
            rect metal2 $x1 [expr {$yc - 30}] $x2 [expr {$yc + 30}]
            pin $name $net.$side metal2 [list $x1 [expr {$yc - 30}] $x2 [expr {$yc + 30}]]
            incr level
        }
    }

    # body, from the guard ring's left side, where no end strip ties it
    if {!$tied && [string match *pfet* $generator]} {
        set xc $ringleft
        set yc [expr {($diffbottom + $difftop) / 2}]
        via via1 $xc $yc
        pin $name body metal2 [list [expr {$xc - 32}] [expr {$yc - 32}] [expr {$xc + 32}] [expr {$yc + 32}]]
    }
}

# RESISTOR AND CAPACITOR PINS
# A folded high-po resistor extracts 4.16 um shorter than nx segments of l, less 0.13 um for each bend,
# so the segment length is set to make the extracted length the schematic's. The segment is kept to
# whole 10 nm: the generator draws an odd 5 nm wrongly, up to 0.7 um long in all.
proc segment {length nx} {
    if {$nx == 1} { return $length }
    return [format %.2f [expr {($length + 4.16 - 0.13 * ($nx - 1)) / $nx}]]
}

# nets: one per end from left to right, the bottom one first where both share x;
# NET:REACH takes that end's metal2 pin sideways
proc resistor {name generator x y w length nx nets options} {
    place $name $generator $x $y {*}$options w $w l [segment $length $nx] nx $nx snake [expr {$nx > 1}]
    set ends [lsort -integer -index 0 [lsort -integer -index 1 [shape $name xpolycontact]]]
    foreach r $ends end $nets {
        lassign [split $end :] net reach
        lassign $r x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2}]
        set yc [expr {($y1 + $y2) / 2}]
        if {[shape $name viali] eq ""} { via mcon $xc $yc }
        via via1 $xc $yc
        lassign [extend [expr {$xc - 32}] [expr {$xc + 32}] $reach] x1 x2
        set r [list $x1 [expr {$yc - 30}] $x2 [expr {$yc + 30}]]
        rect metal2 {*}$r
        pin $name $net metal2 $r
    }
}

proc capacitor {name x y w l top bottom options} {
    global shapes
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y {*}$options w $w l $l
    set plate [shape $name metal3]
    set x1 [tcl::mathfunc::min {*}[lmap r $plate {lindex $r 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap r $plate {lindex $r 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap r $plate {lindex $r 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap r $plate {lindex $r 3}]]
    dict set shapes $name bbox [list $x1 $y1 $x2 $y2]
    pin $name $bottom metal3 [list $x1 $y1 $x2 $y2]
    pin $name $top metal4 [lindex [shape $name mimcapcontact] 0]
    obstacle plate:$bottom metal3 [list $x1 $y1 $x2 $y2]
    obstacle $top metal4 [lindex [shape $name mimcapcontact] 0]
}

proc param {name key} {
    global device
    return [dict get [lrange [dict get $device $name] 1 end] $key]
}

proc transistor {name x y strips gates {body ""} args} {
    global device
    set line [dict get $device $name]
    if {$body eq ""} { set body [expr {[string match pfet* [lindex $line 0]] ? "VDD" : "VSS"}] }
    mos $name sky130_fd_pr__[lindex $line 0] $x $y [lrange $line 1 end] $strips $gates $body $args
}

proc res {name x y nets args} {
    global device
    set generator sky130_fd_pr__[lindex [dict get $device $name] 0]
    resistor $name $generator $x $y [param $name w] [param $name l] [param $name nx] $nets $args
}

proc cap {name x y top bottom args} {
    capacitor $name $x $y [param $name w] [param $name l] $top $bottom $args
}

# nets of count strips, alternating from first
proc alternate {count first second} {
    set nets {}
    for {set i 0} {$i < $count} {incr i} { lappend nets [expr {$i % 2 ? $second : $first}] }
    return $nets
}

proc repeat {count net} { lrepeat $count $net }

# ROUTING
# Every net has horizontal metal4 tracks; each pin drops to one on a vertical metal3 wire.
# Wires that come too close are reported, so that a drop's position can be moved.
set obstacles {}
set drawn {}
proc obstacle {net layer r} {
    global obstacles
    lappend obstacles [list $net $layer $r]
}

proc wire {net layer r} {
    global drawn
    rect $layer {*}$r
    lappend drawn [list $net $layer $r]
}

# Shapes of two nets keep the metal spacing, and metal3 keeps 1.2 um from a MIM bottom plate of another net.
# Drops of one net either line up or keep the spacing as well: a small offset leaves vias too close
# and notches in the metal.
proc near {net layer r other otherlayer s} {
    if {$otherlayer ne $layer} { return 0 }
    if {$other eq "plate:$net" || $net eq "plate:$other"} { return 0 }
    lassign $r ax1 ay1 ax2 ay2
    lassign $s bx1 by1 bx2 by2
    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
    if {$other eq $net} {
        if {$layer ne "metal3" || ($ax1 == $bx1 && $ax2 == $bx2)} { return 0 }
        return [expr {$dx < 60 && $dy < 60}]
    }
    set space [expr {[string match plate:* $other] || [string match plate:* $net] ? 240 : 60}]
    return [expr {$dx < $space && $dy < $space}]
}

proc clear {net layer r} {
    global obstacles
    foreach o $obstacles {
        if {[near $net $layer $r {*}$o]} { return 0 }
    }
    return 1
}

# A drop goes down the pin at the given fraction of its length, or at the nearest place that keeps
# clear of the wires drawn so far. A capacitor's top plate goes straight to the track on metal4 where
# nothing lies between, else it leaves on metal4 past its bottom plate's edge and drops on metal3.
proc drop {net y terminal fraction} {
    global pins
    lassign [split $terminal :] name end
    lassign [dict get $pins $name $end] layer r
    lassign $r x1 y1 x2 y2
    set yc [expr {($y1 + $y2) / 2}]
    set below [expr {$y < $yc}]
    set edge [expr {$below ? $y1 : $y2}]
    set start $yc
    if {$layer eq "metal3"} { set start $edge }
    if {$layer eq "metal4"} {
        set plate [lindex [dict get $pins $name] 1 1]
        set start [expr {$below ? [lindex $plate 1] - 290 : [lindex $plate 3] + 290}]
    }
    set tries [lsort -real -command {apply {{a b} {upvar fraction f; expr {abs($a - $f) < abs($b - $f) ? -1 : 1}}}} \
        [concat $fraction [lmap i [lrepeat 41 0] {expr {[incr k] / 40.0 - 0.025}}]]]
    set places {}
    foreach try $tries {
        if {$try < 0 || $try > 1} continue
        lappend places [expr {$x2 - $x1 < 80 ? ($x1 + $x2) / 2 : $x1 + 40 + round($try * ($x2 - $x1 - 80))}]
    }
    if {$layer eq "metal4"} {
        foreach x $places {
            set stub [list [expr {$x - 40}] [expr {min($edge, $y)}] [expr {$x + 40}] [expr {max($edge, $y)}]]
            if {[clear $net metal4 $stub]} {
                wire $net metal4 $stub
                obstacle $net metal4 $stub
                return $x
            }
        }
    }
    set chosen ""
    foreach x $places {
        set span [list [expr {$x - 38}] [expr {min($start, $y) - 38}] [expr {$x + 38}] [expr {max($start, $y) + 38}]]
        set stub [list [expr {$x - 40}] [expr {min($edge, $start) - 40}] [expr {$x + 40}] [expr {max($edge, $start) + 40}]]
        if {[clear $net metal3 $span] && ($layer ne "metal4" || [clear $net metal4 $stub])} { set chosen $x; break }
    }
    if {$chosen eq ""} {
        puts "BLOCKED $net at $terminal, pin [lmap v $r {um $v}] to [um $y]"
        set chosen [expr {$x1 + int($fraction * ($x2 - $x1))}]
    }
    set x $chosen
    switch $layer {
        metal2 { via via2 $x $yc }
        metal4 {
            wire $net metal4 [list [expr {$x - 40}] [expr {min($edge, $start)}] [expr {$x + 40}] [expr {max($edge, $start)}]]
            via via3 $x $start
            obstacle $net metal4 [list [expr {$x - 40}] [expr {min($edge, $start)}] [expr {$x + 40}] [expr {max($edge, $start)}]]
        }
    }
    wire $net metal3 [list [expr {$x - 34}] [expr {min($start, $y)}] [expr {$x + 34}] [expr {max($start, $y)}]]

    # a short drop is lengthened to metal3's minimum area
    if {abs($y - $start) < 140} {
        wire $net metal3 [list [expr {$x - 34}] [expr {($start + $y) / 2 - 70}] [expr {$x + 34}] [expr {($start + $y) / 2 + 70}]]
    }
    via via3 $x $y
    obstacle $net metal3 [list [expr {$x - 38}] [expr {min($start, $y) - 38}] [expr {$x + 38}] [expr {max($start, $y) + 38}]]
    return $x
}

# route NET Y {DEVICE:TERMINAL FRACTION ...}: the track at Y microns; @X - makes the track reach X,
# and @X Y2 joins it there on metal3 to the same net's track at Y2.
proc route {net y drops} {
    global tracks
    set y [u $y]
    set xs {}
    foreach {terminal fraction} $drops {
        if {[string index $terminal 0] ne "@"} {
            lappend xs [drop $net $y $terminal $fraction]
            continue
        }
        set x [u [string range $terminal 1 end]]
        lappend xs $x
        if {$fraction ne "-"} {
            set other [u $fraction]
            wire $net metal3 [list [expr {$x - 34}] [expr {min($y, $other)}] [expr {$x + 34}] [expr {max($y, $other)}]]
            via via3 $x $y
            via via3 $x $other
            obstacle $net metal3 [list [expr {$x - 38}] [expr {min($y, $other) - 38}] [expr {$x + 38}] [expr {max($y, $other) + 38}]]
        }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 40}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 40, $x1 + 200)}]
    set track [list $x1 [expr {$y - 34}] $x2 [expr {$y + 34}]]
    wire $net metal4 $track
    obstacle $net metal4 $track
    dict set tracks $net $track
    return $track
}

# MIRRORED NETS
# balance: a wire of one net that the other lacks in mirror image is added to the other, where it keeps clear.
proc covered {net layer r} {
    global drawn
    lassign $r x1 y1 x2 y2
    foreach d $drawn {
        lassign $d other otherlayer s
        if {$other ne $net || $otherlayer ne $layer} continue
        lassign $s sx1 sy1 sx2 sy2
        if {$sx1 <= $x1 && $sy1 <= $y1 && $sx2 >= $x2 && $sy2 >= $y2} { return 1 }
    }
    return 0
}

proc balance {a b} {
    global drawn
    foreach {from to} [list $a $b $b $a] {
        foreach d $drawn {
            lassign $d net layer r
            if {$net ne $from} continue
            set m [reflect $r]
            if {[covered $to $layer $m]} continue
            set room [list [expr {[lindex $m 0] - 4}] [lindex $m 1] [expr {[lindex $m 2] + 4}] [lindex $m 3]]
            if {![clear $to $layer $room]} {
                puts "UNMATCHED $from on $layer at [lmap v $r {um $v}]"
                continue
            }
            wire $to $layer $m
            obstacle $to $layer $room
        }
    }
}

# even: two tracks on different rows are lengthened to each other's mirror image.
proc even {a b} {
    global tracks
    foreach {from to} [list $a $b $b $a] {
        lassign [reflect [dict get $tracks $from]] mx1 - mx2 -
        lassign [dict get $tracks $to] x1 y1 x2 y2
        foreach piece [list [list $mx1 $y1 $x1 $y2] [list $x2 $y1 $mx2 $y2]] {
            lassign $piece px1 - px2 -
            if {$px2 <= $px1} continue
            if {![clear $to metal4 $piece]} {
                puts "UNMATCHED track of $to at [lmap v $piece {um $v}]"
                continue
            }
            wire $to metal4 $piece
            obstacle $to metal4 $piece
        }
        dict set tracks $to [list [expr {min($x1, $mx1)}] $y1 [expr {max($x2, $mx2)}] $y2]
    }
}

# route metal per layer in um2, to compare the mirrored nets
proc area {net} {
    global drawn
    set total {}
    foreach layer {metal3 metal4} {
        set rs [lmap d $drawn {expr {[lindex $d 0] eq $net && [lindex $d 1] eq $layer ? [lindex $d 2] : [continue]}}]
        set xs [lsort -integer -unique [concat {*}[lmap r $rs {list [lindex $r 0] [lindex $r 2]}]]]
        set ys [lsort -integer -unique [concat {*}[lmap r $rs {list [lindex $r 1] [lindex $r 3]}]]]
        set sum 0
        foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
            foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
                foreach r $rs {
                    lassign $r x1 y1 x2 y2
                    if {$x1 <= $xa && $xb <= $x2 && $y1 <= $ya && $yb <= $y2} {
                        incr sum [expr {($xb - $xa) * ($yb - $ya)}]
                        break
                    }
                }
            }
        }
        lappend total $layer [format %.2f [expr {$sum / 40000.0}]]
    }
    return $total
}

proc check {} {
    global obstacles
    set count [llength $obstacles]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $obstacles $i] net layer r
        if {[string match plate:* $net]} continue
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $obstacles $j] other otherlayer s
            if {[near $net $layer $r $other $otherlayer $s]} {
                puts "CONFLICT $net and $other on $layer near [lmap v [lrange $r 0 1] {um $v}] and [lmap v [lrange $s 0 1] {um $v}]"
            }
        }
    }
}

proc portlabel {net r index} {
    setbox {*}$r
    label $net c metal4
    port make $index
}

# START
# Magic writes the generated cells next to the top cell, so work in the output folder.
set output [file normalize build/layout]
file mkdir $output
foreach old [glob -nocomplain $output/*.mag] { file delete $old }
cd $output
drc off
load mixer_core -silent
set shapes {}
set pins {}
set tracks {}
set gap 1.5
set axis 49

# LOAD ROW
# Both fingers of an R strip have their gates on ILD, those of A and B strips on PG.
set strips {}
set gates {}
foreach drain $loadorder {
    lappend strips VDD [string map {A IFI B HB R ILD} $drain]
    lappend gates {*}[lrepeat 2 [expr {$drain eq "R" ? "ILD" : "PG"}]]
}
lappend strips VDD
transistor XLOAD 18 1 $strips $gates VDD

# MODE SWITCH
set reach(XMSW:HB) -1.5
set reach(XMSW:IFI) 1.5
foreach {name strip} {XMIP {VDD MODEB} XMIN {VSS MODEB}} {
    set reach($name:[lindex $strip 0]) -1.2
    set reach($name:[lindex $strip 1]) 1.2
}
transistor XMSW [expr {[right XLOAD] + 2.5}] 1 [alternate [expr {[param XMSW nf] + 1}] HB IFI] [repeat [param XMSW nf] MODEB]
transistor XMIP [expr {[right XMSW] + 4.5}] 1 {VDD MODEB} MODE
transistor XMIN [expr {[right XMIP] + 4.5}] 1 {VSS MODEB} MODE

# CORE PAIR AND CASCODE
# Dummies at both ends, M1 and M2 as ABBA ABBA ABBA between them. The generator puts the gate contacts
# of odd fingers on top and of even fingers below, so each gate net has a bar on both sides: G1 nearest
# on top and G2 nearest below, which gives both nets the same bar lengths. Each net's bars meet in a
# strap beside the pair, G1 on the left and G2 on the right.
set nf [param XM12 nf]
set strips {}
for {set i 0} {$i <= $nf} {incr i} { lappend strips [expr {$i % 2 || $i == 0 || $i == $nf ? "VSS" : "SUM"}] }
set gates VSS
for {set i 0} {$i < $nf - 2} {incr i} { lappend gates [expr {$i % 4 == 0 || $i % 4 == 3 ? "G1" : "G2"}] }
lappend gates VSS
set gateorder(XM12.top) {VSS G1 G2}
set gateorder(XM12.bottom) {VSS G2 G1}
set pairwidth [expr {$nf * 0.48 + 1.14}]
set strap [expr {$pairwidth / 2 + 0.6}]
foreach side {top bottom} {
    set reach(XM12:G1.$side) @[expr {$axis - $strap}]
    set reach(XM12:G2.$side) @[expr {$axis + $strap}]
}
set reach(XM3:VCAS.top) @[expr {$axis + 2.4}]
set reach(XM3:VCAS.bottom) @[expr {$axis + 2.4}]
transistor XM3 [expr {$axis - ([param XM3 nf] * 0.48 + 1.14) / 2}] 14 [alternate [expr {[param XM3 nf] + 1}] SUM IFI] [repeat [param XM3 nf] VCAS]
transistor XM12 [expr {$axis - $pairwidth / 2}] [expr {[top XM3] + 1}] $strips $gates

# Bias resistors beside the pair, their gate ends level with the straps.
res XRB2 [expr {$axis + $strap + 0.9}] [top XM12] [list G2:@[expr {$axis + $strap}] VB] -flip -top
res XRB1 [expr {$axis - $strap - 0.9}] [top XM12] [list VB G1:@[expr {$axis - $strap}]] -right -top

# IF RESISTORS
res XRLU [expr {[right XRB2] + 2}] 13.5 {VDD IFI}
res XRLD [expr {[right XRLU] + $gap}] 13.5 {IFI VSS}
res XRF [expr {[right XRLD] + $gap}] 13.5 {IFI IF}

# CAPACITOR ROW
# Mirrored about the core pair's axis: the left ones are flipped, so their plates' own connections face out.
proc capleft {name right y top bottom} { cap $name [expr {$right - [param $name w] - 0.4}] $y $top $bottom -flip }
proc capright {name left y top bottom} { cap $name $left $y $top $bottom }
set ycap [expr {max([top XM12] + 3, [top XRLU] + 1.5, [top XRLD] + 1.5, [top XRF] + 1.5)}]
capleft XCRF1 [expr {$axis - 0.75}] $ycap G1 RF
capright XCRF2 [expr {$axis + 0.75}] $ycap G2 RF
capleft XCLO1 [expr {[left XCRF1] - $gap}] $ycap G1 LDP
capright XCLO2 [expr {[right XCRF2] + $gap}] $ycap G2 LDN
capleft XCIP [expr {[left XCLO1] - $gap}] $ycap GP LOP
capright XCIN [expr {[right XCLO2] + $gap}] $ycap GN LON

# GATE FILTER
# R_FL lies above the right end of the load row, and C_FL, split into four rows of six fingers, stacks
# over it right of C_IN, so that PG stays short and clear of IFI.
res XRFL [expr {[right XRF] + $gap}] 11.8 {ILD PG}
set y [expr {[top XRFL] + 1}]
foreach name {XCFL1 XCFL2 XCFL3 XCFL4} {
    transistor $name [expr {[right XCIN] + 0.75}] $y [repeat [expr {[param $name nf] + 1}] VDD] [repeat [param $name nf] PG]
    set y [expr {[top $name] + 0.5}]
}

# LO DRIVER
# The pair as P N N P, mirrored about the axis, over the tail's two halves.
set ydriver [expr {[top XCIP] + 5}]
set half [expr {[param XMN1 nf] * 0.48 + 1.14}]
set quadgap 2.5
foreach {name net x} [list XMN1 GN [expr {0.75 + $half + 0.7}] XMP2 GP [expr {0.75 + 2 * $half + $quadgap + 0.7}]] {
    foreach side {top bottom} {
        set reach($name:$net.$side) @[expr {$axis - $x}]
        set reach([string map {1 2 2 1} $name]:$net.$side) @[expr {$axis + $x}]
    }
}
transistor XMN2 [expr {$axis + 0.75}] $ydriver [alternate [expr {[param XMN2 nf] + 1}] SRC LDP] [repeat [param XMN2 nf] GN] VSS -flip
transistor XMP1 [expr {[right XMN2] + $quadgap}] $ydriver [alternate [expr {[param XMP1 nf] + 1}] SRC LDN] [repeat [param XMP1 nf] GP] VSS -flip
transistor XMN1 [expr {$axis - 0.75}] $ydriver [alternate [expr {[param XMN1 nf] + 1}] SRC LDP] [repeat [param XMN1 nf] GN] VSS -right
transistor XMP2 [expr {[left XMN1] - $quadgap}] $ydriver [alternate [expr {[param XMP2 nf] + 1}] SRC LDN] [repeat [param XMP2 nf] GP] VSS -right
set ytail [expr {[top XMN1] + 1.8}]
transistor XMTAIL1 [expr {$axis - 0.75}] $ytail [alternate [expr {[param XMTAIL1 nf] + 1}] VSS SRC] [repeat [param XMTAIL1 nf] VTAIL] VSS -right
transistor XMTAIL2 [expr {$axis + 0.75}] $ytail [alternate [expr {[param XMTAIL2 nf] + 1}] VSS SRC] [repeat [param XMTAIL2 nf] VTAIL]

# Loads and input bias beside the tail, mirrored.
res XRDN [expr {$axis + 25}] $ydriver {LDN VDD} -flip
res XRDP [expr {$axis - 25}] $ydriver {LDP VDD} -right
res XRGN [expr {[right XRDN] + $gap}] $ydriver {GN VBI} -flip
res XRGP [expr {[left XRDP] - $gap}] $ydriver {GP VBI} -right
res XRS [expr {[left XRGP] - $gap}] $ydriver {REPS VSS} -right

# Bias replica above the tail, under the supply track; its own tracks run below it.
set ybias [expr {[top XRDP] - 7.5}]
foreach {name strip} {XMCOPY {VSS PBIAS} XMREP {REPS VBI}} {
    set reach($name:[lindex $strip 0]) -1.2
    set reach($name:[lindex $strip 1]) 1.2
}
set xbias [expr {$axis - 20}]
set reach(XMPDC:VBI) 1.2
set reach(XMPDC:PBIAS) @[expr {$xbias - 0.8}]
set reach(XMPDC:PBIAS.top) @[expr {$xbias - 0.8}]
transistor XMPDC $xbias $ybias {PBIAS VDD VBI} {PBIAS PBIAS}
transistor XMCOPY [expr {[right XMPDC] + 3}] $ybias {VSS PBIAS} VTAIL
transistor XMREP [expr {[right XMCOPY] + 3}] $ybias {REPS VBI} VBI

# NETS
# route NET TRACK_Y {DEVICE:PIN FRACTION ...}: the fraction places the drop along the pin.
# Supplies join at the cell's edges: VDD on the left, VSS on the right.
set west [expr {[left XCIP] - 1.6}]
set east [expr {[right XCIN] + 1.6}]

# load and switch
route MODEB 5.6 {XMSW:MODEB.top 0.5 XMSW:MODEB.bottom 0.5 XMIP:MODEB 1 XMIN:MODEB 1}
set track(MODE) [route MODE 6.4 {XMIP:MODE.top 0.5 XMIN:MODE.top 0.5}]
set track(VDD) [route VDD 8.0 [list XLOAD:VDD 0.02 XMIP:VDD 0 XMSW:body 0.5 XRLU:VDD 0.5 XCFL1:VDD 0.05 XCFL2:VDD 0.05 XCFL3:VDD 0.05 XCFL4:VDD 0.05 @$west -]]
set track(ILD) [route ILD 7.2 {XLOAD:ILD 0.5 XLOAD:ILD.top 0.3 XRFL:ILD 0.5}]
route HB 8.8 {XLOAD:HB 0.7 XMSW:HB 0.5}
set track(IFI) [route IFI 9.6 {XM3:IFI 0.5 XMSW:IFI 0.5 XLOAD:IFI 0.9 XRLU:IFI 0.5 XRLD:IFI 0.5 XRF:IFI 0.5}]
set track(VSS) [route VSS 10.4 [list XMIN:VSS 0 XRLD:VSS 0.5 @$east -]]
set track(IF) [route IF 11.2 {XRF:IF 0.5}]
set track(VB) [route VB 12.0 {XRB1:VB 0.5 XRB2:VB 0.5}]
route PG 12.0 {XLOAD:PG.top 0.98 XRFL:PG 0.5 XCFL1:PG.bottom 1 XCFL2:PG.bottom 1 XCFL3:PG.bottom 1 XCFL4:PG.bottom 1}

# core
set ysplit [expr {[bottom XM12] - 0.8}]
set track(VCAS) [route VCAS [expr {[bottom XM3] - 1}] {XM3:VCAS.top 1 XM3:VCAS.bottom 1}]
route SUM $ysplit {XM12:SUM 0.5 XM3:SUM 0.5}
route VSS [expr {$ysplit - 0.8}] [list XM12:VSS 0.3 XM12:VSS 0.7 @$east 10.4]
set yg [expr {$ycap - 1.6}]
set track(G1) [route G1 $yg {XM12:G1.top 0 XM12:G1.bottom 0 XRB1:G1 1 XCRF1:G1 0.4 XCLO1:G1 1}]
set track(G2) [route G2 $yg {XM12:G2.top 1 XM12:G2.bottom 1 XRB2:G2 0 XCRF2:G2 0.6 XCLO2:G2 0}]
balance G1 G2
set track(RF) [route RF [expr {$yg - 0.8}] {XCRF1:RF 0.9 XCRF2:RF 0.1}]
set track(LOP) [route LOP $yg {XCIP:LOP 0.5}]
set track(LON) [route LON $yg {XCIN:LON 0.5}]

# driver
set ychannel [top XCIP]
# Each drive track lies next to the gate track in phase with it, so their coupling adds no Miller load:
# GN, LDN, LDP, GP from below.
route GN [expr {$ychannel + 1.5}] {XMN1:GN.top 0 XMN1:GN.bottom 0 XMN2:GN.top 1 XMN2:GN.bottom 1 XRGN:GN 0.5 XCIN:GN 0.1}
set track(LDN) [route LDN [expr {$ychannel + 2.3}] {XMP2:LDN 0.3 XMP1:LDN 0.7 XRDN:LDN 0.5 XCLO2:LDN 0.3}]
set track(LDP) [route LDP [expr {$ychannel + 3.1}] {XMN1:LDP 0.3 XMN2:LDP 0.7 XRDP:LDP 0.5 XCLO1:LDP 0.7}]
route GP [expr {$ychannel + 3.9}] {XMP2:GP.top 0 XMP2:GP.bottom 0 XMP1:GP.top 1 XMP1:GP.bottom 1 XRGP:GP 0.5 XCIP:GP 0.9}
even LDP LDN
even GP GN
route SRC [expr {[top XMN1] + 0.8}] {XMP2:SRC 0.7 XMN1:SRC 0.7 XMN2:SRC 0.3 XMP1:SRC 0.3 XMTAIL1:SRC 0.9 XMTAIL2:SRC 0.1}
set track(VTAIL) [route VTAIL [expr {[top XMTAIL1] + 0.9}] {XMTAIL1:VTAIL.top 0.7 XMTAIL2:VTAIL.top 0.3 XMCOPY:VTAIL.top 0.5}]
route VSS [expr {[top XMTAIL1] + 1.7}] [list XMTAIL1:VSS 0.5 XMTAIL2:VSS 0.5 XMCOPY:VSS 0 XRS:VSS 0.5 @$east 10.4]
route REPS [expr {[top XMTAIL1] + 2.5}] {XMREP:REPS 0 XRS:REPS 0.5}
route PBIAS [expr {[top XMTAIL1] + 3.3}] {XMCOPY:PBIAS 1 XMPDC:PBIAS 0 XMPDC:PBIAS.top 0}
route VBI [expr {[top XMTAIL1] + 4.1}] {XMREP:VBI 1 XMREP:VBI.bottom 0.5 XMPDC:VBI 1 XRGP:VBI 0.5 XRGN:VBI 0.5}
route VDD [expr {[top XRDP] + 0.8}] [list XMPDC:VDD 0.5 XMPDC:body 0.5 XRDP:VDD 0.5 XRDN:VDD 0.5 @$west 8.0]

# PORTS
set index 0
foreach net {VDD VSS LOP LON RF MODE IF VTAIL ILD VCAS VB IFI LDP LDN G1 G2} { portlabel $net $track($net) [incr index] }
check
foreach net {G1 G2 LDP LDN GP GN} { puts "WIRE $net [area $net]" }
puts "CELL [left XCIP] [right XCIN]"

# OUTPUT
select top cell
writeall force mixer_core
gds write mixer_core
quit -noprompt
