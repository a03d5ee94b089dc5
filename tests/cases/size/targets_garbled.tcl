# targets with a value that is not a number
set target(f0) 2.14e9
set target(rs) 50x
