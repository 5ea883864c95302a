proof: critical tail current of the tank's pair by bisection on the kick's envelope
.include tank.cir
IKICK TANK_N TANK_P DC 0 PULSE(0 1m 1n 1p 1p 1p 1)
.csparam design = {itail}

.control
pre_set num_threads=1

* The envelope after the kick grows above the critical current and decays below it. A fast
* growth limits before the early window, so an early envelope above the kick's also counts,
* and so does one above 0.1 V in the first window, some thirty times what the kick alone
* leaves there; at ten times the wide design's current the growth limits before 2.5 ns and
* then sags a little.
* The comparison is gt, since > in a control line redirects the output.
* Loop state stays in the const plot, since each tran makes a plot of its own.
let low = design/10
let high = design*10
let step = 0
while step < 18
  if step = 0
    let middle = low
  else
    if step = 1
      let middle = high
    else
      let middle = sqrt(low*high)
    end
  end
  set current = $&middle
  alter itail dc = $current
  tran 2p 20n 0 2p
  let envelope = abs(v(tank_p) - v(tank_n))
  meas tran start max envelope from=1.5n to=3n
  meas tran early max envelope from=6n to=8n
  meas tran late max envelope from=18n to=20n
  let grew = (late gt early) or (early gt start) or (start gt 0.1)
  set grew = $&grew
  setplot const
  destroy all
  if step = 0
    if $grew = 1
      echo "critical: the envelope grows at a tenth of the design current"
      quit 1
    end
  end
  if step = 1
    if $grew = 0
      echo "critical: the envelope decays at ten times the design current"
      quit 1
    end
  end
  if step > 1
    if $grew = 1
      let high = middle
    else
      let low = middle
    end
  end
  let step = step + 1
end

let critical = sqrt(low*high)
set current = $&critical
alter itail dc = $current
op
let gm_crit_ms = (@n.xmn1.nsg13_lv_nmos[gm] + @n.xmp1.nsg13_lv_pmos[gm])*1e3
let current_crit_ua = critical/2*1e6
echo "current_crit_ua = $&current_crit_ua"
echo "gm_crit_ms = $&gm_crit_ms"
.endc
.end
