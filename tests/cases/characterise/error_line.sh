#!/bin/sh
# Stands in for ngspice: prints an error line and exits with 0.
echo "Circuit: stand-in"
echo "Error: no such vector id"
exit 0
