* markers in the wrong order
* end of device under test
Vdd vdd 0 {vdd}
* device under test
.end
