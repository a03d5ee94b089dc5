* two device-under-test blocks
* device under test
Vdd vdd 0 {vdd}
* end of device under test
* device under test
Ibias 0 ibias 20u
* end of device under test
.end
