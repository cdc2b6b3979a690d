* Trim at mid-code, input connected, latch clock stopped.
vcode5 CODE5 0 {vdd}
vcode4 CODE4 0 0
vcode3 CODE3 0 0
vcode2 CODE2 0 0
vcode1 CODE1 0 0
vcode0 CODE0 0 0
vshort CAL_SHORT 0 0
vlatch LATCH_CLK 0 0
