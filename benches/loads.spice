* Bench loads around the macro

* Choke DC resistance, 8.2 ohm unless a row sets it
.param rchoke = 8.2

* Collector choke, 10 nH with Q = 15 at 1.95 GHz, and next stage
vcoll vcc choke 0
lchoke choke choke_dc 10n
rchoke_loss choke choke_dc 1.84k
rchoke_dc choke_dc coll {rchoke}
cblock coll next 10p
rnext next 0 50

* RF input terminated through a block
cin rfin rf_term 10p
rin rf_term 0 50

* Sense pin held at 1.0 V
vsense isense 0 1.0
