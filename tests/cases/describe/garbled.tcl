cell GARBLED_X1 {a device line cut short}
port A input
port Q output
port VDD power
port VSS ground
device mn nmos Q A
