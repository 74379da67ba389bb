Channel loss, conductor share, far-end crosstalk and dielectric loss tangent
* 50 ohm ports on both lines, no pads
Vport1 a_in 0 dc 0 ac 1 portnum 1 z0 50
Vport2 a_out 0 dc 0 ac 1 portnum 2 z0 50
Vport3 b_in 0 dc 0 ac 1 portnum 3 z0 50
Vport4 b_out 0 dc 0 ac 1 portnum 4 z0 50
Xchannel a_in a_out b_in b_out 0 channel

* One period of three sections of each kind, every port on one source, so that the
* source sees only the shunt admittance. Both board lines move together, which leaves
* Cmutual without voltage.
Vpackage package 0 dc 0 ac 1
Xpackage1 package p1_1 p1_2 p1_3 package p1_d1 p1_d2 0 channel_package_1
Xpackage2 package p2_1 p2_2 p2_3 package p2_d1 p2_d2 0 channel_package_2
Xpackage3 package p3_1 p3_2 p3_3 package p3_d1 p3_d2 0 channel_package_3
Vboard board 0 dc 0 ac 1
Xboard1 board a1_1 a1_2 a1_3 board a1_d1 a1_d2 board b1_1 b1_2 b1_3 board b1_d1 b1_d2 0 channel_board_1
Xboard2 board a2_1 a2_2 a2_3 board a2_d1 a2_d2 board b2_1 b2_2 b2_3 board b2_d1 b2_d2 0 channel_board_2
Xboard3 board a3_1 a3_2 a3_3 board a3_d1 a3_d2 board b3_1 b3_2 b3_3 board b3_d1 b3_d2 0 channel_board_3

.control
* loss tangent G/(omega C) of the shunt admittance
ac lin 1 0.1e9 0.1e9
let package_tan_delta_100mhz = real(i(vpackage))/imag(i(vpackage))
let board_tan_delta_100mhz = real(i(vboard))/imag(i(vboard))
print package_tan_delta_100mhz board_tan_delta_100mhz
ac lin 1 1e9 1e9
let package_tan_delta_1ghz = real(i(vpackage))/imag(i(vpackage))
let board_tan_delta_1ghz = real(i(vboard))/imag(i(vboard))
print package_tan_delta_1ghz board_tan_delta_1ghz
ac lin 1 4e9 4e9
let package_tan_delta_4ghz = real(i(vpackage))/imag(i(vpackage))
let board_tan_delta_4ghz = real(i(vboard))/imag(i(vboard))
print package_tan_delta_4ghz board_tan_delta_4ghz
ac lin 1 16e9 16e9
let package_tan_delta_16ghz = real(i(vpackage))/imag(i(vpackage))
let board_tan_delta_16ghz = real(i(vboard))/imag(i(vboard))
print package_tan_delta_16ghz board_tan_delta_16ghz

* spread from 0.1 to 16 GHz, highest over lowest less one
ac dec 50 0.1e9 16e9
let package_tan = real(i(vpackage))/imag(i(vpackage))
let board_tan = real(i(vboard))/imag(i(vboard))
let package_tan_delta_spread_pct = 100*(vecmax(package_tan)/vecmin(package_tan) - 1)
let board_tan_delta_spread_pct = 100*(vecmax(board_tan)/vecmin(board_tan) - 1)
print package_tan_delta_spread_pct board_tan_delta_spread_pct

sp lin 1 4e9 4e9
let loss_4ghz_db = -db(s_2_1)
let fext_4ghz_db = db(s_2_3)
print loss_4ghz_db fext_4ghz_db
set full = $curplot

* With the dielectric lossless, the loss that is left belongs to the conductors. Branches
* with corners below 4 GHz are opened and those above shorted, which keeps the capacitance
* at 4 GHz.
altermod channel_dielectric_below r=10k
altermod channel_dielectric_above r=1m
sp lin 1 4e9 4e9
let conductor_loss_4ghz_db = -db(s_2_1)
let conductor_share_pct = 100*conductor_loss_4ghz_db/{$full}.loss_4ghz_db
print conductor_loss_4ghz_db conductor_share_pct
.endc
.end
