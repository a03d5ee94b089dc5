* stand-in: the matched pi pad with 25 Ohm in series at port 2
Vcode code 0 8
Rshunt1 port1 0 150.48
Rseries port1 inner 37.35
Rshunt2 inner 0 150.48
Rextra inner port2 25
