cell HGARBLED_X1 {description cut off inside a device line

port A input
port Q output
port VDD power
port VSS ground

net X
storage X Q

device mnx nmos X A VSS 0.5
