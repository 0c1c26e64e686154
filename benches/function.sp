* kalma_gyrator function: from power-up, tuned to 2.000 MHz, two tones at f0 and 3 f0, gain ratio
* Serves the row function_tt (function.selectivity_db, tt only). The deck tunes with tune.inc
* (2 MHz range, Q 4), then runs one transient from power-up and writes time, v(vin), v(vout) to
* function_vout.txt; benches/function.py takes the DFT at exactly 2 and 6 MHz and prints
* selectivity_db = 20 log10(gain(f0) / gain(3 f0)) (ideal band-pass at Q 4: 20.6 dB).
* If 2.000 MHz is not bracketed by vctl 0.3 and 1.5 V, it prints selectivity_db = 0 and writes
* function_untuned.txt, so that function.py leaves that failing figure.
*
* Power-up: vdd, the vcm source, the input's DC level and the rng level ramp from 0 V in 1 us;
* each source's dc value serves the AC analyses of the tuning, and its PWL the transient, whose
* initial point is therefore the unpowered circuit. vctl sits at the tuned value from t = 0, and
* both tones run from t = 0.
* Tones: 20 mV peak each. The third harmonic of the f0 tone lands exactly on 3 f0, and the
* product f3 - 2 f1 exactly on f0; against the tones both fall as the square of the level. The
* im3 row bars third-order products of 70 mV tones at -40 dBc, so at 20 mV they sit more than
* 60 dB under the tones, 40 dB under the 3 f0 output (itself 20 dB under), and the figure is the
* linear response's (a 1% error at most). Smaller tones would sink 3 f0 towards the integration's
* error; 20 mV leaves about 2 mV peak there.
* the top cell from its schematic; signoff supplies the cells below it, the gic as drawn and extracted
.include $ROOT/cells/kalma_gyrator.spice
xdut vin vout vcm vctl rng qsel vdd vss kalma_gyrator
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 0
* two tones in series on the ramped common-mode level, 100 Ohm source
vin tone1 0 dc {vdd/2} ac 1 pwl(0 0 1u {vdd/2})
vtone1 tone2 tone1 dc 0 sin(0 20m 2meg)
vtone3 src tone2 dc 0 sin(0 20m 6meg)
rsrc src vin 100
vscm cm0 0 dc {vdd/2} pwl(0 0 1u {vdd/2})
rcm cm0 vcm 100
vsctl ctl0 0 dc 0.9
rctl ctl0 vctl 10k
vrng rng0 0 dc {vdd} pwl(0 0 1u {vdd})
rrng rng0 rng 1k
vqsel qsel0 0 dc 0
rqsel qsel0 qsel 1k
cload vout 0 0.5p

* KLU: as the default solver, about twice as fast on the extracted core (no .noise here)
.options klu
.control
* function.py reads function_vout.txt, or finds function_untuned.txt and leaves the failing figure
shell rm -f function_vout.txt function_untuned.txt
set tn_target = 2e6
.include tune.inc
if tn_ok
  echo "tuned Q4_2MHz: vctl $&tn_vc V, f0 $&tn_f0 Hz, Q $&tn_q, centre gain $&tn_gdb dB"
  destroy all
  delete all
  save vin vout
  alter vsctl dc = $&tn_vc
* 40 us to settle from power-up. Over 5 us windows of a 100 us run at tt (schematic), the
* selectivity read 6 to 9 dB until 8 us (the circuit starting), 21 to 22 dB at 12 to 15 us,
* 20.75 dB at 30 us, 20.68 dB at 40 us and 20.61 dB at 90 us: the offset servo slews its
* integrator at about 7 mV/us after power-up and reaches its operating point only after about
* 100 us, which moves the figure by under 0.1 dB. function.py prints the change across the record.
* Then 10 us: 20 periods of f0, 60 of 3 f0. Steps of at most 2 ns, 83 a period of 6 MHz: a run
* with 1 ns read 0.004 dB lower, at twice the time.
  option noinit
  tran 1n 50u 40u 2n
  set wr_singlescale
  set wr_vecnames
  wrdata function_vout.txt v(vin) v(vout)
else
  echo "tuned Q4_2MHz: not bracketed by vctl 0.3 and 1.5 V, phases $&tn_pa and $&tn_pb rad"
  shell echo not bracketed > function_untuned.txt
  echo "selectivity_db = 0"
end
.endc
.end
