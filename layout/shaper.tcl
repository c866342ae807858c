# ----------------------------------------------------------------------------
# shaper.tcl    layout of the shaper: op-amp, Sallen-Key network, low-pass
# ----------------------------------------------------------------------------
# Run in build/layout/shaper by Magic with the kit's magicrc. Devices, sizes
# and nets come from the bare netlists; this file places them in rows and
# draws every wire at a computed place. Coordinates are in Magic's internal
# unit of 5 nm.

set root [file normalize [file join [file dirname [info script]] ..]]
set bare $root/build/cells/bare
set here [pwd]

# a shaper.mag left by an earlier run would be drawn over
file delete -force $here/shaper.mag
units internal
snap internal
drc off
load shaper

proc um {value} {return [expr {int(round($value * 200.0))}]}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
# Flat devices of the shaper: xopamp.XM1 -> model, nets, sizes in um. Inner
# nets of an instance are named instance_net (xopamp_tail).

proc si {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$} $text -> v s]} {
        error "not a number: $text"
    }
    set scale {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    return [expr {$v * [dict get $scale [string tolower $s]]}]
}

set cells [dict create]
foreach file [list $bare/opamp.spice $bare/shaper.spice] {
    set f [open $file]
    set lines [split [read $f] \n]
    close $f
    set cell ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        set head [string tolower [lindex $words 0]]
        if {$head eq "" || [string index $head 0] eq "*"} continue
        if {[string index $head 0] eq "+"} {error "$file: continuation lines are not read"}
        if {$head eq ".subckt"} {
            set cell [lindex $words 1]
            dict set cells $cell ports [lrange $words 2 end]
            dict set cells $cell lines {}
        } elseif {$head eq ".ends"} {
            set cell ""
        } elseif {$cell ne "" && [string index $head 0] eq "x"} {
            dict with cells $cell {lappend lines $words}
        }
    }
}

set devices [dict create]
foreach words [dict get $cells shaper lines] {
    set instance [lindex $words 0]
    set child [lindex $words end]
    set map [dict create]
    foreach port [dict get $cells $child ports] net [lrange $words 1 end-1] {
        dict set map $port $net
    }
    foreach line [dict get $cells $child lines] {
        set nets {}
        set sizes [dict create]
        foreach word [lrange $line 1 end] {
            if {[string first = $word] > 0} {
                lassign [split $word =] key value
                set key [string tolower $key]
                # w and l in um
                dict set sizes $key [expr {[si $value] * ($key in {w l} ? 1e6 : 1)}]
            } else {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        set flat {}
        foreach net [lrange $nets 0 end-1] {
            lappend flat [expr {[dict exists $map $net] ? [dict get $map $net] : "${instance}_$net"}]
        }
        dict set devices $instance.[lindex $line 0] \
            [dict create model $model nets $flat sizes $sizes]
    }
}

proc device {name} {
    if {![dict exists $::devices $name]} {error "no device $name in the netlists"}
    return [dict get $::devices $name]
}

# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------
# Each cell is made once by the kit's generator and saved; its labels and
# fixed bounding box are read back from the saved file.

set kit [dict create]

proc kit_cell {generator args} {
    global kit here
    if {[dict exists $kit [list $generator {*}$args]]} {
        return [dict get $kit [list $generator {*}$args]]
    }
    set cell [magic::gencell_makecell sg13g2::$generator {*}$args]
    load $cell
    save $here/$cell
    load shaper
    set f [open $here/$cell.mag]
    set text [read $f]
    close $f
    set scale [expr {[regexp {magscale 1 2} $text] ? 1 : 2}]
    set labels [dict create]
    foreach line [split $text \n] {
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> x0 y0 x1 y1 name]} {
            dict lappend labels $name [list [expr {$scale * ($x0 + $x1) / 2}] \
                [expr {$scale * ($y0 + $y1) / 2}]]
        }
        if {[regexp {^string FIXED_BBOX (.*)$} $line -> box]} {
            set bbox [lmap v $box {expr {$scale * $v}}]
        }
    }
    set info [dict create cell $cell bbox $bbox labels $labels]
    dict set kit [list $generator {*}$args] $info
    return $info
}

