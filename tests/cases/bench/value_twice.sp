* ll set twice
* device under test
.param lg=10.44n ls=1.349n ll=9.433n ibias=20u
.param ll=9.5n
* end of device under test
.end
