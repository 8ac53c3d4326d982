* ============================================================================
* counter.spice      Five-bit TSPC counter with wrap count and sample register
* ============================================================================

* ----------------------------------------------------------------------------
* TSPC flop, rising edge, q buffered and qb dynamic
* ----------------------------------------------------------------------------

.subckt counter_tspc d q qb ck vdd vss
* Input stage, transparent while ck is low
xmp_d     px     d      vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ series pair charges x within a half period
xmp_c1    x      ck     px     vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ series pair, as xmp_d
xmn_d     x      d      vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lone pull-down, small input load

* Precharge stage
xmp_c2    y      ck     vdd    vdd  sg13_lv_pmos w=0.4u  l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ precharges y within the low phase
xmn_x     y      x      ny     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ fast y discharge keeps the qb glitch short
xmn_c2    ny     ck     vss    vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ series pair, as xmn_x

* Output stage, qb floats while ck is low
xmp_y     qb     y      vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ charges qb and one inverter gate
xmn_c3    qb     ck     nqb    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weaker than the y discharge, limits the glitch
xmn_y     nqb    y      vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, as xmn_c3

* Static copy of the state
xmp_q     q      qb     vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fan-out up to seven gates
xmn_q     q      qb     vss    vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 2/3 of the PMOS, equal edges
.ends counter_tspc

* ----------------------------------------------------------------------------
* Static flop, rising edge, transmission-gate master and slave
* ----------------------------------------------------------------------------

.subckt counter_sample d q ck ckb vdd vss
* Master, open while ck is low
xmn_tm    d      ckb    m      vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ pass gate, small load on the count
xmp_tm    d      ck     m      vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to the NMOS, full swing both ways
xmp_im    mb     m      vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ drives the slave pass gate
xmn_im    mb     m      vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2/3 of the PMOS, equal edges
xmp_km    pkm    mb     vdd    vdd  sg13_lv_pmos w=0.2u  l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ keeper, weak so the pass gate overrides it
xmp_kmc   m      ckb    pkm    vdd  sg13_lv_pmos w=0.2u  l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ series pair, as xmp_km
xmn_kmc   m      ck     nkm    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width, weak
xmn_km    nkm    mb     vss    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width, weak

* Slave, open while ck is high
xmn_ts    mb     ck     sl     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ pass gate
xmp_ts    mb     ckb    sl     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to the NMOS, full swing both ways
xmp_is    q      sl     vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives 5 fF bridge and wire
xmn_is    q      sl     vss    vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 2/3 of the PMOS, equal edges
xmp_ks    pks    q      vdd    vdd  sg13_lv_pmos w=0.2u  l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ keeper, weak
xmp_ksc   sl     ck     pks    vdd  sg13_lv_pmos w=0.2u  l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ series pair, as xmp_ks
xmn_ksc   sl     ckb    nks    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width, weak
xmn_ks    nks    q      vss    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width, weak
.ends counter_sample

* ----------------------------------------------------------------------------
* Counter
* ----------------------------------------------------------------------------

.subckt counter ckv ckr cnt4 cnt3 cnt2 cnt1 cnt0 wrap1 wrap0 vdd vss

* Count clock buffer
xmp_ck1   ckvb   ckv    vdd    vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ light load on the DCO tap
xmn_ck1   ckvb   ckv    vss    vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 2/3 of the PMOS, equal edges
xmp_ck2   ck     ckvb   vdd    vdd  sg13_lv_pmos w=7.2u  l=0.13u ng=1 as=2.448p ad=2.448p ps=15.08u pd=15.08u $ edges under 100 ps slow into 40 clock gates
xmn_ck2   ck     ckvb   vss    vss  sg13_lv_nmos w=4.8u  l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ 2/3 of the PMOS, equal edges
cw_ck     ck     vss 7f      $ 33 um clock spine along ten flops

* Count flops
* Bit 0 toggles from its own qb, which floats while ck is low, so nothing but gates may load qb.
xbit0     qb0 q0 qb0 ck vdd vss counter_tspc
xbit1     d1  q1 qb1 ck vdd vss counter_tspc
xbit2     d2  q2 qb2 ck vdd vss counter_tspc
xbit3     d3  q3 qb3 ck vdd vss counter_tspc
xbit4     d4  q4 qb4 ck vdd vss counter_tspc

* Bit 1, xor as AOI21 with a NOR
xmp_n1a   pn1    q1     vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ logic unit
xmp_n1b   nor1   q0     pn1    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ series pair, as xmp_n1a
xmn_n1a   nor1   q1     vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic unit, meets 1.2 GHz slow
xmn_n1b   nor1   q0     vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic unit
xmp_a1a   pa1    q1     vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel pair, logic unit
xmp_a1b   pa1    q0     vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel pair, logic unit
xmp_a1c   d1     nor1   pa1    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ logic unit
xmn_a1a   d1     q1     na1    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, logic unit
xmn_a1b   na1    q0     vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, logic unit
xmn_a1c   d1     nor1   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic unit

