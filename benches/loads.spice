* Bench loads around the macro

* Collector choke and next stage
vcoll vcc choke 0
lchoke choke choke_r 10n
rchoke choke_r coll 8.2
cblock coll next 10p
rnext next 0 50

* RF input terminated through a block
cin rfin rf_term 10p
rin rf_term 0 50

* Sense pin held at 1.0 V
vsense isense 0 1.0
