package provide naklin 0.1
namespace eval naklin {}
source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] sizes.tcl]
