* Netlist parser cases for lib/netlist/netlist.test, written for this project.
* Each subckt below is read by one test; the garbled ones must fail naming
* their line. Units as in the kit's hd netlist (w=420000u = 0.42 um under
* .option scale=1.0u).

.subckt sky130_fd_sc_hd__case_ok A Y VGND VNB
+ VPB VPWR
* a comment inside
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u
+ l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
C0 Y VGND 0.12813f
C1 A VPWR 0
.ends

.subckt sky130_fd_sc_hd__case_badw A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1z6u l=150000u
.ends

.subckt sky130_fd_sc_hd__case_nol A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u
.ends

.subckt sky130_fd_sc_hd__case_3nodes A Y VGND VNB VPB VPWR
X0 Y A VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt sky130_fd_sc_hd__case_badtoken A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u extra
.ends

.subckt sky130_fd_sc_hd__case_badcap A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
C0 Y VGND 0.1ff
.ends

.subckt sky130_fd_sc_hd__case_twice A Y
X0 Y A A A sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt sky130_fd_sc_hd__case_twice A Y
X0 Y A A A sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt sky130_fd_sc_hd__case_noends A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
