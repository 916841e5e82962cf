{#- ----------------------------------------------------------------------------
    stage_setup.sp : supplies, clock, holds and loads of the stage benches
    ---------------------------------------------------------------------------- -#}
* supplies, references and the bias input, fed from VDD
Vdd    vdd    0      {vdd}
Vcm    vcm    0      {{ vcm }}
Vcmi   vcmi   0      {{ vcmi }}
Vrefp  vrefp  0      {{ vrefp }}
Vrefn  vrefn  0      {{ vrefn }}
Ibias  vdd    ibias  {{ ibias }}
Cibias ibias  0      1p

Xdut   vinp vinn voutp voutn d1 d0 clk ibias vrefp vrefn vcm vcmi vdd 0 stage

* next stage on each output, {{ '%.1f' % next_ff }} fF: its sampling capacitance ({{ '%.1f' % side_ff }} fF) and its
* sub-ADC's two networks; the code outputs carry {{ dac_code_ff }} fF each
Clp    voutp  0      {{ next_ff }}f
Cln    voutn  0      {{ next_ff }}f
Cd1    d1     0      {{ dac_code_ff }}f
Cd0    d0     0      {{ dac_code_ff }}f

* The operating point is taken in P2, where the bootstrap capacitors are
* charged, but the summing nodes and the CMFB net are held only by charge.
* Switches hold the summing nodes at VCMI and the CMFB net where the output
* common mode is VCM, and open {{ release * 1e9 }} ns into the transient, before the first P1.
Bocm   ocm    0      v = (v(voutp) + v(voutn)) / 2
Bhold  hold   0      v = v(xdut.vbn) + 0.15 * tanh(20 * (v(ocm) - {{ vcm }}))
Vhsw   hsw    0      pwl(0 1 {{ release }} 1 {{ release + clock_edge }} 0)
Shold  hold   xdut.xota.cmfb  hsw 0 holdswitch
Ssump  vcmi   xdut.sump       hsw 0 holdswitch
Ssumn  vcmi   xdut.sumn       hsw 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12
