* ============================================================================
* tdc.spice      Two-chain pseudo-differential TDC with SAFF samplers
* ============================================================================

* ----------------------------------------------------------------------------
* Delay stage
* ----------------------------------------------------------------------------

.subckt tdc_delay in out vdd vss
xn   out  in   vss  vss  sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.1870p ad=0.1870p ps=1.78u pd=1.78u         $ about 40 ps step into one tap load at tt
xp   out  in   vdd  vdd  sg13_lv_pmos w=0.80u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u         $ 1.45 x nmos, equal rise and fall delay
.ends tdc_delay
* ----------------------------------------------------------------------------
* Sense-amplifier flip-flop
* ----------------------------------------------------------------------------

.subckt tdc_saff inp inn clk q vdd vss

* StrongARM stage
xt   tail clk  vss  vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=0.6800p ad=0.6800p ps=4.68u pd=4.68u         $ fast turn-on keeps the aperture short
xi1  x1   inp  tail vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 as=0.1360p ad=0.1360p ps=1.48u pd=1.48u         $ light tap load, offset well under a step
xi2  x2   inn  tail vss  sg13_lv_nmos w=0.40u l=0.13u ng=1 as=0.1360p ad=0.1360p ps=1.48u pd=1.48u         $ matches xi1
xn1  sb   rb   x1   vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.1700p ad=0.1700p ps=1.68u pd=1.68u         $ regeneration gain
xn2  rb   sb   x2   vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.1700p ad=0.1700p ps=1.68u pd=1.68u         $ matches xn1
xp1  sb   rb   vdd  vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.1700p ad=0.1700p ps=1.68u pd=1.68u         $ regeneration gain, holds the losing side high
xp2  rb   sb   vdd  vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.1700p ad=0.1700p ps=1.68u pd=1.68u         $ matches xp1
xr1  sb   clk  vdd  vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u         $ precharge within the 10 ns low phase
xr2  rb   clk  vdd  vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u         $ matches xr1
xr3  x1   clk  vdd  vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u         $ clears x1, so no charge is kept from the last decision
xr4  x2   clk  vdd  vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u         $ matches xr3

* NAND latch
xa1  q    sb   na   vss  sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.2040p ad=0.2040p ps=1.88u pd=1.88u         $ q settles within 1 ns at ss into the capture flop
xa2  na   qb   vss  vss  sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.2040p ad=0.2040p ps=1.88u pd=1.88u         $ as xa1
xa3  q    sb   vdd  vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u         $ sets q from a partly discharged sb
xa4  q    qb   vdd  vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.1530p ad=0.1530p ps=1.58u pd=1.58u         $ as xa1
xb1  qb   rb   nb   vss  sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.2040p ad=0.2040p ps=1.88u pd=1.88u         $ mirrors xa1, equal load on sb and rb
xb2  nb   q    vss  vss  sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.2040p ad=0.2040p ps=1.88u pd=1.88u         $ as xb1
xb3  qb   rb   vdd  vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u         $ mirrors xa3
xb4  qb   q    vdd  vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.1530p ad=0.1530p ps=1.58u pd=1.58u         $ as xb1

.ends tdc_saff

* ----------------------------------------------------------------------------
* Chain coupling
* ----------------------------------------------------------------------------

* A weak inverter each way between tap k and tapb k. Without it, mismatch of
* the stages lets the two chains drift apart by up to 30 ps along their
* length, and the sampler sees the pair cross far from mid-supply.
.subckt tdc_couple a b vdd vss
xna  b    a    vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u         $ minimum width, about a quarter of a delay stage
xpa  b    a    vdd  vdd  sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u         $ same ratio to xna as the delay stage
xnb  a    b    vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0510p ad=0.0510p ps=0.98u pd=0.98u         $ matches xna
xpb  a    b    vdd  vdd  sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u         $ matches xpa
.ends tdc_couple

* ----------------------------------------------------------------------------
* Reference clock inverter
* ----------------------------------------------------------------------------

.subckt tdc_clkinv in out vdd vss wn=1u wp=2u
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends tdc_clkinv

* ----------------------------------------------------------------------------
* Splitter
* ----------------------------------------------------------------------------

