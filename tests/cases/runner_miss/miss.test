# ----------------------------------------------------------------------------
# miss.test  one passing case and two failing cases that are listed
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import -force tcltest::*

test miss-pass {passes} -body {expr {1 + 1}} -result 2
test miss-listed {fails and is listed in misses} -body {expr {1 + 1}} -result 3

# An expected error with another message fails its assertion
test miss-message {fails on the error message and is listed in misses} -body {
    error "one message"
} -returnCodes error -result "another message"
cleanupTests