# An item has its origin at its lower left corner and holds its cells
# {cell x y}, its own shapes {layer x0 y0 x1 y1}, and its pins
# {net x y side layer}: side b or t is the channel that the pin's wire
# reaches, layer m2 a metal2 riser, m4 a metal4 drop.
proc new_item {info ox} {
    lassign [dict get $info bbox] x0 y0 x1 y1
    return [dict create w [expr {$x1 - $x0 + $ox}] h [expr {$y1 - $y0}] \
        cells [list [list [dict get $info cell] $ox 0]] shapes {} pins {}]
}

# a label's place in the item
proc spot {info name {ox 0}} {
    lassign [dict get $info bbox] x0 y0
    lassign [lindex [dict get $info labels $name] 0] x y
    return [list [expr {$x - $x0 + $ox}] [expr {$y - $y0}]]
}

# a via with 0.05 um of both metals around it, at a guard ring's corner
set pad_layers {via1 {metal1 metal2} via4 {metal4 metal5}}
proc pad {layer x y} {
    set shapes {}
    foreach metal [dict get $::pad_layers $layer] {
        lappend shapes [list $metal [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]]
    }
    lappend shapes [list $layer [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]]
    return $shapes
}

# ----------------------------------------------------------------------------
# Items
# ----------------------------------------------------------------------------

# MOS of nf fingers of w um, guard ring on its bulk. Drain and source
# columns alternate from the left and leave downwards, the gate bar upwards.
# A dummy's gate is tied to its first column and every terminal to its bulk.
proc mos {model w l nf nets dummy} {
    lassign $nets d g s b
    # the guard ring's pSD and the gate bar's metal2 kept clear of the gates
    # and columns (pSD.i1, pSD.j1, M2.b)
    set info [kit_cell $model w $w l $l nf $nf m 1 guard 1 topc 1 botc 0 \
        viagate 100 conn_gates 1 viasrc 100 viadrn 100 full_metal 1 doports 1 \
        diff_gate_space 0.3 gate_to_polycont 0.35]
    set it [new_item $info 0]
    # the generator labels some shared columns only once: first column and pitch
    set xs {}
    dict for {name points} [dict get $info labels] {
        if {[regexp {^[DS]\d*$} $name]} {
            foreach p $points {lappend xs [lindex $p 0]; set cy [lindex $p 1]}
        }
    }
    set xs [lsort -integer -unique $xs]
    lassign [dict get $info bbox] x0 y0
    set pitch [expr {[lindex $xs 1] - [lindex $xs 0]}]
    set gates [lsort -integer -index 0 [dict get $info labels G]]
    lassign [lindex $gates [expr {[llength $gates] / 2}]] gx gy
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {[lindex $xs 0] + $k * $pitch - $x0}]
        dict lappend it pins [list [expr {$k % 2 ? $s : $d}] $x [expr {$cy - $y0}] b m2]
    }
    if {$dummy} {
        set x [expr {[lindex $xs 0] - $x0}]
        dict lappend it shapes [list metal2 [expr {$x - 20}] [expr {$cy - $y0}] \
            [expr {$x + 60}] [expr {$gy - $y0 + 29}]]
    } else {
        dict lappend it pins [list $g [expr {$gx - $x0}] [expr {$gy - $y0}] t m2]
    }
    dict lappend it shapes {*}[pad via1 0 0]
    dict lappend it pins [list $b 0 0 b m2]
    return $it
}

