* SWATH sampled noise: .noise in track, top-plate clusters biased from a transient

Vsup vdd 0 {vdd}
Vclk01 clk01 0 pulse(0 1 10n 0.5n 0.5n 199.5n 500n)
Bclk clk 0 v=v(vdd)*v(clk01)

* mid-scale input
Vsp vsp 0 dc 0.75 ac 1
Vsn vsn 0 dc 0.75
Rsp vsp vinp 1k
Rsn vsn vinn 1k

.include ../spice/swath_core.spice
.include ../spice/swath.spice
Xdut clk vinp vinn vhp vhn vdd 0 swath
Xload vhp vhn vdd 0 swath_cmp_load

* test current across the hold nodes for their capacitance, and the run temperature for kT/C
Ihold vhn vhp dc 0 ac 0
Btemp celsius 0 v=temper

* Cb leaves both plates without a DC path in track, and the latch has two DC states. The plates
* are held at their transient track voltages through noiseless conductances (G elements) and the
* latch is pinned to the bottom plate, so the operating point is the one the switch really sees.
* At 125 C the top-plate cluster leaks about 0.4 nA, which would move it by 0.4 V through
* 1 GOhm, so 10 MOhm is used, and the bench prints the transient and operating-point voltages.
Vbiasp biasp 0 dc 0
Vbiasn biasn 0 dc 0
Gbiasp biasp xdut.xcore.topp biasp xdut.xcore.topp 0
Gbiasn biasn xdut.xcore.topn biasn xdut.xcore.topn 0
Vbotp botp 0 dc 0
Vbotn botn 0 dc 0
Gbotp botp xdut.xcore.bottomp botp xdut.xcore.bottomp 0
Gbotn botn xdut.xcore.bottomn botn xdut.xcore.bottomn 0
Glatchp botp xdut.xcore.latchp botp xdut.xcore.latchp 0
Glatchn botn xdut.xcore.latchn botn xdut.xcore.latchn 0

.control
* track voltages, with the bias conductances at zero
save v(vhp) v(vhn) v(xdut.xcore.topp) v(xdut.xcore.topn) v(xdut.xcore.bottomp) v(xdut.xcore.bottomn) v(xdut.xcore.gatep)
tran 0.5n 1.7u
meas tran vtopp find v(xdut.xcore.topp) at=1.6u
meas tran vtopn find v(xdut.xcore.topn) at=1.6u
meas tran vbotp find v(xdut.xcore.bottomp) at=1.6u
meas tran vbotn find v(xdut.xcore.bottomn) at=1.6u
echo "# plate bias in track: top $&vtopp V, bottom $&vbotp V (p), top $&vtopn V, bottom $&vbotn V (n)"

* hold clk high and bias the clusters; the noise analysis needs the default saves back
delete all
alter vclk01 dc = 1
alter @vclk01[pulse] = [ 1 1 0 1n 1n 1 2 ]
alter vbiasp dc = $&vtopp
alter vbiasn dc = $&vtopn
alter vbotp dc = $&vbotp
alter vbotn dc = $&vbotn
alter @gbotp[gain] = 1e-7
alter @gbotn[gain] = 1e-7
alter @glatchp[gain] = 1e-4
alter @glatchn[gain] = 1e-4
alter @gbiasp[gain] = 1e-7
alter @gbiasn[gain] = 1e-7
op
let topp_op = v(xdut.xcore.topp)
let gatep_op = v(xdut.xcore.gatep)
let kelvin = v(celsius) + 273.15
set kelvin = $&kelvin
echo "# operating point: top plate $&topp_op V, switch gate $&gatep_op V"

noise v(vhp,vhn) vsp dec 20 1k 100G
* Integrate the spectrum here. ngspice's own onoise_total read 9291 uV for a spectrum whose
* trapezoidal integral is 86 uV (tt, 27 C).
setplot noise1
let vsq = integ(onoise_spectrum*onoise_spectrum)
let last = length(vsq) - 1
let vn_est = sqrt(vsq[last])*1e6
set vn_est = $&vn_est

* Hold capacitance from the differential admittance at 1 GHz, where the reactance of the hold
* nodes is a tenth of the source and switch resistance. Y = G + jwC per side, so 2 Im(Y)/w is
* one side's capacitance whatever G is.
alter @vsp[acmag] = 0
alter @ihold[acmag] = 1
ac lin 1 1G 1G
let c_hold = 2*imag(1/v(vhp,vhn))/(2*pi*1e9)
let c_hold_pf = c_hold*1e12
let vn_ktc = sqrt(2*boltz*$kelvin/c_hold)*1e6
let vn_est = $vn_est
echo "vn_est_uv = $&vn_est"
echo "vn_ktc_uv = $&vn_ktc"
echo "c_hold_pf = $&c_hold_pf"

* The kit's switch makes less channel noise at VDS = 0 than its resistance implies
* (doc/failures.md), so the estimate can fall below kT/C, which no sampler can beat.
if vn_est > vn_ktc
  let vn = vn_est
  echo "# vn_uv is the .noise estimate in track (the hold nodes' kT/C is lower)"
else
  let vn = vn_ktc
  echo "# vn_uv is the hold nodes' differential kT/C (the .noise estimate in track is lower)"
end
echo "vn_uv = $&vn"
.endc
.end
