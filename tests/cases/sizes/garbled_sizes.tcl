# test input: a size that is not a number
set size(Ma.w)  1.8x
