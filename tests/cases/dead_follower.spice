* stand-in: the follower stand-in with its bias in the zero-current state (leakage only)
.subckt stand_chain port out
rin port 0 50
eskout skout 0 port 0 10
efollow follow 0 skout 0 0.9
rfollow follow out 1k
.ends stand_chain
xdut port out stand_chain
rsupply vdd 0 1e7
cadc out 0 2p
