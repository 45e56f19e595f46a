cell HNOLABEL_X1 {X drawn without its label}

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
