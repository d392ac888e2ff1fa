* aoi21 probe cell, transistor level with a few wiring capacitors, written as signoff extract
* writes a cell: B1 pulls Y down alone, A1 and A2 in series, so B1's fall delay depends on
* whether the A stack is off, and A1's rise on which of the parallel pull-ups is on
.subckt aoi21 A1 A2 B1 VGND VNB VPB VPWR Y
X0 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A2 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X4 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X5 Y B1 p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
C0 Y VGND 0.5f
C1 p1 VGND 0.3f
C2 n1 VGND 0.2f
.ends aoi21
