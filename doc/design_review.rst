Design review findings
======================

The plan of damclk was reviewed twice before any circuit was drawn. The first review found
five serious faults (R1 to R5) and some minor ones, and the plan was fixed. A second review
of the fixed plan raised three more cases (S1 to S3). The first whole circuit (D1 to D8), the
revised plan (E1 to E5) and the corners' work (R1 to R7 of the corners review, in its own
section) were reviewed later. Each table gives, for each finding, the case that fails, how
serious it is, what the circuit does about it, and the bench or run that covers it. Every
bench named here is in ``signoff/damclk.toml`` and runs in CI, unless it is named as running
outside CI.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 32 30

   * - Finding
     - Failing case
     - Severity
     - Fix in the circuit
     - Covered by
   * - R1
     - The V-to-I loop can rest with every current off: EN rises and nothing pulls the pass
       gate down.
     - Serious
     - ``damclk_vi_mirror`` has a start-up pull-down on the pass gate that acts while the string
       node is below its detector threshold and is cut off by EN low. The gate filter is
       bypassed for the first 16 cycles by the counter in ``damclk_phase``, with the vi_ota
       tail boosted four times, and runs at a fifth of its resistance for the 16 cycles after
       that, so that the converter has settled before the whole filter comes in.
     - ``osc`` at every corner (startup_cycles), whose own start has every node at 0 V, a 2 us
       supply ramp, EN high and low again during the ramp, then high for good.
   * - R2
     - At ss_cold, 1.62 V and code 0 the pass gate falls below the vi_ota output floor.
     - Serious
     - The degeneration strings in ``damclk_trim_res`` follow the trim code, and the pass device
       is wide (W 480 um).
     - ``vi`` prints the gate level and its margin at code 0 at every corner; ``osc`` at codes
       0 and 127 (range_up_pct, range_down_pct) and its supply steps (supply_shift_pct) at every
       corner.
   * - R3
     - The gate filter passes the string-side noise and adds its own.
     - Serious
     - Rf (500 kOhm) and eight pfet MOS capacitors to VDD (about 41 pF) form the filter in
       ``damclk_vi_mirror``, a corner near 8 kHz at tt. It is bypassed while the bypass
       counter runs and runs at a fifth of Rf for the next 16 cycles.
     - ``jitter`` at every corner, whose charging line is taken from a .noise run with the
       filter in place.
   * - R4
     - A comparator noise band near 1 MHz needs so long a delay that the threshold leaves the
       integrator's range.
     - Serious
     - ``damclk_cmp`` is specified by its delay and its noise density, and the jitter estimate
       integrates its noise over 1/(2 td) with td measured at each corner.
     - ``cmp`` (delay_ns, noise_nv), the comparator line of ``jitter``, and ``osc``, which prints
       the settled threshold (vth_v) at every corner.
   * - R5
     - The jitter budget fails at the trimmed ff_hot point.
     - Serious
     - Ct 4 pF, Cs 0.5 pF, a 10 pF load on the threshold, and Cint 8 pF (from S3).
     - ``jitter`` at every corner, at the code whose 2RC is nearest 1 us.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Finding
     - Severity
     - Fix or reason for none
     - Covered by
   * - A parasitic on the top plate of Cs raises f by about Cp/Cs, and charge injected onto Cs
       or the virtual ground acts eight times more strongly than onto Ct.
     - Minor
     - Centred by the nominal code; the estimated wire loads are in ``damclk_ramp``.
     - ``osc`` (rc_err_pct and supply_shift_pct).
   * - VREF supplies the Cs bottom-plate charge (about 0.5 uA average).
     - Minor
     - VREF is filtered inside ``damclk_vi_ota``, and every bench drives it through 10 kOhm.
     - Every whole-circuit bench.
   * - The model's law must carry the two OTA offsets.
     - Minor
     - The model is not built yet; its rows stand in ``signoff/pending``.
     - Not covered yet (pending).
   * - The trim bench runs about nine settled transients at each corner.
     - Minor
     - The bench keeps one transient running and changes the code on the fly, so every step
       starts from the threshold of the step before it.
     - ``trim``.
   * - A 1:2 charging mirror was dropped on paper.
     - None
     - f = 1/(2RC) needs the string and the charging branch to carry the same current.
     - ``vi`` prints the mirror error.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 32 30

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - EN high before VREF is up: the first ramp crosses at once, the threshold is left below the
       next ramp's start, and the clock stops for good.
     - Serious
     - ``damclk_vi_mirror`` detects VREF (VOK), and ``damclk_phase`` holds the internal enable,
       the resets and the threshold preset until VOK is high.
     - ``startup_late``: EN rises at 0.5 us while VREF is 0 V, VREF ramps up from 2 us to 4 us,
       and the row startup_vref_late counts cycles from VREF at 0.6 V (17 cycles in the CI run
       of commit 156bac5; outside CI since, in ``crossings/damclk_crossings.toml``).
   * - S2
     - A 25 nV/rtHz comparator needs about 5 uA, above the 3.5 uA of the budget.
     - Serious
     - The comparator runs on about 6.3 uA at tt. The jitter estimate uses its measured noise and
       delay, not the budget's figure.
     - ``cmp`` (noise_nv, idd_ua), the comparator line of ``jitter``, and ``osc`` (idd_ua).
   * - S3
     - The threshold-loop line of the jitter budget counted one kT/Cs sample and no correlation.
     - Serious
     - Cint is 8 pF (k = 1/16). The jitter bench takes two kT/Cs samples a half period, keeps
       k/(2 - k) of them, correlates successive peaks by 1 - k and uses the slope I/(Ct + Cs).
     - The loop line of ``jitter``.

