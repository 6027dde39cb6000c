cm_devices bench
* ------------------------------------------------------------------------------
* cm_devices.sp  current error of each device group under mismatch
* ------------------------------------------------------------------------------
.option num_threads=1
* The operating point comes from the nominal cm_gain run at the same corner,
* written by nunrc/sensitivity.py.
.include $ROOT/build/sensitivity/operating_point.spice

* ------------------------------------------------------------------------------
* Copies
* ------------------------------------------------------------------------------
* Every device sits behind its own zero-volt source, and every copy gets its
* own mismatch draw. One device with nf fingers draws the threshold sigma of
* its whole area, as the extracted fingers do together.
.subckt ndev d g s b w=1 l=1 nf=1
Vmeas d dm 0
XM dm g s b sky130_fd_pr__nfet_01v8 w={w} l={l} nf={nf}
.ends ndev

.subckt pdev d g s b w=1 l=1 nf=1
Vmeas dm d 0
XM dm g s b sky130_fd_pr__pfet_01v8 w={w} l={l} nf={nf}
.ends pdev

.subckt ndev10 d g s b w=1 l=1 nf=1
X0 d g s b ndev w={w} l={l} nf={nf}
X1 d g s b ndev w={w} l={l} nf={nf}
X2 d g s b ndev w={w} l={l} nf={nf}
X3 d g s b ndev w={w} l={l} nf={nf}
X4 d g s b ndev w={w} l={l} nf={nf}
X5 d g s b ndev w={w} l={l} nf={nf}
X6 d g s b ndev w={w} l={l} nf={nf}
X7 d g s b ndev w={w} l={l} nf={nf}
X8 d g s b ndev w={w} l={l} nf={nf}
X9 d g s b ndev w={w} l={l} nf={nf}
.ends ndev10

.subckt pdev10 d g s b w=1 l=1 nf=1
X0 d g s b pdev w={w} l={l} nf={nf}
X1 d g s b pdev w={w} l={l} nf={nf}
X2 d g s b pdev w={w} l={l} nf={nf}
X3 d g s b pdev w={w} l={l} nf={nf}
X4 d g s b pdev w={w} l={l} nf={nf}
X5 d g s b pdev w={w} l={l} nf={nf}
X6 d g s b pdev w={w} l={l} nf={nf}
X7 d g s b pdev w={w} l={l} nf={nf}
X8 d g s b pdev w={w} l={l} nf={nf}
X9 d g s b pdev w={w} l={l} nf={nf}
.ends pdev10

.subckt ndev100 d g s b w=1 l=1 nf=1
X0 d g s b ndev10 w={w} l={l} nf={nf}
X1 d g s b ndev10 w={w} l={l} nf={nf}
X2 d g s b ndev10 w={w} l={l} nf={nf}
X3 d g s b ndev10 w={w} l={l} nf={nf}
X4 d g s b ndev10 w={w} l={l} nf={nf}
X5 d g s b ndev10 w={w} l={l} nf={nf}
X6 d g s b ndev10 w={w} l={l} nf={nf}
X7 d g s b ndev10 w={w} l={l} nf={nf}
X8 d g s b ndev10 w={w} l={l} nf={nf}
X9 d g s b ndev10 w={w} l={l} nf={nf}
.ends ndev100

.subckt pdev100 d g s b w=1 l=1 nf=1
X0 d g s b pdev10 w={w} l={l} nf={nf}
X1 d g s b pdev10 w={w} l={l} nf={nf}
X2 d g s b pdev10 w={w} l={l} nf={nf}
X3 d g s b pdev10 w={w} l={l} nf={nf}
X4 d g s b pdev10 w={w} l={l} nf={nf}
X5 d g s b pdev10 w={w} l={l} nf={nf}
X6 d g s b pdev10 w={w} l={l} nf={nf}
X7 d g s b pdev10 w={w} l={l} nf={nf}
X8 d g s b pdev10 w={w} l={l} nf={nf}
X9 d g s b pdev10 w={w} l={l} nf={nf}
.ends pdev100

* Error amplifier of nunrc_bias
* An ideal loop holds each copy's output at the nominal EAOUT by moving its
* ROUT input, so ROUT less TAP is the copy's input offset.
.subckt eamp tap vbn eaout0 vdda
XMEATP eap   vbn   0     0     sky130_fd_pr__nfet_01v8 W=100 L=4 nf=4
XMEATN ean   vbn   0     0     sky130_fd_pr__nfet_01v8 W=100 L=4 nf=4
XMEAP  eamir tap   eap   eap   sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4
XMEAN  eaout rout  ean   ean   sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4
XREDEG eap   ean   0     sky130_fd_pr__res_high_po_0p69 L=84
XMEALD eamir eamir vdda  vdda  sky130_fd_pr__pfet_01v8 W=72 L=3 nf=6
XMEALO eaout eamir vdda  vdda  sky130_fd_pr__pfet_01v8 W=72 L=3 nf=6
Bhold  rout  0     v = v(tap) + 10*(v(eaout) - v(eaout0))
.ends eamp

