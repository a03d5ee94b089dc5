* no end marker
* device under test
Vdd vdd 0 {vdd}
.end