Review of the first whole circuit
---------------------------------

A third review read the first whole circuit and its CI run. Each finding below is covered by
a bench that runs in CI unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 32 30

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - The jitter estimate weighted the threshold noise by 4 sin^2(pi f T) and read low.
     - Serious
     - The lines moved into ``tcl/measure.tcl``: the threshold noise is weighted by
       4 cos^2(pi f T/2) from 10 Hz, Cnode includes the comparator's gate, and td comes from
       the comparator biased from the converter and loaded by its flip-flop.
     - ``tests/measure.test`` (JITTER LINES: white noise, a DC offset giving 2 v/slope, a factor
       of two and a swapped sign) and ``jitter`` at every corner, which prints each line.
   * - D2
     - The integrator OTA's recycled loads (W/L 1/4) and small pair set the threshold noise.
     - Serious
     - Loads of W/L 1/40, a W 20 L 4 pair, Cint 12 pF, a 50 kHz RC from VO to VTH shorted
       during the bypass.
     - ``integ`` (pm_deg at every corner, biased from ``damclk_vi_mirror`` at codes 0 and 127,
       Cs on through its real switches and in hold) and the threshold line of ``jitter``.
   * - D3
     - The comparator's pair is in triode at ff_hot, its tail filter filters nothing and its
       gain stage is not an inverter.
     - Serious
     - Degenerated wide lvt loads, a strong-inversion tail with a 2 to 3 kHz bias filter
       shorted while BYP is high, a CMOS inverter gain stage, about 4.4 uA.
     - ``cmp`` (delay_ns, noise_nv, vds_margin_mv, idd_ua at every corner, loaded by a
       dfrbp_1), and ``osc`` (vo_margin_mv).
   * - D4
     - The Cs track switch lags the ramp at low supply, which is the supply row's miss.
     - Serious
     - Short lvt ramp-side switches, a two-stage RC gap after steer-off, bottom plate opened
       first, and the new Cs joined after the sample.
     - ``track`` (own row track_lag, under 0.1 mV at every corner) and ``osc``
       (supply_shift_pct).
   * - D5
     - The trim search read frequencies that had not settled.
     - Serious
     - ``trim`` searches the string's law anchored by one transistor run at c0 and then
       simulates the returned code, read after the fast-filter span in two windows.
     - ``trim`` at every corner.
   * - D6
     - The whole-circuit benches ran at one code and read before settling.
     - Serious
     - Every whole-circuit bench finds its corner's code from the string's operating point and
       reads its frequency only once two windows agree (first twenty periods apart within
       0.05%, now ten apart within 0.025%, run on until they do). ``osc`` steps the supply at
       each corner's code, and ``supply_code0`` runs code 0 at ss_cold. The starts met that check only once the
       threshold loop settled within the fast-filter span: Cint stays at 1.8 pF and the
       threshold RC stays shorted until the span ends. The first window is read four periods
       after the span, where the filtered gate has caught up with the converter
       (``doc/failures.md``, "The frequency still moved after the fast-filter span").
     - ``osc`` and ``trim`` in CI; ``startup_late``, ``supply_code0`` (own rows, ss_cold) and
       ``drift`` outside CI in ``crossings/damclk_crossings.toml``; ``tests/measure.test``
       (RUN-ON WINDOWS).
   * - D7
     - One cascode bias serves the pass and the charging cascodes.
     - Minor
     - Not done in this round: the pass and charging branches still share their cascode bias.
     - Open, listed in ``signoff/pending``.
   * - D8
     - The vi_ota tail is at the edge of saturation at ss_cold.
     - Minor
     - Not done: a wider pair and tail (68 mV of tail Vds with the boost on at code 0,
       against 33 mV) was tried and taken back, because the frequency then settled more
       slowly after the fast-filter span (see ``doc/failures.md``). On the widened string the
       tail keeps 45.8 mV (CI run of commit 82b4c85).
     - ``vi`` prints tail_vds_mv, and pm_deg in all three filter states; the item is open in
       ``signoff/pending``.
   * - M1
     - The top cell has no wire loads on the nets between blocks.
     - Minor
     - Estimated loads in ``spice/damclk.spice``: 20 fF on a net between neighbouring blocks,
       35 fF on one that reaches both ramps or most blocks, until the top cell is drawn.
     - Every whole-circuit bench simulates the top cell with them.

