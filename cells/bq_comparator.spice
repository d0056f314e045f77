.subckt bq_comparator ifp ifn clk clkb cmp vdd vlogic gnd

* only clkb is used: the pmos tail and the nmos resets both want it, and clk stays in the port list for the shifter pair

* low-pass from the IF outputs
xfiltrp ifp fp gnd rsil w=0.5u l=130u ; about 4.2 ns with the cap
xfiltrn ifn fn gnd rsil w=0.5u l=130u ; matches xfiltrp
xfiltcp fp gnd cap_cmim w=40u l=40u ; large against the gate charge
xfiltcn fn gnd cap_cmim w=40u l=40u ; matches xfiltcp

* tail, on while clk is high
* the tail gate is clkb through two inverters, so every reset switch is off before current flows
* and their threshold mismatch cannot skew the start of integration
xlaten clkb_mid clkb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; small, delay only
xlatep clkb_mid clkb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ; small, delay only
xlatebn clkb_late clkb_mid gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ; drives the tail gate
xlatebp clkb_late clkb_mid vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 ; drives the tail gate
xtail tail clkb_late vdd vdd sg13_hv_pmos w=8u l=0.4u ng=2 ; fast start of the evaluation

* input pair, two units a side for offset
xinp1 xp fp tail vdd sg13_hv_pmos w=12u l=1u ng=2 ; area for offset below 2 mv rms
xinp2 xp fp tail vdd sg13_hv_pmos w=12u l=1u ng=2 ; second unit, own mismatch draw
xinn1 xn fn tail vdd sg13_hv_pmos w=12u l=1u ng=2 ; matches xinp1
xinn2 xn fn tail vdd sg13_hv_pmos w=12u l=1u ng=2 ; matches xinp2

* regenerative latch
xlatchp outp outn xp vdd sg13_hv_pmos w=4u l=0.8u ng=1 ; area for offset, 0.3 mv at the input
xlatchn outn outp xn vdd sg13_hv_pmos w=4u l=0.8u ng=1 ; matches xlatchp
xregp outp outn gnd gnd sg13_hv_nmos w=4u l=0.9u ng=1 ; area for offset, 0.2 mv at the input
xregn outn outp gnd gnd sg13_hv_nmos w=4u l=0.9u ng=1 ; matches xregp

* reset to ground while clk is low
xresetxp xp clkb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; clears in well under 25 ns
xresetxn xn clkb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; matches xresetxp
xresetop outp clkb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; clears in well under 25 ns
xreseton outn clkb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; matches xresetop

* output inverters on the logic rail, threshold raised above the latch common mode
xsetn setb outn gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1 ; weak, long
xsetp setb outn vlogic vlogic sg13_hv_pmos w=2u l=0.4u ng=1 ; strong
xclearn clearb outp gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1 ; matches xsetn
xclearp clearb outp vlogic vlogic sg13_hv_pmos w=2u l=0.4u ng=1 ; matches xsetp

* sr latch, holds the decision through reset
xholdpa cmp setb vlogic vlogic sg13_hv_pmos w=1u l=0.4u ng=1 ; light load on the inverters
xholdpb cmp cmpb vlogic vlogic sg13_hv_pmos w=1u l=0.4u ng=1 ; light load on the inverters
xholdna cmp setb holdp gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; light load on the inverters
xholdnb holdp cmpb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; light load on the inverters
xholdqa cmpb clearb vlogic vlogic sg13_hv_pmos w=1u l=0.4u ng=1 ; light load on the inverters
xholdqb cmpb cmp vlogic vlogic sg13_hv_pmos w=1u l=0.4u ng=1 ; light load on the inverters
xholdma cmpb clearb holdn gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; light load on the inverters
xholdmb holdn cmp gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; light load on the inverters

.ends bq_comparator
