* RF card whose rgo names an unknown parameter
.model sg13g2_lv_nmos_psp_rf pspnqs103va       type          =  +1
+ rshg          =  'rfmode * 3.0'              rgo           =  'rfmode * forty'
