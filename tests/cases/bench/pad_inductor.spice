* stand-in: the mismatched pad with 3 nH in its series arm
Vcode code 0 8
Rshunt1 port1 0 150.48
Rseries port1 arm 37.35
Lseries arm inner 3n
Rshunt2 inner 0 150.48
Rextra inner port2 25
