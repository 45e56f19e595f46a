MUTEX2_X1 retention, 30 us hold with either grant (planned)
* planned, for the run budget; both requests high, one copy a granted side
.param vdd=1.2

Vdd vdd 0 {vdd}

xg1 vdd vdd g1_1 g2_1 vdd 0 MUTEX2_X1
xg2 vdd vdd g1_2 g2_2 vdd 0 MUTEX2_X1
.nodeset v(g1_1)={vdd} v(g2_1)=0 v(g1_2)=0 v(g2_2)={vdd}

.control
tran 10n 30u
print v(g1_1) v(g2_1) v(g1_2) v(g2_2)
.endc
.end
