* ktc : kT/C noise of the held sampling path against the benches' trnoise, {{ kit }}
* ----------------------------------------------------------------------------
* ktc.sp : .noise of the sampler in its last tracking state
* ----------------------------------------------------------------------------
* A clocked transient ends in the tracking phase (CLK high, P1 and P1E on).
* The boosted gates, held there only by the boost capacitors' charge, are then
* held through 1e12 H at their transient values, and .noise of the held case
* gives the noise of the charge that P1E's fall would freeze: per side, the
* mean of C1's and C2's bottom plates less the summing node, differential.
Vdd    vdd    0      {vdd}
Vcm    vcm    0      {{ vcm }}
Vcmi   vcmi   0      {{ vcmi }}
Vrefp  vrefp  0      {{ vrefp }}
Vrefn  vrefn  0      {{ vrefn }}
* CLK high (tracking) in the operating point and for the first half period
Vclk   clk    0      pulse({vdd} 0 {{ period / 2 - clock_lead }} {{ clock_edge }} {{ clock_edge }} {{ period / 2 - clock_edge }} {{ period }})
Xclk   clk p1 p1b p1e p1eb p2 p2b vdd 0 clockgen

Vinp   tp     0      dc {{ vcm }} ac 1
Vinn   tn     0      dc {{ vcm }}
{% include "ktc_source.sp" %}

Xdut   vinp vinn sump sumn vcm vcm vcmi vcm vrefp vrefn p1 p1b p1e p1eb p2 p2b 0 vdd p2 p2b 0 vdd vdd 0 sampler

* the held charge, differential, and the corner's temperature
Bh     h      0      v = (v(xdut.b1p) + v(xdut.b2p)) / 2 - v(sump) - (v(xdut.b1n) + v(xdut.b2n)) / 2 + v(sumn)
Btc    tc     0      v = temper

* gate holds: HSW is 0 through the transient, its operating point included,
* where each hold's far end follows its gate and the 1e12 H carries nothing,
* and 1 for the held case, where the far end sits at the transient's value.
Vhsw   hsw    0      dc 1
{%- for gate in held_gates %}
Vhg{{ loop.index0 }}   hg{{ loop.index0 }}    0      {{ vcm + 1.5 }}
Bhg{{ loop.index0 }}   hf{{ loop.index0 }}    0      v = v(hsw) * v(hg{{ loop.index0 }}) + (1 - v(hsw)) * v({{ gate }})
Rhg{{ loop.index0 }}   hf{{ loop.index0 }}    hm{{ loop.index0 }}    1
Lhg{{ loop.index0 }}   hm{{ loop.index0 }}    {{ gate }} 1e12
{%- endfor %}

.control
{%- set tstop = ktc_periods * period + period / 2 - period / 40 %}
alter Vhsw dc = 0
tran {{ sample_step }} {{ tstop }}
alter Vhsw dc = 1
{%- for gate in held_gates %}
meas tran gate{{ loop.index0 }}_tran avg v({{ gate }}) from={{ tstop - period / 40 }} to={{ tstop }}
alter Vhg{{ loop.index0 }} dc = gate{{ loop.index0 }}_tran
echo "raw gate_tran {{ gate }} $&gate{{ loop.index0 }}_tran"
{%- endfor %}
op
echo "raw temp_c $&v(tc)"
echo "raw side_ff {{ side_ff }}"
echo "raw vin {{ vcm }}"
echo "raw vdd $&v(vdd)"
echo "raw ktc_rms_v $&v(ktcrms)"
{%- for gate in held_gates %}
echo "raw gate_hold {{ gate }} $&v({{ gate }})"
{%- endfor %}
noise v(h) vinp dec 10 {{ ktc_fstart }} {{ ktc_fstop }}
setplot noise2
echo "raw noise_rms_v $&onoise_total"
.endc
.end
