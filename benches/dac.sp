* dac : levels and code of the DAC for every decision pair, {{ kit }}
* ----------------------------------------------------------------------------
* dac.sp : decisions stepped each period; levels read in both phases
* ----------------------------------------------------------------------------
* The decisions change {{ dac_settle * 1e9 }} ns after CLK falls, as the comparators' do, one
* pair a period: {{ dac_cases | map(attribute='name') | join(', ') }}. The level controls are read in the
* middle of the P2 that follows and must then be off in the middle of the next
* P1; D1 and D0 are read at both. Each control carries the gates of the
* sampler's level switches, and each code output {{ dac_code_ff }} fF.
Vdd    vdd    0      {vdd}
Vclk   clk    0      pulse(0 {vdd} {{ period / 4 - clock_lead }} {{ clock_edge }} {{ clock_edge }} {{ period / 2 - clock_edge }} {{ period }})
Xclk   clk p1 p1b p1e p1eb p2 p2b vdd 0 clockgen
{%- for net in ("hi", "lo") %}
{%- for invert in (false, true) %}
{%- set first = "{vdd}" if dac_cases[0][net] != invert else "0" %}
V{{ net }}{{ "b" if invert else "" }}  {{ net }}{{ "b" if invert else "" }}  0  pwl(0 {{ first }}
{%- for case in dac_cases %}
{%- set before = dac_cases[loop.index0 - 1] if loop.index0 else case %}
+ {{ case.change }} {{ "{vdd}" if before[net] != invert else "0" }} {{ case.change + clock_edge }} {{ "{vdd}" if case[net] != invert else "0" }}
{%- endfor %} )
{%- endfor %}
{%- endfor %}

Xdut   hi hib lo lob p2b up upb mid midb dn dnb d1 d0 vdd 0 dac
{%- for net in ("up", "upb", "mid", "midb", "dn", "dnb") %}
C{{ net }}  {{ net }}  0  {{ dac_loads[net] }}f
{%- endfor %}
Cd1    d1     0      {{ dac_code_ff }}f
Cd0    d0     0      {{ dac_code_ff }}f

.control
tran {{ dac_step }} {{ dac_stop }}
meas tran supply find v(vdd) at=1n
echo "raw vdd $&supply"
{%- for case in dac_cases %}
{%- for phase, at in (("p2", case.p2_at), ("p1", case.p1_at)) %}
{%- for net in ("up", "upb", "mid", "midb", "dn", "dnb", "d1", "d0") %}
meas tran level find v({{ net }}) at={{ at }}
echo "raw level {{ case.name }} {{ phase }} {{ net }} $&level"
{%- endfor %}
{%- endfor %}
{%- endfor %}
.endc
.end
