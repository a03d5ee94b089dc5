source [file join [file dirname [info script]] common.tcl]

set work [file join $root build tests rf]
file delete -force $work
file mkdir $work
set networks [file join $cases rf networks.spice]
set sweep {dec 40 0.1g 10g 2.14g}

proc network_job {name instance temp} {
    global work networks sweep
    naklin::rf::job $work/$name $name ".include $networks\nXnet p1 p2 $instance" {p1 p2} $sweep $temp
}

proc measure_one {name instance {temp 27}} {
    lindex [naklin::rf::measure [list [network_job $name $instance $temp]]] 0
}

proc largest {values} { lindex [lsort -real $values] end }

# pi pad between 50 Ohm ports: S21 = 2 V2 with V1 = Zin / (Zin + 50)
proc pi_pad_s21_db {shunt series} {
    set load [expr {$shunt * 50.0 / ($shunt + 50.0)}]
    set branch [expr {$series + $load}]
    set input [expr {$shunt * $branch / ($shunt + $branch)}]
    set v1 [expr {$input / ($input + 50.0)}]
    expr {20.0 * log10(2.0 * $v1 * $load / $branch)}
}

# complex helpers
test rf-complex {product, quotient, sum, difference, magnitude and conjugate} -body {
    set a {3 4}
    set b {1 -2}
    list [naklin::rf::mul $a $b] [naklin::rf::div [naklin::rf::mul $a $b] $b] [naklin::rf::add $a $b] \
        [naklin::rf::sub $a $b] [naklin::rf::mag $a] [naklin::rf::conj $b]
} -result {{11.0 -2.0} {3.0 4.0} {4.0 2.0} {2.0 6.0} 5.0 {1.0 2.0}}

test rf-complex-zero {division by zero fails} -body {
    naklin::rf::div {1 1} {0 0}
} -returnCodes error -result {complex division by zero}

# Resistors of 150.48 and 37.35 Ohm make a 6.00 dB pad, and 150 and 37.5 Ohm the 2:1 pad of
# 6.02 dB. The port resistors are plain, so 85 C must read the same.
test rf-pad {matched pi pads: S21 within 0.01 dB of the closed form at every point, S11 below -40 dB} -body {
    set jobs [list [network_job pad_600 "pi_pad shunt=150.48 series=37.35" 27] \
        [network_job pad_602 "pi_pad shunt=150 series=37.5" 27] \
        [network_job pad_602_hot "pi_pad shunt=150 series=37.5" 85]]
    set hands [list [pi_pad_s21_db 150.48 37.35] [pi_pad_s21_db 150 37.5] [pi_pad_s21_db 150 37.5]]
    set figures {}
    foreach result [naklin::rf::measure $jobs 2] hand $hands {
        set off 0.0
        foreach s21 [dict get $result s21_db] { set off [expr {max($off, abs($s21 - $hand))}] }
        lappend figures [format %.3f $hand] [llength [dict get $result frequency]] \
            [expr {$off < 0.01}] [expr {[largest [dict get $result s11_db]] < -40}]
    }
    set figures
} -result {-6.000 82 1 1 -6.021 82 1 1 -6.021 82 1 1}

