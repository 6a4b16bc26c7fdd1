* Wake-up of the row from every start state

.include $ROOT/spice/mimquad.spice
.include $ROOT/benches/row.inc

* Row with the drawn array, on a supply that ramps
xrow vddr 0 en inp0 inn0 wp0 wn0 inp1 inn1 wp1 wn1 inp2 inn2 wp2 wn2 inp3 inn3 wp3 wn3 vref out mimquad
vramp vddr 0 pwl(0 0 1u {vdd})

* VREF follows VDD / 2 on the ramp, as a reference made from the supply would, behind the
* fixture's 10 kOhm. The fixture's own VREF source is opened below.
evref vref_ramp 0 vddr 0 0.5
rref_ramp vref_ramp vref 10k

* Breakpoint grid, connected to nothing else
vgrid grid 0 pwl(0 0 1u 0)
rgrid grid 0 1k

.control
let supply = @vdd[dc]

* Timeline
let window = 10e-6
let edge = 1e-9
let sleeps = vector(5) * 0
let sleeps[0] = 20e-9
let sleeps[1] = 60e-9
let sleeps[2] = 400e-9
let sleeps[3] = 2e-6
let sleeps[4] = 200e-6

* ngspice stopped with 'timestep too small' where the wake window closes once its step grew past
* 20 ns, and a 10 ns limit on the whole run would spend 20,000 steps on the long sleep. Breakpoints
* every 20 ns hold the step over each ramp and the first 4 us after each edge, and leave it free
* elsewhere. With 40 ns the run at ff_hot stopped as the window closed after the 20 ns sleep.
let fine = 4e-6
let gap = 20e-9

save v(out) v(vref) v(en) v(vddr)

* Each sign of the sum with and without the 100 kOhm load, then zero sum with 2 pF alone,
* where no load pulls OUT back to VREF
foreach run 0 1 2 3 4
  set input = 0.1
  set weight = 0.1
  set load = 100k
  set case = positive_100k
  if $run = 1
    set load = 1t
    set case = positive_2p
  end
  if $run = 2
    set weight = -0.1
    set case = negative_100k
  end
  if $run = 3
    set weight = -0.1
    set load = 1t
    set case = negative_2p
  end
  if $run = 4
    set input = 0
    set weight = 0
    set load = 1t
    set case = zero_2p
  end
  alterparam x0=$input
  alterparam x1=$input
  alterparam x2=$input
  alterparam x3=$input
  alterparam w0=$weight
  alterparam w1=$weight
  alterparam w2=$weight
  alterparam w3=$weight
  reset
  alter rref = 1e15
  alter rload = $load

  * Ramp VDD from 0 V with EN tied to it; only the 2 us ramp goes on to the sleeps
  foreach ramp 2 4 20
    let rise = $ramp * 1e-6
    let count = 0
    if $ramp = 2
      let count = length(sleeps)
    end

    * Supply
    let supply_pwl = vector(4) * 0
    let supply_pwl[2] = rise
    let supply_pwl[3] = supply
    alter @vramp[pwl] = supply_pwl

    * Set EN on the ramp, then low for each sleep after a window awake
    let enable_pwl = vector(4 + 8 * count) * 0
    let enable_pwl[2] = rise
    let enable_pwl[3] = supply
    let wake = rise
    let segments = ceil((rise + fine) / fine)
    let starts = vector(40) * fine
    let sleep = 0
    while sleep < count
      let fall = wake + window
      let wake = fall + sleeps[sleep]
      let point = 4 + 8 * sleep
      let enable_pwl[point] = fall
      let enable_pwl[point + 1] = supply
      let enable_pwl[point + 2] = fall + edge
      let enable_pwl[point + 4] = wake
      let enable_pwl[point + 6] = wake + edge
      let enable_pwl[point + 7] = supply
      let starts[segments] = wake
      let segments = segments + 1
      let sleep = sleep + 1
    end
    alter @ven[pwl] = enable_pwl
    let stop = wake + window

    * Lay the grid over the ramp in 4 us segments, then one segment from each edge
    let per = 2 * floor(fine / gap)
    let index = vector(per * segments)
    let segment = floor(index / per)
    let grid_pwl = gap * floor((index - per * segment) / 2)
    let number = 0
    while number < segments
      let grid_pwl = grid_pwl + (segment eq number) * starts[number]
      let number = number + 1
    end
    alter @vgrid[pwl] = grid_pwl

    * Start from every node at 0 V, as after a long time unpowered
    echo "run $case, ramp of $ramp us, $&count sleeps, to $&stop s"
    tran 10n $&stop 0 0.5u uic

    * Refuse a run that stopped short, so that no wake is read from part of its window
    let last = time[length(time) - 1]
    if last lt stop * (1 - 1e-5)
      echo "Error: run $case with a ramp of $ramp us stopped at $&last s, short of $&stop s"
      quit 1
    end
    write excursion_{$case}_ramp{$ramp}.raw v(out) v(vref) v(en) v(vddr)
  end
end
.endc
.end
