# ----------------------------------------------------------------------------
# discriminator.tcl    layout of the discriminator
# ----------------------------------------------------------------------------
# Run in build/layout/discriminator by Magic with the kit's magicrc. Device
# sizes and nets are read from the bare netlist; this file gives placement
# and wires. Lengths in the tables are in um.

set root [file normalize [file join [file dirname [info script]] ..]]
set netlist $root/build/cells/bare/discriminator.spice

# a discriminator.mag left by an earlier run would be loaded and drawn over
file delete -force discriminator.mag
units internal
snap internal
drc off
load discriminator

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Rows from the bottom (aout's edge) to the top (dout's edge). An item is
# DEVICE (all its fingers), DEVICE:N (a unit of N of its fingers; DEVICE:Ns
# with sources in the outer columns) or dummy:DEVICE:N (N fingers of
# DEVICE's size, every terminal on its body); a trailing ! turns an item
# against its row. Items abut unless a gap +UM stands between them. A flipped row has its
# gates at the bottom. Each row has a channel of metal3 tracks on either
# side: `gate` for the gate nets, `sd` for drains, sources and bodies.

set rows {
    {name input  flip 1  x 10.06
     items {dummy:XMP2:2 XMP2:4s XMP3:4s XMP3:4s XMP2:4s dummy:XMP2:2 +5
            XMP4:4s +3 XMP1 +3 XMP0 +3 XMC1}
     gate {aout vth pb}
     sd   {n1 tail x y pb vdd}}
    {name mirror flip 0  x 0.0
     items {dummy:XMN2:1 XMN2:2s XMN3:2s +1 XMN4! +1 XMN3:2s XMN2:2s dummy:XMN2:1}
     sd   {n1 vss x sub}
     gate {n1 y vss sub}}
    {name output flip 1  x 0.0
     items {XMN0 XMN1 +3 XMN6 XMN5 +3 XMN9 XMN7 +5
            XMN10 +1 XMN11 +1 XMN12 +5 XMP10 +1 XMP11 +1 XMP12}
     gate {ib ihyst vdd y hon hoff}
     sd   {n1 pb hd hs ib ihyst hon hoff sub vss vdd dout}}
}

# Vertical metal4 spines: x and width. A spine joins its net's tracks and,
# for a port, runs on to its pad at the block's edge.
set spines {
    ihyst {x 1.5   w 0.6}
    ib    {x 4.5   w 0.6}
    vth   {x 8.5   w 0.6}
    n1    {x 21.5  w 0.6}
    aout  {x 26.92 w 0.6}
    x     {x 26.92 w 0.6}
    hon   {x 45.0  w 0.6}
    y     {x 46.5  w 0.6}
    hoff  {x 56.0  w 0.6}
    dout  {x 65.0  w 1.0}
    vdd   {x 70.0  w 2.0}
    pb    {x 77.4  w 0.6}
    vss   {x 80.0  w 2.0}
    sub   {x 87.0  w 2.0}
}

# Ports in the schematic's order: edge and pad width (pads are 2 um high)
set ports {
    aout  {edge bottom w 2.0}
    vth   {edge top    w 2.0}
    ihyst {edge top    w 2.0}
    dout  {edge top    w 2.0}
    vdd   {edge top    w 6.0}
    vss   {edge top    w 6.0}
    ib    {edge top    w 2.0}
    sub   {edge top    w 6.0}
}

# Track widths; every other net is 0.4 um
set wide {vdd 1.0 vss 1.0 sub 1.0 dout 0.6 tail 0.6}
set space 0.4

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

proc um {value} {return [expr {int(round($value * 200.0))}]}

proc spice_um {text} {
    regexp {^([-+0-9.e]+)([a-z]*)$} [string tolower $text] -> value unit
    return [expr {$value * [dict get {u 1.0 n 1e-3 m 1e3 "" 1e6} $unit]}]
}

