# A ring without its distance.
ring closed guard ptap nmos
