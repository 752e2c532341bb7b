* ramix_ifload: res_high_po IF loads with MIM shunts to VDD.
* The resistors lie over an nwell tied to VDD, so their body is VDD.
.subckt ramix_ifload IFP IFN VDD
* RL ~ 2.1 kohm (res_high_po 1.41 x 8 um): IQ / 2 RL = 0.21 V of drop at
* idle, conversion gain ~ 20 dB at tt. At -15 dBm the slow corners take the
* IF nodes under the followers' headroom line (DR-6); RL ~ 1.5 kohm still
* misses it at ss_cold for 2 dB of gain (~ 1.2 kohm, 5 dB, would meet it),
* and ramix has no LNA ahead of it, so RL stays for noise
* (doc/design-notes.md, 10)
xrlp VDD IFP VDD sky130_fd_pr__res_high_po w=1.41 l=8
xrln VDD IFN VDD sky130_fd_pr__res_high_po w=1.41 l=8
* CL 3.9 pF MIM (44 x 44 um) each: with RL a pole near 19 MHz, 1 dB down at
* the 10 MHz IF. The first 1.3 pF (pole near 50 MHz) left ~ 40 mV of LO and
* blocker ripple per IF node, which the followers could not drive into the
* next stage's 1 pF at 400 MHz on 60 uA: the desired gain moved 0.81 dB
* under the blocker at ff_cold; with 3.9 pF, 0.11 dB (doc/design-notes.md).
* Drawn as 4 equal units of 21.9 x 21.9 um each (the kit's MIM stops at
* 30 x 30 um): 4 x (2 fF/um2 x 479.6 um2 + 0.19 fF/um x 87.6 um) = 3.90 pF at
* tt, as the single 44 um plate. Top plate VDD first, bottom plate (metal3) on
* the IF node, which the load itself shunts to VDD.
xclp VDD IFP sky130_fd_pr__cap_mim_m3_1 w=21.9 l=21.9 m=4
xcln VDD IFN sky130_fd_pr__cap_mim_m3_1 w=21.9 l=21.9 m=4
.ends ramix_ifload
