# Design failures

Each entry is a failure met while building damclk, with its cause and the fix that was made.
The runs named are `signoff sim` runs of the whole circuit at tt unless said otherwise.

## Steering overlap shorted the two timing capacitors

The plan asked for make-before-break steering. In the first whole-circuit run the overlap
connected the stopping ramp (at its peak) to the starting ramp (at 0 V) through both steering
switches, and the charge shared between the two 4 pF capacitors. At start-up, with one ramp at
1.1 V, the new ramp jumped to 0.34 V in a few nanoseconds. In steady state the same path moves
a charge that depends on switch resistance and gate delay, so it would show up as a supply and
corner shift of the period.

Fix: the steering now breaks before it makes, with one delay-gate stage between the two edges.
In the gap the mirror charges its own drain, and that charge reaches the new ramp when its
switch closes, so it is not lost from the period.

## A comparator glitch double-clocked the toggle

The comparator's gain node rises slowly (0.5 uA into its load) through the threshold of the
output and2. When the mux moved the comparator input to the new ramp in the middle of that
edge, the node dipped by a few millivolts and the and2 gave a second rising edge about 1 ns
after the first. The toggle went back to the ramp that had already crossed, the comparator
stayed high, no further edge came, and the clock stopped for good.

Fix: the toggle flip-flop takes its next state from the inverted end of the phase delay chain
instead of its own Q_N. A second comparator edge that comes before the chain has caught up
loads the state that the flip-flop already holds.

## Comparator bias too slow to start

The comparator's first cut filtered its tail bias with 2 pF from the bias gate to VDD. The
bias current is about 0.25 uA and arrives only when the V-to-I loop starts, so the gate took
about 6 us to slew down. The first ramp had already run past the threshold to the limit of its
steering switch (1.1 V), and the charge on the mirror drain then threw the next ramp to 0.3 V.

Fix: the filter capacitor is now about 0.1 pF, so the tail is biased within the first ramp.
The comparator noise figure was measured again with the smaller capacitor (see the `cmp`
bench).

## Simulation: large time steps skipped logic edges

With ngspice's default truncation tolerance and a 5 to 10 ns step limit, the comparator output
went from 0 V to 1.76 V in one step and the flip-flop missed the clock. The logic nodes hold a
few femtocoulombs, well under the default charge tolerance, so the step control does not see
them. Runs at 2 ns and 1 ns also gave frequencies 4% apart, and even at 1 ns a flip-flop once
kept its state through a clean clock edge. Every simulation now runs with `trtol=1` and
`chgtol=1e-16`, and every transient bench with a 1 ns step limit. At 1 ns and 0.5 ns the
frequency agreed to 0.01%.

## The mux dumped the comparator gate charge to ground

The first whole circuit ran 3.4% slow against 2RC. The mux joined the comparator to the new
ramp one gate delay before that ramp's reset opened, so the charge held on the comparator's
input pair at the last peak (about 0.14 pF at 0.6 V) went to ground through the reset every
half period.

Fix: the mux now joins the new ramp together with Cs, after the reset has opened, and the gate
charge goes onto the ramp, where the next peak takes it back.

## The threshold loop settled too slowly

With Cint at 8 pF the loop moves the threshold by about a tenth of its error each cycle, and
after the comparator delay grew to about 90 ns the threshold had to settle 50 mV below VREF.
A run from enable was still 0.6% off after 25 cycles, which is too slow both for the start-up
row and for the benches that time the clock.

Fix: ``damclk_integ`` uses only 1.8 pF of its Cint while the gate filter is bypassed (k near
1/4), and joins the other 5.9 pF to the virtual ground when the bypass counter ends. Its
virtual-ground plate is held at VSS until then, so it joins without a step.

Cint has since grown to 12 pF: 1.8 pF alone through the bypass and the fast-filter span, and the
other 10.2 pF joining when the span ends (see "The frequency still moved after the fast-filter
span" below).

## Jitter estimate above its limit

The first whole-circuit estimate (`signoff sim signoff/damclk.toml jitter --corner tt`) was
170 ppm against 150, with the comparator line at 113 ppm: its 56 ns delay gave it a noise band
of 8.9 MHz, wider than the plan's 3.3 MHz. Two attempts so far:

- The Schmitt stage (see above) raised the comparator delay to 94 ns at tt and narrowed the
  band to 5.3 MHz. The estimate fell to 156 ppm at tt (comparator 90, integrator 81,
  charging current 79, reset 42, threshold loop 43).
- The comparator's noise at ff_hot rose from 38 to 78 nV/rtHz when its bias filter went from
  2 pF to 0.1 pF, because the tail bias noise reaches the output at that corner, where the
  input pair has little drain-source voltage left. A 0.5 pF filter gave 58 nV/rtHz in the
  `cmp` bench. It was not kept, because its effect on start-up was not simulated yet.
- The comparator and the integrator were redesigned for the review's D2, D3 and E2 (see the
  entries below), and the estimate now weights the threshold noise correctly and adds the
  comparator's tail. The CI run of commit 72025dc gave 152.6 ppm at tt, 143.3 at ss_cold and
  178.8 at ff_hot. At ff_hot the comparator line is 124.6 ppm (35 nV/rtHz at its input and
  65.3 ppm from its tail), the charging current 93.5, the threshold 59.5, the reset 49.8 and
  the threshold loop 41.1. The charging-current line is the converter's noise through its gate
  filter, which D7 has not touched yet, and the comparator needs about twice its current for
  25 nV/rtHz, which the supply-current limit does not leave.

The row stays in `signoff/pending` with its figures.

## Start-up: the converter slewed its gate line for tens of cycles

The `startup` bench starts with every node at 0 V. The start-up pull-down took the pass gate
below its final level, and the string node overshot to 0.93 V at ss_cold (VREF is 0.6 V). The
vi_ota then had to pull the gate line back up with the gate filter capacitor on it while the
bypass lasted, about 70 pF, and its pull-up was its PMOS mirror load (W = 1 um, L = 10 um),
which runs out of gate drive near 0.6 uA at 1.62 V. The gate rose at about 9 mV/us, the
bypass ended before it was done, and the charging current then crept on through the filter
(`signoff sim` of the osc deck with the gate nodes saved, ss_cold: the period still grew by
1.5% a cycle at cycle 16). The first post script took its final value from an 80 us record
and reported 72 cycles at tt, which was wrong. The post now takes the final value from the last
three blocks of eight periods: where the last block still moves, the creep must shrink from
block to block and leave less than 0.05% after the record, and the 0.5% band is narrowed by what
is left. Otherwise the bench fails. A later version that printed a lower bound in that case was
dropped, because a short record gave a bound under the limit, which the row took as met.

Fix, in three parts:

- The vi_ota's mirror load is 3 um wide, so that it can source a larger tail.
- A boost leg in `damclk_vi_mirror` (3 x MB1 with its own degeneration) feeds the vi_ota tail
  while the bypass lasts, four times the normal tail. Its gate, not its drain, is switched,
  because a drain switch threw the boost device into triode at turn-off and its gate
  capacitance put about 1 mV onto Cf (a 0.28% step at the end of the bypass, ss_cold).
- The vi_ota offset moves a little with its tail current, so the gate steps by about half a
  millivolt when the boost ends. For the sixteen cycles after the bypass, `damclk_phase`
  (FAST, cycle 16 to 32) shorts four of the five filter resistors, and Cf follows that step
  with a 4 us time constant instead of 21 us. The whole filter then comes in without a step.

Two attempts were dropped on the way. Rf cut to 85 kOhm settled well, but an AC check of the
filter parts put its corner at 44 kHz, above the 10 kHz that the design review allows; Rf is
500 kOhm and Cf about 41 pF at tt (5.1 pF a device at 1.2 V of gate drive), a corner near
8 kHz. Ending the boost at cycle 8 inside the bypass left the converter to settle on its own
tail on 70 pF, with a time constant near 11 us at tt, and the period crept by 0.36% over the
fifteen cycles after that (osc bench at tt).

## The V-to-I converter ran 40% high at tt and -20 C

Found by the `drift` bench (+22.7% at -20 C) and confirmed with
`signoff sim signoff/damclk.toml osc --corner tt --at temp=-20`: the frequency was 1.195 MHz and
rc_err_pct -14.4%. The string node sat near 0.9 V instead of VREF, with the pass gate at about
0.33 V. The start-up pull-down took the gate that low, and the vi_ota could not pull it back up
through its narrow mirror load while the gate filter capacitor hung on the gate, so the
converter stayed in this high-current state. The operating point of the `vi` bench at the same
corner was right (5.02 uA at code 51), so the failure was in the large-signal start.

Fixed by the start-up rework above: with the wider load and the boosted tail the gate comes back
from 0.33 V to 0.52 V within 6 us at tt and -20 C, and the `drift` bench at tt now gives +2.16%
at -20 C and -3.25% at 85 C, the temperature coefficient of the resistor string.

## The sign-off run did not fit in CI

The first whole `signoff run` took 104 minutes on 8 cores here, and the CI run of the same
commit did not finish within CI's 120 minutes. The benches had fixed records of 56 to 120 us,
because the converter and the threshold loop were still moving after 80 cycles, and the trim
search stepped the code on the fly without waiting for the gate filter.

Fix: with the start-up rework above every start settles within the bypass, so the benches no
longer run for fixed times. Each start runs until the bypass ends (a `stop when` on BYP) and then
for a fixed count of cycles, at the mean period of the bypass: ten for `osc`, eleven for each
level of `supply`, each code of `trimrange` and each temperature of `drift`, and twenty-eight for
the two start-up benches, which need three blocks of eight periods after the settling. Each
level, code or temperature is its own start from EN. The CI run of 2026-12-25 took 65 minutes on
8 cores.

## Bench: a threshold preset in the deck pulled VREF down

The `osc`, `supply`, `trimrange`, `drift` and `trim` decks set `.ic` on the threshold node to
0.50 V, from the time when the threshold loop was slow. While EN is low, `damclk_integ` holds the
threshold at VREF through its preset switch, so the operating point put the `.ic` source
against VREF through that switch and the 10 kOhm source resistance. VREF started at 0.53 V at
ff_hot, the filtered reference inside the vi_ota recovered over about 15 us, and the period
crept by 1.4% over fifty cycles (osc deck at ff_hot with the internal nodes saved).

Fix: the decks set no initial condition; the preset and the bypass settle the threshold. In
the CI run of 2026-12-25 the osc bench at ff_hot still creeps, by about 0.3% over the last
fifteen cycles, which is the drift below.

## Slow frequency drift at the ff process (open)

At the ff process the frequency keeps falling slowly for tens of microseconds after a start. In
the `trim` bench at ff (27 C, 1.8 V) code 120 read 1.0015 MHz in the search and 0.9903 MHz
about 50 us later, and the search returned that code 0.97% low. In a 44 us run at ff_hot with
the internal nodes saved, the pass gate, the filtered gate and the filtered reference were
steady after 18 us while the threshold still rose by 1.6 mV, so the threshold loop was still
integrating an error. That run still had the old threshold initial condition, but the trim
bench has none and drifts all the same. The cause is not found yet, and the trim row is listed.

## Cs lagged the ramp at low supply (the supply row's miss)

The loop regulates the sample that Cs holds, not the ramp. With minimum regular nfet_01v8
switches the track path had a time constant near 22 ns at ss_cold and 1.62 V, and the sample
was taken about 1 ns after steer-off, so Cs stood 41 mV short of the ramp. The lag follows the
switches' gate drive, so the frequency moved by -2.72% from 1.8 V to 1.62 V at ss_cold. The new
ramp's Cs also joined before the sample and pulled on the VREF node while the stopping ramp's
Cs still tracked.

Fix: the ramp-side switches (steer, mux, track, bottom plate) are short nfet_01v8_lvt, a gap
of two RC stages (res_high_po with a 5x5 MIM, an inversion between them so that both ramps get
the same gap) follows steer-off, the bottom plate opens first and takes the sample, and the
new ramp's Cs joins only after it. The `track` bench (its own row, track_lag_mv under 0.1 mV)
shows a lag of 0.016 mV at tt, 0.040 mV at ss_cold and 0.0065 mV at ff_hot, with a gap of
148 ns against a time constant of 8.2 ns at ss_cold. The `supply` bench at ss_cold then gave
+0.007% at 1.62 V (signoff sim of `supply` at ss_cold on the ramp branch, before the other
blocks were merged).

Two steps on the way failed: one RC stage still left 0.23 mV at ss_cold, because Cs also
follows the VREF node while it relaxes through its 10 kOhm source, and 20x20 MIM stages drew
about 3 uA, because each stage charges its capacitor from VDD once a period.

## The comparator's pair was in triode at ff_hot

The lvt nfet mirror load (W 1, L 8) held the pair's drains near 0.9 V at ff_hot, leaving 46 mV
of Vds against about 97 mV of Vdsat with the threshold at 0.45 V. The comparator then had a
gain near one and 78 nV/rtHz, and its 0.1 pF tail filter had a corner near 10 MHz.

Fix: the pair is W 80 L 0.5 lvt pfet with its input on the diode side, the load is W 16 L 2
lvt with 40 kOhm of res_high_po degeneration (the plain nfet mirror gave 3.6 times the pair's
noise power), a CMOS inverter is the gain stage, the tail is 16 strong-inversion units of the
bias diode (4 uA at 0.25 uA of IB), and its bias is filtered by a stack of sixteen long nfets
and 13 pF of pfet MOS capacitor (2 to 3 kHz). The `cmp` bench gives 38 mV of pair margin at
ff_hot (Vdsat taken as 2 n UT), 134.8 ns of delay at ss_cold and 4.3 to 4.4 uA.

