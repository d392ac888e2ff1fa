* aoi21: Y = !((A1 & A2) | B1), a static CMOS probe cell for the characteriser's side states
.subckt aoi21 A1 A2 B1 VGND VNB VPB VPWR Y
*.PININFO A1:I A2:I B1:I VGND:B VNB:B VPB:B VPWR:B Y:O
.ends
