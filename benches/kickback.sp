* kickback : the comparators' disturbance of the stage input, {{ kit }}
* ----------------------------------------------------------------------------
* kickback.sp : DC differential inputs through 50 ohm, one a period
* ----------------------------------------------------------------------------
* The input steps once a period, in the middle of P2, through {{ kick_levels | join(', ') }}
* times Vref. After each latch edge (P1EB rising) and each tail turn-on (the
* sub-ADC's TRK rising) the post script takes the largest move of either
* input node within {{ kick_window * 1e9 }} ns of the edge.
Vdd    vdd    0      {vdd}
Vcm    vcm    0      {{ vcm }}
Vcmi   vcmi   0      {{ vcmi }}
Vrefp  vrefp  0      {{ vrefp }}
Vrefn  vrefn  0      {{ vrefn }}
Vclk   clk    0      pulse(0 {vdd} {{ period / 4 - clock_lead }} {{ clock_edge }} {{ clock_edge }} {{ period / 2 - clock_edge }} {{ period }})
Xclk   clk p1 p1b p1e p1eb p2 p2b vdd 0 clockgen
{%- for side, sign in (("p", 1), ("n", -1)) %}
Vin{{ side }}   s{{ side }}     0      pwl(0 {{ vcm + sign * kick_levels[0] * vref / 2 }}
{%- for level in kick_levels[1:] %}
{%- set at = period * 3 / 4 - clock_lead + loop.index0 * period + period / 4 %}
+ {{ at }} {{ vcm + sign * kick_levels[loop.index0] * vref / 2 }} {{ at + clock_edge }} {{ vcm + sign * level * vref / 2 }}
{%- endfor %} )
R{{ side }}     s{{ side }}     vin{{ side }}   50
{%- endfor %}

Xdut   vinp vinn vrefp vrefn vcmi p1eb p2 hi hib lo lob vdd 0 subadc

.control
echo "raw window_ns {{ kick_window * 1e9 }}"
tran {{ kick_step }} {{ kick_stop }}
meas tran supply find v(vdd) at=1n
echo "raw vdd $&supply"
wrdata kickback.txt v(vinp) v(vinn) v(p1eb) v(xdut.trk)
.endc
.end
