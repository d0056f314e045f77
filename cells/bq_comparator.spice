.subckt bq_comparator ifp ifn clk clkb cmp vdd vlogic gnd

* only clkb is used: the pmos tail and the nmos resets both want it, and clk stays in the port list for the shifter pair

* low-pass from the IF outputs
xfiltrp ifp fp gnd rsil w=0.5u l=115u ; 4.2 to 4.4 ns with the cap and the input gates
xfiltrn ifn fn gnd rsil w=0.5u l=115u ; matches xfiltrp
xfiltcp fp gnd cap_cmim w=40u l=40u ; large against the gate charge
xfiltcn fn gnd cap_cmim w=40u l=40u ; matches xfiltcp

* tail, on while clk is high
* the tail gate is clkb through two inverters, so every reset switch is off before current flows
* and their threshold mismatch cannot skew the start of integration
xlaten clkb_mid clkb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; small, delay only
xlatep clkb_mid clkb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ; small, delay only
xlatebn clkb_late clkb_mid gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ; drives the tail gate
xlatebp clkb_late clkb_mid vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 ; drives the tail gate
xtail tail clkb_late vdd vdd sg13_hv_pmos w=6u l=2u ng=1 ; about 50 uA, keeps the input pair near weak inversion

* input pair, four units a side
* the area sets the threshold offset, and l=2u keeps the 3 nm length spread small beside it
xinp1 xp fp tail vdd sg13_hv_pmos w=20u l=2u ng=2 ; 160 um2 a side, about 0.55 mv rms
xinp2 xp fp tail vdd sg13_hv_pmos w=20u l=2u ng=2 ; own mismatch draw
xinp3 xp fp tail vdd sg13_hv_pmos w=20u l=2u ng=2 ; own mismatch draw
xinp4 xp fp tail vdd sg13_hv_pmos w=20u l=2u ng=2 ; own mismatch draw
xinn1 xn fn tail vdd sg13_hv_pmos w=20u l=2u ng=2 ; matches xinp1
xinn2 xn fn tail vdd sg13_hv_pmos w=20u l=2u ng=2 ; matches xinp2
xinn3 xn fn tail vdd sg13_hv_pmos w=20u l=2u ng=2 ; matches xinp3
xinn4 xn fn tail vdd sg13_hv_pmos w=20u l=2u ng=2 ; matches xinp4

* regenerative latch
xlatchp outp outn xp vdd sg13_hv_pmos w=4u l=1.5u ng=1 ; small output load, 0.3 mv at the input
xlatchn outn outp xn vdd sg13_hv_pmos w=4u l=1.5u ng=1 ; matches xlatchp
xregp outp outn gnd gnd sg13_hv_nmos w=4u l=2u ng=1 ; area for offset, 0.2 mv at the input
xregn outn outp gnd gnd sg13_hv_nmos w=4u l=2u ng=1 ; matches xregp

* reset to ground while clk is low
* the input channels pull xp and xn below ground as the tail rises, and a weak switch
* conducts less in reverse, so its threshold counts for less
xresetxp xp clkb gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1 ; weak, still clears in a few ns
xresetxn xn clkb gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1 ; matches xresetxp
xresetop outp clkb gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1 ; weak, still clears in a few ns
xreseton outn clkb gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1 ; matches xresetop

* output inverters on the logic rail
* each pull-down has its source on the opposite output, so it conducts only once the outputs
* have split by a threshold. the latch common mode rises to about 0.85 v before it splits,
* and a pull-down to ground would take that as a decision on both sides.
xsetn setb outn outp gnd sg13_hv_nmos w=0.5u l=1u ng=1 ; weak, small load on the latch
xsetp setb outn vlogic vlogic sg13_hv_pmos w=2u l=0.4u ng=1 ; strong, restores setb in reset
xclearn clearb outp outn gnd sg13_hv_nmos w=0.5u l=1u ng=1 ; matches xsetn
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