* ckv is buffered once, then split into an inverted copy for the tap chain and
* an in-phase copy through a pass gate for the complement chain. The pass
* gate is sized so that both copies arrive together.
.subckt tdc_split in outp outn vdd vss
xin   in    mid   vdd vss tdc_delay                                                                        $ same input load as the first chain stage
xinv  mid   outp  vdd vss tdc_delay                                                                        $ inverting branch
xtn   mid   vdd   outn vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u         $ pass gate, delay matched to xinv
xtp   mid   vss   outn vdd  sg13_lv_pmos w=0.90u l=0.13u ng=1 as=0.3060p ad=0.3060p ps=2.48u pd=2.48u         $ pass gate, delay matched to xinv
.ends tdc_split

* ----------------------------------------------------------------------------
* TDC
* ----------------------------------------------------------------------------

.subckt tdc ckv fref
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19
+ q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39
+ vdd vss

* Split
xsplit  ckv  cka  ckb  vdd vss tdc_split
cw_cka  cka  vss 2f   $ 10 um to the first stage
cw_ckb  ckb  vss 2f   $ 10 um to the first stage

* Tap chain
xd0    cka    tap0   vdd vss tdc_delay
xd1    tap0   tap1   vdd vss tdc_delay
xd2    tap1   tap2   vdd vss tdc_delay
xd3    tap2   tap3   vdd vss tdc_delay
xd4    tap3   tap4   vdd vss tdc_delay
xd5    tap4   tap5   vdd vss tdc_delay
xd6    tap5   tap6   vdd vss tdc_delay
xd7    tap6   tap7   vdd vss tdc_delay
xd8    tap7   tap8   vdd vss tdc_delay
xd9    tap8   tap9   vdd vss tdc_delay
xd10   tap9   tap10  vdd vss tdc_delay
xd11   tap10  tap11  vdd vss tdc_delay
xd12   tap11  tap12  vdd vss tdc_delay
xd13   tap12  tap13  vdd vss tdc_delay
xd14   tap13  tap14  vdd vss tdc_delay
xd15   tap14  tap15  vdd vss tdc_delay
xd16   tap15  tap16  vdd vss tdc_delay
xd17   tap16  tap17  vdd vss tdc_delay
xd18   tap17  tap18  vdd vss tdc_delay
xd19   tap18  tap19  vdd vss tdc_delay
xd20   tap19  tap20  vdd vss tdc_delay
xd21   tap20  tap21  vdd vss tdc_delay
xd22   tap21  tap22  vdd vss tdc_delay
xd23   tap22  tap23  vdd vss tdc_delay
xd24   tap23  tap24  vdd vss tdc_delay
xd25   tap24  tap25  vdd vss tdc_delay
xd26   tap25  tap26  vdd vss tdc_delay
xd27   tap26  tap27  vdd vss tdc_delay
xd28   tap27  tap28  vdd vss tdc_delay
xd29   tap28  tap29  vdd vss tdc_delay
xd30   tap29  tap30  vdd vss tdc_delay
xd31   tap30  tap31  vdd vss tdc_delay
xd32   tap31  tap32  vdd vss tdc_delay
xd33   tap32  tap33  vdd vss tdc_delay
xd34   tap33  tap34  vdd vss tdc_delay
xd35   tap34  tap35  vdd vss tdc_delay
xd36   tap35  tap36  vdd vss tdc_delay
xd37   tap36  tap37  vdd vss tdc_delay
xd38   tap37  tap38  vdd vss tdc_delay
xd39   tap38  tap39  vdd vss tdc_delay
xd40   tap39  tap40  vdd vss tdc_delay

