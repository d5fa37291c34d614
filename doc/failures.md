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
