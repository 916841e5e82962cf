* sampler : SFDR of the bootstrapped bottom-plate sampler, {{ kit }}
* ----------------------------------------------------------------------------
* sampler.sp : a -1 dBFS tone at 31/64 fs, 64 held samples on the summing nodes
* ----------------------------------------------------------------------------
* In P2 both bottom plates of each side go to VCM (the DAC's middle level, and
* the flip switch onto an output held at VCM, as no OTA is here), so each
* summing node moves by the sampled input and holds it until P1.
Vdd    vdd    0      {vdd}
Vcm    vcm    0      {{ vcm }}
Vcmi   vcmi   0      {{ vcmi }}
Vrefp  vrefp  0      {{ vrefp }}
Vrefn  vrefn  0      {{ vrefn }}
Vclk   clk    0      pulse(0 {vdd} {{ period / 4 - clock_lead }} {{ clock_edge }} {{ clock_edge }} {{ period / 2 - clock_edge }} {{ period }})
Xclk   clk p1 p1b p1e p1eb p2 p2b vdd 0 clockgen

Vinp   tp     0      sin({{ vcm }} {{ tone_amplitude / 2 }} {{ tone_hz }})
Vinn   tn     0      sin({{ vcm }} {{ -tone_amplitude / 2 }} {{ tone_hz }})
{% include "ktc_source.sp" %}

* DAC controls: the middle level in P2, the others off
Xdut   vinp vinn sump sumn vcm vcm vcmi vcm vrefp vrefn p1 p1b p1e p1eb p2 p2b 0 vdd p2 p2b 0 vdd vdd 0 sampler

.control
echo "raw period_ns {{ period * 1e9 }}"
echo "raw first_ns {{ (sample_skip + 1.2) * period * 1e9 }}"
echo "raw samples {{ samples }}"
echo "raw carrier_bin {{ carrier_bin }}"
tran {{ sample_step }} {{ sampler_stop }}
let held = v(sump) - v(sumn)
wrdata sampler.txt held
.endc
.end
