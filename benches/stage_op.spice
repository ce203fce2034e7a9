llapso stage_op: stage operating point and broken-loop gain, Vcnt 0.3 and 0.9 V
* ----------------------------------------------------------------------------
* stage_op.spice: headroom, gm R, TG resistance, bias ratio, loop gain
* ----------------------------------------------------------------------------
.include build/spice/llapso.spice
.include benches/mixer_load.spice
.include benches/fixture.spice
* the stage pair with the extracted core's loads, written by the bench command
.include stage_loads.spice

* settings, EN held high
ven     en_edge 0 {vdd}
vref    ref_on 0 1
vvcnt   vcnt_set 0 0.3
vcode   code_bit 0 0
btrim0  trim0_set 0 v = v(vlogic) * v(code_bit)
btrim1  trim1_set 0 v = v(vlogic) * v(code_bit)
btrim2  trim2_set 0 v = v(vlogic) * v(code_bit)

* ============================================================================
* Broken loop
* ============================================================================

* A copy of the core, cut at stage A's input. Stage A is driven from an AC
* source through 1 F, which leaves its DC level to its own TG; stage B's C
* ends on a second copy of the pair, so the cut node carries its real load.
* Each pair is a schematic stage A and B with the extracted core's wiring
* capacitance, because the drawn core cannot be cut; every figure below is
* read from the first pair.
xmlgout lg_ibias_m ref_d vdd vdd sg13_lv_pmos w=16u l=1u ng=8
xmlgsw  lg_ibias en_n lg_ibias_m vdd sg13_lv_pmos w=8u l=0.13u ng=4
xlgbias vdd 0 en vcnt lg_ibias lg_nbias lg_vgn lg_vgp lg_kick lg_kickn llapso_bias
xmlghd  lg_vddc en_n vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8
xlgp    vdd lg_vddc 0 lg_nbias lg_vgn lg_vgp trim0 trim1 trim2 lg_ina lg_xa lg_inb lg_xb lg_ret llapso_pair_loop
xlgpc   vdd lg_vddc 0 lg_nbias lg_vgn lg_vgp trim0 trim1 trim2 lg_ret lg_xac lg_inbc lg_xbc lg_ina llapso_pair_loop
vlgac   lg_src 0 dc 0 ac 1
clgac   lg_src lg_ina 1

* clamps and dummies on every stage input, kick switches, dummies and
* buffer on every stage output
xmlgkia lg_ina  vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmlgdia lg_ina  0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xmlgkib lg_inb  0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xmlgdib lg_inb  vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmlgkir lg_ret  vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmlgdir lg_ret  0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xmlgkic lg_inbc 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xmlgdic lg_inbc vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmlgka  lg_xa en_n 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmlgda  lg_xa vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmlgkb  lg_xb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmlgdb  lg_xb 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xlgbuf  vdd 0 en cal_en lg_xa lg_xb lg_lop lg_lon lg_calclk llapso_buffer
xlgmix  lg_lop lg_lon 0 mixer_load
xmlgkac lg_xac en_n 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmlgdac lg_xac vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmlgkbc lg_xbc en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmlgdbc lg_xbc 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xlgbufc vdd 0 en cal_en lg_xac lg_xbc lg_lopc lg_lonc lg_calclkc llapso_buffer
xlgmixc lg_lopc lg_lonc 0 mixer_load

.options method=gear reltol=1e-4
.control
foreach vcnt 0.3 0.9
  alter vvcnt dc=$vcnt
  alter vcode dc=0
  op

  * starving NMOS of stages A and B
  let headroom_a = v(lg_xa) - @n.xlgp.xsta.xmn.nsg13_lv_nmos[vdss]
  let headroom_b = v(lg_xb) - @n.xlgp.xstb.xmn.nsg13_lv_nmos[vdss]

  * gain stages
  let r_a = 1 / (@n.xlgp.xsta.xrn.nsg13_lv_nmos[gds] + @n.xlgp.xsta.xrp.nsg13_lv_pmos[gds])
  let r_b = 1 / (@n.xlgp.xstb.xrn.nsg13_lv_nmos[gds] + @n.xlgp.xstb.xrp.nsg13_lv_pmos[gds])
  let gm_a = @n.xlgp.xsta.xmn.nsg13_lv_nmos[gm] + @n.xlgp.xsta.xmp.nsg13_lv_pmos[gm]
  let gm_b = @n.xlgp.xstb.xmn.nsg13_lv_nmos[gm] + @n.xlgp.xstb.xmp.nsg13_lv_pmos[gm]
  let gmr_a = gm_a * r_a
  let gmr_b = gm_b * r_b
  let r_tg_kohm = r_a / 1000
  let stage_ua = @n.xlgp.xsta.xmn.nsg13_lv_nmos[ids] * 1e6
  let bias_ua = @n.xlgbias.xmd.nsg13_lv_nmos[ids] * 1e6
  let trip_v = v(lg_xa)
  let nbias_v = v(lg_nbias)
  let vgn_v = v(lg_vgn)
  let vgp_v = v(lg_vgp)
  if $vcnt = 0.3
    set bias_low = "$&bias_ua"
    echo "headroom_v03 = $&headroom_a"
    echo "headroom_b_v03 = $&headroom_b"
    echo "gmr_v03 = $&gmr_a"
    echo "gmr_b_v03 = $&gmr_b"
    echo "r_tg_kohm_v03 = $&r_tg_kohm"
    echo "stage_ua_v03 = $&stage_ua"
    echo "trip_v03 = $&trip_v"
    echo "nbias_v03 = $&nbias_v"
    echo "vgn_v03 = $&vgn_v"
    echo "vgp_v03 = $&vgp_v"
  else
    let bias_ratio = bias_ua / $bias_low
    echo "headroom_v09 = $&headroom_a"
    echo "headroom_b_v09 = $&headroom_b"
    echo "gmr_v09 = $&gmr_a"
    echo "gmr_b_v09 = $&gmr_b"
    echo "r_tg_kohm_v09 = $&r_tg_kohm"
    echo "stage_ua_v09 = $&stage_ua"
    echo "trip_v09 = $&trip_v"
    echo "nbias_v09 = $&nbias_v"
    echo "vgn_v09 = $&vgn_v"
    echo "vgp_v09 = $&vgp_v"
    echo "bias_ratio = $&bias_ratio"
  end

  * broken loop at codes 0 and 7
  * plots in the order code 0, code 7 at each Vcnt
  foreach bit 0 1
    alter vcode dc=$bit
    ac dec 40 100meg 10g
    write stage_op.raw v(lg_ret) v(lg_ina)
    set appendwrite

    * trim bit 0 switch of stage A, on at code 7
    if $bit = 1
      let r_sw0 = 1e-3 / (@n.xlgp.xsta.xtrim.xs0n.nsg13_lv_nmos[gds] + @n.xlgp.xsta.xtrim.xs0p.nsg13_lv_pmos[gds])
      if $vcnt = 0.3
        echo "r_sw0_kohm_v03 = $&r_sw0"
      else
        echo "r_sw0_kohm_v09 = $&r_sw0"
      end
    end
  end
end
.endc
.end
