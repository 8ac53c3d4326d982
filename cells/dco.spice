* ============================================================================
* dco.spice      Three-stage ring DCO with band and fine banks
* ============================================================================

.subckt dco vbp band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ckv_tdc ckv_cnt ckv_out vdda vss

* ----------------------------------------------------------------------------
* Head source and ring supply
* ----------------------------------------------------------------------------

xhead      vring    vbp    vdda   vdda   sg13_lv_pmos w=200u    l=0.5u   ng=100 as=38.6p   ad=38p     ps=242.6u   pd=238u  $ 100 bias units, in triode: 113 mV across it near 960 MHz against a Vdsat of 395 mV (slow)
xdecap     vring    vss    cap_cmim w=45u l=45u  $ 3.0 pF holds the ring supply between edges

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------

xrn0       n1       n0     vss    vss    sg13_lv_nmos w=16.8u   l=0.26u  ng=8   as=3.822p  ad=3.192p  ps=24.64u   pd=19.84u  $ twice minimum length for lower flicker noise
xrp0       n1       n0     vring  vring  sg13_lv_pmos w=33.6u   l=0.26u  ng=16  as=7.014p  ad=6.384p  ps=44.48u   pd=39.68u  $ twice the NMOS width for balanced edges
xrn1       n2       n1     vss    vss    sg13_lv_nmos w=16.8u   l=0.26u  ng=8   as=3.822p  ad=3.192p  ps=24.64u   pd=19.84u
xrp1       n2       n1     vring  vring  sg13_lv_pmos w=33.6u   l=0.26u  ng=16  as=7.014p  ad=6.384p  ps=44.48u   pd=39.68u
xrn2       n0       n2     vss    vss    sg13_lv_nmos w=16.8u   l=0.26u  ng=8   as=3.822p  ad=3.192p  ps=24.64u   pd=19.84u
xrp2       n0       n2     vring  vring  sg13_lv_pmos w=33.6u   l=0.26u  ng=16  as=7.014p  ad=6.384p  ps=44.48u   pd=39.68u

* ----------------------------------------------------------------------------
* Band bank
* ----------------------------------------------------------------------------

* Bank drivers
xbn0       bon0     band0  vss    vss    sg13_lv_nmos w=1u      l=0.13u  ng=1   as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u  $ static, only sets the switch gates
xbp0       bon0     band0  vdda   vdda   sg13_lv_pmos w=2u      l=0.13u  ng=1   as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u
xbn1       bon1     band1  vss    vss    sg13_lv_nmos w=1u      l=0.13u  ng=1   as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u
xbp1       bon1     band1  vdda   vdda   sg13_lv_pmos w=2u      l=0.13u  ng=1   as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u
xbn2       bon2     band2  vss    vss    sg13_lv_nmos w=1u      l=0.13u  ng=1   as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u
xbp2       bon2     band2  vdda   vdda   sg13_lv_pmos w=2u      l=0.13u  ng=1   as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u
xbn3       bon3     band3  vss    vss    sg13_lv_nmos w=1u      l=0.13u  ng=1   as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u
xbp3       bon3     band3  vdda   vdda   sg13_lv_pmos w=2u      l=0.13u  ng=1   as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u
xbn4       bon4     band4  vss    vss    sg13_lv_nmos w=1u      l=0.13u  ng=1   as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u
xbp4       bon4     band4  vdda   vdda   sg13_lv_pmos w=2u      l=0.13u  ng=1   as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u

* Band bit 0, 1 unit a node
xcb0_0     n0       bb0_0  cap_cmim w=3.6u l=3.4u m=1  $ 19 fF a unit, short enough that the extracted bands overlap by 25 % at slow
xcb0_1     n1       bb0_1  cap_cmim w=3.6u l=3.4u m=1
xcb0_2     n2       bb0_2  cap_cmim w=3.6u l=3.4u m=1
xsw0_0     bb0_0    bon0   vss    vss    sg13_lv_nmos w=1u      l=0.13u  ng=1   as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u  $ width follows the unit count, RC near 40 ps
xsw0_1     bb0_1    bon0   vss    vss    sg13_lv_nmos w=1u      l=0.13u  ng=1   as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u
xsw0_2     bb0_2    bon0   vss    vss    sg13_lv_nmos w=1u      l=0.13u  ng=1   as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u

