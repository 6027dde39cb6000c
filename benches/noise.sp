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

* ------------------------------------------------------------------------------
* Filter resistor noise
* ------------------------------------------------------------------------------
* The kit's res_high_po has a voltage-dependent value, which ngspice turns
* into a noiseless behavioural resistor. Each filter resistor therefore gets
* a plain resistor of its corner value in parallel, which makes the thermal
* noise, and a noiseless negative one that cancels its conductance. The
* values are set in the control block from single kit resistors.
Rnrinp  inp        xdut.x1n  1k
Rnrinn  inn        xdut.x1p  1k
Rnrf1p  xdut.y1p   xdut.x1n  1k
Rnrf1n  xdut.y1n   xdut.x1p  1k
Rnr1p   xdut.y1p   xdut.x2n  1k
Rnr1n   xdut.y1n   xdut.x2p  1k
Rnrqp   xdut.y2p   xdut.x2n  1k
Rnrqn   xdut.y2n   xdut.x2p  1k
Rnr4p   outp       xdut.x2n  1k
Rnr4n   outn       xdut.x2p  1k
Rnr3p   xdut.y2p   xdut.x3n  1k
Rnr3n   xdut.y2n   xdut.x3p  1k
Rnrcpp  outp       xdut.x3p  1k
Rnrcpn  outp       xdut.x3n  1k
Rnrcnp  outn       xdut.x3p  1k
Rnrcnn  outn       xdut.x3n  1k
Rcrinp  inp        xdut.x1n  -1k noisy=0
Rcrinn  inn        xdut.x1p  -1k noisy=0
Rcrf1p  xdut.y1p   xdut.x1n  -1k noisy=0
Rcrf1n  xdut.y1n   xdut.x1p  -1k noisy=0
Rcr1p   xdut.y1p   xdut.x2n  -1k noisy=0
Rcr1n   xdut.y1n   xdut.x2p  -1k noisy=0
Rcrqp   xdut.y2p   xdut.x2n  -1k noisy=0
Rcrqn   xdut.y2n   xdut.x2p  -1k noisy=0
Rcr4p   outp       xdut.x2n  -1k noisy=0
Rcr4n   outn       xdut.x2p  -1k noisy=0
Rcr3p   xdut.y2p   xdut.x3n  -1k noisy=0
Rcr3n   xdut.y2n   xdut.x3p  -1k noisy=0
Rcrcpp  outp       xdut.x3p  -1k noisy=0
Rcrcpn  outp       xdut.x3n  -1k noisy=0
Rcrcnp  outn       xdut.x3p  -1k noisy=0
Rcrcnn  outn       xdut.x3n  -1k noisy=0

* single kit resistors of each length
Vrin    rrin 0 0.1
Vru     rru  0 0.1
Vrq     rrq  0 0.1
Vrc     rrc  0 0.1
Xrin    rrin 0 0 sky130_fd_pr__res_high_po_0p69 l={rin_l}
Xru     rru  0 0 sky130_fd_pr__res_high_po_0p69 l={ru_l}
Xrq     rrq  0 0 sky130_fd_pr__res_high_po_0p69 l={rq_l}
Xrc     rrc  0 0 sky130_fd_pr__res_high_po_0p69 l={rc_l}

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

let rin = -0.1/i(vrin)
let ru  = -0.1/i(vru)
let rq  = -0.1/i(vrq)
let rc  = -0.1/i(vrc)
let rin_neg = -rin
let ru_neg  = -ru
let rq_neg  = -rq
let rc_neg  = -rc
let rin_kohm = rin/1e3
let ru_kohm  = ru/1e3
let rq_kohm  = rq/1e3
echo "rin_kohm = $&rin_kohm"
echo "ru_kohm = $&ru_kohm"
echo "rq_kohm = $&rq_kohm"
alter rnrinp = $&rin
alter rnrinn = $&rin
alter rcrinp = $&rin_neg
alter rcrinn = $&rin_neg
alter rnrqp  = $&rq
alter rnrqn  = $&rq
alter rcrqp  = $&rq_neg
alter rcrqn  = $&rq_neg
foreach name rnrcpp rnrcpn rnrcnp rnrcnn
  alter $name = $&rc
end
foreach name rcrcpp rcrcpn rcrcnp rcrcnn
  alter $name = $&rc_neg
end
foreach name rnrf1p rnrf1n rnr1p rnr1n rnr4p rnr4n rnr3p rnr3n
  alter $name = $&ru
end
foreach name rcrf1p rcrf1n rcr1p rcr1n rcr4p rcr4n rcr3p rcr3n
  alter $name = $&ru_neg
end
noise v(outp,outn) vsrcp dec 50 1k 1Meg
setplot noise2
let vn = onoise_total*1e6
echo "vn_uvrms = $&vn"
.endc
.end
