# A ring with a distance of zero.
ring closed guard ptap nmos 0
