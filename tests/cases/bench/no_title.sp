* device under test
Vdd vdd 0 {vdd}
* end of device under test
.end
