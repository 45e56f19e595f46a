sg13_lv inverter whose output never rises
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
Vdd vdd 0 {vdd}
Vin a 0 PWL(0 0 100p 0 120p {vdd})
Xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u
Xn y a 0 0 sg13_lv_nmos w=0.74u l=0.13u
C1 y 0 5f
.tran 1p 400p
.meas tran tplh TRIG v(a) VAL='vdd/2' FALL=1 TARG v(y) VAL='vdd/2' RISE=1
.end
