* comparator : both thresholds of the sub-ADC by a count-limited search, {{ kit }}
* ----------------------------------------------------------------------------
* comparator.sp : binary search of each comparator's flip point
* ----------------------------------------------------------------------------
* Each step is two conversions from the operating point, the comparators
* clocked by the clock generator as in the stage: {{ search_p2 * 1e9 }} ns of P2, then a
* conversion of a previous input {{ window * 500 }} mV beyond the ideal threshold, away
* from zero, and {{ step_after * 1e9 }} ns into its P2 a step to the level under test, whose
* decision is read {{ decide_ns }} ns into the next P2. The input is differential
* through 50 ohm per side. A search starts {{ window * 1e3 }} mV either side of its ideal
* threshold, checks that the two ends decide apart, and halves the interval
* {{ search_steps }} times, to {{ '%.3f' % (2 * window * 1e3 / 2 ** search_steps) }} mV.
Vdd    vdd    0      {vdd}
Vcm    vcm    0      {{ vcm }}
Vcmi   vcmi   0      {{ vcmi }}
Vrefp  vrefp  0      {{ vrefp }}
Vrefn  vrefn  0      {{ vrefn }}
Vclk   clk    0      pulse(0 {vdd} {{ search_p2 }} {{ clock_edge }} {{ clock_edge }} {{ period / 2 - clock_edge }} {{ period }})
Xclk   clk p1 p1b p1e p1eb p2 p2b vdd 0 clockgen

Vlevel level  0      dc 0
Vprev  prev   0      dc 0
Vfirst first  0      pwl(0 1 {{ search_switch }} 1 {{ search_switch + clock_edge }} 0)
Bsp    sp     0      v = {{ vcm }} + (v(first) * v(prev) + (1 - v(first)) * v(level)) / 2
Bsn    sn     0      v = {{ vcm }} - (v(first) * v(prev) + (1 - v(first)) * v(level)) / 2
Rsp    sp     vinp   50
Rsn    sn     vinn   50

Xdut   vinp vinn vrefp vrefn vcmi p1eb p2 hi hib lo lob vdd 0 subadc

.control
save v(hi) v(lo) v(vdd)
echo "raw vref {{ vref }}"
echo "raw window_mv {{ window * 1e3 }}"
{%- for out, ideal in (("hi", vref / 4), ("lo", -vref / 4)) %}

* {{ out }}: ideal {{ ideal }} V differential. Each tran makes a plot of its
* own, so the search's vectors live in the const plot.
setplot const
alter Vprev dc = {{ ideal + (window / 2 if ideal > 0 else -window / 2) }}
let below = {{ ideal - window }}
let above = {{ ideal + window }}
{%- for end in ("below", "above") %}
alter Vlevel dc = {{ end }}
tran {{ search_step }} {{ decide_at + 1e-9 }}
meas tran d find v({{ out }}) at={{ decide_at }}
meas tran supply find v(vdd) at={{ decide_at }}
echo "raw {{ out }}_end {{ end }} $&d $&supply"
setplot const
{%- endfor %}
let k = 0
while k < {{ search_steps }}
  let mid = (below + above) / 2
  alter Vlevel dc = mid
  tran {{ search_step }} {{ decide_at + 1e-9 }}
  meas tran d find v({{ out }}) at={{ decide_at }}
  set decided = $&d
  setplot const
  if $decided > {{ vdd_half }}
    let above = mid
  else
    let below = mid
  end
  let k = k + 1
end
echo "raw {{ out }}_steps $&k"
echo "raw {{ out }}_below $&below"
echo "raw {{ out }}_above $&above"
{%- endfor %}
.endc
.end
