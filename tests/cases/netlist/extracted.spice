* Cases for forge::netlist::check_extracted in lib/netlist/netlist.test,
* written for this project. case_plain stands for a kit netlist; each ext_*
* subckt stands for a Magic extraction of it with one fault (or none).
* Units as Magic writes them with the kit's magicrc: w, l, pd, ps in um,
* ad, as in um^2, under .option scale=1.0u.

.subckt case_plain A B VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y B n1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends

* good: X3 comes as two fingers of 0.5 um, drain and source swapped on one.
.subckt ext_good A B VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.65 l=0.15
X1 Y B n1 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2.2 as=0.2 ps=2.2 w=1 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.5 l=0.15
X4 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.5 l=0.15
X5 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
C0 Y VGND 1.5f
C1 A Y 0.25f
C2 n1 VNB 0.0
.ends

* one device (X1) 0.64 um wide where the plain netlist has 0.65; rest equal.
.subckt ext_onewidth A B VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.65 l=0.15
X1 Y B n1 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.64 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2.2 as=0.2 ps=2.2 w=1 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2.2 as=0.2 ps=2.2 w=1 l=0.15
X5 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
.ends

* one device (X5) missing.
.subckt ext_missing A B VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.65 l=0.15
X1 Y B n1 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2.2 as=0.2 ps=2.2 w=1 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2.2 as=0.2 ps=2.2 w=1 l=0.15
.ends

* X1 with model special_nfet_01v8 instead of nfet_01v8.
.subckt ext_model A B VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.65 l=0.15
X1 Y B n1 VNB sky130_fd_pr__special_nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2.2 as=0.2 ps=2.2 w=1 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2.2 as=0.2 ps=2.2 w=1 l=0.15
X5 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
.ends

* port B missing.
.subckt ext_noport A VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.65 l=0.15
.ends

* an extra port VSUBS.
.subckt ext_extraport A B VGND VNB VPB VPWR Y VSUBS
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.65 l=0.15
.ends

* ports A and B swapped.
.subckt ext_order B A VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.65 l=0.15
.ends

* no devices, only a capacitor.
.subckt ext_empty A B VGND VNB VPB VPWR Y
C0 Y VGND 1.5f
.ends

* X2 with as=0.
.subckt ext_zeroas A B VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.65 l=0.15
X1 Y B n1 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2.2 as=0 ps=2.2 w=1 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2.2 as=0.2 ps=2.2 w=1 l=0.15
X5 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
.ends

* X3 without pd.
.subckt ext_nopd A B VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.65 l=0.15
X1 Y B n1 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2.2 as=0.2 ps=2.2 w=1 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 as=0.2 ps=2.2 w=1 l=0.15
X5 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
.ends
