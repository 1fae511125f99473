* known powers: 10 mW out, 0.1 mW in, 30 mW DC
* output: 2 V peak through 50 ohm into 50 ohm, plus DC and a second harmonic
vout src_out 0 dc 0.3 sin(0 2 2.4G)
vharm src_out src_h sin(0 0.5 4.8G)
rsrc_out src_h out 50
rload out 0 50
* input: 0.2 V peak through 50 ohm into 50 ohm
vin src_in 0 sin(0 0.2 2.4G)
rsrc_in src_in in 50
rin in 0 50
* DC rail: 3 V into 300 ohm
vdc rail 0 3
rdc rail 0 300
.control
set num_threads=1
set filetype=binary
tran 2p 10n 0 2p
write sine_binary.raw v(out) v(in) v(src_in) i(vdc)
set filetype=ascii
write sine_ascii.raw v(out) v(in) v(src_in) i(vdc)
.endc
.end
