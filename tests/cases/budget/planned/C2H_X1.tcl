cell C2H_X1 {hardened C-element, Q = C(A, B)}

# planned; the static core of C2SU_X1 with a two-finger output inverter and
# a MOS capacitor from X to each rail. The fingers are separate devices
# until the description takes -fingers, and the capacitors are devices
# because ngspice runs them as transistors.
port A input
port B input
port Q output
port VDD power
port VSS ground

net p1 p2 n1 n2 X
storage X Q
nextstate Q {(A & B) | (Q & (A | B))}

# stacks
device mpa pmos p1 A VDD 1.12 0.13
device mpb pmos X B p1 1.12 0.13
device mna nmos n1 A VSS 0.74 0.13
device mnb nmos X B n1 0.74 0.13

# full-strength hold
device mpa2 pmos p2 A VDD 1.12 0.13
device mpb2 pmos p2 B VDD 1.12 0.13
device mpq pmos X Q p2 1.12 0.13
device mna2 nmos n2 A VSS 0.74 0.13
device mnb2 nmos n2 B VSS 0.74 0.13
device mnq nmos X Q n2 0.74 0.13

# output inverter, two fingers
device mpo1 pmos Q X VDD 1.12 0.13
device mpo2 pmos Q X VDD 1.12 0.13
device mno1 nmos Q X VSS 0.74 0.13
device mno2 nmos Q X VSS 0.74 0.13

# storage capacitors
device mcp pmos VDD X VDD 1.0 0.5
device mcn nmos VSS X VSS 1.0 0.5

column mpa mna
column mpb mnb
column mpa2 mna2
column mpb2 mnb2
column mpq mnq
column mpo1 mno1
column mpo2 mno2
column mcp mcn
