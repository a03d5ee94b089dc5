# Rings of cells whose GDS is missing, garbled, cut in half or holds another cell.
ring absent    guard ptap nmos 3.0
ring garbled   guard ptap nmos 3.0
ring truncated guard ptap nmos 3.0
ring renamed   guard ptap nmos 3.0
