* one nfet_01v8 side of the pair, diode-connected at 65 uA
* ----------------------------------------------------------------------------
* nfet_gmid.sp : gm/Id of one pair side as one device
* ----------------------------------------------------------------------------
.lib @LIB@ @PROCESS@
.temp @TEMP@

* FINGER_W and LENGTH in um, set by the caller
.param finger_w=@FINGER_W@ length=@LENGTH@
Ibias 0 d 65u
XM1 d d 0 0 sky130_fd_pr__nfet_01v8 w={8 * finger_w} l={length}

.control
op
let gm = @m.xm1.msky130_fd_pr__nfet_01v8[gm]
let id = @m.xm1.msky130_fd_pr__nfet_01v8[id]
let gm_id = gm / id
echo "corner @NAME@  nfet gm_id $&gm_id  vgs $&v(d)"
.endc
.end
