* three fingers of one device, one drawn the other way round, a dummy and a capacitor
.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=0.5 ps=3 w=2 l=0.15
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=0.15
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1.2k ps=6 w=2 l=0.15
X4 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=0.3
X5 A B sky130_fd_pr__res_high_po w=0.35 l=10
C0 A VSS 1.5f
.ends cell