set devices [dict create]
set f [open $netlist]
foreach line [split [read $f] \n] {
    set words [regexp -all -inline {\S+} $line]
    if {![string match X* [lindex $words 0]]} continue
    lassign $words name d g s b model
    set params [dict create ng 1]
    foreach word [lrange $words 6 end] {
        lassign [split $word =] key value
        dict set params $key $value
    }
    dict set devices $name [dict create model $model nets [list $d $g $s $b] \
        fw [expr {[spice_um [dict get $params w]] / [dict get $params ng]}] \
        l [spice_um [dict get $params l]] ng [dict get $params ng]]
}
close $f

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------
# Each device cell is made once by the kit's generator; its bounding box,
# drain and source columns and gate contacts are read back from its file.
# The guard ring's pSD is widened for 3.3 V devices (pSD.i1, pSD.j1) and the
# gate's metal2 bar kept off the columns (M2.b), as in the core.

set made [dict create]
proc device_cell {model fw l nf} {
    global made
    set key [list $model $fw $l $nf]
    if {[dict exists $made $key]} {return [dict get $made $key]}
    set cell [magic::gencell_makecell sg13g2::$model w $fw l $l nf $nf m 1 \
        guard 1 topc 1 botc 0 viagate 100 conn_gates 1 viasrc 100 viadrn 100 \
        full_metal 1 doports 1 diff_gate_space 0.3 gate_to_polycont 0.35]
    load $cell
    save $cell
    load discriminator
    set f [open $cell.mag]
    set text [read $f]
    close $f
    set columns {}
    set gates {}
    foreach {- x y name} [regexp -all -inline -line \
            {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \d+ (\S+)$} $text] {
        if {$name eq "G"} {lappend gates [list $x $y]}
        if {[regexp {^[DS]\d*$} $name]} {lappend columns $x; set cy $y}
    }
    # the generator labels a shared column once: columns from first and pitch
    set columns [lsort -integer -unique $columns]
    set pitch [expr {$nf > 1 ? [lindex $columns 1] - [lindex $columns 0] : 0}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {[lindex $columns 0] + $k * ($nf > 1 ? $pitch : \
            [lindex $columns end] - [lindex $columns 0])}]
    }
    regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $text -> x0 y0 x1 y1
    set info [dict create cell $cell bbox [list $x0 $y0 $x1 $y1] columns $xs \
        cy $cy gate [lindex [lsort -index 0 -integer $gates] 0]]
    dict set made $key $info
    return $info
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] \
        [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]
    paint $layer
}

# A contact of 0.2 um with 0.3 um pads on both metals
proc contact {via x y} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} \
        via3 {metal3 metal4}} $via]
    foreach metal $metals {rect $metal [expr {$x - 30}] [expr {$y - 30}] \
        [expr {$x + 30}] [expr {$y + 30}]}
    rect $via [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
}

proc width_of {net} {
    global wide
    return [um [expr {[dict exists $wide $net] ? [dict get $wide $net] : 0.4}]]
}

# Pins collected while placing a row: net, x, y, channel (gate or sd)
set pins {}
set fingers [dict create]
set row_height 0

