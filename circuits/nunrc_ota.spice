* ------------------------------------------------------------------------------
* nunrc_ota.spice  folded-cascode op-amp without common-mode feedback
* ------------------------------------------------------------------------------
.subckt nunrc_ota INP INN OUTP OUTN VBN VBNC VBP VBPC PD PDB VDDA VSSA

* Input pair and tail
* The pair is wide and minimum length so that its VGS at ss, -40 C leaves the
* tail about 0.2 V. The tail output conductance at that drain voltage sets Gmc.
* The pair bodies are tied to TAIL, so the pair must sit in its own p-well
* over deep n-well in the layout.
XMINP FOLDN INP TAIL TAIL sky130_fd_pr__nfet_01v8 W=1008 L=0.15 nf=48 as=152.25 ad=146.16 ps=1064.5 pd=1021.9 $ weak inversion, 3 mS at 125 uA, 48 fingers for common centroid
XMINN FOLDP INN TAIL TAIL sky130_fd_pr__nfet_01v8 W=1008 L=0.15 nf=48 as=152.25 ad=146.16 ps=1064.5 pd=1021.9 $ matches XMINP
XMTAIL TAIL VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1250 L=4 nf=50 as=188.5 ad=181.2 ps=1315 pd=1264 $ long L for low gds at 0.2 V

* Folding sources
* The folding sources set most of the output current mismatch, so they are
* long and large. Their width keeps them saturated with the outputs within
* 0.25 V of VDDA at ff, 125 C. Fingers are 15 um, because every diffusion
* must lie within 15 um of a tap.
XMFOLDP FOLDP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=600 L=3 nf=40 as=91.35 ad=87 ps=642.18 pd=611.6 $ wide for the upper swing at ff, 125 C, L = 3 for matching, 180 uA
XMFOLDN FOLDN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=600 L=3 nf=40 as=91.35 ad=87 ps=642.18 pd=611.6 $ matches XMFOLDP

* Output cascodes
XMCASPP OUTP VBPC FOLDP VDDA sky130_fd_pr__pfet_01v8 W=40 L=0.2 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16 $ L = 0.2 for output resistance at ff, 125 C
XMCASPN OUTN VBPC FOLDN VDDA sky130_fd_pr__pfet_01v8 W=40 L=0.2 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16 $ matches XMCASPP
XMCASNP OUTP VBNC SINKP VSSA sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58 $ 60 uA, small drain capacitance
XMCASNN OUTN VBNC SINKN VSSA sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58 $ matches XMCASNP

* Cascode bypass
* The capacitors carry the folding-node current past the PMOS cascodes above
* the unity-gain frequency, which restores the phase that the longer cascode
* costs. The bottom plate (c1) is placed on the output.
XCFFP FOLDP OUTP sky130_fd_pr__cap_mim_m3_1 W=9 L=9 $ 0.16 pF, phase margin at slow
XCFFN FOLDN OUTN sky130_fd_pr__cap_mim_m3_1 W=9 L=9 $ matches XCFFP

* Output sinks
XMSINKP SINKP VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=300 L=4 nf=12 as=50.75 ad=43.5 ps=354.06 pd=303.48 $ tail L and finger width, 60 uA
XMSINKN SINKN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=300 L=4 nf=12 as=50.75 ad=43.5 ps=354.06 pd=303.48 $ matches XMSINKP

* Power-down clamps
XMOFFBP VBP PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, only holds the gate line
XMOFFBPC VBPC PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, only holds the gate line
XMOFFBN VBN PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, only holds the gate line
XMOFFBNC VBNC PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, only holds the gate line

.ends nunrc_ota
