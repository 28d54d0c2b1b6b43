# ----------------------------------------------------------------------------
# chopper_in.tcl   Magic layout of the input chopper
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# The plate short is split into short_units devices of short_width, which
# LVS merges back into one.

set switch_width  6
set switch_length 0.15
set short_units   8
set short_width   5
set pair_pitch    2.6

set out_gds [lindex $argv end]
if {![string match *.gds $out_gds]} { set out_gds build/layout/chopper_in.gds }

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

proc wire1 {x y1 y2} { rect metal1 [expr {$x - 0.115}] [expr {min($y1,$y2)}] [expr {$x + 0.115}] [expr {max($y1,$y2)}] }

proc place {name cell x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
    identify $name
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
# Every gate is contacted at the bottom only, so the channel sits 0.155 um
# (nMOS) or 0.18 um (pMOS) above the cell origin.

load chopper_in_devices
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 gen_switch_n w $switch_width l $switch_length guard 1 topc 0 botc 1
magic::gencell sky130::sky130_fd_pr__pfet_01v8 gen_switch_p w $switch_width l $switch_length guard 1 topc 0 botc 1
magic::gencell sky130::sky130_fd_pr__nfet_01v8 gen_short_n  w $short_width  l $switch_length guard 1 topc 0 botc 1
magic::gencell sky130::sky130_fd_pr__pfet_01v8 gen_short_p  w $short_width  l $switch_length guard 1 topc 0 botc 1

foreach key {switch_n switch_p short_n short_p} {
    set cell($key) [instance list celldef gen_$key]
    set bbox [cellname property $cell($key) FIXED_BBOX]
    set cell_width($key) [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
}
set device_width(switch_n) $switch_width
set device_width(switch_p) $switch_width
set device_width(short_n)  $short_width
set device_width(short_p)  $short_width

load chopper_in
snap internal

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# One row of devices with their channels on y = 0. Source and drain tracks
# run above the row, gate and supply tracks below it, all on metal2.

set track_pitch 0.8
set row_reach   [expr {$switch_width / 2.0 + 1.0}]

set y [expr {$row_reach + 0.8}]
foreach net {in_p in_m out_p out_m} { set track($net) $y; set y [expr {$y + $track_pitch}] }
set y [expr {-$row_reach - 0.8}]
foreach net {ch1 ch1_b ch2 ch2_b settle settle_b vss vdd} { set track($net) $y; set y [expr {$y - $track_pitch}] }

# ----------------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------------
# A group is a run of identical devices with abutted guard rings. Each
# device takes its source and drain up and its gate down, each on a
# straight metal1 line with a via at its track. The ring is tied to the
# body's supply from its left side.

proc group {kind x0 devices} {
    global cell cell_width device_width track
    set pitch $cell_width($kind)
    set width $device_width($kind)
    if {[string match *_n $kind]} {
        set origin_y -0.155
        set gate_y   [expr {-$width / 2.0 - 0.275}]
        set supply   vss
    } else {
        set origin_y -0.18
        set gate_y   [expr {-$width / 2.0 - 0.32}]
        set supply   vdd
    }

    set tie_x [expr {$x0 - $pitch / 2}]
    rect viali [expr {$tie_x - 0.085}] [expr {-0.17}] [expr {$tie_x + 0.085}] 0.17
    wire1 $tie_x 0.23 $track($supply)
    via1  $tie_x $track($supply)

    set x $x0
    foreach {name source gate drain} $devices {
        place $name $cell($kind) $x $origin_y
        foreach net [list $source $drain] line [list [expr {$x - 0.22}] [expr {$x + 0.22}]] {
            wire1 $line 0 $track($net)
            via1  $line $track($net)
        }
        wire1 $x $gate_y $track($gate)
        via1  $x $track($gate)
        set x [expr {$x + $pitch}]
    }
    return [expr {$x - $pitch}]
}

# Transmission gates, n and p halves side by side: ch1 straight, ch2 crossed
set x 0
foreach {index source drain gate_n gate_p} {
        1 in_p out_p ch1 ch1_b
        2 in_m out_m ch1 ch1_b
        3 in_p out_m ch2 ch2_b
        4 in_m out_p ch2 ch2_b} {
    group switch_n $x [list xn$index $source $gate_n $drain]
    set x [expr {$x + $pair_pitch}]
    group switch_p $x [list xp$index $source $gate_p $drain]
    set x [expr {$x + $pair_pitch}]
}

# Plate short beside them, its n and p halves side by side
foreach {kind prefix gate} {short_n xsn settle short_p xsp settle_b} {
    set devices {}
    for {set unit 0} {$unit < $short_units} {incr unit} {
        lappend devices $prefix$unit out_p $gate out_m
    }
    set x [expr {[group $kind $x $devices] + $pair_pitch}]
}
set x_right [expr {$x - $pair_pitch + 1.5}]

# ----------------------------------------------------------------------------
# Tracks and ports
# ----------------------------------------------------------------------------
# Labelled on metal2 at the left end in subcircuit order, except the
# outputs, which are labelled at the right end next to the array.

set x_left -2.0
foreach net [array names track] {
    rect metal2 $x_left [expr {$track($net) - 0.15}] $x_right [expr {$track($net) + 0.15}]
}

set index 1
foreach net {in_p in_m out_p out_m ch1 ch1_b ch2 ch2_b settle settle_b vdd vss} {
    set x [expr {$net in {out_p out_m} ? $x_right - 0.5 : $x_left}]
    box [grid $x]um [grid [expr {$track($net) - 0.15}]]um [grid [expr {$x + 0.5}]]um [grid [expr {$track($net) + 0.15}]]um
    label $net c metal2
    port make $index
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
set bbox [box values]
puts [format "chopper_in size (um): %.2f x %.2f" [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]]
drc catchup
drc count total
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
