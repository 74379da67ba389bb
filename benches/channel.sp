Channel loss, conductor share and far-end crosstalk at 4 GHz
* 50 ohm ports on both lines, no pads
Vport1 a_in 0 dc 0 ac 1 portnum 1 z0 50
Vport2 a_out 0 dc 0 ac 1 portnum 2 z0 50
Vport3 b_in 0 dc 0 ac 1 portnum 3 z0 50
Vport4 b_out 0 dc 0 ac 1 portnum 4 z0 50
Xchannel a_in a_out b_in b_out 0 channel

.control
sp lin 1 4e9 4e9
let loss_4ghz_db = -db(s_2_1)
let fext_4ghz_db = db(s_2_3)
print loss_4ghz_db fext_4ghz_db
set full = $curplot

* With the dielectric lossless, the loss that is left belongs to the conductors.
altermod channel_board_dielectric r=1m
altermod channel_package_dielectric r=1m
sp lin 1 4e9 4e9
let conductor_loss_4ghz_db = -db(s_2_1)
let conductor_share_pct = 100*conductor_loss_4ghz_db/{$full}.loss_4ghz_db
print conductor_loss_4ghz_db conductor_share_pct
.endc
.end
