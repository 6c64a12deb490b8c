# a value TOML cannot read
[M1]
device = "sg13_lv_nmos"
w = 2.5        # um per finger
l = 0.13
nf = 20

[CN]
fingers = 10

# gate bias of M1, written by critra.bias.save
[bias]
ref_w = 2.0
ref_l = 1.0
ref_fingers = 1
ref_r_w = 0.5
ref_r_l = 55.5.5
amp_w = 2.0
amp_l = 1.0
amp_fingers = 1
load_w = 2.5
load_l = 0.5
load_fingers = 2
out_fingers = 15
compensation_w = 5.0
compensation_l = 10.0
compensation_fingers = 4
trim_w = 0.3
trim_l = 1.1
mirror_fingers = 1
mirror_r_w = 0.5
feed_w = 0.5
feed_l = 10.0
start_pull_w = 0.15
start_pull_l = 5.0
start_sense_w = 2.0
start_sense_l = 0.5
start_kick_w = 1.0
start_kick_l = 0.5
