.subckt pad_esd pad vdd vss

* The diodes hold about 52 fF at the idle level of vdd/2 (25 fF and 27 fF), so the pad and its
* routing make up the rest of 200 fF.
xdp vdd pad vss diodevdd_2kv
xdn vdd pad vss diodevss_2kv
xcp pad vss cparasitic c=148f $ pad, ring and routing

.ends
