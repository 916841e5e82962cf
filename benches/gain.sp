* gain : residue gain of the stage between -Vref/8 and +Vref/8, {{ kit }}
* ----------------------------------------------------------------------------
* gain.sp : two code-01 conversions on the stage's own clocks
* ----------------------------------------------------------------------------
* The differential input is {{ gain_levels | join(', ') }} times Vref for one conversion each,
* through 50 ohm per side, and steps {{ '%g' % (step_after * 1e9) }} ns after each sampling edge. The first
* conversion settles the stage after the operating point. Each residue, and the
* summing nodes' difference that gives the OTA's gain in the run, is read
* {{ read_lead * 1e9 }} ns before the CLK rise that ends its P2.
{% include "stage_setup.sp" %}
Vclk   clk    0      pulse(0 {vdd} {{ period / 4 - clock_lead }} {{ clock_edge }} {{ clock_edge }} {{ period / 2 - clock_edge }} {{ period }})
{%- set conversions = gain_conversions %}
{% include "stage_input.sp" %}
Rp     tp     vinp   50
Rn     tn     vinn   50

* a tighter reltol, because at the default the step control left the
* residues short; the operating point goes straight to its stepping
.option reltol={{ gain_reltol }} {{ stage_options }}

.control
echo "raw vref {{ vref }}"
echo "raw next_ff {{ next_ff }}"
tran {{ stage_step }} {{ gain_stop }} 0 {{ gain_tmax }}
let residue = v(voutp) - v(voutn)
let summing = v(xdut.sumn) - v(xdut.sump)
{%- for case in gain_conversions %}
meas tran r find residue at={{ case.read }}
echo "raw residue {{ case.level }} $&r"
meas tran s find summing at={{ case.read }}
echo "raw summing {{ case.level }} $&s"
{%- endfor %}
.endc
.end
