* stand-in: 4 mA from vdd out of the source pin through a board inductor, tank 2 ten times the port
.subckt stand_board s
ls s nls 22n
rls nls 0 0.3686
.ends stand_board
xboard s stand_board
rm1 vdd s {1.8/4e-3}
rin port 0 50
bt2 t2 0 v=10*v(port)
rsupply vdd 0 1k
