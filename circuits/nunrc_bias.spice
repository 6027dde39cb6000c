* ------------------------------------------------------------------------------
* nunrc_bias.spice  replica bias loop and bias lines for nunrc_ota
* ------------------------------------------------------------------------------
.subckt nunrc_bias IBIAS PD PDB VBN VBNC VBP VBPC VDDA VSSA

* Power-down inverter
XMINVP PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives the clamp gates only
XMINVN PDB PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the clamp gates only

* IBIAS input
* The switch is placed in the gate connection so that it carries no current.
XMREF IBIAS NREF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit mirror device, 10 uA
XMINSW IBIAS PDB NREF VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, gate connection only

* NMOS mirrors from IBIAS
XMNPMIR PMIR NREF VSSA VSSA sky130_fd_pr__nfet_01v8 W=20 L=2 nf=5 as=3.48 ad=3.48 ps=25.74 pd=25.74 $ five units, 50 uA
XMNFIX VBP NREF VSSA VSSA sky130_fd_pr__nfet_01v8 W=14 L=2 nf=2 as=4.06 ad=2.03 ps=29.16 pd=14.58 $ 35 uA, four fifths of the folding current
XMNCP VBPC NREF VSSA VSSA sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ two units, 20 uA
XMEATP EAP NREF VSSA VSSA sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ error amplifier half tail, 20 uA
XMEATN EAN NREF VSSA VSSA sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ error amplifier half tail, 20 uA

* PMOS mirror
XMPMIR PMIR PMIR VDDA VDDA sky130_fd_pr__pfet_01v8 W=40 L=1 nf=2 as=11.6 ad=5.8 ps=81.16 pd=40.58 $ 50 uA at the folding-source density
XMPBN VBN PMIR VDDA VDDA sky130_fd_pr__pfet_01v8 W=200 L=1 nf=10 as=34.8 ad=29 ps=243.5 pd=202.9 $ 250 uA, charges the tail gates at start-up
XMPBNC VBNC PMIR VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=1 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58 $ 20 uA

* Bias line diodes
XMBN VBN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1250 L=4 nf=50 as=188.5 ad=181.2 ps=1315 pd=1264 $ same as one op-amp tail, 250 uA
XMBNC VBNC VBNC VSSA VSSA sky130_fd_pr__nfet_01v8 W=3 L=2 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ narrow, lifts VBNC above the sink saturation voltage
XMBPC VBPC VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ narrow, keeps the folding sources saturated
XMBP VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=40 L=1 nf=2 as=11.6 ad=5.8 ps=81.16 pd=40.58 $ one quarter of a folding source

* VBP trim
* The trim source is degenerated so that the loop gain from the error
* amplifier output to the replica output stays near 2.5.
XMTRIM VBP TRIMG TRIMS VSSA sky130_fd_pr__nfet_01v8 W=10 L=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ small, the resistor sets its gm
XRTRIM TRIMS VSSA VSSA sky130_fd_pr__res_high_po_0p69 L=105

* Mid-supply divider
XMDIVP DIVH PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ drop well below 1 % of the divider
XRDIVH DIVH TAP VSSA sky130_fd_pr__res_high_po_0p69 L=210
XRDIVL TAP DIVL VSSA sky130_fd_pr__res_high_po_0p69 L=210
XMDIVN DIVL PDB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drop well below 1 % of the divider
XCTAPH VDDA TAP sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCTAPL TAP VSSA sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* Replica half-circuit
XMRIN RFOLD TAP RTAIL VSSA sky130_fd_pr__nfet_01v8 W=1000 L=0.15 nf=50 as=150.8 ad=145 ps=1055 pd=1014 $ one op-amp input device
XMRTAIL RTAIL VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=625 L=4 nf=25 as=94.25 ad=94.25 ps=657.5 pd=657.5 $ half an op-amp tail
XMRFOLD RFOLD VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=160 L=1 nf=8 as=29 ad=23.2 ps=202.9 pd=162.3 $ one op-amp folding source
XMRCASP ROUT VBPC RFOLD VDDA sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16 $ one op-amp PMOS cascode
XMRCASN ROUT VBNC RSINK VSSA sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58 $ one op-amp NMOS cascode
XMRSINK RSINK VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=165 L=1 nf=6 as=31.9 ad=23.92 ps=222.3 pd=166.7 $ one op-amp sink
XRLOAD ROUT TAP VSSA sky130_fd_pr__res_high_po_0p69 L=73

* Error amplifier
* The pair has a split tail with a resistor between the sources. This keeps
* its Gm near 45 uA/V while all 40 uA of tail current can slew EAOUT.
XMEAP EAMIR TAP EAP VSSA sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58 $ weak inversion, fits 0.81 V inputs
XMEAN EAOUT ROUT EAN VSSA sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58 $ matches XMEAP
XREDEG EAP EAN VSSA sky130_fd_pr__res_high_po_0p69 L=84
XMEALD EAMIR EAMIR VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=2 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58 $ mirror load, 20 uA
XMEALO EAOUT EAMIR VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=2 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58 $ matches XMEALD
XCCOMP EAOUT VSSA sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* The bias_loop testbench places its probe across this resistor.
XRISO EAOUT TRIMG VSSA sky130_fd_pr__res_high_po_0p69 L=4

* Power-down clamps
XMOFFREF NREF PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, holds the gate line
XMOFFBN VBN PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ discharges the large tail line
XMOFFBNC VBNC PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, holds the gate line
XMOFFTAP TAP PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, holds the divider tap
XMOFFEA EAOUT PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, holds the trim gate
XMOFFPM PMIR PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, holds the gate line
XMOFFBP VBP PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, holds the gate line
XMOFFBPC VBPC PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, holds the gate line
XMOFFEAM EAMIR PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, holds the gate line

* Wire estimates
Cwvbn VBN VSSA 200f $ wire estimate, line to three op-amps
Cwvbnc VBNC VSSA 150f $ wire estimate, line to three op-amps
Cwvbp VBP VSSA 150f $ wire estimate, line to three op-amps
Cwvbpc VBPC VSSA 150f $ wire estimate, line to three op-amps
Cwrout ROUT VSSA 20f $ wire estimate
Cwtap TAP VSSA 30f $ wire estimate

.ends nunrc_bias
