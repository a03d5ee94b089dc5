* hand-written case: the corner lines that signoff would put in front, without a kit
.temp 27
.param vdd=1.2
