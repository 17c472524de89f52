.subckt ser_8to2 d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck625 even odd vdd vss

* CLOCKS
xck312 ck312 c312 c312b vdd vss clk_buf
xck625 ck625 c625 c625b vdd vss clk_buf

* 312.5 MHZ STAGE
* Pairs four bits apart, so that the second stage takes the even bits from s0 and s1 and the odd
* bits from s2 and s3.
xs0 d0 d4 c312 c312b s0 vdd vss ser_mux2
xs1 d2 d6 c312 c312b s1 vdd vss ser_mux2
xs2 d1 d5 c312 c312b s2 vdd vss ser_mux2
xs3 d3 d7 c312 c312b s3 vdd vss ser_mux2

* 625 MHZ STAGE
xeven s0 s1 c625 c625b even vdd vss ser_mux2
xodd s2 s3 c625 c625b odd vdd vss ser_mux2

* WIRE
xw312 c312 vss cparasitic c=30f $ 150 um spine to four cells
xw312b c312b vss cparasitic c=30f
xw625 c625 vss cparasitic c=16f $ 80 um to two cells
xw625b c625b vss cparasitic c=16f
xws0 s0 vss cparasitic c=8f $ 40 um between the stages
xws1 s1 vss cparasitic c=8f
xws2 s2 vss cparasitic c=8f
xws3 s3 vss cparasitic c=8f
xweven even vss cparasitic c=20f $ 100 um to the retimer
xwodd odd vss cparasitic c=20f

.ends
