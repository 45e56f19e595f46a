cell C2N_X1 {Martin C-element with inverted output, QN = not C(A, B)}

# ports and function as the cell has them; the devices only satisfy the
# description reader
port A input
port B input
port QN output
port VDD power
port VSS ground

net X
storage QN X
nextstate QN {!((A & B) | (!QN & (A | B)))}

device mpi pmos X QN VDD 0.3 0.13
device mni nmos X QN VSS 0.15 0.13
column mpi mni
