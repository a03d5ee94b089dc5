* LL just past 1e-9 of the sizes, LG just inside
* device under test
.param lg=10.440000001n ls=1.349n
.param ll=9.43300001n ibias=20u
* end of device under test
.end
