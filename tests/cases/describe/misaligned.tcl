cell SKEW_X1 {gates of one column that cannot be bridged}
port A input
port Q output
port VDD power
port VSS ground
net n1
storage Q Q
nextstate Q {!A}
device ma nmos n1 A VSS 0.74 0.13
device mn nmos Q A n1 0.74 0.13
device mp pmos Q A VDD 0.15 0.13
column ma
column mn mp
