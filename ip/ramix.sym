v {xschem version=3.4.7 file_version=1.2
* ramix: the whole mixer, the view an integrator places. The pin boxes
* below are in the order of `.subckt ramix` in ramix.spice, which @pinlist
* follows: RFIN SRC LOP LON IFOUTP IFOUTN IBIAS VDD VSS.
* spice_sym_def: there is no ramix.sch, and a subcircuit symbol without a
* schematic is netlisted as an empty .subckt ramix that would shadow the
* real one. It includes the IP's nine block files instead, by absolute
* paths found beside this symbol: put the directory holding ramix.sym and
* the .spice files on XSCHEM_LIBRARY_PATH and place ramix.sym. The deck
* still needs the kit's models (sky130.lib.spice, one corner).
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file dirname [abs_sym_path ramix.sym]]/ramix.spice
.include [file dirname [abs_sym_path ramix.sym]]/ramix_core.spice
.include [file dirname [abs_sym_path ramix.sym]]/ramix_mirror.spice
.include [file dirname [abs_sym_path ramix.sym]]/ramix_replica.spice
.include [file dirname [abs_sym_path ramix.sym]]/ramix_gm.spice
.include [file dirname [abs_sym_path ramix.sym]]/ramix_switch.spice
.include [file dirname [abs_sym_path ramix.sym]]/ramix_ifload.spice
.include [file dirname [abs_sym_path ramix.sym]]/ramix_lobuf.spice
.include [file dirname [abs_sym_path ramix.sym]]/ramix_ifbuf.spice
)"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
A 4 0 0 40 0 360 {}
L 4 -28.28 -28.28 28.28 28.28 {}
L 4 -28.28 28.28 28.28 -28.28 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 40 -100 40 {}
L 4 -60 100 -60 120 {}
L 4 -20 100 -20 120 {}
L 4 100 -40 120 -40 {}
L 4 100 40 120 40 {}
L 4 -40 -120 -40 -100 {}
L 4 40 -120 40 -100 {}
L 4 60 100 60 120 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=RFIN dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=SRC dir=inout}
B 5 -62.5 117.5 -57.5 122.5 {name=LOP dir=in}
B 5 -22.5 117.5 -17.5 122.5 {name=LON dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=IFOUTP dir=out}
B 5 117.5 37.5 122.5 42.5 {name=IFOUTN dir=out}
B 5 -42.5 -122.5 -37.5 -117.5 {name=IBIAS dir=in}
B 5 37.5 -122.5 42.5 -117.5 {name=VDD dir=inout}
B 5 57.5 117.5 62.5 122.5 {name=VSS dir=inout}
T {RFIN} -95 -46 0 0 0.2 0.2 {}
T {SRC} -95 34 0 0 0.2 0.2 {}
T {LOP} -60 84 0 0 0.2 0.2 {hcenter=true}
T {LON} -20 84 0 0 0.2 0.2 {hcenter=true}
T {IFOUTP} 95 -46 0 1 0.2 0.2 {}
T {IFOUTN} 95 34 0 1 0.2 0.2 {}
T {IBIAS} -40 -96 0 0 0.2 0.2 {hcenter=true}
T {VDD} 40 -96 0 0 0.2 0.2 {hcenter=true}
T {VSS} 60 84 0 0 0.2 0.2 {hcenter=true}
T {RF} -70 -6 0 0 0.2 0.2 {}
T {IF} 70 -6 0 1 0.2 0.2 {}
T {LO} -40 60 0 0 0.2 0.2 {hcenter=true}
T {@symname} 104 104 0 0 0.25 0.25 {}
T {@name} 104 -130 0 0 0.25 0.25 {}
