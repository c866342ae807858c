# ----------------------------------------------------------------------------
# core.tcl    layout of the core: csa, conveyor, pz network
# ----------------------------------------------------------------------------
# Run from build/layout in Magic with the kit's magicrc. Devices, sizes and
# nets are read from the bare netlists; this file gives their placement.
# Every coordinate below is in Magic's internal unit of 5 nm.

set root    [file normalize [file join [file dirname [info script]] ..]]
set netdir  $root/build/cells/bare
set scratch [pwd]

# a core.mag left by an earlier run would be loaded and drawn over
file delete -force $scratch/core.mag
units internal
snap internal
drc off
load core

# ----------------------------------------------------------------------------
# Placement table
# ----------------------------------------------------------------------------
# A row lists its items from left to right. An item is a device name, a unit
# NAME#k of a device split in `split`, dummy:MODEL:W:L:NF (a device tied to
# its bulk), cap:NAME, res:NAME or array:pz. Rows are stacked upwards; each
# has a routing channel above it (below for `down`), and nets that leave a
# row run to vertical spines on the right.

# Finger width and unit count of devices drawn other than one unit of the
# netlist's fingers. Parallel fingers merge in LVS, so only the total width
# and the length must agree.
set split {
    xcsa.XMsink    {fw 20 units 5}
    xcsa.XMcn      {fw 10 units 2}
    xcsa.XMpl      {fw 10 units 2}
    xcsa.XMcl      {fw 10 units 1}
    xcsa.XMpc      {fw 10 units 1}
    xcsa.XMof      {fw 10 units 1}
    xconveyor.XMs    {fw 20 units 1}
    xconveyor.XMrl2  {fw 10 units 1}
    xconveyor.XMo2   {fw 2 units 10}
    xconveyor.XMbpz  {fw 2 units 10}
    xconveyor.XMpq2  {fw 10 units 1}
    xconveyor.XMnq1  {fw 10 units 1}
    xconveyor.XMdl2  {fw 10 units 1}
}

# Resistors: series segments, and dummy segments at each end.
set segments {
    xcsa.XRdeg        {n 2 dummies 0}
    xcsa.XRb1         {n 4 dummies 0}
    xcsa.XRb2         {n 4 dummies 0}
    xcsa.XRb3         {n 4 dummies 0}
    xcsa.XRcn         {n 2 dummies 0}
    xcsa.XRcp         {n 2 dummies 0}
    xcsa.XRf1         {n 2 dummies 0}
    xcsa.XRf2         {n 8 dummies 0}
    xconveyor.XR      {n 14 dummies 1}
    xconveyor.XRt     {n 16 dummies 0}
    xconveyor.XRtl    {n 16 dummies 0}
    xnetwork.XRp      {n 4 dummies 1}
}

