# ----------------------------------------------------------------------------
# cap_array.tcl   Magic layout of the Cin, Cf and Cpf MIM array
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# Every unit is one 5 um MIM cell on a pitch of pitch_x by pitch_y, dummies
# included, so every Cin and Cf unit has the same neighbours at the same
# distance. A capacitor must keep 1.34 um from metal3 of another net
# (capm.11), which sets pitch_x, because the bottom plate reaches 1.66 um
# past the capacitor on the right.

set unit_size  5
set cpf_width  6.55
set cpf_length 7.40
set pitch_x    8.2
set pitch_y    6.6
set rows       25

# Columns of one side, left (chopper) to right (OTA outputs). A units go to
# the nMOS gate, B units to the pMOS gate, and F holds the two Cf units at
# the centre with fill units above and below. ABBA on each side of F puts
# the centroid of both Cin halves on the centre column.
set columns {A B B A F B A A B}
set cf_row_n 11
set cf_row_p 13

set out_gds [lindex $argv end]
if {![string match *.gds $out_gds]} { set out_gds build/layout/cap_array.gds }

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

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.25}]  [expr {$y - 0.25}]  [expr {$x + 0.25}]  [expr {$y + 0.25}]
    rect via2   [expr {$x - 0.14}]  [expr {$y - 0.14}]  [expr {$x + 0.14}]  [expr {$y + 0.14}]
}

# metal3 pad sized for the minimum area of a lone stack
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# metal2 up to metal4
proc stack {x y} { via2 $x $y; via3 $x $y }

