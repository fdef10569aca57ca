* A MIM unit cell of exactly 100 fF, standing in for the kit's for the unit-cell deck

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c1 c0 c1 100f
.ends sky130_fd_pr__cap_mim_m3_1
