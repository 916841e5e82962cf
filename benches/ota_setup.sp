{#- ----------------------------------------------------------------------------
    ota_setup.sp : supplies, bias, clocks and CMFB hold of the OTA benches
    ---------------------------------------------------------------------------- -#}
* supplies, references and bias
Vdd    vdd    0      {vdd}
Vcm    vcm    0      {{ vcm }}
Vcmi   vcmi   0      {{ vcmi }}
Ibias  vdd    ibias  {{ ibias }}
Xbias  ibias vbn vbnc vbp vbpc vdd 0 bias

* the bias input's pin and line. Without a capacitance there the first time
* step of the transient fails on IBIAS with SG13G2's PSP models.
Cibias ibias  0      1p

* non-overlapping clocks, P1 samples and P2 amplifies. P2 is high at the
* start, so the refresh capacitors hold VCM - VBN in the first operating point.
Vp1    p1     0      pulse(0 {vdd} {{ p1_rise }} {{ edge }} {{ edge }} {{ width }} {{ period }})
Vp1b   p1b    0      pulse({vdd} 0 {{ p1_rise }} {{ edge }} {{ edge }} {{ width }} {{ period }})
Vp2    p2     0      pulse({vdd} 0 {{ p2_fall }} {{ edge }} {{ edge }} {{ period - width - 2 * edge }} {{ period }})
Vp2b   p2b    0      pulse(0 {vdd} {{ p2_fall }} {{ edge }} {{ edge }} {{ period - width - 2 * edge }} {{ period }})

* output common mode, and the servo that holds the CMFB net through 1e12 H
* in .op and .ac. A switch opens the servo 10 ns into .tran, because the
* output common mode is gain 1e4 from that net and a servo left on would set
* it in the transient too.
Bocm   ocm    0      v = (v(voutp) + v(voutn)) / 2
Vocmt  ocmt   0      {{ vcm }}
Bhold  hold   0      v = v(vbn) + 0.15 * tanh(20 * (v(ocm) - v(ocmt)))
Vhsw   hsw    0      pwl(0 1 10n 1 11n 0)
Shold  hold   hmid   hsw 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12
Lhold  hmid   xdut.cmfb 1e12