# L pad, Rs from port 1 to port 2 and Rp from port 2 to ground, Z0 = 50 Ohm. mu is the
# distance from the centre of the load plane to the loads that give |Gin| = 1, that is
# Re(Zin) = 0 with Zin = Rs + 1 / (1/Rp + YL). Those loads lie on a circle symmetric about the
# real axis that crosses it at YL = -1/Rp and YL = -1/Rp - 1/Rs, so mu is the smaller of
# |GL| = (Rp + Z0) / (Rp - Z0) and |GL| = (1 + Z0/Rp + Z0/Rs) / |1 - Z0/Rp - Z0/Rs|.
# In the source plane Re(Zout) = 0 with Zout = Rp || (Rs + ZS) crosses at ZS = -Rs and
# ZS = -Rs - Rp, so mu' is the smaller of (Rs + Z0) / (Rs - Z0) and (Rs + Rp + Z0) / (Rs + Rp - Z0).
#   Rs = 10, Rp = 10k: mu = min(10050 / 9950, 1.4994) = 1.0100503,
#                      mu' = min(1.5, 10060 / 9960) = 1.0100402
#   Rs = Rp = 1 MOhm:  mu = min(1000050 / 999950, 1.0002) = 1.0001000,
#                      mu' = min(1.0001, 2000050 / 1999950) = 1.0000500
# The second pad has |S11| and |S22| near 1, as the LNA has below 1 GHz. There six digits
# would pass single-precision or 6-digit S-parameters (both land within 5e-8 of the hand
# value), so the tool must also agree within 1e-9.
proc l_pad_mu {series shunt} {
    set mu [expr {min(($shunt + 50.0) / ($shunt - 50.0), \
        (1.0 + 50.0 / $shunt + 50.0 / $series) / abs(1.0 - 50.0 / $shunt - 50.0 / $series))}]
    set mu_prime [expr {min(($series + 50.0) / abs($series - 50.0), \
        ($series + $shunt + 50.0) / ($series + $shunt - 50.0))}]
    list $mu $mu_prime
}

