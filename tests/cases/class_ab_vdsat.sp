* Generates tests/cases/class_ab_vdsat.wrdata (run: cd tests/cases && ngspice -b class_ab_vdsat.sp)
* Synthetic stand-in for the DC sweep of benches/class_ab.sp, for the class_ab
* cases of tests/test_post.py: the same five columns, v(QG) then ID and
* VDSsat of Mgm's unit and of the follower sink, VGS 0 to 2 V, coarser
* (50 mV) so that the file stays small. Straight lines, so that the post
* step's interpolation is exact:
* Mgm's VDSsat = 0.05 V + 0.1 VGS (0.124 V at 0.74 V), the sink's 0.2 V;
* ID = 1 uA/V2 x (VGS + 0.1 V)^2 for both, above zero everywhere.
* The columns are computed from the swept vector, not solved for.
vqg QG 0 0
rqg QG 0 1k
.control
dc vqg 0 2 50m
let vg = v(QG)
let idgm = 1e-6 * (vg + 0.1) * (vg + 0.1)
let vdsatgm = 0.05 + 0.1 * vg
let idsk = idgm
let vdsatsk = 0.2 + 0 * vg
wrdata class_ab_vdsat.wrdata vg idgm vdsatgm idsk vdsatsk
.endc
.end
