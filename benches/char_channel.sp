char_channel: channel with the driver's source impedance, both pads and the odt's resistance
.include @header@
.include @netlist@

* the driver as a fast open-circuit step behind its measured source impedance
Vemf emf 0 dc 0 pwl(@emf@)
Rsource emf dq_tx @source_ohms@
Xpad_tx dq_tx 0 pad
Xchannel dq_tx dq_rx nb_in nb_out 0 channel

* receive pad and the odt's resistance at the mid level
Xpad_rx dq_rx 0 pad
Rodt dq_rx odt_meter @odt_ohms@
Vodt odt_meter 0 0

* neighbour through 50 ohm with 20 ps edges, 50 ohm at its far end, as the lane
Vneighbour nb_source 0 dc 0 pwl(@neighbour@)
Rneighbour nb_source nb_in 50
Rneighbour_end nb_out 0 50

.control
alter vemf dc = 1
op
let channel_tx = v(dq_tx)
let channel_rx = v(dq_rx)
let channel_current = i(vodt)
print channel_tx channel_rx channel_current
alter vemf dc = 0
tran 1p @stop@ 0 2p
set wr_singlescale
set wr_vecnames
wrdata channel.txt v(dq_rx) v(dq_tx)
.endc
.end
