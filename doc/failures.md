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

The row stays in `signoff/pending` with its figures.

## Start-up from a supply ramp is still moving after 80 cycles (open)

The `startup` bench starts with every node at 0 V. At tt the internal VREF filter (about 9 us)
charges while the converter starts, the start-up pull-down takes the pass gate below its
final level, and the vi_ota then slews the gate line back, with the gate filter capacitor on
it while the bypass lasts, at about 10 mV/us. When the bypass ends the gate filter holds a level
that is still 50 mV off, and the period creeps by 0.1% a cycle 80 us after enable. The
`startup_late` case (EN before VREF) creeps the same way, more slowly.

The first post script took its final value from the last eight periods of an 80 us record and
reported 72 cycles at tt. It now checks that the last sixteen periods agree within 0.02%, since a creep of a hundred cycles or more can move that little and still end 0.5% away. Where
they do not, it prints one cycle more than the record holds after enable, a lower bound, and
the records are 112 us long so that this bound is above 80 cycles at every corner. Not fixed
yet: the pull-down must release earlier, and the bypass must last until the converter has
settled.

## The V-to-I converter runs 40% high at tt and -20 C (open)

Found by the `drift` bench (+22.7% at -20 C) and confirmed with
`signoff sim signoff/damclk.toml osc --corner tt --at temp=-20`: the frequency is 1.195 MHz and
rc_err_pct is -14.4%. The string node sits near 0.9 V instead of VREF, with the pass gate at
about 0.33 V. The start-up pull-down takes the gate that low, and with the gate filter bypassed
the OTA bias (taken from the filtered gate line) grows with the gate drive, so the converter
stays in this high-current state. The operating point of the `vi` bench at the same corner is
right (5.02 uA at code 51), so the failure is in the large-signal start. It is not seen at the three
locked corners. Not fixed yet; it needs the same start-up rework as above.
