* startup : conversions from a cold start to a settled full-scale residue, {{ kit }}
* ----------------------------------------------------------------------------
* startup.sp : the stage powered up from all-zero nodes, CLK running
* ----------------------------------------------------------------------------
* Every node starts at 0 V (uic), and no node is held or initialised. VDD,
* VREFP, VREFN, VCM, VCMI, IBIAS, the CLK swing and the input ramp up
* together from 0 over {{ '%g' % (startup_ramp * 1e9) }} ns, which ends before the first sampling edge, so
* that the first conversion samples at full supply and the count is the
* stage's own start-up rather than the ramp's. The differential input is
* +Vref and -Vref in turn, {{ startup_conversions | length }} conversions, each level from
* {{ '%g' % (step_after * 1e9) }} ns after the previous sampling edge, through 50 ohm per side
* around VCM. Each residue is read {{ read_lead * 1e9 }} ns before the CLK rise that ends its P2.

* supplies, references and the bias input, ramped from 0
Vdd    vdd    0      pwl(0 0 {{ startup_ramp }} {vdd})
Vcm    vcm    0      pwl(0 0 {{ startup_ramp }} {{ vcm }})
Vcmi   vcmi   0      pwl(0 0 {{ startup_ramp }} {{ vcmi }})
Vrefp  vrefp  0      pwl(0 0 {{ startup_ramp }} {{ vrefp }})
Vrefn  vrefn  0      pwl(0 0 {{ startup_ramp }} {{ vrefn }})
Ibias  vdd    ibias  pwl(0 0 {{ startup_ramp }} {{ ibias }})
Cibias ibias  0      1p

Xdut   vinp vinn voutp voutn d1 d0 clk ibias vrefp vrefn vcm vcmi vdd 0 stage

* next stage on each output, {{ '%.1f' % next_ff }} fF, and the code outputs' {{ dac_code_ff }} fF
Clp    voutp  0      {{ next_ff }}f
Cln    voutn  0      {{ next_ff }}f
Cd1    d1     0      {{ dac_code_ff }}f
Cd0    d0     0      {{ dac_code_ff }}f

* CLK swings to VDD as it ramps
Vclku  clku   0      pulse(0 1 {{ period / 4 - clock_lead }} {{ clock_edge }} {{ clock_edge }} {{ period / 2 - clock_edge }} {{ period }})
Bclk   clk    0      v = v(vdd) * v(clku)

* half of the differential input on each side, around VCM
{%- for side, sign in (("p", 1), ("n", -1)) %}
Vin{{ side }}   t{{ side }}     vcm    pwl(0 0 {{ startup_ramp }} {{ sign * startup_conversions[0].level * vref / 2 }}
{%- for case in startup_conversions[1:] %}
+ {{ case.change }} {{ sign * startup_conversions[loop.index0].level * vref / 2 }} {{ case.change + clock_edge }} {{ sign * case.level * vref / 2 }}
{%- endfor %} )
R{{ side }}     t{{ side }}     vin{{ side }}   50
{%- endfor %}

* reltol=1e-4, as in the gain bench, because each residue is held by charge
.option reltol={{ startup_reltol }}

.control
echo "raw vref {{ vref }}"
echo "raw ramp {{ startup_ramp }}"
tran {{ stage_step }} {{ startup_stop }} 0 {{ startup_tmax }} uic
let residue = v(voutp) - v(voutn)
{%- for case in startup_conversions %}
meas tran r find residue at={{ case.read }}
echo "raw conversion {{ loop.index }} {{ case.level }} $&r"
{%- endfor %}
.endc
.end
