* gic alone: the simulated inductor resonating with a fixed Ct at p (2 MHz range, vctl at the filter's
* tt tuning point). 1 uA AC into p; 1 MOhm to vcm holds p's DC and is taken out of the figure.
* Prints gic_f0_mhz (where Z(p) turns from inductive to capacitive) and gic_inv_q, the core's own 1/Q
* there: X / R with X = 1 / (w0 Ct) and R = Re Z(p), negative where the core over-compensates.
* The filter's Q row (3.6 to 4.4 around Rq's 4) leaves the core -0.023 to +0.028 of 1/Q.
xdut p vcm gp en vdd vss nb pb nt gic
* the bias lines from the bias cell's schematic (not drawn yet), as in the filter
xbias vdd vss vctl nb pb nt bias
.include $ROOT/cells/bias.spice
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
vctl vctl 0 0.965
ven en 0 {vdd}
rdc p vcm 1meg
iin 0 p dc 0 ac 1u
* Ct = 40.5 pF as in the filter: 32 kit MIM units of 25 x 25 um
xct p vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=32

.control
ac lin 3001 0.5meg 5meg
let zi = imag(v(p)) / 1e-6
let zr = real(v(p)) / 1e-6
let gic_f0_hz = 0
let gic_zr = 0
meas ac gic_f0_hz when zi=0 fall=1
meas ac gic_zr find zr at=gic_f0_hz
if gic_f0_hz > 0
  let gic_f0_mhz = gic_f0_hz / 1e6
  let x0 = 1 / (2 * 3.14159265 * gic_f0_hz * 40.5e-12)
  let gic_inv_q = x0 / gic_zr - x0 / 1e6
  print gic_f0_mhz gic_inv_q
else
  echo "gic_f0: no resonance between 0.5 and 5 MHz"
end
.endc
.end
