.subckt tap_side de do ck ckb outp outn vdd vss
cck ck vss 8f
cckb ckb vss 8f
.ends

.subckt tap_post2 de do ck ckb outp outn vdd vss
cck ck vss 8f
cckb ckb vss 8f
.ends

.subckt tap_main de do ck ckb outp outn vdd vss
cck ck vss 5f
cckb ckb vss 5f
.ends

.subckt rt_latch d ck ckb q qb vdd vss
cck ck vss 2f
cckb ckb vss 3f
.ends

.subckt ser_mux2 d0 d1 ck ckb q vdd vss
cck ck vss 6f
cckb ckb vss 6f
.ends
