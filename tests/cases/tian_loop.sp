* tian_loop.sp : differential loop with known DM and CM return ratios
* Each side drives gd/2 of the differential and gc of the common-mode voltage
* at x, an RC copy of the load side, out of its OTA-side node.
Bp     voutp  0      i = 1m * (v(xp) - v(xn)) / 2 + 0.2m * (v(xp) + v(xn)) / 2
Bn     voutn  0      i = -1m * (v(xp) - v(xn)) / 2 + 0.2m * (v(xp) + v(xn)) / 2
Rdp    voutp  0      100k
Rdn    voutn  0      100k
Cdp    voutp  0      1p
Cdn    voutn  0      1p

* probes as in the loop bench
Vzp    lp     voutp  dc 0 ac 0
Vzn    ln     voutn  dc 0 ac 0
Izp    0      voutp  dc 0 ac 0
Izn    0      voutn  dc 0 ac 0

* load side and the RC that feeds back
Rlp    lp     0      100k
Rln    ln     0      100k
Clp    lp     0      1p
Cln    ln     0      1p
Rxp    lp     xp     10k
Rxn    ln     xn     10k
Cxp    xp     0      0.1p
Cxn    xn     0      0.1p

.control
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
