v {xschem version=3.4.7 file_version=1.2
* place_ramix_iq: ip/ramix_iq.sym placed once (x1), one labelled net on each
* pin, each net named apart from its pin, for tests/test_symbol.py.
}
G {}
K {}
V {}
S {}
E {}
C {ramix_iq.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -120 -40 0 0 {name=l1 sig_type=std_logic lab=n_rfin}
C {lab_pin.sym} -120 40 0 0 {name=l2 sig_type=std_logic lab=n_src}
C {lab_pin.sym} -80 120 0 0 {name=l3 sig_type=std_logic lab=n_loip}
C {lab_pin.sym} -60 120 0 0 {name=l4 sig_type=std_logic lab=n_loqp}
C {lab_pin.sym} -40 120 0 0 {name=l5 sig_type=std_logic lab=n_loin}
C {lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=n_loqn}
C {lab_pin.sym} 120 -60 0 1 {name=l7 sig_type=std_logic lab=n_ifoutip}
C {lab_pin.sym} 120 -20 0 1 {name=l8 sig_type=std_logic lab=n_ifoutin}
C {lab_pin.sym} 120 20 0 1 {name=l9 sig_type=std_logic lab=n_ifoutqp}
C {lab_pin.sym} 120 60 0 1 {name=l10 sig_type=std_logic lab=n_ifoutqn}
C {lab_pin.sym} -40 -120 0 0 {name=l11 sig_type=std_logic lab=n_ibias}
C {lab_pin.sym} 40 -120 0 0 {name=l12 sig_type=std_logic lab=n_vdd}
C {lab_pin.sym} 60 120 0 0 {name=l13 sig_type=std_logic lab=n_vss}
