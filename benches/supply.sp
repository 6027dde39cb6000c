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

* Macro and its loads
Xibias ibias vbench 0 bench_ibias
Xdut   inp inn outp outn ibias pd ishort vdda 0 nunrc_filter
Xadc   outp outn vdda 0 bench_adc_load

.control
save i(vdd)
tran 10n 5u
meas tran iavg avg i(vdd) from=4u to=5u
let idd = -iavg*1e3
echo "idd_ma = $&idd"
.endc
.end
