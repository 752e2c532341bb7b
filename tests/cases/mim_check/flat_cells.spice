* The cells of bench downconv, written by hand for the MIM check's tests (not
* a real extraction): one flat subckt ramix as Magic names it, the core's
* gate as xcore_g, its ports as the top's nets. Nine Cc units of 28.7 um
* (9 x 823.69 um2 x 84.03 aF/um2 = 622.93 fF) between xcore_g and RFIN, Cex
* of 28.14 um (66.54 fF) between xcore_g and SRC, four CL units of 21.9 um
* on each IF node (161.21 fF), one Cdec unit with m=2 inside the core; the
* Cw totals near those of DR-16, IF-VDD with 2 fF of top wiring each.
* ramix, extracted by Magic
.subckt ramix RFIN SRC LOP LON IFOUTP IFOUTN IBIAS VDD VSS
X0 xcore_g RFIN sky130_fd_pr__cap_mim_m3_1 l=28.7 w=28.7
X1 xcore_g RFIN sky130_fd_pr__cap_mim_m3_1 l=28.7 w=28.7
X2 xcore_g RFIN sky130_fd_pr__cap_mim_m3_1 l=28.7 w=28.7
X3 xcore_g RFIN sky130_fd_pr__cap_mim_m3_1 l=28.7 w=28.7
X4 xcore_g RFIN sky130_fd_pr__cap_mim_m3_1 l=28.7 w=28.7
X5 xcore_g RFIN sky130_fd_pr__cap_mim_m3_1 l=28.7 w=28.7
X6 xcore_g RFIN sky130_fd_pr__cap_mim_m3_1 l=28.7 w=28.7
X7 xcore_g RFIN sky130_fd_pr__cap_mim_m3_1 l=28.7 w=28.7
X8 xcore_g RFIN sky130_fd_pr__cap_mim_m3_1 l=28.7 w=28.7
X9 xcore_g SRC sky130_fd_pr__cap_mim_m3_1 l=28.14 w=28.14
X10 VDD ifp sky130_fd_pr__cap_mim_m3_1 l=21.9 w=21.9
X11 VDD ifp sky130_fd_pr__cap_mim_m3_1 l=21.9 w=21.9
X12 VDD ifp sky130_fd_pr__cap_mim_m3_1 l=21.9 w=21.9
X13 VDD ifp sky130_fd_pr__cap_mim_m3_1 l=21.9 w=21.9
X14 VDD ifn sky130_fd_pr__cap_mim_m3_1 l=21.9 w=21.9
X15 VDD ifn sky130_fd_pr__cap_mim_m3_1 l=21.9 w=21.9
X16 VDD ifn sky130_fd_pr__cap_mim_m3_1 l=21.9 w=21.9
X17 VDD ifn sky130_fd_pr__cap_mim_m3_1 l=21.9 w=21.9
X18 xcore_irep VSS sky130_fd_pr__cap_mim_m3_1 l=12.5 w=25 m=2
X19 xcore_d xcore_g SRC VSS sky130_fd_pr__nfet_01v8 ad=0.696 pd=5.38 as=0.696 ps=5.38 w=2.4 l=0.5
X20 ifp lopi xcore_d VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X21 xcore_irep xcore_g VSS sky130_fd_pr__res_high_po_0p69 l=46
Cw0 RFIN VSS 1.252e-13
Cw1 RFIN xcore_g 6.8339e-13
Cw2 SRC xcore_g 8.08978e-14
Cw3 VDD ifn 1.8403e-13
Cw4 VDD ifp 1.8506e-13
Cw5 VSS xcore_irep 7.27357e-14
Cw6 ifp lopi 2.0317e-16
.ends ramix
