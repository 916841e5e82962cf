* headroom : Vds - Vdsat of every stacked transistor of ota and bias, {{ kit }}
* ----------------------------------------------------------------------------
* headroom.sp : stacked devices' Vds - Vdsat, and the hand gain
* ----------------------------------------------------------------------------
{% include "ota_setup.sp" %}

* differential drive with the same DC servo as ota_dc, 1 Mohm into 1 F
Vac    vac    0      0
Ep     vinp   vcmi   vac sv 0.5
En     vinn   vcmi   vac sv -0.5
Bdm    dm     0      v = v(voutp) - v(voutn)
Vdmt   dmt    0      0
Bserv  serv   0      v = 0.3 * tanh(20 * (v(dm) - v(dmt)))
Rserv  serv   sv     1meg
Cserv  sv     0      1

Xdut   vinp vinn voutp voutn voutp voutn vcm vbn vbnc vbp vbpc p1 p1b p2 p2b vdd 0 ota
Clp    voutp  0      {{ load.open_loop_ff }}f
Cln    voutn  0      {{ load.open_loop_ff }}f

.control
{% set held = ["Lhold"] %}
{% include "ota_hold.sp" %}

* signal-path devices at the held operating point, for the hand calculation
{%- for device in signal %}
echo "raw opdev {{ device.label }} {{ device.fingers }} {% for key in ('gm', 'gds', 'gmbs', 'cdd', 'css') %}$&{{ device.probe(key) }} {% endfor %}"
{%- endfor %}

* outputs at VCM and at VCM +/- Vref/2 per side
foreach target 0 {{ vref }} {{ -vref }}
  alter Vdmt dc = $target
  op
  echo "raw case $target $&v(voutp) $&v(voutn)"
{%- for device in stacked %}
  echo "raw margin {{ device.label }} $&{{ device.probe('vds') }} $&{{ device.probe('vdsat') }}"
{%- endfor %}
end
.endc
.end
