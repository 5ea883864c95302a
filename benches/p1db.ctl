* p1db.ctl: the power sweep of tone.ctl from -40 dBm in 2.5 dB steps, on until |Sdd21|
* has risen 1 dB above its value at -40 dBm and at least to -15 dBm; the crossing is
* interpolated linearly in dB between the two steps around it
set p1_dbm = -40
set p1_found = 0
set p1_rise_before = 0
set p1_small = 0
repeat 21
  if $p1_found = 0 or $p1_dbm le -15
    set tone_dbm = "$p1_dbm"
.include tone.ctl
    if $p1_dbm = -40
      set p1_small = "$&tone_db"
    end
    let p1_v = tone_db - $p1_small
    set p1_rise = "$&p1_v"
    if $p1_dbm = -15
.include large.ctl
    end
    if $p1_found = 0 and $p1_rise ge 1
      let p1_v = $p1_dbm - 2.5 + 2.5*(1 - $p1_rise_before)/($p1_rise - $p1_rise_before)
      set p1_result = "$&p1_v"
      set p1_found = 1
    end
    set p1_rise_before = "$p1_rise"
    set p1_plot = "$curplot"
    destroy $p1_plot
    let p1_v = $p1_dbm + 2.5
    set p1_dbm = "$&p1_v"
  end
end
echo "s21_small_db = $p1_small"
echo "s21_small_ac_db = $p1_ac_db"
if $p1_found = 0
  echo "error: |Sdd21| did not rise by 1 dB up to +10 dBm"
  quit 1
end
echo "p1db_dbm = $p1_result"
