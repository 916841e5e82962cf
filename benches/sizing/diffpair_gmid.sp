* diffpair_cc operating point at the OTA starting bias
* ----------------------------------------------------------------------------
* diffpair_gmid.sp : pair gm/Id at one corner, from the cell's schematic
* ----------------------------------------------------------------------------
.lib @LIB@ @PROCESS@
.temp @TEMP@
.include @CELL@

* bias: 130 uA tail, gates at VCMI, drains held at the folding-node level
Vcm   cm   0    1.1
Vdiff diff 0    dc 0 ac 1
E1    g1   cm   diff 0  0.5
E2    g2   cm   diff 0 -0.5
Itail tail 0    130u
Vfold fold 0    1.3
Vm1   fold d1   0
Vm2   fold d2   0
Xdut  d1 d2 g1 g2 tail 0 diffpair_cc

.control
dc Vdiff -1m 1m 1m
let imbalance = i(Vm1) - i(Vm2)
let gm = (imbalance[2] - imbalance[0]) / 2m
let id = i(Vm1)[1]
let gm_id = gm / id
let vtail = v(tail)[1]
let vgs = 1.1 - vtail
echo "corner @NAME@  vgs $&vgs  vtail $&vtail  gm $&gm  gm_id $&gm_id"

* gate capacitance of one side, drains and tail at AC ground
ac lin 1 1meg 1meg
let cgate = abs(imag(i(E1))) / (2 * pi * 1meg * 0.5)
let cgate_ff = cgate * 1e15
echo "corner @NAME@  cgate_ff $&cgate_ff"
.endc
.end
