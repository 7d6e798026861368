# ----------------------------------------------------------------------------
# miss.test  one passing case and one failing case that is listed
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

test miss-pass {passes} -body {expr {1 + 1}} -result 2
test miss-listed {fails and is listed in misses} -body {expr {1 + 1}} -result 3
cleanupTests
