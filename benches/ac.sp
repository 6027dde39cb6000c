ac bench
* ------------------------------------------------------------------------------
* ac.sp  filter response from the source EMF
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

* Source, 1 kOhm a side
Vsrcp  srcp cm dc 0 ac 0.5
Vsrcn  srcn cm dc 0 ac 0.5 180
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
option numdgt=7

* operating-point states
* The ac analysis solves its own operating point again by the same method
* as op.
op
let supply = v(vdda)
let ocm1 = (v(xdut.y1p) + v(xdut.y1n))/2
let ocm2 = (v(xdut.y2p) + v(xdut.y2n))/2
let ocm3 = (v(outp) + v(outn))/2
let rout = v(xdut.xbias.rout)
let tap = v(xdut.xbias.tap)
* a plot of its own, so that wrdata writes a single row
set stateplot = $curplot
setplot new
let point = 0
foreach name supply ocm1 ocm2 ocm3 rout tap
  let $name = {$stateplot}.$name
end
wrdata op_state.txt supply ocm1 ocm2 ocm3 rout tap
setplot $stateplot

ac dec 100 10k 10Meg
let gdb = db((v(outp) - v(outn))/(v(srcp) - v(srcn)))
wrdata ac.txt gdb
.endc
.end
