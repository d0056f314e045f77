.subckt bq_core inp inn vdd gnd
X0 c b inp gnd npn13G2
C0 inp gnd 1.2f
.ends bq_core
