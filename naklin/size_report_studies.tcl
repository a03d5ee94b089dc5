# The report's part on the leverage study's inputs, the DAC string and the checks of the IM3
# model and of the drawn gate.
proc naklin::size::mex_lines {chosen targets corners curves checks} {
    set design [dict get $chosen design]
    set trim [dict get $chosen trim]
    set inputs [dict get $chosen inputs]
    set lines {}

    # the study's inputs
    lappend lines "Inputs from the leverage study" "------------------------------" "" \
        {*}[wrap "The leverage study (doc/leverage.md, design/leverage.tcl) chose the gate drive, Mcg, Mex's width\
        and the DAC window from two-tone runs of the whole block at tt and ss_hot over each, and committed the\
        device values of the candidate it ran. The size step builds the block from those inputs by its closed\
        form and stops where what it would write differs from that candidate (design review RZ4). No width comes\
        from the IM3 model: Mm's comes from its current and its VGS below the g3 zero, and the model is kept as a\
        check of direction (below)."] ""
    set rows [list [list CGS [format "%.3f pF" [expr {[dict get $inputs cgs] * 1e12}]]] \
        [list Mcg "[dict get $inputs mcg] fingers"] [list "Mex and Mrep" "[dict get $inputs mex] fingers"] \
        [list "predicted S21 at ss_hot that the drain network keeps" [format "%.1f dB" [dict get $inputs s21_aim]]] \
        [list "DAC window" [format "%.1f to %.1f mV above VGS(Mrep), typical resistors at 27 C" \
            {*}[lmap v [dict get $inputs window] { expr {$v * 1e3} }]]]]
    foreach corner $corners {
        set name [dict get $corner name]
        lappend rows [list "best bias at $name" [format "%.1f mV above VGS(Mrep), code %d" \
            [expr {[dict get $inputs best_$name] * 1e3}] [code_of $trim $name]]]
    }
    lappend lines {*}[table_rst {input value} $rows]

    # the DAC
    lassign [dict get $trim window] low high
    lappend lines "DAC string" "----------" "" \
        {*}[wrap [format "The sixteen taps cover the study's window in fifteen equal steps of %.2f mV, each segment an\
        rppd of %g um wide. Each sign-off corner's code is the tap nearest its best bias, the taps scaled by the\
        string's rppd at the corner." [expr {($high - $low) / 15.0 * 1e3}] [dict get $targets dac_w]]] ""
    set rows {}
    set previous ""
    for {set k 0} {$k < 16} {incr k} {
        set tap [lindex [dict get $design taps] $k]
        set ohm [res_of $design Rdac$k typ 27]
        set users {}
        foreach corner $corners {
            if {[code_of $trim [dict get $corner name]] == $k} { lappend users [dict get $corner name] }
        }
        lappend rows [list $k [format %.1f [expr {$tap * 1e3}]] \
            [expr {$previous eq "" ? "" : [format %.1f [expr {($tap - $previous) * 1e3}]]}] \
            [format "%g x %g um" [dict get $design Rdac$k.w] [dict get $design Rdac$k.l]] [format %.0f $ohm] [join $users {, }]]
        set previous $tap
    }
    lappend lines {*}[table_rst {code "tap (mV)" "step (mV)" "segment below" "Ohm" corners} $rows]

    # the IM3 model against two-tone runs
    lappend lines {*}[im3_check_lines [dict get $checks im3] $targets]

    # the drawn gate
    lappend lines {*}[gate_lines [dict get $checks gate] $targets]
    return $lines
}

# The two-tone bench's grade in words, from its defaults.
proc naklin::size::twotone_grade {} {
    dict with naklin::twotone::defaults {}
    set integration [expr {$method eq "trap" ? "the trapezoidal method with trtol = [format %g $trtol]" : "gear"}]
    set text [format "tones at %.3f and %.3f GHz, %g dBm each, %s at 1/%g of the sample step, %g ns of settling, " \
        [expr {$f1 / 1e9}] [expr {$f2 / 1e9}] $power_dbm $integration $divisor [expr {$settle * 1e9}]]
    set count [llength [naklin::twotone::weights $naklin::twotone::defaults]]
    if {$count == 1} {
        append text [format "one window of %d samples over %g ns" $samples [expr {$period * 1e9}]]
    } else {
        append text [format "the referred bins of %d windows of %d samples over %g ns, %g ns apart, weighted as the mean of %d taken %d times over" \
            $count $samples [expr {$period * 1e9}] [expr {$spacing * 1e9}] $windows $order]
    }
    return "$text, a direct DFT"
}

