# hand-written case: a bound that is not a number
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "nf_max"
figure = "noise.nf_db"
max = 3.O
unit = "dB"
