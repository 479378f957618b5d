* merge_fingers.spice  Test input: fingers, a lone device, MIMs
.subckt t VDD VSS a b g
X0 a g VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.4 ps=4 w=1 l=0.15
X1 VSS g a VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=6 as=0.2 ps=2 w=1 l=0.15
X2 a g VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.4 ps=4 w=2 l=0.15
X3 b a VDD VDD sky130_fd_pr__pfet_01v8
+ ad=0.3 pd=3 as=0.3 ps=3 w=1 l=0.15
X4 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X5 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X6 a b VSS sky130_fd_pr__res_high_po_0p35 l=3.5
C0 a VSS 1.5e-15
.ends
