# Targets of `naklin size`, hand-written. Frequencies in Hz, currents in A, voltages in V.
# The corners come from the specification, not from here.

# band, two-tone test and ports
set target(f_low)  2.11e9
set target(f_high) 2.17e9
set target(f0)     2.14e9
set target(tone1)  2.135e9
set target(tone2)  2.145e9
set target(rs)     50.0

# External inductors: a lumped L with a series R of Q = 10 at f0, fixed over frequency.
set target(q) 10.0

# aims on the schematic at every sign-off corner, a reserve for extraction
set target(supply)   1.9e-3
set target(headroom) 0.250
set target(nf_db)    2.8
set target(s21_db)   11.0
set target(mu)       1.02
set target(mu_band)  {2e9 10e9}
set target(mu_port)  0.002
set target(bond_wire) {0 1e-9 2e-9}

# devices
set target(finger)     1.8
set target(length)     0.13
set target(mcg_max)    100
set target(mm_below_zero) 0.110
set target(mex_fingers) 24
set target(mex_share)  0.2

# The IM3 model is held to two-tone runs at tt with Mex off and at the predicted best bias and
# this far (V) either side of it.
set target(im3_check_spread) 0.020
set target(im3_angle) 30
set target(im3_bias)  0.020

# bias
set target(ibias)  20e-6
set target(is)     10e-6
set target(dac)    30e-6
set target(rbias)  10e3
set target(cb)     2e-12
set target(rex)    20e3
set target(mrc_w)  0.5

# DAC string segments, and the mean segment on which the rppd's corner and temperature are taken
set target(dac_w)  1.0
set target(dac_l)  2.0

# Cex passes this share of the gate signal to Mex.
set target(cex_share) 0.7

# passives fixed by the plan
set target(cin)   5e-12
set target(cdec)  10e-12
set target(rdec)  20.0
set target(rl)    5.0

# Switches and logic, chosen by hand. The switch tree and the enable switches pass DC only.
set target(logic_n_w)  0.5
set target(logic_p_w)  1.0
set target(switch_w)   0.5

# PMOS mirror of the string current, long for its output resistance and matching
set target(mirror_p_w) 4.0
set target(mirror_p_l) 1.0

# Steering branch, a first cut until the gain control is sized. Its load on the drain in
# the maximum mode is measured and put into the model of the output.
set target(ccouple)    1e-12
set target(msteer_fingers) 16
set target(rsd)        20e3

# S21 above the aim at ss_hot is traded for linearity by capacitance added at the drain,
# with a series resistor that damps it above the band. The model reads S21 at ss_hot about
# 0.6 dB above the .ac run of the netlists, so the gain is sized 1 dB above the aim.
set target(s21_reserve) 1.0
set target(radd) 5.0
