* ramix_mirror: bias mirror from the bench reference (10 uA into IBIAS).
* NB is the gate line of the IF follower sinks, filtered from IBIAS; IREP
* sources 10 uA into the replica of the transconductor.
* Sizes from the gm/ID tables (python -m ramix.gmid size) and a mirror run at
* the four corners: L = 1 um (the architecture's floor) keeps VGS and VSG low
* enough for 1.62 V; at L = 2 the pfet diode needed VSG = 1.44 V at ss_cold and
* left the nfet copy in triode (doc/design-notes.md).
.subckt ramix_mirror IBIAS NB IREP VDD VSS
* reference diode, 10 uA, W/L = 2/1 (2 fingers of 1 um, the sinks' unit):
* VGS ~ 0.80 V at tt, 0.84 V at ss_cold
xmd IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145
* 1:1 copy into the pfet diode, 10 uA; VDS ~ 0.39 V at ss_cold, above VDSsat
xmn PD IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145
* pfet diode, W/L = 8/1 (4 fingers of 2 um): VSG ~ 1.16 V at tt, 1.23 V at
* ss_cold (the pfet threshold dominates; wider buys little)
xmpd PD PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.036 nrs=0.036
* 1:1 pfet out of IREP into the replica diode, 10 uA (9.4 uA at ss_cold,
* where its VSD is 0.4 V less than the diode's)
xmpo IREP PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.036 nrs=0.036
* NB filter: ~ 21 kohm (res_high_po 0.69 x 44 um) and 0.5 pF MIM, pole near
* 15 MHz: keeps LO and IF ripple of the follower sinks off the reference
xrf IBIAS NB VSS sky130_fd_pr__res_high_po w=0.69 l=44
xcf NB VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
.ends ramix_mirror
