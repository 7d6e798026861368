# ----------------------------------------------------------------------------
# tool_echo.tcl  stand-in tool that prints its case
# ----------------------------------------------------------------------------

puts "case = [lindex $argv 0]"
if {[lindex $argv 0] eq "fail"} {
    exit 1
}
