# ----------------------------------------------------------------------------
# mim_unit.tcl  plate capacitance Magic extracts on one MiM unit
# ----------------------------------------------------------------------------
# Run with: magic -dnull -noconsole -rcfile <sky130A.magicrc> bench/study/mim_unit.tcl
# Writes into $APS_BUILD/study/mim_unit (default build) and prints the
# capacitance between the plates that the extraction adds beside the device.

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] layout common.tcl]

aps::run {
set folder [file join [aps::build_dir] study mim_unit]
file delete -force $folder
file mkdir $folder
cd $folder

# One unit of the storage capacitor as aps_sample draws it
set width  9.5
set length 25.61
snap internal
load mim_unit -silent
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $width l $length nx 1 ny 1 bconnect 0 tconnect 1]]
save mim_unit

# Extraction with every coupling capacitor kept
extract all
ext2spice cthresh 0
ext2spice -o mim_unit.spice

# Device and the capacitor between its two plates
set file [open mim_unit.spice]
set text [read $file]
close $file
set device ""
set plates ""
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[lindex $words 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
        set device [lrange $words 1 2]
    }
}
if {$device eq ""} {
    aps::fail "no MiM device in [file join $folder mim_unit.spice]"
}
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[string match C* [lindex $words 0]]
        && [lsort [lrange $words 1 2]] eq [lsort $device]} {
        set plates [lindex $words 3]
    }
}
if {$plates eq ""} {
    aps::fail "no capacitor between the plates in [file join $folder mim_unit.spice]"
}
puts [format "unit %.2f x %.2f um, device between %s" $width $length [join $device " and "]]
puts "capacitance between the plates beside the device: $plates"
}
