# A ring with a triangle that the check cannot read.
ring angled guard ptap nmos 3.0
