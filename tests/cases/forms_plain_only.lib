* the plain card alone, no RF card
.model sg13g2_lv_nmos_psp psp103va       type          =  +1
+ rshg          =  '3.0'
