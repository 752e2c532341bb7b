* ramix_ifbuf: nfet source follower that drives the next stage (1 pF to ground,
* 20 kohm across the pair) from an IF load node.
.subckt ramix_ifbuf IN OUT NB VDD VSS
* follower: W = 20 um (4 fingers of 5 um), L = 0.15 um at 60 uA, near weak
* inversion (gm/ID ~ 18 at 30 uA for 10 um): gm ~ 1.1 mS against the load's
* 118 uS at 10 MHz. At 30 uA the follower alone moved the desired gain by
* 0.8 dB under the -22 dBm blocker (its 20 MHz product swings the IF nodes
* by 0.36 V), doc/design-notes.md
xmsf VDD IN OUT VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=22.9 ps=34.35 nrd=0.0145 nrs=0.0145
* sink: 6 x the mirror's reference diode (W/L = 12/1, 60 uA), 12 fingers of
* 1 um as the reference's unit; VDS ~ 0.8 V against VDSsat ~ 0.25 V
xmsk OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=12
+ ad=1.74 as=2.03 pd=15.48 ps=18.06 nrd=0.024 nrs=0.024
.ends ramix_ifbuf
