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

* Macro and its loads
Xibias ibias vbench 0 bench_ibias
Xdut   inp inn outp outn ibias pd ishort vdda 0 nunrc_filter
Xadc   outp outn vdda 0 bench_adc_load

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec 100 10k 10Meg
let gdb = db((v(outp) - v(outn))/(v(srcp) - v(srcn)))
wrdata ac.txt gdb
.endc
.end
