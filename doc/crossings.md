# Crossings

The five corners of the specification hold slow transistors with high passives and fast transistors with
low passives. The crossings below hold the other combinations that the specification's ranges allow. They
were run outside CI by `make crossings`: signoff/crossings.toml runs every bench of signoff/okatank.toml at
these corners on the netlist that okatank.toml names (the core extracted from its layout, the filter,
buffer and pads as schematic), and signoff/margins.toml and signoff/crossings_margins.toml run the
operating-point bench and the filter's headroom on the schematic. margins.toml holds ss_cold_rc_typical and
ss_hot_rc_low among its own corners in CI, because rows missed there once (doc/design_review.rst, case X1).
Where a row appears in both, the extracted figure is shown. This file is written by tools/crossings_table.py
from those runs' values.


| row | ss_cold_rc_typical | ff_hot_1v62 | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|
| gain_hi | 36.4 dB | 36.5 dB | 36.3 dB | 37.5 dB |
| gain_step | 12.4 dB | 12.3 dB | 12.4 dB | 12.1 dB |
| flat_hi | 2.75 dB | 3.03 dB | 3.1 dB | 2.85 dB |
| flat_lo | 2.18 dB | 2.44 dB | 2.5 dB | 1.66 dB |
| nf_hi | 2.02 dB | 2.44 dB | 2.5 dB | 2.29 dB |
| s11_hi | -12.8 dB | -9.65 dB | -9.8 dB | -10.5 dB |
| s11_lo | -12.8 dB | -9.65 dB | -9.8 dB | -10.5 dB |
| function | 36.4 dB | 36.5 dB | 36.3 dB | 37.5 dB |
| sk_stability | 5.8 dB | 6 dB | 6.01 dB | 5.44 dB |
| startup | 6.09 us | 1.51 us | 1.97 us | 4.66 us |
| sk_headroom | 0.258 V | 0.392 V | 0.362 V | 0.491 V |
| startup_slow (ramp=60u) | 0 us | 0 us | 0 us | 0 us |
| startup_slow (ramp=1m) | 0 us | 0 us | 0 us | 0 us |
| startup_dip (hold=2u vlow=0) | 2.05 us | 2.83 us | 3.22 us | 1.28 us |
| startup_dip (hold=2u vlow=0.65) | 1.85 us | 1.12 us | 1.4 us | 1 us |
| startup_dip (hold=20u vlow=0) | 3.17 us | 3.35 us | 3.76 us | 2.37 us |
| startup_dip (hold=20u vlow=0.65) | 3.02 us | 2.14 us | 2.51 us | 2.14 us |
| sat_margin | 0.135 V | 0.197 V | 0.157 V | 0.374 V |

Corners: ss_cold_rc_typical is ss, 1.62 V, -40 C, typical R and C; ff_hot_1v62 is ff, 1.62 V, 105 C, low R and C; ss_hot_rc_low is ss, 1.62 V, 105 C, low R and C; ff_cold_rc_high is ff, 1.98 V, -40 C, high R and C.
