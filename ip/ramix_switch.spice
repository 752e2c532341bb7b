* ramix_switch: single-balanced nfet switching pair, sources on Mgm's drain.
.subckt ramix_switch D LOPI LONI IFP IFN VSS
* W = 8 um (4 fingers of 2 um), L = 0.15 um: class-AB peaks reach ~ 6 IQ
* (1.2 mA) (DR-7). The conducting switch is a cascode in saturation, not a
* resistor: its source D sits at the LO high level less VGS(iD), 0.84 V at tt
* and 0.62 V at ss_cold for 200 uA (python -m ramix.gmid size), whatever the
* IF node does; at class-AB peaks D falls towards Mgm's VDSsat (design
* review DR-10, doc/design_review.rst). Shared-source fingers: D in the middle diffusions.
xmsp IFP LOPI D VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
+ ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0.036 nrs=0.036
xmsn IFN LONI D VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
+ ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0.036 nrs=0.036
.ends ramix_switch
