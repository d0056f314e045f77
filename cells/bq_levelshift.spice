.subckt bq_levelshift in out outb vdd vlogic gnd

* input inverter on the logic rail
xinvn inb in gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; small, drives two gates
xinvp inb in vlogic vlogic sg13_hv_pmos w=2u l=0.4u ng=1 ; twice the nmos for mobility

* pull-downs
xdownp drive in gnd gnd sg13_hv_nmos w=6u l=0.45u ng=2 ; wins over the load at 1.14 v, -40 c
xdownn driveb inb gnd gnd sg13_hv_nmos w=6u l=0.45u ng=2 ; matches xdownp

* cross-coupled loads
xloadp drive driveb vdd vdd sg13_hv_pmos w=0.8u l=0.6u ng=1 ; weak enough to lose, fast enough to pull up
xloadn driveb drive vdd vdd sg13_hv_pmos w=0.8u l=0.6u ng=1 ; matches xloadp

* output drivers on vdd
xoutn out drive gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ; drives dac gates and wire
xoutp out drive vdd vdd sg13_hv_pmos w=4u l=0.4u ng=2 ; balanced rise and fall
xoutbn outb driveb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ; matches xoutn
xoutbp outb driveb vdd vdd sg13_hv_pmos w=4u l=0.4u ng=2 ; matches xoutp

.ends bq_levelshift
