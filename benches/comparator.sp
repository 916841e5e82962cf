* comparator : both thresholds of the sub-ADC by a count-limited search, {{ kit }}
* ----------------------------------------------------------------------------
* comparator.sp : in-transient binary search of each comparator's flip point
* ----------------------------------------------------------------------------
* One transient from the operating point, the comparators clocked by the clock
* generator as in the stage, CLK rising {{ search_p2 * 1e9 }} ns in. Each test is two
* conversions: a previous input {{ search.window * 500 }} mV beyond the ideal threshold, away
* from zero, then the level under test, each stepped in as CLK rises, before the
* sub-ADC's input switches close. The decision is read {{ decide_ns }} ns after CLK falls,
* and the next level moves in the next P1, up after a low decision and down
* after a high one, by half the step before. The input is
* differential through 50 ohm per side. HI is searched first, then LO, each
* from its ideal threshold over {{ search.window * 1e3 }} mV either side in {{ search.steps }} tests, to
* {{ '%.3f' % (2 * search.window * 1e3 / 2 ** search.steps) }} mV.
Vdd    vdd    0      {vdd}
Vcm    vcm    0      {{ vcm }}
Vcmi   vcmi   0      {{ vcmi }}
Vrefp  vrefp  0      {{ vrefp }}
Vrefn  vrefn  0      {{ vrefn }}
Vclk   clk    0      pulse(0 {vdd} {{ search_p2 }} {{ clock_edge }} {{ clock_edge }} {{ period / 2 - clock_edge }} {{ period }})
Xclk   clk p1 p1b p1e p1eb p2 p2b vdd 0 clockgen

* search state: each level's offset from its ideal threshold on 1 nF, moved
* by a current in A of the rate in V/ns, down after a high decision
{%- for comparator in search.comparators %}
{%- set node = "l" ~ comparator.out[0] %}
Vrate{{ comparator.out[0] }} rate{{ comparator.out[0] }}  0      pwl({{ comparator.rate[0] }}
{%- for point in comparator.rate[1:] %}
+ {{ point }}
{%- endfor %} )
B{{ node }}    0      {{ node }}     i = v(rate{{ comparator.out[0] }}) * (v({{ comparator.out }}) > v(vdd) / 2 ? -1 : 1)
C{{ node }}    {{ node }}     0      1n
R{{ node }}    {{ node }}     0      1e12
{%- endfor %}

* input: the previous input (select high) or the level under test, HI's
* section (side high) before LO's
Vselect select 0     pwl({{ search.select[0] }}
{%- for point in search.select[1:] %}
+ {{ point }}
{%- endfor %} )
Vside  side   0      pwl(0 1 {{ search.swap }} 1 {{ search.swap_end }} 0)
Vprev  prev   0      pwl(0 {{ search.comparators[0].prev }} {{ search.swap }} {{ search.comparators[0].prev }} {{ search.swap_end }} {{ search.comparators[1].prev }})
Blevel level  0      v = v(side) * ({{ search.comparators[0].ideal }} + v(lh)) + (1 - v(side)) * ({{ search.comparators[1].ideal }} + v(ll))
Bsp    sp     0      v = {{ vcm }} + (v(select) * v(prev) + (1 - v(select)) * v(level)) / 2
Bsn    sn     0      v = {{ vcm }} - (v(select) * v(prev) + (1 - v(select)) * v(level)) / 2
Rsp    sp     vinp   50
Rsn    sn     vinn   50

Xdut   vinp vinn vrefp vrefn vcmi p1eb p2 hi hib lo lob vdd 0 subadc

* Gear integration, because the trapezoidal rule rang after the clock edges
* and moved the thresholds by up to 0.8 mV
.option {{ search_options }}

.control
save v(hi) v(lo) v(vdd) v(lh) v(ll)
echo "raw vref {{ vref }}"
echo "raw window_mv {{ search.window * 1e3 }}"
tran {{ search_step }} {{ search.stop }} 0 {{ search_tmax }}
meas tran supply find v(vdd) at={{ search_p2 }}
echo "raw vdd $&supply"
{%- for comparator in search.comparators %}
{%- for test in comparator.tests %}
meas tran offset find v(l{{ comparator.out[0] }}) at={{ test.read }}
meas tran decided find v({{ comparator.out }}) at={{ test.read }}
echo "raw {{ comparator.out }}_test {{ test.k }} $&offset $&decided"
{%- endfor %}
{%- endfor %}
.endc
.end
