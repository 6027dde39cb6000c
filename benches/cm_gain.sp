cm_gain bench
* ------------------------------------------------------------------------------
* cm_gain.sp  output common mode against injected current
* ------------------------------------------------------------------------------
.option num_threads=1
* Nodes left floating in power-down stop the operating point at slow, so
* every node gets a 1 TOhm leakage path to ground.
.option rshunt=1e12
.include circuits/nunrc_filter.spice
.include benches/nunrc_bench.spice

* Supplies
Vdd    vdda   0 {vdd}
Vbench vbench 0 {vdd}

* PD and INT_SHORT release
* The DC solution of the whole filter depends on the solver's path, so the
* figures come from a power-down release and never from the first solution.
Vpdsrc    pdsrc    0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
Vshortsrc shortsrc 0 pwl(0 {vdd} 3.9u {vdd} 3.901u 0)
Xpd       pdsrc    pd        vbench 0 bench_edge
Xshort    shortsrc int_short vbench 0 bench_edge

* Source at rest
Vcm   cm   0 {vdd/2}
Vsrcp srcp cm 0
Vsrcn srcn cm 0
Xsrc  srcp srcn inp inn bench_source

* BW, low unless a row sets it
.param bw = 0
Vbwsrc bwsrc 0 {vdd*bw}
Xbw    bwsrc bw vbench 0 bench_edge

* Macro and its loads
Xibias ibias vbench 0 bench_ibias
Xdut   inp inn outp outn ibias pd int_short bw vdda 0 nunrc_filter
Xadc   outp outn vdda 0 bench_adc_load

* ------------------------------------------------------------------------------
* Injection
* ------------------------------------------------------------------------------
* inject names the site and the sign: 1 both A1 outputs, 2 both A2 outputs,
* 3 both A3 outputs, 4 the replica output ROUT, 0 none. The current ramps in
* after PD falls, because a powered-down output floats on rshunt alone.
.param inject = 0
.param iunit  = 0.15u
.param site   = {abs(inject)}
.param ival   = {sgn(inject)*iunit}
.param i1     = {site == 1 ? ival : 0}
.param i2     = {site == 2 ? ival : 0}
.param i3     = {site == 3 ? ival : 0}
.param i4     = {site == 4 ? ival : 0}
I1p 0 xdut.y1p         pwl(0 0 2.2u 0 2.4u {i1})
I1n 0 xdut.y1n         pwl(0 0 2.2u 0 2.4u {i1})
I2p 0 xdut.y2p         pwl(0 0 2.2u 0 2.4u {i2})
I2n 0 xdut.y2n         pwl(0 0 2.2u 0 2.4u {i2})
I3p 0 outp             pwl(0 0 2.2u 0 2.4u {i3})
I3n 0 outn             pwl(0 0 2.2u 0 2.4u {i3})
I4  0 xdut.xbias.rout  pwl(0 0 2.2u 0 2.4u {i4})

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vdda) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(outp) v(outn)
+ v(xdut.vbp) v(xdut.vbn) v(xdut.vbpc) v(xdut.vbnc)
+ v(xdut.xbias.tap) v(xdut.xbias.rout) v(xdut.xbias.rtail) v(xdut.xbias.trimg)
+ v(xdut.xbias.eap) v(xdut.xbias.ean) v(xdut.xbias.eamir) v(xdut.xbias.eaout)
+ v(xdut.xa1.tail) v(xdut.xa1.foldp) v(xdut.xa1.sinkp)
+ v(xdut.xa2.tail) v(xdut.xa2.foldp) v(xdut.xa2.sinkp)
+ v(xdut.xa3.tail) v(xdut.xa3.foldp) v(xdut.xa3.sinkp)
tran 5n 16u

* common mode, late and early windows
let mid  = v(vdda)/2
let ocm1 = 1000*((v(xdut.y1p) + v(xdut.y1n))/2 - mid)
let ocm2 = 1000*((v(xdut.y2p) + v(xdut.y2n))/2 - mid)
let ocm3 = 1000*((v(outp) + v(outn))/2 - mid)
meas tran ocm1_mv   avg ocm1 from=15u to=16u
meas tran ocm2_mv   avg ocm2 from=15u to=16u
meas tran ocm3_mv   avg ocm3 from=15u to=16u
meas tran ocm1_prev avg ocm1 from=13u to=14u
meas tran ocm2_prev avg ocm2 from=13u to=14u
meas tran ocm3_prev avg ocm3 from=13u to=14u
let drift1 = ocm1_mv - ocm1_prev
let drift2 = ocm2_mv - ocm2_prev
let drift3 = ocm3_mv - ocm3_prev
echo "ocm1_mv = $&ocm1_mv"
echo "ocm2_mv = $&ocm2_mv"
echo "ocm3_mv = $&ocm3_mv"
echo "drift1_mv = $&drift1"
echo "drift2_mv = $&drift2"
echo "drift3_mv = $&drift3"

* operating point for the device bench
let replica_mv = 1000*(v(xdut.xbias.rout) - v(xdut.xbias.tap))
meas tran replica_offset_mv avg replica_mv from=15u to=16u
echo "replica_offset_mv = $&replica_offset_mv"
wrdata cm_gain.txt v(vdda) v(xdut.vbp) v(xdut.vbn) v(xdut.vbpc) v(xdut.vbnc)
+ v(xdut.xbias.tap) v(xdut.xbias.rout) v(xdut.xbias.rtail) v(xdut.xbias.trimg)
+ v(xdut.xbias.eap) v(xdut.xbias.ean) v(xdut.xbias.eamir) v(xdut.xbias.eaout)
+ v(xdut.xa1.tail) v(xdut.xa1.foldp) v(xdut.xa1.sinkp)
+ v(xdut.xa2.tail) v(xdut.xa2.foldp) v(xdut.xa2.sinkp)
+ v(xdut.xa3.tail) v(xdut.xa3.foldp) v(xdut.xa3.sinkp)
+ ocm1 ocm2 ocm3
.endc
.end