* Band bit 1, 2 units a node
xcb1_0     n0       bb1_0  cap_cmim w=3.6u l=3.4u m=2  $ 38 fF
xcb1_1     n1       bb1_1  cap_cmim w=3.6u l=3.4u m=2
xcb1_2     n2       bb1_2  cap_cmim w=3.6u l=3.4u m=2
xsw1_0     bb1_0    bon1   vss    vss    sg13_lv_nmos w=2u      l=0.13u  ng=1   as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u
xsw1_1     bb1_1    bon1   vss    vss    sg13_lv_nmos w=2u      l=0.13u  ng=1   as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u
xsw1_2     bb1_2    bon1   vss    vss    sg13_lv_nmos w=2u      l=0.13u  ng=1   as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u

* Band bit 2, 4 units a node
xcb2_0     n0       bb2_0  cap_cmim w=3.6u l=3.4u m=4  $ 76 fF
xcb2_1     n1       bb2_1  cap_cmim w=3.6u l=3.4u m=4
xcb2_2     n2       bb2_2  cap_cmim w=3.6u l=3.4u m=4
xsw2_0     bb2_0    bon2   vss    vss    sg13_lv_nmos w=4u      l=0.13u  ng=2   as=1.36p   ad=0.76p   ps=9.36u    pd=4.76u
xsw2_1     bb2_1    bon2   vss    vss    sg13_lv_nmos w=4u      l=0.13u  ng=2   as=1.36p   ad=0.76p   ps=9.36u    pd=4.76u
xsw2_2     bb2_2    bon2   vss    vss    sg13_lv_nmos w=4u      l=0.13u  ng=2   as=1.36p   ad=0.76p   ps=9.36u    pd=4.76u

* Band bit 3, 8 units a node
xcb3_0     n0       bb3_0  cap_cmim w=3.6u l=3.4u m=8  $ 152 fF
xcb3_1     n1       bb3_1  cap_cmim w=3.6u l=3.4u m=8
xcb3_2     n2       bb3_2  cap_cmim w=3.6u l=3.4u m=8
xsw3_0     bb3_0    bon3   vss    vss    sg13_lv_nmos w=8u      l=0.13u  ng=4   as=2.12p   ad=1.52p   ps=14.12u   pd=9.52u
xsw3_1     bb3_1    bon3   vss    vss    sg13_lv_nmos w=8u      l=0.13u  ng=4   as=2.12p   ad=1.52p   ps=14.12u   pd=9.52u
xsw3_2     bb3_2    bon3   vss    vss    sg13_lv_nmos w=8u      l=0.13u  ng=4   as=2.12p   ad=1.52p   ps=14.12u   pd=9.52u

* Band bit 4, 16 units a node
xcb4_0     n0       bb4_0  cap_cmim w=3.6u l=3.4u m=16  $ 304 fF
xcb4_1     n1       bb4_1  cap_cmim w=3.6u l=3.4u m=16
xcb4_2     n2       bb4_2  cap_cmim w=3.6u l=3.4u m=16
xsw4_0     bb4_0    bon4   vss    vss    sg13_lv_nmos w=16u     l=0.13u  ng=8   as=3.64p   ad=3.04p   ps=23.64u   pd=19.04u
xsw4_1     bb4_1    bon4   vss    vss    sg13_lv_nmos w=16u     l=0.13u  ng=8   as=3.64p   ad=3.04p   ps=23.64u   pd=19.04u
xsw4_2     bb4_2    bon4   vss    vss    sg13_lv_nmos w=16u     l=0.13u  ng=8   as=3.64p   ad=3.04p   ps=23.64u   pd=19.04u

* ----------------------------------------------------------------------------
* Fine bank
* ----------------------------------------------------------------------------