Found while closing the corners
-------------------------------

These came from the whole-circuit runs at the corners, not from a review. Each is in
``doc/failures.md`` with its runs.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 32 30

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - The string covered 1.79 between its ends, while the ss_cold and ff_hot codes lie 1.57
       apart, so the trim range up at ss_cold was 6.8% and down at ff_hot about 6%.
     - Serious
     - The base is 0.65 of the tt code's resistance and the step 961 Ohm, a ratio of 2.51.
       Half a step is then 0.49% at the slow process's trim code: a 7-bit linear string cannot
       hold 0.4% there with the range that the corners need, and a law of equal relative steps
       is left for a revision of the plan.
     - ``osc`` (range_up_pct, range_down_pct) and ``trim`` at every corner; ``vi``
       (trim_dnl).
   * - T2
     - The frequency follows the virtual ground's level, which sits at the integrator OTA's
       offset; the last 10.2 pF of Cint waits with its VG side at VSS, so its join at the
       span's end moves VO by about 0.85 times that offset, and the k = 1/24 loop takes it up
       over more periods than the bench reads. Samples with a few mV of offset creep.
     - Serious
     - Not fixed: a join without a step needs the waiting capacitor held at VG's own level,
       which only a connection to VG gives (and that slows the loop in the span again), or an
       auto-zeroed integrator OTA; left for the OTA's drawn revision. The samples that creep
       are listed.
     - ``osc`` with its 8 samples.
   * - T3
     - At code 0 and ff_hot the threshold sits on the integrator OTA's 0.4 V output floor,
       because the comparator's delay does not fall as fast as the ramp's slope rises.
     - Serious
     - Not fixed in the circuit. The margin is now read at VO against the floor found at each
       corner (corners review, R4), and the search never tries code 0 at ff_hot.
     - ``osc`` (vo_margin_code_0_mv, printed for the record).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 32 30

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - A comparator delay near 200 ns takes the threshold below the integrator's range.
     - Serious
     - The comparator's band is set for about 135 ns at ss_cold.
     - ``cmp`` (delay_ns) and ``osc`` (vo_margin_mv, VO against the floor that its own sweep
       of the integrator OTA finds at that corner).
   * - E2
     - The comparator line leaves out tail noise acting on the delay.
     - Serious
     - A strong-inversion tail with its bias filtered at 2 to 3 kHz. The jitter bench reads
       the tail's current noise with the pair steered to one side and adds td times its
       relative noise to the comparator line.
     - ``jitter`` (cmp_tail_ppm at every corner).
   * - E3
     - A search around an unanchored model cannot return the nearest code.
     - Serious
     - The search runs on the string's law anchored by one transistor run at c0.
     - ``trim``.
   * - E4
     - Ramp switches made wide for speed break the supply row through channel charge.
     - Serious
     - Minimum-width lvt switches sized by the gap; track and bottom-plate switches of equal
       size, so that their charges cancel with the bottom plate opened first.
     - ``track`` and ``osc`` (supply_shift_pct).
   * - E5
     - CI cannot finish within 60 minutes as planned.
     - Serious
     - No start is longer than about 100 us, and the starts of one bench run side by side. The
       trim bits of the fixture are sources rather than idle buffers. Since the corners review
       (R5 below) every record runs on only until its windows agree, and the transients run
       with KLU and a 2 ns step limit.
     - The CI run; its time and each bench's CPU time are in the README.

Review of the corners
---------------------

