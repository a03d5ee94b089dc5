package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path $root
package require naklin
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