* Every bit is one varactor, gate on n1 and source and drain on its own node.
* All bits sit on one node because the nodes differ slightly in weight, and
* an MSB on another node made the bank non-monotonic at code 128.
xfv7       fs7      n1     fs7    vss    sg13_lv_nmos w=60.8u   l=0.26u  ng=32  as=12.122p ad=11.552p ps=77.36u   pd=72.96u
xfv6       fs6      n1     fs6    vss    sg13_lv_nmos w=30.4u   l=0.26u  ng=16  as=6.346p  ad=5.776p  ps=40.88u   pd=36.48u
xfv5       fs5      n1     fs5    vss    sg13_lv_nmos w=15.2u   l=0.26u  ng=8   as=3.458p  ad=2.888p  ps=22.64u   pd=18.24u
xfv4       fs4      n1     fs4    vss    sg13_lv_nmos w=7.6u    l=0.26u  ng=4   as=2.014p  ad=1.444p  ps=13.52u   pd=9.12u
xfv3       fs3      n1     fs3    vss    sg13_lv_nmos w=3.8u    l=0.26u  ng=2   as=1.292p  ad=0.722p  ps=8.96u    pd=4.56u
xfv2       fs2      n1     fs2    vss    sg13_lv_nmos w=1.9u    l=0.26u  ng=1   as=0.646p  ad=0.646p  ps=4.48u    pd=4.48u
xfv1       fs1      n1     fs1    vss    sg13_lv_nmos w=0.95u   l=0.26u  ng=1   as=0.323p  ad=0.323p  ps=2.58u    pd=2.58u
xfv0       fs0      n1     fs0    vss    sg13_lv_nmos w=0.475u  l=0.26u  ng=1   as=0.162p  ad=0.162p  ps=1.63u    pd=1.63u  $ LSB, 0.276 MHz a step near 900 MHz (tt), under the 0.28 MHz limit

* Pin buffers
* Every pin sees the same input stage, so the logic's drivers switch all bits
* together whatever their strength. The stage drives 128 units on the MSB.
xfan7      fa7      fine7  vss    vss    sg13_lv_nmos w=4u      l=0.13u  ng=2   as=1.36p   ad=0.76p   ps=9.36u    pd=4.76u  $ same load on every pin
xfap7      fa7      fine7  vdda   vdda   sg13_lv_pmos w=8u      l=0.13u  ng=4   as=2.12p   ad=1.52p   ps=14.12u   pd=9.52u
xfan6      fa6      fine6  vss    vss    sg13_lv_nmos w=4u      l=0.13u  ng=2   as=1.36p   ad=0.76p   ps=9.36u    pd=4.76u
xfap6      fa6      fine6  vdda   vdda   sg13_lv_pmos w=8u      l=0.13u  ng=4   as=2.12p   ad=1.52p   ps=14.12u   pd=9.52u
xfan5      fa5      fine5  vss    vss    sg13_lv_nmos w=4u      l=0.13u  ng=2   as=1.36p   ad=0.76p   ps=9.36u    pd=4.76u
xfap5      fa5      fine5  vdda   vdda   sg13_lv_pmos w=8u      l=0.13u  ng=4   as=2.12p   ad=1.52p   ps=14.12u   pd=9.52u
xfan4      fa4      fine4  vss    vss    sg13_lv_nmos w=4u      l=0.13u  ng=2   as=1.36p   ad=0.76p   ps=9.36u    pd=4.76u
xfap4      fa4      fine4  vdda   vdda   sg13_lv_pmos w=8u      l=0.13u  ng=4   as=2.12p   ad=1.52p   ps=14.12u   pd=9.52u
xfan3      fa3      fine3  vss    vss    sg13_lv_nmos w=4u      l=0.13u  ng=2   as=1.36p   ad=0.76p   ps=9.36u    pd=4.76u
xfap3      fa3      fine3  vdda   vdda   sg13_lv_pmos w=8u      l=0.13u  ng=4   as=2.12p   ad=1.52p   ps=14.12u   pd=9.52u
xfan2      fa2      fine2  vss    vss    sg13_lv_nmos w=4u      l=0.13u  ng=2   as=1.36p   ad=0.76p   ps=9.36u    pd=4.76u
xfap2      fa2      fine2  vdda   vdda   sg13_lv_pmos w=8u      l=0.13u  ng=4   as=2.12p   ad=1.52p   ps=14.12u   pd=9.52u
xfan1      fa1      fine1  vss    vss    sg13_lv_nmos w=4u      l=0.13u  ng=2   as=1.36p   ad=0.76p   ps=9.36u    pd=4.76u
xfap1      fa1      fine1  vdda   vdda   sg13_lv_pmos w=8u      l=0.13u  ng=4   as=2.12p   ad=1.52p   ps=14.12u   pd=9.52u
xfan0      fa0      fine0  vss    vss    sg13_lv_nmos w=4u      l=0.13u  ng=2   as=1.36p   ad=0.76p   ps=9.36u    pd=4.76u
xfap0      fa0      fine0  vdda   vdda   sg13_lv_pmos w=8u      l=0.13u  ng=4   as=2.12p   ad=1.52p   ps=14.12u   pd=9.52u

