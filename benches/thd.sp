thd bench
* ------------------------------------------------------------------------------
* thd.sp  0.8 Vpp differential tone at 200 kHz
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

* Source, 0.4 V differential peak
Vsrcp  srcp cm sin(0  0.2 200k)
Vsrcn  srcn cm sin(0 -0.2 200k)
Xsrc   srcp srcn inp inn bench_source

* Macro and its loads
Xibias ibias vbench 0 bench_ibias
Xdut   inp inn outp outn ibias pd ishort vdda 0 nunrc_filter
Xadc   outp outn vdda 0 bench_adc_load

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* the filter settles for 15 us, the last five periods are analysed
save v(outp) v(outn) v(srcp) v(srcn)
tran 5n 40u 0 5n
let voutd = v(outp) - v(outn)
let vind = v(srcp) - v(srcn)
wrdata thd.txt voutd vind
.endc
.end
