# ----------------------------------------------------------------------------
# demod_core.tcl   Magic layout of the DTPA demodulator core
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# Each varactor is unit_count units of unit_width, split into unit_fingers
# fingers. unit_count must be even for a true common centroid. Each gate
# gets a square MIM capacitor of gate_cap_size to vss (0 leaves it out).

set unit_width      68
set unit_fingers    4
set unit_count      4
set varactor_length 5
set gate_cap_size   26
set switch_width    0.42
set switch_length   0.15
set pull_up_width   2
set pull_down_width 1

set out_gds [lindex $argv end]
if {![string match *.gds $out_gds]} { set out_gds build/layout/demod_core.gds }

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc grid {value} { return [expr {round($value * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal3 pad sized for the minimum area of a lone stack
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}]   [expr {$y - 0.2}]   [expr {$x + 0.2}]   [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}]  [expr {$y - 0.14}]  [expr {$x + 0.14}]  [expr {$y + 0.14}]
}

# vertical wires, centred on x
proc wire1 {x y1 y2} { rect metal1 [expr {$x - 0.115}] [expr {min($y1,$y2)}] [expr {$x + 0.115}] [expr {max($y1,$y2)}] }
proc wire3 {x y1 y2} { rect metal3 [expr {$x - 0.2}]   [expr {min($y1,$y2)}] [expr {$x + 0.2}]   [expr {max($y1,$y2)}] }