# Lines of at most width characters from a paragraph of words.
proc naklin::size::wrap {text {width 95}} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            if {$line eq ""} { set line $word } else { append line " " $word }
        }
    }
    if {$line ne ""} { lappend lines $line }
    return $lines
}

proc naklin::size::im3_check_lines {check targets} {
    set rows [dict get $check rows]
    set lines [list "IM3 model against two-tone runs" "--------------------------------" "" \
        {*}[wrap "At tt, two-tone runs of the block ([twotone_grade]) with Mex off and at biases\
        around the leverage study's best give the IM3 phasor of the lower product referred to the\
        fundamentals. Beside each, the model's phasor at the same bias. The model checks direction only."] ""]
    set table {}
    set pairs {}
    set fit {}
    foreach row $rows {
        set bias [dict get $row bias]
        set simulated [dict get $row simulated]
        set predicted [dict get $row predicted]
        set label [expr {$bias eq "off" ? "Mex off" : [format "%.1f mV above VGS(Mrep), %.3f V" [expr {$bias * 1e3}] [dict get $row vgs_ex]]}]
        lappend table [list $label \
            [format "%.3f at %+.0f" [naklin::network::mag [dict get $predicted phasor_low]] [naklin::im3::degrees [dict get $predicted phasor_low]]] \
            [format "%.3f at %+.0f" [naklin::network::mag [dict get $simulated phasor_low]] [naklin::im3::degrees [dict get $simulated phasor_low]]] \
            [format %.0f [angle_apart [dict get $predicted phasor_low] [dict get $simulated phasor_low]]] \
            [format %.2f [dict get $predicted iip3_dbm]] [format %.2f [dict get $simulated iip3_dbm]]]
        lappend pairs [list $label [dict get $predicted phasor_low] [dict get $simulated phasor_low]]
        if {$bias ne "off"} {
            lappend fit [list $bias [dict get $simulated phasor_low] [dict get $simulated phasor_high]]
        }
    }
    lappend lines {*}[table_rst {bias "predicted (1/V^2 at deg)" "simulated" "apart (deg)" "IIP3 predicted (dBm)" "IIP3 simulated"} $table]
    set limit [dict get $targets im3_angle]
    if {[catch {angles_agree $pairs $limit} worst]} {
        lappend lines "The angles do not agree within $limit degrees: $worst."
    } else {
        lappend lines [format "The angles agree within %g degrees (at most %.0f, at %s)." $limit [lindex $worst 1] [lindex $worst 0]]
    }
    set predicted_best [lindex [lindex $fit 1] 0]
    lassign [fitted_best $fit] simulated_best edge
    set apart [expr {abs($simulated_best - $predicted_best) * 1e3}]
    lappend lines [format "A quadratic through the three simulated phasors of each product puts the best bias at %.1f mV%s," \
            [expr {$simulated_best * 1e3}] [expr {$edge ? " (an end of the span, so the best may lie beyond it)" : ""}]] \
        [format "against %.1f mV in the leverage study, %.1f mV apart (limit %.0f mV)." [expr {$predicted_best * 1e3}] $apart \
            [expr {[dict get $targets im3_bias] * 1e3}]] ""
    set body [dict get $check diagnostics body phasor_low]
    set quasistatic [dict get $check diagnostics quasistatic phasor_low]
    set off [dict get [lindex $rows 0] simulated phasor_low]
    lappend lines "The model takes each device's nonlinearity from the quasi-static DC tables, with the body of" \
        "each device on its source. It leaves out the charge nonlinearities (gate and junction capacitances)," \
        "the gate and channel network that rfmode = 1 adds, and the body of Mcg, which floats at RF on Rsub." \
        "Two more runs with Mex off show how far the last two alone turn the simulated phasor" \
        [format "(%.3f at %+.0f degrees as built): with the body of Mcg held to its source at RF by a 1 nF" \
            [naklin::network::mag $off] [naklin::im3::degrees $off]] \
        [format "bench capacitor, %.3f at %+.0f degrees, and with rfmode = 0 on every device, %.3f at %+.0f" \
            [naklin::network::mag $body] [naklin::im3::degrees $body] [naklin::network::mag $quasistatic] \
            [naklin::im3::degrees $quasistatic]] \
        "degrees." ""
    return $lines
}

