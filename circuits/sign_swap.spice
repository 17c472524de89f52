.subckt sign_swap d db sign q vdd vss

* SELECT COMPLEMENT
xps signb sign vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static code, minimum
xns signb sign vss vss sg13_lv_nmos w=0.15u l=0.13u $ static code, minimum

* TRUE STREAM
xnt q signb d vss sg13_lv_nmos w=0.6u l=0.13u $ settles well inside the quarter period before the mux selects it
xpt q sign d vdd sg13_lv_pmos w=1.2u l=0.13u $ twice the nmos for equal edges

* COMPLEMENT STREAM
xnc q sign db vss sg13_lv_nmos w=0.6u l=0.13u $ as the true stream
xpc q signb db vdd sg13_lv_pmos w=1.2u l=0.13u $ as the true stream

.ends
