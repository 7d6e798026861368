# ----------------------------------------------------------------------------
# broken.test  a test file that stops with an error
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

test broken-first {passes before the file stops} -body {expr {1 + 1}} -result 2
no_such_command
cleanupTests
