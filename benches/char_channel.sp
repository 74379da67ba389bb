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

* neighbour DQ: the same fast step behind the same driver, pads and odt at both ends
Vneighbour nb_emf 0 dc 0 pwl(@neighbour@)
Rneighbour nb_emf nb_in @source_ohms@
Xpad_nb_tx nb_in 0 pad
Xpad_nb_rx nb_out 0 pad
Rneighbour_end nb_out 0 @odt_ohms@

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
