* mim_network.spice : capacitors of an extracted netlist, written by hand
* Two MIM units and one 3 x 7 um MIM between A and B, wiring between A and B,
* A and C, and B and C, the last in lower case as Magic writes inner nets.
* By the kit's model (2 fF/um2 on each side grown by 0.15 um) A to B is
* 2 x 53.045 + 3.15 x 7.15 x 2 + 1.5 = 152.635 fF.
.subckt mim_network A B C
X0 A B sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 B A sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X2 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=7
X3 A C B C sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.285 ps=2.57 w=1 l=0.15
Cw0 A B 1.5e-15
Cw1 A C 2.25e-15
Cw2 c b 0.75f
.ends mim_network
