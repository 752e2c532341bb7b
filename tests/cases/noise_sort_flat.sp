* ramix test case for ramix/noise.py: a small netlist in the shape of the
* noise bench on the whole mixer extracted flat, written for the test. One
* held copy xha of a flat mixer: Mgm (gate xcore_g, source SRC), a mirror
* diode, a switch (gate lopi, drain ifp), a load on ifp, a follower's sink
* (gate nb, drain IFOUTP), a LO buffer's first inverter (LOP to xlbp_mid);
* around it the board, the bias reference and the next stage.
.subckt ramix RFIN SRC LOP LON IFOUTP IFOUTN IBIAS VDD VSS
X0 xcore_d xcore_g SRC VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5
X1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X2 ifp lopi xcore_d VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X3 VDD ifp VDD sky130_fd_pr__res_high_po_1p41 l=8
X4 IFOUTP nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X5 xlbp_mid LOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
C0 xcore_d VSS 1f
.ends ramix
.subckt ramix_board RFPORT RFIN SRC
rlg RFPORT RFIN 18
rls SRC 0 5
.ends ramix_board
.subckt ramix_held P OP ON VDD REF lo=1
rlp ELP LOP 100
xbd P RFIN SRC ramix_board
xib REF IBIAS ibias
xd RFIN SRC LOP LON OP ON IBIAS VDD 0 ramix
xns OP ON nextstage
.ends ramix_held
.subckt ibias REF IBIAS
rb REF IBIAS 10meg
.ends ibias
.subckt nextstage A B
rd A B 20k
.ends nextstage
vrfa EMFA 0 dc 0 ac 1
rsa EMFA PORTA 50
xha PORTA IFOUTPA IFOUTNA VDD REF ramix_held lo=1
