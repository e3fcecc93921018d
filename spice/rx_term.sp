* Receiver termination and input common mode

.subckt rx_term padp padn inp inn vcm_in vdd vss

* termination
Rterm_p padp vcm_in {50*res_scale} $ 50 ohm to the common mode, matched to the channel
Rterm_n padn vcm_in {50*res_scale} $ matches Rterm_p

* pad capacitance
Cpad_p padp vss {150f*cap_scale} $ pad, ESD and bump
Cpad_n padn vss {150f*cap_scale} $ matches Cpad_p

* pad strap to the CTLE wire
Rstrap_p padp inp {1*res_scale} $ pad via stack, keeps the pad and the CTLE wire as two nodes
Rstrap_n padn inn {1*res_scale} $ matches Rstrap_p

* common-mode divider
Rcm_top vdd vcm_in {10k*res_scale} $ 0.6 V of 0.7 V with Rcm_bot, 10 uA, stays on while the lane idles
Rcm_bot vcm_in vss {60k*res_scale} $ 6/7 of vdd keeps the tails out of triode under the slvt pair
Ccm_bot vcm_in vss {20p*cap_scale} $ shunts pad pickup above 1 MHz, where it falls below the divider's 8.6 kohm
.ends rx_term
