* no ibias
* device under test
.param lg=10.44n ls=1.349n ll=9.433n
* end of device under test
.end
