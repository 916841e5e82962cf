{#- ----------------------------------------------------------------------------
    stage_input.sp : the differential input level of each conversion
    ---------------------------------------------------------------------------- -#}
{%- for side, sign in (("p", 1), ("n", -1)) %}
Vin{{ side }}   t{{ side }}     0      pwl(0 {{ vcm + sign * conversions[0].level * vref / 2 }}
{%- for case in conversions[1:] %}
+ {{ case.change }} {{ vcm + sign * conversions[loop.index0].level * vref / 2 }} {{ case.change + clock_edge }} {{ vcm + sign * case.level * vref / 2 }}
{%- endfor %} )
{%- endfor %}
