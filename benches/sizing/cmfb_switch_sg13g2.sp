* SG13G2 CMFB transmission gate, 1 / 0.13 um, at ss and -40 C on 1.2 V
* ----------------------------------------------------------------------------
* cmfb_switch_sg13g2.sp : conductance of the OTA's CMFB switch at VCM
* ----------------------------------------------------------------------------
* The kit's .spiceinit beside the deck and PDK=ihp-sg13g2 find the library.
.lib cornerMOSlv.lib mos_ss
.temp -40

Vdd    vdd    0      1.2
Va     a      0      0.6
Vb     b      0      0.599
XN     a vdd b 0     sg13_lv_nmos w=1u l=0.13u
XP     a 0 b vdd     sg13_lv_pmos w=1u l=0.13u

.control
op
let g = -i(va) / 1e-3 * 1e6
echo "conductance_us 0.6 $&g"
alter Va dc = 0.55
alter Vb dc = 0.549
op
let g = -i(va) / 1e-3 * 1e6
echo "conductance_us 0.55 $&g"
.endc
.end
