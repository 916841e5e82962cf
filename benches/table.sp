* table : acceptance table of the stage, seven inputs in one transient, {{ kit }}
* ----------------------------------------------------------------------------
* table.sp : codes and residues of the first reference's table 2
* ----------------------------------------------------------------------------
* The differential input is {{ table_levels | join(', ') }} times Vref for one conversion each,
* the first to settle the stage after the operating point, with the kT/C noise
* of the sampling capacitance in series. D1, D0 and the residue of each are
* read {{ read_lead * 1e9 }} ns before the CLK rise that ends its P2.
{% include "stage_setup.sp" %}
Vclk   clk    0      pulse(0 {vdd} {{ period / 4 - clock_lead }} {{ clock_edge }} {{ clock_edge }} {{ period / 2 - clock_edge }} {{ period }})
{%- set conversions = table_conversions %}
{% include "stage_input.sp" %}
{% include "ktc_source.sp" %}

.control
echo "raw vref {{ vref }}"
echo "raw next_ff {{ next_ff }}"
tran {{ stage_step }} {{ table_stop }} 0 {{ stage_tmax }}
let residue = v(voutp) - v(voutn)
{%- for case in table_conversions %}
meas tran r find residue at={{ case.read }}
meas tran code1 find v(d1) at={{ case.read }}
meas tran code0 find v(d0) at={{ case.read }}
echo "raw conversion {{ case.level }} $&r $&code1 $&code0"
{%- endfor %}
meas tran supply find v(vdd) at={{ release }}
echo "raw vdd $&supply"
.endc
.end
