# A ring list with an unbalanced brace.
ring closed guard {ptap nmos 3.0
