.subckt pair out in tail gnd
xq1 out in tail gnd npn13G2 Nx=1
xq2 supply in
+ tail gnd npn13G2 Nx=1 ; continuation line
xr1 supply out gnd rsil w=2u l=10u
.ends pair
