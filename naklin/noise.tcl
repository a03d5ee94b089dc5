namespace eval naklin::noise {
    variable boltzmann 1.380649e-23
    variable t0 290.0

    # parts of the sizing's noise model, by element path in the block's decks
    variable parts {
        LG rlg
        LS rls
        LL rll
        Mm *.xlna.xgm.xmm.*
        Mex *.xlna.xgm.xmex.*
        Mcg *.xlna.xcg.xmcg.*
        rest *.xlna.xrl.*
        rest *.xlna.xbias.xmb.*
        rest *.xlna.xbias.xrbias.*
        rest *.xlna.xdac.xrex.*
    }
}

# The vectors of an ASCII raw file of one point, as a list of name and value in file order.
# ngspice repeats some names (a device's flicker noise), so this is a list and not a dict.
proc naklin::noise::read_raw {path} {
    set lines [split [naklin::text $path "no raw file"] \n]
    set header [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {$line eq "Variables:"} break
        if {[regexp {^([^:]+):\s*(.*)$} $line -> key value]} { dict set header $key $value }
    }
    if {$number == [llength $lines]} { error "$path: no Variables: line" }
    foreach key {Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $key]} { error "$path: no '$key:' line" }
    }
    if {[dict get $header Flags] ne "real"} { error "$path: flags '[dict get $header Flags]', a real plot was expected" }
    set count [dict get $header {No. Variables}]
    if {![string is integer -strict $count] || $count < 1} { error "$path: '$count' variables" }
    if {[dict get $header {No. Points}] ne "1"} { error "$path: [dict get $header {No. Points}] points, one was expected" }

    set names {}
    for {set k 0} {$k < $count} {incr k} {
        set line [lindex $lines $number]
        incr number
        if {![regexp {^\s+(\d+)\s+(\S+)\s+\S+} $line -> index name] || $index != $k} {
            error "$path:$number: variable $k expected, '$line' found"
        }
        lappend names $name
    }
    if {[lindex $lines $number] ne "Values:"} { error "$path:[expr {$number + 1}]: no Values: line after $count variables" }
    incr number

    set result {}
    foreach name $names k [lsearch -all $names *] {
        set line [lindex $lines $number]
        incr number
        set pattern [expr {$k == 0 ? {^\s*0\s+(\S+)\s*$} : {^\s+(\S+)\s*$}}]
        if {![regexp $pattern $line -> value] || ![string is double -strict $value]} {
            error "$path:$number: value of $name expected, '$line' found"
        }
        lappend result $name $value
    }
    foreach line [lrange $lines $number end] {
        incr number
        if {[string trim $line] ne ""} { error "$path:$number: '$line' after the values" }
    }
    return $result
}

# The part of the sizing's noise model that an element belongs to, or "other".
proc naklin::noise::part_of {element} {
    variable parts
    foreach {part pattern} $parts {
        if {[string match $pattern $element]} { return $part }
    }
    return other
}

# Each element's share of F - 1 from the raw file of `.noise ... 1`, against a source of rs at
# 290 K, and the sum of the shares by part. An element's total is the vector that no other
# vector's name leads, followed by "_"; the others are its parts (flicker, thermal, ...).
proc naklin::noise::contributions {path rs} {
    variable boltzmann
    variable t0
    set vectors [read_raw $path]
    set seen [dict create]
    foreach {name value} $vectors { dict set seen $name $value }
    foreach name {onoise_spectrum inoise_spectrum} {
        if {![dict exists $seen $name]} { error "$path: no $name" }
    }
    set onoise [dict get $seen onoise_spectrum]
    set inoise [dict get $seen inoise_spectrum]
    if {$onoise <= 0 || $inoise <= 0} { error "$path: no noise at the output" }

    set totals [dict create]
    dict for {name value} $seen {
        if {![string match onoise_* $name] || $name eq "onoise_spectrum"} continue
        set leads 0
        foreach end [lsearch -all [split $name ""] _] {
            if {[dict exists $seen [string range $name 0 $end-1]]} { set leads 1; break }
        }
        if {!$leads} { dict set totals [string range $name 7 end] $value }
    }
    if {![dict size $totals]} { error "$path: no noise of any element" }
    set sum 0.0
    dict for {element value} $totals { set sum [expr {$sum + $value ** 2}] }
    if {abs($sum / $onoise ** 2 - 1.0) > 1e-6} {
        error [format "%s: the elements add up to %.9g V2/Hz at the output, not %.9g (%.2g off, limit 1e-6)" \
            $path $sum [expr {$onoise ** 2}] [expr {$sum / $onoise ** 2 - 1.0}]]
    }

    set source [expr {4.0 * $boltzmann * $t0 * $rs * ($onoise / $inoise) ** 2}]
    set elements [dict create]
    set by_part [dict create]
    dict for {element value} $totals {
        set share [expr {$value ** 2 / $source}]
        dict set elements $element $share
        set part [part_of $element]
        set before [expr {[dict exists $by_part $part] ? [dict get $by_part $part] : 0.0}]
        dict set by_part $part [expr {$before + $share}]
    }
    return [dict create elements $elements parts $by_part \
        nf_db [expr {10.0 * log10(1.0 + $inoise ** 2 / (4.0 * $boltzmann * $t0 * $rs))}]]
}

# The key of the largest value in a dict, the first of equal ones.
proc naklin::noise::largest {elements} {
    if {![dict size $elements]} { error "no elements to choose from" }
    set best ""
    dict for {element share} $elements {
        if {$best eq "" || $share > [dict get $elements $best]} { set best $element }
    }
    return $best
}

# The instance path of a noise element, without ngspice's device prefix and the kit's inner
# device: n.xlna.xbias.xmen_p.nsg13_lv_pmos is xlna.xbias.xmen_p.
proc naklin::noise::instance {element} {
    set path [regsub {^[a-z]\.} $element ""]
    if {[regexp {^(.+)\.(?:nsg13_\w+|nr\d+|r\d+)$} $path -> outer]} { return $outer }
    return $path
}
