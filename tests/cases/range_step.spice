* stand-in: out rests at 0.55 V; each range edge reaches it through a high-pass of tau_s, a times the pin's
* step (as a fraction of vdd) after a rising edge and b times after a falling one; supply current 6.8 mA
rin port 0 50
rsupply vdd 0 265
bpin pin 0 v=v(range)/v(vdd)
chp pin hp 1p
rhp hp 0 {tau_s/1p}
bout out 0 v=0.55 + (v(hp) > 0 ? a*v(hp) : b*v(hp))
cadc out 0 2p
