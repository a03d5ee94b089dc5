#!/bin/sh
# Stands in for ngspice: a nested sweep exits with 1, every other deck goes to the ngspice
# named by REAL_NGSPICE.
if grep -q '^dc Vg .* Vd ' deck.sp; then
    echo "Circuit: stand-in"
    exit 1
fi
exec "$REAL_NGSPICE" "$@"
