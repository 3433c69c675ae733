# Cell extraction with Magic

proc fail {message} {
    puts stderr "extract.tcl: $message"
    exit 1
}

proc kit_ports {path cell} {
    set handle [open $path]
    set ports {}
    while {[gets $handle line] >= 0} {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" [string trim $line] -> found]} {
            set ports [regexp -all -inline {\S+} $found]
            break
        }
    }
    close $handle
    return $ports
}

# Read the cell and output folder
foreach name {PDK_ROOT WARMVT_CELL WARMVT_EXTRACTED} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set cell $env(WARMVT_CELL)
if {![string match sky130_fd_sc_hd__* $cell]} {
    set cell sky130_fd_sc_hd__$cell
}
set library $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set layout $library/mag/$cell.mag
set output [file normalize $env(WARMVT_EXTRACTED)]/$cell.spice
set here [pwd]

# Check the layout exists
# Magic creates an empty cell for a missing file instead of failing.
if {![file isfile $layout]} {
    fail "$layout: no such layout"
}
file delete -force $output $here/$cell.ext

# Extract into the working folder
# The kit's folder is writable on some installs, so the .ext path is set
# explicitly to keep Magic from writing next to the .mag file.
if {[catch {
    load $layout
    extract path $here
    extract all
} message]} {
    fail "$cell: extraction: $message"
}
if {[feedback count] > 0} {
    fail "$cell: extraction left [feedback count] feedback entries"
}
if {![file isfile $here/$cell.ext]} {
    fail "$cell: no $cell.ext in $here"
}

# Write the netlist without resistance
if {[catch {
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $output
} message]} {
    fail "$cell: ext2spice: $message"
}
if {![file isfile $output]} {
    fail "$cell: ext2spice wrote no $output"
}

# Compare the port order with the kit's SPICE
set expected [kit_ports $library/spice/sky130_fd_sc_hd.spice $cell]
set written [kit_ports $output $cell]
if {$expected eq {}} {
    fail "$cell: not in the kit's SPICE"
}
if {$written ne $expected} {
    fail "$cell: ports {$written} differ from the kit's {$expected}"
}

puts "extract.tcl: $cell: ports $written"
quit -noprompt
