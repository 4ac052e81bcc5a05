.save v(sae) v(dout)
* KLU gives the same decisions as the default solver here, in less time.
* Device bypass, with abstol at 0.1 nA, cuts the time of each point.
.option klu abstol=1e-10 bypass=1
.tran 10n 400n

.control
set num_threads=1

* SCHEDULE
* Read k has its level edge at 20k + 1 ns and CLK rising at 20k + 10 ns, and
* DOUT is taken at 20k + 19 ns. Two warm-up reads at +60 and -60 mV come
* first, because the first read after the operating point decides apart
* from later ones, then the 13 halvings and four repeat reads at 1 mV. The
* deck sets the step window (wopen, wclose).
let reads = 19
let halvings = 13
let half = vector(reads) * 0
let lo = -0.064
let hi = 0.064
let offset = 0
let faults = 0
let misses = 0
let halfvdd = vddc / 2
let side = 1
* the two saved vectors are debug entries 1 and 2, so stops count from 3
let stopnumber = 2

let k = 0
while k < reads

  * LEVEL OF THIS READ
  if k = 0
    let dv = 0.06
  end
  if k = 1
    let dv = -0.06
  end
  if k >= 2 & k < 2 + halvings
    let dv = (lo + hi) / 2
  end
  if k = 2 + halvings
    let offset = (lo + hi) / 2
  end
  if k >= 2 + halvings
    let dv = offset + 0.001 * side
    let side = -side
  end
  let half[k] = dv / 2

  * PWL CORNERS
  * Corners before this read keep their levels and later ones hold the new
  * one, so an edge that has already passed never moves.
  let j = 0
  let level = 0
  set cornerp = ( 0 0.1 )
  set cornern = ( 0 0.1 )
  while j < reads
    let tstart = 20n * j + 1n
    let tend = tstart + 0.1n
    let before = level
    if j <= k
      let level = half[j]
    end
    let pold = 0.1 + before
    let pnow = 0.1 + level
    let nold = 0.1 - before
    let nnow = 0.1 - level
    set cornerp = ( $cornerp $&tstart $&pold $&tend $&pnow )
    set cornern = ( $cornern $&tstart $&nold $&tend $&nnow )
    let j = j + 1
  end
  alter @vbl[pwl] = [ $cornerp ]
  alter @vblb[pwl] = [ $cornern ]

  * READ
  * Tolerances are tight from just before SAE until DOUT has switched. Each
  * stop is deleted once met, because a condition on time stays true. Each
  * stop lands on its own breakpoint, and no source corner is placed beside
  * one, because two breakpoints 1 ps apart restart the step from 0.1 ps.
  * ngspice now and then steps past a stop's breakpoint, so the window must
  * open within 2 ps but may close up to 1 ns late, and DOUT may be taken up
  * to 1 ns late, before CLK falls.
  let rise = 20n * k + 10n
  let topen = rise + wopen
  let tclose = rise + wclose
  let tsample = rise + 9n
  stop when time ge $&topen
  if k = 0
    run
  else
    resume
  end
  let stopnumber = stopnumber + 1
  delete $&stopnumber
  let opened = time[length(time)-1] - topen
  option reltol=1e-4
  stop when time ge $&tclose
  resume
  let stopnumber = stopnumber + 1
  delete $&stopnumber
  let closed = time[length(time)-1] - tclose
  option reltol=1e-3
  stop when time ge $&tsample
  resume
  let stopnumber = stopnumber + 1
  delete $&stopnumber
  let sampled = time[length(time)-1] - tsample
  if opened > 2p | closed > 1n | sampled > 1n
    echo "read $&k: a stop landed late"
    let faults = faults + 1
    break
  end
  let vdout = v(dout)[length(time)-1]
  let bit = 0
  if vdout > halfvdd
    let bit = 1
  end
  if abs(vdout - halfvdd) < 0.2 * vddc
    echo "read $&k: DOUT at $&vdout V is neither 0 nor 1"
    let faults = faults + 1
  end

  * DECISION
  if k < 2
    if bit <> (dv > 0)
      echo "warm-up read $&k: DOUT $&bit at $&dv V"
      let faults = faults + 1
    end
  end
  if k = 1
    let tsae = -1
    let tdout = -1
    meas tran tsae when v(sae)=$&halfvdd rise=1 from=$&rise to=$&tsample
    meas tran tdout when v(dout)=$&halfvdd fall=1 from=$&rise to=$&tsample
    if tsae < 0 | tdout < 0
      echo "warm-up: a window measure is missing"
      let faults = faults + 1
    end
    if tsae - rise - 0.3n < wopen | tdout - rise + 0.2n > wclose
      echo "warm-up: SAE and DOUT do not fit the step window"
      let faults = faults + 1
    end
  end
  if k >= 2 & k < 2 + halvings
    if bit
      let hi = dv
    else
      let lo = dv
    end
  end
  if k >= 2 + halvings
    if bit <> (dv > offset)
      echo "repeat read $&k at $&dv V: DOUT $&bit does not repeat"
      let misses = misses + 1
    end
  end
  let k = k + 1
end

* RESULT
* A repeat read that disagrees is counted, not voided: the latch can favour
* its last decision by a millivolt or two, which the halvings then straddle.
* A bracket that still touches either end means no flip inside the range.
if lo <= -0.064 | hi >= 0.064
  echo "offset outside plus and minus 64 mV"
  let faults = faults + 1
end
if faults = 0
  let vos_mv = 1000 * offset
  let repeat_misses = misses
  print vos_mv repeat_misses
else
  echo "offset search void: $&faults faults"
end
.endc
