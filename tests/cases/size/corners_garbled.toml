# a corner whose process is not quoted
[[corner]]
name = "tt"
process = tt,
vdd = 1.2
temp = 27
