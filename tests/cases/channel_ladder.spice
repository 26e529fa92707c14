.subckt ladder tx_p tx_n rx_p rx_n
rp1 tx_p p1 1.5
lp1 p1 p2 2.5n
cp2 p2 0 0.9p
rp2 p2 p3 1.7
lp2 p3 p4 2.4n
cp4 p4 0 1.1p
rp3 p4 p5 1.2
lp3 p5 rx_p 2.6n
cp6 rx_p 0 0.4p
rn1 tx_n n1 1.4
ln1 n1 n2 2.7n
cn2 n2 0 1p
rn2 n2 n3 1.9
ln2 n3 n4 2.2n
cn4 n4 0 0.8p
rn3 n4 n5 1.1
ln3 n5 rx_n 2.9n
cn6 rx_n 0 0.5p
cx2 p2 n2 0.3p
cx4 p4 n4 0.2p
rx rx_p rx_n 300
* g1 breaks reciprocity, as a fitted user channel may
g1 n4 0 p4 0 20m
.ends
