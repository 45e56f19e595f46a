cell NOSTATE_X1 {an inverter, which holds no state}
port A input
port Q output
port VDD power
port VSS ground
storage Q Q
nextstate Q {!A}
device mn nmos Q A VSS 0.74 0.13
device mp pmos Q A VDD 1.12 0.13
column mp mn
