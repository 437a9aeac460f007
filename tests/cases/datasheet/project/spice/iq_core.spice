.subckt iq_core a b
r1 a b 1k
.ends