On the way the whole circuit gave a single clock edge: an nfet alone could not pull the filter
node down from VDD through its body effect, and 13 pF slewed at 0.25 uA for tens of
microseconds. The bypass switch is now a transmission gate, and sixteen extra bias units run
while BYP is high, so the filter settles in about 3 us.

Not met: 27.9 nV/rtHz at tt and 35.1 at ff_hot against 25. At a 4 uA tail the pair alone gives
about 30 nV/rtHz, and 25 nV/rtHz at ff_hot would take about 8 uA, which the supply-current
limit does not leave.

## The integrator's recycled loads were noisy

The recycled loads were W 1 L 4 (W/L 1/4), so their gm was close to the input pair's and their
noise reached the threshold at full weight. Fix: each load is two nfet_01v8 W 1 L 20 in series
(W/L 1/40), the input pair is W 20 L 4, the recycling ratio is 2 with a five-unit tail, Cint is
12 pF (1.8 pF alone during the bypass, 10.2 pF joining after it), and a 50 kHz RC (three
res_high_po_0p35 L 88 and 12 pF) sits between the OTA output VO and VTH, shorted while BYP is
high. The `integ` bench, biased from `damclk_vi_mirror` at codes 0 and 127 with the real Cs
switches, gives at least 92.5 degrees at every corner.

Kit limits met on the way: no model bin past L = 20 um, and nfet_01v8 W 0.42 L 20 fails the
model's parameter check at ss (the cascode-bias device is L 16). The threshold line of the
jitter estimate is still 39 to 53 ppm against the plan's 35, since at 1.4 uA the OTA's white
noise sets it within the 50 kHz band.

## Supply steps inside one start did not settle at once

The plan stepped the supply inside one start, expecting the frequency to follow at once
because the gate filter is tied to VDD. A `supply` run at ss_cold with 1.8, 1.62 and 1.98 V in
one start (before the ramp repair) showed the period moving by 3% over about 30 cycles after
each step: the comparator's delay changes with the supply, and the threshold loop takes that
up with a time constant near 10 us, since k is about 1/24. The two windows after each step
differed by 2.4%, and the bench failed as it should. Each level is now its own start from EN,
and the three starts run side by side.

## Benches read before settling

The earlier benches read the frequency in cycles 18 to 26, inside the fast-filter span, at one
code for every corner. Every whole-circuit bench now finds its corner's code from the string's
operating point (the code whose 2RC is nearest 1 us), reads after the fast-filter span and
fails unless two windows of two periods, twenty periods apart, agree within 0.05%
(`measure::settled_frequency`, with its tests in `tests/measure.test`).

## The jitter estimate weighted the threshold noise wrongly

The threshold line used 4 sin^2(pi f T), as if the two threshold samples of a period were
independent. Each half period runs from reset to the threshold, so the period is the sum of
two samples half a period apart, and slow threshold noise counts twice: 4 cos^2(pi f T/2). The
lines now live in `tcl/measure.tcl` with known-answer tests (white noise, a DC offset that
gives 2 v/slope, a factor of two and a swapped sign caught), densities start at 10 Hz, Cnode
includes the comparator's gate, and td comes from the comparator biased from the converter
and loaded by its flip-flop.

The comparator's tail noise cannot be seen by .noise at balance, where the tail is common
mode. The jitter bench reads it with the pair steered wholly into the diode side, across the
diode's 40 kOhm degeneration, less that resistor's own 4kTR, and moves the edge by td times
the tail's relative noise over the band from the loop's bandwidth to 1/(2 td).

## The clock stopped after one edge at ss_cold

With the new comparator the whole circuit at ss_cold gave one clock edge and then held CLK
high (osc bench at ss_cold, and a 12 us run with the ramps, the charging node and the
comparator's bias saved). The converter starts about 3 us after EN at that corner, and the
comparator's IB arrives together with the charging current. The tail gate then slews its 13 pF
from VDD on 17 bias units, so the first ramp ran on to 0.87 V, where its steering switch
pinched off and the mirror's drain rose to 1.57 V. At the toggle that drain charge went onto
the new ramp, which crossed the threshold about 120 ns later, before the comparator's output
had fallen, so no new rising edge came. A boost of 64 units made it worse, because IB then had
to charge about 2 pF of boost gates on the bias diode's node.

Fix: the comparator reports RDY once two tail units outrun one IB unit, and `damclk_phase`
holds the ramps, the counter and the threshold preset until EN, VOK and RDY are all high (ENV,
without RDY, starts the converter and the comparator's bias). The boost acts only while the
counter is held and for the first four cycles (BOOST), so that the tail gate settles onto its
own diode through the shorted filter for the rest of the bypass. A 14 us run at ss_cold then
oscillated from 6 us on.

## The frequency still moved after the fast-filter span

With the new comparator and integrator every corner failed the two-window check: the windows
twenty periods apart differed by -0.29% at ff_hot and about -0.14% at tt (osc bench on the
merged blocks), and the period crept towards its final value with a time constant near 8 us
until about cycle 55. The threshold rose by about 3 mV over that time, as it must when the
charging current or the comparator's delay still moves. Attempts so far, each an osc run:

- The last 6.8 pF of Cint joins only at the end of the fast-filter span (k near 1/10 during
  the span instead of 1/24): tt -0.144%, ff_hot -0.126%.
- The vi_ota back to its first sizes (the wider pair of D8 was the last change to the
  converter before the creep appeared): tt -0.089%, ss_cold -0.137%. D8 is open again.
- The comparator's boost ends at cycle four instead of with the bypass: included in both runs
  above.

A bypass and a fast-filter span of eight cycles each, tried to shorten every start, left
3.45% between the windows at tt, so the counter stays at sixteen and sixteen. The cause of the
creep is not found yet. One clue: in the CI run of commit 72025dc the start with EN before
VREF (startup_late at ss_cold), whose operating point has every node at rest at 0 V, settled
and counted 24 cycles, while every start from the EN-low operating point with VREF up crept.
The rows that the whole-circuit benches judge are listed in `signoff/pending` with the windows
that each run printed.

Cause, found on 2026-12-26 with the osc deck of commit 0c5d4b7 at tt (code 51) run for 100 us
by hand with the loop's nodes saved (it gave the CI run's windows again, 1.008012 then 1.007114
MHz): the threshold loop had not settled when the span ended. During the bypass the integrator
OTA slewed, its virtual ground up to 84 mV off ground for the first ten cycles, so about 2 mV of
threshold error was left when the bypass ended. During the span, k was near 1/10 and the 50 kHz
threshold RC sat inside the loop near its crossover, so the error fell with about 15 us instead
of 5 us, and 0.7 mV (0.15% of the period) was left at the span's end for the k = 1/24 loop to
take up over the next 12 us. The comparator's delay and the charging current were steady by
then: they only move the threshold's target, which the loop follows.

Fix: Cint stays at 1.8 pF (k near 1/4) and the RC stays shorted until the span ends; then the
other 10.2 pF joins and the RC takes over. Three variants of that deck at tt, 75 us each:

| variant | windows, MHz | between them |
|---|---|---|
| the fix | 1.007308, 1.007286 | -0.0022% |
| the fix, and the comparator's tail filter also shorted through the span | 1.007511, 1.007162 | -0.035% |
| RC and tail filter shorted through the span, Cint as before | 1.008376, 1.007239 | -0.113% |

The comparator's tail filter is better engaged at the bypass's end, as it was: engaged at the
span's end, its own 60 us settling moves the delay while the slow loop follows. The fix is in
`xschem/damclk_integ.sch`.

With that fix the osc bench settled at tt (-0.008%) and ss_cold (-0.038%) but not at ff_hot
(-0.084%, 1.002006 then 1.001168 MHz). The same deck at ff_hot (code 109) with the nodes saved
showed two more slow movers after the span, neither of them the loop:

- The vi_ota's offset steps by 1 to 2 mV when its tail boost ends with the bypass (STR fell
  from 0.6005 to 0.5985 V at cycle 16), and the converter settles from that with about 9 us on
  the gate line. The gate still moved when the span ended, and the filtered gate lagged it by
  0.11 mV, which the whole filter then took up over 20 us.
