# capacitance-only extraction of one kit cell; cell, layouts and out are set by the caller
if {[catch {
    drc off
    crashbackups stop
    addpath $layouts
    load $cell -dereference
    extract path $out
    extract all

    # lvs sets rthresh infinite, so no resistor is written; cthresh 0 keeps every capacitor
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -p $out -o [file join $out $cell.spice] $cell
} message]} {
    puts "fidal: extraction of $cell failed: $message"
    exit 1
}
puts "fidal: extracted $cell"
quit -noprompt
