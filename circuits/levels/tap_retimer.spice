.subckt tap_retimer even odd ci ci_n cib cib_n cq cq_n cqb cqb_n pre2_s pre1_s post1_s post2_s
+ p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 vdd vss

* EVEN CHAIN
* A latch takes the clock pair that is high while it is transparent: one that closes on the rising
* edge of I takes cib. Latches that close on the falling edge of I take cib_n rather than ci, so
* that ci carries the I muxes alone and about the load of cq, which holds the I-Q error at the
* muxes to a few ps.
xe0 even cib cib_n e0 e0b vdd vss rt_latch $ closes on I rise
xe1 e0 cqb cqb_n e1 e1b vdd vss rt_latch $ closes on Q rise
xe2 e1 cib_n cib e2 e2b vdd vss rt_latch $ closes on I fall
xe3 e2 cq cq_n e3 e3b vdd vss rt_latch $ closes on Q fall
xe4 e3 cib cib_n e4 e4b vdd vss rt_latch $ closes on I rise

* ODD CHAIN
xo0 odd cib cib_n o0 o0b vdd vss rt_latch $ closes on I rise
xo1 o0 cib_n cib o1 o1b vdd vss rt_latch $ closes on I fall
xo2 o1 cq cq_n o2 o2b vdd vss rt_latch $ closes on Q fall
xo3 o2 cib cib_n o3 o3b vdd vss rt_latch $ closes on I rise
xo4 o3 cqb cqb_n o4 o4b vdd vss rt_latch $ closes on Q rise
xo5 o4 cib_n cib o5 o5b vdd vss rt_latch $ closes on I fall

* SIGNS
xs0e e0 e0b pre2_s t0e vdd vss sign_swap
xs0o o1 o1b pre2_s t0o vdd vss sign_swap
xs1e e1 e1b pre1_s t1e vdd vss sign_swap
xs1o o2 o2b pre1_s t1o vdd vss sign_swap
xs3e e3 e3b post1_s t3e vdd vss sign_swap
xs3o o4 o4b post1_s t3o vdd vss sign_swap
xs4e e4 e4b post2_s t4e vdd vss sign_swap
xs4o o5 o5b post2_s t4o vdd vss sign_swap

* FINAL MUXES AND PREDRIVERS
* Taps 2 and 3 pass their odd latch in the high half of their clock. A further T is even and odd
* swapped and half a clock period added, which keeps every tap T/2 after the one before.
xm0 t0e t0o ci ci_n p0 n0 vdd vss tap_side
xm1 t1e t1o cq cq_n p1 n1 vdd vss tap_side
xm2 o3 e2 ci ci_n p2 n2 vdd vss tap_main
xm3 t3o t3e cq cq_n p3 n3 vdd vss tap_side
xm4 t4e t4o ci ci_n p4 n4 vdd vss tap_post2

* WIRE, CLOCKS
xwci ci vss cparasitic c=30f $ 150 um spines along the latch row
xwcin ci_n vss cparasitic c=30f
xwcib cib vss cparasitic c=30f
xwcibn cib_n vss cparasitic c=30f
xwcq cq vss cparasitic c=30f
xwcqn cq_n vss cparasitic c=30f
xwcqb cqb vss cparasitic c=30f
xwcqbn cqb_n vss cparasitic c=30f

* WIRE, LATCHES
xwe0 e0 vss cparasitic c=3f $ 15 um between neighbours
xwe1 e1 vss cparasitic c=3f
xwe2 e2 vss cparasitic c=3f
xwe3 e3 vss cparasitic c=3f
xwe4 e4 vss cparasitic c=3f
xwo0 o0 vss cparasitic c=3f
xwo1 o1 vss cparasitic c=3f
xwo2 o2 vss cparasitic c=3f
xwo3 o3 vss cparasitic c=3f
xwo4 o4 vss cparasitic c=3f
xwo5 o5 vss cparasitic c=3f

* WIRE, MUX INPUTS
xwt0e t0e vss cparasitic c=2f $ 10 um from sign swap to mux
xwt0o t0o vss cparasitic c=2f
xwt1e t1e vss cparasitic c=2f
xwt1o t1o vss cparasitic c=2f
xwt3e t3e vss cparasitic c=2f
xwt3o t3o vss cparasitic c=2f
xwt4e t4e vss cparasitic c=2f
xwt4o t4o vss cparasitic c=2f

* WIRE, TO THE DRIVER
xwp0 p0 vss cparasitic c=20f $ 100 um to the segments of one tap
xwn0 n0 vss cparasitic c=20f
xwp1 p1 vss cparasitic c=20f
xwn1 n1 vss cparasitic c=20f
xwp2 p2 vss cparasitic c=40f $ 200 um along all 18 segments of a leg
xwn2 n2 vss cparasitic c=40f
xwp3 p3 vss cparasitic c=20f
xwn3 n3 vss cparasitic c=20f
xwp4 p4 vss cparasitic c=20f
xwn4 n4 vss cparasitic c=20f

.ends
