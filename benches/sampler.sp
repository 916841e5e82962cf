* sampler : SFDR of the bootstrapped bottom-plate sampler, {{ kit }}
* ----------------------------------------------------------------------------
* sampler.sp : -1 dBFS tone at 31/64 fs, 64 held samples
* ----------------------------------------------------------------------------
* In P2 C1 goes to VCM (the DAC's middle level) and C2 flips onto an ideal
* amplifier that holds its summing node at VCMI, as the OTA does in the
* stage. Each output then holds VCM plus twice the sampled input until P1.
* With the bottom plates on VCM and the summing nodes left to move instead,
* they rose to about 1.53 V, where the summing switch's PMOS leaked at ff,
* 125 C and 1.62 V, and the held value drooped.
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
Xdut   vinp vinn sump sumn outp outn vcmi vcm vrefp vrefn p1 p1b p1e p1eb p2 p2b 0 vdd p2 p2b 0 vdd vdd 0 sampler

* amplifier per side from its summing node to its own side's output: 5 mS
* limited to 1 mA, into 1 pF and 10 Mohm, with 5 mS more that holds the
* outputs' common mode at VCM
Bap    vcm    outp   i = 1e-3 * tanh(5 * ({{ vcmi }} - v(sump))) + 5e-3 * ({{ vcm }} - v(ocm))
Ban    vcm    outn   i = 1e-3 * tanh(5 * ({{ vcmi }} - v(sumn))) + 5e-3 * ({{ vcm }} - v(ocm))
Bocm   ocm    0      v = (v(outp) + v(outn)) / 2
Cap    outp   0      1p
Can    outn   0      1p
Rap    outp   vcm    10meg
Ran    outn   vcm    10meg

.control
echo "raw period_ns {{ period * 1e9 }}"
echo "raw first_ns {{ '%g' % (sample_first * 1e9) }}"
echo "raw samples {{ samples }}"
echo "raw carrier_bin {{ carrier_bin }}"
tran {{ sample_step }} {{ sampler_stop }} 0 {{ sample_tmax }}
let held = v(outp) - v(outn)
wrdata sampler.txt held
.endc
.end