# Resistors in one array of equal segments, each a chain of an even count
# so that both ends lie at the bottom; segments 2k and 2k+1 meet at the top.
# Dummy segments at the ends are shorted to the bulk.
proc resistors {model w seg chains dummies bulk} {
    set count [expr {2 * $dummies}]
    foreach chain $chains {incr count [lindex $chain 2]}
    set info [kit_cell $model w $w l $seg nx $count m 1 bar 0 guard 1 doports 1]
    set it [new_item $info 0]
    set k $dummies
    foreach chain $chains {
        lassign $chain a b n
        dict lappend it pins [list $a {*}[spot $info R2_$k] b m2]
        for {set j 0} {$j < $n - 1} {incr j} {
            set end [expr {$j % 2 ? "R2" : "R1"}]
            lassign [spot $info ${end}_[expr {$k + $j}]] xa y
            lassign [spot $info ${end}_[expr {$k + $j + 1}]] xb
            dict lappend it shapes [list metal2 [expr {$xa - 20}] [expr {$y - 30}] \
                [expr {$xb + 20}] [expr {$y + 30}]]
        }
        incr k $n
        dict lappend it pins [list $b {*}[spot $info R2_[expr {$k - 1}]] b m2]
    }
    for {set k 0} {$k < $count} {incr k} {
        if {$k >= $dummies && $k < $count - $dummies} continue
        lassign [spot $info R2_$k] x y0
        lassign [spot $info R1_$k] x y1
        dict lappend it shapes [list metal2 [expr {$x - 30}] $y0 [expr {$x + 30}] $y1]
        dict lappend it pins [list $bulk $x $y0 b m2]
    }
    dict lappend it shapes {*}[pad via1 0 0]
    dict lappend it pins [list $bulk 0 0 b m2]
    return $it
}

# MIM capacitor. The top plate leaves on a TopMetal1 tab to a stack down to
# metal4 on the left, the bottom plate on a metal5 tab to a via4 on the
# right; both drop on metal4 beside the plate.
proc capacitor {w l top bottom} {
    set info [kit_cell cap_cmim w $w l $l]
    set room [um 4.0]
    set it [new_item $info $room]
    set right [dict get $it w]
    set y [expr {[dict get $it h] - 300}]
    set sx [expr {$room - 600}]
    set tx [expr {$sx + 280}]
    dict lappend it shapes \
        [list metal6 0 [expr {$y - 200}] [expr {$room + 200}] [expr {$y + 200}]] \
        [list metal6 [expr {$sx - 180}] [expr {$y - 180}] [expr {$sx + 180}] [expr {$y + 180}]] \
        [list via5 [expr {$sx - 62}] [expr {$y - 62}] [expr {$sx + 62}] [expr {$y + 62}]] \
        [list metal5 [expr {$sx - 100}] [expr {$y - 100}] [expr {$sx + 360}] [expr {$y + 100}]] \
        [list via4 [expr {$tx - 20}] [expr {$y - 20}] [expr {$tx + 20}] [expr {$y + 20}]] \
        [list metal4 [expr {$tx - 60}] [expr {$y - 40}] [expr {$tx + 60}] [expr {$y + 40}]] \
        [list metal5 [expr {$right - 20}] [expr {$y - 60}] [expr {$right + 200}] [expr {$y + 60}]]
    dict lappend it shapes {*}[pad via4 [expr {$right + 140}] $y]
    dict set it w [expr {$right + 240}]
    dict lappend it pins [list $top $tx $y b m4] [list $bottom [expr {$right + 140}] $y b m4]
    return $it
}

# ----------------------------------------------------------------------------
# Entries
# ----------------------------------------------------------------------------
# An entry is a device, NAME/k (unit k of a device split in `units`),
# dummy:NAME (a unit of NAME with every terminal on its bulk), res:A+B
# (resistors in one array, with a dummy segment at each end when there are
# two) or cap:NAME. Units and dummies abut; other items stand 3 um apart.

set units {xopamp.XM1 6 xopamp.XM2 6 xopamp.XM3 2 xopamp.XM4 2}

proc unit_of {name} {
    set d [device $name]
    set ng [expr {int(round([dict get $d sizes ng]))}]
    set n [expr {[dict exists $::units $name] ? [dict get $::units $name] : 1}]
    if {$ng % $n} {error "$name: $ng fingers do not split into $n units"}
    set fw [format %.3f [expr {[dict get $d sizes w] / $ng}]]
    return [list [dict get $d model] $fw [format %.3f [dict get $d sizes l]] \
        [expr {$ng / $n}] [dict get $d nets]]
}

# Segments of at most 30 um in an even count, on the 5 nm grid
proc chain_of {name} {
    set d [device $name]
    set l [dict get $d sizes l]
    set n [expr {2 * int(ceil($l / 60.0 - 1e-9))}]
    set seg [format %.3f [expr {round($l / $n / 0.005) * 0.005}]]
    return [list [dict get $d model] [format %.3f [dict get $d sizes w]] $seg \
        [list {*}[lrange [dict get $d nets] 0 1] $n] [lindex [dict get $d nets] 2]]
}

