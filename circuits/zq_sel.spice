.subckt zq_sel zqd zqu vref_lo vref_hi cal_pu inp inn vdd vss

* Both selectors are built alike, and each output holds 1 pF. Each replica node also passes a
* resistor equal to a reference tap's own source (5 kOhm) ahead of its switch, so the comparator's
* leftover kickback and the step when cal_pu changes settle alike on both inputs (11 ns).

* SELECT
xsp pub cal_pu vdd vdd sg13_lv_pmos w=2u l=0.13u
xsn pub cal_pu vss vss sg13_lv_nmos w=1u l=0.13u
xwp pub vss cparasitic c=4f $ 20 um to the four gates

* REPLICA NODE TO INP
* 16 um NMOS and 32 um PMOS, under 100 Ohm at vdd/4 and at 3 vdd/4.
xrd zqd dsrc vss rppd w=4u l=77u $ 0.75 of a reference resistor, as a tap's source
xru zqu usrc vss rppd w=4u l=77u
xdn dsrc pub inp vss sg13_lv_nmos w=16u l=0.13u ng=16
xdp dsrc cal_pu inp vdd sg13_lv_pmos w=32u l=0.13u ng=32
xun usrc cal_pu inp vss sg13_lv_nmos w=16u l=0.13u ng=16
xup usrc pub inp vdd sg13_lv_pmos w=32u l=0.13u ng=32

* REFERENCE TO INN
xln vref_lo pub inn vss sg13_lv_nmos w=16u l=0.13u ng=16 $ same as the replica side
xlp vref_lo cal_pu inn vdd sg13_lv_pmos w=32u l=0.13u ng=32
xhn vref_hi cal_pu inn vss sg13_lv_nmos w=16u l=0.13u ng=16
xhp vref_hi pub inn vdd sg13_lv_pmos w=32u l=0.13u ng=32

* INPUT CAPACITORS
xcp inp vss cap_cmim w=25.8u l=25.8u
xcn inn vss cap_cmim w=25.8u l=25.8u

* WIRES
xwi inp vss cparasitic c=10f $ 50 um to the comparator
xwn inn vss cparasitic c=10f

.ends
