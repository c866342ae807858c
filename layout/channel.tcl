# ----------------------------------------------------------------------------
# channel.tcl    the channel macro: core, shaper and discriminator in one column
# ----------------------------------------------------------------------------
# Run from build/layout/channel in Magic with the kit's magicrc. The blocks'
# GDS are read as signed off and stacked with the core at the bottom; the
# nets between them are straight straps: Metal5 runs up and down beside and
# over the blocks' wiring, Metal4 runs across in the gaps between the blocks,
# and the supplies are TopMetal1 straps across the whole width. Every
# coordinate is in Magic's internal unit of 5 nm.

set layouts [file normalize [file join [file dirname [info script]] .. build layout]]
file delete -force channel.mag

units internal
snap internal
drc off
gds readonly true
gds rescale false
foreach block {core shaper discriminator} {
    gds read $layouts/$block.gds
}

proc iu {um} {return [expr {int(round($um * 200.0))}]}

# ----------------------------------------------------------------------------
# Blocks and their pins
# ----------------------------------------------------------------------------

set pin_names {
    core          {in fb csa_out pz vref vdd vss ib_csa ib_conv}
    shaper        {pz aout vref vdd vss ib_shp out fb}
    discriminator {aout vth ihyst dout vdd vss ib sub}
}

set outline [dict create]
set found   [dict create]
foreach {block names} $pin_names {
    load $block
    select top cell
    dict set outline $block [box values]
    foreach name $names {
        findlabel $name
        dict set found $block $name [box values]
    }
}

# Gaps above each block: core to shaper (pz, vref and the core's fb join on
# Metal4, vdd and vss on TopMetal1), shaper to discriminator (the shaper's
# loop join and aout on Metal4), and above the discriminator (vss, vddd and
# vssd on TopMetal1, then the pins).
set gap {core 24 shaper 12 discriminator 30}

set origin [dict create]
set y 0
foreach block {core shaper discriminator} {
    lassign [dict get $outline $block] x0 y0 x1 y1
    # A block drawn from x = 0 stays there: Magic's outline leaves out the
    # layers that it reads but does not know (thick gate oxide reaches 0.15
    # um further left in the discriminator).
    dict set origin $block [list [expr {-min($x0, 0)}] [expr {$y - $y0}]]
    dict set top $block [expr {$y + $y1 - $y0}]
    set y [expr {$y + $y1 - $y0 + [iu [dict get $gap $block]]}]
}
set height $y
lassign [dict get $outline core] x0 y0 x1 y1
set width [expr {$x1 - $x0}]
foreach block {shaper discriminator} {
    lassign [dict get $outline $block] bx0 by0 bx1 by1
    if {$bx1 - $bx0 > $width} {error "$block is wider than the core"}
}

# Centre of a block's pin in the macro, and its lower and upper edge
proc pin {block name} {
    lassign [dict get $::found $block $name] px0 py0 px1 py1
    lassign [dict get $::origin $block] dx dy
    return [list [expr {$dx + ($px0 + $px1) / 2}] [expr {$dy + ($py0 + $py1) / 2}] \
        [expr {$dy + $py0}] [expr {$dy + $py1}]]
}
proc pin_x {block name} {return [lindex [pin $block $name] 0]}
proc pin_y {block name} {return [lindex [pin $block $name] 1]}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

load channel
foreach block {core shaper discriminator} {
    lassign [dict get $origin $block] dx dy
    box values $dx $dy $dx $dy
    getcell $block child 0 0 parent $dx $dy
}

# ----------------------------------------------------------------------------
# Strap shapes
# ----------------------------------------------------------------------------

