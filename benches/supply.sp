supply bench
* ------------------------------------------------------------------------------
* supply.sp  active supply current
* ------------------------------------------------------------------------------
.option num_threads=1
.include circuits/nunrc_filter.spice
.include benches/nunrc_bench.spice

* Supplies and pins
Vdd    vdda   0 {vdd}
Vbench vbench 0 {vdd}
Vpd    pd     0 0
Vshort ishort 0 0
Vcm    cm     0 {vdd/2}

* Source at rest
Vsrcp  srcp cm 0
Vsrcn  srcn cm 0
Xsrc   srcp srcn inp inn bench_source

* BW, low unless a row sets it
.param bw = 0
Vbwsrc bwsrc 0 {vdd*bw}
Xbw    bwsrc bw vbench 0 bench_edge

* Macro and its loads
Xibias ibias vbench 0 bench_ibias
Xdut   inp inn outp outn ibias pd ishort bw vdda 0 nunrc_filter
Xadc   outp outn vdda 0 bench_adc_load

.control
set wr_singlescale
set wr_vecnames
save i(vdd)
save v(vdda) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(outp) v(outn)
save v(xdut.xbias.rout) v(xdut.xbias.tap)
tran 10n 5u
meas tran iavg avg i(vdd) from=4u to=5u
let idd = -iavg*1e3
echo "idd_ma = $&idd"

* operating-point states
* The transient starts from its own initial solution, not from op, so the
* states are its first point.
let supply = v(vdda)[0]
let ocm1 = (v(xdut.y1p)[0] + v(xdut.y1n)[0])/2
let ocm2 = (v(xdut.y2p)[0] + v(xdut.y2n)[0])/2
let ocm3 = (v(outp)[0] + v(outn)[0])/2
let rout = v(xdut.xbias.rout)[0]
let tap = v(xdut.xbias.tap)[0]
* a plot of its own, so that wrdata writes a single row
set stateplot = $curplot
setplot new
let point = 0
foreach name supply ocm1 ocm2 ocm3 rout tap
  let $name = {$stateplot}.$name
end
wrdata op_state.txt supply ocm1 ocm2 ocm3 rout tap
setplot $stateplot
.endc
.end
