{#- ----------------------------------------------------------------------------
    ota_hold.sp : clocked transient, then the CMFB hold at its common mode
    ---------------------------------------------------------------------------- -#}
* clocked transient from the held operating point, the CMFB settling on its own.
* The hold inductors are 1 H in .tran: at 1e12 H the first time steps fail with
* SG13G2's PSP models, whose gate current flows in them. The CMFB hold's switch
* opens its path either way.
op
{%- for name in held %}
alter {{ name }} = 1
{%- endfor %}
tran {{ tstep }} {{ tstop }} 0 {{ hold_tmax }}
{%- for name in held %}
alter {{ name }} = 1e12
{%- endfor %}
meas tran ctrl_tran avg v(xdut.cmfb) from={{ tstop - period }} to={{ tstop }}
meas tran ctrl_early avg v(xdut.cmfb) from={{ tstop - (drift_periods + 1) * period }} to={{ tstop - drift_periods * period }}
meas tran ocm_tran avg v(ocm) from={{ tstop - period }} to={{ tstop }}
meas tran ocm_early avg v(ocm) from={{ tstop - (drift_periods + 1) * period }} to={{ tstop - drift_periods * period }}
echo "raw ctrl_tran $&ctrl_tran"
echo "raw ctrl_early $&ctrl_early"
echo "raw ocm_tran $&ocm_tran"
echo "raw ocm_early $&ocm_early"

* hold the CMFB net where the output common mode equals the transient's
alter Vocmt dc = ocm_tran
op
echo "raw ctrl_hold $&v(xdut.cmfb)"
echo "raw ocm_hold $&v(ocm)"
echo "raw idd $&i(vdd)"