proc items_of {entry} {
    if {[regexp {^dummy:(.*)$} $entry -> name]} {
        lassign [unit_of $name] model w l nf nets
        set b [lindex $nets 3]
        return [list [mos $model $w $l $nf [list $b $b $b $b] 1]]
    }
    if {[regexp {^cap:(.*)$} $entry -> name]} {
        set d [device $name]
        return [list [capacitor [format %.3f [dict get $d sizes w]] \
            [format %.3f [dict get $d sizes l]] {*}[dict get $d nets]]]
    }
    if {[regexp {^res:(.*)$} $entry -> names]} {
        # one array if every segment is alike, else an array for each
        set names [split $names +]
        set dummies [expr {[llength $names] > 1}]
        set keys {}
        foreach name $names {
            lassign [chain_of $name] model w seg chain bulk
            lappend keys [list $model $w $seg $bulk]
            lappend chains $chain
        }
        if {[llength [lsort -unique $keys]] == 1} {
            return [list [resistors {*}[lrange [lindex $keys 0] 0 2] $chains $dummies $bulk]]
        }
        set items {}
        foreach key $keys chain $chains {
            lappend items [resistors {*}[lrange $key 0 2] [list $chain] $dummies [lindex $key 3]]
        }
        return $items
    }
    lassign [split $entry /] name
    lassign [unit_of $name] model w l nf nets
    return [list [mos $model $w $l $nf $nets 0]]
}

# ----------------------------------------------------------------------------
# Rows, from the bottom
# ----------------------------------------------------------------------------
# The mirror load and the network share the bottom row, the network next to
# the trunks, so that pz, inp and inn stay short; the input pair sits above
# its mirror, the second stage above the pair, and the capacitors of the
# bias filter, the low-pass and the compensation fill the top.

# dummy, then A B B A groups of units, then dummy
proc abba {a b} {
    set row [list dummy:$a]
    for {set k 0} {$k < [dict get $::units $a]} {incr k 2} {
        lappend row $a/$k $b/$k $b/[expr {$k + 1}] $a/[expr {$k + 1}]
    }
    lappend row dummy:$a
}

set rows [list \
    [list {*}[abba xopamp.XM3 xopamp.XM4] xopamp.XM6 xopamp.XMB1 xopamp.XMB2 \
        res:xnetwork.XRs1+xnetwork.XRs2 res:xnetwork.XRf1 res:xnetwork.XRf2 \
        cap:xnetwork.XCs2 cap:xnetwork.XCs1 cap:xnetwork.XCf] \
    [abba xopamp.XM1 xopamp.XM2] \
    [list xopamp.XM5 xopamp.XM7 xopamp.XMB3] \
    [list cap:xopamp.XCB cap:xfilter.XClp res:xfilter.XRlp cap:xopamp.XCC \
        res:xopamp.XRZ res:xopamp.XRB]]

# every device of the netlists has a place
set named {}
foreach row $rows {
    foreach entry $row {
        regexp {^(?:dummy:|cap:|res:)?([^/]*)} $entry -> names
        lappend named {*}[split $names +]
    }
}
foreach name [dict keys $devices] {
    if {$name ni $named} {error "$name has no place in the rows"}
}

set left [um 2.0]
set gap [um 3.0]
set placed {}
foreach row $rows {
    set x $left
    set list {}
    set abut 0
    foreach entry $row {
        set unit [regexp {^dummy:|/} $entry]
        foreach it [items_of $entry] {
            if {[llength $list] && !($unit && $abut)} {incr x $gap}
            lappend list [list $it $x]
            incr x [dict get $it w]
            set abut $unit
        }
    }
    lappend placed $list
}

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------
# Below each row runs a channel of metal3 tracks: first those of the gates
# of the row beneath, then those of the row's own drains, sources, ends and
# drops, so that risers from above and below never share a height. Nets
# of the signal path keep wider gaps.

set quiet {pz inp inn fb out aout xnetwork_n1 xopamp_x xopamp_xd}
set supply {vdd vss}

proc track_width {net} {return [expr {$net in $::supply ? [um 0.6] : [um 0.3]}]}

