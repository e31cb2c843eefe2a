* okatank board: DC block and the four off-chip inductors
* each inductor carries the series loss of Q = 30 at 80 MHz: r = 2 pi 80 MHz L / 30

.subckt okt_board port g s t1 t2 vdd vss
+ lg=168n ls=23n l1=440n l2=750n cdc=1n

* dc block
cdc port nc {cdc}

* gate inductor
lg nc nlg {lg}
rlg nlg g {2*3.14159265*80e6*lg/30}

* source degeneration
ls s nls {ls}
rls nls vss {2*3.14159265*80e6*ls/30}

* tank 1 and tank 2 supply feeds
l1 vdd nl1 {l1}
rl1 nl1 t1 {2*3.14159265*80e6*l1/30}
l2 vdd nl2 {l2}
rl2 nl2 t2 {2*3.14159265*80e6*l2/30}

.ends okt_board
