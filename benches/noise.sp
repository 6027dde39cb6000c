noise bench
* ------------------------------------------------------------------------------
* noise.sp  differential output noise, 1 kHz to 1 MHz
* ------------------------------------------------------------------------------
.option num_threads=1
* KLU gives wrong .noise results, so the sparse solver is selected
.option sparse
.include circuits/nunrc_filter.spice
.include benches/nunrc_bench.spice

* Supplies and pins
Vdd    vdda   0 {vdd}
Vbench vbench 0 {vdd}
Vpd    pd     0 0
Vshort ishort 0 0
Vcm    cm     0 {vdd/2}

* Source
Vsrcp  srcp cm dc 0 ac 1
Vsrcn  srcn cm dc 0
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
op

* operating-point states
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

noise v(outp,outn) vsrcp dec 50 1k 1Meg
setplot noise2
let vn = onoise_total*1e6
echo "vn_uvrms = $&vn"
.endc
.end
