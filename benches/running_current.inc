* MARXO RUNNING MOTIONAL CURRENT
* Needs the seeded arm Xarm (bench_motional, im0={im_seed}), method=trap and the saves i(v.xarm.vm),
* v(xarm.m1), v(xarm.m2). Leaves $running_found (1 or 0) and $running_seed, the running motional current
* in A, or the nearer bound when the envelope does not change sign between the bounds. For a deck that
* runs once more from there, it also leaves the bounds' envelopes and growth rates ($envelope_0,
* $growth_0 at the low bound, $envelope_1, $growth_1 at the high one).
.control
* SEARCH BOUNDS
* 0.35 and 1.05 mA put about 0.26 and 0.78 V on XG (0.75 V/mA), well below and above the core's 350 to
* 600 mV design amplitude, so the running current lies between them at every corner.
set seed_0 = 0.35m
set seed_1 = 1.05m

* SEARCH RUNS
* One run at each bound. Stored energy of the motional arm, L1 i^2 + C1 v^2, is the squared envelope
* times L1 without the carrier's ripple. The growth is read over 8 to 12 us, while the gate bias and XS
* still settle from the bench's start through Rg: at the low bound that reads about 70 per second more
* than over 10 to 16 us (tt and ff_hot), which raises the zero by about 2%. A decay at the low bound ends
* the search there.
let search = 0
let searches = 2
while search < searches
  if search eq 0
    set seed = $seed_0
  else
    set seed = $seed_1
  end
  alterparam im_seed = $seed
  reset
  tran 0.2n 12u 0 0.2n
  let arm_energy = 6.9m*i(v.xarm.vm)^2 + 0.02p*(v(xarm.m1) - v(xarm.m2))^2
  meas tran energy_early avg arm_energy from=8u to=9u
  meas tran energy_late avg arm_energy from=11u to=12u
  let envelope = sqrt(sqrt(energy_early*energy_late)/6.9m)
  let growth = ln(energy_late/energy_early)/(2*3u)
  set envelope_$&search = "$&envelope"
  set growth_$&search = "$&growth"
  echo search: seed $seed A, envelope $&envelope A, growth $&growth per second
  set decayed = 0
  if growth le 0
    set decayed = 1
  end
  destroy all
  if $decayed eq 1
    let searches = 1
  end
  let search = search + 1
end

* ZERO OF THE GROWTH
* Under a tail-limited drive the growth rate falls about as 1/A, so the zero is taken on a straight
* line in 1/A. The growth is slightly convex in 1/A, so the line lands a few percent low; a deck that
* runs from here reads how far from its own growth (osc: 2.2% low at tt and ff_hot).
set running_found = 0
let growth_low = $growth_0
if growth_low le 0
  echo search: no growth even at $seed_0 A, so the amplifier does not sustain the crystal
  set running_seed = $seed_0
else
  let growth_high = $growth_1
  if growth_high ge 0
    echo search: growth even at $seed_1 A, so the running current lies above the bounds
    set running_seed = $seed_1
  else
    let inverse_low = 1/$envelope_0
    let inverse_high = 1/$envelope_1
    let inverse = inverse_low + (inverse_high - inverse_low)*growth_low/(growth_low - growth_high)
    let running = 1/inverse
    set running_seed = "$&running"
    set running_found = 1
  end
end
.endc