* Bit 2, xnor of q2 with the carry
xmp_c2a   cb2    q0     vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel, logic unit
xmp_c2b   cb2    q1     vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel, logic unit
xmn_c2a   cb2    q0     nc2a   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, logic unit
xmn_c2b   nc2a   q1     vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, logic unit
xmp_t2a   t2     q2     vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ logic unit
xmp_t2b   t2     cb2    vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ logic unit
xmn_t2a   t2     q2     nt2    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, logic unit
xmn_t2b   nt2    cb2    vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, logic unit
xmp_o2a   po2    q2     vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ series pair, logic unit
xmp_o2b   d2     cb2    po2    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ series pair, logic unit
xmp_o2c   d2     t2     vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ logic unit
xmn_o2a   d2     q2     no2    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parallel pair, logic unit
xmn_o2b   d2     cb2    no2    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parallel pair, logic unit
xmn_o2c   no2    t2     vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic unit

* Bit 3, xnor of q3 with the carry
xmp_c3a   cb3    q0     vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel, logic unit
xmp_c3b   cb3    q1     vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel, logic unit
xmp_c3c   cb3    q2     vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel, logic unit
xmn_c3a   cb3    q0     nc3a   vss  sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ stack of 3, widened
xmn_c3b   nc3a   q1     nc3b   vss  sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ stack of 3, widened
xmn_c3c   nc3b   q2     vss    vss  sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ stack of 3, widened
xmp_t3a   t3     q3     vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ logic unit
xmp_t3b   t3     cb3    vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ logic unit
xmn_t3a   t3     q3     nt3    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, logic unit
xmn_t3b   nt3    cb3    vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, logic unit
xmp_o3a   po3    q3     vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ series pair, logic unit
xmp_o3b   d3     cb3    po3    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ series pair, logic unit
xmp_o3c   d3     t3     vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ logic unit
xmn_o3a   d3     q3     no3    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parallel pair, logic unit
xmn_o3b   d3     cb3    no3    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parallel pair, logic unit
xmn_o3c   no3    t3     vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic unit

* Bit 4, xnor of q4 with the carry
xmp_c4a   cb4    q0     vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel, logic unit
xmp_c4b   cb4    q1     vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel, logic unit
xmp_c4c   cb4    q2     vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel, logic unit
xmp_c4d   cb4    q3     vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel, logic unit
xmn_c4a   cb4    q0     nc4a   vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stack of 4, widened
xmn_c4b   nc4a   q1     nc4b   vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stack of 4, widened
xmn_c4c   nc4b   q2     nc4c   vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stack of 4, widened
xmn_c4d   nc4c   q3     vss    vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stack of 4, widened
xmp_t4a   t4     q4     vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ logic unit
xmp_t4b   t4     cb4    vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ logic unit
xmn_t4a   t4     q4     nt4    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, logic unit
xmn_t4b   nt4    cb4    vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, logic unit
xmp_o4a   po4    q4     vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ series pair, logic unit
xmp_o4b   d4     cb4    po4    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ series pair, logic unit
xmp_o4c   d4     t4     vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ logic unit
xmn_o4a   d4     q4     no4    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parallel pair, logic unit
xmn_o4b   d4     cb4    no4    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parallel pair, logic unit
xmn_o4c   no4    t4     vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic unit

* Wrap count
* A restart within the half period between a ckr rise and the next ckv edge
* missed that edge at 1.2 GHz, so the count restarts one edge later from
* flops, and loads the carry of the edge it skipped as well as its own.
xmp_q4i   q4b    q4     vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ logic unit
xmn_q4i   q4b    q4     vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic unit
xmp_cya   pcy    cb4    vdd    vdd  sg13_lv_pmos w=0.9u  l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ series pair, doubled for the NOR
xmp_cyb   carry  q4b    pcy    vdd  sg13_lv_pmos w=0.9u  l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ series pair, as xmp_cya
xmn_cya   carry  cb4    vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic unit
xmn_cyb   carry  q4b    vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic unit
xmp_cyi   carryb carry  vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ logic unit
xmn_cyi   carryb carry  vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic unit
xcarried  carry  cd     cdb    ck vdd vss counter_tspc

* Restart, one ckv edge after the first edge that sees ckr high
xrise1    ckrd   rq1    rq1b   ck vdd vss counter_tspc
xrise2    rq1    rq2    rq2b   ck vdd vss counter_tspc
xmp_rsa   hold   rq1    vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel pair, logic unit
xmp_rsb   hold   rq2b   vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel pair, logic unit
xmn_rsa   hold   rq1    nrs    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, logic unit
xmn_rsb   nrs    rq2b   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, logic unit
xmp_rsi   clr    hold   vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ logic unit
xmn_rsi   clr    hold   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic unit

