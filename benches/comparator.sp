* comparator : both thresholds of the sub-ADC by a count-limited search, {{ kit }}
* ----------------------------------------------------------------------------
* comparator.sp : binary search of each comparator's flip point
* ----------------------------------------------------------------------------
* Each step is one conversion from the operating point: P2 (the networks on
* their references, {{ search_p2 * 1e9 }} ns after the operating point), P1 and its gaps (tracking a DC differential input through 50 ohm per
* side), the decision as P1E falls, read {{ decide_ns }} ns later in P2. A search
* starts {{ window * 1e3 }} mV either side of its ideal threshold, checks that the two
* ends decide apart, and halves the interval {{ search_steps }} times, to {{ '%.3f' % (2 * window * 1e3 / 2 ** search_steps) }} mV.
Vdd    vdd    0      {vdd}
Vcm    vcm    0      {{ vcm }}
Vrefp  vrefp  0      {{ vrefp }}
Vrefn  vrefn  0      {{ vrefn }}
Vclk   clk    0      pulse(0 {vdd} {{ search_p2 }} {{ clock_edge }} {{ clock_edge }} {{ period / 2 - clock_edge }} {{ period }})
Xclk   clk p1 p1b p1e p1eb p2 p2b vdd 0 clockgen

Vinp   sp     0      dc {{ vcm }}
Vinn   sn     0      dc {{ vcm }}
Rsp    sp     vinp   50
Rsn    sn     vinn   50

Xdut   vinp vinn vrefp vrefn vcm p1eb p2 hi hib lo lob vdd 0 subadc

.control
save v(hi) v(lo) v(vdd)
echo "raw vref {{ vref }}"
echo "raw window_mv {{ window * 1e3 }}"
{%- for out, ideal in (("hi", vref / 4), ("lo", -vref / 4)) %}

* {{ out }}: ideal {{ ideal }} V differential. Each tran makes a plot of its
* own, so the search's vectors live in the const plot.
setplot const
let below = {{ ideal - window }}
let above = {{ ideal + window }}
{%- for end in ("below", "above") %}
alter Vinp dc = {{ vcm }} + {{ end }} / 2
alter Vinn dc = {{ vcm }} - {{ end }} / 2
tran {{ search_step }} {{ decide_at + 1e-9 }}
meas tran d find v({{ out }}) at={{ decide_at }}
meas tran supply find v(vdd) at={{ decide_at }}
echo "raw {{ out }}_end {{ end }} $&d $&supply"
setplot const
{%- endfor %}
let k = 0
while k < {{ search_steps }}
  let mid = (below + above) / 2
  alter Vinp dc = {{ vcm }} + mid / 2
  alter Vinn dc = {{ vcm }} - mid / 2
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
