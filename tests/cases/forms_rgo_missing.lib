* RF card without rgo
.model sg13g2_lv_nmos_psp_rf pspnqs103va       type          =  +1
+ rshg          =  'rfmode * 3.0'
