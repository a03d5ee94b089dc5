namespace eval naklin::spice {}

# A SPICE number with an optional scale suffix and unit (1.8u, 5k, 2meg, 0.13um).
proc naklin::spice::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "not a SPICE number: '$text'"
    }
    set scale 1.0
    foreach {name factor} $scales {
        if {[string match ${name}* $suffix]} {
            set scale $factor
            break
        }
    }
    return [expr {double($mantissa) * $scale}]
}

# Instances of every subcircuit in a deck, as a dict of instance name ->
# {cell CELL model MODEL nodes {...} params {key value ...}}. Values are in SI units.
proc naklin::spice::instances {path} {
    set text [naklin::text $path "no such netlist"]

    # join continuation lines
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} { error "$path:$number: continuation with nothing before it" }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    set found [dict create]
    set cell ""
    foreach entry $lines {
        lassign $entry number line
        regsub {\s\$.*$} $line "" line
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line "="]]
        set head [string tolower [lindex $words 0]]
        switch -glob -- $head {
            .subckt {
                if {$cell ne ""} { error "$path:$number: .subckt inside $cell" }
                set cell [lindex $words 1]
                if {$cell eq ""} { error "$path:$number: .subckt without a name" }
            }
            .ends {
                if {$cell eq ""} { error "$path:$number: .ends without .subckt" }
                set cell ""
            }
            .* { }
            x* {
                if {$cell eq ""} { error "$path:$number: instance outside a subcircuit" }
                set params [dict create]
                set positional {}
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                        if {[catch {naklin::spice::number $value} parsed]} {
                            error "$path:$number: $key: $parsed"
                        }
                        dict set params [string tolower $key] $parsed
                    } elseif {[dict size $params]} {
                        error "$path:$number: '$word' after the parameters"
                    } else {
                        lappend positional $word
                    }
                }
                if {[llength $positional] < 2} { error "$path:$number: instance without nodes and model" }
                set name [lindex $words 0]
                if {[dict exists $found $name]} { error "$path:$number: $name is defined twice" }
                dict set found $name [dict create cell $cell model [lindex $positional end] \
                    nodes [lrange $positional 0 end-1] params $params]
            }
            default { error "$path:$number: cannot read '$line'" }
        }
    }
    if {$cell ne ""} { error "$path: $cell has no .ends" }
    return $found
}
