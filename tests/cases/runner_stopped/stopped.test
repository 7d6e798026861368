# ----------------------------------------------------------------------------
# stopped.test  a listed miss that stops with an error
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

test stopped-pass {passes} -body {expr {1 + 1}} -result 2
test stopped-listed {stops with an error, though listed in misses} -body {
    no_such_command
} -result 2
cleanupTests
