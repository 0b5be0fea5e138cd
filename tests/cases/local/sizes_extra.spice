* The cells of sizes.spice, with one transistor of test_inv at a width that no other transistor has.
.subckt test_nand2 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND B mid VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 mid A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt test_inv A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=740000u l=150000u
.ends
