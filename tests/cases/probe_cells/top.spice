.subckt top a b vdd gnd
xleft a b node gnd pair
xright b a node gnd pair
xq3 vdd a gnd gnd npn13G2 Nx=1
.ends top
