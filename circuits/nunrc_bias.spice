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
XMNFIX VBP NREF VSSA VSSA sky130_fd_pr__nfet_01v8 W=112 L=2 nf=16 as=18.27 ad=16.24 ps=131.2 pd=116.6 $ four fifths of the VBP diode current
XMNCP VBPC NREF VSSA VSSA sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ two units, 20 uA

* PMOS mirror
XMPMIR PMIR PMIR VDDA VDDA sky130_fd_pr__pfet_01v8 W=40 L=1 nf=2 as=11.6 ad=5.8 ps=81.16 pd=40.58 $ 50 uA, mirror input
XMPBN VBN PMIR VDDA VDDA sky130_fd_pr__pfet_01v8 W=200 L=1 nf=10 as=34.8 ad=29 ps=243.5 pd=202.9 $ 250 uA, charges the tail gates at start-up
XMPBNC VBNC PMIR VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=1 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58 $ 20 uA

* Bias line diodes
XMBN VBN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1250 L=4 nf=50 as=188.5 ad=181.2 ps=1315 pd=1264 $ same as one op-amp tail, 250 uA
XMBNC VBNC VBNC VSSA VSSA sky130_fd_pr__nfet_01v8 W=3 L=2 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ narrow, lifts VBNC above the sink saturation voltage
XMBPC VBPC VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.85 L=0.3 as=0.2465 ad=0.2465 ps=2.28 pd=2.28 $ short and narrow, folding-source margin flat over corners
XMBP VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1200 L=3 nf=80 as=178.35 ad=174 ps=1253.8 pd=1223.2 $ two folding sources, keeps the VBP pole high

* VBP trim
* The trim degeneration is kept low so that the trim device stays saturated
* at the slow corner, where VBP falls to about 0.25 V.
XMTRIM VBP TRIMG TRIMS VSSA sky130_fd_pr__nfet_01v8 W=80 L=1 nf=8 as=14.5 ad=11.6 ps=102.9 pd=82.32 $ wide, saturated over its 3.0 kOhm degeneration
XRTRIM TRIMS VSSA VSSA sky130_fd_pr__res_high_po_0p69 L=5.25 $ 3.0 kOhm at tt, trim gm and loop gain

* Mid-supply divider
XMDIVP DIVH PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ drop near that of XMDIVN
XRDIVH DIVH TAP VSSA sky130_fd_pr__res_high_po_0p69 L=210 $ 99 kOhm, 9 uA through the divider
XRDIVL TAP DIVL VSSA sky130_fd_pr__res_high_po_0p69 L=210 $ matches XRDIVH
XMDIVN DIVL PDB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drop well below 1 % of the divider
XCTAPH VDDA TAP sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ 0.8 pF, filters supply noise at the tap
XCTAPL TAP VSSA sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ matches XCTAPH, keeps the tap at mid-supply

* Replica op-amp
* Two op-amp halves share ROUT, which halves the replica mismatch. The load
* stays one RU, so an error-amplifier offset moves little current.
XMRIN RFOLD TAP RTAIL RTAIL sky130_fd_pr__nfet_01v8 W=1008 L=0.15 nf=48 as=152.25 ad=146.16 ps=1064.5 pd=1021.9 $ op-amp input device, body to its source
XMRIN2 RFOLD2 TAP RTAIL RTAIL sky130_fd_pr__nfet_01v8 W=1008 L=0.15 nf=48 as=152.25 ad=146.16 ps=1064.5 pd=1021.9 $ matches XMRIN
XMRTAIL RTAIL VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1250 L=4 nf=50 as=188.5 ad=181.2 ps=1315 pd=1264 $ one op-amp tail
XMRFOLD RFOLD VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=600 L=3 nf=40 as=91.35 ad=87 ps=642.18 pd=611.6 $ one op-amp folding source
XMRFOLD2 RFOLD2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=600 L=3 nf=40 as=91.35 ad=87 ps=642.18 pd=611.6 $ matches XMRFOLD
XMRCASP ROUT VBPC RFOLD VDDA sky130_fd_pr__pfet_01v8 W=40 L=0.2 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16 $ one op-amp PMOS cascode
XMRCASP2 ROUT VBPC RFOLD2 VDDA sky130_fd_pr__pfet_01v8 W=40 L=0.2 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16 $ matches XMRCASP
XMRCASN ROUT VBNC RSINK VSSA sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58 $ one op-amp NMOS cascode
XMRCASN2 ROUT VBNC RSINK2 VSSA sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58 $ matches XMRCASN
XMRSINK RSINK VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=300 L=4 nf=12 as=50.75 ad=43.5 ps=354.06 pd=303.48 $ one op-amp sink
XMRSINK2 RSINK2 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=300 L=4 nf=12 as=50.75 ad=43.5 ps=354.06 pd=303.48 $ matches XMRSINK
XRLOAD ROUT TAP VSSA sky130_fd_pr__res_high_po_0p69 L=73 $ one RU, moves the replica pole above the loop crossover

* Error amplifier
* The pair has a split tail with a resistor between the sources, which sets
* the loop gain while all 40 uA of tail current can still slew EAOUT.
* The half tails are mirrored from VBN, where the current density is a sixth
* of that at NREF, so they stay saturated at 1.62 V. A half tail in triode
* would conduct in parallel with XREDEG and raise the loop gain at low supply.
* The pair bodies are tied to their sources, so each pair device needs its own
* p-well over deep n-well. The lower VGS shortens the start-up at slow.
XMEATP EAP VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=100 L=4 nf=4 as=21.75 ad=14.5 ps=151.74 pd=101.16 $ XMBN finger, 20 uA at low saturation voltage
XMEATN EAN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=100 L=4 nf=4 as=21.75 ad=14.5 ps=151.74 pd=101.16 $ matches XMEATP
XMEAP EAMIR TAP EAP EAP sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16 $ weak inversion, body to its source
XMEAN EAOUT ROUT EAN EAN sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16 $ matches XMEAP
XREDEG EAP EAN VSSA sky130_fd_pr__res_high_po_0p69 L=84 $ 40 kOhm, sets the error amplifier Gm
XMEALD EAMIR EAMIR VDDA VDDA sky130_fd_pr__pfet_01v8 W=72 L=3 nf=6 as=13.92 ad=10.44 ps=98.32 pd=73.74 $ large area for matching
XMEALO EAOUT EAMIR VDDA VDDA sky130_fd_pr__pfet_01v8 W=72 L=3 nf=6 as=13.92 ad=10.44 ps=98.32 pd=73.74 $ matches XMEALD

* Compensation
* XRZERO puts a zero near 10 MHz. It returns phase at the crossover, where
* the VBP line pole comes close at the fast corner.
XCCOMP EAZ VSSA sky130_fd_pr__cap_mim_m3_1 W=44 L=44 $ 3.9 pF, dominant pole, small for start-up slew
XRZERO EAOUT EAZ VSSA sky130_fd_pr__res_high_po_0p69 L=8 $ 4.3 kOhm, phase lead at the crossover
* The bias_loop testbench places its probe across this resistor.
XRISO EAOUT TRIMG VSSA sky130_fd_pr__res_high_po_0p69 L=4 $ 2.4 kOhm, probe point, no effect on the loop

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

.ends nunrc_bias
