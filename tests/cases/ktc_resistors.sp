* ktc_resistors.sp : the ktc bench's held charge on a network of resistors only
* Per side: 50 ohm from the source, 80 ohm and 120 ohm input switches onto C1
* and C2 (212 fF each), and 500 ohm from the summing node to VCMI. Resistors
* give 4kTR, so the held charge's noise is exactly kT/C per side whatever
* the resistances, and the ratio of the ktc bench must come out 1.00.
.temp 27
Vinp   sp     0      dc 0.9 ac 1
Vinn   sn     0      dc 0.9
Vcmi   vcmi   0      1.2
Rsp    sp     ip     50
Rsn    sn     in     50
R1p    ip     b1p    80
R2p    ip     b2p    120
R1n    in     b1n    80
R2n    in     b2n    120
C1p    sump   b1p    212f
C2p    sump   b2p    212f
C1n    sumn   b1n    212f
C2n    sumn   b2n    212f
Rsump  sump   vcmi   500
Rsumn  sumn   vcmi   500
Bh     h      0      v = (v(b1p) + v(b2p)) / 2 - v(sump) - (v(b1n) + v(b2n)) / 2 + v(sumn)
Btc    tc     0      v = temper
Bktc   ktcrms 0      v = sqrt(1.380649e-23 * (temper + 273.15) / 424e-15)
.control
op
echo "raw temp_c $&v(tc)"
echo "raw side_ff 424"
echo "raw vin 0.9"
echo "raw vdd 1.8"
echo "raw ktc_rms_v $&v(ktcrms)"
echo "raw gate_tran x.gate 2.5"
echo "raw gate_hold x.gate 2.5"
noise v(h) vinp dec 10 1 1e12
setplot noise2
echo "raw noise_rms_v $&onoise_total"
.endc
.end
