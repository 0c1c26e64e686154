* kalma_gyrator ac: tuning, Q, centre gain, band noise and supply rejection in both ranges
* Writes each range's output noise density over the tuned sweep, for the datasheet: noise_q4_1mhz.txt and
* noise_q4_2mhz.txt (ngspice writes file names in lower case; frequency, onoise and inoise in V/rtHz, a line
* of names first).
* the top cell from its schematic; signoff supplies the cells below it, the gic as drawn and extracted
.include $ROOT/cells/kalma_gyrator.spice
xdut vin vout vcm vctl rng qsel vdd vss kalma_gyrator
vdd vdd 0 {vdd}
vss vss 0 0
* input at the common-mode level, 100 Ohm source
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
* KLU for the tuning and supply runs, about twice as fast on the extracted core; each .noise analysis runs on
* ngspice's default Sparse solver, chosen just before it (option sparse) and left just after (option klu):
* KLU breaks .noise. The solver is taken per analysis, and the noise density matched the Sparse-only deck's
* to every printed digit (extracted core, tt, 1.9 to 2.1 MHz).
.options klu

.control
* const-plot vectors, made before any analysis so that they outlive every plot
let ac_vdd = 0
let ac_err = 100
let ac_nz = 0
let ac_uv = 9999
let ac_i = 0
let ac_a = 0
let ac_b = 0
let ac_sa = 0
let ac_sb = 0
let ac_ps = -999
let ac_hv = 0
let ac_hs = 0
op
let ac_vdd = v(vdd)
destroy all
* 1: 1 MHz range, Q 4; 2: 2 MHz range, Q 4; 3: 2 MHz range, Q 8
foreach ac_case 1 2 3
  if $ac_case eq 1
    set tn_target = 1e6
    set ac_tag = Q4_1MHz
    alter vrng dc = 0
    alter vqsel dc = 0
  end
  if $ac_case eq 2
    set tn_target = 2e6
    set ac_tag = Q4_2MHz
    alter vrng dc = $&ac_vdd
    alter vqsel dc = 0
  end
  if $ac_case eq 3
    set tn_target = 2e6
    set ac_tag = Q8_2MHz
    alter vrng dc = $&ac_vdd
    alter vqsel dc = $&ac_vdd
  end
.include tune.inc
  let ac_err = 100
  let ac_uv = 9999
  if tn_f0 > 0
    let ac_err = (tn_f0/tn_f - 1)*100
  end
  if tn_ok
    echo "tuned $ac_tag: vctl $&tn_vc V, f0 $&tn_f0 Hz, zero phase $&tn_fz Hz, band $&tn_flo to $&tn_fhi Hz"
  else
    echo "tuned $ac_tag: not bracketed by vctl 0.3 and 1.5 V, phases $&tn_pa and $&tn_pb rad"
  end
  let ac_ps = -999
  if $ac_case ne 3 and tn_mok
* supply rejection at f0, same tuned state: gain from vin over gain from a vdd ripple (vcm and vctl clean)
    destroy all
    delete all
    save vin vout vdd
    alter vin acmag = 0
    alter vdd acmag = 1
    ac lin 1 $&tn_f0 $&tn_f0
    let ac_hs = mag(v(vout)/v(vdd))
    destroy all
    alter vdd acmag = 0
    alter vin acmag = 1
    ac lin 1 $&tn_f0 $&tn_f0
    let ac_hv = mag(v(vout)/v(vin))
    destroy all
    if ac_hs > 0
      let ac_ps = 20*log10(ac_hv/ac_hs)
    end
    echo "supply $ac_tag: gain from vin $&ac_hv, from vdd $&ac_hs at $&tn_f0 Hz"
* output noise over the -3 dB band of the same sweep, trapezoids, edges interpolated
* .noise needs ngspice's default Sparse solver: KLU breaks it
    option sparse
    delete all
    noise v(vout) vin dec $&tn_ppd $&tn_fa $&tn_fb
    setplot previous
* the density for the datasheet's plot: frequency, output V/rtHz, input-referred V/rtHz (to the source vin)
    set wr_singlescale
    set wr_vecnames
    wrdata noise_{$ac_tag}.txt onoise_spectrum inoise_spectrum
    let nz_f = real(frequency)
    let nz_s = onoise_spectrum^2
    let nz_n = length(nz_f)
    let ac_nz = 0
    let ac_i = 0
    while ac_i < nz_n - 1
      let ac_a = nz_f[ac_i]
      let ac_b = nz_f[ac_i + 1]
      if ac_b > tn_flo and ac_a < tn_fhi
        if ac_a < tn_flo
          let ac_a = tn_flo
        end
        if ac_b > tn_fhi
          let ac_b = tn_fhi
        end
        let nz_k = (nz_s[ac_i + 1] - nz_s[ac_i])/(nz_f[ac_i + 1] - nz_f[ac_i])
        let ac_sa = nz_s[ac_i] + nz_k*(ac_a - nz_f[ac_i])
        let ac_sb = nz_s[ac_i] + nz_k*(ac_b - nz_f[ac_i])
        let ac_nz = ac_nz + 0.5*(ac_sa + ac_sb)*(ac_b - ac_a)
      end
      let ac_i = ac_i + 1
    end
    let ac_uv = 1e6*sqrt(ac_nz)/10^(tn_gdb/20)
    echo "noise $ac_tag: $&ac_uv uVrms at the input over the band, output $&ac_nz V^2"
* largest contributors at f0, output V/rtHz, device totals only
    destroy all
    noise v(vout) vin lin 1 $&tn_f0 $&tn_f0 1
    print all > noise_f0_$ac_tag
    echo "noise $ac_tag: five largest contributors at f0, output V/rtHz"
    shell sort -k3 -g -r noise_f0_$ac_tag | grep onoise | grep -v -e _thermal -e _1overf -e "__[a-z0-9_]*[.]" | head -6 | tr -d "="
    destroy all
* every source's output noise integrated over the same band (ngspice's integration, 41 points), for
* benches/noise_shares.py: the integrated plot is left current
    noise v(vout) vin lin 41 $&tn_flo $&tn_fhi 1
    print all > noise_band_$ac_tag
    destroy all
    option klu
  end
  if $ac_case eq 1
    if tn_ok
      echo "vc_1m = $&tn_vc"
    else
      echo "vc_1m = 0"
    end
    echo "f0_err_1m_pct = $&ac_err"
    echo "q_1m = $&tn_q"
    echo "noise_1m_uv = $&ac_uv"
    echo "psrr_1m_db = $&ac_ps"
  end
  if $ac_case eq 2
    if tn_ok
      echo "vc_2m = $&tn_vc"
    else
      echo "vc_2m = 0"
    end
    echo "f0_err_2m_pct = $&ac_err"
    echo "q_2m = $&tn_q"
    echo "gain_2m_db = $&tn_gdb"
    echo "noise_2m_uv = $&ac_uv"
    echo "psrr_2m_db = $&ac_ps"
  end
  if $ac_case eq 3
    echo "q8_2m = $&tn_q"
  end
end
.endc
.end