* Complement chain
xdb0   ckb    tapb0  vdd vss tdc_delay
xdb1   tapb0  tapb1  vdd vss tdc_delay
xdb2   tapb1  tapb2  vdd vss tdc_delay
xdb3   tapb2  tapb3  vdd vss tdc_delay
xdb4   tapb3  tapb4  vdd vss tdc_delay
xdb5   tapb4  tapb5  vdd vss tdc_delay
xdb6   tapb5  tapb6  vdd vss tdc_delay
xdb7   tapb6  tapb7  vdd vss tdc_delay
xdb8   tapb7  tapb8  vdd vss tdc_delay
xdb9   tapb8  tapb9  vdd vss tdc_delay
xdb10  tapb9  tapb10 vdd vss tdc_delay
xdb11  tapb10 tapb11 vdd vss tdc_delay
xdb12  tapb11 tapb12 vdd vss tdc_delay
xdb13  tapb12 tapb13 vdd vss tdc_delay
xdb14  tapb13 tapb14 vdd vss tdc_delay
xdb15  tapb14 tapb15 vdd vss tdc_delay
xdb16  tapb15 tapb16 vdd vss tdc_delay
xdb17  tapb16 tapb17 vdd vss tdc_delay
xdb18  tapb17 tapb18 vdd vss tdc_delay
xdb19  tapb18 tapb19 vdd vss tdc_delay
xdb20  tapb19 tapb20 vdd vss tdc_delay
xdb21  tapb20 tapb21 vdd vss tdc_delay
xdb22  tapb21 tapb22 vdd vss tdc_delay
xdb23  tapb22 tapb23 vdd vss tdc_delay
xdb24  tapb23 tapb24 vdd vss tdc_delay
xdb25  tapb24 tapb25 vdd vss tdc_delay
xdb26  tapb25 tapb26 vdd vss tdc_delay
xdb27  tapb26 tapb27 vdd vss tdc_delay
xdb28  tapb27 tapb28 vdd vss tdc_delay
xdb29  tapb28 tapb29 vdd vss tdc_delay
xdb30  tapb29 tapb30 vdd vss tdc_delay
xdb31  tapb30 tapb31 vdd vss tdc_delay
xdb32  tapb31 tapb32 vdd vss tdc_delay
xdb33  tapb32 tapb33 vdd vss tdc_delay
xdb34  tapb33 tapb34 vdd vss tdc_delay
xdb35  tapb34 tapb35 vdd vss tdc_delay
xdb36  tapb35 tapb36 vdd vss tdc_delay
xdb37  tapb36 tapb37 vdd vss tdc_delay
xdb38  tapb37 tapb38 vdd vss tdc_delay
xdb39  tapb38 tapb39 vdd vss tdc_delay
xdb40  tapb39 tapb40 vdd vss tdc_delay

* End loads
* Tap 40 of each chain sees a spare inverter and a spare sampler input, so
* that every tap carries the same load.
xd41   tap40  tapx   vdd vss tdc_delay
xdb41  tapb40 tapbx  vdd vss tdc_delay
xdum   vss    tap40  vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 as=0.1360p ad=0.1360p ps=1.48u pd=1.48u   $ gate of one sampler input
xdumb  vss    tapb40 vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 as=0.1360p ad=0.1360p ps=1.48u pd=1.48u   $ gate of one sampler input

* Chain coupling, tap k to tapb k
xc0    tap0   tapb0   vdd vss tdc_couple
xc1    tap1   tapb1   vdd vss tdc_couple
xc2    tap2   tapb2   vdd vss tdc_couple
xc3    tap3   tapb3   vdd vss tdc_couple
xc4    tap4   tapb4   vdd vss tdc_couple
xc5    tap5   tapb5   vdd vss tdc_couple
xc6    tap6   tapb6   vdd vss tdc_couple
xc7    tap7   tapb7   vdd vss tdc_couple
xc8    tap8   tapb8   vdd vss tdc_couple
xc9    tap9   tapb9   vdd vss tdc_couple
xc10   tap10  tapb10  vdd vss tdc_couple
xc11   tap11  tapb11  vdd vss tdc_couple
xc12   tap12  tapb12  vdd vss tdc_couple
xc13   tap13  tapb13  vdd vss tdc_couple
xc14   tap14  tapb14  vdd vss tdc_couple
xc15   tap15  tapb15  vdd vss tdc_couple
xc16   tap16  tapb16  vdd vss tdc_couple
xc17   tap17  tapb17  vdd vss tdc_couple
xc18   tap18  tapb18  vdd vss tdc_couple
xc19   tap19  tapb19  vdd vss tdc_couple
xc20   tap20  tapb20  vdd vss tdc_couple
xc21   tap21  tapb21  vdd vss tdc_couple
xc22   tap22  tapb22  vdd vss tdc_couple
xc23   tap23  tapb23  vdd vss tdc_couple
xc24   tap24  tapb24  vdd vss tdc_couple
xc25   tap25  tapb25  vdd vss tdc_couple
xc26   tap26  tapb26  vdd vss tdc_couple
xc27   tap27  tapb27  vdd vss tdc_couple
xc28   tap28  tapb28  vdd vss tdc_couple
xc29   tap29  tapb29  vdd vss tdc_couple
xc30   tap30  tapb30  vdd vss tdc_couple
xc31   tap31  tapb31  vdd vss tdc_couple
xc32   tap32  tapb32  vdd vss tdc_couple
xc33   tap33  tapb33  vdd vss tdc_couple
xc34   tap34  tapb34  vdd vss tdc_couple
xc35   tap35  tapb35  vdd vss tdc_couple
xc36   tap36  tapb36  vdd vss tdc_couple
xc37   tap37  tapb37  vdd vss tdc_couple
xc38   tap38  tapb38  vdd vss tdc_couple
xc39   tap39  tapb39  vdd vss tdc_couple
xc40   tap40  tapb40  vdd vss tdc_couple

