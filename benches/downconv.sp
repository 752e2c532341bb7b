* ramix downconv: the whole mixer on transistors downconverts a -40 dBm 403 MHz
* tone with the 393 MHz LO; the post step prints if_mhz and gain_db
.include $ROOT/benches/harness.spice
xb RFPORT IFOUTP IFOUTN LOP LON VDD REF ramix_bench pdbm=-40
.save v(RFPORT) v(IFOUTP) v(IFOUTN)
.tran 25p 1.5u 0.5u 25p
.control
set num_threads=1
run
linearize v(RFPORT) v(IFOUTP) v(IFOUTN)
wrdata downconv.wrdata v(RFPORT) v(IFOUTP) v(IFOUTN)
.endc
.end