proc naklin::size::gate_lines {gate targets} {
    set lines [list "Drawn gate of Mm" "----------------" "" \
        "The impedance into the gate of lna_gm at 2.14 GHz, Zg = R + 1 / (j w C), with DEG, mid and gex" \
        "held at the model's operating point, for the schematic at rfmode = 1 and 0 and for the netlist" \
        "that ``signoff extract`` writes from the layout (build/extracted/lna_gm.spice)." ""]
    set rows {}
    foreach name {tt ss_hot} {
        foreach variant {rfmode1 rfmode0 extracted} label {"schematic, rfmode = 1" "schematic, rfmode = 0" extracted} {
            set m [dict get $gate $name measured $variant]
            lappend rows [list $name $label [format %.3f [dict get $m r_ohm]] [format %.2f [dict get $m c_ff]]]
        }
        foreach key {extracted_minus_rfmode1 rfmode1_minus_rfmode0} label {"extracted minus rfmode = 1" "rfmode = 1 minus 0"} {
            set d [dict get $gate $name differences $key]
            lappend rows [list $name $label [format %+.3f [dict get $d r_ohm]] [format %+.2f [dict get $d c_ff]]]
        }
    }
    lappend lines {*}[table_rst {corner variant "R (Ohm)" "C (fF)"} $rows]
    set shift [dict get $gate ss_hot differences extracted_minus_rfmode1]
    lappend lines [format "With that difference at ss_hot put into the model at the gate of Mm (%+.2f fF to VSS, %+.3f Ohm in" \
            [dict get $shift c_ff] [dict get $shift r_ohm]] \
        [format "series), NF at ss_hot moves from %.3f to %.3f dB against the aim of %.1f dB." \
            [dict get $gate nf_schematic] [dict get $gate nf_extracted] [dict get $targets nf_db]] ""
    return $lines
}

# The sparam and supply benches at tt against the model, and with rfmode = 0.
proc naklin::size::bench_lines {checks figures targets} {
    set benches [dict get $checks benches]
    set drawn [dict merge [dict get $benches rfmode1,sparam] [dict get $benches rfmode1,supply]]
    set quasistatic [dict merge [dict get $benches rfmode0,sparam] [dict get $benches rfmode0,supply]]
    set code [dict get $checks codes tt]
    if {[dict get $drawn trim_code] != $code} {
        error "the benches ran at code [dict get $drawn trim_code] at tt, where the sizing predicts code $code"
    }
    set tt [dict get $figures tt]
    set predicted [dict create s21_db [lindex [dict get $tt s21] 0] s11_db_max [dict get $tt s11] \
        s22_db_max [dict get $tt s22] idd_ma [lindex [dict get $tt supply] 0]]
    set lines [list "The benches at tt" "-----------------" "" \
        "The size step runs the sparam and supply benches of the specification (benches/sparam.sp and" \
        "benches/supply.sp) at tt through the lines that signoff runs, on the block as drawn, with" \
        "rfmode = 1 on Mm, Mex and Mcg, and again with rfmode = 0 on every device. The benches set the" \
        [format "code that this report predicts for tt (%d), and the model is taken at the same code." $code] ""]
    set rows {}
    foreach {label key format} {
        "S21 at 2.14 GHz (dB)" s21_db %.2f
        "highest S11 in the band (dB)" s11_db_max %.2f
        "highest S22 in the band (dB)" s22_db_max %.2f
        "lowest mu from 0.1 to 10 GHz" mu_min %.6f
        "where mu is lowest (GHz)" mu_min_ghz %.2f
        "supply, maximum mode (mA)" idd_ma %.3f
        "supply, attenuation mode (mA)" idd_atten_ma %.4f} {
        set model [expr {[dict exists $predicted $key] ? [format $format [dict get $predicted $key]] : ""}]
        set one [dict get $drawn $key]
        set zero [dict get $quasistatic $key]
        lappend rows [list $label $model [format $format $one] [format $format $zero] \
            [format %+.4g [expr {$one - $zero}]]]
    }
    lappend lines {*}[table_rst {figure predicted "bench, rfmode = 1" "bench, rfmode = 0" "rfmode 1 minus 0"} $rows]

    set gain [expr {[dict get $predicted s21_db] - [dict get $drawn s21_db]}]
    lappend lines [format "The model reads S21 %.2f dB %s than the bench (a factor of 2 in the gain would be 3 dB)." \
        [expr {abs($gain)}] [expr {$gain >= 0 ? "higher" : "lower"}]]
    foreach key {s11_db_max s22_db_max} port {S11 S22} {
        set model [dict get $predicted $key]
        set bench [dict get $drawn $key]
        if {abs($model - $bench) <= 1.0} continue
        lappend lines [format "%s differs by %.1f dB, but in linear terms the two reflections differ by only %.3f (%.3f against %.3f)." \
            $port [expr {abs($model - $bench)}] [expr {abs(10.0 ** ($model / 20.0) - 10.0 ** ($bench / 20.0))}] \
            [expr {10.0 ** ($model / 20.0)}] [expr {10.0 ** ($bench / 20.0)}]]
        lappend lines "Far below -10 dB a reflection is the small difference between the port impedance and" \
            "50 Ohm, so a few ohms between the model and the netlist move it by whole decibels. Which part" \
            "of the block the model misses here has not been traced."
    }
    lappend lines "" \
        "Magic's extracted netlist carries no rfmode. signoff's pex puts rfmode = 1 and pre_layout = 0 back" \
        "on each RF finger of the netlist it simulates (seen on lna_gm, see Drawn gate of Mm), so the kit's" \
        "gate network stays after extraction. What does not come back is the part of the gate that" \
        "pre_layout = 0 takes off the device and Magic's wiring does not add, which the Drawn gate of Mm" \
        "table gives as extracted minus rfmode = 1, and which Release 3 stands in for in the extracted" \
        "netlist alone. An extracted netlist that lost rfmode as well would differ from the schematic by" \
        "the rfmode 1 minus 0 column above." ""
    return $lines
}

