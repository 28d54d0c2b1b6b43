# ---------------------------------------------------------------------------
# keep_cells.tcl   Kit cells of the RTL kept through the flow
# ---------------------------------------------------------------------------

# The flow's remove_buffers takes out the clock buffer and the output buffers
# that the RTL instantiates, so they are marked dont_touch. This runs after the
# power grid, because global_connect skips dont_touch instances and would
# leave their supply pins open.
set kept [get_cells {clock_buffer drive_*}]

if {[llength $kept] == 0} {
    error "no kit cells of the RTL found"
}

set_dont_touch $kept
