a deck with a bipolar transistor, which the count does not weigh
Vdd vdd 0 1.2
q1 vdd b 0 npn
.end
