* sweep.ctl: the AC sweep of every block bench
* A sweep that makes no plot leaves the last one current, and ngspice goes on after
* the errors that follow, so the run quits here instead.
set sweep_before = "$curplot"
ac lin 1001 4g 14g
strcmp sweep_same "$curplot" "$sweep_before"
if $sweep_same = 0
  echo "error: the AC sweep made no plot"
  quit 1
end
