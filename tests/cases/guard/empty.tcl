# A ring list with no ring.
