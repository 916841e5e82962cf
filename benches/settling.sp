* settling : residue error 16 ns into the amplify phase at full scale, {{ kit }}
* ----------------------------------------------------------------------------
* settling.sp : conversions at +Vref and -Vref, the clock then stopped
* ----------------------------------------------------------------------------
* CLK rises once and falls once, then stays low, so the conversion's P2 goes
* on. ta is the rise of P2 inside the stage; the residue is read at ta and
* {{ settle_reads | join(', ') }} ns after it, and once more at ta + {{ settle_final }} ns, the value that the
* held P2 settles to. The input is a DC level through 50 ohm per side.
{% include "stage_setup.sp" %}
Vclk   clk    0      pwl(0 0 {{ settle_rise }} 0 {{ settle_rise + clock_edge }} {vdd} {{ settle_fall }} {vdd} {{ settle_fall + clock_edge }} 0)
{%- for side in ("p", "n") %}
Vin{{ side }}   t{{ side }}     0      dc {{ vcm }}
R{{ side }}     t{{ side }}     vin{{ side }}   50
{%- endfor %}

* pacer: its corners every {{ '%g' % (settle_pace * 1e9) }} ns up to {{ '%g' % (settle_paced * 1e9) }} ns are breakpoints, which
* keep the steps short through the reads up to ta + {{ settle_reads[-1] }} ns; the held phase
* after them takes steps of up to {{ '%g' % (settle_tmax * 1e9) }} ns
Vpace  pace   0      pwl({{ settle_pacer }})

* reltol=1e-5, because the error is a difference of about 10 uV on the
* residue; the operating point goes straight to its stepping
.option reltol={{ settle_reltol }} {{ stage_options }}

.control
echo "raw vref {{ vref }}"
echo "raw next_ff {{ next_ff }}"
echo "raw paced {{ settle_paced }}"
{%- for sign in (1, -1) %}

* Vi = {{ "+" if sign > 0 else "-" }}Vref
alter Vinp dc = {{ vcm + sign * vref / 2 }}
alter Vinn dc = {{ vcm - sign * vref / 2 }}
tran {{ stage_step }} {{ settle_stop }} 0 {{ settle_tmax }}
let residue = v(voutp) - v(voutn)
meas tran ta when v(xdut.p2)={{ vdd_half }} rise=1
meas tran start find residue at=$&ta
echo "raw settle {{ sign }} 0 $&start"
{%- for read in settle_reads + [settle_final] %}
let at = ta + {{ read }}e-9
meas tran value find residue at=$&at
echo "raw settle {{ sign }} {{ read }} $&value"
{%- endfor %}
echo "raw ta {{ sign }} $&ta"
{%- endfor %}
.endc
.end
