* nunrc_ota
.subckt nunrc_ota a y VDDA VSSA
XM1 y a VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XR1 VDDA y VSSA sky130_fd_pr__res_high_po_0p35 l=10
.ends nunrc_ota
