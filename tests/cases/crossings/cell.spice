* test input for tests/test_crossings.py: a leaf cell with two kit devices
.subckt pair A B D VSS
* the reason for the size
xma A G D VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
+ ad=1.16 as=1.16 pd=9.16 ps=9.16
xrb B D VSS sky130_fd_pr__res_high_po w=1.41 l=8
cw A VSS 8f
.ends pair