.subckt eamp10 tap vbn eaout0 vdda
X0 tap vbn eaout0 vdda eamp
X1 tap vbn eaout0 vdda eamp
X2 tap vbn eaout0 vdda eamp
X3 tap vbn eaout0 vdda eamp
X4 tap vbn eaout0 vdda eamp
X5 tap vbn eaout0 vdda eamp
X6 tap vbn eaout0 vdda eamp
X7 tap vbn eaout0 vdda eamp
X8 tap vbn eaout0 vdda eamp
X9 tap vbn eaout0 vdda eamp
.ends eamp10

.subckt eamp100 tap vbn eaout0 vdda
X0 tap vbn eaout0 vdda eamp10
X1 tap vbn eaout0 vdda eamp10
X2 tap vbn eaout0 vdda eamp10
X3 tap vbn eaout0 vdda eamp10
X4 tap vbn eaout0 vdda eamp10
X5 tap vbn eaout0 vdda eamp10
X6 tap vbn eaout0 vdda eamp10
X7 tap vbn eaout0 vdda eamp10
X8 tap vbn eaout0 vdda eamp10
X9 tap vbn eaout0 vdda eamp10
.ends eamp100

* ------------------------------------------------------------------------------
* Terminal voltages
* ------------------------------------------------------------------------------
* gstep raises every |VGS| and dstep every |VDS|, for gm and gds.
Vdd    vdda   0 {vdd}
Vgstep gstep  0 0
Vdstep dstep  0 0
Bgn    gn     0 v = {op_vbn}  + v(gstep)
Bgp    gp     0 v = {op_vbp}  - v(gstep)
Bgnc   gnc    0 v = {op_vbnc} + v(gstep)
Bgpc   gpc    0 v = {op_vbpc} - v(gstep)
Bgin   gin    0 v = {op_vin}  + v(gstep)
Bgrin  grin   0 v = {op_vtap} + v(gstep)
Bdfold dfold  0 v = {op_vfold} - v(dstep)
Bdsink dsink  0 v = {op_vsink} + v(dstep)
Bdtail dtail  0 v = {op_vtail} + v(dstep)
Bdrtl  drtail 0 v = {op_vrtail} + v(dstep)
Bdpair dpair  0 v = {op_vfold} + v(dstep)
Bdcp   dcasp  0 v = {op_vout}  - v(dstep)
Bdcn   dcasn  0 v = {op_vout}  + v(dstep)
Vfold  sfold  0 {op_vfold}
Vsink  ssink  0 {op_vsink}
Vtail  stail  0 {op_vtail}
Vrtail srtail 0 {op_vrtail}
Vtap   tap    0 {op_vtap}
Veaout eaout0 0 {op_veaout}
Vvbn   vbn    0 {op_vbn}

* ------------------------------------------------------------------------------
* Device groups
* ------------------------------------------------------------------------------
Xfold    dfold  gp   vdda   vdda   pdev100 w=600  l=3    nf=40
Xsink    dsink  gn   0      0      ndev100 w=300  l=4    nf=12
Xtail    dtail  gn   0      0      ndev100 w=1250 l=4    nf=50
Xrtail   drtail gn   0      0      ndev100 w=1250 l=4    nf=50
Xpair    dpair  gin  stail  stail  ndev100 w=1008 l=0.15 nf=48
Xrpair   dpair  grin srtail srtail ndev100 w=1008 l=0.15 nf=48
Xcasp    dcasp  gpc  sfold  vdda   pdev100 w=40   l=0.2  nf=4
Xcasn    dcasn  gnc  ssink  0      ndev100 w=20   l=0.5  nf=2
Xea      tap    vbn  eaout0 vdda   eamp100

* replica load, for the error amplifier's current
Vload load 0 1
XRLOAD load 0 0 sky130_fd_pr__res_high_po_0p69 L=73

.control
option numdgt=7
op
print all > devices_nominal.txt
let fold_copy = 1e6*abs(i(v.xfold.x5.x5.vmeas))
echo "fold_copy_ua = $&fold_copy"
alter vgstep dc = 1m
op
print all > devices_gate.txt
alter vgstep dc = 0
alter vdstep dc = 10m
op
print all > devices_drain.txt
.endc
.end
