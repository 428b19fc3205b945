# The block bias_generator: the core and the bank as subcells, and the top cell's port labels.
set here [file dirname [file normalize [info script]]]
foreach library {geometry cell devices router ports arrays} {
    source [file join $here lib $library.tcl]
}

draw {
    set root [file normalize [file join $here .. ..]]
    set gds [output_path $root bias_generator]
    source [file join $here core.tcl]
    source [file join $here bank.tcl]

    # TOP CELL
    # Each port's label sits on a small piece of metal 1 of the top cell's own, over the
    # subcell's wire at the place that the subcell chose.
    start_layout bias_generator
    getcell bias_core child 0 0 parent 0 0
    getcell bias_bank child 0 0 parent 0 0
    set places [dict merge [dict get $core places] $bank_places]
    foreach name $port_names {
        if {![dict exists $places $name]} {
            error "port $name has no metal to carry its label"
        }
        lassign [dict get $places $name] x y
        rect m1 [expr {$x - [grid 0.07]}] [expr {$y - [grid 0.07]}] [expr {$x + [grid 0.07]}] [expr {$y + [grid 0.07]}]
    }
    label_ports $places $port_names

    # AREA
    # The block's box split into the core without its resistor, the resistor (the boxes of RF and
    # the trim segments), the inside of the bank's rings, the rings, and the rest: channel, power-
    # down devices, feed, joins and spacing. Written beside the GDS in um2.
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    set total [expr {($x2 - $x1) * ($y2 - $y1)}]
    lassign [extent bias_core all] x1 y1 x2 y2
    set resistor [dict get $core resistor_area]
    set split [dict create total $total core [expr {($x2 - $x1) * ($y2 - $y1) - $resistor}] \
        resistor $resistor arrays $arrays_area rings $rings_area]
    dict set split rest [expr {$total - [dict get $split core] - $resistor - $arrays_area - $rings_area}]
    set handle [open [file rootname $gds].area w]
    puts $handle "# bias_generator area in um2, written by layout/sky130/bias_generator.tcl"
    dict for {part area} $split {
        puts $handle [format "%-9s %.1f" $part [expr {$area / 40000.0}]]
    }
    close $handle
    write_arrays $gds bias_generator
    write_layout $gds
}