test rf-mu-lossy {mu and mu' of two L pads against the hand values at six digits and within 1e-9, never below 1} -body {
    set pads {{10 10e3} {1e6 1e6}}
    set jobs {}
    foreach pad $pads {
        lassign $pad series shunt
        lappend jobs [network_job l_pad_[llength $jobs] "l_pad series=$series shunt=$shunt" 27]
    }
    set figures {}
    foreach result [naklin::rf::measure $jobs 2] pad $pads {
        lassign [l_pad_mu {*}$pad] mu_hand mu_prime_hand
        lassign [naklin::rf::mu_min $result 0.1g 10g] mu
        lassign [naklin::rf::mu_min $result 0.1g 10g mu_prime] mu_prime
        set highest [largest [dict get $result mu]]
        lappend figures [format %#.6g $mu] [format %#.6g $mu_prime] \
            [expr {[format %#.6g $mu] eq [format %#.6g $mu_hand] && [format %#.6g $mu_prime] eq [format %#.6g $mu_prime_hand]}] \
            [expr {abs($mu - $mu_hand) < 1e-9 && abs($highest - $mu_hand) < 1e-9 && abs($mu_prime - $mu_prime_hand) < 1e-9}] \
            [expr {$mu >= 1.0 && $mu_prime >= 1.0}]
    }
    set figures
} -result {1.01005 1.01004 1 1 1 1.00010 1.00005 1 1 1}

test rf-mu-lossless {a series capacitor gives mu and mu' of 1 within 1e-6 from 0.1 to 10 GHz} -body {
    set result [measure_one series_cap "series_cap c=1p"]
    set off 0.0
    foreach mu [dict get $result mu] mu_prime [dict get $result mu_prime] {
        set off [expr {max($off, abs($mu - 1.0), abs($mu_prime - 1.0))}]
    }
    expr {$off < 1e-6 ? "ok" : "mu is $off off 1"}
} -result ok

# A shunt conductance G on a through line, y = G Z0: S11 = S22 = -y / (2 + y) and
# S21 = S12 = 2 / (2 + y), so D = (y - 2) / (y + 2) and mu = (1 + y) / (1 + |y|).
# G = -1 mS gives y = -0.05 and mu = 0.95 / 1.05.
test rf-mu-active {a negative conductance of 1 mS gives mu = 0.95 / 1.05 below 1} -body {
    set result [measure_one negative_shunt "negative_shunt g=1m"]
    lassign [naklin::rf::mu_min $result 0.1g 10g] lowest
    set highest [largest [dict get $result mu]]
    list [format %.6g $lowest] [format %.6g $highest] [format %.6g [naklin::rf::mu_at $result 2.14g mu_prime]] \
        [expr {$highest < 1.0}]
} -result {0.904762 0.904762 0.904762 1}

# the lowest-mu picker
set two_points {frequency {1e9 2e9}}
test rf-mu-min-first {the lower mu at the first point is picked} -body {
    naklin::rf::mu_min [dict merge $two_points {mu {1.05 1.2}}] 1g 2g
} -result {1.05 1e9}

test rf-mu-min-second {the lower mu at the second point is picked} -body {
    naklin::rf::mu_min [dict merge $two_points {mu {1.2 1.05}}] 1g 2g
} -result {1.05 2e9}

test rf-mu-min-below-top {a stop just below the second point leaves it out} -body {
    naklin::rf::mu_min [dict merge $two_points {mu {1.2 1.05}}] 1g 1.999g
} -result {1.2 1e9}

test rf-mu-min-above-start {a start just above the first point leaves it out} -body {
    naklin::rf::mu_min [dict merge $two_points {mu {1.05 1.2}}] 1.001g 2g
} -result {1.2 2e9}

test rf-mu-min-empty {a range that holds no point fails} -body {
    naklin::rf::mu_min [dict merge $two_points {mu {1.05 1.2}}] 1.2g 1.8g
} -returnCodes error -result {mu_min: no swept point from 1.2e+09 to 1.8e+09 Hz}

test rf-mu-min-reversed {a range that ends below its start fails} -body {
    naklin::rf::mu_min [dict merge $two_points {mu {1.05 1.2}}] 2g 1g
} -returnCodes error -result {mu_min: the range from 2e+09 to 1e+09 Hz is empty}

test rf-mu-min-garbled {a garbled range fails} -body {
    naklin::rf::mu_min [dict merge $two_points {mu {1.05 1.2}}] 1g two
} -returnCodes error -result {frequency 'two' is not a positive number}

test rf-mu-min-garbled-value {a value that is not a number fails} -body {
    naklin::rf::mu_min [dict merge $two_points {mu {1.05 1.2x}}] 1g 2g
} -returnCodes error -result {the result holds '1.2x' at '2e9' Hz, not a number}

test rf-mu-min-short {fewer values than frequencies fails} -body {
    naklin::rf::mu_min [dict merge $two_points {mu {1.05}}] 1g 2g
} -returnCodes error -result {the result has 2 frequencies and 1 values of mu}

test rf-mu-min-no-key {a result without the key fails} -body {
    naklin::rf::mu_min $two_points 1g 2g mu_prime
} -returnCodes error -result {the result has no mu_prime}

test rf-mu-at {mu at a swept point} -body {
    naklin::rf::mu_at [dict merge $two_points {mu {1.05 1.2}}] 2e9
} -result 1.2

test rf-mu-at-unswept {mu between swept points fails and names the nearest} -body {
    naklin::rf::mu_at [dict merge $two_points {mu {1.05 1.2}}] 1.9g
} -returnCodes error -result {mu_at: 1.9e+09 Hz was not swept (nearest 2e+09 Hz)}

# the port voltage file
# series 1 pF at 2.14 GHz: S21 = 2 Z0 / (2 Z0 + 1 / (j w C))
test rf-read {a good file: three frequencies from two analyses a run, S21 of 1 pF in series} -body {
    set result [naklin::rf::sparameters [naklin::rf::read $cases/rf/ports.txt]]
    set reactance [expr {1.0 / (2.0 * acos(-1) * 2.14e9 * 1e-12)}]
    set hand [expr {20.0 * log10(100.0 / hypot(100.0, $reactance))}]
    list [dict get $result frequency] [format %.4f $hand] \
        [expr {abs([lindex [dict get $result s21_db] 1] - $hand) < 1e-9}] \
        [expr {abs([naklin::rf::mu_at $result 2.14g] - 1.0) < 1e-6}]
} -result {{1.000000000000000e+09 2.140000000000000e+09 1.000000000000000e+10} -1.9120 1 1}

test rf-read-missing {a missing file fails} -body {
    naklin::rf::read $cases/rf/nothing.txt
} -returnCodes error -match glob -result {*/rf/nothing.txt: no port voltage file}

test rf-read-truncated {a file cut short after a whole line fails} -body {
    naklin::rf::read $cases/rf/truncated.txt
} -returnCodes error -match glob -result {*/rf/truncated.txt: the run driving port 1 has 3 frequencies and the run driving port 2 has 1}

test rf-read-cut {a file cut inside a line fails} -body {
    naklin::rf::read $cases/rf/cut.txt
} -returnCodes error -match glob -result {*/rf/cut.txt:7: 2 fields where 5 were expected}

test rf-read-garbled {a garbled field fails with its line} -body {
    naklin::rf::read $cases/rf/garbled.txt
} -returnCodes error -match glob -result {*/rf/garbled.txt:3: '5.1235226151.59289e-01' is not a number}

test rf-read-grid {runs on different frequencies fail} -body {
    naklin::rf::read $cases/rf/grid.txt
} -returnCodes error -match glob -result {*/rf/grid.txt: the runs differ in frequency (1.000000000000000e+10 Hz driving port 1, 1.100000000000000e+10 Hz driving port 2)}

test rf-read-header {a header of other vectors fails} -body {
    naklin::rf::read $cases/rf/header.txt
} -returnCodes error -match glob -result {*/rf/header.txt:6: header 'frequency v12 v12 v33 v33' is not a port voltage header}

test rf-read-fields {a line with an extra field fails} -body {
    naklin::rf::read $cases/rf/fields.txt
} -returnCodes error -match glob -result {*/rf/fields.txt:2: 6 fields where 5 were expected}

test rf-read-falling {a frequency below the one before fails} -body {
    naklin::rf::read $cases/rf/falling.txt
} -returnCodes error -match glob -result {*/rf/falling.txt:3: frequency 1.000000000000000e+09 does not rise}

test rf-read-twice {a frequency in two analyses of a run fails} -body {
    naklin::rf::read $cases/rf/twice.txt
} -returnCodes error -match glob -result {*/rf/twice.txt: frequency 1.000000000000000e+09 appears twice in the run driving port 1}

# the deck
test rf-deck-extra-point {a single frequency on the sweep grid is dropped, others get their own analysis} -body {
    naklin::rf::analyses {dec 40 0.1g 10g 1g 2.14g 2.14g 20g}
} -result {{dec 40 100000000 10000000000} {lin 1 2140000000 2140000000} {lin 1 20000000000 20000000000}}

test rf-deck-no-port {a port node that the circuit lacks fails} -body {
    naklin::rf::deck pad ".include $networks\nXnet p1 p3 pi_pad" {p1 p2} $sweep 27
} -returnCodes error -result {ports: the circuit has no node p2}

test rf-deck-same-port {one node for both ports fails} -body {
    naklin::rf::deck pad ".include $networks\nXnet p1 p1 pi_pad" {p1 p1} $sweep 27
} -returnCodes error -result {ports: both are p1}

test rf-deck-sweep {a sweep without its stop fails} -body {
    naklin::rf::deck pad ".include $networks\nXnet p1 p2 pi_pad" {p1 p2} {dec 40 0.1g} 27
} -returnCodes error -result {frequencies: 'dec' needs a count, a start and a stop}

# failed runs
test rf-nokit {a kit that is not on the machine fails} -body {
    naklin::rf::measure [list [network_job nokit "pi_pad" 27]] 1 nokit
} -returnCodes error -match glob -result {kit nokit is not on this machine: no */nokit/libs.tech/ngspice/.spiceinit}

test rf-failed-run {an ngspice error names the run folder} -body {
    naklin::rf::measure [list [naklin::rf::job $work/unknown unknown "Xnet p1 p2 no_such_cell" {p1 p2} $sweep 27]]
} -returnCodes error -match glob -result {ngspice run */rf/unknown: exited with status 1*unknown subckt*}

cleanupTests
