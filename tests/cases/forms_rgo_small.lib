* RF card with its own rgo, to show that the value is read from the file
.model sg13g2_lv_nmos_psp_rf pspnqs103va       type          =  +1
+ rshg          =  'rfmode * 3.0'              rgo           =  'rfmode * 25.0'
