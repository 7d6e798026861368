# ----------------------------------------------------------------------------
# decks.test  gmin and column load of every deck written
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tool/pdcap.tcl
foreach part {
    common spice ngspice setup devices eq9 plot resetnoise tranref lag schemes frames
    pixel settling readout readout_find readout_deck readout_results match
} {
    source $root/tool/$part.tcl
}
source $root/tests/tool.tcl
set cases     $root/tests/cases
set schematic $root/netlist/aps_pixel.spice
set core      $root/netlist/aps_core4.spice
set extracted $root/build/extracted/aps_pixel.spice

# Contexts at tt on the schematic pixel and on the schematic core
set pixel_context [setup::context decks_test [dict create corner tt netlist $schematic]]
set core_context  [setup::context decks_test [dict create corner tt netlist $core]]
setup::prepare $pixel_context
set reset_device [devices::reset_device $schematic]

# A noiseless trajectory of the reset window for the transient reference
set trajectory [dict create time {0.0 1.2e-6} id {1e-9 1e-9} vds {1.0 1.0} gds {0.0 0.0}]

# The deck of the lag tile study, its script sourced without its runs
proc tile_deck {context} {
    global root
    set study [interp create]
    try {
        $study eval [list set argv {}]
        $study eval [list source [file join $root bench study lag_tile.tcl]]
        return [$study eval [list deck $context 16 ""]]
    } finally {
        interp delete $study
    }
}

# The deck of bench/pd_cap.tcl, run on the extracted pixel
proc pd_cap_deck {} {
    global root extracted
    if {![file exists $extracted]} {
        error "$extracted is missing: run make all first"
    }
    exec [info nameofexecutable] [file join $root bench pd_cap.tcl] $extracted
    return [common::read_file [file join $root build runs pd_cap_bench deck.sp] deck]
}

# Deck writers: name -> script that gives the deck's text
set writers {
    resetnoise_flash      {captured_deck {resetnoise::flash_run $pixel_context $reset_device}}
    resetnoise_overdriven {captured_deck {resetnoise::overdriven_run $pixel_context $reset_device 2.4}}
    resetnoise_kit        {captured_deck {resetnoise::kit_run $pixel_context $reset_device {{3.3 {2.3 2.4}}}}}
    tranref               {captured_deck {tranref::reference_run $pixel_context $trajectory 2.4}}
    schemes_run           {captured_deck {schemes::run $pixel_context flash \
                               [schemes::variant $pixel_context flash $ngspice::root] 3.3}}
    schemes_floor         {captured_deck {schemes::floor_run $pixel_context}}
    frames                {captured_deck {frames::run $pixel_context flash 2.7e-9}}
    readout               {captured_deck {readout::analyse $core_context 20e-6}}
    pdcap                 {captured_deck {pdcap::measure $extracted [pdcap::pixel $extracted]}}
    lag                   {lag::deck $core_context {}}
    lag_tight             {lag::deck $core_context {reltol 1e-7 step 2.5e-9}}
    pixel                 {pixel::deck $core_context $core}
    lag_tile              {tile_deck $core_context}
    pd_cap                {pd_cap_deck}
    match                 {match::deck 2 1 4 101}
}

# ---- gmin ------------------------------------------------------------------

test decks-gmin-every-writer {every deck writer states the tool's gmin once} -body {
    set result {}
    dict for {writer script} $writers {
        set deck [eval $script]
        lappend result $writer [ngspice::stated_gmin [split $deck \n] $writer]
    }
    set result
} -result {resetnoise_flash 1e-12 resetnoise_overdriven 1e-12 resetnoise_kit 1e-12 tranref 1e-12 schemes_run 1e-12 schemes_floor 1e-12 frames 1e-12 readout 1e-12 pdcap 1e-12 lag 1e-12 lag_tight 1e-12 pixel 1e-12 lag_tile 1e-12 pd_cap 1e-12 match 1e-12}

