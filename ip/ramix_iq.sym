v {xschem version=3.4.7 file_version=1.2
* ramix_iq: the I/Q mixer, the view an integrator places. The pin boxes
* below are in the order of `.subckt ramix_iq` in ramix_iq.spice, which
* @pinlist follows: RFIN SRC LOIP LOQP LOIN LOQN IFOUTIP IFOUTIN IFOUTQP
* IFOUTQN IBIAS VDD VSS.
* spice_sym_def: there is no ramix_iq.sch, and a subcircuit symbol without
* a schematic is netlisted as an empty .subckt ramix_iq that would shadow
* the real one. It includes the I/Q mixer's nine block files instead, by
* absolute paths found beside this symbol: put the directory holding
* ramix_iq.sym and the .spice files on XSCHEM_LIBRARY_PATH and place
* ramix_iq.sym. The deck still needs the kit's models (sky130.lib.spice,
* one corner).
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file dirname [abs_sym_path ramix_iq.sym]]/ramix_iq.spice
.include [file dirname [abs_sym_path ramix_iq.sym]]/ramix_iq_core.spice
.include [file dirname [abs_sym_path ramix_iq.sym]]/ramix_mirror.spice
.include [file dirname [abs_sym_path ramix_iq.sym]]/ramix_replica.spice
.include [file dirname [abs_sym_path ramix_iq.sym]]/ramix_gm.spice
.include [file dirname [abs_sym_path ramix_iq.sym]]/ramix_quad.spice
.include [file dirname [abs_sym_path ramix_iq.sym]]/ramix_ifload.spice
.include [file dirname [abs_sym_path ramix_iq.sym]]/ramix_lo25.spice
.include [file dirname [abs_sym_path ramix_iq.sym]]/ramix_ifbuf.spice
)"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
A 4 -10 0 40 0 360 {}
L 4 -38.28 -28.28 18.28 28.28 {}
L 4 -38.28 28.28 18.28 -28.28 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 40 -100 40 {}
L 4 -80 100 -80 120 {}
L 4 -60 100 -60 120 {}
L 4 -40 100 -40 120 {}
L 4 -20 100 -20 120 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 -40 -120 -40 -100 {}
L 4 40 -120 40 -100 {}
L 4 60 100 60 120 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=RFIN dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=SRC dir=inout}
B 5 -82.5 117.5 -77.5 122.5 {name=LOIP dir=in}
B 5 -62.5 117.5 -57.5 122.5 {name=LOQP dir=in}
B 5 -42.5 117.5 -37.5 122.5 {name=LOIN dir=in}
B 5 -22.5 117.5 -17.5 122.5 {name=LOQN dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=IFOUTIP dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=IFOUTIN dir=out}
B 5 117.5 17.5 122.5 22.5 {name=IFOUTQP dir=out}
B 5 117.5 57.5 122.5 62.5 {name=IFOUTQN dir=out}
B 5 -42.5 -122.5 -37.5 -117.5 {name=IBIAS dir=in}
B 5 37.5 -122.5 42.5 -117.5 {name=VDD dir=inout}
B 5 57.5 117.5 62.5 122.5 {name=VSS dir=inout}
T {RFIN} -95 -46 0 0 0.2 0.2 {}
T {SRC} -95 34 0 0 0.2 0.2 {}
T {LOIP} -80 84 0 0 0.15 0.15 {hcenter=true}
T {LOQP} -60 84 0 0 0.15 0.15 {hcenter=true}
T {LOIN} -40 84 0 0 0.15 0.15 {hcenter=true}
T {LOQN} -20 84 0 0 0.15 0.15 {hcenter=true}
T {IFOUTIP} 95 -66 0 1 0.2 0.2 {}
T {IFOUTIN} 95 -26 0 1 0.2 0.2 {}
T {IFOUTQP} 95 14 0 1 0.2 0.2 {}
T {IFOUTQN} 95 54 0 1 0.2 0.2 {}
T {IBIAS} -40 -96 0 0 0.2 0.2 {hcenter=true}
T {VDD} 40 -96 0 0 0.2 0.2 {hcenter=true}
T {VSS} 60 84 0 0 0.15 0.15 {hcenter=true}
T {RF} -80 -6 0 0 0.2 0.2 {}
T {I} 70 -46 0 1 0.2 0.2 {}
T {Q} 70 34 0 1 0.2 0.2 {}
T {LO 4 phases} -50 64 0 0 0.2 0.2 {hcenter=true}
T {@symname} 104 104 0 0 0.25 0.25 {}
T {@name} 104 -130 0 0 0.25 0.25 {}
