gate source with an unknown parameter
.lib cornerMOSlv.lib mos_tt
Vd d 0 1.2
Vg g 0 1.2 junk(
Xn d g 0 0 sg13_lv_nmos w=1u l=0.13u
.control
op
let id = -i(Vd)
print id
.endc
.end
