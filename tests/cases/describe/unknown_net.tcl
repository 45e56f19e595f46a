cell BAD_X1 {a device names a net that was never declared}
port A input
port Q output
port VDD power
port VSS ground
storage Q Q
nextstate Q {A}
device mn nmos Q A VSSS 0.74 0.13
column mn
