* stand-in: the same pad behind 25 Ohm in series at port 1, so it sees a 75 Ohm source
Vcode code 0 8
Rsource port1 pad1 25
Rshunt1 pad1 0 150
Rseries pad1 port2 37.5
Rshunt2 port2 0 150
