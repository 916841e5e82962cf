* SKY130 switch conductance per um of width at ss and -40 C on 1.8 V
* ----------------------------------------------------------------------------
* switch_sky130.sp : on-resistance of 1 / 0.15 um nfet_01v8 and pfet_01v8
* ----------------------------------------------------------------------------
* @LIB@ is the kit's combined library, written in by make switches.
.lib @LIB@ ss
.temp -40

Vdd    vdd    0      1.8
Va     a      0      0.9
Vbn    bn     0      0.899
Vbp    bp     0      0.899
XN     a vdd bn 0    sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP     a 0 bp vdd    sky130_fd_pr__pfet_01v8 w=1 l=0.15

.control
foreach level 0.5 0.7 0.8 0.9 1.0 1.1 1.2 1.3
  alter Va dc = $level
  alter Vbn dc = $level - 0.001
  alter Vbp dc = $level - 0.001
  op
  let gn = i(vbn) / 1e-3 * 1e6
  let gp = i(vbp) / 1e-3 * 1e6
  echo "conductance_us_per_um $level $&gn $&gp"
end
.endc
.end
