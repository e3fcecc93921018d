* Phase interpolator stand-in
* Bench part only. Output is the weighted sum of the signed I and Q inputs,
* Q weighted by the number of high th pins over 16, I by the rest, each input
* inverted when its sign pin is high. Gain 1.5, 16 GHz pole, common mode 0.5 V.
* No pin draws current.
.subckt pi i_p i_n q_p q_n sgn_i sgn_q th15 th14 th13 th12 th11 th10 th9 th8
+ th7 th6 th5 th4 th3 th2 th1 th0 outp outn nb_pi vdd vss
* input gates
Cip i_p vss 10f
Cin i_n vss 10f
Cqp q_p vss 10f
Cqn q_n vss 10f

* cells on Q over 16, each pin clamped to 0 or 1 within 5 % of its rail
Bwq wq vss v = (min(1, max(0, 10*v(th0,vss)/v(vdd,vss) - 4.5))
+ + min(1, max(0, 10*v(th1,vss)/v(vdd,vss) - 4.5))
+ + min(1, max(0, 10*v(th2,vss)/v(vdd,vss) - 4.5))
+ + min(1, max(0, 10*v(th3,vss)/v(vdd,vss) - 4.5))
+ + min(1, max(0, 10*v(th4,vss)/v(vdd,vss) - 4.5))
+ + min(1, max(0, 10*v(th5,vss)/v(vdd,vss) - 4.5))
+ + min(1, max(0, 10*v(th6,vss)/v(vdd,vss) - 4.5))
+ + min(1, max(0, 10*v(th7,vss)/v(vdd,vss) - 4.5))
+ + min(1, max(0, 10*v(th8,vss)/v(vdd,vss) - 4.5))
+ + min(1, max(0, 10*v(th9,vss)/v(vdd,vss) - 4.5))
+ + min(1, max(0, 10*v(th10,vss)/v(vdd,vss) - 4.5))
+ + min(1, max(0, 10*v(th11,vss)/v(vdd,vss) - 4.5))
+ + min(1, max(0, 10*v(th12,vss)/v(vdd,vss) - 4.5))
+ + min(1, max(0, 10*v(th13,vss)/v(vdd,vss) - 4.5))
+ + min(1, max(0, 10*v(th14,vss)/v(vdd,vss) - 4.5))
+ + min(1, max(0, 10*v(th15,vss)/v(vdd,vss) - 4.5)))/16

* signed sum
Bsum s vss v = 1.5*((1-v(wq,vss))*(1 - 2*min(1, max(0, 10*v(sgn_i,vss)/v(vdd,vss) - 4.5)))*v(i_p,i_n)
+ + v(wq,vss)*(1 - 2*min(1, max(0, 10*v(sgn_q,vss)/v(vdd,vss) - 4.5)))*v(q_p,q_n))

* pole at 16 GHz
Rp s f 1k
Cp f vss 10f

* outputs
Eop op vss vol = '0.5 + 0.5*v(f,vss)'
Eon on vss vol = '0.5 - 0.5*v(f,vss)'
Rop op outp 50
Ron on outn 50

* tail current while biased
Bsup vdd vss i = v(nb_pi,vss) > 0.1 ? 1m : 0
Rnb nb_pi vss 1g
.ends pi
