cell C2N_X1 {inverted C-element for the bench tests, QN = !C(A, B)}

port A input
port B input
port QN output
port VDD power
port VSS ground

net n1 n2 X
storage QN X
nextstate QN {!((A & B) | (!QN & (A | B)))}

# stacks onto the output
device mpa pmos n1 A VDD 1.12 0.13
device mpb pmos QN B n1 1.12 0.13
device mna nmos n2 A VSS 0.74 0.13
device mnb nmos QN B n2 0.74 0.13

# minimum inverter for the keeper gate
device mpi pmos X QN VDD 0.15 0.13
device mni nmos X QN VSS 0.15 0.13

# keeper
device mpk pmos QN X VDD 0.15 0.5
device mnk nmos QN X VSS 0.15 1.6

column mpa mna
column mpb mnb
column mpi mni
column mpk mnk
