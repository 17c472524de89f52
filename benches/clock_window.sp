* ser_8to2 and tap_retimer under one shift of ck625 and ck312 against cki
.include "clock_window.inc"

* SLICE PINS
xwcki cki 0 cparasitic c=10f $ 50 um from the slice edge to each buffer, as in tx_slice
xwckib ckib 0 cparasitic c=10f
xwckq ckq 0 cparasitic c=10f
xwckqb ckqb 0 cparasitic c=10f
xwck625 ck625 0 cparasitic c=10f
xwck312 ck312 0 cparasitic c=10f
xwd0 d0 0 cparasitic c=10f
xwd1 d1 0 cparasitic c=10f
xwd2 d2 0 cparasitic c=10f
xwd3 d3 0 cparasitic c=10f
xwd4 d4 0 cparasitic c=10f
xwd5 d5 0 cparasitic c=10f
xwd6 d6 0 cparasitic c=10f
xwd7 d7 0 cparasitic c=10f

* QUADRATURE CLOCK BUFFERS
xbuffer_i cki ci ci_n vdd 0 clk_buf
xbuffer_ib ckib cib cib_n vdd 0 clk_buf
xbuffer_q ckq cq cq_n vdd 0 clk_buf
xbuffer_qb ckqb cqb cqb_n vdd 0 clk_buf

* SIGNS
vpre2_s pre2_s 0 0
vpre1_s pre1_s 0 0
vpost1_s post1_s 0 0
vpost2_s post2_s 0 0

* DATA PATH
xserializer d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck625 even odd vdd 0 ser_8to2
xretimer even odd ci ci_n cib cib_n cq cq_n cqb cqb_n pre2_s pre1_s post1_s post2_s
+ p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 vdd 0 tap_retimer

* DRIVER INPUTS
* The segments' gates stand in for sst_driver, 1.5 fF a unit, with all of a tap's units on it.
xload_p0 p0 0 cparasitic c=22.5f $ 15 units
xload_n0 n0 0 cparasitic c=22.5f
xload_p1 p1 0 cparasitic c=22.5f $ 15 units
xload_n1 n1 0 cparasitic c=22.5f
xload_p2 p2 0 cparasitic c=126f $ 84 units
xload_n2 n2 0 cparasitic c=126f
xload_p3 p3 0 cparasitic c=22.5f $ 15 units
xload_n3 n3 0 cparasitic c=22.5f
xload_p4 p4 0 cparasitic c=46.5f $ 31 units
xload_n4 n4 0 cparasitic c=46.5f

.control
run
wrdata window.data v(even) v(odd) v(ci) v(cib) v(p0)-v(n0) v(p1)-v(n1) v(p2)-v(n2) v(p3)-v(n3) v(p4)-v(n4)
quit
.endc
.end
