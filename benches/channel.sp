orcfirdriver channel: differential loss and far-end crosstalk at 1.25 GHz
* Sources are +-1 V behind 50 Ohm a side, so the far-end differential voltage equals Sdd21 (100 Ohm).
.include build/channel/long.spice
.include build/channel/short.spice

* LONG, VICTIM DRIVEN
rlv_a1p lv_a1p 0 50
rlv_a1n lv_a1n 0 50
vlv_vp lv_svp 0 dc 0 ac 1
rlv_vp lv_svp lv_vp 50
vlv_vn lv_svn 0 dc 0 ac 1 180
rlv_vn lv_svn lv_vn 50
rlv_a2p lv_a2p 0 50
rlv_a2n lv_a2n 0 50
rlv_fa1p lv_fa1p 0 50
rlv_fa1n lv_fa1n 0 50
rlv_fvp lv_fvp 0 50
rlv_fvn lv_fvn 0 50
rlv_fa2p lv_fa2p 0 50
rlv_fa2n lv_fa2n 0 50
xlv lv_a1p lv_a1n lv_vp lv_vn lv_a2p lv_a2n lv_fa1p lv_fa1n lv_fvp lv_fvn lv_fa2p lv_fa2n channel_long

* LONG, AGGRESSOR 1 DRIVEN
vlx_a1p lx_sa1p 0 dc 0 ac 1
rlx_a1p lx_sa1p lx_a1p 50
vlx_a1n lx_sa1n 0 dc 0 ac 1 180
rlx_a1n lx_sa1n lx_a1n 50
rlx_vp lx_vp 0 50
rlx_vn lx_vn 0 50
rlx_a2p lx_a2p 0 50
rlx_a2n lx_a2n 0 50
rlx_fa1p lx_fa1p 0 50
rlx_fa1n lx_fa1n 0 50
rlx_fvp lx_fvp 0 50
rlx_fvn lx_fvn 0 50
rlx_fa2p lx_fa2p 0 50
rlx_fa2n lx_fa2n 0 50
xlx lx_a1p lx_a1n lx_vp lx_vn lx_a2p lx_a2n lx_fa1p lx_fa1n lx_fvp lx_fvn lx_fa2p lx_fa2n channel_long

* LONG, AGGRESSOR 2 DRIVEN
rly_a1p ly_a1p 0 50
rly_a1n ly_a1n 0 50
rly_vp ly_vp 0 50
rly_vn ly_vn 0 50
vly_a2p ly_sa2p 0 dc 0 ac 1
rly_a2p ly_sa2p ly_a2p 50
vly_a2n ly_sa2n 0 dc 0 ac 1 180
rly_a2n ly_sa2n ly_a2n 50
rly_fa1p ly_fa1p 0 50
rly_fa1n ly_fa1n 0 50
rly_fvp ly_fvp 0 50
rly_fvn ly_fvn 0 50
rly_fa2p ly_fa2p 0 50
rly_fa2n ly_fa2n 0 50
xly ly_a1p ly_a1n ly_vp ly_vn ly_a2p ly_a2n ly_fa1p ly_fa1n ly_fvp ly_fvn ly_fa2p ly_fa2n channel_long

* SHORT, VICTIM DRIVEN
rsv_a1p sv_a1p 0 50
rsv_a1n sv_a1n 0 50
vsv_vp sv_svp 0 dc 0 ac 1
rsv_vp sv_svp sv_vp 50
vsv_vn sv_svn 0 dc 0 ac 1 180
rsv_vn sv_svn sv_vn 50
rsv_a2p sv_a2p 0 50
rsv_a2n sv_a2n 0 50
rsv_fa1p sv_fa1p 0 50
rsv_fa1n sv_fa1n 0 50
rsv_fvp sv_fvp 0 50
rsv_fvn sv_fvn 0 50
rsv_fa2p sv_fa2p 0 50
rsv_fa2n sv_fa2n 0 50
xsv sv_a1p sv_a1n sv_vp sv_vn sv_a2p sv_a2n sv_fa1p sv_fa1n sv_fvp sv_fvn sv_fa2p sv_fa2n channel_short

* SHORT, AGGRESSOR 1 DRIVEN
vsx_a1p sx_sa1p 0 dc 0 ac 1
rsx_a1p sx_sa1p sx_a1p 50
vsx_a1n sx_sa1n 0 dc 0 ac 1 180
rsx_a1n sx_sa1n sx_a1n 50
rsx_vp sx_vp 0 50
rsx_vn sx_vn 0 50
rsx_a2p sx_a2p 0 50
rsx_a2n sx_a2n 0 50
rsx_fa1p sx_fa1p 0 50
rsx_fa1n sx_fa1n 0 50
rsx_fvp sx_fvp 0 50
rsx_fvn sx_fvn 0 50
rsx_fa2p sx_fa2p 0 50
rsx_fa2n sx_fa2n 0 50
xsx sx_a1p sx_a1n sx_vp sx_vn sx_a2p sx_a2n sx_fa1p sx_fa1n sx_fvp sx_fvn sx_fa2p sx_fa2n channel_short

* SHORT, AGGRESSOR 2 DRIVEN
rsy_a1p sy_a1p 0 50
rsy_a1n sy_a1n 0 50
rsy_vp sy_vp 0 50
rsy_vn sy_vn 0 50
vsy_a2p sy_sa2p 0 dc 0 ac 1
rsy_a2p sy_sa2p sy_a2p 50
vsy_a2n sy_sa2n 0 dc 0 ac 1 180
rsy_a2n sy_sa2n sy_a2n 50
rsy_fa1p sy_fa1p 0 50
rsy_fa1n sy_fa1n 0 50
rsy_fvp sy_fvp 0 50
rsy_fvn sy_fvn 0 50
rsy_fa2p sy_fa2p 0 50
rsy_fa2n sy_fa2n 0 50
xsy sy_a1p sy_a1n sy_vp sy_vn sy_a2p sy_a2n sy_fa1p sy_fa1n sy_fvp sy_fvn sy_fa2p sy_fa2n channel_short

.control
ac lin 1 1.25g 1.25g
let long_loss_db = -db(v(lv_fvp) - v(lv_fvn))
let short_loss_db = -db(v(sv_fvp) - v(sv_fvn))
print long_loss_db short_loss_db
let long_fext_db = db(v(lx_fvp) - v(lx_fvn))
print long_fext_db
let long_fext_db = db(v(ly_fvp) - v(ly_fvn))
print long_fext_db
let short_fext_db = db(v(sx_fvp) - v(sx_fvn))
print short_fext_db
let short_fext_db = db(v(sy_fvp) - v(sy_fvn))
print short_fext_db
.endc
.end
