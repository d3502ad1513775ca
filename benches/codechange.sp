* tunrosc code change: all five TRIM bits flip while the ring runs
.include $header
.include $netlist
.include $kit

* supplies
vsupply vdd 0 {vdd}
vdrive vdrv 0 {vdd}

* enable driver
venable_src enable_src 0 pwl(0 0 20n 0 21n {vdd})
xenable_drv enable_src 0 0 vdrv vdrv enable sky130_fd_sc_hd__buf_1

* trim drivers
* The control loop below steps these sources with alter, which gives no ramp, so
* each one charges its buffer input through 1 kohm and 1 pF.
vcode4_src code4_src 0 dc $level4
vcode3_src code3_src 0 dc $level3
vcode2_src code2_src 0 dc $level2
vcode1_src code1_src 0 dc $level1
vcode0_src code0_src 0 dc $level0
rcode4 code4_src code4 1k
rcode3 code3_src code3 1k
rcode2 code2_src code2 1k
rcode1 code1_src code1 1k
rcode0 code0_src code0 1k
ccode4 code4 0 1p
ccode3 code3 0 1p
ccode2 code2 0 1p
ccode1 code1 0 1p
ccode0 code0 0 1p
xtrim4_drv code4 0 0 vdrv vdrv trim4 sky130_fd_sc_hd__buf_1
xtrim3_drv code3 0 0 vdrv vdrv trim3 sky130_fd_sc_hd__buf_1
xtrim2_drv code2 0 0 vdrv vdrv trim2 sky130_fd_sc_hd__buf_1
xtrim1_drv code1 0 0 vdrv vdrv trim1 sky130_fd_sc_hd__buf_1
xtrim0_drv code0 0 0 vdrv vdrv trim0 sky130_fd_sc_hd__buf_1

* oscillator
xdut vdd 0 enable trim4 trim3 trim2 trim1 trim0 clk tunrosc

* toggle flip-flop load and clock wire
xload clk q_n 0 0 vdd vdd q q_n sky130_fd_sc_hd__dfxbp_1
cclk_wire clk 0 10f
.nodeset v(q)=0 v(q_n)={vdd}

* step control
* With the default charge tolerance a CLK edge passed in three or four steps,
* and at ff_hot the load flip-flop's Q then toggled twice on one edge, so the
* tolerance is 1 fC as in the disable deck. The 0.5 ns cap keeps the period
* within 0.3 % of a run with trtol=1 and a 0.25 ns cap, at less than half its
* cost, and KLU saves another fifth.
.option method=gear chgtol=1e-15 klu
.save v(clk) v(q) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

.control
* The bench fills in this deck with Python's string.Template, so each doubled
* dollar sign reaches ngspice as a single one. Times are written with 15 digits
* because the steps after a pause can be shorter than 10 digits resolve.
set numdgt=15

* pairs of codes
compose first values $first_codes
compose second values $second_codes
let pairs = length(first)
let supply = $vdd
let half = supply / 2
let spacing = $spacing
let hold = $hold
let limit_periods = $limit_periods
let lead_first = $lead
let lead_second = $lead

* The ring is followed edge by edge: the transient pauses at each CLK rise it
* needs, and each flip is placed at a chosen phase after the last rise. An open
* schedule drifts, because every flip moves the ring's phase by up to 3 ns.
let pair = 0
let step = 1
let count = 2
let period = $start_period
let period_first = period
let period_second = period
let last_change = 0
let anchor = 0
let previous = 0
let flips = 0
let now = 0
stop when time > 1n
tran $step_size $stop 0 $max_step

