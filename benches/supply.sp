* supply : mean supply current of the stage at full scale, {{ kit }}
* ----------------------------------------------------------------------------
* supply.sp : VDD's mean current over alternating +Vref and -Vref conversions
* ----------------------------------------------------------------------------
* The differential input is {{ supply_levels | join(', ') }} times Vref for one conversion each,
* through 50 ohm per side. The mean current from VDD, the bias input's
* {{ ibias * 1e6 }} uA included, is taken over the {{ supply_levels | length - 1 }} periods after the first conversion,
* each from a rise of CLK. VREFP, VREFN, VCM and VCMI are fed apart.
{% include "stage_setup.sp" %}
Vclk   clk    0      pulse(0 {vdd} {{ period / 4 - clock_lead }} {{ clock_edge }} {{ clock_edge }} {{ period / 2 - clock_edge }} {{ period }})
{%- set conversions = supply_conversions %}
{% include "stage_input.sp" %}
Rp     tp     vinp   50
Rn     tn     vinn   50

.control
echo "raw vref {{ vref }}"
echo "raw periods {{ supply_levels | length - 1 }}"
tran {{ stage_step }} {{ supply_stop }} 0 {{ stage_tmax }}
meas tran current avg i(vdd) from={{ supply_from }} to={{ supply_stop }}
echo "raw vdd_current $&current"
let residue = v(voutp) - v(voutn)
{%- for case in supply_conversions %}
meas tran r find residue at={{ case.read }}
echo "raw residue {{ case.level }} $&r"
{%- endfor %}
.endc
.end
