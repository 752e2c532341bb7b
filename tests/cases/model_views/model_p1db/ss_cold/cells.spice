* The cells of bench model_p1db
* ramix_core, extracted by Magic
.subckt ramix_core RFIN SRC
.ends
