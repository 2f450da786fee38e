read_db $::env(BAZLO_ODB)
set block [ord::get_db_block]

# routing rules on the final layout, fill included
drt::check_drc -output_file drc.rpt -marker_name final
puts "routing markers [[$block findMarkerCategory final] getMarkerCount]"

check_antennas -report_file antenna.rpt

# standard cells, fill, decap and taps left out
set cells 0
set area 0.0
set micron [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[regexp {fill|decap|tapvpwrvgnd} [$master getName]]} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
puts "standard cells $cells"
puts [format "standard cell area %.1f" $area]