test decks-gmin-static {the static lag and pixel decks state ngspice's default} -body {
    lmap bench {lag pixel} {
        ngspice::stated_gmin [spice::lines $root/bench/$bench.sp] $bench
    }
} -result {1e-12 1e-12}

test decks-gmin-none {a deck without gmin fails} -body {
    ngspice::stated_gmin {{.options reltol=1e-6} {.end}} deck
} -returnCodes error -result {deck states gmin 0 times, not once}

test decks-gmin-twice {a deck stating gmin twice fails} -body {
    ngspice::stated_gmin {{.options gmin=1e-12} {.options reltol=1e-6 gmin=1e-12}} deck
} -returnCodes error -result {deck states gmin 2 times, not once}

test decks-gmin-garbled {a gmin that is not a number fails} -body {
    ngspice::stated_gmin {{.options gmin=1e-1x2}} deck
} -returnCodes error -result {deck: gmin is not a number: '1e-1x2'}

test decks-gmin-comment {a gmin in a comment or another statement is not stated} -body {
    ngspice::stated_gmin {{* .options gmin=1e-12} {.param gmin=1e-12}} deck
} -returnCodes error -result {deck states gmin 0 times, not once}

test decks-gmin-suffix {a gmin with a scale suffix reads as its value} -body {
    ngspice::stated_gmin {{.OPTIONS reltol=1e-6 GMIN=1p}} deck
} -result 1e-12

# The bench run by hand must state the tool's gmin, a hair above or below
# it fails
test decks-gmin-by-hand {a bench by hand stating another gmin fails} -body {
    lmap value {1.001e-12 0.999e-12 1e-12} {
        catch {lag::by_hand [list title ".options gmin=$value"] $core_context} message
        set message
    }
} -match glob -result {{lag: the bench by hand states gmin=1.001e-12, not the tool's 1e-12} {lag: the bench by hand states gmin=9.99e-13, not the tool's 1e-12} {title*}}

test decks-gmin-by-hand-none {a bench by hand without gmin fails} -body {
    lag::by_hand {title {.options reltol=1e-6}} $core_context
} -returnCodes error -result {lag: the bench by hand states gmin 0 times, not once}

# ---- column load -----------------------------------------------------------

# Words of the column's own bias device, as written
set column_words [lmap {key value} \
    [dict get [devices::column_bias_device $resetnoise::column_netlist aps_column] settings] {
        string cat $key = $value
    }]

# Column loads of DECK, or an error: each COL is loaded by a copy of the
# column's bias device, gated by its own diode-connected copy fed the
# column's current. Returns the count of loads.
proc loads {deck} {
    global column_words
    set fet $devices::fet_model
    set count 0
    foreach line [split $deck \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp {^XM4(.*)$} [lindex $words 0] -> suffix]} {
            continue
        }
        if {[lrange $words 2 end] ne [list vbn$suffix vss vss $fet {*}$column_words]} {
            error "load XM4$suffix is not the column's own device: $line"
        }
        set diode "XMB$suffix vbn$suffix vbn$suffix vss vss $fet [join $column_words]"
        set source "Ibias$suffix vdd vbn$suffix 2e-06"
        foreach wanted [list $diode $source] {
            if {[lsearch -exact [lmap item [split $deck \n] {join [regexp -all -inline {\S+} $item]}] \
                    $wanted] < 0} {
                error "load XM4$suffix has no line '$wanted'"
            }
        }
        incr count
    }
    return $count
}

test decks-load-shared {every deck of the reset testbench loads each COL with the column's own device} -body {
    set result {}
    foreach writer {resetnoise_flash resetnoise_overdriven tranref schemes_run schemes_floor frames} {
        lappend result $writer [loads [eval [dict get $writers $writer]]]
    }
    set result
} -result {resetnoise_flash 1 resetnoise_overdriven 1 tranref 25 schemes_run 1 schemes_floor 1 frames 4}

cleanupTests
