# hand-written case: two rows of the same name
[[spec]]
name = "nf_max"
figure = "noise.nf_db"
max = 3.0

[[spec]]
name = "nf_max"
figure = "noise.nf_db"
max = 2.5
