# ----------------------------------------------------------------------------
# runner.test  the test runner's verdict on broken files and misses
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases $root/tests/cases

# Run the runner on one case folder; returns exit status and its last line
proc run_folder {folder} {
    global root
    set status [catch {exec tclsh $root/tests/all.tcl -testdir $folder 2>@1} output]
    return [list $status [lsearch -inline -regexp [split $output \n] {^\d+ passed, \d+ failed$}]]
}

test runner-broken-file {a test file that stops with an error fails the run} -body {
    run_folder $cases/runner_broken
} -result {1 {1 passed, 1 failed}}

test runner-listed-miss {listed misses that fail their assertions do not fail the run} -body {
    run_folder $cases/runner_miss
} -result {0 {1 passed, 2 failed}}

test runner-listed-miss-stopped {a listed miss that stops with an error fails the run} -body {
    run_folder $cases/runner_stopped
} -result {1 {1 passed, 1 failed}}

test runner-empty {a folder with no test fails the run} -body {
    set folder [makeDirectory runner_empty]
    makeFile "# no listed miss" misses $folder
    run_folder $folder
} -result {1 {0 passed, 0 failed}}

cleanupTests