* Varactor drivers and decoupling
* Each bit node is driven and decoupled by copies of one unit, as many as
* the bit's weight, so every node follows the same waveform after a code
* change and the capacitance moves smoothly at a carry. The unit's MIM also
* takes the varactor's channel charge each cycle, so a large bit does not
* bounce its driver.
xfsn7      fs7      fa7    vss    vss    sg13_lv_nmos w=0.15u   l=0.13u  ng=1   as=0.051p  ad=0.051p  ps=0.98u    pd=0.98u  m=128  $ unit RC with its MIM near 0.4 ns, slow corner
xfsp7      fs7      fa7    vdda   vdda   sg13_lv_pmos w=0.4u    l=0.13u  ng=1   as=0.136p  ad=0.136p  ps=1.48u    pd=1.48u  m=128  $ rise matches the fall within 5 %, tt and slow
xfsn6      fs6      fa6    vss    vss    sg13_lv_nmos w=0.15u   l=0.13u  ng=1   as=0.051p  ad=0.051p  ps=0.98u    pd=0.98u  m=64
xfsp6      fs6      fa6    vdda   vdda   sg13_lv_pmos w=0.4u    l=0.13u  ng=1   as=0.136p  ad=0.136p  ps=1.48u    pd=1.48u  m=64
xfsn5      fs5      fa5    vss    vss    sg13_lv_nmos w=0.15u   l=0.13u  ng=1   as=0.051p  ad=0.051p  ps=0.98u    pd=0.98u  m=32
xfsp5      fs5      fa5    vdda   vdda   sg13_lv_pmos w=0.4u    l=0.13u  ng=1   as=0.136p  ad=0.136p  ps=1.48u    pd=1.48u  m=32
xfsn4      fs4      fa4    vss    vss    sg13_lv_nmos w=0.15u   l=0.13u  ng=1   as=0.051p  ad=0.051p  ps=0.98u    pd=0.98u  m=16
xfsp4      fs4      fa4    vdda   vdda   sg13_lv_pmos w=0.4u    l=0.13u  ng=1   as=0.136p  ad=0.136p  ps=1.48u    pd=1.48u  m=16
xfsn3      fs3      fa3    vss    vss    sg13_lv_nmos w=0.15u   l=0.13u  ng=1   as=0.051p  ad=0.051p  ps=0.98u    pd=0.98u  m=8
xfsp3      fs3      fa3    vdda   vdda   sg13_lv_pmos w=0.4u    l=0.13u  ng=1   as=0.136p  ad=0.136p  ps=1.48u    pd=1.48u  m=8
xfsn2      fs2      fa2    vss    vss    sg13_lv_nmos w=0.15u   l=0.13u  ng=1   as=0.051p  ad=0.051p  ps=0.98u    pd=0.98u  m=4
xfsp2      fs2      fa2    vdda   vdda   sg13_lv_pmos w=0.4u    l=0.13u  ng=1   as=0.136p  ad=0.136p  ps=1.48u    pd=1.48u  m=4
xfsn1      fs1      fa1    vss    vss    sg13_lv_nmos w=0.15u   l=0.13u  ng=1   as=0.051p  ad=0.051p  ps=0.98u    pd=0.98u  m=2
xfsp1      fs1      fa1    vdda   vdda   sg13_lv_pmos w=0.4u    l=0.13u  ng=1   as=0.136p  ad=0.136p  ps=1.48u    pd=1.48u  m=2
xfsn0      fs0      fa0    vss    vss    sg13_lv_nmos w=0.15u   l=0.13u  ng=1   as=0.051p  ad=0.051p  ps=0.98u    pd=0.98u  m=1
xfsp0      fs0      fa0    vdda   vdda   sg13_lv_pmos w=0.4u    l=0.13u  ng=1   as=0.136p  ad=0.136p  ps=1.48u    pd=1.48u  m=1

