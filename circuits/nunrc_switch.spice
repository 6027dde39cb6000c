* ------------------------------------------------------------------------------
* nunrc_switch.spice  Integrator short transmission gate
* ------------------------------------------------------------------------------
.subckt nunrc_switch A B EN VDDA VSSA

* enable inverter
XMI_N    ENB EN  VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ minimum, loads only the PMOS gate
XMI_P    ENB EN  VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 as=0.2436 ad=0.2436 ps=2.26  pd=2.26  $ long L, no punch-through at ff, 125 C

* pass devices
XMN_PASS A   EN  B    VSSA sky130_fd_pr__nfet_01v8 W=20   L=0.15 as=5.8    ad=5.8    ps=40.58 pd=40.58 $ Ron at 0.81 V, ss, -40 C; short L, little charge
XMP_PASS A   ENB B    VDDA sky130_fd_pr__pfet_01v8 W=10   L=0.35 as=2.9    ad=2.9    ps=20.58 pd=20.58 $ upper swing at tt and ff; long L, low leakage

.ends nunrc_switch
