* stand-in: matched 6 dB pi pad of 150 and 37.5 Ohm, L = 4
Vcode code 0 8
Rshunt1 port1 0 150
Rseries port1 port2 37.5
Rshunt2 port2 0 150
