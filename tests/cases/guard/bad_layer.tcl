# A ring on a layer that Magic does not know.
ring closed guard ptapp nmos 3.0