# NF of the model, the sizing's deck and the noise bench at each sign-off corner, with the
# margins and the split of F - 1 that explains the gap.
proc naklin::size::noise_lines {checks figures targets names} {
    set limit [dict get $checks limits nf_max]
    set aim [dict get $targets nf_db]
    set benches [dict get $checks benches]
    foreach name $names {
        set code [dict get $benches noise,$name trim_code]
        if {$code != [dict get $checks codes $name]} {
            error "the noise bench ran at code $code at $name, where the sizing predicts code [dict get $checks codes $name]"
        }
    }
    set lines [list "Noise figure" "------------" "" \
        "NF at 2.14 GHz in dB at each sign-off corner, at the corner's predicted code: the model, the" \
        ".noise run of the sizing's own deck, and the noise bench of the specification (benches/noise.sp)" \
        "through the lines that signoff runs. The margin is to the specification's limit of" \
        [format "%.1f dB and the reserve to the sizing's aim of %.1f dB on the schematic, which leaves room for" $limit $aim] \
        "extraction." ""]
    set rows {}
    foreach {label key} {"predicted" model "sizing's deck" deck "noise bench" bench "bench minus predicted" gap \
            "margin to the limit" margin "reserve to the aim" reserve} {
        set row [list $label]
        foreach name $names {
            lassign [dict get $figures $name nf] model deck
            set bench [dict get $benches noise,$name nf_db]
            set value [dict get [dict create model $model deck $deck bench $bench gap [expr {$bench - $model}] \
                margin [expr {$limit - $bench}] reserve [expr {$aim - $bench}]] $key]
            lappend row [format [expr {$key in {gap margin reserve} ? "%+.3f" : "%.3f"}] $value]
        }
        lappend rows $row
    }
    lappend lines {*}[table_rst [list "NF (dB)" {*}$names] $rows]

    set worst [naklin::noise::largest [dict create {*}[concat {*}[lmap name $names {
        list $name [dict get $benches noise,$name nf_db] }]]]]
    set deck_gap [tcl::mathfunc::max {*}[lmap name $names {
        expr {abs([dict get $benches noise,$name nf_db] - [lindex [dict get $figures $name nf] 1])} }]]
    lappend lines [format "The thinnest margin is at %s, %.3f dB. The bench and the sizing's deck run the same block with" \
            $worst [expr {$limit - [dict get $benches noise,$worst nf_db]}]] \
        [format "noiseless ports and the same closed-form source term, and differ by at most %.1e dB. They differ" $deck_gap] \
        "only in their tolerances and in IBIAS, which the bench feeds from ground." ""

    lappend lines "F - 1 splits as follows at the corner temperature against a source at 290 K, predicted by the" \
        "model and, after the slash, from the contributions of each element in the .noise run of the sizing's" \
        "deck. The gate noise of Mm and Mex in the model is the thermal noise of the real part of their" \
        "gate admittance; the kit's devices carry every noise source of the model card. The rest is RL," \
        "Mb, Rbias and Rex. The last part holds every element that the model leaves out." ""
    set rows {}
    set parts {LG Mm Mex LL Mcg LS rest other}
    foreach part $parts {
        set row [list [expr {$part eq "other" ? "left out of the model" : $part}]]
        foreach name $names {
            set model [expr {[dict exists $figures $name split $part] ? [dict get $figures $name split $part] : 0.0}]
            set simulated [dict get $checks probe,$name noise_parts]
            set simulated [expr {[dict exists $simulated $part] ? [dict get $simulated $part] : 0.0}]
            lappend row [format "%.4f / %.4f" $model $simulated]
        }
        lappend rows $row
    }
    lappend lines {*}[table_rst [list "part of F - 1" {*}$names] $rows]

    foreach name $names {
        lassign [dict get $figures $name nf] model
        set bench [dict get $benches noise,$name nf_db]
        set simulated [dict get $checks probe,$name noise_parts]
        set differences [dict create]
        foreach part [lrange $parts 0 end-1] {
            set predicted [expr {[dict exists $figures $name split $part] ? [dict get $figures $name split $part] : 0.0}]
            set found [expr {[dict exists $simulated $part] ? [dict get $simulated $part] : 0.0}]
            dict set differences $part [expr {$found - $predicted}]
        }
        set largest [naklin::noise::largest [dict map {part value} $differences { expr {abs($value)} }]]
        set left [dict create]
        dict for {element share} [dict get $checks probe,$name noise_elements] {
            if {[naklin::noise::part_of $element] eq "other"} { dict set left $element $share }
        }
        set other [expr {[dict exists $simulated other] ? [dict get $simulated other] : 0.0}]
        set sentence [format "At %s the bench reads %.3f dB %s than the model. The part of F - 1 where the two differ most is %s, %+.4f in the run against the model," \
            $name [expr {abs($bench - $model)}] [expr {$bench >= $model ? "higher" : "lower"}] $largest [dict get $differences $largest]]
        if {[dict size $left]} {
            set top [naklin::noise::largest $left]
            append sentence [format " and the elements that the model leaves out add %.4f, the most of it from %s (%.4f)." \
                $other [naklin::noise::instance $top] [dict get $left $top]]
        } else {
            append sentence " and the model leaves out no element that adds noise."
        }
        lappend lines $sentence
    }
    lappend lines ""
    return $lines
}

