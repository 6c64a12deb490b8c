# sizes without a bias table
[M1]
device = "sg13_lv_nmos"
w = 2.5        # um per finger
l = 0.13
nf = 20

[CN]
fingers = 10

