MUTEX2_X1 grant exclusivity over a swept request skew (planned)
* planned, for the run budget; R1 rises at 1 ns and R2 at 1 ns plus the
* skew of its copy, -50 to 50 ps in 10 ps steps, and G1 and G2 must never
* both be above vdd/2
.param vdd=1.2

Vdd vdd 0 {vdd}
Vr1 r1 0 pwl(0 0 1n 0 1.02n {vdd})

Vr2_m50 r2_m50 0 pwl(0 0 950p 0 970p {vdd})
xm50 r1 r2_m50 g1_m50 g2_m50 vdd 0 MUTEX2_X1
Vr2_m40 r2_m40 0 pwl(0 0 960p 0 980p {vdd})
xm40 r1 r2_m40 g1_m40 g2_m40 vdd 0 MUTEX2_X1
Vr2_m30 r2_m30 0 pwl(0 0 970p 0 990p {vdd})
xm30 r1 r2_m30 g1_m30 g2_m30 vdd 0 MUTEX2_X1
Vr2_m20 r2_m20 0 pwl(0 0 980p 0 1000p {vdd})
xm20 r1 r2_m20 g1_m20 g2_m20 vdd 0 MUTEX2_X1
Vr2_m10 r2_m10 0 pwl(0 0 990p 0 1010p {vdd})
xm10 r1 r2_m10 g1_m10 g2_m10 vdd 0 MUTEX2_X1
Vr2_p0 r2_p0 0 pwl(0 0 1000p 0 1020p {vdd})
xp0 r1 r2_p0 g1_p0 g2_p0 vdd 0 MUTEX2_X1
Vr2_p10 r2_p10 0 pwl(0 0 1010p 0 1030p {vdd})
xp10 r1 r2_p10 g1_p10 g2_p10 vdd 0 MUTEX2_X1
Vr2_p20 r2_p20 0 pwl(0 0 1020p 0 1040p {vdd})
xp20 r1 r2_p20 g1_p20 g2_p20 vdd 0 MUTEX2_X1
Vr2_p30 r2_p30 0 pwl(0 0 1030p 0 1050p {vdd})
xp30 r1 r2_p30 g1_p30 g2_p30 vdd 0 MUTEX2_X1
Vr2_p40 r2_p40 0 pwl(0 0 1040p 0 1060p {vdd})
xp40 r1 r2_p40 g1_p40 g2_p40 vdd 0 MUTEX2_X1
Vr2_p50 r2_p50 0 pwl(0 0 1050p 0 1070p {vdd})
xp50 r1 r2_p50 g1_p50 g2_p50 vdd 0 MUTEX2_X1

.tran 1p 3n

.control
run
.endc
.end
