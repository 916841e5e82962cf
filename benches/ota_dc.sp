* ota_dc : open-loop differential gain of the OTA, {{ kit }}
* ----------------------------------------------------------------------------
* ota_dc.sp : open-loop gain, swing and unity-gain frequency of the OTA
* ----------------------------------------------------------------------------
{% include "ota_setup.sp" %}

* differential drive around VCMI, with a DC servo on the output difference
* through 1 Mohm into 1 F, a time constant of 12 days that holds it still in
* .tran and .ac
Vac    vac    0      dc 0 ac 1
Ep     vinpd  vcmi   vac sv 0.5
Vinp   vinpd  vinp   0
En     vinn   vcmi   vac sv -0.5
Bdm    dm     0      v = v(voutp) - v(voutn)
Vdmt   dmt    0      0
Bserv  serv   0      v = 0.3 * tanh(20 * (v(dm) - v(dmt)))
Rserv  serv   sv     1meg
Cserv  sv     0      1

Xdut   vinp vinn voutp voutn voutp voutn vcm vbn vbnc vbp vbpc p1 p1b p2 p2b vdd 0 ota

* amplify-phase load per side of the settling budget
Clp    voutp  0      {{ load.settling_ff }}f
Cln    voutn  0      {{ load.settling_ff }}f

.control
echo "raw load_ff {{ load.settling_ff }}"
echo "raw gain_floor {{ gain_floor }}"
echo "raw vref {{ vref }}"
echo "raw c1_ff {{ load.c1_ff }}"
echo "raw c2_ff {{ load.c2_ff }}"
echo "raw summing_ff {{ load.summing_ff }}"
{% set held = ["Lhold"] %}
{% include "ota_hold.sp" %}

* capacitance into one input under differential drive at 1 MHz, the folding
* node's gain on the pair's gate-drain capacitance included, for the
* feedback factor
ac lin 1 1meg 1meg
let cin = imag(i(vinp)) / (2 * 3.14159265 * 1e6 * 0.5)
echo "raw cin $&cin"

* gain at the output common mode and unity-gain frequency
ac dec 20 1 10g
meas ac gain_vcm find vdb(dm) at=1
meas ac ugf when vdb(dm)=0
echo "raw gain_vcm $&gain_vcm"
echo "raw ugf $&ugf"

* gain at the swing ends, then outward in steps until it falls below the row
{%- for sign in (1, -1) %}
foreach target {% for step in swing_targets %}{{ "%.3f" % (sign * step) }} {% endfor %}
  alter Vdmt dc = $target
  op
  ac lin 1 1 1
  let gain = db(v(dm))
  echo "raw swing $target $&gain"
  if gain < {{ gain_floor }}
    break
  end
end
{%- endfor %}
.endc
.end
