bw switch bench
* ------------------------------------------------------------------------------
* bw_switch.sp  Bandwidth switch on-resistance, leakage and loading
* ------------------------------------------------------------------------------
.option num_threads=1
.include benches/nunrc_bench.spice

* Supplies
Vdd    vdda   0 {vdd}
Vbench vbench 0 {vdd}

* BW with real edges
* The DC values hold the final states for the operating point of the AC runs.
Vbwhisrc bwhisrc 0 dc {vdd} pulse(0 {vdd} 50n 1n 1n 10u 20u)
Vbwlosrc bwlosrc 0 dc 0     pulse({vdd} 0 50n 1n 1n 10u 20u)
Xbwhi    bwhisrc bwhi vbench 0 bench_edge
Xbwlo    bwlosrc bwlo vbench 0 bench_edge

.param vmid  = {vdd/2}
.param vhigh = {vdd/2 + 0.1}

* ------------------------------------------------------------------------------
* Series gate on, BW high
* ------------------------------------------------------------------------------
* VG and CX 10 mV apart, at VDDA/2 + 0.1 V and at VDDA/2
Vvgon  vgon  0 {vhigh + 0.005}
Vcxon  cxon  0 {vhigh - 0.005}
Voon   oon   0 {vmid}
Vddon  vdda  ddon 0
Vsson  sson  0    0
Xon    vgon cxon oon bwhi ddon sson nunrc_bw_switch

Vvgmid vgmid 0 {vmid + 0.005}
Vcxmid cxmid 0 {vmid - 0.005}
Xmid   vgmid cxmid oon bwhi vdda 0 nunrc_bw_switch

* ------------------------------------------------------------------------------
* Series gate off, BW low
* ------------------------------------------------------------------------------
* CX follows OUT through the discharge gate, 0.5 V above and below VG.
Vvglp  vglp  0 {vmid}
Vcxlp  cxlp  0 {vmid + 0.5}
Volp   olp   0 {vmid + 0.5}
Vddoff vdda  ddoff 0
Vssoff ssoff 0     0
Xlp    vglp cxlp olp bwlo ddoff ssoff nunrc_bw_switch

Vvgln  vgln  0 {vmid}
Vcxln  cxln  0 {vmid - 0.5}
Voln   oln   0 {vmid - 0.5}
Xln    vgln cxln oln bwlo vdda 0 nunrc_bw_switch

* ------------------------------------------------------------------------------
* Discharge gate, BW low
* ------------------------------------------------------------------------------
* CX 10 mV apart from OUT at the low, middle and high output levels
Vvgd   vgd   0 {vmid}
Vcxd04 cxd04 0 0.405
Vod04  od04  0 0.395
Vcxd09 cxd09 0 {vmid + 0.005}
Vod09  od09  0 {vmid - 0.005}
Vcxd14 cxd14 0 1.405
Vod14  od14  0 1.395
Xd04   vgd cxd04 od04 bwlo vdda 0 nunrc_bw_switch
Xd09   vgd cxd09 od09 bwlo vdda 0 nunrc_bw_switch
Xd14   vgd cxd14 od14 bwlo vdda 0 nunrc_bw_switch

* ------------------------------------------------------------------------------
* Capacitance at VG
* ------------------------------------------------------------------------------
* VG carries the AC drive. CX and OUT are AC ground for the pin capacitance,
* and follow VG for the part to ground alone.
Vvgc1  vgc1 0 dc {vmid} ac 1
Vvgc0  vgc0 0 dc {vmid} ac 1
Vcxc   cxc  0 {vmid}
Xc1    vgc1 cxc cxc bwhi vdda 0 nunrc_bw_switch
Xc0    vgc0 cxc cxc bwlo vdda 0 nunrc_bw_switch

Vvgg1  vgg1 0 dc {vmid} ac 1
Vvgg0  vgg0 0 dc {vmid} ac 1
Vcxg   cxg  0 dc {vmid} ac 1
Xg1    vgg1 cxg cxg bwhi vdda 0 nunrc_bw_switch
Xg0    vgg0 cxg cxg bwlo vdda 0 nunrc_bw_switch

