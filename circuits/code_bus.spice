.subckt code_bus zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe
+ pre2_m0 pre2_m1 pre2_m2 pre2_m3 pre1_m0 pre1_m1 pre1_m2 pre1_m3
+ post1_m0 post1_m1 post1_m2 post1_m3 post2_m0 post2_m1 post2_m2 post2_m3 post2_m4
+ cpu0 cpu1 cpu2 cpu3 cpu4 cpu5 oeb pre2_m0b pre2_m1b pre2_m2b pre2_m3b pre1_m0b pre1_m1b pre1_m2b pre1_m3b
+ post1_m0b post1_m1b post1_m2b post1_m3b post2_m0b post2_m1b post2_m2b post2_m3b post2_m4b vdd vss

* PULL-UP TRIM
* The pull-up trim switches are PMOS and turn on for a set bit, so zpu is inverted once for all 18
* segments.
xc0p cpu0 zpu0 vdd vdd sg13_lv_pmos w=1u l=0.13u $ static, sized to hold the bus, not for speed
xc0n cpu0 zpu0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc1p cpu1 zpu1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xc1n cpu1 zpu1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc2p cpu2 zpu2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xc2n cpu2 zpu2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc3p cpu3 zpu3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xc3n cpu3 zpu3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc4p cpu4 zpu4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xc4n cpu4 zpu4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc5p cpu5 zpu5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xc5n cpu5 zpu5 vss vss sg13_lv_nmos w=0.5u l=0.13u

* ENABLE
xop oeb oe vdd vdd sg13_lv_pmos w=2u l=0.13u $ 2.6 mm of PMOS enable gate
xon oeb oe vss vss sg13_lv_nmos w=1u l=0.13u

* SELECTS
xspre2_m0p pre2_m0b pre2_m0 vdd vdd sg13_lv_pmos w=1u l=0.13u $ static, as the trim inverters
xspre2_m0n pre2_m0b pre2_m0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xspre2_m1p pre2_m1b pre2_m1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xspre2_m1n pre2_m1b pre2_m1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xspre2_m2p pre2_m2b pre2_m2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xspre2_m2n pre2_m2b pre2_m2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xspre2_m3p pre2_m3b pre2_m3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xspre2_m3n pre2_m3b pre2_m3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xspre1_m0p pre1_m0b pre1_m0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xspre1_m0n pre1_m0b pre1_m0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xspre1_m1p pre1_m1b pre1_m1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xspre1_m1n pre1_m1b pre1_m1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xspre1_m2p pre1_m2b pre1_m2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xspre1_m2n pre1_m2b pre1_m2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xspre1_m3p pre1_m3b pre1_m3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xspre1_m3n pre1_m3b pre1_m3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xspost1_m0p post1_m0b post1_m0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xspost1_m0n post1_m0b post1_m0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xspost1_m1p post1_m1b post1_m1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xspost1_m1n post1_m1b post1_m1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xspost1_m2p post1_m2b post1_m2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xspost1_m2n post1_m2b post1_m2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xspost1_m3p post1_m3b post1_m3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xspost1_m3n post1_m3b post1_m3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xspost2_m0p post2_m0b post2_m0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xspost2_m0n post2_m0b post2_m0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xspost2_m1p post2_m1b post2_m1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xspost2_m1n post2_m1b post2_m1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xspost2_m2p post2_m2b post2_m2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xspost2_m2n post2_m2b post2_m2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xspost2_m3p post2_m3b post2_m3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xspost2_m3n post2_m3b post2_m3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xspost2_m4p post2_m4b post2_m4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xspost2_m4n post2_m4b post2_m4 vss vss sg13_lv_nmos w=0.5u l=0.13u

* BUS WIRES
* Every trim and enable line runs along the 84 units at 4 um a unit and drops 2 um into each of the
* 18 segments.
xwcpu0 cpu0 vss cparasitic c=74f $ 372 um
xwcpu1 cpu1 vss cparasitic c=74f
xwcpu2 cpu2 vss cparasitic c=74f
xwcpu3 cpu3 vss cparasitic c=74f
xwcpu4 cpu4 vss cparasitic c=74f
xwcpu5 cpu5 vss cparasitic c=74f
xwoeb oeb vss cparasitic c=74f
xwoe oe vss cparasitic c=74f
xwzpd0 zpd0 vss cparasitic c=74f
xwzpd1 zpd1 vss cparasitic c=74f
xwzpd2 zpd2 vss cparasitic c=74f
xwzpd3 zpd3 vss cparasitic c=74f
xwzpd4 zpd4 vss cparasitic c=74f
xwzpd5 zpd5 vss cparasitic c=74f

* SELECT WIRES
* sel and selb run side by side from this block, at the pre2 end of the driver, to the middle of
* their segment.
xwpre2_m0 pre2_m0 vss cparasitic c=0.8f $ 4 um
xwpre2_m0b pre2_m0b vss cparasitic c=0.8f
xwpre2_m1 pre2_m1 vss cparasitic c=2f $ 10 um
xwpre2_m1b pre2_m1b vss cparasitic c=2f
xwpre2_m2 pre2_m2 vss cparasitic c=4.4f $ 22 um
xwpre2_m2b pre2_m2b vss cparasitic c=4.4f
xwpre2_m3 pre2_m3 vss cparasitic c=9.2f $ 46 um
xwpre2_m3b pre2_m3b vss cparasitic c=9.2f
xwpre1_m0 pre1_m0 vss cparasitic c=12.8f $ 64 um
xwpre1_m0b pre1_m0b vss cparasitic c=12.8f
xwpre1_m1 pre1_m1 vss cparasitic c=14f $ 70 um
xwpre1_m1b pre1_m1b vss cparasitic c=14f
xwpre1_m2 pre1_m2 vss cparasitic c=16.4f $ 82 um
xwpre1_m2b pre1_m2b vss cparasitic c=16.4f
xwpre1_m3 pre1_m3 vss cparasitic c=21.2f $ 106 um
xwpre1_m3b pre1_m3b vss cparasitic c=21.2f
xwpost1_m0 post1_m0 vss cparasitic c=31.2f $ 156 um
xwpost1_m0b post1_m0b vss cparasitic c=31.2f
xwpost1_m1 post1_m1 vss cparasitic c=32.4f $ 162 um
xwpost1_m1b post1_m1b vss cparasitic c=32.4f
xwpost1_m2 post1_m2 vss cparasitic c=34.8f $ 174 um
xwpost1_m2b post1_m2b vss cparasitic c=34.8f
xwpost1_m3 post1_m3 vss cparasitic c=39.6f $ 198 um
xwpost1_m3b post1_m3b vss cparasitic c=39.6f
xwpost2_m0 post2_m0 vss cparasitic c=43.2f $ 216 um
xwpost2_m0b post2_m0b vss cparasitic c=43.2f
xwpost2_m1 post2_m1 vss cparasitic c=44.4f $ 222 um
xwpost2_m1b post2_m1b vss cparasitic c=44.4f
xwpost2_m2 post2_m2 vss cparasitic c=46.8f $ 234 um
xwpost2_m2b post2_m2b vss cparasitic c=46.8f
xwpost2_m3 post2_m3 vss cparasitic c=51.6f $ 258 um
xwpost2_m3b post2_m3b vss cparasitic c=51.6f
xwpost2_m4 post2_m4 vss cparasitic c=61.2f $ 306 um
xwpost2_m4b post2_m4b vss cparasitic c=61.2f

.ends
