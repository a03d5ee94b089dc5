# A ring that guards a resistor, in a case that has none.
ring closed guard ptap ppolyres 3.0