# The highest S11 in the band with LS halved, predicted and from the sparam bench.
proc naklin::size::ls_halved_lines {checks figures names} {
    set limit [dict get $checks limits s11_max]
    set benches [dict get $checks benches]
    set lines [list "LS halved" "---------" "" \
        "The planted fault ls_halved halves LS in the benches. The highest S11 from 2.11 to 2.17 GHz in dB" \
        "with LS halved, predicted by the model and from the sparam bench with its LS halved, at each" \
        "corner's predicted code:" ""]
    set rows {}
    foreach {label key} {"predicted" s11_halved "sparam bench" bench} {
        set row [list $label]
        foreach name $names {
            lappend row [format %.2f [expr {$key eq "bench" ? [dict get $benches ls_halved,$name s11_db_max] :
                [dict get $figures $name s11_halved]}]]
        }
        lappend rows $row
    }
    lappend lines {*}[table_rst [list "S11 (dB)" {*}$names] $rows]
    set failing [lmap name $names {
        expr {[dict get $benches ls_halved,$name s11_db_max] > $limit ? $name : [continue]}
    }]
    if {[llength $failing]} {
        lappend lines [format "With LS halved the bench passes the specification's %g dB at %s, so the fault should fail spec:s11_max there." \
            $limit [join $failing {, }]] ""
    } else {
        set highest [naklin::noise::largest [dict create {*}[concat {*}[lmap name $names {
            list $name [dict get $benches ls_halved,$name s11_db_max] }]]]]
        lappend lines [format "With LS halved S11 stays below the specification's %g dB at every corner, highest %.2f dB at %s," \
                $limit [dict get $benches ls_halved,$highest s11_db_max] $highest] \
            "so the fault is not expected to fail spec:s11_max. The design is not retuned to catch it." ""
    }
    return $lines
}
