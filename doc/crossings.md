# Crossings

The five corners of the specification hold slow transistors with high passives and fast transistors with
low passives. The crossings below hold the other combinations that the specification's ranges allow. They
were run outside CI by `make crossings`: characterise/crossings.toml runs every bench of signoff/okatank.toml
at these corners on the netlists that okatank.toml names (the core, the filter and the buffer extracted from
their layouts, the pads as schematic), and signoff/margins.toml and characterise/crossings_margins.toml run the
operating-point bench and the filter's headroom on the schematic. margins.toml holds ss_cold_rc_typical and
ss_hot_rc_low among its own corners in CI, because rows missed there once (doc/design_review.rst, case X1).
Where a row appears in both, the extracted figure is shown. This file is written by tools/crossings_table.py
from those runs' values.


| row | ss_cold_rc_typical | ff_hot_1v62 | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|
| gain_hi | 35.1 dB | 35.7 dB | 35.5 dB | 36.4 dB |
| gain_step | 12.3 dB | 12.3 dB | 12.2 dB | 13 dB |
| flat_hi | 2.64 dB | 3.04 dB | 3.1 dB | 3.31 dB |
| flat_lo | 2.23 dB | 2.54 dB | 2.59 dB | 1.84 dB |
| nf_hi | 2.11 dB | 2.5 dB | 2.56 dB | 2.37 dB |
| s11_hi | -12.9 dB | -10 dB | -10.2 dB | -10.2 dB |
| s11_lo | -12.9 dB | -10 dB | -10.2 dB | -10.2 dB |
| function | 35.1 dB | 35.7 dB | 35.5 dB | 36.4 dB |
| sk_stability | 6.09 dB | 6.33 dB | 6.33 dB | 5.72 dB |
| startup | 6.13 us | 1.54 us | 1.96 us | 4.66 us |
| model_agree | 0.0715 dB | 0.0561 dB | 0.0611 dB | 0.0062 dB |
| sk_headroom | 0.298 V | 0.455 V | 0.42 V | 0.565 V |
| startup_slow (ramp=60u) | 0 us | 0 us | 0 us | 0 us |
| startup_slow (ramp=1m) | 0 us | 0 us | 0 us | 0 us |
| startup_dip (hold=2u vlow=0) | 2.1 us | 2.84 us | 3.24 us | 1.3 us |
| startup_dip (hold=2u vlow=0.65) | 1.81 us | 1.09 us | 1.42 us | 1 us |
| startup_dip (hold=20u vlow=0) | 3.16 us | 3.37 us | 3.77 us | 2.37 us |
| startup_dip (hold=20u vlow=0.65) | 3.05 us | 2.15 us | 2.5 us | 2.15 us |
| expansion_lo | -0.555 dB | -1.29 dB | -1.5 dB | -0.108 dB |
| range_open_current | 0 uA | 0 uA | 0 uA | 0 uA |
| range_open_high | 4e-05 dB | 1e-05 dB | 4e-05 dB | 1e-05 dB |
| sat_margin | 0.175 V | 0.227 V | 0.209 V | 0.448 V |

Corners: ss_cold_rc_typical is ss, 1.62 V, -40 C, typical R and C; ff_hot_1v62 is ff, 1.62 V, 105 C, low R and C; ss_hot_rc_low is ss, 1.62 V, 105 C, low R and C; ff_cold_rc_high is ff, 1.98 V, -40 C, high R and C.
