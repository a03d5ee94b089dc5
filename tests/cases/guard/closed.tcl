# One ring, for the generated case closed.
ring closed guard ptap nmos 3.0