- The comparator's tail gate rose by 5 mV over 60 us after the bypass: a minimum-length pfet
  that holds the tail off while disabled leaked about 1 nA at 85 C into the 4.6 MOhm tail
  filter.

Three variants, 75 us each at ff_hot:

| variant | windows, MHz | between them |
|---|---|---|
| vi_ota boost ends at cycle 4, with the comparator's | 1.001545, 1.001053 | -0.049% |
| vi_ota boost ends at cycle 8 | 1.001545, 1.001025 | -0.052% |
| boost ends at cycle 4, and the comparator's hold-off pfet 4 um long | 1.002534, 1.002716 | +0.018% |

The early end of the boost then failed at ss_cold instead (osc bench, -0.083%, the charging
current still creeping with about 12 us after the span while the threshold stood still),
because at ss_cold the converter still slews its gate line after cycle 4, and code 127 at tt
failed either way (trimrange, -0.067% and -0.072%). So the boost stays with the bypass, the
comparator's MOFFT is 4 um long, and every bench reads its first window four periods after the
span's end instead of at it. Read that way, the saved ff_hot runs give -0.025% with the boost
ending at the bypass and the short MOFFT, and +0.031% with the boost ending at cycle 4 and the
long MOFFT, and the tt run of commit 0c5d4b7 gives -0.035% instead of -0.089%. The shipped pair
(boost to the bypass's end, long MOFFT) gave +0.003% at ff_hot, -0.021% at ss_cold and +0.003%
at tt in the osc bench of the CI run of commit 5a4b497, where four of the eight mismatch samples
(+0.051% to +0.126%) and code 127 at tt and ff_hot (-0.055%, -0.124%) still failed the check. Reading later
costs four periods a start.

## The sign-off run is longer than 60 minutes

Every start now runs to the fast-filter span (32 cycles), then for 24.5 periods more for the
two windows (28.5 since the first window moved four periods later), and waits for the
comparator's RDY first: about 62 us, some 18 CPU-minutes at 17 s of CPU per simulated
microsecond with eight runs side by side here. The corners, the eight
mismatch samples, three codes for the trim range, three supply levels, three temperatures,
two trim runs and the start-ups come to about 44 starts. The plan's own count (about 25 starts
of 55 us for 600 CPU-minutes) already exceeded 60 minutes, and a larger time step or a looser
truncation tolerance broke the flip-flops (see the simulation note above). The run's time is in
the README.

Attempt on 2026-12-26: a start that several benches need (the corner's code at its own supply,
four benches at each corner) is simulated once a run, and the fixture's trim bits come from
sources instead of idle buffers. signoff runs eight bench runs at a time, in the order of the
rows, and a bench that runs three starts side by side holds one of the eight. The first CI run,
on a clean clone of commit f18aa09, was stopped after 22 minutes: every bench had
simulated its own copy of the shared start, because signoff names the bench in a comment line
of the cells' netlist, which was part of the key. Comment lines are now left out of the key
(`tests/circuit.test`, shared-5), and the CI run was started again.

That run also gave the corner's own start the normal priority and every other start nice 10,
so that the trim bench's second start would not wait behind them. Since signoff holds eight
bench runs at a time in the order of the rows, the niced trimrange starts instead became the
longest chain (42 minutes of wall time), so the priorities were taken out after the run.


Attempt on 2026-12-26 (second session): the simulator's settings. The osc deck at tt (code 51)
was run by hand with the settings of its sign-off run changed one at a time, four runs side by
side, each ngspice on one thread. The baseline (1 ns step limit, `trtol=1`) took 16.6
CPU-minutes and read 1.006959 then 1.006988 MHz.

| settings | CPU minutes | windows, MHz | verdict |
|---|---|---|---|
| 2 ns step limit | 15.5 | 1.006965, 1.007001 | 7% less CPU, same figures; not taken, too small to matter |
| Gear integration, 1 ns and 2 ns | over 17 (stopped) | | slower |
| 2 ns step limit, `trtol=2` | 9.8 | 1.007432, none | the fast-filter span ended four periods early: the counter miscounted, as with the default tolerance before |
| 2 ns step limit, `bypass=1` | 12.0 | 0.994778, 0.975621 | wrong: the frequency moved by 2% |

At 2400 time points a simulated microsecond, 60% of them under 0.1 ns at the logic edges, the
cost is in the phase logic's edges, which the settings cannot remove without breaking the
counter. Only fewer starts, shorter starts or fewer logic transistors can bring the run under
60 minutes. The count is about 31 starts of 17 to 20 CPU-minutes, some 530 CPU-minutes, 66
minutes on eight cores before any wait, so the row stays listed.

Attempt on 2026-12-26 (third session): measured before changing, side by side on one machine
(8 cores), with hand-run copies of the osc deck at tt (code 44) recorded for 62 us, each ngspice
on one thread and five to seven of them at a time. CPU times of runs that are side by side
still differ by about 15% with the load, so the point counts are given too.

