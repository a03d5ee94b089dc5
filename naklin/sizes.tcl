namespace eval naklin::sizes {}

# design/sizes.tcl as a dict of device -> {param value}, read in a safe interpreter.
proc naklin::sizes::read {path} {
    set entries [naklin::array_of $path size "no such sizes file"]
    set sizes [dict create]
    foreach {key value} $entries {
        if {![regexp {^([A-Za-z][A-Za-z0-9_]*)\.(w|l|nf)$} $key -> device param]} {
            error "$path: size($key) is not DEVICE.w, .l or .nf"
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "$path: size($key) = '$value' is not a positive number"
        }
        dict set sizes $device $param $value
    }
    return $sizes
}

# Compare the sizes with the instances X<device> of the netlists. Finger width and length
# are in um, and nf is the instance's m. Returns a list of differences, empty when equal.
proc naklin::sizes::compare {sizes instances} {
    set differences {}
    set scale {w 1e-6 l 1e-6 nf 1}
    set key {w w l l nf m}
    dict for {device params} $sizes {
        set name X$device
        if {![dict exists $instances $name]} {
            lappend differences "$device: no instance $name in the netlists"
            continue
        }
        set have [dict get $instances $name params]
        dict for {param value} $params {
            set spice [dict get $key $param]
            set want [expr {$value * [dict get $scale $param]}]
            if {![dict exists $have $spice]} {
                if {$param eq "nf" && $value == 1} continue
                lappend differences "$device: $name has no $spice= (sizes say $value)"
                continue
            }
            set got [dict get $have $spice]
            if {abs($got - $want) > 1e-9 * abs($want)} {
                lappend differences "$device: $spice is [format %g $got] in $name, [format %g $want] in the sizes"
            }
        }
    }
    dict for {name instance} $instances {
        set device [string range $name 1 end]
        if {![dict exists $sizes $device]} {
            lappend differences "$name in [dict get $instance cell] has no entry in the sizes"
        }
    }
    return $differences
}

# A netlist's text with the w, l and m of every instance X<device> that the sizes hold set to
# them. An instance that the sizes give more than one finger must already carry m=.
proc naklin::sizes::apply {sizes text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^X(\S+)\s} $line -> device] && [dict exists $sizes $device]} {
            dict for {param value} [dict get $sizes $device] {
                set key [dict get {w w l l nf m} $param]
                set written [expr {$param eq "nf" ? [format %d [expr {round($value)}]] : "[format %.10g $value]u"}]
                if {![regsub "\\s$key=\\S+" $line " $key=$written" line]} {
                    if {$param eq "nf" && $value == 1} continue
                    error "line $number: X$device has no $key= to set to $written"
                }
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}
