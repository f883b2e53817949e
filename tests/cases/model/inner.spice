* inner: a subcircuit that includes another file
.include nowhere.spice
.subckt part a b
R1 a b 1k
.ends
