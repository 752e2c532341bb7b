* ramix test case for ramix/noise.py: a small netlist in the shape of the
* noise bench, written for the test. One held copy xha of a mixer whose core
* has a transconductor (gate G, source SRC), a switch on D with its gate on
* LOPI and its drain on IFP, a load on IFP and a mirror diode; outside the
* core a follower, the board, the bias reference and the next stage.
.subckt ramix_core RFIN SRC LOPI LONI IFP IFN IBIAS NB VDD VSS
xgm RFIN G SRC D VSS gm
xsw D LOPI IFP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15
xrl VDD IFP VDD sky130_fd_pr__res_high_po w=1.41 l=8
xmd IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
c1 D VSS 1f
.ends ramix_core
.subckt gm RFIN G SRC D VSS
xmgm D G SRC VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=20
+ ad=1 as=1
.ends gm
.subckt ramix RFIN SRC LOP LON IFOUTP IFOUTN IBIAS VDD VSS
xcore RFIN SRC LOP LON IFP IFN IBIAS NB VDD VSS ramix_core
xbp VDD IFP IFOUTP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3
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
rchk CHK 0 2k
