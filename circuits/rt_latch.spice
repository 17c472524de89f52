.subckt rt_latch d ck ckb q qb vdd vss

* CLOCKED INVERTER
xpd hold d vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ twice the nmos for equal edges
xpc x ckb hold vdd sg13_lv_pmos w=2.4u l=0.13u $ clock device at the output for a short clock-to-q
xnc x ck tail vss sg13_lv_nmos w=1.2u l=0.13u $ stack of two, about twice the input of the q inverter
xnd tail d vss vss sg13_lv_nmos w=1.2u l=0.13u $ same as the clock device

* OUTPUTS
* Node x is dynamic while the latch holds. Its longest hold is half a 1.25 GHz period, far below
* the leakage time at 105 C, so no keeper is used.
xpq q x vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the next latch and a sign swap
xnq q x vss vss sg13_lv_nmos w=0.8u l=0.13u $ half the pmos
xpb qb q vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ as the q inverter, the sign swap passes it to a mux input
xnb qb q vss vss sg13_lv_nmos w=0.8u l=0.13u $ half the pmos

.ends