| settings | CPU minutes | time points | period at 62 us | verdict |
|---|---|---|---|---|
| 1 ns step limit, default solver (the old settings) | 26.1 | 149494 | 0.99450 us | reference |
| KLU, 2 ns step limit | 23.4 | 121785 | 0.99449 us | taken |
| KLU, 2 ns, counter stopped after the span | 26.2 and 20.4 (two runs) | 120352 and 123953 | 0.99449 us | taken: 1% fewer points |
| KLU, 2 ns, `trtol=2` | 22.5 | 97194 | 1.02961 us | broken: the bypass ended after 15 clock edges |
| the same with CMP buffered into the toggle flip-flop | 16.9 | 98051 | 1.00968 us | broken (14 edges), so a slow comparator edge is not the cause |
| KLU, 4 ns step limit | 17.8 (a lighter load) | 107100 | about 0.990 to 0.998 us | broken: the bypass ended after 31 edges |

At 2 ns a half period at tt takes about 1050 time points: about 380 within 2 ns of the clock
edge, about 400 at the gap receivers and the phase gates 45 to 110 ns after it, and about 165 on
the ramp. Three quarters of the points are the phase logic's edges, and every setting that
thins them breaks the counter. Every start is now checked for a bypass and a fast-filter span
of exactly 16 clock edges each (`circuit::count_check`), so that a start broken in this way
fails instead of giving a figure.

A bypass and a fast-filter span of eight cycles each were tried again on the current blocks
(hand-run decks, 45 us): at tt the period crept up by 0.1% after the span and turned back near
cycle 30, so two windows ten periods apart agreed at the turn, 0.35% from the final value of the
16-cycle start; at ss_cold (code 20) it still fell by 0.5% over the 20 periods after the span.
The converter needs the sixteen and sixteen cycles, so the counter stays as it is.

The old osc deck of commit 82b4c85 at tt, run by `signoff sim` beside these runs, took 37.0
CPU-minutes for its 66.5 us.

Taken into the benches: KLU and a 2 ns step limit in every whole-circuit transient, the counter
stopped after the span, records that end once two windows ten periods apart agree (16 periods
after the span where a start has settled, against 28.5), and the trim bench's likely check code
beside its anchor. Supply steps inside one start were tried and dropped (below). The CPU time
of the CI run that followed is in the README.

Attempt on 2026-12-27 (fourth session), measured before changing, on one machine (8 cores):

- The five starts of osc at tt (the deck of commit 043ceff, `signoff sim`, with three hand-run
  12 us decks beside them, eight processes in all) took 63.3 CPU-minutes, 12.65 a start, and
  gave the CI run's figures again (1.007276 MHz, 39.484% and 52.893%). The same five starts took
  132.5 CPU-minutes in the CI run of commit 156bac5, where some twenty ngspice processes shared
  the eight cores. Sharing, not the starts, doubled the CPU time.