The corners' work was reviewed again on a clean CI run (R1 to R7 of that review, numbered
apart from the plan's first review above).

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 32 30

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Benches shared simulated starts through a cache that every bench could reach.
     - Serious
     - The cache is gone with its tests. The figures of one corner's starts (frequency,
       rc_err, supply current, start-up cycles, supply shift, both trim ranges) are printed by
       ``osc`` alone, and ``trim`` simulates its own anchor. The ``startup``, ``supply`` and
       ``trimrange`` benches are gone.
     - ``tests/circuit.test`` (RUNS: decks write only into their bench's own folder); the CI
       run.
   * - R2
     - A capped or unsettled start voided every figure of its corner, and a seed that is set
       but empty was read as a mismatch sample.
     - Serious
     - A stretch that does not settle leaves out only its own figures, with its windows
       printed; the bench fails only when a simulation fails. A run is a sample only when
       SIGNOFF_SEED is not empty.
     - ``tests/circuit.test`` (MISMATCH SAMPLES: empty, set and absent seed); ``osc``.
   * - R3
     - The join of the last 10.2 pF of Cint steps VO by about 0.85 times the integrator
       OTA's offset, and the slow loop takes it up over more periods than a fixed record.
     - Serious
     - The offset is not removed (that waits for a nulling port on the OTA). Every record runs
       on, one period at a time, until two windows of two periods ten apart agree within
       0.025%, capped 50 periods after the first reading (code 0 at ff_hot was still 0.032%
       apart at 40).
     - ``tests/measure.test`` (RUN-ON WINDOWS) and ``tests/circuit.test`` (READING WINDOWS);
       ``osc`` with its eight samples (all eight settled at once in the CI runs of commits
       1349c8f and 9c3a060; code 0 needed 20, 14 and 31 periods of run-on at tt, ss_cold and
       ff_hot in the second).
   * - R4
     - The threshold margin read VTH against a fixed 0.4 V floor.
     - Serious
     - ``osc`` sweeps the integrator OTA alone, biased from the converter at the corner's code,
       finds VO where its gain has fallen 6 dB from its peak, and prints the lowest VO of the
       later window above it for every start. An own row holds 50 mV at the corner's own start.
     - ``osc`` (vo_margin_mv, row vo_margin; vo_margin_code_0_mv and vo_margin_code_127_mv for
       the record); ``tests/circuit.test`` (OUTPUT FLOOR).
   * - R5
     - The sign-off run did not fit CI on a slower machine.
     - Serious
     - Three changes measured side by side on one machine and taken (KLU, a 2 ns step limit, the
       counter stopped after the span); the trim check's likely code run beside the anchor;
       records that end once settled. Then the largest: the same five starts cost twice the CPU
       time with twenty processes on eight cores as with eight, so every whole-circuit start of
       every bench now takes one of as many slots as the machine has cores (a single short deck
       runs beside them). A looser truncation tolerance,
       3 and 4 ns step limits, spans of eight cycles and supply steps inside one start were
       tried and broke the counter or the settling; fewer switching stages in the phase logic's
       delays saved 8% to 17% of the time points and were not taken (``doc/failures.md``).
       Last, the cause of the counter's misses (the kit's cells give their latch nodes no
       junction charge) was found, and 2 fF on every node let the charge tolerance rise from
       0.1 to 1 fC: about 24% fewer time points a start, every start at tt counted right in a
       ``signoff sim`` run, and a start that still miscounts is simulated again at 0.1 fC. The
       CI runs of commits 9c3a060 and 74637cb took 68.5 and 60.4 minutes and 434.9 and 391.7
       CPU-minutes on 8 cores (646 before), over 60 and under 80: ci_time stays listed, with the order in which starts take the
       slots named as the next lever.
     - The CI run; ``tests/circuit.test`` (RUNS: a start waits while every slot is held, a
       single short deck runs at once;
       STARTS READ, AND SIMULATED AGAIN AFTER A MISCOUNT: a miscounted start runs again at the
       strict tolerance, other failures stand);
       ``circuit::count_check`` fails any start whose bypass counter did not count 16 and 16
       clock edges.
   * - R6
     - Jitter at ff_hot is 174.8 ppm after three attempts.
     - Serious
     - Left for the revision after the whole specification is built.
     - ``jitter``; listed in ``signoff/pending``.
   * - R7
     - No 7-bit linear law holds 0.4% with margin over the range that the corners need.
     - Serious
     - Left for the revision after the whole specification is built (a decoded geometric
       string, trim_dnl step by step, a longer count window).
     - ``trim`` and ``vi`` (trim_dnl); listed in ``signoff/pending``.
