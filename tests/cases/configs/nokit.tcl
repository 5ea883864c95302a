set kit nokit
set fc_ghz 7.96
set stopband_pct 5
set passband_db 0.5
set vdd_low 1.08
set vdd_high 1.32
