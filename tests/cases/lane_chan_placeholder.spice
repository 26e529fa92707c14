* placeholder channel for the lane bench when channel/chan_14db.spice is absent
* 16 lossy sections per leg, about 14 dB of loss at 800 MHz between 50 ohm ports
.subckt lane_section a b
r_series a skin 0.25
r_skin skin mid 6.25
l_skin skin mid 9.95n
l_series mid b 3.125n
c_shunt b 0 1.25p
r_dielectric b loss 352
c_dielectric loss 0 0.565p
.ends lane_section

.subckt chan_14db tx_p tx_n rx_p rx_n
xp1 tx_p p1 lane_section
xp2 p1 p2 lane_section
xp3 p2 p3 lane_section
xp4 p3 p4 lane_section
xp5 p4 p5 lane_section
xp6 p5 p6 lane_section
xp7 p6 p7 lane_section
xp8 p7 p8 lane_section
xp9 p8 p9 lane_section
xp10 p9 p10 lane_section
xp11 p10 p11 lane_section
xp12 p11 p12 lane_section
xp13 p12 p13 lane_section
xp14 p13 p14 lane_section
xp15 p14 p15 lane_section
xp16 p15 rx_p lane_section
xn1 tx_n n1 lane_section
xn2 n1 n2 lane_section
xn3 n2 n3 lane_section
xn4 n3 n4 lane_section
xn5 n4 n5 lane_section
xn6 n5 n6 lane_section
xn7 n6 n7 lane_section
xn8 n7 n8 lane_section
xn9 n8 n9 lane_section
xn10 n9 n10 lane_section
xn11 n10 n11 lane_section
xn12 n11 n12 lane_section
xn13 n12 n13 lane_section
xn14 n13 n14 lane_section
xn15 n14 n15 lane_section
xn16 n15 rx_n lane_section
.ends chan_14db
