* ------------------------------------------------------------------------------
* nunrc_bw_switch.spice  Bandwidth capacitor series gate and discharge
* ------------------------------------------------------------------------------
.subckt nunrc_bw_switch VG CX OUT BW VDDA VSSA

* Drivers
* Both PMOS use L = 0.35 um. At 0.15 um the off PMOS drew 0.15 to 0.32 uA by
* punch-through at ff, 1.98 V, 125 C with the full supply across it.
XMI_N    BWB    BW     VSSA   VSSA  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ minimum, static pin
XMI_P    BWB    BW     VDDA   VDDA  sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ long L against punch-through
XMG_N    BWG    BWB    VSSA   VSSA  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ BW is static, edge time uncritical
XMG_P    BWG    BWB    VDDA   VDDA  sky130_fd_pr__pfet_01v8 W=1.68 L=0.35 as=0.4872 ad=0.4872 ps=3.94   pd=3.94   $ long L against punch-through

* Series gate, NMOS in its own p-well PW over deep n-well
XMS_N    VG     BWG    CX     PW    sky130_fd_pr__nfet_01v8 W=100  L=0.15 as=29     ad=29     ps=200.58 pd=200.58 $ 0.57 kOhm drawn at VG = 0.91 V, slow; 0.8 kOhm limit
XMS_P    VG     BWB    CX     VDDA  sky130_fd_pr__pfet_01v8 W=20   L=0.15 as=5.8    ad=5.8    ps=40.58  pd=40.58  $ helps only above 1 V at slow, kept small for VG load

* Well switches
* Both carry only junction leakage, so they are narrow and long to keep their
* own off current out of VG.
XMW_ON   PW     BWG    VG     PW    sky130_fd_pr__nfet_01v8 W=0.42 L=1    as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ well to the virtual ground while on
XMW_OFF  PW     BWB    VSSA   VSSA  sky130_fd_pr__nfet_01v8 W=0.42 L=1    as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ outside PW, its source would forward-bias

* Discharge gate
XMD_N    CX     BWB    OUT    VSSA  sky130_fd_pr__nfet_01v8 W=4    L=0.15 as=1.16   ad=1.16   ps=8.58   pd=8.58   $ 42 kOhm at mid-supply, slow; holds charge only
XMD_P    CX     BWG    OUT    VDDA  sky130_fd_pr__pfet_01v8 W=8    L=0.15 as=2.32   ad=2.32   ps=16.58  pd=16.58  $ twice the NMOS

.ends nunrc_bw_switch
