namespace eval naklin::proof {
    namespace import ::naklin::network::sub ::naklin::network::mag
    # A product less than depth dB under its tone is held within power dB of its reference,
    # a deeper one by its error vector, at least vector dB under the tone.
    variable limits [dict create depth 85.0 power 0.1 vector 125.0]
    # The hand sizing's input, which gives the committed block a deep null (design review RZ2).
    variable variant [dict create cgs 0.44e-12 ls 1.93e-9 lg 7.87e-9]
    # Every long record runs from first to first + length. Starts are judged every
    # start_step samples (6.25 ns) over one beat period, span.
    variable first 20e-9
    variable length 1000e-9
    variable start_step 512
    variable span 100e-9
    # weighted is the mean of four windows taken twice over: seven windows 25 ns apart
    # weighted 1, 2, 3, 4, 3, 2, 1 over 16.
    variable schemes {single {windows 1 order 1} two {windows 2 spacing 50e-9 order 1} \
        four {windows 4 spacing 25e-9 order 1} weighted {windows 4 spacing 25e-9 order 2}}
}

# The two-tone proofs of the method and the settle, and the side-by-side cost (a study outside
# CI). It writes its tables to -out and keeps every run in -work, where a run whose deck has
# not changed and whose outputs are whole is not run again.
proc naklin::proof::main {arguments} {
    set options [naklin::options proof [dict create -design design -bench benches/sparam.sp \
        -work build/proof -out build/proof/report.md -jobs 4 -chosen "" \
        -kit $naklin::ngspice::kit] $arguments]
    if {[dict get $options -chosen] ne ""} { return [chosen_main $options] }
    dict with options {}
    set -work [file normalize ${-work}]
    file mkdir ${-work}
    set netlists [dict create committed [netlist [glob -directory ${-design} lna*.spice] [file join ${-work} committed.spice]] \
        variant [variant ${-design} [file join ${-work} variant]]]
    set blocks [dict create committed [dict get [naklin::bench::read ${-bench}] block] \
        variant [variant_block [dict get [naklin::bench::read ${-bench}] block]]]
    set context [dict create work ${-work} jobs ${-jobs} kit ${-kit} netlists $netlists blocks $blocks]

    # the variant's best bias at tt and ss_hot
    set biases [dict create]
    foreach corner {tt ss_hot} {
        dict set biases $corner [best_bias $context $corner]
    }

    set configs [configs $biases]
    set records [long_runs $context $configs]
    set analysis [dict create]
    foreach config $configs {
        set name [dict get $config name]
        dict set analysis $name [analyse_config $config [dict get $records $name]]
    }
    set choice [choose $configs $analysis]
    set proofs [proofs $configs $analysis $choice]
    set cost [cost $context [dict get $choice settings]]
    set handle [open ${-out} w]
    puts -nonewline $handle [report $configs $analysis $biases $choice $proofs $cost]
    close $handle
    puts "naklin proof: wrote ${-out}"
    return 0
}

