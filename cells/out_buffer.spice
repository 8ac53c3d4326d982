* ============================================================================
* out_buffer.spice      Tapered inverter chain from the DCO to clk_out
* ============================================================================

.subckt out_buffer in out vddo vss

* Four stages, taper about 3.6
xmp_1     a      in     vddo   vddo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 3 um of gate, about 5 fF on the DCO tap
xmn_1     a      in     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half of the PMOS, equal edges
xmp_2     b      a      vddo   vddo sg13_lv_pmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u $ taper of 3.5
xmn_2     b      a      vss    vss  sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u $ half of the PMOS
xmp_3     c      b      vddo   vddo sg13_lv_pmos w=26u l=0.13u ng=13 as=5.24p ad=5.24p ps=33.24u pd=33.24u $ taper of 3.7
xmn_3     c      b      vss    vss  sg13_lv_nmos w=13u l=0.13u ng=7 as=2.749p ad=2.749p ps=17.82u pd=17.82u $ half of the PMOS
xmp_4     out    c      vddo   vddo sg13_lv_pmos w=96u l=0.13u ng=48 as=18.84p ad=18.24p ps=118.8u pd=114.2u $ 1 pF in 85 ps at the slow corner, 2 um fingers
xmn_4     out    c      vss    vss  sg13_lv_nmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u $ half of the PMOS

* Wires inside the cell, 0.2 fF/um
cw_a      a      vss    1f     $ 5 um
cw_b      b      vss    3f     $ 15 um
cw_c      c      vss    8f     $ 40 um, spread over the last stage fingers

.ends out_buffer