.control
set wr_singlescale
set wr_vecnames
tran 1n 2u

* on-resistance
meas tran ion   avg i(vvgon)  from=1u to=2u
meas tran imid  avg i(vvgmid) from=1u to=2u
let ron = -0.01/ion
let ron_mid = -0.01/imid
echo "ron_ohm = $&ron"
echo "ron_mid_ohm = $&ron_mid"

* off leakage out of VG
* The part that changes sign with VG - CX flows through the gate, the rest
* into the wells.
meas tran ileakp avg i(vvglp) from=1u to=2u
meas tran ileakn avg i(vvgln) from=1u to=2u
let leak = 1e9*(abs(ileakp) + abs(ileakn) + abs(abs(ileakp) - abs(ileakn)))/2
let leak_gate = 1e9*abs(ileakp - ileakn)/2
echo "leak_off_na = $&leak"
echo "leak_gate_na = $&leak_gate"

* discharge gate
meas tran id04 avg i(vcxd04) from=1u to=2u
meas tran id09 avg i(vcxd09) from=1u to=2u
meas tran id14 avg i(vcxd14) from=1u to=2u
let rd04 = -1e-5/id04
let rd09 = -1e-5/id09
let rd14 = -1e-5/id14
let rdlow = (rd04 + rd09 + abs(rd04 - rd09))/2
let rd = (rdlow + rd14 + abs(rdlow - rd14))/2
echo "ron_discharge_kohm = $&rd"

* well and supply in both states
meas tran pwonmax  max v(xon.pw) from=0 to=2u
meas tran vgonv    avg v(vgon)   from=1u to=2u
meas tran pwonmin  min v(xon.pw) from=0 to=2u
meas tran pwoffmin min v(xlp.pw) from=0 to=2u
meas tran pwon   avg v(xon.pw)  from=1u to=2u
meas tran pwlp   avg v(xlp.pw)  from=1u to=2u
meas tran pwln   avg v(xln.pw)  from=1u to=2u
meas tran iddon  avg i(vddon)   from=1u to=2u
meas tran issnon avg i(vsson)   from=1u to=2u
meas tran iddoff avg i(vddoff)  from=1u to=2u
meas tran issoff avg i(vssoff)  from=1u to=2u
let pw_on_v = pwon
let pw_off_v = (pwlp + pwln + abs(pwlp - pwln))/2
let idd_on_na = 1e9*iddon
let iss_on_na = 1e9*issnon
let idd_off_na = 1e9*iddoff
let iss_off_na = 1e9*issoff
let pw_over_vg_v = pwonmax - vgonv
let pw_lowest_v = (pwonmin + pwoffmin - abs(pwonmin - pwoffmin))/2
echo "pw_on_v = $&pw_on_v"
echo "pw_over_vg_v = $&pw_over_vg_v"
echo "pw_lowest_v = $&pw_lowest_v"
echo "pw_off_v = $&pw_off_v"
echo "idd_on_na = $&idd_on_na"
echo "iss_on_na = $&iss_on_na"
echo "idd_off_na = $&idd_off_na"
echo "iss_off_na = $&iss_off_na"

* capacitance at VG, 10 MHz
ac lin 1 10meg 10meg
let con = 1e15*imag(-i(vvgc1))/(2*pi*frequency)
let coff = 1e15*imag(-i(vvgc0))/(2*pi*frequency)
let gon = 1e15*imag(-i(vvgg1))/(2*pi*frequency)
let goff = 1e15*imag(-i(vvgg0))/(2*pi*frequency)
let c_vg_on_ff = mean(con)
let c_vg_off_ff = mean(coff)
let c_shunt_on_ff = mean(gon)
let c_shunt_off_ff = mean(goff)
echo "c_vg_on_ff = $&c_vg_on_ff"
echo "c_vg_off_ff = $&c_vg_off_ff"
echo "c_shunt_on_ff = $&c_shunt_on_ff"
echo "c_shunt_off_ff = $&c_shunt_off_ff"
.endc
.end
