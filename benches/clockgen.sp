* clockgen : phases and the hand-over to a stage on inverted CLK, {{ kit }}
* ----------------------------------------------------------------------------
* clockgen.sp : gaps between the phases' on-windows and the hand-over
* ----------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vcm    vcm    0      {{ vcm }}
Vcmi   vcmi   0      {{ vcmi }}
Vrefp  vrefp  0      {{ vrefp }}
Vrefn  vrefn  0      {{ vrefn }}
Vclk   clk    0      pulse(0 {vdd} {{ period / 4 }} {{ clock_edge }} {{ clock_edge }} {{ period / 2 - clock_edge }} {{ period }})

Xdut   clk p1 p1b p1e p1eb p2 p2b vdd 0 clockgen

* the next stage's generator, on CLK inverted by one gate of the library inverter's
* size; the deck carries that gate as its own subcircuit, since an extracted clockgen
* is flat and holds no inv
{{ flip_gate }}
Xflip  clk clkn vdd 0 flip
Xnext  clkn q1 q1b q1e q1eb q2 q2b vdd 0 clockgen

* this stage's sampler on the phases under test: inputs and outputs on VCM and
* the summing nodes on VCMI, where the previous stage and the OTA hold them; the
* middle level on and the other DAC levels off
Xsmp   vcm vcm vcmi vcmi vcm vcm vcmi vcm vrefp vrefn p1 p1b p1e p1eb p2 p2b 0 vdd vdd 0 0 vdd vdd 0 sampler

* hand gate capacitance: the OTA's CMFB switches, the sub-ADC and the DAC on
* this stage's phases, and the whole next stage, its sampler too, on its own
{%- for net, load in clock_loads.this.items() | list + clock_loads.next.items() | list %}
C{{ "%-6s" | format(net) }} {{ "%-6s" | format(net) }} 0      {{ load }}f
{%- endfor %}

.control
echo "raw periods {{ clock_periods }}"
tran {{ clock_step }} {{ clock_periods * period }}
let supply = v(vdd)[0]
echo "raw vdd $&supply"

* second reading of one gap after sampling: P1 falling to P2B falling
let half = supply / 2
meas tran check_gap trig v(p1) val=half fall=2 targ v(p2b) val=half fall=2
wrdata clockgen.txt v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(q1e) v(q1eb)
.endc
.end