proc paint_box {layer xa ya xb yb} {
    box values [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] \
        [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
    paint $layer
}

# Metal5 from y0 to y1 at x
proc lane {x y0 y1 {wide 0.6}} {
    set h [expr {[iu $wide] / 2}]
    paint_box metal5 [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

# Metal4 from x0 to x1 at y
proc jog {y x0 x1} {
    paint_box metal4 [expr {min($x0, $x1) - 60}] [expr {$y - 60}] \
        [expr {max($x0, $x1) + 60}] [expr {$y + 60}]
}

# Metal4 to Metal5, 0.3 um of cut area with 0.1 um of metal around it
proc drop {x y} {
    paint_box metal4 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    paint_box metal5 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    paint_box via4   [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
}

# Metal5 to TopMetal1
proc rise {x y} {
    paint_box metal5 [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]
    paint_box via5   [expr {$x - 90}] [expr {$y - 90}] [expr {$x + 90}] [expr {$y + 90}]
}

# A TopMetal1 supply strap 5 um high across the whole width, centred at y
proc strap {y} {
    paint_box metal6 0 [expr {$y - [iu 2.5]}] $::width [expr {$y + [iu 2.5]}]
}

# A block pin reached from a strap end: Metal4 to Metal5 at its centre
proc land {block name} {
    lassign [pin $block $name] x y
    drop $x $y
}

# A block pin taken on Metal5 to a Metal4 track at y
proc reach {block name y} {
    land $block $name
    lane [pin_x $block $name] [pin_y $block $name] $y
    drop [pin_x $block $name] $y
}

# A block's supply pin taken on wide Metal5 to a TopMetal1 strap at y
proc feed {block name y} {
    land $block $name
    lane [pin_x $block $name] [pin_y $block $name] $y 1.0
    rise [pin_x $block $name] $y
}

# Two block pins joined along a track
proc link {y block_a name_a block_b name_b} {
    reach $block_a $name_a $y
    reach $block_b $name_b $y
    jog $y [pin_x $block_a $name_a] [pin_x $block_b $name_b]
}

# ----------------------------------------------------------------------------
# Gap between the core and the shaper
# ----------------------------------------------------------------------------
# Tracks from the core's top edge: the fb join, pz, vref on Metal4; vdd and
# vss straps on TopMetal1 above them.
set g1 [dict get $top core]
set track_fb   [expr {$g1 + [iu 3]}]
set track_pz   [expr {$g1 + [iu 5]}]
set track_vref [expr {$g1 + [iu 7]}]
set strap_vdd  [expr {$g1 + [iu 12]}]
set strap_vss  [expr {$g1 + [iu 19]}]

# csa_out and fb of the core joined, pz and vref from the core to the
# shaper; vref runs on to the top edge.
link $track_fb   core fb   core   csa_out
link $track_pz   core pz   shaper pz
link $track_vref core vref shaper vref
lane [pin_x core vref] [pin_y core vref] $height

# vdd and vss of the core and the shaper
strap $strap_vdd
strap $strap_vss
feed core   vdd $strap_vdd
feed shaper vdd $strap_vdd
feed shaper vss $strap_vss

# The core's vss runs on to the discriminator's sub above.
set strap_sub [expr {[dict get $top discriminator] + [iu 5]}]
feed core vss $strap_sub
rise [pin_x core vss] $strap_vss

# The core's bias pins run to the top edge.
foreach name {ib_csa ib_conv} {
    land core $name
    lane [pin_x core $name] [pin_y core $name] $height
}

# ----------------------------------------------------------------------------
# Gap between the shaper and the discriminator
# ----------------------------------------------------------------------------
set g2 [dict get $top shaper]
set track_loop [expr {$g2 + [iu 3]}]
set track_aout [expr {$g2 + [iu 6]}]

# out and fb of the shaper joined, aout from the shaper to the
# discriminator and on to the top edge
link $track_loop shaper out  shaper        fb
link $track_aout shaper aout discriminator aout
lane [pin_x shaper aout] [pin_y shaper aout] $height

land shaper ib_shp
lane [pin_x shaper ib_shp] [pin_y shaper ib_shp] $height

# ----------------------------------------------------------------------------
# Above the discriminator
# ----------------------------------------------------------------------------
# sub to the vss strap, the discriminator's own supplies on straps of their
# own, its signal pins to the top edge.
set strap_vddd [expr {$strap_sub + [iu 7]}]
set strap_vssd [expr {$strap_sub + [iu 14]}]
strap $strap_sub
strap $strap_vddd
strap $strap_vssd
foreach {name y} [list sub $strap_sub vdd $strap_vddd vss $strap_vssd] {
    feed discriminator $name $y
}
foreach name {vth ihyst dout ib} {
    land discriminator $name
    lane [pin_x discriminator $name] [pin_y discriminator $name] $height
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------
# Signal and bias pins on the top ends of their straps, in on the core's
# input strap at the left edge, supplies on their straps at the left edge.

proc top_pin {name x} {
    box values [expr {$x - 60}] [expr {$::height - [iu 2]}] [expr {$x + 60}] $::height
    label $name c metal5
}
proc side_pin {name y} {
    box values 0 [expr {$y - [iu 2.5]}] [iu 5] [expr {$y + [iu 2.5]}]
    label $name c metal6
}

lassign [pin core in] x y ylo yhi
paint_box metal3 0 $ylo [iu 1] $yhi
box values 0 $ylo [iu 1] $yhi
label in c metal3

top_pin aout    [pin_x shaper aout]
top_pin dout    [pin_x discriminator dout]
top_pin vref    [pin_x core vref]
top_pin vth     [pin_x discriminator vth]
top_pin ihyst   [pin_x discriminator ihyst]
top_pin ib_csa  [pin_x core ib_csa]
top_pin ib_conv [pin_x core ib_conv]
top_pin ib_shp  [pin_x shaper ib_shp]
top_pin ib_disc [pin_x discriminator ib]
side_pin vdd    $strap_vdd
side_pin vss    $strap_vss
side_pin vddd   $strap_vddd
side_pin vssd   $strap_vssd

set index 0
foreach name {in aout dout vref vth ihyst ib_csa ib_conv ib_shp ib_disc vdd vss vddd vssd} {
    incr index
    findlabel $name
    port make $index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
property FIXED_BBOX "0 0 $width $height"
puts "channel macro: [expr {$width / 200.0}] um x [expr {$height / 200.0}] um"
save channel
lef write channel.lef -hide
gds write channel_magic.gds
quit -noprompt