* Tap wires, 10 um each to the next stage and one sampler, 0.2 fF/um
cw_tap0   tap0    vss 2f
cw_tap1   tap1    vss 2f
cw_tap2   tap2    vss 2f
cw_tap3   tap3    vss 2f
cw_tap4   tap4    vss 2f
cw_tap5   tap5    vss 2f
cw_tap6   tap6    vss 2f
cw_tap7   tap7    vss 2f
cw_tap8   tap8    vss 2f
cw_tap9   tap9    vss 2f
cw_tap10  tap10   vss 2f
cw_tap11  tap11   vss 2f
cw_tap12  tap12   vss 2f
cw_tap13  tap13   vss 2f
cw_tap14  tap14   vss 2f
cw_tap15  tap15   vss 2f
cw_tap16  tap16   vss 2f
cw_tap17  tap17   vss 2f
cw_tap18  tap18   vss 2f
cw_tap19  tap19   vss 2f
cw_tap20  tap20   vss 2f
cw_tap21  tap21   vss 2f
cw_tap22  tap22   vss 2f
cw_tap23  tap23   vss 2f
cw_tap24  tap24   vss 2f
cw_tap25  tap25   vss 2f
cw_tap26  tap26   vss 2f
cw_tap27  tap27   vss 2f
cw_tap28  tap28   vss 2f
cw_tap29  tap29   vss 2f
cw_tap30  tap30   vss 2f
cw_tap31  tap31   vss 2f
cw_tap32  tap32   vss 2f
cw_tap33  tap33   vss 2f
cw_tap34  tap34   vss 2f
cw_tap35  tap35   vss 2f
cw_tap36  tap36   vss 2f
cw_tap37  tap37   vss 2f
cw_tap38  tap38   vss 2f
cw_tap39  tap39   vss 2f
cw_tap40  tap40   vss 2f
cw_tapb0  tapb0   vss 2f
cw_tapb1  tapb1   vss 2f
cw_tapb2  tapb2   vss 2f
cw_tapb3  tapb3   vss 2f
cw_tapb4  tapb4   vss 2f
cw_tapb5  tapb5   vss 2f
cw_tapb6  tapb6   vss 2f
cw_tapb7  tapb7   vss 2f
cw_tapb8  tapb8   vss 2f
cw_tapb9  tapb9   vss 2f
cw_tapb10 tapb10  vss 2f
cw_tapb11 tapb11  vss 2f
cw_tapb12 tapb12  vss 2f
cw_tapb13 tapb13  vss 2f
cw_tapb14 tapb14  vss 2f
cw_tapb15 tapb15  vss 2f
cw_tapb16 tapb16  vss 2f
cw_tapb17 tapb17  vss 2f
cw_tapb18 tapb18  vss 2f
cw_tapb19 tapb19  vss 2f
cw_tapb20 tapb20  vss 2f
cw_tapb21 tapb21  vss 2f
cw_tapb22 tapb22  vss 2f
cw_tapb23 tapb23  vss 2f
cw_tapb24 tapb24  vss 2f
cw_tapb25 tapb25  vss 2f
cw_tapb26 tapb26  vss 2f
cw_tapb27 tapb27  vss 2f
cw_tapb28 tapb28  vss 2f
cw_tapb29 tapb29  vss 2f
cw_tapb30 tapb30  vss 2f
cw_tapb31 tapb31  vss 2f
cw_tapb32 tapb32  vss 2f
cw_tapb33 tapb33  vss 2f
cw_tapb34 tapb34  vss 2f
cw_tapb35 tapb35  vss 2f
cw_tapb36 tapb36  vss 2f
cw_tapb37 tapb37  vss 2f
cw_tapb38 tapb38  vss 2f
cw_tapb39 tapb39  vss 2f
cw_tapb40 tapb40  vss 2f

