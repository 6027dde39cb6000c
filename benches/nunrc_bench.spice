* ------------------------------------------------------------------------------
* nunrc_bench.spice  Bench source, loads, bias and edge drivers
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Differential source impedance
* ------------------------------------------------------------------------------
* SRCP, SRCN are the source EMF nodes, INP, INN the macro inputs.
.subckt bench_source SRCP SRCN INP INN
RSP SRCP INP 1k
RSN SRCN INN 1k
.ends bench_source

* ------------------------------------------------------------------------------
* ADC sampling network
* ------------------------------------------------------------------------------
* The sampling switch is held closed, so each side sees 2 pF through its on
* resistance. With the signal at VDDA/2 the switch has little gate drive at
* slow, and its on resistance fitted at 1 MHz is 0.64 kOhm at tt, 10.2 kOhm
* at slow and 0.20 kOhm at fast.
.subckt bench_adc_load OUTP OUTN VDD VSS
XMNP OUTP VDD SAMPP VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ sampling switch
XMPP OUTP VSS SAMPP VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ twice the NMOS
XMNN OUTN VDD SAMPN VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ sampling switch
XMPN OUTN VSS SAMPN VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ twice the NMOS
XCP  SAMPP VSS sky130_fd_pr__cap_mim_m3_1 W=31.62 L=31.62
XCN  SAMPN VSS sky130_fd_pr__cap_mim_m3_1 W=31.62 L=31.62
.ends bench_adc_load

* The same network with the switch gates as ports, so a bench can open the
* switch as the ADC does while it converts.
.subckt bench_adc_load_gated OUTP OUTN GATEN GATEP VDD VSS
XMNP OUTP GATEN SAMPP VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ sampling switch
XMPP OUTP GATEP SAMPP VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ twice the NMOS
XMNN OUTN GATEN SAMPN VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ sampling switch
XMPN OUTN GATEP SAMPN VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ twice the NMOS
XCP  SAMPP VSS sky130_fd_pr__cap_mim_m3_1 W=31.62 L=31.62
XCN  SAMPN VSS sky130_fd_pr__cap_mim_m3_1 W=31.62 L=31.62
.ends bench_adc_load_gated

* ------------------------------------------------------------------------------
* Bias current source
* ------------------------------------------------------------------------------
* The mirror runs on the bench supply VBENCH, so its current never appears in
* the macro's VDDA figures.
.subckt bench_ibias IBIAS VBENCH VSS
IREF  PREF  VSS 10u
XMREF PREF PREF VBENCH VBENCH sky130_fd_pr__pfet_01v8 W=8 L=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ long L for output resistance
XMOUT IBIAS PREF VBENCH VBENCH sky130_fd_pr__pfet_01v8 W=8 L=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches XMREF, 1:1
.ends bench_ibias

* ------------------------------------------------------------------------------
* Digital edge shaping
* ------------------------------------------------------------------------------
* Two inverters between an ideal source (or bridge) and a digital pin.
.subckt bench_edge IN OUT VDD VSS
XMN1 MID IN  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ first stage, light input load
XMP1 MID IN  VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice the NMOS
XMN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives a cell input or six switch gates
XMP2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ twice the NMOS
.ends bench_edge
