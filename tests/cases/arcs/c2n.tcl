cell C2N_X1 {C-element with inverted output}

port A input
port B input
port QN output
port VDD power
port VSS ground

net n1 n2 X
storage QN X
nextstate QN {!((A & B) | (!QN & (A | B)))}

device mpa pmos n1 A VDD 1.12 0.13
device mpb pmos QN B n1 1.12 0.13
device mna nmos n2 A VSS 0.74 0.13
device mnb nmos QN B n2 0.74 0.13
device mpk pmos QN X VDD 0.15 0.5
device mnk nmos QN X VSS 0.15 1.6
device mpi pmos X QN VDD 0.3 0.13
device mni nmos X QN VSS 0.2 0.13

column mpa mna
column mpb mnb
column mpk mnk
column mpi mni
