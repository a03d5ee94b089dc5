#!/bin/sh
# Stands in for ngspice: dies on a segmentation fault.
kill -SEGV $$