# In conv_p3, Mrl, whose drain is in, sits at the right end, next to the
# spines: in's track there runs nowhere beside restore_gate's, which swings
# 3 V when the restore switches and through 7 fF of wiring pulled charge out
# of in.
set rows {
    {name input_a  down 1 abut 1 items {
        dummy:sg13_hv_pmos:10:0.45:4 xcsa.XM1a xcsa.XM1b xcsa.XM1c xcsa.XM1d
        dummy:sg13_hv_pmos:10:0.45:4}}
    {name input_b  flip 1 abut 1 items {
        dummy:sg13_hv_pmos:10:0.45:4 xcsa.XM1h xcsa.XM1g xcsa.XM1f xcsa.XM1e
        dummy:sg13_hv_pmos:10:0.45:4}}
    {name sink_a   items {xcsa.XMsink#0 xcsa.XMsink#1 xcsa.XMsink#2}}
    {name sink_b   items {xcsa.XMsink#3 xcsa.XMsink#4 xcsa.XMcn#0 xcsa.XMcn#1}}
    {name csa_p    items {xcsa.XMpl#0 xcsa.XMpl#1 xcsa.XMcl xcsa.XMpc
        cap:xcsa.XCc xcsa.XMp2 xcsa.XMp1 xcsa.XMp3 xcsa.XMpcb}}
    {name csa_n    items {xcsa.XMof xcsa.XMofs xcsa.XMb1 xcsa.XMb2 xcsa.XMb3
        xcsa.XMcnb xcsa.XMnfd xconveyor.XMcd xconveyor.XMn1 xconveyor.XMf
        xconveyor.XMtlps xconveyor.XMdm1 xconveyor.XMdm2 xconveyor.XMhn
        xconveyor.XMds xconveyor.XMdl xconveyor.XMds2 xconveyor.XMdl2}}
    {name caps_b   items {cap:xcsa.XCf2 array:pz cap:xnetwork.XCp}}
    {name out_n    abut 1 items {
        dummy:sg13_hv_nmos:2:10:1 xconveyor.XMbpz#0 xconveyor.XMbpz#1
        xconveyor.XMbpz#2 xconveyor.XMbpz#3 xconveyor.XMbpz#4 xconveyor.XMbal
        xconveyor.XMbpz#5 xconveyor.XMbpz#6 xconveyor.XMbpz#7
        xconveyor.XMbpz#8 xconveyor.XMbpz#9 dummy:sg13_hv_nmos:2:10:1}}
    {name out_p    abut 1 items {
        dummy:sg13_hv_pmos:2:6:1 xconveyor.XMo2#0 xconveyor.XMo2#1
        xconveyor.XMo2#2 xconveyor.XMo2#3 xconveyor.XMo2#4 xconveyor.XMo1
        xconveyor.XMo2#5 xconveyor.XMo2#6 xconveyor.XMo2#7 xconveyor.XMo2#8
        xconveyor.XMo2#9 dummy:sg13_hv_pmos:2:6:1}}
    {name resistors items {res:xcsa.XRdeg res:xcsa.XRb1 res:xcsa.XRb2
        res:xcsa.XRb3 res:xcsa.XRcn res:xcsa.XRcp res:xcsa.XRf1 res:xcsa.XRf2
        res:xconveyor.XR res:xconveyor.XRt res:xconveyor.XRtl res:xnetwork.XRp}}
    {name conv_p1  items {xconveyor.XMs xconveyor.XMrl2 xconveyor.XMpq2
        xconveyor.XMhp}}
    {name conv_p2  items {xconveyor.XMpd xconveyor.XMlsb xconveyor.XMls
        xconveyor.XMfb xconveyor.XMq1 xconveyor.XMpq3 xconveyor.XMtail
        xconveyor.XMca xconveyor.XMcb}}
    {name conv_p3  items {xconveyor.XMgp xconveyor.XMrs
        xconveyor.XMtl xconveyor.XMtlp xconveyor.XMtail2 xconveyor.XMda
        xconveyor.XMdb xconveyor.XMrs2 xconveyor.XMnq1 xconveyor.XMnq2
        xconveyor.XMnq3 xconveyor.XMtr xconveyor.XMtps xconveyor.XMna
        xconveyor.XMnb xconveyor.XMgn xconveyor.XMtlr xconveyor.XMrl}}
    {name caps_a   items {cap:xcsa.XCvcn cap:xcsa.XCvcn2}}
    {name caps_c   items {cap:xcsa.XCvcn3 cap:xcsa.XCf1}}
    {name caps_d   items {cap:xcsa.XCf1b cap:xcsa.XCf1c}}
}

# Core pins, and inner nets that benches probe
set pins   {in fb csa_out pz vref vdd vss ib_csa ib_conv}
set probes {xconveyor.XMrs 1 xconveyor.XMds 1}

# Route widths in um; every other net is 0.3 um
set wide {vdd 1.0 vss 1.0 xcsa_fold 1.0 xcsa_sdeg 1.0 in 2.0}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

proc read_spice {file} {
    set lines {}
    set f [open $file]
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $f
    return $lines
}

proc spice_number {text} {
    set text [string tolower [string trim $text]]
    regexp {^([-+0-9.e]+)([a-z]*)} $text -> value suffix
    set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
    foreach {key factor} $scale {
        if {$suffix eq $key} {return [expr {$value * $factor}]}
    }
    return $value
}

# Subcircuits: ports and device lines
proc read_subckts {files} {
    set subckts [dict create]
    foreach file $files {
        set current ""
        foreach line [read_spice $file] {
            set words [regexp -all -inline {\S+} $line]
            set head [string tolower [lindex $words 0]]
            if {$head eq ".subckt"} {
                set current [lindex $words 1]
                dict set subckts $current ports [lrange $words 2 end]
                dict set subckts $current lines {}
            } elseif {$head eq ".ends"} {
                set current ""
            } elseif {$current ne "" && [string match x* $head]} {
                dict with subckts $current {lappend lines $words}
            }
        }
    }
    return $subckts
}

# Flat device list of the core: name -> model, nets, sizes
proc flatten_core {subckts} {
    set devices [dict create]
    set core [dict get $subckts core]
    foreach words [dict get $core lines] {
        set instance [lindex $words 0]
        set child [lindex $words end]
        set nets [lrange $words 1 end-1]
        set map [dict create]
        foreach port [dict get $subckts $child ports] net $nets {
            dict set map $port $net
        }
        foreach device [dict get $subckts $child lines] {
            set params [dict create]
            set terms {}
            set model ""
            foreach word [lrange $device 1 end] {
                if {[string first = $word] > 0} {
                    lassign [split $word =] key value
                    dict set params [string tolower $key] [spice_number $value]
                } else {
                    lappend terms $word
                }
            }
            set model [lindex $terms end]
            set local {}
            foreach net [lrange $terms 0 end-1] {
                if {[dict exists $map $net]} {
                    lappend local [dict get $map $net]
                } else {
                    lappend local ${instance}_$net
                }
            }
            dict set devices $instance.[lindex $device 0] \
                [dict create model $model nets $local params $params]
        }
    }
    return $devices
}

set subckts [read_subckts [list $netdir/csa.spice $netdir/conveyor.spice \
    $netdir/core.spice]]
set devices [flatten_core $subckts]

# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------

proc iu {um} {return [expr {int(round($um * 200.0))}]}

set measuring 0

proc rect {layer x0 y0 x1 y1} {
    if {$::measuring} return
    box values [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] \
        [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]
    paint $layer
}

# A routed shape, kept with its net for the short check
set routes {}
proc route {layer net x0 y0 x1 y1} {
    if {$::measuring} return
    rect $layer $x0 $y0 $x1 $y1
    lappend ::routes [list $layer $net $x0 $y0 $x1 $y1]
}

# A square contact of side s centred at x y
proc via {layer x y {s 40}} {
    set h [expr {$s / 2}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# A via with a pad of 0.05 um on both metals, for the end-cap rules
set via_metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} \
    via4 {metal4 metal5}}
proc pad_via {layer x y} {
    foreach metal [dict get $::via_metals $layer] {
        rect $metal [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
    }
    via $layer $x $y
}

proc net_width {net} {
    global wide
    if {[dict exists $wide $net]} {return [iu [dict get $wide $net]]}
    return [iu 0.3]
}

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------
# A device cell is made once by the kit's generator, written out, and its
# port labels and bounding box read back from the file.

set made [dict create]

proc make_cell {generator args} {
    global made scratch
    set key [list $generator {*}$args]
    if {[dict exists $made $key]} {return [dict get $made $key]}
    set cell [magic::gencell_makecell sg13g2::$generator {*}$args]
    load $cell
    save $scratch/$cell
    load core
    set info [dict create cell $cell labels {}]
    set f [open $scratch/$cell.mag]
    set text [read $f]
    close $f
    # a file without magscale is in lambda, two internal units
    set k [expr {[regexp {magscale 1 2} $text] ? 1 : 2}]
    foreach line [split $text \n] {
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} \
                $line -> x0 y0 x1 y1 name]} {
            dict lappend info labels [list $name [expr {$k * ($x0 + $x1) / 2}] \
                [expr {$k * ($y0 + $y1) / 2}]]
        }
        if {[regexp {^string FIXED_BBOX (.*)$} $line -> bbox]} {
            set scaled {}
            foreach v $bbox {lappend scaled [expr {$k * $v}]}
            dict set info bbox $scaled
        }
    }
    dict set made $key $info
    return $info
}

# Place a cell with its origin at x y; flip mirrors it about y = 0.
proc place {info x y flip name} {
    if {$::measuring} return
    lassign [dict get $info bbox] bx0 by0 bx1 by1
    if {$flip} {
        box values [expr {$x + $bx0}] [expr {$y - $by1}] \
            [expr {$x + $bx0}] [expr {$y - $by1}]
        getcell [dict get $info cell] v
    } else {
        box values [expr {$x + $bx0}] [expr {$y + $by0}] \
            [expr {$x + $bx0}] [expr {$y + $by0}]
        getcell [dict get $info cell]
    }
    identify [string map {. _ # _ : _} $name]
}

proc labels_of {info prefix} {
    set found {}
    foreach label [dict get $info labels] {
        if {[regexp "^${prefix}" [lindex $label 0]]} {lappend found $label}
    }
    return $found
}

# ----------------------------------------------------------------------------
# Items
# ----------------------------------------------------------------------------
# An item is drawn with its origin at 0 0 and reports its extent, its pins
# (net, x, y, side b or t: where the metal2 riser goes) and its drops (net,
# x, y: a metal4 point that goes straight to the channel). The row moves and
# flips it, so items are built in two steps: measure, then draw at a place.

proc mos_item {model w l nf nets flip x y name {dummy 0}} {
    lassign $nets d g s b
    # Two generator defaults are widened. The guard ring leaves pSD 0.22 um
    # from the gate ends where 3.3 V devices need 0.4 um (pSD.i1, pSD.j1),
    # and the gate's metal2 bar comes 0.105 um from the drain and source
    # columns (M2.b).
    set info [make_cell $model w $w l $l nf $nf m 1 guard 1 topc 1 botc 0 \
        viagate 100 conn_gates 1 viasrc 100 viadrn 100 full_metal 1 doports 1 \
        diff_gate_space 0.3 gate_to_polycont 0.35]
    lassign [dict get $info bbox] bx0 by0 bx1 by1
    set sy [expr {$flip ? -1 : 1}]
    place $info $x $y $flip $name
    set pins {}
    set columns {}
    # The generator labels some shared columns only once, so the nf + 1
    # columns are placed from the first label and the pitch: drain, source,
    # drain and so on from the left.
    set xs {}
    foreach label [concat [labels_of $info D] [labels_of $info S]] {
        lappend xs [lindex $label 1]
        set ly [lindex $label 2]
    }
    set xs [lsort -integer -unique $xs]
    set pitch [expr {[lindex $xs 1] - [lindex $xs 0]}]
    for {set k 0} {$k <= $nf} {incr k} {
        set lx [expr {[lindex $xs 0] + $k * $pitch}]
        set net [expr {$k % 2 == 0 ? $d : $s}]
        lappend pins [list $net [expr {$x + $lx}] [expr {$y + $sy * $ly}] b]
        lappend columns $lx $ly
    }
    if {!$dummy} {
        foreach label [labels_of $info G] {
            lassign $label text lx ly
            lappend pins [list $g [expr {$x + $lx}] [expr {$y + $sy * $ly}] t]
        }
    }
    # bulk from the guard ring's lower left corner
    set cx [expr {$x + $bx0}]
    set cy [expr {$y + $sy * $by0}]
    pad_via via1 $cx $cy
    lappend pins [list $b $cx $cy b]
    if {$dummy} {
        # gate tied to the first diffusion column, flush with the gate bar's top
        lassign $columns lx ly
        set gate [lindex [labels_of $info G] 0]
        rect metal2 [expr {$x + $lx - 20}] [expr {$y + $sy * $ly}] \
            [expr {$x + $lx + 60}] [expr {$y + $sy * ([lindex $gate 2] + 29)}]
    }
    if {$flip} {
        set out {}
        foreach pin $pins {
            lassign $pin net px py side
            lappend out [list $net $px $py [expr {$side eq "b" ? "t" : "b"}]]
        }
        set pins $out
    }
    set top [expr {$flip ? $y - $by0 : $y + $by1}]
    set bottom [expr {$flip ? $y - $by1 : $y + $by0}]
    return [dict create x0 [expr {$x + $bx0}] x1 [expr {$x + $bx1}] \
        y0 $bottom y1 $top pins $pins drops {}]
}

# Resistor segments in series; ends and dummies come out at the bottom.
proc res_item {model w l n dummies nets x y name} {
    lassign $nets a b bulk
    # with an odd count the last segment's free end lies at the top
    if {$n % 2} {error "$name: $n segments; the ends come out at the bottom only for an even count"}
    set count [expr {$n + 2 * $dummies}]
    set info [make_cell $model w $w l $l nx $count m 1 bar 0 guard 1 doports 1]
    lassign [dict get $info bbox] bx0 by0 bx1 by1
    place $info $x $y 0 $name
    set top {}
    set bottom {}
    foreach label [dict get $info labels] {
        lassign $label text lx ly
        if {[regexp {^R1_(\d+)} $text -> k]} {dict set top $k [list $lx $ly]}
        if {[regexp {^R2_(\d+)} $text -> k]} {dict set bottom $k [list $lx $ly]}
    }
    set pins {}
    set pad [iu 0.3]
    for {set k 0} {$k < $count} {incr k} {
        set active [expr {$k >= $dummies && $k < $dummies + $n}]
        lassign [dict get $top $k] tx ty
        lassign [dict get $bottom $k] ux uy
        if {!$active} {
            rect metal2 [expr {$x + $tx - $pad / 2}] [expr {$y + $uy}] \
                [expr {$x + $tx + $pad / 2}] [expr {$y + $ty}]
            lappend pins [list $bulk [expr {$x + $ux}] [expr {$y + $uy}] b]
            continue
        }
        set j [expr {$k - $dummies}]
        if {$j + 1 < $n} {
            # segment j joins j+1 at the top for even j, at the bottom for odd
            set ends [expr {$j % 2 == 0 ? $top : $bottom}]
            lassign [dict get $ends $k] x0 y0
            lassign [dict get $ends [expr {$k + 1}]] x1 y1
            rect metal2 [expr {$x + $x0}] [expr {$y + $y0 - $pad / 2}] \
                [expr {$x + $x1}] [expr {$y + $y0 + $pad / 2}]
        }
        if {$j == 0} {lappend pins [list $a [expr {$x + $ux}] [expr {$y + $uy}] b]}
        if {$j == $n - 1} {lappend pins [list $b [expr {$x + $ux}] [expr {$y + $uy}] b]}
    }
    set cx [expr {$x + $bx0}]
    set cy [expr {$y + $by0}]
    pad_via via1 $cx $cy
    lappend pins [list $bulk $cx $cy b]
    return [dict create x0 [expr {$x + $bx0}] x1 [expr {$x + $bx1}] \
        y0 [expr {$y + $by0}] y1 [expr {$y + $by1}] pins $pins drops {}]
}

# Stack from TopMetal1 down to a metal4 point at x y
proc top_stack {x y} {
    rect metal6 [expr {$x - 180}] [expr {$y - 180}] [expr {$x + 180}] [expr {$y + 180}]
    rect metal5 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 360}] [expr {$y + 100}]
    via via5 $x $y 124
    via via4 [expr {$x + 280}] $y
    rect metal4 [expr {$x + 220}] [expr {$y - 40}] [expr {$x + 340}] [expr {$y + 40}]
    return [expr {$x + 280}]
}

# One capacitor: top plate out on the left, bottom plate on the right.
proc cap_item {w l nets x y name} {
    lassign $nets top bottom
    set info [make_cell cap_cmim w $w l $l]
    lassign [dict get $info bbox] bx0 by0 bx1 by1
    place $info $x $y 0 $name
    set ty [expr {$y + $by1 - 300}]
    set left [expr {$x + $bx0}]
    set right [expr {$x + $bx1}]
    # top plate: TopMetal1 tab over a stack beside the plate
    rect metal6 [expr {$left - 800}] [expr {$ty - 200}] [expr {$left + 200}] [expr {$ty + 200}]
    set tx [top_stack [expr {$left - 600}] $ty]
    # bottom plate: metal5 tab to a via4
    rect metal5 [expr {$right - 20}] [expr {$ty - 60}] [expr {$right + 200}] [expr {$ty + 60}]
    pad_via via4 [expr {$right + 140}] $ty
    set drops [list [list $top $tx $ty] [list $bottom [expr {$right + 140}] $ty]]
    return [dict create x0 [expr {$left - 800}] x1 [expr {$right + 240}] \
        y0 [expr {$y + $by0}] y1 [expr {$y + $by1}] pins {} drops $drops]
}

# ----------------------------------------------------------------------------
# Cz and Cf array
# ----------------------------------------------------------------------------
# Five rows of seven units of 8.12 um: a ring of dummies around three rows of
# five. Cf sits in the centre, the ten Cz units around it, and the inner
# corners are dummies too, so both share one centroid. Top plates (fb) are
# joined on TopMetal1, Cz bottom plates (pz) on metal5; Cf's bottom plate
# (in) and the exits go down to metal4 in the gaps between units.

proc array_item {x y name} {
    global devices
    set info [make_cell cap_cmim w 8.12 l 8.12]
    lassign [dict get $info bbox] bx0 by0 bx1 by1
    # rows are further apart, to leave room for the exits between them
    set px [iu 10.5]
    set py [iu 12.5]
    set half $bx1
    set fb  [lindex [dict get $devices xnetwork.XCz0 nets] 0]
    set pz  [lindex [dict get $devices xnetwork.XCz0 nets] 1]
    set in  [lindex [dict get $devices xcsa.XCf nets] 1]
    set vss [lindex [dict get $devices xnetwork.XCp nets] 1]
    # d dummy, z Cz, f Cf; row 0 at the bottom
    set plan {
        {d d d d d d d}
        {d d z z z d d}
        {d z z f z z d}
        {d d z z z d d}
        {d d d d d d d}
    }
    set x0 [expr {$x + $half}]
    set y0 [expr {$y + $half}]
    set n 0
    for {set r 0} {$r < 5} {incr r} {
        for {set c 0} {$c < 7} {incr c} {
            place $info [expr {$x0 + $c * $px}] [expr {$y0 + $r * $py}] 0 ${name}_u$n
            incr n
        }
    }

    # plates joined to their like neighbours
    set tw [iu 1.8]
    set mw [iu 1.0]
    for {set r 0} {$r < 5} {incr r} {
        for {set c 0} {$c < 7} {incr c} {
            set kind [lindex $plan $r $c]
            set cx [expr {$x0 + $c * $px}]
            set cy [expr {$y0 + $r * $py}]
            foreach {dr dc} {0 1 1 0} {
                set r2 [expr {$r + $dr}]
                set c2 [expr {$c + $dc}]
                if {$r2 > 4 || $c2 > 6} continue
                set other [lindex $plan $r2 $c2]
                set ex [expr {$x0 + $c2 * $px}]
                set ey [expr {$y0 + $r2 * $py}]
                set dummies [expr {$kind eq "d" && $other eq "d"}]
                if {$dummies || ($kind ne "d" && $other ne "d")} {
                    rect metal6 [expr {$cx - $tw / 2 * $dr}] [expr {$cy - $tw / 2 * $dc}] \
                        [expr {$ex + $tw / 2 * $dr}] [expr {$ey + $tw / 2 * $dc}]
                }
                if {$dummies || ($kind eq "z" && $other eq "z")} {
                    rect metal5 [expr {$cx - $mw / 2 * $dr}] [expr {$cy - $mw / 2 * $dc}] \
                        [expr {$ex + $mw / 2 * $dr}] [expr {$ey + $mw / 2 * $dc}]
                }
            }
        }
    }

    # Exits: fb from the TopMetal1 bridge above Cf, in from Cf's bottom
    # plate in the gap below it, pz from the bottom plate two columns left.
    # The in drop rises under Cf, clear of fb's stack, because wiring
    # between in and fb adds to Cf and upsets Cz/Cf ten times more than the
    # same wiring between fb and pz.
    set gap [expr {$y0 + 2 * $py + $py / 2}]
    set plate [expr {$y0 + 2 * $py + $half - 20}]
    set cfx [expr {$x0 + 3 * $px}]
    set fbx [top_stack $cfx $gap]
    set low [expr {$y0 + $py + $py / 2}]
    set inx [expr {$cfx - [iu 3.0]}]
    rect metal5 [expr {$inx - 60}] [expr {$low - 60}] [expr {$inx + 60}] \
        [expr {$y0 + 2 * $py - $half + 20}]
    pad_via via4 $inx $low
    set pzx [expr {$x0 + 2 * $px - [iu 2.5]}]
    rect metal5 [expr {$pzx - 60}] $plate [expr {$pzx + 60}] [expr {$gap + 60}]
    pad_via via4 $pzx $gap

    # dummies: both plates to vss beside the top right unit
    set edge [expr {$x0 + 6 * $px + $half}]
    set dx [expr {$edge + [iu 2.0]}]
    set dy [expr {$y0 + 4 * $py}]
    rect metal6 [expr {$edge - $half}] [expr {$dy - $tw / 2}] [expr {$dx + 200}] [expr {$dy + $tw / 2}]
    rect metal5 [expr {$edge - 20}] [expr {$dy - 60}] $dx [expr {$dy + 60}]
    set vx [top_stack $dx $dy]
    set drops [list [list $in $inx $low] [list $fb $fbx $gap] [list $pz $pzx $gap] \
        [list $vss $vx $dy]]
    return [dict create x0 $x x1 [expr {$dx + 400}] y0 $y \
        y1 [expr {$y0 + 4 * $py + $half}] pins {} drops $drops]
}

# ----------------------------------------------------------------------------
# Item from a row entry
# ----------------------------------------------------------------------------

proc device_of {name} {
    global devices
    if {![dict exists $devices $name]} {error "no device $name in the netlists"}
    return [dict get $devices $name]
}

proc item {entry flip x y} {
    global split segments devices
    set name [string map {. _ # _ : _} $entry]
    if {[regexp {^dummy:(\w+):([\d.]+):([\d.]+):(\d+)$} $entry -> model w l nf]} {
        set bulk [expr {[string match *pmos $model] ? "vdd" : "vss"}]
        return [mos_item $model $w $l $nf [list $bulk $bulk $bulk $bulk] \
            $flip $x $y $name 1]
    }
    if {[regexp {^cap:(.*)$} $entry -> device]} {
        set d [device_of $device]
        set p [dict get $d params]
        return [cap_item [expr {[dict get $p w] * 1e6}] \
            [expr {[dict get $p l] * 1e6}] [dict get $d nets] $x $y $name]
    }
    if {[regexp {^res:(.*)$} $entry -> device]} {
        set d [device_of $device]
        set p [dict get $d params]
        set n [dict get $segments $device n]
        set dummies [dict get $segments $device dummies]
        set l [expr {[dict get $p l] * 1e6 / $n}]
        return [res_item [dict get $d model] [expr {[dict get $p w] * 1e6}] \
            [format %.3f $l] $n $dummies [dict get $d nets] $x $y $name]
    }
    if {$entry eq "array:pz"} {
        return [array_item $x $y $name]
    }
    set device [lindex [split $entry #] 0]
    set d [device_of $device]
    set p [dict get $d params]
    set w [expr {[dict get $p w] * 1e6}]
    set ng [expr {[dict exists $p ng] ? int([dict get $p ng]) : 1}]
    set fw [expr {$w / $ng}]
    set units 1
    if {[dict exists $split $device]} {
        set fw [dict get $split $device fw]
        set units [dict get $split $device units]
    }
    set fingers [expr {$w / $fw / $units}]
    if {abs($fingers - round($fingers)) > 1e-6} {
        error "$device: $w um does not split into $units units of $fw um fingers"
    }
    return [mos_item [dict get $d model] [format %.3f $fw] \
        [format %.3f [expr {[dict get $p l] * 1e6}]] [expr {int(round($fingers))}] \
        [dict get $d nets] $flip $x $y $name]
}

proc measure {entry flip} {
    set ::measuring 1
    set result [item $entry $flip 0 0]
    set ::measuring 0
    return $result
}

# ----------------------------------------------------------------------------
# Straps, drops and channels
# ----------------------------------------------------------------------------
# Each item's pins rise on metal2 to a metal3 strap per net beside it. A
# metal4 drop takes each strap to that net's metal3 track in the row's
# channel; tracks of nets that leave the row end on a metal4 spine.

set tracks {}
set gap_item [iu 3.0]
set strap_space [iu 0.25]

# Centres of a stack of parallel routes from offset off; the nets whose
# wiring capacitance the channel's gain and noise feel keep wider gaps.
# The charge amplifier's high-impedance node hz is one of them: wiring there
# adds to its compensation capacitor and slows the amplifier. The restore
# trip level vts is another: a high-impedance node of the replica, which the
# comparator's output co, swinging 2.8 V, moved through 24 fF of wiring when
# both ran on neighbouring spines. The conveyor's level shift s1 follows
# csa_out but slews on its 1 uA bias at large charges: beside in, through
# 4.6 fF, it took 3.9 % of the charge at 1 fC and 2.0 % at 80 fC (40 ns after
# the charge), which doubled the INL of the drawn core (failure note 27).
# Once s1 was kept away, do, which follows csa_out as well, and
# recovery_gate, which swings 3 V at a recovery, took its place beside in.
set quiet {in fb csa_out pz xcsa_hz xconveyor_vts xconveyor_s1 xconveyor_do
    xconveyor_recovery_gate}
set quiet_space [iu 1.0]

proc stack {nets off} {
    # quiet nets spread through the stack, the others between them
    set calm {}
    set loud {}
    foreach net $nets {
        if {$net in $::quiet} {lappend calm $net} else {lappend loud $net}
    }
    if {[llength $calm] > 1} {
        set gaps [expr {[llength $calm] - 1}]
        set size [expr {int(ceil([llength $loud] / double($gaps)))}]
        set nets [lindex $calm 0]
        for {set k 1} {$k < [llength $calm]} {incr k} {
            lappend nets {*}[lrange $loud [expr {($k - 1) * $size}] \
                [expr {$k * $size - 1}]] [lindex $calm $k]
        }
    }
    set centres [dict create]
    set previous ""
    foreach net $nets {
        if {$previous ne "" && ($net in $::quiet || $previous in $::quiet)} {
            set off [expr {$off + $::quiet_space - $::strap_space}]
        }
        set w [net_width $net]
        dict set centres $net [expr {$off + $w / 2}]
        set off [expr {$off + $w + $::strap_space}]
        set previous $net
    }
    return [list $centres $off]
}

# Strap centres of one side, from the item's edge outwards
proc strap_levels {nets} {
    return [stack $nets [iu 0.6]]
}

proc side_nets {item side} {
    set nets {}
    foreach pin [dict get $item pins] {
        lassign $pin net x y s
        if {$s eq $side && [lsearch -exact $nets $net] < 0} {lappend nets $net}
    }
    return $nets
}

proc drop_width {net} {
    return [expr {[net_width $net] > [iu 0.3] ? [iu 0.6] : [iu 0.3]}]
}

# Choose x for each drop inside the item, clear of the strap's via2s
proc drop_x {item taken vias net reach} {
    set w [drop_width $net]
    set x0 [expr {[dict get $item x0] + [iu 0.4] + $w / 2}]
    set x1 [expr {[dict get $item x1] - [iu 0.4] - $w / 2 + $reach}]
    for {set x $x0} {$x <= $x1} {incr x 10} {
        set ok 1
        foreach v $vias {
            if {abs($x - $v) < [iu 0.35]} {set ok 0; break}
        }
        foreach t $taken {
            lassign $t tx tw
            if {abs($x - $tx) < ($w + $tw) / 2 + [iu 0.3]} {set ok 0; break}
        }
        if {$ok} {return $x}
    }
    error "no room for a drop of $net in [dict get $item x0]..[dict get $item x1]"
}

proc build_row {row ybase} {
    global tracks gap_item
    set flip [expr {[dict exists $row flip] && [dict get $row flip]}]
    set down [expr {[dict exists $row down] && [dict get $row down]}]
    set abut [expr {[dict exists $row abut] && [dict get $row abut]}]
    set shared [expr {[dict exists $row shared] ? [dict get $row shared] : ""}]
    set entries [dict get $row items]

    # measure
    set measured {}
    set depth_b 0
    set all_b {}
    foreach entry $entries {
        set m [measure $entry $flip]
        set nets [side_nets $m b]
        lassign [strap_levels $nets] levels depth
        set depth_b [expr {max($depth_b, $depth)}]
        foreach net $nets {if {$net ni $all_b} {lappend all_b $net}}
        lappend measured $m
    }
    if {$abut} {lassign [strap_levels $all_b] levels depth_b}

    # channel below for a row routed downwards
    set cursor $ybase
    set channel_nets {}
    foreach m $measured entry $entries {
        foreach side {b t} {
            foreach net [side_nets $m $side] {
                if {$net eq $shared} continue
                if {[lsearch -exact $channel_nets $net] < 0} {lappend channel_nets $net}
            }
        }
        foreach drop [dict get $m drops] {
            set net [lindex $drop 0]
            if {[lsearch -exact $channel_nets $net] < 0} {lappend channel_nets $net}
        }
    }
    set track_y [dict create]
    if {$down} {
        lassign [stack $channel_nets [expr {$cursor + [iu 0.5]}]] track_y off
        set cursor [expr {$off + [iu 0.5]}]
    }

    # place the items
    set bottom [expr {$cursor + $depth_b}]
    if {[dict exists $row base]} {set bottom [dict get $row base]}
    set x [dict get $row x]
    set items {}
    set top 0
    foreach m $measured entry $entries {
        set ox [expr {$x - [dict get $m x0]}]
        set oy [expr {$bottom - [dict get $m y0]}]
        set it [item $entry $flip $ox $oy]
        # narrow items get room beside them for their drops
        if {!$abut} {
            dict set it x1 [expr {max([dict get $it x1], [dict get $it x0] + [iu 4.5])}]
        }
        lappend items $it
        set x [expr {[dict get $it x1] + ($abut ? 0 : $gap_item)}]
        set top [expr {max($top, [dict get $it y1])}]
    }
    set right [expr {$x - ($abut ? 0 : $gap_item)}]

    # straps and risers
    set drops {}
    set depth_t 0
    # abutted items share strap levels, so that straps that touch agree
    set row_nets [dict create b {} t {}]
    foreach it $items {
        foreach side {b t} {
            foreach net [side_nets $it $side] {
                if {[lsearch -exact [dict get $row_nets $side] $net] < 0} {
                    dict lappend row_nets $side $net
                }
            }
        }
    }
    foreach it $items {
        set taken {}
        foreach drop [dict get $it drops] {
            lassign $drop net dx dy
            lappend taken [list $dx [drop_width $net]]
            lappend drops [list $net $dx $dy 30]
        }
        foreach side {b t} {
            set nets [side_nets $it $side]
            if {$abut} {
                lassign [strap_levels [dict get $row_nets $side]] levels depth
            } else {
                lassign [strap_levels $nets] levels depth
            }
            if {$side eq "t"} {set depth_t [expr {max($depth_t, $depth)}]}
            foreach net $nets {
                set off [dict get $levels $net]
                set w [net_width $net]
                set sy [expr {$side eq "b" ? [dict get $it y0] - $off : [dict get $it y1] + $off}]
                set far [expr {$side eq "b" ? $sy - $w / 2 : $sy + $w / 2}]
                set vias {}
                foreach pin [dict get $it pins] {
                    lassign $pin pnet px py pside
                    if {$pnet ne $net || $pside ne $side} continue
                    route metal2 $net [expr {$px - 20}] $py [expr {$px + 20}] $far
                    route via2 $net [expr {$px - 20}] [expr {$sy - $w / 2 + 10}] \
                        [expr {$px + 20}] [expr {$sy + $w / 2 - 10}]
                    lappend vias $px
                }
                set lo [expr {min([tcl::mathfunc::min {*}$vias] - 40, [dict get $it x0])}]
                set hi [expr {max([tcl::mathfunc::max {*}$vias] + 40, [dict get $it x1])}]
                if {$net eq $shared} {
                    route metal3 $net $lo [expr {$sy - $w / 2}] $hi [expr {$sy + $w / 2}]
                    lappend tracks [list $net $sy $w $lo $hi]
                    continue
                }
                set dx [drop_x $it $taken $vias $net [expr {$abut ? 0 : [iu 2.0]}]]
                set dw [drop_width $net]
                lappend taken [list $dx $dw]
                set hi [expr {max($hi, $dx + $dw / 2 + 20)}]
                route metal3 $net $lo [expr {$sy - $w / 2}] $hi [expr {$sy + $w / 2}]
                route via3 $net [expr {$dx - $dw / 2 + 10}] [expr {$sy - $w / 2 + 10}] \
                    [expr {$dx + $dw / 2 - 10}] [expr {$sy + $w / 2 - 10}]
                lappend drops [list $net $dx $sy [expr {$w / 2}]]
            }
        }
    }

    # channel above
    if {!$down} {
        lassign [stack $channel_nets [expr {$top + $depth_t + [iu 0.5]}]] track_y off
        set next [expr {$off + [iu 0.5]}]
    } else {
        set next [expr {$top + $depth_t}]
    }

    # drops to the tracks, and the tracks
    set span [dict create]
    foreach drop $drops {
        lassign $drop net dx dy
        set ty [dict get $track_y $net]
        set dw [drop_width $net]
        set tw [net_width $net]
        # both ends reach past their vias, for the end-cap rule
        set up [expr {$ty > $dy ? 1 : -1}]
        route metal4 $net [expr {$dx - $dw / 2}] [expr {$dy - $up * [lindex $drop 3]}] \
            [expr {$dx + $dw / 2}] [expr {$ty + $up * $tw / 2}]
        route via3 $net [expr {$dx - $dw / 2 + 10}] [expr {$ty - $tw / 2 + 10}] \
            [expr {$dx + $dw / 2 - 10}] [expr {$ty + $tw / 2 - 10}]
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] lo hi
            dict set span $net [list [expr {min($lo, $dx - $dw)}] [expr {max($hi, $dx + $dw)}]]
        } else {
            dict set span $net [list [expr {$dx - $dw}] [expr {$dx + $dw}]]
        }
    }
    dict for {net range} $span {
        lassign $range lo hi
        set ty [dict get $track_y $net]
        set tw [net_width $net]
        route metal3 $net $lo [expr {$ty - $tw / 2}] $hi [expr {$ty + $tw / 2}]
        lappend tracks [list $net $ty $tw $lo $hi]
    }
    return [dict create next $next top $top right $right items $items]
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

# Entries whose device left the netlists are dropped, and devices that no
# row names go to rows of their own at the top, so that a changed netlist
# still gives a layout for LVS to judge; the log lists both.
proc entry_device {entry} {
    if {[regexp {^(cap|res):(.*)$} $entry -> kind device]} {return $device}
    if {[string match dummy:* $entry] || $entry eq "array:pz"} {return ""}
    return [lindex [split $entry #] 0]
}

set placed [dict create]
set kept {}
foreach row $rows {
    set items {}
    foreach entry [dict get $row items] {
        set device [entry_device $entry]
        if {$device ne "" && ![dict exists $devices $device]} {
            puts "layout: $device is not in the netlists and is left out"
            continue
        }
        if {$device ne ""} {dict set placed $device 1}
        lappend items $entry
    }
    dict set row items $items
    lappend kept $row
}
foreach device [dict keys $devices] {
    if {[regexp {^xnetwork\.XCz\d+$|^xcsa\.XCf$} $device]} {dict set placed $device 1}
}
set extra [dict create mos {} res {} cap {}]
dict for {device d} $devices {
    if {[dict exists $placed $device]} continue
    puts "layout: $device has no place in the table and goes to an extra row"
    switch -glob -- [dict get $d model] {
        sg13_* {dict lappend extra mos $device}
        cap_*  {dict lappend extra cap cap:$device}
        default {
            dict lappend extra res res:$device
            set l [expr {[dict get $d params l] * 1e6}]
            set n [expr {max(2, 2 * int(ceil($l / 60.0)))}]
            dict set segments $device [list n $n dummies 0]
        }
    }
}
set rows [lrange $kept 0 end-1]
foreach kind {mos res cap} {
    if {[llength [dict get $extra $kind]]} {
        lappend rows [list name extra_$kind items [dict get $extra $kind]]
    }
}
lappend rows [lindex $kept end]

set y 0
set right 0
set last_top 0
foreach row $rows {
    dict set row x 0
    if {[dict get $row name] eq "input_a"} {dict set row shared in}
    if {[dict get $row name] eq "input_b"} {
        # the input gates of both rows meet on one wide strap
        dict set row shared in
        dict set row base [expr {$last_top + [iu 3.0]}]
    }
    set result [build_row $row $y]
    puts [format "row %-10s x to %7.2f um, y %7.2f to %7.2f um" [dict get $row name] \
        [expr {[dict get $result right] / 200.0}] [expr {$y / 200.0}] \
        [expr {[dict get $result next] / 200.0}]]
    set y [dict get $result next]
    set last_top [dict get $result top]
    set right [expr {max($right, [dict get $result right])}]
}

# ----------------------------------------------------------------------------
# Spines and pins
# ----------------------------------------------------------------------------

set rows_of [dict create]
foreach track $tracks {
    lassign $track net ty
    dict lappend rows_of $net $ty
}
set spined {}
dict for {net ys} $rows_of {
    if {[llength $ys] > 1 || [lsearch -exact $pins $net] >= 0} {lappend spined $net}
}
foreach pin $pins {
    if {![dict exists $rows_of $pin]} {error "pin $pin has no route"}
}

# Quiet nets take the outer spines, each between two narrow vss spines
# that shield it from its neighbours over the core's height.
set loud {}
set calm {}
foreach net $spined {
    if {$net in $quiet} {lappend calm $net} else {lappend loud $net}
}
set entries {}
foreach net $loud {lappend entries [list $net [expr {$net in {vdd vss} ? [iu 2.0] : [iu 0.4]}]]}
foreach net $calm {
    lappend entries [list vss [iu 0.4]] [list $net [iu 0.4]]
}
lappend entries [list vss [iu 0.4]]
set spine_at [dict create]
set sx [expr {$right + [iu 2.0]}]
# the input strap's end sets the left edge: 247.0 um to the last spine, the
# pitch of the channel macro
set left [iu -1.78]
foreach entry $entries {
    lassign $entry net sw
    set cx [expr {$sx + $sw / 2}]
    set lo {}
    set hi {}
    foreach track $tracks {
        lassign $track tnet ty tw tx0 tx1
        if {$tnet ne $net} continue
        set x0 $tx0
        # the input strap alone runs out to the pin on the left edge
        if {$net eq "in" && $tw > [iu 1.0]} {set x0 $left}
        route metal3 $net $x0 [expr {$ty - $tw / 2}] [expr {$cx + $sw / 2}] [expr {$ty + $tw / 2}]
        set vh [expr {min($sw, $tw) / 2 - 10}]
        route via3 $net [expr {$cx - $vh}] [expr {$ty - $vh}] [expr {$cx + $vh}] [expr {$ty + $vh}]
        lappend lo [expr {$ty - $tw / 2}]
        lappend hi [expr {$ty + $tw / 2}]
    }
    set y0 [expr {[tcl::mathfunc::min {*}$lo] - [iu 0.2]}]
    set y1 [expr {[tcl::mathfunc::max {*}$hi] + [iu 0.2]}]
    route metal4 $net [expr {$cx - $sw / 2}] $y0 [expr {$cx + $sw / 2}] $y1
    if {![dict exists $spine_at $net]} {
        dict set spine_at $net [list $cx [expr {($y0 + $y1) / 2}]]
    }
    set gap [expr {$net in $quiet || [lindex $entries end-1 0] eq $net ? $quiet_space : [iu 0.3]}]
    if {$net eq "vss" && $sw < [iu 1.0]} {set gap $quiet_space}
    set sx [expr {$sx + $sw + $gap}]
}

# pins on the spines' top ends; in on its input strap at the left edge
set index 0
foreach pin $pins {
    incr index
    if {$pin eq "in"} {
        foreach track $tracks {
            lassign $track tnet ty tw
            if {$tnet eq "in"} break
        }
        box values $left [expr {$ty - $tw / 2}] [expr {$left + 200}] [expr {$ty + $tw / 2}]
        label in c metal3
    } else {
        lassign [dict get $spine_at $pin] cx cy
        box values [expr {$cx - 30}] [expr {$cy - 30}] [expr {$cx + 30}] [expr {$cy + 30}]
        label $pin c metal4
    }
    port make $index
}

# inner nets probed by benches, named as extraction names them
foreach {device terminal} $probes {
    set net [lindex [dict get [device_of $device] nets] $terminal]
    foreach track $tracks {
        lassign $track tnet ty tw tx0 tx1
        if {$tnet eq $net} break
    }
    box values $tx0 [expr {$ty - 20}] [expr {$tx0 + 40}] [expr {$ty + 20}]
    label $net c metal3
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
set bbox [box values]
puts "core size: [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] um x [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}] um"
set f [open routes.txt w]
foreach r $routes {puts $f $r}
close $f
save core
gds write core_magic.gds
quit -noprompt
