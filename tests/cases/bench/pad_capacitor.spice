* stand-in: the mismatched pad with 3 pF in series at port 2
Vcode code 0 8
Rshunt1 port1 0 150.48
Rseries port1 inner 37.35
Rshunt2 inner 0 150.48
Rextra inner extra 25
Cextra extra port2 3p
