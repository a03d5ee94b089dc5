# test input: a size under a parameter the netlists do not have
set size(Ma.width) 1.8
