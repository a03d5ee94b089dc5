* stand-in: matched pi pad of 150.48 and 37.35 Ohm
Vcode code 0 8
Rshunt1 port1 0 150.48
Rseries port1 port2 37.35
Rshunt2 port2 0 150.48
