Tuning deck of the results-table cases
xbias   vdda   vbp    vdda   0      bias
xdco    vbp    b4 b3 b2 b1 b0 f7 f6 f5 f4 f3 f2 f1 f0
+       ckv_tdc ckv_cnt ckv_out vdda 0 dco
xib4    db4    cb4    vdd    0      sg13g2_inv_1
.end
