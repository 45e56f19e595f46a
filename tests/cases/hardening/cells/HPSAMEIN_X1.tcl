cell HPSAMEIN_X1 {p+ drains of X and Q 0.995 um apart}

port A input
port Q output
port VDD power
port VSS ground

net X
storage X Q

device mpx pmos X A VDD 0.5 0.13
device mnx nmos X A VSS 0.5 0.13
device mpq pmos Q X VDD 0.5 0.13
device mnq nmos Q X VSS 0.5 0.13

column mpx mnx
column mpq mnq