proc side_nets {list side} {
    set nets {}
    foreach placed $list {
        foreach pin [dict get [lindex $placed 0] pins] {
            lassign $pin net x y s
            if {$s eq $side && $net ni $nets} {lappend nets $net}
        }
    }
    return $nets
}

set tracks {}
set y [um 4.0]
set rowbase {}
set top 0
set right 0
for {set r 0} {$r < [llength $placed]} {incr r} {
    set list [lindex $placed $r]
    set groups [list t [expr {$r ? [side_nets [lindex $placed $r-1] t] : {}}] \
        b [side_nets $list b]]
    set previous ""
    foreach {side nets} $groups {
        foreach net $nets {
            set space [expr {$previous in $quiet || $net in $quiet ? [um 0.8] : [um 0.4]}]
            if {$previous ne ""} {incr y $space}
            set w [track_width $net]
            dict set tracks [list $r $side $net] [list [expr {$y + $w / 2}] $w]
            incr y $w
            set previous $net
        }
    }
    incr y [um 1.0]
    lappend rowbase $y
    set height 0
    foreach p $list {
        set height [expr {max($height, [dict get [lindex $p 0] h])}]
        set right [expr {max($right, [lindex $p 1] + [dict get [lindex $p 0] w])}]
    }
    puts [format "row %d from %.2f to %.2f um, %.2f um wide" $r [expr {$y / 200.0}] \
        [expr {($y + $height) / 200.0}] [expr {([lindex $list end 1] + \
        [dict get [lindex $list end 0] w]) / 200.0}]]
    set y [expr {$y + $height + [um 1.0]}]
}
set top [expr {$y + [um 2.0]}]

# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------
# Nets that join channels, and pins, run on metal4 trunks right of the rows,
# from left to right in this order. Narrow vss trunks screen the op-amp's
# inputs and high-impedance nodes from each other.

set trunk_order {
    vdd 6.0  xopamp_pbf 0.6  xopamp_pb 0.6  ib_shp 2.4  xopamp_tail 0.6
    vss 0.6  xopamp_xd 0.6  xopamp_x 0.6  vss 0.6  inp 0.6  vref 2.4  pz 2.4
    vss 0.6  inn 0.6  vss 0.6  fb 2.4  out 2.4  aout 2.4  vss 6.0
}
set pins_bottom {pz vref vdd vss}
set pins_top {aout out fb ib_shp}
set ports {pz aout vref vdd vss ib_shp out fb}

