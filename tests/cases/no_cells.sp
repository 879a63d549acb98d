* A SPICE file without subcircuits
R1 a b 1k
