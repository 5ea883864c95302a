set kit ihp-sg13g2
set stopband_pct 1.5

set fc_ghz 8.2
set inductance_nh 0.8
set width_um 6
set spacing_um 2.1
set turns 2
set lead_um 4.25

set ratio 0.78
set gm_id 20
set divider 0.87
set rb_share 0.02
set wiring_ff 18.5
set vdd 1.2
set vtn 0.3