proc place {name cell x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
    identify $name
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
# The generators centre each cell on its bounding box. With the gate
# contact on one side only, the channel sits 0.155 um (nMOS) or 0.18 um
# (pMOS) off the cell origin, away from the contact.

load demod_core_devices
box 0 0 0 0
set finger_width [expr {double($unit_width) / $unit_fingers}]
magic::gencell sky130::sky130_fd_pr__nfet_01v8 gen_varactor w $finger_width l $varactor_length nf $unit_fingers guard 1 topc 1 botc 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 gen_switch_n w $switch_width l $switch_length guard 1 topc 0 botc 1
magic::gencell sky130::sky130_fd_pr__pfet_01v8_hvt gen_switch_p w $switch_width l $switch_length guard 1 topc 1 botc 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 gen_pull_down w $pull_down_width l $switch_length guard 1 topc 0 botc 1
magic::gencell sky130::sky130_fd_pr__pfet_01v8 gen_pull_up w $pull_up_width l $switch_length guard 1 topc 1 botc 0

if {$gate_cap_size > 0} {
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 gen_gate_cap w $gate_cap_size l $gate_cap_size
    set cell(gate_cap) [instance list celldef gen_gate_cap]
}

foreach {key name} {varactor gen_varactor switch_n gen_switch_n switch_p gen_switch_p pull_down gen_pull_down pull_up gen_pull_up} {
    set cell($key) [instance list celldef $name]
    set bbox [cellname property $cell($key) FIXED_BBOX]
    set cell_width($key)  [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
    set cell_height($key) [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]
}
set device_width(varactor)  $finger_width
set device_width(switch_n)  $switch_width
set device_width(switch_p)  $switch_width
set device_width(pull_down) $pull_down_width
set device_width(pull_up)   $pull_up_width

load demod_core
snap internal

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Pair A and pair B are two 2 x unit_count arrays side by side, abutted so
# that the guard rings merge into one tie grid. The switches sit in two
# rows above their pair with a routing channel between the rows.

set unit_pitch_x $cell_width(varactor)
set unit_pitch_y $cell_height(varactor)
set finger_pitch [expr {$varactor_length + 0.29}]
set pair_width   [expr {$unit_count * $unit_pitch_x}]
set array_left   [expr {-$unit_pitch_x / 2}]
set array_right  [expr {$array_left + 2 * $pair_width}]
set array_top    [expr {2 * $unit_pitch_y - $unit_pitch_y / 2}]

# The hold and input tracks are kept apart from the gate tracks by a
# supply shield, and the boost nodes sit beyond the supply track, so that
# no track sees a boost edge or a gate of the other pair. The two halves
# are mirrored, so out_p and out_m each run beside one input track.

set track_pitch 0.8
set lower_nets  {s1 s2 supply g1 g2 shield out_p out_m in_p in_m}
set upper_nets  {in_p in_m out_p out_m shield g2 g1 supply s2 s1}
set gate_nets_n {p2 p4 ch1_b ch2_b}
set gate_nets_p {p2_b p4_b ch1_b ch2_b}

set y [expr {$array_top + 2.0}]
foreach net $gate_nets_n { set track_n_gate($net) $y; set y [expr {$y + $track_pitch}] }
set row_n_bottom [expr {$y + 1.0}]
set y [expr {$row_n_bottom + $cell_height(pull_down) + 1.5}]
foreach net $lower_nets { set track_n($net) $y; set y [expr {$y + $track_pitch}] }
set y [expr {$y + 0.4}]
foreach net $upper_nets { set track_p($net) $y; set y [expr {$y + $track_pitch}] }
set row_p_bottom [expr {$y + 1.0}]
set y [expr {$row_p_bottom + $cell_height(pull_up) + 1.5}]
foreach net $gate_nets_p { set track_p_gate($net) $y; set y [expr {$y + $track_pitch}] }

set track_n(vss) $track_n(supply)
set track_p(vdd) $track_p(supply)
foreach pair {a b} {
    foreach local {g1 g2 s1 s2} {
        set net [string index $local 0]$pair[string index $local 1]
        set track_n($net) $track_n($local)
        set track_p($net) $track_p($local)
    }
}

set strap_left  [expr {$array_left - 8.0}]
set track_left  [expr {$strap_left - 1.5}]
set track_right [expr {$array_right + 1.0}]

# ----------------------------------------------------------------------------
# Channel and gate tracks
# ----------------------------------------------------------------------------

proc track {y {left ""} {right ""}} {
    global track_left track_right
    if {$left eq ""} { set left $track_left; set right $track_right }
    rect metal2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
}

foreach net {supply shield out_p out_m in_p in_m} { track $track_n($net); track $track_p($net) }
foreach net $gate_nets_n { track $track_n_gate($net) }
foreach net $gate_nets_p { track $track_p_gate($net) }

# local tracks, one set over each pair
foreach pair_left [list $array_left [expr {$array_left + $pair_width}]] {
    foreach net {g1 g2 s1 s2} {
        foreach y [list $track_n($net) $track_p($net)] {
            track $y [expr {$pair_left + 0.5}] [expr {$pair_left + $pair_width - 0.5}]
        }
    }
}

# ----------------------------------------------------------------------------
# Varactor arrays
# ----------------------------------------------------------------------------
# Row 0 holds X1 X2 X1 X2 ..., row 1 the mirror. Each unit joins its
# fingers' gates in metal1 along the top and its sources and drains in a
# metal2 strap, and takes each net up to the channel on its own metal3
# line. Lower units use the left pair of line positions, upper units the
# right pair.

proc varactor_unit {name x y gate_net sd_net row} {
    global cell unit_fingers finger_pitch varactor_length finger_width
    global track_n track_p
    place $name $cell(varactor) $x $y
    set center [expr {$y - 0.155}]
    set half   [expr {$unit_fingers * $finger_pitch / 2}]

    set gate_y [expr {$center + $finger_width / 2 + 0.275}]
    rect metal1 [expr {$x - $half + 0.29 / 2 + 0.02}] [expr {$gate_y - 0.115}] \
                [expr {$x + $half - 0.29 / 2 - 0.02}] [expr {$gate_y + 0.115}]
    rect metal2 [expr {$x - $half - 0.16}] [expr {$center - 0.15}] \
                [expr {$x + $half + 0.16}] [expr {$center + 0.15}]
    for {set k 0} {$k <= $unit_fingers} {incr k} {
        via1 [expr {$x - $half + $k * $finger_pitch}] $center
    }

    if {$row == 0} {
        set gate_x [expr {$x - 7.9}]
        set sd_x   [expr {$x - 2.6}]
    } else {
        set gate_x [expr {$x + 2.6}]
        set sd_x   [expr {$x + 7.9}]
    }
    via1 $gate_x $gate_y
    via2 $gate_x $gate_y
    via2 $sd_x $center
    wire3 $gate_x $gate_y $track_p($gate_net)
    wire3 $sd_x $center $track_p($sd_net)
    foreach net [list $gate_net $sd_net] line [list $gate_x $sd_x] {
        via2 $line $track_n($net)
        via2 $line $track_p($net)
    }
}

foreach pair {a b} {
    set x0 [expr {$pair eq "a" ? 0 : $pair_width}]
    for {set column 0} {$column < $unit_count} {incr column} {
        for {set row 0} {$row < 2} {incr row} {
            set index [expr {($column + $row) % 2 + 1}]
            varactor_unit v${pair}${index}_$column [expr {$x0 + $column * $unit_pitch_x}] \
                [expr {$row * $unit_pitch_y}] g${pair}$index s${pair}$index $row
        }
    }
}

# ----------------------------------------------------------------------------
# Substrate ties of the arrays
# ----------------------------------------------------------------------------
# The merged guard rings are tied to vss at both outer sides and between
# the pairs, each with its own metal3 line to the channel's vss tracks.

foreach tie_x [list $array_left [expr {$array_left + $pair_width}] $array_right] {
    set tie_y [expr {$unit_pitch_y / 2}]
    rect viali  [expr {$tie_x - 0.085}] [expr {$tie_y - 0.17}] [expr {$tie_x + 0.085}] [expr {$tie_y + 0.17}]
    rect metal1 [expr {$tie_x - 0.115}] [expr {$tie_y - 0.23}] [expr {$tie_x + 0.115}] [expr {$tie_y + 1.2}]
    via1  $tie_x [expr {$tie_y + 0.9}]
    via2  $tie_x [expr {$tie_y + 0.9}]
    wire3 $tie_x [expr {$tie_y + 0.9}] $track_n(shield)
    via2  $tie_x $track_n(vss)
    via2  $tie_x $track_n(shield)
}

# ----------------------------------------------------------------------------
# Gate capacitors
# ----------------------------------------------------------------------------
# The capacitors sit below their pair. Each bottom plate is tied up to the
# array's guard ring at two points, and each top plate runs up over the
# array in metal4, which nothing else uses, to its gate track.

proc gate_cap {name x y net} {
    global cell track_n gate_cap_size
    place $name $cell(gate_cap) $x $y
    set plate_top [expr {$y + $gate_cap_size / 2.0 + 0.2}]
    set ring_y    [expr {$plate_top + 2.0}]
    foreach tie_x [list [expr {$x - 8.0}] [expr {$x + 8.0}]] {
        rect viali  [expr {$tie_x - 0.085}] [expr {$ring_y - 0.085}] [expr {$tie_x + 0.085}] [expr {$ring_y + 0.085}]
        rect metal1 [expr {$tie_x - 0.145}] [expr {$ring_y - 0.115}] [expr {$tie_x + 0.145}] [expr {$ring_y + 0.115}]
        via1  $tie_x $ring_y
        via2  $tie_x $ring_y
        wire3 $tie_x [expr {$plate_top - 1.0}] $ring_y
    }
    set line_x [expr {$x - 5.0}]
    rect metal4 [expr {$line_x - 0.3}] [expr {$y}] [expr {$line_x + 0.3}] $track_n($net)
    via3 $line_x $track_n($net)
    via2 $line_x $track_n($net)
}

if {$gate_cap_size > 0} {
    set cap_y [expr {-$unit_pitch_y / 2 - 2.0 - $gate_cap_size / 2.0 - 0.2}]
    foreach pair {a b} {
        set pair_left [expr {$array_left + ($pair eq "a" ? 0 : $pair_width)}]
        foreach index {1 2} quarter {1 3} {
            gate_cap xc${pair}$index [expr {$pair_left + $quarter * $pair_width / 4}] $cap_y g${pair}$index
        }
    }
}

# ----------------------------------------------------------------------------
# Switch groups
# ----------------------------------------------------------------------------
# A group is a run of identical devices with abutted guard rings. Every
# device sends its source and drain into the channel and its gate away from
# it, each on a straight metal1 line with a via at its track. The ring is
# tied to the supply track from its left side.

proc switch_group {kind x0 devices} {
    global cell cell_width cell_height device_width
    global row_n_bottom row_p_bottom track_n track_p track_n_gate track_p_gate
    set pitch $cell_width($kind)
    set width $device_width($kind)
    if {[string match *_n $kind] || $kind eq "pull_down"} {
        set origin_y [expr {$row_n_bottom + $cell_height($kind) / 2}]
        set center   [expr {$origin_y + 0.155}]
        set gate_y   [expr {$center - $width / 2.0 - 0.275}]
        upvar 0 track_n channel
        upvar 0 track_n_gate gates
        set supply vss
    } else {
        set origin_y [expr {$row_p_bottom + $cell_height($kind) / 2}]
        set center   [expr {$origin_y - 0.18}]
        set gate_y   [expr {$center + $width / 2.0 + 0.32}]
        upvar 0 track_p channel
        upvar 0 track_p_gate gates
        set supply vdd
    }

    set tie_x [expr {$x0 - $pitch / 2}]
    rect viali [expr {$tie_x - 0.085}] [expr {$center - 0.17}] [expr {$tie_x + 0.085}] [expr {$center + 0.17}]
    wire1 $tie_x [expr {$center - 0.23}] [expr {$center + 0.23}]
    wire1 $tie_x $center $channel(shield)
    via1  $tie_x $channel($supply)
    via1  $tie_x $channel(shield)

    set x $x0
    foreach {name source gate drain} $devices {
        place $name $cell($kind) $x $origin_y
        foreach net [list $source $drain] line [list [expr {$x - 0.22}] [expr {$x + 0.22}]] {
            wire1 $line $center $channel($net)
            via1  $line $channel($net)
        }
        wire1 $x $gate_y $gates($gate)
        via1  $x $gates($gate)
        set x [expr {$x + $pitch}]
    }
    return $x
}

# Pair A: A1 tracks in_p in p2, A2 tracks in_m in p4, both read to out_p.
# Pair B: B1 tracks in_m in p2, B2 tracks in_p in p4, both read to out_m.
foreach pair {a b} in1 {in_p in_m} in2 {in_m in_p} out {out_p out_m} {
    set x0 [expr {($pair eq "a" ? 0 : $pair_width) + $pair_width / 2 - 4.0}]
    set g1 g${pair}1
    set g2 g${pair}2
    set s1 s${pair}1
    set s2 s${pair}2
    set gap 3.6

    set x [switch_group switch_n $x0 [list \
        xtn${pair}1 $in1 p2 $g1   xrn${pair}1 $g1 p4 $out \
        xtn${pair}2 $in2 p4 $g2   xrn${pair}2 $g2 p2 $out]]
    switch_group pull_down [expr {$x + $gap}] [list \
        xdn${pair}1 vss ch2_b $s1   xdn${pair}2 vss ch1_b $s2]

    set x [switch_group switch_p $x0 [list \
        xtp${pair}1 $in1 p2_b $g1   xrp${pair}1 $g1 p4_b $out \
        xtp${pair}2 $in2 p4_b $g2   xrp${pair}2 $g2 p2_b $out]]
    switch_group pull_up [expr {$x + $gap}] [list \
        xup${pair}1 vdd ch2_b $s1   xup${pair}2 vdd ch1_b $s2]
}

# ----------------------------------------------------------------------------
# Straps between track copies
# ----------------------------------------------------------------------------

set x $strap_left
foreach net {in_p in_m out_p out_m} {
    wire3 $x $track_n($net) $track_p($net)
    via2 $x $track_n($net)
    via2 $x $track_p($net)
    set x [expr {$x + 1.0}]
}
foreach net {ch1_b ch2_b} {
    wire3 $x $track_n_gate($net) $track_p_gate($net)
    via2 $x $track_n_gate($net)
    via2 $x $track_p_gate($net)
    set x [expr {$x + 1.0}]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Labelled on metal2 at the left end of their tracks, in subcircuit order.

set index 1
foreach {net y} [list \
        in_p  $track_n(in_p)   in_m  $track_n(in_m) \
        out_p $track_n(out_p)  out_m $track_n(out_m) \
        p2    $track_n_gate(p2)    p2_b $track_p_gate(p2_b) \
        p4    $track_n_gate(p4)    p4_b $track_p_gate(p4_b) \
        ch1_b $track_n_gate(ch1_b) ch2_b $track_n_gate(ch2_b) \
        vdd   $track_p(vdd)    vss   $track_n(vss)] {
    box [grid $track_left]um [grid [expr {$y - 0.15}]]um [grid [expr {$track_left + 0.5}]]um [grid [expr {$y + 0.15}]]um
    label $net c metal2
    port make $index
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
set bbox [box values]
puts [format "demod_core size (um): %.2f x %.2f" [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]]
drc catchup
drc count total
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
