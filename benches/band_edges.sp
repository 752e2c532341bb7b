* ramix band_edges: conversion gain of the whole mixer at the edges of the
* MedRadio band, 400 and 406 MHz at -40 dBm (IF 7 and 13 MHz with the 393 MHz
* LO), against the architecture's budget for the drawn mixer. One copy, the
* two tones in sequence (the sign-off keeps a run's mismatch across
* alterparam and reset). No row uses this bench; `make budgets` runs it at
* tt and records it. Window as benches/downconv.sp: 1 us after 0.5 us, a
* whole number of periods of both IF tones.
.param frf=400e6
.include $ROOT/benches/harness.spice
xb RFPORT IFOUTP IFOUTN LOP LON VDD REF ramix_bench pdbm=-40 f={frf}
.save v(RFPORT) v(IFOUTP) v(IFOUTN)
.control
set num_threads=1
tran 25p 1.5u 0.5u 25p
linearize v(RFPORT) v(IFOUTP) v(IFOUTN)
wrdata band_400.wrdata v(RFPORT) v(IFOUTP) v(IFOUTN)
alterparam frf=406e6
reset
tran 25p 1.5u 0.5u 25p
linearize v(RFPORT) v(IFOUTP) v(IFOUTN)
wrdata band_406.wrdata v(RFPORT) v(IFOUTP) v(IFOUTN)
.endc
.end