xcf7       fs7      vss    cap_cmim w=3.6u l=3.6u m=128  $ 20 fF a unit, 2.6 pF
xcf6       fs6      vss    cap_cmim w=3.6u l=3.6u m=64
xcf5       fs5      vss    cap_cmim w=3.6u l=3.6u m=32
xcf4       fs4      vss    cap_cmim w=3.6u l=3.6u m=16
xcf3       fs3      vss    cap_cmim w=3.6u l=3.6u m=8
xcf2       fs2      vss    cap_cmim w=3.6u l=3.6u m=4
xcf1       fs1      vss    cap_cmim w=3.6u l=3.6u m=2
xcf0       fs0      vss    cap_cmim w=3.6u l=3.6u m=1

* ----------------------------------------------------------------------------
* Output taps and dummy loads
* ----------------------------------------------------------------------------

xt1n_tdc   tp_tdc   n2     vss    vss    sg13_lv_nmos w=2u      l=0.13u  ng=1   as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u  $ ratio sets 50 % duty from the ring swing
xt1p_tdc   tp_tdc   n2     vring  vring  sg13_lv_pmos w=2.5u    l=0.13u  ng=1   as=0.85p   ad=0.85p   ps=5.68u    pd=5.68u
xt2n_tdc   ckv_tdc  tp_tdc vss    vss    sg13_lv_nmos w=8u      l=0.13u  ng=4   as=2.12p   ad=1.52p   ps=14.12u   pd=9.52u  $ under 100 ps into 50 fF, slow corner
xt2p_tdc   ckv_tdc  tp_tdc vdda   vdda   sg13_lv_pmos w=12u     l=0.13u  ng=5   as=2.64p   ad=2.64p   ps=16.6u    pd=16.6u

xt1n_cnt   tp_cnt   n2     vss    vss    sg13_lv_nmos w=2u      l=0.13u  ng=1   as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u
xt1p_cnt   tp_cnt   n2     vring  vring  sg13_lv_pmos w=2.5u    l=0.13u  ng=1   as=0.85p   ad=0.85p   ps=5.68u    pd=5.68u
xt2n_cnt   ckv_cnt  tp_cnt vss    vss    sg13_lv_nmos w=8u      l=0.13u  ng=4   as=2.12p   ad=1.52p   ps=14.12u   pd=9.52u
xt2p_cnt   ckv_cnt  tp_cnt vdda   vdda   sg13_lv_pmos w=12u     l=0.13u  ng=5   as=2.64p   ad=2.64p   ps=16.6u    pd=16.6u

xt1n_out   tp_out   n2     vss    vss    sg13_lv_nmos w=2u      l=0.13u  ng=1   as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u
xt1p_out   tp_out   n2     vring  vring  sg13_lv_pmos w=2.5u    l=0.13u  ng=1   as=0.85p   ad=0.85p   ps=5.68u    pd=5.68u
xt2n_out   ckv_out  tp_out vss    vss    sg13_lv_nmos w=8u      l=0.13u  ng=4   as=2.12p   ad=1.52p   ps=14.12u   pd=9.52u
xt2p_out   ckv_out  tp_out vdda   vdda   sg13_lv_pmos w=12u     l=0.13u  ng=5   as=2.64p   ad=2.64p   ps=16.6u    pd=16.6u

xdn0       dm0      n0     vss    vss    sg13_lv_nmos w=6u      l=0.13u  ng=3   as=1.44p   ad=1.44p   ps=9.44u    pd=9.44u  $ matches the three first tap stages
xdp0       dm0      n0     vring  vring  sg13_lv_pmos w=7.5u    l=0.13u  ng=3   as=1.8p    ad=1.8p    ps=11.44u   pd=11.44u
xdn1       dm1      n1     vss    vss    sg13_lv_nmos w=6u      l=0.13u  ng=3   as=1.44p   ad=1.44p   ps=9.44u    pd=9.44u
xdp1       dm1      n1     vring  vring  sg13_lv_pmos w=7.5u    l=0.13u  ng=3   as=1.8p    ad=1.8p    ps=11.44u   pd=11.44u

.ends dco