- Where a start's time points go, from hand-run 12 us decks at tt (code 44) with the phase
  nodes saved: about 2250 points a period in the bypass, and in each half period about 85 at the
  comparator's edge, 350 in the 2.5 ns after it (toggle, delay chain, phase gates, counter), 50
  at the gap's two receivers, 70 at the comparator's falling edge near 82 ns, 230 near 107 ns
  (d6 to d9 and the stop's phase gates) and 190 on the ramp at the 2 ns limit. The step is about
  5 ps wherever anything switches, so a delay costs the time that it keeps the logic busy.
- Fewer switching stages in the delays (hand-run 12 us decks, points a period in the bypass at
  tt): with d1, d2, d4, d8 and d9 as buf_1 2002 against 2252 (-11%; -8% over the first 12 to 14
  us at ss_cold and ff_hot), with the same reset-to-mux (0.51 ns), steering (0.74 ns) and
  bottom-plate-to-track (0.46 ns) spacings, but dump only 0.22 ns after track at ff_hot instead
  of 0.58; with all eight delay gates as buf_1 1875 (-17%), but the bottom plate opened only
  0.09 ns before the track switch at tt. Neither is taken: the second breaks the sample's order,
  and the first saves less than the machine's speed varies and would need its own runs at every
  corner.
- A 3 ns and a 4 ns step limit (hand-run starts at tt, 42 us) miscounted the bypass counter
  ("A latch of the bypass counter flipped in the simulation", below).
- The machine's speed varies through the day: the same 12 us deck (15276 time points) took 86 s
  at 01:26 with eight processes, 160 s alone at 02:30 and 208 s at 02:53 beside one other run;
  the five plain starts of osc at tt took 155.7 CPU-minutes (31 a start) at 01:52 to 02:28 with
  seven processes.

Taken: every ngspice of every bench first takes one of as many slots (lock files under
`build/ngspice-slots`) as the machine has cores, so that the starts never outnumber the cores.
The CPU time of the CI run that followed is in the README.

Attempt on 2026-12-27 (sixth session): 2 fF on every node and a charge tolerance of 1 fC
("A latch of the bypass counter flipped in the simulation", below). The CI run of commit
53a36d2 (`.ci/run` on a clean clone, empty HOME, nothing else running, 8 cores) took 61.8
minutes and 408 CPU-minutes in the command benches (osc 301.5, trim 102.5, jitter 4.3),
against 646 in the CI run of commit 1349c8f: a whole-circuit start took 11.3 to 12.7
CPU-minutes (the mismatch samples) where it took 19 to 27. One start of 29 miscounted (the
trim bench's check code 45 at tt, 16 and 15 edges) and was simulated again at 0.1 fC, 17.4
CPU-minutes that ended last, alone. The same run lost the jitter bench at tt to its time-out:
its first deck waited 27 minutes for a core slot behind the starts (next entry).

The CI run after that fix, of commit 9c3a060, took 68.5 minutes and 434.9 CPU-minutes (osc
315.5, trim 112.5, jitter 6.9) and gave every figure of the run before again, digit for digit,
with the jitter bench's figures at tt added (152.56 ppm). Code 45 of the trim bench at tt
miscounted again, as it will in every run of the same deck, and was simulated again at 0.1 fC
(12:48 to 13:06). The run was longer because of the order in which starts took the slots: a
start that waits polls every two seconds, so the one that waited longest is not served first
(mismatch sample 2 waited from 12:03 to 12:46), and the trim bench's two starts at ff_hot began
17 minutes apart, so its third code, which the search returns only once both have ended, began
at 57 minutes and ended the run at 68. Packed perfectly on eight cores the 434.9 CPU-minutes would
still take about 55 minutes. Serving the longest-waiting start first, and putting the trim
search's starts ahead, are left for the next revision of the benches; ci_time stays listed
with 68.5 minutes, under the 80 that issue 13 allows after three recorded attempts.

A last CI run, of commit 74637cb (the same benches; one unused variable less in osc), took 60.4
minutes and 391.7 CPU-minutes with every figure the same again: the order in which the starts
took the slots was kinder. The run's time swings by some 8 minutes with that order alone, and
ci_time stays listed with 60.4 minutes.

With the comparator and the integrator OTA extracted, the CI run of commit 5c3ca50 (2026-12-27,
17:11, a later session's machine) took 41.5 minutes and 265.2 CPU-minutes (osc 201.9, trim
56.9, jitter 6.4). A mismatch sample's start took 7.9 to 8.8 CPU-minutes there, against 12.0 to
13.4 in the run of commit 74637cb, so most of the difference is the machine. The code 45 check
at tt did not miscount this time. Side by side on one machine, the osc bench at tt took 39.8
CPU-minutes with every block from its schematic (commit 961d8a0) and 44.8 with the two blocks
extracted, with 0.2% to 0.5% more time points a start. The plan's 250 CPU-minutes are still
missed, and ci_time stays listed for that alone.

## The jitter bench waited behind the starts and ran out of time

In the CI run of commit 53a36d2 the jitter bench at tt wrote its first deck (the string's
operating point) at 11:09 and ran it at 11:36, when a core slot came free, and signoff stopped
the bench at 30 minutes, during its noise run: every ngspice of every bench queued for the same
eight slots, and the starts of osc and trim, 11 to 25 CPU-minutes each, held them. Its decks
take 3 to 4 CPU-minutes in all (string 0.03, capacitors 0.06, noise 1.6 to 2.2, delay 0.07 to
0.09 at ss_cold and ff_hot in the same run). Fix: only the whole-circuit starts take a slot; a
single short deck (`circuit::simulate`: the string's operating point, the floor sweep and the
jitter bench's runs) runs at once beside them, one process more for a few minutes at most
(`tests/circuit.test`, run-4).

## The trim row at ss_cold: a code step of 0.98%

With 2 fF on every node every frequency rose by 0.3% to 0.4%, and in the CI run of commit 53a36d2
the trim bench at ss_cold (1.8 V, 27 C) read 1.004097 MHz at code 18 and 0.994297 MHz at code
19: the nearest code lands 0.410% high, over the 0.4% limit, where the runs without the added
capacitance gave +0.093% at the same code. tt read +0.303% (code 45) and ff_hot -0.151% (code
86, beside 84 and 85 at +1.043% and +0.443%). The search and the transistor check agree (law
1.004097 MHz, transistors 1.004097 MHz), so the bench is right: half a step at the ss code is
0.49%, and a 7-bit linear string can land up to that far from 1 MHz wherever its frequencies
fall (corners review, R7; "The trim range fell short at ss_cold and ff_hot", above). Not mended
in this issue: the law's revision (a decoded geometric string) is left for the revision after
the whole specification is built, and the row stays listed with its figures.

## The trim range fell short at ss_cold and ff_hot

In the CI run of commit 5a4b497 trim_range_up at ss_cold was 6.83% against 20%. The string's
law at each corner (an operating point at every code, as the benches take it) showed why: the
string covered a ratio of 1.79 from code 0 to code 127, while the codes that put 2RC nearest 1
us at ss_cold and ff_hot (11 and 109) lie a ratio of 1.57 apart, because the resistors (res
high against low, about 1.34) and the MIM capacitors (cap high against low, about 1.26) both
spread. Code 0 was 6.9% faster than code 11 at ss_cold, and code 127 only 6.2% slower than
code 109 at ff_hot (the second was hidden because code 127 did not settle there). Both corners
need about 1.2 x 1.25 x 1.57 = 2.35 between the ends of the string.

Fix: the base falls from 0.76 to 0.65 of the tt code's resistance and the step rises from 576
to 961 Ohm (each segment's length is (2^k x 961 + 40.5 - 278.3)/230.3 um, the 40.5 Ohm being
the switch and 278.3 Ohm the segment's heads, both fitted to the kit's res_high_po_1p41 at
tt). The law gives a ratio of 2.51 between the ends, and the codes become 44 at tt, 20 at
ss_cold and 79 at ff_hot. The trim search on the new law, anchored by the old runs' anchors,
predicted codes 45, 18 and 85 at 1.8 V and 27 C with errors of -0.05%, +0.09% and +0.05%; the
step was chosen 1.2% above the plain ratio so that the three predicted errors stay well inside
0.4%. The trim bench then gave -0.047% (code 45), +0.086% (code 18) and +0.071% (code 85).

What this costs: a 7-bit linear string cannot give both. Half a step is 0.39% at the tt code,
0.49% at the ss code at 27 C and 0.6% at code 0, so at the slow process a trim can land up to
0.49% away from 1 MHz; with a ratio small enough for 0.4% there (about 2.2), the range at the
two corners is short again. The plan's "half a code step at the short end is 0.30%" does not
hold with the range that the corners need; a law with equal relative steps (a geometric
string, or the low bits on the mirror ratio) would give 0.36% for the same range, and is left
for a later revision of the plan (`doc/design_review.rst`, T1).

Runs: `signoff sim` of osc, trimrange and trim at the three corners with the new string. The
corner's code settled everywhere (1.007362 MHz at tt, 1.0017 at ss_cold, 1.0018 at ff_hot;
rc_err -0.460%, -0.297%, -0.298%), and so did code 127: 0.609556 MHz at tt (down 39.5%),
0.491856 at ss_cold (down 50.9%) and 0.773046 at ff_hot (down 22.8%). Code 0 crept at every
corner (tt 1.542028 then 1.540409 MHz, -0.105%; ss_cold -0.092%; ff_hot 1.956728 then 1.953360
MHz, -0.172%), so up_pct has no figure (next entry). The trimrange bench now prints each of its
two figures when its own two starts settled, instead of failing both on the first unsettled
start.

## Starts that still creep: the virtual ground's level

Hand-run copies of the osc deck at tt (code 51) for mismatch samples 1 to 4 and of the
trimrange deck at ff_hot code 0, with the loop's nodes saved, showed where the rest of the
creep comes from. The loop holds the mean Cs sample at VREF plus the virtual ground's level,
so the frequency follows VG one for one (1 mV is 0.17%).

- Mismatch: samples 2 and 3 crept (+0.064%, +0.126%), 1 and 4 settled (-0.010%, +0.002%).
  The string node and the filtered gate stood still to a few microvolts. In sample 3 VG sat
  at +2.3 to +2.7 mV between the Cs dumps, and when the last 10.2 pF of Cint joined at the
  span's end, VG's level fell by 1.2 mV and the threshold rose by 1.3 mV over the next eight
  periods, then fell back with the k = 1/24 loop's 24 us. That is the step that a join must
  give: CINT2 to CINT4 wait with their VG side held at VSS, so joining them to a VG that sits
  at the OTA's offset moves VO by 10.2/12 of that offset, and the slow loop takes it up over
  more periods than the bench reads. (A DC run of the OTA alone as a follower gave -0.83 mV
  in both samples 3 and 4, but that deck holds only the OTA, and ngspice takes the mismatch
  draws from one seeded sequence in the order in which it reads the devices, so the two decks
  need not give the OTA the same draws; the level in the whole circuit is the one that counts.) A join
  without that step needs cx2 held at VG's own level, which only a connection to VG gives,
  and that brings back the slow loop during the span; an auto-zeroed integrator OTA would
  remove it, and is left for the OTA's drawn revision.
  One attempt, on hand-run copies of the CI run's sample-3 deck (code 44) with the hold
  switch MHOLD2 replaced by a resistor from cx2 to VG, so that the waiting capacitor tracks
  VG's level through the span: with 800 kOhm (8 us against 10.2 pF) the windows read 0.962086
  then 0.993292 MHz (+3.24%), with 3 MOhm 0.926044 then 0.979038 MHz (+5.72%), against
  0.997046 then 0.998303 MHz (+0.126%) with the hold switch. Through the resistor the 10.2 pF
  takes part in every correction that lasts longer than a few periods, so the loop is slow
  in the span again, as before the join moved to the span's end. Not kept.
- Fast codes: at ff_hot code 0 (1.96 MHz) the threshold sits at 0.404 V, on the 0.4 V floor
  of the integrator OTA's output, because the comparator's delay does not fall with the
  larger current as fast as the ramp's slope rises. There the OTA has little gain, VG moved
  from -0.87 to -0.04 mV while VO rose by 3 mV, and the frequency fell by 0.17%. The gate
  line also still moved by 0.2 mV at the span's end, which at 2 MHz is only 8 us after the
  vi_ota boost ends.

Not fixed in this session; the rows stay listed with these windows.

## Bench: the run-on reading in the deck

Two faults of the bench, none of the circuit, met while the run-on reading was written:

- A failed `meas` keeps its old value, and a comparison on a vector that does not exist is
  false. On a test deck whose clock edges were missing where the loop looked for them, the
  run-on loop stepped one time point at a time to the end of the record. The loop now checks
  that its four edges exist and increase before it compares them, counts its tries, breaks on
  the cap by itself, and stops at the record's limit. The deck also looks at FAST only after
  EN's last rise, so that the own start's EN pulse during the supply ramp cannot be taken for
  the bypass.
- The floor sweep echoes one line a level, and ngspice's notes on the other stream landed in
  the middle of one of them (the level 0.700 line at ff_hot), so the sweep read 50 levels of 51
  and the bench failed. Every deck now runs with its standard output line-buffered
  (`stdbuf -oL`).

## Supply steps inside one start settle through the gate filter

To save two starts a corner, the own start was stepped to the other two supplies once its
reading had settled, each step read again with the run-on windows (`signoff sim` of osc at
ff_hot, code 79). The step from 1.98 V to 1.8 V read 0.998523 MHz after two periods of run-on,
but the windows' difference had crossed zero from -0.097% to +0.006% there, which is a turn and
not a settled value. After the step to 1.62 V the frequency rose for more than 20 us
(0.9966 to 1.0003 MHz) and the windows still differed by 0.075% at the cap. A supply step
moves the vi_ota's output, and the filtered gate follows it through the whole 500 kOhm filter
(about 20 us), with no bypass or fast-filter span to help. The supply levels are separate
starts again, each from EN, side by side with the own start. The same run gave the own start
at 1.98 V (1.001873 MHz, start-up 21 cycles, rc_err -0.306%) and code 127 (range down 22.838%)
as before, and code 0 still 0.032% apart at the cap of 40 periods and closing by about 0.003% a period,
so the cap is now 50.

## A latch of the bypass counter flipped in the simulation

In the CI run of commit 156bac5 mismatch sample 2 failed: its fast-filter span ended 13 clock
edges after the bypass instead of 16, so the deck's period estimate, taken from the span, was
20% short, the first run-on stop came before the edges that it waited for, and a `meas` failed,
which fails the start. The deck then stopped and resumed at 1 ns, when FAST rose and when it
fell. A hand-run copy of sample 2 without any stop counted 16 and 16 edges, so the stop at
FAST's rise, inside the count, was taken for the cause.

It was not. On 2026-12-27 the deck was changed to stop only when done2 rises (the span's end)
and to place the run-on stops from the law's 2RC, and `signoff sim` of osc at tt with two
samples failed sample 2 again with 16 and 13 edges, with the same 1 ns stop at the start as
before. The same deck re-run by hand with the counter's nodes saved (`tran` to done2, the same
netlist, so the same mismatch draws) showed two counts go wrong in the span: after the rollover
at 21.90 us the count read 2 instead of 1 one edge later, and at 32.92 us c1 rose by itself
78 ns after its last clock edge, while its clock (c0n) and D stood still, at the time of the
comparator's falling edge. A static latch that changes state between clock edges, with ideal
supplies, is a Newton solution that jumped to the latch's other state in one time step, not a
circuit event. A copy of the same deck with no stop at all (hand-run to 36 us) counted every
edge: c3 rose on the 24th edge at 29.86 us, where the failing run had it at 28.86 us.

So the counter's latches are marginal in the simulation: any change of the step sequence (a
stop and resume, a looser truncation tolerance, a longer step limit) can flip one, and
`circuit::count_check` is what catches it. Two more hand-run starts at tt (code 44, no
mismatch) confirm it: with a 3 ns step limit c0 toggled 37 times for 36 clock edges and done2
never rose in 42 us, and with 4 ns the span counted 18 edges.

Taken: a plain start stops nowhere before done2 rises (the 1 ns stop that armed the old FAST
stops is gone), and the own start stops only 0.2 us before EN's last rise, when no flip-flop
switches. In the CI run of commit 1349c8f all eight samples then counted right and settled at
once, sample 2 at 1.000696 MHz. But the trim bench's anchor at ff_hot (code 84, 1.8 V, 27 C), a
plain start that no stop disturbs before done2, counted 14 edges in its bypass, so the trim row
has no figure there. The latch's margin itself is not mended, and no bench setting can choose
the starts in which it holds. A counter that tolerates a longer step (a flip-flop whose latch
the simulator cannot flip in one step, or the count clocked from a node with a slower edge)
would end these misses and also let the step limit grow; it is left for the phase logic's next
revision, with the trim row listed.

The cause, found on 2026-12-27 (fifth and sixth sessions): the kit's cell netlists
(`sky130_fd_sc_hd.spice`) give their transistors no drain or source area or perimeter, so the
storage nodes of the dfrbp_1 latches carry no junction charge, only the next gates' and the
overlaps', a fraction of a femtofarad, and one long time step can carry a latch to its other
state. Runs, hand-run or by `signoff sim`, each ngspice on one thread:

| settings (2 ns step limit, KLU) | runs | count | time points | verdict |
|---|---|---|---|---|
| 0.1 fC, no added capacitance (the CI run's) | trim anchor, ff_hot, code 84 | 14 in the bypass | | the miss |
| 1 fF on every node (`cshunt`), 0.1 fC | the same deck | 16 and 16 | | the period 0.20% shorter at ff_hot, 0.18% at tt |
| 1 fF, 1 fC | osc at tt with samples, five starts | sample 1 counted 16 and 14 | 73000 to 76000, against about 105000 at 0.1 fC | 30% fewer points, one start in five miscounted |
| 1 fF with a 4 ns step limit, or 10 fC, or `trtol=2` | hand-run starts at tt | miscounted | | broken |
| 1 fF, 0.3 fC | `signoff sim` osc at tt, 4 samples (run b) | 16 and 16 in the four samples; the plain starts were not read, because code 127 was stopped once run a had ended | samples 91900 to 92600, own 93600, code 0 116300 | 12% fewer points |
| 2 fF, 1 fC | `signoff sim` osc at tt, 4 samples (run a) | 16 and 16 in all nine | samples 79300 to 79800, own 81500, code 0 97600, code 127 94600 | about 24% fewer points than at 0.1 fC, taken |

Runs a and b were side by side on 8 cores, sixteen processes at a time, so their CPU times
(16.6 to 16.9 CPU-minutes a sample in a, 18.7 to 18.9 in b) compare with each other and not
with the CI runs. Sample 1, which miscounted at 1 fF and 1 fC, read 1.010745 MHz in run a and
1.008893 MHz in run b: each femtofarad on the logic's nodes shortens the period by about 0.18%
(the comparator's and the phase logic's delays are part of it), and in run a the supply current
at tt read 19.81 uA against 19.42 in the CI run of commit 1349c8f without it. A drawn latch node
has about that much in its diffusions and wire, so the figures with 2 fF are the nearer ones
and the drawn blocks will move them further.

Taken in commit 53a36d2: every whole-circuit start adds 2 fF on every node and runs at a charge
tolerance of 1 fC (`circuit::options`). A start that still miscounts is simulated once more, by
itself, at 0.1 fC (`circuit::strict`), and its first files stay in the run folder as
`NAME.miscounted.*` (`circuit::starts`, tests starts-1 to starts-3). The CI run that followed
is in the README.

## The own start from 0 V reads lower at ss_cold

In the same CI run the own start at ss_cold (supply ramp from 0 V, EN pulsed, code 20) read
1.000466 MHz, while a plain start from EN of the same circuit at the same corner, run by hand,
read 1.001697 MHz; both passed the run-on windows at once. At tt the own start and the trim
bench's plain start at code 44 agree within 0.006% (1.007276 and 1.007332 MHz). A mode slower
than ten periods is left after the span at ss_cold, most likely the waiting part of Cint
(T2). The supply shift there (-0.136%) compares the own start with plain starts at 1.8 V and
1.98 V, so it includes this difference. Not mended yet.

## The drawn comparator was slower than its schematic

The first cut of `layout/damclk_cmp.tcl` passed DRC and LVS, but its extraction missed the
comparator's own row, cmp_delay (at most 150 ns), in the `signoff run` of
`signoff/damclk_cmp.toml` of 2026-12-27, 15:54:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| schematic, 14 um band capacitor (`signoff sim --schematic`, 16:00) | 132.8 ns | 133.1 ns | 126.5 ns |
| extracted, 14 um | 155.3 ns | 164.5 ns | 143.4 ns |
| extracted, 12.7 um (`signoff run`, 16:08) | 143.3 ns | 150.4 ns | 133.2 ns |
| extracted, 11.5 um (`signoff sim` at ss_cold, 16:10) | | 138.4 ns | |

Cause: the drawn stage1 node carries about 69 fF of wiring on top of the 403 fF band
capacitor. The largest parts are 27 fF to VSS and 17 fF to the tail, from the metal 3 tracks
that take every net along the channel between the two device rows to the ports at the left
edge. The delay grows with about the square root of the node's capacitance, because the
ramp's overdrive, and with it the pair's unbalanced current, rises linearly after the
crossing. Trimming the capacitor by the wiring alone (12.7 um) was not enough.

Fix: the band capacitor is 11.5 um square (265 fF) in the schematic and in the layout script,
so that the drawn node has about the schematic's old delay again (td near 140 ns at ss_cold).
The wiring is now the part of the band capacitance that the schematic no longer holds, so the
schematic alone reads fast.

## The drawn comparator raised the supply current

With both blocks extracted, the osc bench at tt (`signoff sim`, 2026-12-27 16:08, band
capacitor 12.7 um) read 20.54 uA against the limit of 20 uA. The schematic had drawn 19.81 uA
in the CI run of commit 74637cb. The cmp bench put the difference in the comparator: 4.74 uA
extracted against 4.59 uA with the extracted capacitors taken out, over four edges in 4 us,
while the macro makes two comparator edges every microsecond.

Cause: the gain node (the inverter's output) rises through the long XMIP pfet after each
reset, and the Schmitt stage that it drives conducts from rail to rail while it does. The drawn
node carries 20 to 22 fF of wiring, about as much again as the Schmitt gates, so it rose at
half the speed. Runs of the cmp bench at tt with the extracted capacitors of one group of nets
removed (ngspice on the bench deck, 2026-12-27) gave:

| extracted capacitors left out | idd_ua | delay_ns |
|---|---|---|
| none | 4.703 | 131.0 |
| gain | 4.601 | 124.4 |
| sn, sx, sy | 4.645 | 128.0 |
| gain, sn, sx, sy | 4.588 | 122.9 |
| all | 4.594 | |

Attempts:

1. The ports were moved from the block's left edge to the start of their own tracks. OUT fell
   from 52.8 to 5.6 fF, INP and INN from about 70 to 13 fF. The osc bench at tt read 20.32 uA
   (16:23, band capacitor 11.5 um).
2. The channel's tracks were put in the order of each net's drops into the two rows, so that
   nets of one row (sx, sy) keep short drops. The block's wiring fell from 2040 to 1677 fF and
   the cmp bench read 4.703 uA instead of 4.742 uA.
3. XMIP 2 um long instead of 8 um. The cmp bench read 4.627 uA at tt and 4.460 uA at
   ss_cold (4.703 and 4.535 at 8 um), but the stronger pull-up raised the inverter's trip, so
   at ff_hot the pair's output drain came within 2 Vdsat of the tail (vds_margin_mv -18.6
   against +41.6) and the offset moved to 6.5 mV (`signoff run` of `signoff/damclk_cmp.toml`,
   16:48). Taken back.
4. XMIP 4 um long and XMIN twice as wide (8 um), so that the trip stays where it was while the
   gain node rises twice as fast, and the RDY branch at half its current (one tail unit
   against half an IB unit, the same threshold). On the bench deck with the extraction of
   attempt 2 this read 4.551 uA at tt against 4.703, with vds_margin_mv 43.7 at ff_hot and the
   delay 5.6 ns shorter.
