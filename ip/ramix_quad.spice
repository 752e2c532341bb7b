* ramix_quad: the I/Q mode's four-phase switching quad, sources on Mgm's
* drain D. Driven by 25 % pulses (ramix_lo25), one switch conducts at a time
* and carries the whole of Mgm's current: D to IFIP (LO0), IFQP (LO90), IFIN
* (LO180), IFQN (LO270).
.subckt ramix_quad D LO0 LO90 LO180 LO270 IFIP IFQP IFIN IFQN VSS
* Each switch as ramix_switch's: W = 8 um (4 fingers of 2 um, the gm/ID
* tables' finger at L = 0.15), L = 0.15 um. The one conducting switch passes
* the class-AB peaks (~ 6 IQ, 1.2 mA) alone, as one switch of the pair does,
* so the pair's reasoning holds (DR-7, DR-10): the switch is a cascode in
* saturation, D = LO high - VGS(iD), 0.84 V at tt and 0.62 V at ss_cold for
* 200 uA with VSB = D (python -m ramix.gmid size); a narrower switch takes D
* nearer Mgm's VDSsat at the peaks. Gate ~ 7 fF (cgg 0.86 fF/um at VGS =
* vdd, gm/ID table nfet L = 0.15) plus overlap and Miller, ~ 20 fF with the
* LO wire, what each ramix_lo25 phase drives.
* Four identical devices, separate instances (each its own mismatch draw),
* drawn as one diffusion of 18 fingers of 2 um (layout/core_iq.py): stripes
* VSS | D IFIP D IFIP D IFQP D ... D IFQN D | VSS, so each switch has D on
* its outer stripes, shared with its neighbour (or a dummy), and its IF node
* on its two inner ones. Junctions from the fingers (tool notes): the IF
* node 2 x (2 um x 0.29 um); D the middle stripe and half of each outer one.
xm0 IFIP LO0 D VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
+ ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0.036 nrs=0.036
xm90 IFQP LO90 D VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
+ ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0.036 nrs=0.036
xm180 IFIN LO180 D VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
+ ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0.036 nrs=0.036
xm270 IFQN LO270 D VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
+ ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0.036 nrs=0.036
* the diffusion's end fingers, one at each end: gate and outer stripe on
* VSS, so the outer switches see the same neighbours as the inner ones;
* drawn, they are off nfets from D to VSS (half an outer D stripe each)
xdw D VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.29 as=0.58 pd=2.29 ps=4.58 nrd=0.145 nrs=0.145
xde D VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.29 as=0.58 pd=2.29 ps=4.58 nrd=0.145 nrs=0.145
.ends ramix_quad
