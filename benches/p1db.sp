* ramix p1db: one point of the transistor power sweep (make p1db): the whole
* mixer at available power prf (dBm, set per run by `signoff sim ... --at
* prf=...`), 403 MHz with the 393 MHz LO. The window opens 1.5 us after the
* tone starts (> 4 Rb (Cc + Ct), DR-1). The post step prints the gain from
* the port voltage to the differential IF output, the IF nodes' common mode
* and the lowest follower output (DR-4, DR-6); ramix/sweep.py finds the
* 1 dB compression point from the runs.
.param prf=-40
.include $ROOT/benches/harness.spice
xb RFPORT IFOUTP IFOUTN LOP LON VDD REF ramix_bench pdbm={prf}
.save v(RFPORT) v(IFOUTP) v(IFOUTN) v(xb.xd.IFP) v(xb.xd.IFN)
.tran 25p 2.5u 1.5u 25p
.control
set num_threads=1
run
linearize v(RFPORT) v(IFOUTP) v(IFOUTN) v(xb.xd.IFP) v(xb.xd.IFN)
wrdata p1db.wrdata v(RFPORT) v(IFOUTP) v(IFOUTN) v(xb.xd.IFP) v(xb.xd.IFN)
.endc
.end
