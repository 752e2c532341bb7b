v {xschem version=3.4.7 file_version=1.2
* place_ramix: ip/ramix.sym placed once (x1), one labelled net on each pin,
* each net named apart from its pin, for tests/test_symbol.py.
}
G {}
K {}
V {}
S {}
E {}
C {ramix.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -120 -40 0 0 {name=l1 sig_type=std_logic lab=n_rfin}
C {lab_pin.sym} -120 40 0 0 {name=l2 sig_type=std_logic lab=n_src}
C {lab_pin.sym} -60 120 0 0 {name=l3 sig_type=std_logic lab=n_lop}
C {lab_pin.sym} -20 120 0 0 {name=l4 sig_type=std_logic lab=n_lon}
C {lab_pin.sym} 120 -40 0 1 {name=l5 sig_type=std_logic lab=n_ifoutp}
C {lab_pin.sym} 120 40 0 1 {name=l6 sig_type=std_logic lab=n_ifoutn}
C {lab_pin.sym} -40 -120 0 0 {name=l7 sig_type=std_logic lab=n_ibias}
C {lab_pin.sym} 40 -120 0 0 {name=l8 sig_type=std_logic lab=n_vdd}
C {lab_pin.sym} 60 120 0 0 {name=l9 sig_type=std_logic lab=n_vss}
