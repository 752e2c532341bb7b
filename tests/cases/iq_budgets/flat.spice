* ramix_iq, extracted by Magic (a hand-written case for tests/test_iq_budgets.py:
* a few wiring C elements by net pair, as the extraction writes them)
.subckt ramix_iq LO0 LO90 VSS
X0 a LO0 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15
Cw0 LO0 VSS 1.5e-15
Cw1 LO0 lo90 2.0e-16
Cw2 LO90 VSS 1.7e-15
Cw3 xcore_D LO90 1.0e-16
.ends
