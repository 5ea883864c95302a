* sweep.ctl: the AC sweep of every block bench
* The calibration narrows it to sweep_points from sweep_from to sweep_to on the same
* 10 MHz grid. A sweep that makes no plot leaves the last one current, and ngspice goes
* on after the errors that follow, so the run quits here instead.
set sweep_before = "$curplot"
if $?sweep_points
  ac lin $sweep_points $sweep_from $sweep_to
else
  ac lin 1001 4g 14g
end
strcmp sweep_same "$curplot" "$sweep_before"
if $sweep_same = 0
  echo "error: the AC sweep made no plot"
  quit 1
end
