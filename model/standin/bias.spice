* ideal bias stand-in

.subckt bias pd icp_ref ipk_ref vbank vdda vssa
vbank bank_src vssa 1.2
rbank bank_src vbank 100
icp icp_ref vssa 20u
ipk ipk_ref vssa 10u
.ends bias
