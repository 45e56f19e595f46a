cell FITS_X1 {an nmos exactly as wide as the row band}
port A input
port Q output
port VDD power
port VSS ground
storage Q Q
nextstate Q {!A}
device mn nmos Q A VSS 0.96 0.13
device mp pmos Q A VDD 1.12 0.13
column mp mn