# Place one item with its bounding box's lower left corner at x y; returns
# the x of its right edge.
proc place_item {entry x y flip} {
    global devices pins row_height
    # an item flipped against its row takes its gate to the other channel
    set turned [regexp {^(.*)!$} $entry -> entry]
    set flip [expr {$flip ^ $turned}]
    set sd [expr {$turned ? "gate" : "sd"}]
    set gate [expr {$turned ? "sd" : "gate"}]
    set dummy [regexp {^dummy:(\w+):(\d+)$} $entry -> device nf]
    set outer [expr {!$dummy && [regexp {^(\w+):(\d+)s$} $entry -> device nf]}]
    if {!$dummy && !$outer} {lassign [split $entry :] device nf}
    if {![dict exists $devices $device]} {error "no device $device in the netlist"}
    set d [dict get $devices $device]
    if {$nf eq ""} {set nf [dict get $d ng]}
    if {!$dummy} {dict incr ::fingers $device $nf}
    lassign [dict get $d nets] dn gn sn bn
    if {$dummy} {lassign [list $bn $bn $bn] dn gn sn}
    if {$outer} {lassign [list $sn $dn] dn sn}
    set info [device_cell [dict get $d model] [format %.3f [dict get $d fw]] \
        [format %.3f [dict get $d l]] $nf]
    lassign [dict get $info bbox] bx0 by0 bx1 by1
    set row_height [expr {max($row_height, $by1 - $by0)}]
    box values $x $y $x $y
    if {$flip} {getcell [dict get $info cell] v} else {getcell [dict get $info cell]}
    identify [string map {: _} $entry]_$x
    # cell coordinates to the block's
    set tx [expr {$x - $bx0}]
    set ty [expr {$flip ? $y + $by1 : $y - $by0}]
    set sy [expr {$flip ? -1 : 1}]
    set cy [expr {$ty + $sy * [dict get $info cy]}]
    set k 0
    foreach cx [dict get $info columns] {
        lappend pins [list [expr {$k % 2 == 0 ? $dn : $sn}] [expr {$tx + $cx}] $cy $sd]
        incr k
    }
    lassign [dict get $info gate] gx gy
    set gy [expr {$ty + $sy * $gy}]
    if {$dummy} {
        # gate bar tied to the first column, flush with the bar's far edge
        set cx [expr {$tx + [lindex [dict get $info columns] 0]}]
        rect metal2 [expr {$cx - 20}] $cy [expr {$cx + 60}] [expr {$gy + $sy * 29}]
    } else {
        lappend pins [list $gn [expr {$tx + $gx}] $gy $gate]
    }
    # body: the guard ring's corner on the drain and source side
    set ry [expr {$flip ? $y + $by1 - $by0 : $y}]
    contact via1 $x $ry
    lappend pins [list $bn $x $ry $sd]
    return [expr {$x + $bx1 - $bx0}]
}

# ----------------------------------------------------------------------------
# Rows and channels
# ----------------------------------------------------------------------------
# A channel's tracks are stacked upwards from y0. Every pin rises on metal2
# to its net's track with a via2.

proc channel {nets y0} {
    global space
    set ys [dict create]
    set y $y0
    foreach net $nets {
        set w [width_of $net]
        dict set ys $net [expr {$y + $w / 2}]
        set y [expr {$y + $w + [um $space]}]
    }
    return [list $ys $y]
}

# track x ranges: net -> y -> list of x
set tracks [dict create]
set y [um 4.0]
foreach row $rows {
    set flip [dict get $row flip]
    set sides [expr {$flip ? {gate sd} : {sd gate}}]
    lassign [channel [dict get $row [lindex $sides 0]] $y] ys_below y
    set ybase [expr {$y + [um 1.5]}]
    set pins {}
    set row_height 0
    set x [um [dict get $row x]]
    foreach entry [dict get $row items] {
        if {[string index $entry 0] eq "+"} {
            set x [expr {$x + [um [string range $entry 1 end]]}]
        } else {
            set x [place_item $entry $x $ybase $flip]
        }
    }
    lassign [channel [dict get $row [lindex $sides 1]] \
        [expr {$ybase + $row_height + [um 1.5]}]] ys_above y
    set y [expr {$y + [um 1.0]}]
    puts [format "row %-7s x to %6.2f um, devices %6.2f to %6.2f um" \
        [dict get $row name] [expr {$x / 200.0}] [expr {$ybase / 200.0}] \
        [expr {($ybase + $row_height) / 200.0}]]
    set channels [dict create [lindex $sides 0] $ys_below [lindex $sides 1] $ys_above]
    foreach pin $pins {
        lassign $pin net px py kind
        set ys [dict get $channels $kind]
        if {![dict exists $ys $net]} {error "row [dict get $row name]: $net has no $kind track"}
        set ty [dict get $ys $net]
        set w [width_of $net]
        set end [expr {$ty > $py ? $ty + $w / 2 : $ty - $w / 2}]
        rect metal2 [expr {$px - 20}] $py [expr {$px + 20}] $end
        contact via2 $px $ty
        dict lappend tracks $net $ty $px
    }
}
set ytop [expr {$y + [um 2.0]}]