set count [dict create]
dict for {key value} $tracks {dict incr count [lindex $key 2]}
set trunks {}
set x [expr {$right + [um 3.0]}]
foreach {net width} $trunk_order {
    if {!([dict exists $count $net] && ([dict get $count $net] > 1 || $net in $ports))} continue
    set w [um $width]
    lappend trunks [list $net [expr {$x + $w / 2}] $w]
    set x [expr {$x + $w + [um 0.6]}]
}
dict for {net n} $count {
    if {($n > 1 || $net in $ports) && [lsearch -index 0 $trunks $net] < 0} {
        error "$net joins channels but has no trunk"
    }
}
foreach port $ports {
    if {[lsearch -index 0 $trunks $port] < 0} {error "port $port has no route"}
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

proc paint_rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

set serial 0
set extent [dict create]
for {set r 0} {$r < [llength $placed]} {incr r} {
    set base [lindex $rowbase $r]
    foreach p [lindex $placed $r] {
        lassign $p it x
        foreach c [dict get $it cells] {
            lassign $c cell ox oy
            box values [expr {$x + $ox}] [expr {$base + $oy}] [expr {$x + $ox}] [expr {$base + $oy}]
            getcell $cell
            identify item[incr serial]
        }
        foreach s [dict get $it shapes] {
            lassign $s layer x0 y0 x1 y1
            paint_rect $layer [expr {$x + $x0}] [expr {$base + $y0}] [expr {$x + $x1}] [expr {$base + $y1}]
        }
        # risers and drops to the channel below (b) or above (t)
        foreach pin [dict get $it pins] {
            lassign $pin net px py side layer
            set px [expr {$x + $px}]
            set py [expr {$base + $py}]
            set key [list [expr {$side eq "b" ? $r : $r + 1}] $side $net]
            lassign [dict get $tracks $key] ty tw
            set far [expr {$side eq "b" ? $ty - $tw / 2 : $ty + $tw / 2}]
            if {$layer eq "m2"} {
                paint_rect metal2 [expr {$px - 20}] $py [expr {$px + 20}] $far
                paint_rect via2 [expr {$px - 20}] [expr {$ty - $tw / 2 + 10}] \
                    [expr {$px + 20}] [expr {$ty + $tw / 2 - 10}]
            } else {
                paint_rect metal4 [expr {$px - 30}] $py [expr {$px + 30}] $far
                paint_rect via3 [expr {$px - 20}] [expr {$ty - $tw / 2 + 10}] \
                    [expr {$px + 20}] [expr {$ty + $tw / 2 - 10}]
            }
            if {[dict exists $extent $key]} {
                lassign [dict get $extent $key] lo hi
                dict set extent $key [list [expr {min($lo, $px)}] [expr {max($hi, $px)}]]
            } else {
                dict set extent $key [list $px $px]
            }
        }
    }
}

# tracks, out to the net's farthest trunk, with a via3 at each of its trunks
set span [dict create]
dict for {key where} $tracks {
    lassign $where ty tw
    set net [lindex $key 2]
    lassign [dict get $extent $key] lo hi
    set lo [expr {$lo - 60}]
    set hi [expr {$hi + 60}]
    foreach t $trunks {
        lassign $t tnet tx w
        if {$tnet ne $net} continue
        set hi [expr {max($hi, $tx + $w / 2)}]
        paint_rect via3 [expr {$tx - $w / 2 + 10}] [expr {$ty - $tw / 2 + 10}] \
            [expr {$tx + $w / 2 - 10}] [expr {$ty + $tw / 2 - 10}]
        dict lappend span $net [expr {$ty - $tw / 2}] [expr {$ty + $tw / 2}]
    }
    paint_rect metal3 $lo [expr {$ty - $tw / 2}] $hi [expr {$ty + $tw / 2}]
}

# trunks, and the ports at their ends: metal4 pads at the bottom and top edges
set index 0
set pad_of [dict create]
foreach t $trunks {
    lassign $t net tx w
    set ys [dict get $span $net]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 40}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 40}]
    if {$net in $pins_bottom} {set y0 0}
    if {$net in $pins_top} {set y1 $top}
    paint_rect metal4 [expr {$tx - $w / 2}] $y0 [expr {$tx + $w / 2}] $y1
    if {[dict exists $pad_of $net]} continue
    if {$net in $supply && $w < [um 5.0]} continue
    set h [expr {$net in $supply ? [um 3.0] : [um 2.4]}]
    dict set pad_of $net [expr {$net in $pins_bottom ? \
        [list [expr {$tx - $w / 2}] 0 [expr {$tx + $w / 2}] $h] : \
        [list [expr {$tx - $w / 2}] [expr {$top - $h}] [expr {$tx + $w / 2}] $top]}]
}
foreach port $ports {
    box values {*}[dict get $pad_of $port]
    label $port c metal4
    port make [incr index]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# lower left corner to 0 0
select top cell
lassign [box values] bx0 by0 bx1 by1
if {$bx0 || $by0} {
    select area
    if {$bx0} {move w $bx0}
    if {$by0} {move s $by0}
    dict for {port where} $pad_of {
        lassign $where x0 y0 x1 y1
        dict set pad_of $port [list [expr {$x0 - $bx0}] [expr {$y0 - $by0}] \
            [expr {$x1 - $bx0}] [expr {$y1 - $by0}]]
    }
    select top cell
    lassign [box values] bx0 by0 bx1 by1
}
puts [format "shaper size: %.2f um x %.2f um, lower left at %.2f %.2f um" \
    [expr {($bx1 - $bx0) / 200.0}] [expr {($by1 - $by0) / 200.0}] \
    [expr {$bx0 / 200.0}] [expr {$by0 / 200.0}]]
foreach port $ports {
    lassign [dict get $pad_of $port] x0 y0 x1 y1
    puts [format "port %-7s %8.2f %8.2f %8.2f %8.2f um" $port [expr {$x0 / 200.0}] \
        [expr {$y0 / 200.0}] [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]]
}
save shaper
gds write shaper_magic.gds
quit -noprompt
