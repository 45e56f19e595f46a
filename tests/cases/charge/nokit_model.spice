* a device model of a made-up kit
.subckt STACK A Q VDD VSS
X0 Q A VDD VDD nokit_pmos w=1.12u l=0.13u
X1 Q A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
