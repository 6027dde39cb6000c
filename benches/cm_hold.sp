cm_hold bench
* ------------------------------------------------------------------------------
* cm_hold.sp  op-amp output common mode held at mid-supply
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

* Macro and its loads
Xibias ibias vbench 0 bench_ibias
Xdut   inp inn outp outn ibias pd ishort vdda 0 nunrc_filter
Xadc   outp outn vdda 0 bench_adc_load

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(outp) v(outn) v(vdda)
tran 10n 4u
let ocm1 = (v(xdut.y1p) + v(xdut.y1n))/2
let ocm2 = (v(xdut.y2p) + v(xdut.y2n))/2
let ocm3 = (v(outp) + v(outn))/2
let vdda = v(vdda)
wrdata cm_hold.txt vdda ocm1 ocm2 ocm3
.endc
.end