while pair < pairs

  * rises to wait for and the code that follows
  let rises = 1
  let theta = 0.5
  if step = 0
    let next = first[pair]
  else
    if step = 1
      let rises = hold
      let next = second[pair]
      let theta = 0
    else
      if step = 2
        let rises = hold
      end
      if (step % 2) = 0
        let next = first[pair]
      else
        let next = second[pair]
      end
    end
  end

  * wait for the rises
  * The pause comes at the first time point past mid-rail, up to 0.4 ns late
  * at ss, so each rise is interpolated from the last two points.
  let seen = 0
  while seen < rises
    let limit = now + limit_periods * period
    delete all
    stop when v(clk) < $$&half
    stop when time > $$&limit
    resume
    delete all
    stop when v(clk) > $$&half
    stop when time > $$&limit
    resume
    let last = length(time) - 1
    let now = time[last]
    if now >= limit
      echo error: no CLK rise within $$&limit_periods periods of $$&period s
      quit
    end
    let clock = v(clk)
    let previous = anchor
    let anchor = now - (clock[last] - half) * (now - time[last - 1]) / (clock[last] - clock[last - 1])
    let seen = seen + 1
  end

  * periods from the calibration holds
  if step = 1
    let period_first = anchor - previous
    let period = period_first
  end
  if step = 2
    let period_second = anchor - previous
    let period = period_second
    let longer = period_first
    if period_second > longer
      let longer = period_second
    end
    let count = ceil(longer / spacing)
  end
  if period <= 0
    echo error: period of $$&period s from the calibration hold
    quit
  end
  if step > 1
    let theta = (step - 1) / count
    if theta >= 1
      let theta = theta - 1
    end
  end

  * next change at phase theta, at least half a period after the last one
  * The sources change ahead of the target by the delay of the last change in
  * the same direction, measured at the TRIM pins (1.1 to 1.7 ns).
  let lead = lead_second
  if next = first[pair]
    let lead = lead_first
  end
  let target = anchor + theta * period - lead
  let earliest = last_change + period / 2
  if now > earliest
    let earliest = now
  end
  while target <= earliest
    let target = target + period
  end
  delete all
  stop when time > $$&target
  resume
  let now = time[length(time) - 1]
  let last_change = now

  * apply the code
  let level = (floor(next / 16) % 2) * supply
  alter vcode4_src dc=$$&level
  let level = (floor(next / 8) % 2) * supply
  alter vcode3_src dc=$$&level
  let level = (floor(next / 4) % 2) * supply
  alter vcode2_src dc=$$&level
  let level = (floor(next / 2) % 2) * supply
  alter vcode1_src dc=$$&level
  let level = (next % 2) * supply
  alter vcode0_src dc=$$&level

  * delay to the pins, the mean of the five bits
  if step > 0
    let settle = last_change + 3 * lead
    delete all
    stop when time > $$&settle
    resume
    let now = time[length(time) - 1]
    meas tran pin4 when v(trim4)=$$&half cross=1 td=$$&last_change
    meas tran pin3 when v(trim3)=$$&half cross=1 td=$$&last_change
    meas tran pin2 when v(trim2)=$$&half cross=1 td=$$&last_change
    meas tran pin1 when v(trim1)=$$&half cross=1 td=$$&last_change
    meas tran pin0 when v(trim0)=$$&half cross=1 td=$$&last_change
    let delay = (pin4 + pin3 + pin2 + pin1 + pin0) / 5 - last_change
    if delay <= 0
      echo error: no TRIM change after $$&last_change s
      quit
    end
    if next = first[pair]
      let lead_first = delay
      let period = period_first
    else
      let lead_second = delay
      let period = period_second
    end
    let flips = flips + 1
  end

  * next step
  * The first two flips of a pair go out before any delay to the pins has been
  * measured in their direction, so two more flips repeat their phases.
  let step = step + 1
  if step > count + 2
    let pair = pair + 1
    let step = 0
  end
end

* two more periods after the last flip
let limit = now + 2 * period
delete all
stop when time > $$&limit
resume
let now = time[length(time) - 1]
echo codechange_flips $$&flips
echo codechange_end $$&now
wrdata $output v(clk) v(q) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
