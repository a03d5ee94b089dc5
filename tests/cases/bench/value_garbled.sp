* a garbled inductor
* device under test
.param lg=10.44n ls=1.349n ll=9.4x33n ibias=20u
* end of device under test
.end
