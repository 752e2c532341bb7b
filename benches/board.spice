* ramix bench board: the parts outside the IP that every bench shares.
* architecture.md, Blocks and ports: Lg and Ls are lumped inductors with
* Q = 10 at 403 MHz (series R = 2 pi 403 MHz L / 10); the RF source is 50 ohm
* with EMF from available power, Vs = sqrt(8 x 50 ohm x P); the LO is a
* complementary pair of CMOS-level pulses with 100 ps edges and 100 ohm
* source resistance, PW = PER/2 - TR (50 % at mid-swing, DR-3); IBIAS is
* 10 uA with 10 Mohm in parallel (DR-9); the next stage is 1 pF from each IF
* output to ground and 20 kohm across.

* Matching and degeneration inductors. Lg + Ls = 94 nH resonates the loop
* with Cc (15 pF) in series with Ct (~ 1.9 pF) near 403 MHz (DR-1); Ls sets
* the real part gm Ls / Ct, with the inductors' own loss about half of the
* 50 ohm. Chosen with benches/s11.sp over the four corners (S11 <= -11 dB).
.param lg_nh=74 ls_nh=20
.subckt ramix_board RFPORT RFIN SRC
lg RFPORT LGR {lg_nh*1n}
rlg LGR RFIN {2*3.14159265*403e6*lg_nh*1n/10}
ls SRC LSR {ls_nh*1n}
* the Ls branch current is read at this 0 V probe (DR-9)
rls LSR LSG {2*3.14159265*403e6*ls_nh*1n/10}
vls LSG 0 0
.ends ramix_board

* RF source: one tone, available power pdbm (dBm) at frequency f, phase ph
* (degrees), starting at t = 0, through 50 ohm
.subckt ramix_rfsrc PORT pdbm=-40 f=403e6 ph=0
vrf EMF 0 sin(0 {sqrt(8*50*1e-3*pwr(10,pdbm/10))} {f} 0 0 {ph})
rs EMF PORT 50
.ends ramix_rfsrc

* RF source with two tones: desired (pdbm, f, ph) and a second one (p2dbm, f2,
* ph2), e.g. the blocker at 413 MHz or the second tone of a two-tone test
.subckt ramix_rfsrc2 PORT pdbm=-40 f=403e6 ph=0 p2dbm=-22 f2=413e6 ph2=0
vrf EMF MID sin(0 {sqrt(8*50*1e-3*pwr(10,pdbm/10))} {f} 0 0 {ph})
vr2 MID 0 sin(0 {sqrt(8*50*1e-3*pwr(10,p2dbm/10))} {f2} 0 0 {ph2})
rs EMF PORT 50
.ends ramix_rfsrc2

* Bench LO, 393 MHz, complementary, vlo = level. LOP rises at t = 0 while LON
* falls, so one switch conducts in the operating point.
.param flo=393e6 tlo={1/flo} tedge=100p
.subckt ramix_lo LOP LON vlo=1.8
vlop EP 0 pulse(0 {vlo} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlon EN 0 pulse({vlo} 0 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
rlop EP LOP 100
rlon EN LON 100
.ends ramix_lo

* Bias reference: 10 uA into the IBIAS pin with 10 Mohm in parallel, from the
* bench's own reference supply REF (not the IP's VDD)
.subckt ramix_ibias REF IBIAS
ib REF IBIAS 10u
rb REF IBIAS 10meg
.ends ramix_ibias

* Next stage: 1 pF from each IF output to ground, 20 kohm between them
.subckt ramix_nextstage IFOUTP IFOUTN
cp IFOUTP 0 1p
cn IFOUTN 0 1p
rd IFOUTP IFOUTN 20k
.ends ramix_nextstage

* Four-phase bench LO for the I/Q mode, 393 MHz (flo, tlo, tedge as
* ramix_lo): CMOS-level pulses, 50 % at mid-swing (PW = tlo/2 - tedge),
* 100 ps edges, 100 ohm each. LOIP rises at t = 0, LOQP tlo/4 later, LOIN
* tlo/2 and LOQN 3 tlo/4 later. LOIN and LOQN are written as the
* complements of LOIP and LOQP, the same waveforms as those delays in steady
* state, so that at t = 0 every phase is at its steady-state level: LOIN and
* LOQN high, and the one 25 % pulse LOQN.LOIN (LO270) conducts in the
* operating point.
* An integrator's LO departs from this one: tskq delays both Q phases
* (LOQP and its complement LOQN) by that time, a quadrature skew (7 ps is
* about 1 degree at 393 MHz), and dutyq sets the Q phases' duty at
* mid-swing (LOQP high for dutyq tlo, LOQN its complement). Defaults: the
* ideal LO above.
.subckt ramix_lo4 LOIP LOQP LOIN LOQN vlo=1.8 tskq=0 dutyq=0.5
vloip EIP 0 pulse(0 {vlo} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vloqp EQP 0 pulse(0 {vlo} {tlo/4+tskq} {tedge} {tedge} {dutyq*tlo-tedge} {tlo})
vloin EIN 0 pulse({vlo} 0 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vloqn EQN 0 pulse({vlo} 0 {tlo/4+tskq} {tedge} {tedge} {dutyq*tlo-tedge} {tlo})
rloip EIP LOIP 100
rloqp EQP LOQP 100
rloin EIN LOIN 100
rloqn EQN LOQN 100
.ends ramix_lo4
