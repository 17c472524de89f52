.subckt zq_drive cal_en zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 oeb gdown cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 vdd vss

* ENABLE AND HELD LEVEL
* cal_en low turns off the enable switches and the data switches of both halves.
xep oeb cal_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static, minimum
xen oeb cal_en vss vss sg13_lv_nmos w=0.15u l=0.13u
xgp gdown oeb vdd vdd sg13_lv_pmos w=10.5u l=0.13u ng=11 $ seg_select gate driver at weight 21
xgn gdown oeb vss vss sg13_lv_nmos w=5.25u l=0.13u ng=9

* PULL-UP TRIM GATES
* The pull-up trim switches are PMOS and turn on for a set bit, so zpu is inverted here.
xc0p cpu0 zpu0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static, minimum
xc0n cpu0 zpu0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc1p cpu1 zpu1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc1n cpu1 zpu1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc2p cpu2 zpu2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc2n cpu2 zpu2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc3p cpu3 zpu3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc3n cpu3 zpu3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc4p cpu4 zpu4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc4n cpu4 zpu4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc5p cpu5 zpu5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc5n cpu5 zpu5 vss vss sg13_lv_nmos w=0.15u l=0.13u

.ends