* Wrap flops
xwrap1    dw1    w1     w1b    ck vdd vss counter_tspc
xwrap0    dw0    w0     w0b    ck vdd vss counter_tspc

* Wrap bit 1, set by a carry at count 1, cleared on restart
xmp_x1a   px1    w0     vdd    vdd  sg13_lv_pmos w=0.9u  l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ series, doubled for the AOI
xmp_x1b   px1    carry  vdd    vdd  sg13_lv_pmos w=0.9u  l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ series, doubled for the AOI
xmp_x1c   x1     w1     px1    vdd  sg13_lv_pmos w=0.9u  l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ series, doubled for the AOI
xmn_x1a   x1     w0     nx1    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, logic unit
xmn_x1b   nx1    carry  vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, logic unit
xmn_x1c   x1     w1     vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic unit
xmp_d1a   pd1    clr    vdd    vdd  sg13_lv_pmos w=0.9u  l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ series pair, doubled for the NOR
xmp_d1b   dw1    x1     pd1    vdd  sg13_lv_pmos w=0.9u  l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ series pair, as xmp_d1a
xmn_d1a   dw1    clr    vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic unit
xmn_d1b   dw1    x1     vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic unit

* Wrap bit 0, either carry on restart, else toggled by a carry below 3
xmp_a0a   ha0    hold   vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel pair, logic unit
xmp_a0b   ha0    w0     vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel pair, logic unit
xmn_a0a   ha0    hold   na0    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, logic unit
xmn_a0b   na0    w0     vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, logic unit
xmp_a0i   keep0  ha0    vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ logic unit
xmn_a0i   keep0  ha0    vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic unit
xmp_b0a   step0  keep0  vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel pair, logic unit
xmp_b0b   step0  w1b    vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel pair, logic unit
xmn_b0a   step0  keep0  nb0    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, logic unit
xmn_b0b   nb0    w1b    vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, logic unit
xmp_m0a   pm0a   carry  vdd    vdd  sg13_lv_pmos w=0.9u  l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ AOI22, doubled for the series pairs
xmp_m0b   pm0a   step0  vdd    vdd  sg13_lv_pmos w=0.9u  l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ AOI22, as xmp_m0a
xmp_m0c   dw0b   carryb pm0a   vdd  sg13_lv_pmos w=0.9u  l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ AOI22, as xmp_m0a
xmp_m0d   dw0b   keep0  pm0a   vdd  sg13_lv_pmos w=0.9u  l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ AOI22, as xmp_m0a
xmn_m0a   dw0b   carry  nm0a   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, logic unit
xmn_m0b   nm0a   step0  vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, logic unit
xmn_m0c   dw0b   carryb nm0c   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, logic unit
xmn_m0d   nm0c   keep0  vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, logic unit
xmp_l0a   lcd    clr    vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel pair, logic unit
xmp_l0b   lcd    cd     vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel pair, logic unit
xmn_l0a   lcd    clr    nl0    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, logic unit
xmn_l0b   nl0    cd     vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, logic unit
xmp_o0a   dw0    dw0b   vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel pair, logic unit
xmp_o0b   dw0    lcd    vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel pair, logic unit
xmn_o0a   dw0    dw0b   no0    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, logic unit
xmn_o0b   no0    lcd    vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series pair, logic unit

* Sample clock, both phases local
xmp_r1    ckrb   ckr    vdd    vdd  sg13_lv_pmos w=1.05u l=0.13u ng=1 as=0.357p ad=0.357p ps=2.78u pd=2.78u $ 28 pass and keeper gates a phase, seven flops
xmn_r1    ckrb   ckr    vss    vss  sg13_lv_nmos w=0.7u  l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ 2/3 of the PMOS, equal edges
xmp_r2    ckrd   ckrb   vdd    vdd  sg13_lv_pmos w=1.05u l=0.13u ng=1 as=0.357p ad=0.357p ps=2.78u pd=2.78u $ 28 pass and keeper gates a phase, seven flops
xmn_r2    ckrd   ckrb   vss    vss  sg13_lv_nmos w=0.7u  l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ 2/3 of the PMOS, equal edges

* Sample register
xsample4  q4 cnt4 ckrd ckrb vdd vss counter_sample
xsample3  q3 cnt3 ckrd ckrb vdd vss counter_sample
xsample2  q2 cnt2 ckrd ckrb vdd vss counter_sample
xsample1  q1 cnt1 ckrd ckrb vdd vss counter_sample
xsample0  q0 cnt0 ckrd ckrb vdd vss counter_sample
xsamplew1 w1 wrap1 ckrd ckrb vdd vss counter_sample
xsamplew0 w0 wrap0 ckrd ckrb vdd vss counter_sample

.ends counter
