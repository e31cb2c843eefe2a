* stand-in: the filter's output at ten times the port, a follower of gain 0.9 behind 1 kohm into the 2 pF load
.subckt stand_chain port out
rin port 0 50
eskout skout 0 port 0 10
efollow follow 0 skout 0 0.9
rfollow follow out 1k
.ends stand_chain
xdut port out stand_chain
rsupply vdd 0 265
cadc out 0 2p
