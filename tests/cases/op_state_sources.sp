* ------------------------------------------------------------------------------
* op_state_sources.sp  known states for the operating-point reader test
* ------------------------------------------------------------------------------
.option num_threads=1
Vdd  vdda 0 1.8
Vy1p y1p  0 0.95
Vy1n y1n  0 0.83
Vy2p y2p  0 1.0
Vy2n y2n  0 0.9
Vop  outp 0 0.8
Vom  outn 0 0.8
Xbias 0 bias_levels

.subckt bias_levels VSS
Vrout rout VSS 0.9031
Vtap  tap  VSS 0.9
.ends bias_levels

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdda)
let ocm1 = (v(y1p) + v(y1n))/2
let ocm2 = (v(y2p) + v(y2n))/2
let ocm3 = (v(outp) + v(outn))/2
let rout = v(xbias.rout)
let tap = v(xbias.tap)
set stateplot = $curplot
setplot new
let point = 0
foreach name supply ocm1 ocm2 ocm3 rout tap
  let $name = {$stateplot}.$name
end
wrdata op_state_sources.txt supply ocm1 ocm2 ocm3 rout tap
setplot $stateplot
.endc
.end
