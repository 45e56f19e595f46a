transistor of a model that does not exist
.lib cornerMOSlv.lib mos_tt
Vd d 0 1.2
Vg g 0 1.2
Mn d g 0 0 nokit w=1u l=0.13u
.control
op
let id = -i(Vd)
print id
.endc
.end
