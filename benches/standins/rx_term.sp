* Termination stand-in
* Bench part only. Same as the planned block: 50 Ohm to vcm_in, pad caps and a
* bypassed divider, so vcm_in is 0.45 V at 0.7 V and follows vdd.
.subckt rx_term padp padn inp inn vcm_in vdd vss
* pads
Rtp padp vcm_in {50*res_scale}
Rtn padn vcm_in {50*res_scale}
Cpp padp vss {150f*cap_scale}
Cpn padn vss {150f*cap_scale}
Rip padp inp 1m
Rin padn inn 1m

* common mode divider
Rup vdd vcm_in {5k*res_scale}
Rdn vcm_in vss {9k*res_scale}
Cby vcm_in vss {2p*cap_scale}
.ends rx_term
