* kalma_gyrator response: tuned AC response in both ranges and in the Q 8 mode, written for the datasheet plots
* Serves no row; prints the tuned Q of each case and writes response_1m.txt, response_2m.txt (Q 4) and
* response_q8.txt (2 MHz range, qsel 1).
* the top cell from its schematic; signoff supplies the cells below it, the gic as drawn and extracted
.include $ROOT/cells/kalma_gyrator.spice
xdut vin vout vcm vctl rng qsel vdd vss kalma_gyrator
vdd vdd 0 {vdd}
vss vss 0 0
vin src 0 dc {vdd/2} ac 1
rsrc src vin 100
vscm cm0 0 dc {vdd/2}
rcm cm0 vcm 100
vsctl ctl0 0 dc 0.9
rctl ctl0 vctl 10k
vrng rng0 0 dc 0
rrng rng0 rng 1k
vqsel qsel0 0 dc 0
rqsel qsel0 qsel 1k
cload vout 0 0.5p

* KLU: as the default solver, about twice as fast on the extracted core (no .noise here)
.options klu
.control
let rs_vdd = 0
op
let rs_vdd = v(vdd)
destroy all
foreach rs_case 1 2 3
  let rs_q = 0
  if $rs_case eq 1
    set tn_target = 1e6
    set rs_file = response_1m.txt
    alter vrng dc = 0
    alter vqsel dc = 0
  end
  if $rs_case eq 2
    set tn_target = 2e6
    set rs_file = response_2m.txt
    alter vrng dc = $&rs_vdd
    alter vqsel dc = 0
  end
  if $rs_case eq 3
    set tn_target = 2e6
    set rs_file = response_q8.txt
    alter vrng dc = $&rs_vdd
    alter vqsel dc = $&rs_vdd
  end
.include tune.inc
  if tn_mok
    echo "response $rs_file: vctl $&tn_vc V, f0 $&tn_f0 Hz, Q $&tn_q, centre gain $&tn_gdb dB"
    let rs_h = v(vout)/v(vin)
    wrdata $rs_file rs_h
    let rs_q = tn_q
  else
    echo "response $rs_file: not tuned, nothing written"
  end
  if $rs_case eq 1
    echo "q_1m = $&rs_q"
  end
  if $rs_case eq 2
    echo "q_2m = $&rs_q"
  end
  if $rs_case eq 3
    echo "q8_2m = $&rs_q"
  end
end
.endc
.end
