# targets with most keys left out
set target(f0) 2.14e9
set target(rs) 50.0
