opamp figures bench
* ------------------------------------------------------------------------------
* opamp_figures.sp  op-amp small-signal figures for the nodal model
* ------------------------------------------------------------------------------
.option num_threads=1
.include benches/nunrc_bench.spice

* Supplies and control
Vdd   vdda 0 {vdd}
Vbs   vbench 0 {vdd}
Vpd   pd 0 0

* Bench IBIAS mirror
Xibias ibias vbench 0 bench_ibias

* Device under test
Xbias ibias pd pdb vbn vbnc vbp vbpc vdda 0 nunrc_bias
Xota  inp inn outp outn vbn vbnc vbp vbpc pd pdb vdda 0 nunrc_ota

* Inputs and outputs held at mid-supply, the filter's operating point
Vinp  inp 0 dc {vdd/2} ac 1
Vinn  inn 0 dc {vdd/2} ac 1 180
Vop   outp 0 dc {vdd/2} ac 0
Von   outn 0 dc {vdd/2} ac 0 180

.control
set wr_singlescale
set wr_vecnames

* operating-point states
* The bench holds the outputs, so only the replica is a state.
op
let supply = v(vdda)
let rout = v(xbias.rout)
let tap = v(xbias.tap)
* a plot of its own, so that wrdata writes a single row
set stateplot = $curplot
setplot new
let point = 0
foreach name supply rout tap
  let $name = {$stateplot}.$name
end
wrdata op_state.txt supply rout tap
setplot $stateplot

* input drive, outputs held
ac lin 1 10k 10k
let gm = real(i(vop))
ac lin 1 10Meg 10Meg
let cin = imag(-i(vinp))/(2*pi*10e6)
ac lin 1 100Meg 100Meg
let gm_phase = cph(i(vop))
let gm_pole = 100e6/tan(-gm_phase)

* output drive, inputs held
alter vinp acmag = 0
alter vinn acmag = 0
alter vop acmag = 1
alter von acmag = 1
ac lin 1 10k 10k
let gout = real(-i(vop))
ac lin 1 10Meg 10Meg
let cout = imag(-i(vop))/(2*pi*10e6)

let gm_ms = ac1.gm*1e3
let rout_kohm = 1e-3/ac4.gout
let gain_db = db(ac1.gm/ac4.gout)
let cin_ff = ac2.cin*1e15
let cout_ff = ac5.cout*1e15
let gm_pole_mhz = ac3.gm_pole/1e6
echo "gm_ms = $&gm_ms"
echo "rout_kohm = $&rout_kohm"
echo "gain_db = $&gain_db"
echo "cin_ff = $&cin_ff"
echo "cout_ff = $&cout_ff"
echo "gm_pole_mhz = $&gm_pole_mhz"
.endc
.end
