switch bench
* ------------------------------------------------------------------------------
* switch.sp  Integrator short on-resistance
* ------------------------------------------------------------------------------
.option num_threads=1
.include benches/nunrc_bench.spice

* Supplies
Vdd    vdda   0 {vdd}
Vbench vbench 0 {vdd}

* EN with real edges
* The DC value holds the final state for the operating point.
Vensrc ensrc 0 dc {vdd} pulse(0 {vdd} 50n 1n 1n 10u 20u)
Xen    ensrc en vbench 0 bench_edge

* A and B 10 mV apart about VDDA/2
Va     a 0 {vdd/2 + 0.005}
Vb     b 0 {vdd/2 - 0.005}
Xon    a b en vdda 0 nunrc_switch

.control
tran 1n 2u
meas tran ion avg i(va) from=1u to=2u
let ron = -1e-5/ion
echo "ron_kohm = $&ron"
.endc
.end
