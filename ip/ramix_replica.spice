* ramix_replica: replica bias of the transconductor. The nfet diode is 1/20 of
* Mgm at the same L, finger width and current density (10 uA against 200 uA), so G sits at
* Mgm's VGS for IQ = 200 uA. Rb holds G's DC without loading the RF node, and
* no DC path from the drain or source reaches G: a large input rectifies in
* Mgm and raises its average current (class AB).
.subckt ramix_replica IREP G VSS
* replica unit: W = 2.4 um, L = 0.5 um, one finger of Mgm's 20 (48 um)
xmr IREP IREP VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1
+ ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.121 nrs=0.121
* Cdec ~ 1.3 pF MIM (25 x 25 um): the replica's 1/gm (~ 7.7 kohm at 10 uA,
* gm/ID ~ 13) with Cdec puts the IREP pole near 16 MHz, and Rb with Cc + Ct
* filters further, so the mirror's noise and ripple stay off G
xcdec IREP VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* Rb ~ 22 kohm res_high_po (0.69 x 46 um): >> the loop's 100 ohm, so the RF
* port stays unloaded; Rb (Cc + Ct) ~ 0.37 us with Cc = 15 pF (DR-1): the
* large-signal benches open their windows 1.5 us (4 tau) after the tones start
xrb IREP G VSS sky130_fd_pr__res_high_po w=0.69 l=46
.ends ramix_replica
