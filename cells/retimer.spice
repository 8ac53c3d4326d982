* ============================================================================
* retimer.spice      Three-flop retimer of the reference on ckv
* ============================================================================

* ----------------------------------------------------------------------------
* Static flop, transmission-gate master and slave
* ----------------------------------------------------------------------------

.subckt retimer_flop d q ck ckb vdd vss
* Master, open while ck is low
xmn_tm    d      ckb    m      vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ pass gate
xmp_tm    d      ck     m      vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to the NMOS, full swing both ways
xmp_im    mb     m      vdd    vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ loop gm against the slave load sets tau
xmn_im    mb     m      vss    vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 2/3 of the PMOS, equal edges
xmp_km    pkm    mb     vdd    vdd  sg13_lv_pmos w=0.9u  l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ strong keeper closes the regenerative loop
xmp_kmc   m      ckb    pkm    vdd  sg13_lv_pmos w=0.9u  l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ series pair, as xmp_km
xmn_kmc   m      ck     nkm    vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2/3 of the PMOS, equal edges
xmn_km    nkm    mb     vss    vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2/3 of the PMOS, equal edges

* Slave, open while ck is high
xmn_ts    mb     ck     sl     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ pass gate
xmp_ts    mb     ckb    sl     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to the NMOS, full swing both ways
xmp_is    q      sl     vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives the next flop or the output driver
xmn_is    q      sl     vss    vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 2/3 of the PMOS, equal edges
xmp_ks    pks    q      vdd    vdd  sg13_lv_pmos w=0.2u  l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ keeper, weak
xmp_ksc   sl     ck     pks    vdd  sg13_lv_pmos w=0.2u  l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ series pair, as xmp_ks
xmn_ksc   sl     ckb    nks    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width, weak
xmn_ks    nks    q      vss    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width, weak
.ends retimer_flop

* ----------------------------------------------------------------------------
* Retimer
* ----------------------------------------------------------------------------

.subckt retimer fref ckv ckr vdd vss

* Reference input
* The inverter keeps the master's kickback off fref, which also times the TDC.
xmp_in    frefb  fref   vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ small load on the shared reference
xmn_in    frefb  fref   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2/3 of the PMOS, equal edges

* Clock phases
* One stage to each phase keeps the sync flop's regeneration early in the period.
xmp_ck1   ckvb   ckv    vdd    vdd  sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u $ twelve clock gates and the next inverter
xmn_ck1   ckvb   ckv    vss    vss  sg13_lv_nmos w=0.9u  l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ 2/3 of the PMOS, equal edges
xmp_ck2   ckvd   ckvb   vdd    vdd  sg13_lv_pmos w=1.1u  l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u $ twelve clock gates
xmn_ck2   ckvd   ckvb   vss    vss  sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ 2/3 of the PMOS, equal edges

* Flops on consecutive falling edges
* xsync and xhold each get a whole period to resolve, so xhold is the same
* flop as xsync: a late xsync output lands on its master, whose loop sets the
* second stage's time constant. xlast drives the output stage only.
xsync     frefb  sync   ckvb ckvd vdd vss retimer_flop   $ samples the reference
xhold     sync   held   ckvb ckvd vdd vss retimer_flop   $ same as xsync, resolves its late outputs
xlast     held   ckrb   ckvb ckvd vdd vss retimer_flop   $ same slave load as before on the driver
cw_sync   sync   vss 1f      $ 5 um between the flops
cw_held   held   vss 1f      $ 5 um between the flops

* Output driver
xmp_drv   ckr    ckrb   vdd    vdd  sg13_lv_pmos w=3.6u  l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u $ 55 fF of register, logic and wire
xmn_drv   ckr    ckrb   vss    vss  sg13_lv_nmos w=2.4u  l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ 2/3 of the PMOS, equal edges

.ends retimer
