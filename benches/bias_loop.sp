bias loop bench
* ------------------------------------------------------------------------------
* bias_loop.sp  bias loop gain at the error-amplifier output
* ------------------------------------------------------------------------------
.option num_threads=1
.include circuits/nunrc_values.spice
.include benches/nunrc_bench.spice

* Supplies and control
Vdd   vdda 0 {vdd}
Vbs   vbench 0 {vdd}
Vpd   pd 0 0
Vcm   cm 0 {vdd/2}

* Bench IBIAS mirror
Xibias ibias vbench 0 bench_ibias

* Bias block
Xbias ibias pd pdb vbn vbnc vbp vbpc vdda 0 nunrc_bias

* Op-amps loading the bias lines
* Each op-amp is an inverting unity-gain stage from the common-mode source.
XRI1P cm x1n 0 sky130_fd_pr__res_high_po_0p69 L={ru_l}
XRI1N cm x1p 0 sky130_fd_pr__res_high_po_0p69 L={ru_l}
XRF1P y1p x1n 0 sky130_fd_pr__res_high_po_0p69 L={ru_l}
XRF1N y1n x1p 0 sky130_fd_pr__res_high_po_0p69 L={ru_l}
Xa1   x1p x1n y1p y1n vbn vbnc vbp vbpc pd pdb vdda 0 nunrc_ota

XRI2P cm x2n 0 sky130_fd_pr__res_high_po_0p69 L={ru_l}
XRI2N cm x2p 0 sky130_fd_pr__res_high_po_0p69 L={ru_l}
XRF2P y2p x2n 0 sky130_fd_pr__res_high_po_0p69 L={ru_l}
XRF2N y2n x2p 0 sky130_fd_pr__res_high_po_0p69 L={ru_l}
Xa2   x2p x2n y2p y2n vbn vbnc vbp vbpc pd pdb vdda 0 nunrc_ota

XRI3P cm x3n 0 sky130_fd_pr__res_high_po_0p69 L={ru_l}
XRI3N cm x3p 0 sky130_fd_pr__res_high_po_0p69 L={ru_l}
XRF3P y3p x3n 0 sky130_fd_pr__res_high_po_0p69 L={ru_l}
XRF3N y3n x3p 0 sky130_fd_pr__res_high_po_0p69 L={ru_l}
Xa3   x3p x3n y3p y3n vbn vbnc vbp vbpc pd pdb vdda 0 nunrc_ota

* Loop break
* The probe sits across XRISO, between the error-amplifier output and the trim
* gate. A resistor across the probe source changes neither injection, so it
* stays in place.
Vinj  xbias.trimg xbias.eaout dc 0 ac 1
Iinj  0 xbias.eaout dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let offset = 1000*(v(xbias.rout) - v(xbias.tap))
echo "replica_offset_mv = $&offset"

* operating-point states
let supply = v(vdda)
let ocm1 = (v(y1p) + v(y1n))/2
let ocm2 = (v(y2p) + v(y2n))/2
let ocm3 = (v(y3p) + v(y3n))/2
let rout = v(xbias.rout)
let tap = v(xbias.tap)
* a plot of its own, so that wrdata writes a single row
set stateplot = $curplot
setplot new
let point = 0
foreach name supply ocm1 ocm2 ocm3 rout tap
  let $name = {$stateplot}.$name
end
wrdata op_state.txt supply ocm1 ocm2 ocm3 rout tap
setplot $stateplot

* voltage injection
ac dec 20 1k 1G
let tv = -v(xbias.eaout)/v(xbias.trimg)

* current injection
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1k 1G
let iforward = -i(vinj)
let ti = -(iforward - 1)/iforward

let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

let ugf = -1
let phase_ugf = 0
meas ac ugf when loop_db = 0 fall = 1
meas ac phase_ugf find loop_deg at = ugf
meas ac gain_dc find loop_db at = 1k
if ugf > 0
  let pm = 180 + phase_ugf
  let ugf_mhz = ugf/1e6
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf_mhz"
  echo "dc_gain_db = $&gain_dc"
else
  echo "bias_loop: unity-gain crossing not found"
  quit 1
end
.endc
.end
