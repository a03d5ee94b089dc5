# Guard rings of the built cells, read by `make check-guard`. A new cell adds its rings here.
# A ring is taken from the shapes of its layers that come within the given distance of what it
# guards, and must close around every shape of the guarded layer in the cell.

#    cell   ring       layers      guards    within (um)
ring lna_gm guard      ptap,ptapc  nmos      3.0
ring lna_cg pwell_tie  ptap,ptapc  nmos      5.0
ring lna_cg nwell      nwell       nmos      5.0
ring lna_cg nwell_tie  ntap,ntapc  nmos      5.0
ring lna_cg rsub_tie   ptap,ptapc  ppolyres  3.0
