* Stand-in for kalma_gyrator in tests of the ac bench: an ideal resonator, gyrator inductor, known f0, Q, noise
* gm = GMK vctl, doubled by rng (RNG_GAIN = 2): f0 = gm / (2 pi C), 1 MHz (rng 0) and 2 MHz (rng 1) at 0.9 V.
* Rq = RQ with qsel low, 2 RQ with it high. Against the vin pin Q = Rq 2 pi f0 Ct, Ct including the bench's
* 0.5 pF load. The only noise is Rq's and the 100 Ohm source's: 1 uF on vctl shunts the 10 kOhm feed's
* noise, which would otherwise modulate gm.
* Supply: a current GPS times the vdd ripple (doubled by rng) enters vout, and no DC; at f0 the tank is open,
* so vout = that current times (Rq + 100 Ohm) while the gain from vin is 1.
.param GMK = 6.981317e-4
.param RNG_GAIN = 2
.param RQ = 6266.2
.param C = 100p
.param GPS = 1e-5
.subckt kalma_gyrator vin vout vcm vctl rng qsel vdd vss
rqa vin q {RQ}
rqb q vout {RQ}
* rqb shorted while qsel is low, by a noiseless conductance (ngspice's switch stays open in AC)
bq q vout i = v(q, vout) * (v(qsel) < 0.9 ? 1e3 : 0)
ct vout vss {C}
cg y vss {C}
bgv vss vout i = GMK * v(vctl) * (v(rng) > 0.9 ? RNG_GAIN : 1) * (-v(y))
bgy vss y i = GMK * v(vctl) * (v(rng) > 0.9 ? RNG_GAIN : 1) * v(vout)
rl y vss 1e12
rcmload vcm vss 1meg
vpsref psr vss {vdd}
bps vss vout i = GPS * (v(rng) > 0.9 ? 2 : 1) * (v(vdd) - v(psr))
cctl vctl vss 1u
.ends kalma_gyrator