# ----------------------------------------------------------------------------
# Tracks, spines and ports
# ----------------------------------------------------------------------------

dict for {net points} $tracks {
    set xs_of [dict create]
    foreach {ty px} $points {dict lappend xs_of $ty $px}
    set spine [dict exists $spines $net]
    if {$spine} {
        set sx [um [dict get $spines $net x]]
        set sw [um [dict get $spines $net w]]
    }
    set tw [width_of $net]
    set lo {}
    set hi {}
    dict for {ty xs} $xs_of {
        if {$spine} {lappend xs [expr {$sx - $sw / 2}] [expr {$sx + $sw / 2}]}
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 30}] [expr {$ty - $tw / 2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 30}] [expr {$ty + $tw / 2}]
        if {$spine} {
            rect via3 [expr {$sx - $sw / 2 + 20}] [expr {$ty - $tw / 2 + 20}] \
                [expr {$sx + $sw / 2 - 20}] [expr {$ty + $tw / 2 - 20}]
        }
        lappend lo [expr {$ty - $tw / 2}]
        lappend hi [expr {$ty + $tw / 2}]
    }
    if {!$spine} {
        if {[dict size $xs_of] > 1} {error "$net has tracks in two channels and no spine"}
        continue
    }
    set y0 [tcl::mathfunc::min {*}$lo]
    set y1 [tcl::mathfunc::max {*}$hi]
    if {[dict exists $ports $net]} {
        if {[dict get $ports $net edge] eq "top"} {set y1 $ytop} else {set y0 0}
    }
    rect metal4 [expr {$sx - $sw / 2}] $y0 [expr {$sx + $sw / 2}] $y1
}

set index 0
set pads {}
foreach {net port} $ports {
    incr index
    if {![dict exists $spines $net]} {error "port $net has no spine"}
    set sx [um [dict get $spines $net x]]
    set pw [um [dict get $port w]]
    set y0 [expr {[dict get $port edge] eq "top" ? $ytop - [um 2.0] : 0}]
    rect metal4 [expr {$sx - $pw / 2}] $y0 [expr {$sx + $pw / 2}] [expr {$y0 + [um 2.0]}]
    label $net c metal4
    port make $index
    lappend pads [list $net [dict get $port edge] [expr {$sx - $pw / 2}] $y0 \
        [expr {$sx + $pw / 2}] [expr {$y0 + [um 2.0]}]]
}

# fingers drawn against the netlist's; LVS judges any difference
dict for {device d} $devices {
    set drawn [expr {[dict exists $fingers $device] ? [dict get $fingers $device] : 0}]
    if {$drawn != [dict get $d ng]} {
        puts "layout: $device drawn with $drawn of its [dict get $d ng] fingers"
    }
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# lower left corner (the first well's edge) to 0 0
select top cell
lassign [box values] bx0 by0 bx1 by1
box values $bx0 $by0 $bx1 $by1
select area
move to 0 0
select top cell
puts [format "discriminator: %.2f um x %.2f um" [expr {($bx1 - $bx0) / 200.0}] \
    [expr {($by1 - $by0) / 200.0}]]
foreach pad $pads {
    lassign $pad net edge x0 y0 x1 y1
    puts [format "port %-6s %-6s x %7.2f to %7.2f um, y %7.2f to %7.2f um" $net $edge \
        [expr {($x0 - $bx0) / 200.0}] [expr {($x1 - $bx0) / 200.0}] \
        [expr {($y0 - $by0) / 200.0}] [expr {($y1 - $by0) / 200.0}]]
}
save discriminator
gds write discriminator_magic.gds
quit -noprompt