* Reference clock tree
xck0  fref  fb    vdd vss tdc_clkinv wn=3u wp=6u   $ fanout 4 leaf drivers plus 200 um
xck1  fb    clk0  vdd vss tdc_clkinv wn=4u wp=8u   $ fanout 10 samplers plus 100 um
xck2  fb    clk1  vdd vss tdc_clkinv wn=4u wp=8u   $ fanout 10 samplers plus 100 um
xck3  fb    clk2  vdd vss tdc_clkinv wn=4u wp=8u   $ fanout 10 samplers plus 100 um
xck4  fb    clk3  vdd vss tdc_clkinv wn=4u wp=8u   $ fanout 10 samplers plus 100 um
cw_fb     fb     vss 40f   $ 200 um, trunk to the four leaf drivers
cw_clk0   clk0   vss 20f   $ 100 um, along ten samplers
cw_clk1   clk1   vss 20f   $ 100 um, along ten samplers
cw_clk2   clk2   vss 20f   $ 100 um, along ten samplers
cw_clk3   clk3   vss 20f   $ 100 um, along ten samplers

* Samplers, tap k of each chain
xs0   tap0   tapb0   clk0 q0   vdd vss tdc_saff
xs1   tap1   tapb1   clk0 q1   vdd vss tdc_saff
xs2   tap2   tapb2   clk0 q2   vdd vss tdc_saff
xs3   tap3   tapb3   clk0 q3   vdd vss tdc_saff
xs4   tap4   tapb4   clk0 q4   vdd vss tdc_saff
xs5   tap5   tapb5   clk0 q5   vdd vss tdc_saff
xs6   tap6   tapb6   clk0 q6   vdd vss tdc_saff
xs7   tap7   tapb7   clk0 q7   vdd vss tdc_saff
xs8   tap8   tapb8   clk0 q8   vdd vss tdc_saff
xs9   tap9   tapb9   clk0 q9   vdd vss tdc_saff
xs10  tap10  tapb10  clk1 q10  vdd vss tdc_saff
xs11  tap11  tapb11  clk1 q11  vdd vss tdc_saff
xs12  tap12  tapb12  clk1 q12  vdd vss tdc_saff
xs13  tap13  tapb13  clk1 q13  vdd vss tdc_saff
xs14  tap14  tapb14  clk1 q14  vdd vss tdc_saff
xs15  tap15  tapb15  clk1 q15  vdd vss tdc_saff
xs16  tap16  tapb16  clk1 q16  vdd vss tdc_saff
xs17  tap17  tapb17  clk1 q17  vdd vss tdc_saff
xs18  tap18  tapb18  clk1 q18  vdd vss tdc_saff
xs19  tap19  tapb19  clk1 q19  vdd vss tdc_saff
xs20  tap20  tapb20  clk2 q20  vdd vss tdc_saff
xs21  tap21  tapb21  clk2 q21  vdd vss tdc_saff
xs22  tap22  tapb22  clk2 q22  vdd vss tdc_saff
xs23  tap23  tapb23  clk2 q23  vdd vss tdc_saff
xs24  tap24  tapb24  clk2 q24  vdd vss tdc_saff
xs25  tap25  tapb25  clk2 q25  vdd vss tdc_saff
xs26  tap26  tapb26  clk2 q26  vdd vss tdc_saff
xs27  tap27  tapb27  clk2 q27  vdd vss tdc_saff
xs28  tap28  tapb28  clk2 q28  vdd vss tdc_saff
xs29  tap29  tapb29  clk2 q29  vdd vss tdc_saff
xs30  tap30  tapb30  clk3 q30  vdd vss tdc_saff
xs31  tap31  tapb31  clk3 q31  vdd vss tdc_saff
xs32  tap32  tapb32  clk3 q32  vdd vss tdc_saff
xs33  tap33  tapb33  clk3 q33  vdd vss tdc_saff
xs34  tap34  tapb34  clk3 q34  vdd vss tdc_saff
xs35  tap35  tapb35  clk3 q35  vdd vss tdc_saff
xs36  tap36  tapb36  clk3 q36  vdd vss tdc_saff
xs37  tap37  tapb37  clk3 q37  vdd vss tdc_saff
xs38  tap38  tapb38  clk3 q38  vdd vss tdc_saff
xs39  tap39  tapb39  clk3 q39  vdd vss tdc_saff

.ends tdc
