* ramix_ifbuf: nfet source follower that drives the next stage (1 pF to ground,
* 20 kohm across the pair) from an IF load node.
.subckt ramix_ifbuf IN OUT NB VDD VSS
* follower: W = 40 um (8 fingers of 5 um), L = 0.3 um at 60 uA, near weak
* inversion: gm 1.5 mS at tt (operating point) against the load's 118 uS
* at 10 MHz. 60 uA, not 30: at 30 uA the follower alone moved the desired
* gain by 0.8 dB under the -22 dBm blocker (doc/design-notes.md, 1).
* L = 0.3 um, not 0.15: the follower's flicker was ~ 44 % of the IF-side
* noise at tt; 4 x the gate area takes ~ 0.7 dB off the noise figure
* estimate for 0.2 dB of gain
xmsf VDD IN OUT VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=8
+ ad=5.8 as=7.25 pd=45.8 ps=57.25 nrd=0.0073 nrs=0.0073
* sink: 6 x the mirror's reference diode (W/L = 12/1, 60 uA), 12 fingers of
* 1 um as the reference's unit; VDS ~ 0.8 V against VDSsat 0.19 V at tt
* (0.22 V at ss_hot, python -m ramix.gmid size)
xmsk OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=12
+ ad=1.74 as=2.03 pd=15.48 ps=18.06 nrd=0.024 nrs=0.024
.ends ramix_ifbuf
