# hand-written case: a line that is not a key and a value
[[spec]]
name = "nf_max"
figure = "noise.nf_db"
max 3.0
