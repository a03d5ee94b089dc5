namespace eval naklin::twotone_bench {
    variable environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD}
    variable slope_limits {2.7 3.3}
    variable floor_limit 0.5
}

# The twotone bench of the specification: the trim search on the block that signoff hands over,
# at one corner or mismatch sample. It prints the chosen code and its intercept, and at a
# corner the intercept with Mex off; at tt it proves the bench on an edge code and the floor
# of the step on the chosen code.
proc naklin::trim::main {arguments} {
    namespace upvar ::naklin::twotone_bench environment environment
    global env
    set options [naklin::options trim [dict create -bench benches/sparam.sp -sizes design/sizes.tcl \
        -settle [dict get $naklin::twotone::defaults settle] -jobs 4 -sample_jobs 1 -kit $naklin::ngspice::kit] $arguments]
    foreach name $environment {
        if {![info exists env($name)] || $env($name) eq ""} { error "$name is not set; signoff runs this bench" }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $env($name)]} { error "$name: $env($name) cannot be read" }
    }
    set corner $env(SIGNOFF_CORNER)
    set sample [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""}]
    array set value [naklin::array_of [dict get $options -sizes] value "no sizes file"]
    if {![info exists value(CODE_$corner)]} { error "[dict get $options -sizes]: no predicted code for $corner" }

    set context [dict create block [dict get [naklin::bench::read [dict get $options -bench]] block] \
        header $env(SIGNOFF_HEADER) netlist $env(SIGNOFF_NETLIST) temp $env(SIGNOFF_TEMP) \
        folder [file join $env(SIGNOFF_DIR) runs] settle [dict get $options -settle] \
        jobs [dict get $options [expr {$sample ? "-sample_jobs" : "-jobs"}]] kit [dict get $options -kit]]
    file mkdir [dict get $context folder]
    set search [dict create spread [expr {$sample ? 1 : 3}]]
    set result [search [list naklin::twotone_bench::evaluate $context] $value(CODE_$corner) $search]

    set code [dict get $result code]
    set figures [list trim_code $code iip3_dbm [dict get $result iip3] \
        iip3_35_dbm [dict get $result iip3_rank] iip3_40_dbm [dict get $result iip3_check] \
        trim_bounded [dict get $result bounded] trim_evaluations [dict get $result evaluations]]
    set failures {}
    if {!$sample} {
        set requests [list [dict create code $code level -35 mex off]]
        if {$corner eq "tt"} {
            set edge [expr {$code < 8 ? 15 : 0}]
            set finer [expr {2 * [dict get $naklin::twotone::defaults divisor]}]
            lappend requests [dict create code $edge level -35] [dict create code $edge level -40] \
                [dict create code $code level -35 divisor $finer]
        }
        set records [naklin::twotone_bench::evaluate $context $requests]
        lappend figures iip3_mex_off_dbm [dict get [lindex $records 0] iip3]
        if {$corner eq "tt"} {
            lassign [lrange $records 1 3] high low fine
            lassign [naklin::twotone_bench::slopes $high $low] slope_low slope_high
            set floor [naklin::twotone_bench::floor [dict get $result reported $code -35] $fine]
            lappend figures slope_code $edge slope_low $slope_low slope_high $slope_high floor_db $floor
            lappend failures {*}[naklin::twotone_bench::judge $slope_low $slope_high $floor]
        }
    }
    lappend figures {*}[naklin::twotone_bench::cost [dict get $context folder]]
    foreach {name number} $figures {
        puts [format "%s = %s" $name [expr {[string is integer -strict $number] ? $number : [format %.6f $number]}]]
    }
    if {[llength $failures]} { error [join $failures "; "] }
    return 0
}

# The count of runs in the bench's run folder and their CPU seconds, from their logs.
proc naklin::twotone_bench::cost {folder} {
    set runs [lsort [glob -nocomplain -type d -directory $folder *]]
    if {![llength $runs]} { error "$folder: no two-tone run" }
    set cpu 0.0
    foreach run $runs { set cpu [expr {$cpu + [dict get [naklin::twotone::usage $run] cpu_s]}] }
    return [list twotone_runs [llength $runs] twotone_cpu_s $cpu]
}

# The IM3 slopes of both products between -35 and -40 dBm on one code, in dB per dB.
proc naklin::twotone_bench::slopes {high low} {
    set levels [expr {[dict get $high level] - [dict get $low level]}]
    lmap key {p_low_dbm p_high_dbm} {
        expr {double([dict get $high $key] - [dict get $low $key]) / $levels}
    }
}

# How far the IM3 powers move when the step is halved, the larger of the two products.
proc naklin::twotone_bench::floor {coarse fine} {
    expr {max(abs([dict get $fine p_low_dbm] - [dict get $coarse p_low_dbm]),
              abs([dict get $fine p_high_dbm] - [dict get $coarse p_high_dbm]))}
}

proc naklin::twotone_bench::judge {slope_low slope_high floor} {
    variable slope_limits
    variable floor_limit
    lassign $slope_limits least most
    set failures {}
    foreach name {low high} slope [list $slope_low $slope_high] {
        if {$slope < $least || $slope > $most} {
            lappend failures [format "the IM3 slope of the %s product on the edge code is %.3f, outside %.1f to %.1f" $name $slope $least $most]
        }
    }
    if {$floor >= $floor_limit} {
        lappend failures [format "halving the step moves the IM3 power by %.3f dB, the limit is %.1f dB" $floor $floor_limit]
    }
    return $failures
}

# The block of the benches at one code, with gex held at VSS where Mex is off.
proc naklin::twotone_bench::circuit {context code mex} {
    set block [dict get $context block]
    set count [regsub -all {corner_code\(vdd\)} $block $code block]
    if {$count != 5} { error "the bench's block sets the code in $count places, 5 were expected" }
    set lines [list ".include [dict get $context header]" ".include [dict get $context netlist]" {*}[split $block \n]]
    if {$mex eq "off"} { lappend lines "Vmexoff xlna.gex 0 0" }
    return $lines
}

# Runs each request as its own ngspice process on the two-tone grade, or on a finer step where
# the request names its divisor, and returns its figures: the intercept of the larger IM3
# product as iip3, the lower product's referred phasor, both IM3 powers, and the level.
proc naklin::twotone_bench::evaluate {context requests} {
    set jobs {}
    set runs {}
    foreach request $requests {
        set code [dict get $request code]
        set level [dict get $request level]
        set divisor [expr {[dict exists $request divisor] ? [dict get $request divisor] : [dict get $naklin::twotone::defaults divisor]}]
        set mex [expr {[dict exists $request mex] ? [dict get $request mex] : "on"}]
        set name [format "c%02d_%s_d%d_%s" $code [string map {- m} $level] $divisor $mex]
        set folder [file join [dict get $context folder] $name]
        set settings [dict create power_dbm $level settle [dict get $context settle] divisor $divisor]
        lappend jobs [naklin::twotone::job $folder "lna twotone $name" [circuit $context $code $mex] port1 port2 \
            [dict get $context temp] $settings]
        lappend runs $folder $settings $level
    }
    naklin::ngspice::batch $jobs [dict get $context jobs] [dict get $context kit]
    lmap {folder settings level} $runs {
        set figures [naklin::twotone::analyse $folder $settings]
        dict create iip3 [dict get $figures iip3_dbm] phasor [dict get $figures phasor_low] level $level \
            p_low_dbm [dict get $figures p_low_dbm] p_high_dbm [dict get $figures p_high_dbm]
    }
}
