* Ammeters on the ten unit collectors

vc0 coll c0 0
vc1 coll c1 0
vc2 coll c2 0
vc3 coll c3 0
vc4 coll c4 0
vc5 coll c5 0
vc6 coll c6 0
vc7 coll c7 0
vc8 coll c8 0
vc9 coll c9 0
