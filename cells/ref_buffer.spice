* ============================================================================
* ref_buffer.spice      Schmitt-trigger reference input buffer
* ============================================================================

.subckt ref_buffer in out vdd vss

* Schmitt stage
xmp_in1   ps     in     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ input stack, twice the NMOS
xmp_in2   x      in     ps     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ input stack
xmn_in2   x      in     ns     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input stack, small pin load
xmn_in1   ns     in     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input stack
xmp_fb    ps     x      vss    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half of xmp_in1, sets the falling threshold
xmn_fb    ns     x      vdd    vss  sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ half of xmn_in1, sets the rising threshold

* Output taper
xmp_a     a      x      vdd    vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ taper of 3 from the Schmitt stage
xmn_a     a      x      vss    vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half of the PMOS, equal edges
xmp_b     b      a      vdd    vdd  sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ taper of 2.5
xmn_b     b      a      vss    vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ half of the PMOS
xmp_out   out    b      vdd    vdd  sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 45 fF load, under 70 ps at the slow corner
xmn_out   out    b      vss    vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ half of the PMOS

* Wires inside the cell, 0.2 fF/um
cw_x      x      vss    1f     $ 5 um
cw_a      a      vss    1f     $ 5 um
cw_b      b      vss    2f     $ 10 um

.ends ref_buffer
