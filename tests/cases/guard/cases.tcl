# Rings of the generated cases in tests/cases/guard_cases.tcl, all within 3 um of the nmos.
ring closed           guard  ptap  nmos  3.0
ring near             guard  ptap  nmos  3.0
ring far              guard  ptap  nmos  3.0
ring nearer_left      guard  ptap  nmos  3.0
ring nearer_right     guard  ptap  nmos  3.0
ring missing          guard  ptap  nmos  3.0
ring well             guard  nwell nmos  3.0
ring gap              guard  ptap  nmos  3.0
ring two_gaps         guard  ptap  nmos  3.0
ring two_gaps_swapped guard  ptap  nmos  3.0
ring corner           guard  ptap  nmos  3.0
ring outside          guard  ptap  nmos  3.0
ring crossed           guard  metal1 nmos  3.0
