* ramix_iq bench harness: what every I/Q deck of benches/ shares around the
* IP, as benches/harness.spice does for ramix. The sign-off supplies the I/Q
* mixer, ramix_iq, extracted flat from its drawn layout (signoff/ramix_iq.toml
* and iq_mixer.toml list it as their leaf); each deck .includes this file,
* which brings in the board (benches/board.spice) and adds:
* - the IP's supply VDD and the bench's own reference supply REF, both at the
*   corner's vdd;
* - the four-phase bench LO, LOIP, LOQP, LOIN and LOQN (ramix_lo4, 393 MHz,
*   100 ps edges, 100 ohm, 0, 90, 180 and 270 degrees);
* - ramix_iq_bench: one I/Q mixer on its bench: the RF source (one tone, or
*   two with p2dbm above -300 dBm) through 50 ohm into the board (Lg, Ls),
*   the bias reference on IBIAS, the next stage (ramix_nextstage: 1 pF from
*   each output to ground, 20 kohm across) on the I pair and on the Q pair,
*   the LO from the harness's four phases;
* - ramix_iq_held: the same mixer with the LO held for .op and .ac, each
*   bench phase at vdd (1) or 0 (0) through 100 ohm (lip, lqp, lin, lqn):
*   the two phases of one 25 % pulse high and the other two low turn on one
*   switch of the quad; its RF port P is the deck's, so that the deck owns
*   the AC source and its 50 ohm.
* Probes: in a copy xb, v(xb.OIP), v(xb.OIN), v(xb.OQP), v(xb.OQN) are the
* IF outputs, v(xb.xd.IFIP) (IFIN, IFQP, IFQN) the IF nodes and
* v(xb.xd.LO0) (LO90, LO180, LO270) the switch gates (nets of the top),
* v(xb.xd.xcore_G) the gate (a net inside the core, by its flat name),
* v(xb.xd.NB) the followers' sink bias, v(xb.SRC) the source pin,
* i(v.xb.xbd.vls) the board's Ls branch current (Mgm's drain current in DC).
* Device probes vanish on extraction: decks probe nets only.
.include $ROOT/benches/board.spice

vdd VDD 0 {vdd}
vref REF 0 {vdd}
xlo LOIP LOQP LOIN LOQN ramix_lo4 vlo={vdd}

.subckt ramix_iq_bench P OIP OIN OQP OQN LOIP LOQP LOIN LOQN VDD REF pdbm=-40 f=403e6 ph=0 p2dbm=-300 f2=413e6 ph2=0
xrf P ramix_rfsrc2 pdbm={pdbm} f={f} ph={ph} p2dbm={p2dbm} f2={f2} ph2={ph2}
xbd P RFIN SRC ramix_board
xib REF IBIAS ramix_ibias
xd RFIN SRC LOIP LOQP LOIN LOQN OIP OIN OQP OQN IBIAS VDD 0 ramix_iq
xnsi OIP OIN ramix_nextstage
xnsq OQP OQN ramix_nextstage
.ends ramix_iq_bench

.subckt ramix_iq_held P OIP OIN OQP OQN VDD REF lip=1 lqp=0 lin=0 lqn=1
vip EIP 0 {lip*vdd}
rip EIP LOIP 100
vqp EQP 0 {lqp*vdd}
rqp EQP LOQP 100
vin EIN 0 {lin*vdd}
rin EIN LOIN 100
vqn EQN 0 {lqn*vdd}
rqn EQN LOQN 100
xbd P RFIN SRC ramix_board
xib REF IBIAS ramix_ibias
xd RFIN SRC LOIP LOQP LOIN LOQN OIP OIN OQP OQN IBIAS VDD 0 ramix_iq
xnsi OIP OIN ramix_nextstage
xnsq OQP OQN ramix_nextstage
.ends ramix_iq_held
