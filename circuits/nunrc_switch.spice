* ------------------------------------------------------------------------------
* nunrc_switch.spice  Integrator short transmission gate
* ------------------------------------------------------------------------------
.subckt nunrc_switch A B EN VDDA VSSA

* Gate drivers
* ENB rises and ENG falls through long stacked devices, so the pass devices
* turn off on a ramp of 75 to 180 ns. A 1 ns turn-off kicks the virtual
* grounds hard enough to move the bias replica by 18 mV at the slow corner.
XMI_N    ENB    EN  VSSA   VSSA  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ minimum, fast turn-on of the PMOS
XMI_P1   ENB    EN  PSTACK VDDA  sky130_fd_pr__pfet_01v8 W=0.42 L=8    as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ starved pull-up, slow PMOS turn-off
XMI_P2   PSTACK EN  VDDA   VDDA  sky130_fd_pr__pfet_01v8 W=0.42 L=8    as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ second half of the stack
XMG_N1   ENG    ENB NSTACK VSSA  sky130_fd_pr__nfet_01v8 W=0.42 L=16   as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ starved pull-down, slow NMOS turn-off
XMG_N2   NSTACK ENB VSSA   VSSA  sky130_fd_pr__nfet_01v8 W=0.42 L=16   as=0.1218 ad=0.1218 ps=1.42  pd=1.42  $ second half; longer single devices failed in the models
XMG_P    ENG    ENB VDDA   VDDA  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26  pd=2.26  $ fast turn-on of the NMOS

* Pass devices
XMN_PASS A      ENG B      VSSA  sky130_fd_pr__nfet_01v8 W=20   L=0.15 as=5.8    ad=5.8    ps=40.58 pd=40.58 $ Ron at 0.81 V, ss, -40 C; short L, little charge
XMP_PASS A      ENB B      VDDA  sky130_fd_pr__pfet_01v8 W=10   L=0.35 as=2.9    ad=2.9    ps=20.58 pd=20.58 $ upper swing at tt and ff; long L, low leakage

.ends nunrc_switch