# The cells in one file, as signoff hands them to a command bench.
proc naklin::proof::netlist {files path} {
    set text ""
    foreach file [lsort $files] { append text [naklin::text $file "no cell netlist"] \n }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A scratch copy of the design with the hand sizing's CGS (or the design's own, where cgs is
# ""), and lna_dac without its switch tree and inverters, its vdac held by a DC source at the
# parameter mex_bias. Never the design.
proc naklin::proof::variant {design folder {cgs default}} {
    variable variant
    file mkdir $folder
    if {$cgs eq "default"} { set cgs [dict get $variant cgs] }
    set files {}
    foreach path [lsort [glob -directory $design lna*.spice]] {
        set text [naklin::text $path "no cell netlist"]
        switch -- [file tail $path] {
            lna.spice {
                if {$cgs ne ""} {
                    set side [naklin::size::cmim_side $cgs]
                    set count [regsub -line {^(XCGS gate DEG cap_cmim) w=\S+ l=\S+$} $text "\\1 w=${side}u l=${side}u" text]
                    if {$count != 1} { error "$path: no line XCGS to change" }
                }
            }
            lna_dac.spice {
                set lines {}
                set dropped 0
                foreach line [split $text \n] {
                    if {[regexp {^XM(inv|s)} $line]} { incr dropped; continue }
                    if {[regexp {^\.ends lna_dac} $line]} { lappend lines "Vvdac vdac VSS {mex_bias}" }
                    lappend lines $line
                }
                if {$dropped == 0} { error "$path: no switch or inverter to drop" }
                set text [join $lines \n]
            }
        }
        set copy [file join $folder [file tail $path]]
        set handle [open $copy w]
        puts -nonewline $handle "* scratch copy for naklin proof: [file tail $path] with vdac from a DC source\n$text"
        close $handle
        lappend files $copy
    }
    return [netlist $files [file join $folder variant.spice]]
}

# The benches' block with LG and LS of the hand sizing and the Mex bias as a parameter.
proc naklin::proof::variant_block {block} {
    variable variant
    foreach name {lg ls} {
        set value [format %.6gn [expr {[dict get $variant $name] * 1e9}]]
        if {![regsub -line "^(\\.param .*\\m$name)=\\S+" $block "\\1=$value" block]} {
            error "the benches' block sets no $name"
        }
    }
    return $block
}

proc naklin::proof::corner {name} {
    switch -- $name {
        tt { return {name tt process tt temp 27 vdd 1.2 res typ cap typ} }
        ss_hot { return {name ss_hot process ss temp 85 vdd 1.14 res wcs cap wcs} }
        ff_cold { return {name ff_cold process ff temp -40 vdd 1.26 res bcs cap bcs} }
    }
    error "no corner $name"
}

# The circuit lines of one run: the corner, the cells and the block at a code, or for the
# variant at a bias of vdac.
proc naklin::proof::circuit {context kind corner setting} {
    set work [dict get $context work]
    set header [file join $work header_$corner.spice]
    set handle [open $header w]
    puts $handle [naklin::bench::header [corner $corner]]
    close $handle
    set block [dict get $context blocks $kind]
    set code [expr {$kind eq "committed" ? $setting : 0}]
    set context [dict create block $block header $header netlist [dict get $context netlists $kind]]
    set lines [naklin::twotone_bench::circuit $context $code on]
    if {$kind ne "committed"} { lappend lines [format ".param mex_bias=%.4f" $setting] }
    return $lines
}

# Jobs whose folder holds the same deck and whole outputs from an earlier call are not run again.
proc naklin::proof::run {context jobs} {
    set waiting {}
    foreach job $jobs {
        set folder [dict get $job folder]
        set deck [file join $folder deck.sp]
        set done [expr {[file isfile $deck] && [naklin::text $deck ""] eq [dict get $job deck]}]
        foreach output [dict get $job outputs] {
            if {![file isfile [file join $folder $output]] || [file size [file join $folder $output]] == 0} { set done 0 }
        }
        if {$done && [catch {naklin::ngspice::finish $folder [dict get $job outputs] 0 "" {}} problem] == 0 && $problem eq ""} continue
        lappend waiting $job
    }
    naklin::ngspice::batch $waiting [dict get $context jobs] [dict get $context kit]
}

# The Mex bias of highest IIP3 at -35 dBm, from steps of 10, 2 and 0.5 mV. The sweep keeps its
# own grade, so that a later default does not rerun it.
proc naklin::proof::best_bias {context corner} {
    set settings {settle 150e-9 windows 4 spacing 25e-9 order 1 method trap divisor 2 power_dbm -35}
    set found [dict create]
    set centre 0.53
    foreach {reach step} {0.09 0.01 0.008 0.002 0.0015 0.0005} {
        set jobs {}
        set biases {}
        for {set k [expr {-round($reach / $step)}]} {$k <= round($reach / $step)} {incr k} {
            set bias [format %.4f [expr {$centre + $k * $step}]]
            if {[dict exists $found $bias] || $bias in $biases} continue
            lappend biases $bias
            set folder [file join [dict get $context work] bias_${corner}_[string map {. p} $bias]]
            lappend jobs [naklin::twotone::job $folder "variant at $corner, vdac $bias V" \
                [circuit $context variant $corner $bias] port1 port2 [dict get [corner $corner] temp] $settings]
        }
        run $context $jobs
        foreach bias $biases job $jobs {
            dict set found $bias [naklin::twotone::analyse [dict get $job folder] $settings]
        }
        set centre [best_of $found]
    }
    return [dict create bias $centre sweep $found]
}

# The key of the highest iip3_dbm; of equal ones, the first in order of the keys.
proc naklin::proof::best_of {figures} {
    if {![dict size $figures]} { error "proof: nothing was swept" }
    set best ""
    foreach key [lsort -real [dict keys $figures]] {
        set iip3 [dict get $figures $key iip3_dbm]
        if {$best eq "" || $iip3 > [dict get $figures $best iip3_dbm]} { set best $key }
    }
    return $best
}

# What the proofs run: the committed block at three codes at tt and at the chosen codes of
# ss_hot and ff_cold, and the variant at its best bias at tt and ss_hot, each at -35 and
# -40 dBm. The reference is gear at a sixteenth of the sample step at tt and at an eighth
# elsewhere, and at tt the floor runs the step halved once more.
proc naklin::proof::configs {biases} {
    set configs {}
    foreach {kind corner setting} [list committed tt 2 committed tt 6 committed tt 10 committed ss_hot 9 \
            committed ff_cold 0 variant tt [dict get $biases tt bias] variant ss_hot [dict get $biases ss_hot bias]] {
        foreach level {-35 -40} {
            set label [expr {$kind eq "committed" ? [format c%02d $setting] : [format %.4fV $setting]}]
            lappend configs [dict create name ${kind}_${corner}_${label}_[string map {- m} $level] kind $kind \
                corner $corner setting $setting level $level reference [expr {$corner eq "tt" ? 16 : 8}] \
                floor [expr {$corner eq "tt"}]]
        }
    }
    return $configs
}

proc naklin::proof::long_settings {level method divisor} {
    variable first
    variable length
    set samples [expr {round($length / ([dict get $naklin::twotone::defaults period] / [dict get $naklin::twotone::defaults samples]))}]
    return [dict create settle $first period $length samples $samples windows 1 order 1 power_dbm $level \
        method $method divisor $divisor]
}

# The long records of every config: trap at half the sample step, the gear reference, and at
# tt trap at a quarter. Returns the folder and settings of each config's records.
proc naklin::proof::long_runs {context configs} {
    set jobs {}
    set runs {}
    foreach config $configs {
        dict with config {}
        set grades [list trap [long_settings $level trap 2] reference [long_settings $level gear $reference]]
        if {$floor} { lappend grades floor [long_settings $level trap 4] }
        foreach {grade settings} $grades {
            set folder [file join [dict get $context work] long_${name}_$grade]
            lappend jobs [naklin::twotone::job $folder "$name, $grade" [circuit $context $kind $corner $setting] \
                port1 port2 [dict get [corner $corner] temp] $settings]
            lappend runs $name $grade $folder $settings
        }
    }
    run $context $jobs
    set records [dict create]
    foreach {name grade folder settings} $runs {
        dict set records $name $grade [dict create folder $folder settings $settings]
    }
    return $records
}

# One run of the committed block at tt, code 2, with the first bench's settings (gear at an
# eighth of the sample step, 150 ns, one window) and with the chosen ones, two of each side by
# side, always run afresh.
proc naklin::proof::cost {context chosen} {
    set old {method gear divisor 8 settle 150e-9 windows 1 order 1}
    set new [dict merge {method trap divisor 2} $chosen]
    set jobs {}
    set runs {}
    foreach {label settings} [list old $old new $new] {
        foreach copy {1 2} {
            set folder [file join [dict get $context work] cost_${label}_$copy]
            file delete -force $folder
            lappend jobs [naklin::twotone::job $folder "cost, $label settings" [circuit $context committed tt 2] \
                port1 port2 27 $settings]
            lappend runs $label $folder $settings
        }
    }
    naklin::ngspice::batch $jobs 4 [dict get $context kit]
    set result [dict create]
    foreach {label folder settings} $runs {
        set run [naklin::twotone::settings $settings]
        set length [expr {[dict get $run settle] + [naklin::twotone::record $run] * [dict get $run period] / [dict get $run samples]}]
        dict lappend result $label [dict merge [naklin::twotone::usage $folder] \
            [dict create length $length iip3 [dict get [naklin::twotone::analyse $folder $settings] iip3_dbm]]]
    }
    return $result
}
