#!/bin/sh
# Stands in for ngspice: exits with 0 and writes nothing.
echo "Circuit: stand-in"
exit 0
