* @name@ channel
etx_p_@name@ tx_source_p_@name@ 0 drive 0 0.5
etx_n_@name@ tx_source_n_@name@ 0 drive 0 -0.5
rtx_p_@name@ tx_source_p_@name@ tx_p_@name@ 50
rtx_n_@name@ tx_source_n_@name@ tx_n_@name@ 50
ctx_p_@name@ tx_p_@name@ 0 200f
ctx_n_@name@ tx_n_@name@ 0 200f
xchannel_@name@ tx_p_@name@ tx_n_@name@ rx_p_@name@ rx_n_@name@ @subckt@
ginject_p_@name@ 0 rx_p_@name@ inject_p 0 1
ginject_n_@name@ 0 rx_n_@name@ inject_n 0 1
