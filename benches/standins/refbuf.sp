* Reference buffer stand-in
* Bench part only. Each pair is a limiting buffer with a 16 GHz pole, so oi
* follows ri and oq follows rq. Output common mode 0.5 V, 0.5 Vppd at most.
.subckt refbuf ri_p ri_n rq_p rq_n oi_p oi_n oq_p oq_n nb_ref vdd vss
* input gates
Cip ri_p vss 10f
Cin ri_n vss 10f
Cqp rq_p vss 10f
Cqn rq_n vss 10f

* limit
Bli li vss v = 0.25*tanh(v(ri_p,ri_n)/0.2)
Blq lq vss v = 0.25*tanh(v(rq_p,rq_n)/0.2)

* pole at 16 GHz
Rpi li fi 1k
Cpi fi vss 10f
Rpq lq fq 1k
Cpq fq vss 10f

* outputs
Eip oip vss vol = '0.5 + 0.5*v(fi,vss)'
Ein oin vss vol = '0.5 - 0.5*v(fi,vss)'
Eqp oqp vss vol = '0.5 + 0.5*v(fq,vss)'
Eqn oqn vss vol = '0.5 - 0.5*v(fq,vss)'
Roip oip oi_p 50
Roin oin oi_n 50
Roqp oqp oq_p 50
Roqn oqn oq_n 50

* tail current while biased
Bsup vdd vss i = v(nb_ref,vss) > 0.1 ? 1m : 0
Rnb nb_ref vss 1g
.ends refbuf