proc via4 {x y} {
    rect metal4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect metal5 [expr {$x - 0.8}]  [expr {$y - 0.8}]  [expr {$x + 0.8}]  [expr {$y + 0.8}]
    rect via4   [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

proc wire2 {x1 y1 x2 y2} {
    if {$x1 == $x2} {
        rect metal2 [expr {$x1 - 0.15}] [expr {min($y1,$y2)}] [expr {$x1 + 0.15}] [expr {max($y1,$y2)}]
    } else {
        rect metal2 [expr {min($x1,$x2)}] [expr {$y1 - 0.15}] [expr {max($x1,$x2)}] [expr {$y1 + 0.15}]
    }
}

proc place {name cell x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
    identify $name
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
# The generator centres the cell's box on the origin, and the box reaches
# 0.2 um past the capacitor, so the offset from the box moves a cell onto
# the centre of its capacitor. The bottom plate's metal3 reaches 1.66 um
# past the capacitor on the right, where a via3 strip takes it up to a
# metal4 tab.

load cap_array_devices
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 gen_unit w $unit_size l $unit_size
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 gen_cpf  w $cpf_width l $cpf_length
foreach key {unit cpf} {
    set cell($key) [instance list celldef gen_$key]
    set bbox [cellname property $cell($key) FIXED_BBOX]
    set offset($key) [expr {-([lindex $bbox 0] + [lindex $bbox 2]) / 400.0}]
}

load cap_array
snap internal

# ----------------------------------------------------------------------------
# Unit
# ----------------------------------------------------------------------------
# Relative to the capacitor's centre: plate metal3 from -2.7 to +4.16 in x
# and +-2.7 in y, top plate metal4 +-2.305, bottom-plate tab 3.66 to 4.14.

set half      [expr {$unit_size / 2.0}]
set plate_lo  [expr {-$half - 0.2}]
set plate_hi  [expr {$half + 1.66}]
set plate_y   [expr {$half + 0.2}]
set top_half  [expr {$half - 0.195}]
set tab_lo    [expr {$half + 1.16}]
set via_x     [expr {$half + 0.65}]

# A dummy's top plate is joined to its tab, so both plates sit on one net
proc unit {name x y {shorted 0}} {
    global cell offset top_half tab_lo
    place $name $cell(unit) [expr {$x + $offset(unit)}] $y
    if {$shorted} {
        rect metal4 [expr {$x + $top_half - 0.1}] [expr {$y - 0.5}] [expr {$x + $tab_lo + 0.1}] [expr {$y + 0.5}]
    }
}

# bottom plates of two neighbours joined in metal3, across or above
proc join_right {x y} {
    global pitch_x plate_lo plate_hi plate_y
    rect metal3 [expr {$x + $plate_hi - 0.1}] [expr {$y - $plate_y}] [expr {$x + $pitch_x + $plate_lo + 0.1}] [expr {$y + $plate_y}]
}

proc join_up {x y} {
    global pitch_y plate_y half plate_hi
    rect metal3 [expr {$x + $half + 0.1}] [expr {$y + $plate_y - 0.1}] [expr {$x + $plate_hi}] [expr {$y + $pitch_y - $plate_y + 0.1}]
}

# ----------------------------------------------------------------------------
# One side
# ----------------------------------------------------------------------------
# Rows 0 to rows-1 and columns 0 to 8 are inside the ring of dummies at
# row -1, row rows, column -1 and column 9. The nets are those of the p
# side, renamed for the m side.

set last_column [expr {[llength $columns] - 1}]
set last_row    [expr {$rows - 1}]

proc kind {column row} {
    global columns last_column rows cf_row_n cf_row_p
    if {$column < 0 || $column > $last_column || $row < 0 || $row >= $rows} { return ring }
    set kind [lindex $columns $column]
    if {$kind ne "F"} { return $kind }
    if {$row == $cf_row_n} { return cf_n }
    if {$row == $cf_row_p} { return cf_p }
    if {$row > $cf_row_n && $row < $cf_row_p} { return fill_out }
    return fill_plate
}

# bottom plate net of a unit, by kind
proc bottom {kind} {
    switch $kind {
        A - B - fill_plate { return plate }
        cf_n - cf_p - fill_out { return out }
        ring { return ring }
    }
}

proc side {prefix y0} {
    global pitch_x pitch_y rows last_row last_column top_half via_x plate_y
    global cf_row_n cf_row_p

    # units and their plate joins
    for {set column -1} {$column <= $last_column + 1} {incr column} {
        for {set row -1} {$row <= $rows} {incr row} {
            set x [expr {$column * $pitch_x}]
            set y [expr {$y0 + $row * $pitch_y}]
            set kind [kind $column $row]
            unit ${prefix}_${column}_${row} $x $y [expr {[string match fill* $kind] || $kind eq "ring"}]
            if {$column <= $last_column && [bottom [kind [expr {$column + 1}] $row]] eq [bottom $kind]} {
                join_right $x $y
            }
            if {$row < $rows && [bottom [kind $column [expr {$row + 1}]]] eq [bottom $kind]} {
                join_up $x $y
            }
        }
    }

    # Top plate strips, A up and B down. A via4 in the gap before the ring
    # takes each strip over the ring on metal5 to its bus, because any
    # metal3 pad of a stack there would sit too close to a capacitor.
    set gate_top    [expr {$y0 + ($rows - 0.5) * $pitch_y}]
    set gate_bottom [expr {$y0 - 0.5 * $pitch_y}]
    global bus_${prefix}_n bus_${prefix}_p
    set bus_n [set bus_${prefix}_n]
    set bus_p [set bus_${prefix}_p]
    for {set column 0} {$column <= $last_column} {incr column} {
        set x [expr {$column * $pitch_x}]
        switch [kind $column 0] {
            A { set end $gate_top;    set bus $bus_n }
            B { set end $gate_bottom; set bus $bus_p }
            default { continue }
        }
        rect metal4 [expr {$x - 0.5}] [expr {min($end, $y0)}] [expr {$x + 0.5}] [expr {max($end, $y0 + $last_row * $pitch_y)}]
        via4 $x $end
        rect metal5 [expr {$x - 0.8}] [expr {min($end, $bus)}] [expr {$x + 0.8}] [expr {max($end, $bus)}]
    }

    # Cf units to the strips beside them, in the gap above or below
    set column [lsearch [set ::columns] F]
    set x [expr {$column * $pitch_x}]
    foreach row [list $cf_row_n $cf_row_p] step {-0.5 0.5} neighbour {-1 1} {
        set y [expr {$y0 + $row * $pitch_y}]
        set gap_y [expr {$y + $step * $pitch_y}]
        set x_strip [expr {$x + $neighbour * $pitch_x}]
        rect metal4 [expr {$x - 0.5}] [expr {min($y, $gap_y) - 0.2}] [expr {$x + 0.5}] [expr {max($y, $gap_y) + 0.2}]
        rect metal4 [expr {min($x, $x_strip) - 0.5}] [expr {$gap_y - 0.2}] [expr {max($x, $x_strip) + 0.5}] [expr {$gap_y + 0.2}]
    }

    # Cf bottom plates out to the right on metal2
    global bus_out_${prefix}
    set y [expr {$y0 + ($cf_row_n + $cf_row_p) / 2.0 * $pitch_y}]
    via2 [expr {$x + $via_x}] $y
    wire2 [expr {$x + $via_x}] $y [set bus_out_${prefix}] $y
    stack [set bus_out_${prefix}] $y

    # chopper-side plate out to the left, every fourth row
    global bus_plate
    for {set row 2} {$row < $rows} {incr row 4} {
        set y [expr {$y0 + $row * $pitch_y}]
        via2 $via_x $y
        wire2 $via_x $y $bus_plate $y
        via2 $bus_plate $y
    }
    rect metal3 [expr {$bus_plate - 0.4}] [expr {$y0 + 2 * $pitch_y - 0.4}] [expr {$bus_plate + 0.4}] [expr {$y0 + ($rows - 3) * $pitch_y + 0.4}]

    # Cpf beside the ring, top plate from the last column on metal2
    global cell offset cpf_width cpf_length cpf_${prefix} bus_cpf_${prefix}
    set half [expr {$cpf_width / 2.0}]
    set row [expr {$cf_row_p + 1}]
    set y_link [expr {$y0 + $row * $pitch_y}]
    set x_ring [expr {($last_column + 1) * $pitch_x}]
    set x_pad  [expr {$x_ring + 4.9}]
    set x_cpf  [expr {$x_ring + 9.0}]
    # lower edge 1.725 um above the link's via stack (capm.11)
    set y_cpf  [expr {$y_link + 1.725 + $cpf_length / 2.0}]
    place ${prefix}_cpf $cell(cpf) [expr {$x_cpf + $offset(cpf)}] $y_cpf
    via2 [expr {$last_column * $pitch_x + $via_x}] $y_link
    wire2 [expr {$last_column * $pitch_x + $via_x}] $y_link $x_pad $y_link
    stack $x_pad $y_link
    rect metal4 [expr {$x_pad - 0.2}] [expr {$y_link - 0.2}] [expr {$x_pad + 0.2}] [expr {$y_cpf + 0.5}]
    rect metal4 [expr {$x_pad - 0.2}] [expr {$y_cpf - 0.5}] $x_cpf [expr {$y_cpf + 0.5}]

    # Cpf bottom plate to its output bus, in metal3 under any bus between
    set bus [set bus_cpf_${prefix}]
    rect metal3 [expr {$x_cpf + $half}] [expr {$y_cpf - 1.0}] [expr {$bus + 0.25}] [expr {$y_cpf + 1.0}]
    via3 $bus $y_cpf
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The m side sits below the p side, their rings sharing a double row. The
# gate buses run on metal5 over the ring rows, the chopper-side buses on
# the left and the OTA output buses on the right, the nearer being ota_p.

set y_m          0
set y_p          [expr {$y_m + ($rows + 2) * $pitch_y}]

set bus_m_p      [expr {$y_m - $pitch_y}]
set bus_m_n      [expr {$y_m + $rows * $pitch_y}]
set bus_p_p      [expr {$y_p - $pitch_y}]
set bus_p_n      [expr {$y_p + $rows * $pitch_y}]

set x_ring_right [expr {($last_column + 1) * $pitch_x}]
set bus_near     [expr {$x_ring_right + 9.0 + 5.9}]
set bus_far      [expr {$bus_near + 2.0}]
set bus_out_p    $bus_far
set bus_out_m    $bus_near
set bus_cpf_p    $bus_near
set bus_cpf_m    $bus_far
set bus_plate    [expr {-$pitch_x - 4.3}]

side p $y_p
side m $y_m

# ----------------------------------------------------------------------------
# Buses
# ----------------------------------------------------------------------------

set bus_left  [expr {-0.8}]
set bus_right [expr {$last_column * $pitch_x + 0.8}]
foreach y [list $bus_m_p $bus_m_n $bus_p_p $bus_p_n] {
    rect metal5 $bus_left [expr {$y - 0.8}] $bus_right [expr {$y + 0.8}]
}
set bus_bottom [expr {$bus_m_p - 0.5}]
set bus_top    [expr {$bus_p_n + 0.5}]
foreach x [list $bus_near $bus_far] {
    rect metal4 [expr {$x - 0.5}] $bus_bottom [expr {$x + 0.5}] $bus_top
}

# ----------------------------------------------------------------------------
# Ground
# ----------------------------------------------------------------------------
# The two rings are joined in metal3 at both ends of the shared rows. A
# substrate tap between those rows gives the plates' substrate capacitance
# its vss node.

set x_vss [expr {-$pitch_x}]
foreach x [list $x_vss $x_ring_right] {
    rect metal3 [expr {$x - 0.5}] $bus_m_n [expr {$x + 0.5}] $bus_p_p
}

set tap_y [expr {($bus_m_n + $bus_p_p) / 2.0}]
rect psd    [expr {$x_vss - 0.5}]   [expr {$tap_y - 0.5}]   [expr {$x_vss + 0.5}]   [expr {$tap_y + 0.5}]
rect psc    [expr {$x_vss - 0.085}] [expr {$tap_y - 0.085}] [expr {$x_vss + 0.085}] [expr {$tap_y + 0.085}]
rect locali [expr {$x_vss - 0.3}]   [expr {$tap_y - 0.3}]   [expr {$x_vss + 0.3}]   [expr {$tap_y + 0.3}]
rect viali  [expr {$x_vss - 0.085}] [expr {$tap_y - 0.085}] [expr {$x_vss + 0.085}] [expr {$tap_y + 0.085}]
rect metal1 [expr {$x_vss - 0.2}]   [expr {$tap_y - 0.3}]   [expr {$x_vss + 0.2}]   [expr {$tap_y + 0.3}]
via1 $x_vss $tap_y
via2 $x_vss $tap_y

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# In subcircuit order: plates on their metal3 buses, gates on metal5,
# outputs on metal4 and vss on the ring link.

set plate_mid [expr {($rows / 2) * $pitch_y}]
set index 1
foreach {net layer x y} [list \
        cp    metal3 $bus_plate [expr {$y_p + $plate_mid}] \
        cm    metal3 $bus_plate [expr {$y_m + $plate_mid}] \
        gn_p  metal5 0 $bus_p_n \
        gp_p  metal5 0 $bus_p_p \
        gn_m  metal5 0 $bus_m_n \
        gp_m  metal5 0 $bus_m_p \
        ota_p metal4 $bus_near $bus_top \
        ota_m metal4 $bus_far  $bus_top \
        vss   metal3 $x_vss $tap_y] {
    if {$net in {ota_p ota_m}} { set y [expr {$y - 0.5}] }
    box [grid [expr {$x - 0.2}]]um [grid [expr {$y - 0.2}]]um [grid [expr {$x + 0.2}]]um [grid [expr {$y + 0.2}]]um
    label $net c $layer
    port make $index
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
set bbox [box values]
puts [format "cap_array size (um): %.2f x %.2f" [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]]
drc catchup
drc count total
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
