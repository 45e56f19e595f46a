cell C2VB_X1 {van Berkel C-element, Q = C(A, B)}

# planned; each side holds an A-B and a B-A stack, and the device gated by
# Q joins their middle nodes, so that either input alone holds X
port A input
port B input
port Q output
port VDD power
port VSS ground

net p1 p2 n1 n2 X
storage X Q
nextstate Q {(A & B) | (Q & (A | B))}

# pull-up
device mpa1 pmos p1 A VDD 1.12 0.13
device mpb1 pmos X B p1 1.12 0.13
device mpb2 pmos p2 B VDD 1.12 0.13
device mpa2 pmos X A p2 1.12 0.13
device mpq pmos p1 Q p2 1.12 0.13

# pull-down
device mna1 nmos X A n1 0.74 0.13
device mnb1 nmos n1 B VSS 0.74 0.13
device mnb2 nmos X B n2 0.74 0.13
device mna2 nmos n2 A VSS 0.74 0.13
device mnq nmos n1 Q n2 0.74 0.13

# output inverter
device mpo pmos Q X VDD 1.12 0.13
device mno nmos Q X VSS 0.74 0.13

column mpa1 mna1
column mpb1 mnb1
column mpq mnq
column mpb2 mnb2
column mpa2 mna2
column mpo mno
