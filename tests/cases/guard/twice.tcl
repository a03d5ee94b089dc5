# The same ring twice.
ring closed guard ptap nmos 3.0
ring closed guard ptap nmos 2.0
