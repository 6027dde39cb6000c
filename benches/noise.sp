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

* Macro and its loads
Xibias ibias vbench 0 bench_ibias
Xdut   inp inn outp outn ibias pd ishort vdda 0 nunrc_filter
Xadc   outp outn vdda 0 bench_adc_load

.control
noise v(outp,outn) vsrcp dec 50 1k 1Meg
setplot noise2
let vn = onoise_total*1e6
echo "vn_uvrms = $&vn"
.endc
.end
