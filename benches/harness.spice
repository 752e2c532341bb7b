* ramix bench harness: what every deck of benches/ shares around the IP, so a
* change of the bench reaches all of them. The sign-off supplies the mixer,
* ramix, extracted flat from its drawn layout (signoff/ramix.toml and
* mixer.toml list it as their leaf); each deck .includes this file, which
* brings in the board (benches/board.spice) and adds:
* - the IP's supply VDD and the bench's own reference supply REF, both at the
*   corner's vdd;
* - the bench LO, LOP and LON (ramix_lo, 393 MHz, 100 ps edges, 100 ohm);
* - ramix_bench: one whole mixer on its bench: the RF source (one tone, or
*   two with p2dbm above -300 dBm) through 50 ohm into the board (Lg, Ls),
*   the bias reference on IBIAS, the next stage on the IF outputs, the LO
*   from the harness's LOP and LON;
* - ramix_held: the same mixer with the switch pair held in one state for
*   .op, .ac and .noise: LOP at vdd and LON at 0 through 100 ohm (lo=1) or
*   the reverse (lo=0); its RF port P is the deck's, so that the deck owns
*   the AC source and its 50 ohm.
* Probes: in a copy xb, v(xb.OP) and v(xb.ON) are the IF outputs,
* v(xb.xd.IFP) the core's IF node, v(xb.xd.xcore_G) the gate (a net inside
* the core, named by its instance path in the flat extraction), v(xb.SRC) the
* source pin, i(v.xb.xbd.vls) the board's Ls branch current.
.include $ROOT/benches/board.spice

vdd VDD 0 {vdd}
vref REF 0 {vdd}
xlo LOP LON ramix_lo vlo={vdd}

.subckt ramix_bench P OP ON LOP LON VDD REF pdbm=-40 f=403e6 ph=0 p2dbm=-300 f2=413e6 ph2=0
xrf P ramix_rfsrc2 pdbm={pdbm} f={f} ph={ph} p2dbm={p2dbm} f2={f2} ph2={ph2}
xbd P RFIN SRC ramix_board
xib REF IBIAS ramix_ibias
xd RFIN SRC LOP LON OP ON IBIAS VDD 0 ramix
xns OP ON ramix_nextstage
.ends ramix_bench

.subckt ramix_held P OP ON VDD REF lo=1
vlp ELP 0 {lo*vdd}
rlp ELP LOP 100
vln ELN 0 {(1-lo)*vdd}
rln ELN LON 100
xbd P RFIN SRC ramix_board
xib REF IBIAS ramix_ibias
xd RFIN SRC LOP LON OP ON IBIAS VDD 0 ramix
xns OP ON ramix_nextstage
.ends ramix_held
