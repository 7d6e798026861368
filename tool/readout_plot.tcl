# ----------------------------------------------------------------------------
# readout_plot.tcl  plot of the readout noise densities
# ----------------------------------------------------------------------------

# ---- plot ------------------------------------------------------------------

# Input densities of the roles, V/sqrt(Hz)
proc readout::role_spectra {folder judged gain corner} {
    set result [dict create]
    foreach entry $judged {
        set role [dict get $entry role]
        set table [readout::read_spectrum [file join $folder spectrum_[dict get $entry key].txt] \
            [dict get $entry key] [dict get $entry bsim] $corner]
        set sum [lmap thermal [dict get $table thermal] flicker [dict get $table flicker] {
            expr {$thermal + $flicker}
        }]
        if {[dict exists $result $role]} {
            set sum [lmap a [dict get $result $role] b $sum {expr {$a + $b}}]
        }
        dict set result $role $sum
        dict set result frequency [dict get $table frequency]
    }
    foreach role {m2 m3 m4 mb} {
        dict set result $role [lmap v2 [dict get $result $role] {expr {sqrt($v2) / $gain}}]
    }
    return $result
}

# PNG with its script and data
proc readout::plot {spectra png title} {
    set stem [file rootname $png]

    # Data
    set file [open $stem.txt w]
    puts $file "# frequency_hz m2 m3 m4 mb (nV/sqrt(Hz) at PD)"
    foreach f [dict get $spectra frequency] m2 [dict get $spectra m2] m3 [dict get $spectra m3] \
        m4 [dict get $spectra m4] mb [dict get $spectra mb] {
        puts $file [format "%.6e %.6e %.6e %.6e %.6e" $f \
            [expr {$m2 * 1e9}] [expr {$m3 * 1e9}] [expr {$m4 * 1e9}] [expr {$mb * 1e9}]]
    }
    close $file

    # Script
    set data [plot::quote $stem.txt]
    set file [open $stem.gp w]
    puts $file [join [list \
        "set terminal pngcairo size 900,600 font 'sans,11'" \
        "set output [plot::quote $png]" \
        "set title [plot::quote $title] noenhanced" \
        "set logscale xy" \
        "set xrange \[1e3:1e10\]" \
        "set format x '10^{%L}'" \
        "set xlabel 'frequency (Hz)'" \
        "set ylabel 'noise density at PD (nV/sqrt(Hz))'" \
        "set grid" \
        "set key top right" \
        "plot $data using 1:2 with lines lw 2 title 'M2, both fingers', \\" \
        "     $data using 1:3 with lines lw 2 title 'M3', \\" \
        "     $data using 1:4 with lines lw 2 title 'M4', \\" \
        "     $data using 1:5 with lines lw 2 title 'MB, ten devices'"] \n]
    close $file
    return [plot::draw $stem.gp $png]
}
