# Clock-to-pin delays ahead of each output buffer
source [file join [file dirname [info script]] sta_load.tcl]

# Take the latest arrival at the input of the cell that drives each output
# port, less the launching clock edge at the clk port.
foreach port [all_outputs] {
    set name [get_full_name $port]
    set latest ""
    foreach path_end [find_timing_paths -to $port -path_delay max -group_path_count 100 -endpoint_path_count 100] {
        set points [get_property $path_end points]
        if {[llength $points] < 4} {
            error "path to $name is too short for a driving cell"
        }
        set launch [get_property [lindex $points 0] arrival]
        set buffer_in [get_property [lindex $points end-2] pin]
        set buffer_out [get_property [lindex $points end-1] pin]
        set cell [get_cells -of_objects $buffer_in]
        if {[get_full_name $cell] ne [get_full_name [get_cells -of_objects $buffer_out]]} {
            error "path to $name does not end in one driving cell"
        }
        set delay [expr {[get_property [lindex $points end-2] arrival] - $launch}]
        if {$latest eq "" || $delay > $latest} {
            set latest $delay
            set driver "[get_full_name $cell] [get_property $cell ref_name] [get_full_name $buffer_in]"
        }
    }
    if {$latest eq ""} {
        error "no timed path reaches $name"
    }
    puts [format "delay %s %s %.4f" $name $driver $latest]
}
