* kalma_gyrator im3: two 70 mV tones at 1.95 and 2.05 MHz, tuned to 2.000 MHz, Q 4; IM3 and IM2
* the top cell from its schematic; signoff supplies the cells below it, the gic as drawn and extracted
.include $ROOT/cells/kalma_gyrator.spice
xdut vin vout vcm vctl rng qsel vdd vss kalma_gyrator
vdd vdd 0 {vdd}
vss vss 0 0
* two tones in series at the common-mode level, 100 Ohm source
vin tone1 0 dc {vdd/2} ac 1 sin({vdd/2} 70m 1.95meg)
vtone2 src tone1 dc 0 sin(0 70m 2.05meg)
rsrc src vin 100
vscm cm0 0 dc {vdd/2}
rcm cm0 vcm 100
vsctl ctl0 0 dc 0.9
rctl ctl0 vctl 10k
vrng rng0 0 dc {vdd}
rrng rng0 rng 1k
vqsel qsel0 0 dc 0
rqsel qsel0 qsel 1k
cload vout 0 0.5p
* KLU: the same solution as the default solver (relative 4e-8 on the loop records of the stability
* bench), about twice as fast on the extracted core; no .noise here (KLU breaks .noise)
.options klu

.control
* im3.py reads im3_vout.txt (IM3 and IM2), or finds im3_untuned.txt and leaves the failing figures
shell rm -f im3_vout.txt im3_untuned.txt
set tn_target = 2e6
.include tune.inc
if tn_ok
  echo "tuned Q4_2MHz: vctl $&tn_vc V, f0 $&tn_f0 Hz, Q $&tn_q"
  destroy all
  delete all
  save vout
  alter vsctl dc = $&tn_vc
* 20 us to settle (31 tau at Q 4), then one 20 us period (1/50 kHz, the period every tone and product shares),
* steps of at most 2 ns
  option noinit
  tran 1n 40u 20u 2n
  set wr_singlescale
  set wr_vecnames
  wrdata im3_vout.txt v(vout)
else
  echo "tuned Q4_2MHz: not bracketed by vctl 0.3 and 1.5 V, phases $&tn_pa and $&tn_pb rad"
  shell echo not bracketed > im3_untuned.txt
  echo "im3_dbc = 0"
  echo "im2_dbc = 0"
end
.endc
.end
