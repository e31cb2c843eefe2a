* stand-in: a chip whose bias stays at zero current, leakage only
rin port 0 50
rleak vdd 0 10meg
rout out 0 1k
