* ============================================================================
* bias.spice      Beta-multiplier bias for the DCO head source
* ============================================================================

.subckt bias en vbp vdda vss

* ----------------------------------------------------------------------------
* Reference pair
* ----------------------------------------------------------------------------

* vbp copies the gate of xmp_ref, a diode-connected sg13_lv_pmos unit of
* w=2u l=0.5u ng=1 with its source at vdda, carrying 25 uA at tt. The DCO
* head is a whole number of these units and carries that multiple of the
* unit current. The current roughly follows 1/(mobility R^2) and spans about
* 17 uA (ss, -40 C) to 37 uA (ff, 125 C).
xmp_ref   vg     vg     vdda   vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ head unit, 12.5 uA/um, gm/ID 5 for low mirror error
xmp_mir   vn     vg     vdda   vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same unit, 1:1 copy into xmn_dio
xmn_dio   vn     vn     vss    vss  sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 12.5 uA/um, gm/ID 7, long for low lambda
xmn_deg   vg     vn     vr     vss  sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ four units of xmn_dio, ratio K = 4
xr_set    vr     vss    vss  rppd w=1u l=20.8u $ about 5.4 kohm, trimmed for 25 uA at tt

* ----------------------------------------------------------------------------
* Output filter
* ----------------------------------------------------------------------------

* The flicker noise of the reference pair reaches every head unit in full,
* so vbp is filtered at about 200 kHz with 2 pF of head gate. The bypass
* shorts the resistor until the timer runs out, to keep settling under 1 us.
xr_filt   vg     vbp    vss  rppd w=0.5u l=520u $ about 270 kohm, no DC current
xc_filt   vbp    vdda   cap_cmim w=25.8u l=25.8u $ 1 pF, to vdda so vbp follows the supply
xmn_byp   vg     fast   vbp    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ bypass, conducts at the running level of vg
xmp_byp   vg     done   vbp    vdda sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ bypass, conducts while vbp starts near vdda

* Timer
xmp_tmr   tmr    vg     vdda   vdda sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1/16 of the unit in w/l, about 2 uA into xc_tmr
xc_tmr    tmr    vss    cap_cmim w=25.8u l=25.8u $ 1 pF, bypass opens about 0.45 us after en at tt
xmn_trst  tmr    enb    vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ discharges the timer while disabled
xmp_tinv  fast   tmr    vdda   vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ threshold near half supply
xmn_tinv  fast   tmr    vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half of the PMOS
xmp_tbuf  done   fast   vdda   vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ gate of the PMOS bypass
xmn_tbuf  done   fast   vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half of the PMOS

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

xmp_en    enb    en     vdda   vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives three small gates
xmn_en    enb    en     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half of the PMOS
xmp_off   vg     en     vdda   vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ lifts vg, and vbp through the bypass, to vdda
xmn_off   vn     enb    vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ discharges vn only, minimum

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

xmp_st    st     enb    vdda   vdda sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ about 0.4 uA, the only standing start-up current
xmn_sts   st     vn     vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds st under 20 mV once running, also at ss and -40 C
xmn_sto   st     enb    vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ discharges st while disabled
xmn_kick  vg     st     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 0.2 mA, pulls vg down from the zero-current state

* Wires inside the cell, 0.2 fF/um
cw_vg     vg     vss    4f     $ 20 um, reference pair and switches
cw_vn     vn     vss    2f     $ 10 um
cw_vbp    vbp    vss    6f     $ 30 um, filter to cell edge

.ends bias
