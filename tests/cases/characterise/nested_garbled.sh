#!/bin/sh
# Stands in for ngspice: a nested sweep gets a garbled result file, every other deck goes to
# the ngspice named by REAL_NGSPICE.
if grep -q '^dc Vg .* Vd ' deck.sp; then
    echo "Circuit: stand-in"
    printf ' v-sweep id vds\n 2.8e-01 1.2.3e-06 1.5e-01\n' > nested.txt
    exit 0
fi
exec "$REAL_NGSPICE" "$@"
