{#- ----------------------------------------------------------------------------
    ktc_source.sp : the kT/C noise of the sampling capacitance, and the input
    ---------------------------------------------------------------------------- -#}
* differential tone or level from ideal sources, each side through 50 ohm,
* with the kT/C noise of one side's sampling capacitance ({{ '%.2f' % side_ff }} fF, C1 and
* C2) in series: per side unit Gaussian values from a fixed seed, a new one
* every {{ noise_step * 1e9 }} ns for {{ noise_span * 1e9 }} ns, linear between, as a trnoise source would
* give them, scaled to sqrt(kT/C) at the corner's temperature. ktcrms is that
* rms in volts.
Bktc   ktcrms 0      v = sqrt(1.380649e-23 * (temper + 273.15) / {{ side_ff }}e-15)
Vnup   nup    0      pwl(
{{ noise_p }} )
Vnun   nun    0      pwl(
{{ noise_n }} )
Bnp    sp     tp     v = v(ktcrms) * v(nup)
Bnn    sn     tn     v = v(ktcrms) * v(nun)
Rsp    sp     vinp   50
Rsn    sn     vinn   50
