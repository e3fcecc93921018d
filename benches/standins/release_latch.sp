* Release latch stand-in
* Bench part only, for operating points. q follows d, as the latch does while
* it is open, so the start holds the reset that the chain carries.
.subckt release_latch d ck q vdd vss
Cd d vss 0.5f
Cck ck vss 0.3f
Bq qi vss v=v(d,vss)
Rq qi q 1k
Cq q vss 1f
.ends release_latch
