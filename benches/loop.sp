* loop : loop gain of the amplify phase by Tian's probe at the OTA outputs, {{ kit }}
* ----------------------------------------------------------------------------
* loop.sp : amplify-phase loop gain and margin by Tian's probe
* ----------------------------------------------------------------------------
{% include "ota_setup.sp" %}

* probes: series sources from the OTA side to the load side, currents into the OTA side
Vzp    lp     voutp  dc 0 ac 0
Vzn    ln     voutn  dc 0 ac 0
Izp    0      voutp  dc 0 ac 0
Izn    0      voutn  dc 0 ac 0

Xdut   vinp vinn voutp voutn lp ln vcm vbn vbnc vbp vbpc p1 p1b p2 p2b vdd 0 ota

* flip-around network, summing nodes at VCMI through 1e12 H
C2p    lp     vinn   {{ load.c2_ff }}f
C2n    ln     vinp   {{ load.c2_ff }}f
C1p    vinn   0      {{ load.c1_ff }}f
C1n    vinp   0      {{ load.c1_ff }}f
Lsp    vinp   vcmi   1e12
Lsn    vinn   vcmi   1e12

* next stage, its sub-ADC and wiring
Clp    lp     0      {{ load.closed_loop_ff }}f
Cln    ln     0      {{ load.closed_loop_ff }}f

.control
echo "raw load_ff {{ load.closed_loop_ff }}"
{% set held = ["Lhold", "Lsp", "Lsn"] %}
{% include "ota_hold.sp" %}

* differential loop: voltage, then current injection
alter Vzp acmag = 0.5
alter Vzn acmag = -0.5
ac dec 20 1k 10g
wrdata loop_dm_v.txt v(voutp) v(voutn) v(lp) v(ln)
alter Vzp acmag = 0
alter Vzn acmag = 0
alter Izp acmag = 0.5
alter Izn acmag = -0.5
ac dec 20 1k 10g
wrdata loop_dm_i.txt i(vzp) i(vzn)

* common-mode loop through the CMFB
alter Izp acmag = 0
alter Izn acmag = 0
alter Vzp acmag = 0.5
alter Vzn acmag = 0.5
ac dec 20 1k 10g
wrdata loop_cm_v.txt v(voutp) v(voutn) v(lp) v(ln)
alter Vzp acmag = 0
alter Vzn acmag = 0
alter Izp acmag = 0.5
alter Izn acmag = 0.5
ac dec 20 1k 10g
wrdata loop_cm_i.txt i(vzp) i(vzn)
.endc
.end
