# damclk

damclk is a 1 MHz trimmed relaxation-oscillator macro on the SKY130 1.8 V devices, made for a
wearable ECG chip that has room for neither a crystal nor the drift of a plain RC oscillator.
A reference current VREF/R(code) charges two 4 pF MIM capacitors in turn, a continuous-time
comparator ends each ramp, and an integrator moves the comparator threshold until the mean ramp
peak equals VREF. The comparator's delay and offset then drop out of the period, and

    f = 1 / (2 R(code) Ct)

to within the two OTA offsets, which the 7-bit trim absorbs.

VREF must be 0.6 V, the level for which the macro was designed and the only one at which it is
characterized. Every start of the whole circuit behind the figures below drives VREF through
10 kOhm.

```
VREF -> filter -+-> vi_ota -> pass device + Rdeg(code) -> trim string R(code) -> VSS
                |              | start-up pull-down, VREF detect
                |              +-> gate filter (bypassed, then fast, at start) -> charging mirror 1:1
                |                                                          | I
                |                        +-------- ramp A --------+--------+
                |                        +-------- ramp B --------+
                |                               | mux               | Cs charge
                +-> Cs bottom plates           cmp             integ_ota + Cint + CL
                                                |                    | threshold
                                          phase logic -> switch phases, CLK, bypass and fast-filter counter
```

## Results

Two blocks are drawn, the comparator (`damclk_cmp`) and the integrator OTA
(`damclk_integ_ota`), and every figure below simulates their C-only extraction. The other
blocks are simulated from their schematics, with junction areas and estimated wire loads
between the blocks, and every whole-circuit start adds 2 fF on every node. signoff marks the
macro's rows "on the schematic" for that reason. The figures come from one run of `.ci/run` on
a clean clone of commit 5c3ca50 with an empty HOME and `../shared` beside it, started on
2026-12-27 at 17:11 (the CI run). It ended after 41.5 minutes on 8 cores with SIGNOFF OPEN for
the macro (12 of the 21 items of its spec check passed, and every item that failed is listed in
`signoff/pending`) and SIGNOFF PASS for each drawn block. It is not a sign-off. The commits
after it change this file, `doc/` and `signoff/pending`, and give the comparator's layout script
one procedure for its cached cells, which writes the same GDS (an XOR of every layer in KLayout
found no difference) and moves the context of the layout fault's patch. Jitter figures are
estimates from .noise and kT/C terms.

Every whole-circuit start reads its frequency after the fast-filter span, once two windows of
two periods ten periods apart agree within 0.025% (run on for up to 50 periods), and must show
a bypass and a fast-filter span of sixteen clock edges each.

| row | limit | tt | ss_cold | ff_hot | met |
|---|---|---|---|---|---|
| function_tt (osc.freq_mhz) | 0.95 to 1.05 MHz | 1.010578 | | | yes |
| function_mismatch, 8 samples | 0.95 to 1.05 MHz | 1.008555, 1.004267, 1.007235, 1.011090, 1.007775, 1.010392, 1.005234, 1.018904 | | | yes |
| function (osc.rc_err_pct) | -5 to 5 % | -0.777 | -0.553 | -0.664 | yes |
| supply_current (osc.idd_ua) | at most 20 uA | 19.978 | | | yes |
| trim_range_down (osc.range_down_pct) | at least 20 % | 39.48 | 50.87 | 22.83 | yes |
| trim_range_up (osc.range_up_pct) | at least 20 % | 52.92 | 24.19 | 94.79 | yes |
| trim (trim.freq_err_pct) | -0.4 to 0.4 % | +0.276 (code 45) | +0.409 (code 18) | -0.186 (code 86) | no |
| supply (osc.supply_shift_pct) | -0.5 to 0.5 % | +0.007 | -0.083 | +0.011 | yes |
| startup (osc.startup_cycles) | at most 80 cycles | 19 | 16 | 21 | yes |
| jitter (estimate) | at most 150 ppm | 150.7 | 138.4 | 173.5 | no |
| integrator_pm, in the macro's integ bench | at least 60 deg | 92.37 | 92.50 | 92.56 | yes |
| integrator_pm, `damclk_integ_ota` alone in a fixture of kit devices | at least 60 deg | 89.75 | 87.21 | 92.19 | yes |
| vi_pm | at least 60 deg | 88.98 | 88.64 | 89.89 | yes |
| cmp_delay (own row, `damclk_cmp` alone) | at most 150 ns | 125.3 | 130.6 | 116.8 | yes |
| trim_dnl (own row) | at most 0.5 LSB | 0.007 | 0.033 | 0.087 | yes |
| track_lag (own row) | at most 0.1 mV | 0.016 | 0.040 | 0.006 | yes |
| vo_margin (own row) | at least 50 mV | 81.9 | 106.5 | 46.7 | no |
| startup_vref_late (own row, outside CI) | at most 80 cycles | | 18 on the schematic (`signoff sim` of startup_late on commit 9c3a060, 2026-12-27); not run on the drawn blocks | | |
| temp_drift (stretch, tt, outside CI) | -1 to 1 % | not run on these benches | | | |
| model, logic, flow rows | | not built | | | no |

A blank cell is a row that the specification or the project sets at fewer corners. The block
rows' figures at each corner are read from the CI run's `values.csv`. The trim rows run at 1.8 V
and 27 C at each corner's process. startup_cycles counts clock periods from the first CLK edge
after EN, so the wait for the comparator's RDY is not included. The VO floor that osc finds from
its own sweep of the integrator OTA is 0.383 V at tt, 0.342 V at ss_cold and 0.431 V at ff_hot.
Against the CI run of commit 74637cb, which simulated every block from its schematic, the
frequency at tt moved from 1.010782 to 1.010578 MHz, the supply current from 19.81 to 19.978 uA,
the jitter estimate at tt from 152.6 to 150.7 ppm and the VO margin at ff_hot from 38.0 to
46.7 mV, because the drawn comparator is a little faster than its old schematic. At ss_cold the
trim's nearest code lands 0.409% high, because a step of the linear string is 0.98% there
(`doc/failures.md`, "The trim row at ss_cold: a code step of 0.98%"). The supply-current row is
judged at tt without mismatch only, with 50 fF on CLK, and its margin is 0.02 uA, so the CLK
load is part of the figure (`doc/failures.md`, "The drawn comparator raised the supply
current"). The comparator's input noise at 1 MHz is 28.0, 24.1 and 33.2 nV/rtHz at tt, ss_cold
and ff_hot, above the plan's 25 nV/rtHz at two corners; it is no row of the specification, and
it enters the jitter estimate's comparator line. Rows not met or not built are listed, with
their reasons, in `signoff/pending`, and the design failures met on the way are in
`doc/failures.md`. The crossing runs are in `doc/crossings.md`.

## Layout

The comparator and the integrator OTA, whose matching sets the offsets and the noise of the
period, are drawn. Each is a short Magic script in `layout/` that places the kit's device
generators and the kit's standard cells and wires them by hand; `make layout` writes their GDS
into `build/layout`. The other blocks and the top cell are not drawn yet.

| block | size | input pair | wiring, from the CI run's extraction |
|---|---|---|---|
| `damclk_cmp` | 515.0 x 83.8 um | one row of 18 fingers, W 10 um, L 0.5 um: dummy, A A B B B B A A A A B B B B A A, dummy (A on INP), two fingers sharing each drain | 1644 fF |
| `damclk_integ_ota` | 46.2 x 59.4 um | two rows of W 10 um, L 4 um fingers, 2A 1A 1A 2A and 2B 1B 1B 2B, a dummy at each end of each row; the recycled loads in a column mirrored about its centre, with dummies | 404 fF |

Both blocks pass the kit's DRC deck in KLayout and Magic's full rules with no error, and LVS
in netgen, in their own configurations, `signoff/damclk_cmp.toml` and
`signoff/damclk_integ_ota.toml`. Every bench of the macro simulates their C-only extraction in
place of their schematics, which have lost their estimated wire loads; the estimated wire
loads between the blocks stay in `spice/damclk.spice` until the top cell is drawn. The
comparator is a long strip because every net runs on its own metal 3 track in a channel
between the pfet and the nfet rows, and its long devices (the filter stack of sixteen 16 um gates, the
2 x 800 um2 MOS capacitors, the 16-finger tail) are drawn unfolded. Pictures:
`doc/damclk_cmp_layout.png` and `doc/damclk_integ_ota_layout.png` (`make plots`).

The extracted comparator at first missed its delay row and raised the macro's supply current
over its limit; the band capacitor, the inverter and the ready branch were resized for the
drawn block (`doc/failures.md`, "The drawn comparator was slower than its schematic" and "The
drawn comparator raised the supply current").

## Commands

    make            # netlists from the schematics, the drawn blocks' GDS, then the whole circuit at typical
    make test       # the measurement tests, then signoff run on each configuration in signoff/
    make crossings  # each block's bench at the crossings of the corner ranges, outside CI
    make plots      # the layout pictures in doc/, from the GDS that make layout writes

`make test` is the project's test command, and `.ci/run` calls it. A whole `signoff run` runs
every bench at tt, ss_cold and ff_hot. The whole-circuit benches are Tcl commands on
`tcl/circuit.tcl`. Each finds its corner's code from the string's operating point (the code
whose 2RC is nearest 1 us), starts the macro from EN and reads its frequency after the
fast-filter span. The record runs on one period at a time until two windows of two periods, ten
periods apart, agree within 0.025%, and stops 50 periods after the first reading at the latest.
A stretch that reaches that cap gives no figure, and its windows are printed. Every start must
also show a bypass and a fast-filter span of exactly sixteen clock edges each.

Benches share no results. Each bench simulates every start that its figures need in its own
run folder, and the starts of one bench run side by side, each once it holds one of the
machine's core slots (below); a deck stops and resumes only where no flip-flop switches (when
done2 rises, and before EN's last rise in the own start):

| bench | starts at each corner | figures |
|---|---|---|
| osc | the own start (supply ramp from 0 V, EN pulsed during it, at the corner's code and supply), plain starts from EN at the other two supply levels, code 0, code 127; one plain start from EN in a mismatch sample | freq_mhz, rc_err_pct, idd_ua, startup_cycles, supply_shift_pct, range_up_pct, range_down_pct, vo_margin_mv |
| trim | the anchor c0 and c0 + 1 at 1.8 V and 27 C, then any other code that the search returns | freq_err_pct |
| jitter, vi, integ, track | block runs | the block rows |
| cmp (`signoff/damclk_cmp.toml`), integ (`signoff/damclk_integ_ota.toml`, deck `benches/integ_ota.sp`) | the drawn block alone | the block's own row |

### Run time

The CI run took 41.5 minutes of wall time on 8 cores (AMD EPYC), 41.3 of them in the macro's
spec check. `make test` runs the two drawn blocks' configurations beside the macro's, and
they ended after 7.3 and 0.3 minutes. signoff runs eight bench runs at a time in the order of
the rows, and every whole-circuit start of every bench first takes one of as many slots as the
machine has cores (lock files under `build/ngspice-slots` that hold nothing), so at most eight
starts run at once; a single short deck (the string's operating point, the floor sweep, the
jitter bench's runs) runs at once beside them. The CPU minutes below are the children's CPU
time that each bench's runs wrote to their `NAME.cpu` files. Nothing else ran beside it.

| bench | starts a corner | CPU minutes in all |
|---|---|---|
| osc | 5 at each corner (46.8, 44.4 and 44.1 CPU-minutes with the string and floor decks), and 1 in each of 8 mismatch samples at tt (7.9 to 8.8 a start with their string and floor decks, 66.6 in all) | 201.9 |
| trim | 2 at each corner and a third at ff_hot (code 86) (16.9, 15.2 and 24.8) | 56.9 |
| jitter | block runs | 6.4 |
| vi, integ, track, cmp, the drawn blocks' integ | decks that signoff runs itself, so no CPU time is written; the cmp configuration's spec check took 4.6 minutes and its fault 2.5, the OTA's 4 s | |
| faults | trim_segment_swap (the vi bench, 4 s) and cmp_degeneration_short (the cmp bench at three corners, 153 s) | |

That is 265.2 CPU-minutes in the command benches. A second CI run, of commit 433b6b5 (this
file, `doc/` and `signoff/pending` only, started at 18:17), gave every figure again digit for
digit in 49.0 minutes and 287.1 CPU-minutes (osc 217.8, trim 62.7, jitter 6.6): its trim
bench's third start at ff_hot began only at 40 minutes, and the run's length swings by several
minutes with the order in which the starts take the slots. The CI run of commit 74637cb, before the
blocks were drawn, took 391.7 CPU-minutes and 60.4 minutes in an earlier session, on a machine
where a mismatch sample's start took 12.0 to 13.4 CPU-minutes against 7.9 to 8.8 here; the
two runs were not made on one machine and cannot be compared. Side by side on this machine (`signoff sim` of osc at tt on commit 961d8a0,
every block from its schematic, and on commit 5c3ca50, started together at 18:00 with ten
starts on eight cores), the five starts took 39.8 and 44.8 CPU-minutes: the extraction costs
about 13% more CPU a start with 0.2% to 0.5% more time points, and both gave the CI runs'
figures digit for digit.

The CI run of commit 196f138 (this file and a comment in the osc bench only), started on
2026-12-28 at 04:25 on another machine with 8 cores (AMD EPYC), gave every figure of the CI run
digit for digit, but took 83.9 minutes, over the 60 minutes of the rule, with 83.7 of them in the
macro's spec check. Its command benches took 561.6 CPU-minutes: osc 442.6 (115.2, 88.5 and 87.6
at the three corners, and 16.0 to 22.7 a mismatch sample, 151.3 in all), trim 109.9 (32.6, 29.8
and 47.5) and jitter 9.1. The cmp configuration's spec check took 6.2 minutes and its fault 4.1.
A mismatch sample there took about twice the CPU time that it took on the machine of the CI
run, so these decks run about twice as slowly there, and the two machines cannot be compared.
The plan's budget of 250 CPU-minutes is not met, and ci_time stays listed. The levers tried and
measured are in `doc/failures.md`, "The sign-off run is longer than 60 minutes".

Outside CI: drift (three starts at tt), supply_code0 (two starts at ss_cold) and startup_late
(one start at ss_cold), with `signoff sim crossings/damclk_crossings.toml BENCH --corner C`.
On commit 9c3a060 startup_late took 13.1 CPU-minutes; none of the three was run on the drawn
blocks.

## Tools

- xschem (netlists are written from the schematics in batch mode)
- ngspice 45, with the sky130A kit under `$PDK_ROOT`
- tclsh (benches, measurement code and its tests)
- Magic (the layout scripts, and through `signoff` the DRC, the extraction and LVS with
  netgen), KLayout (the kit's DRC deck through `signoff`; its Python module draws the layout
  pictures)
- `signoff`, the sign-off command. Only its last line SIGNOFF PASS is a sign-off; SIGNOFF OPEN
  means that everything that failed is listed in `signoff/pending`.

## Files

| path | contents |
|---|---|
| `xschem/` | leaf blocks: `damclk_vi_ota`, `damclk_vi_mirror`, `damclk_trim_res`, `damclk_ramp`, `damclk_cmp`, `damclk_integ_ota`, `damclk_integ` |
| `spice/` | `damclk_phase` (sky130_fd_sc_hd cells) and the top cell `damclk` |
| `layout/` | the Magic scripts of the drawn blocks, `damclk_cmp` and `damclk_integ_ota`, and `plot.py`, which draws their pictures in `doc/` (`make plots`) |
| `benches/` | the benches of the table above, `drift` and `supply_code0` for the runs outside CI, and the fixture that drives the macro |
| `tcl/` | edge, period, run-on and jitter-line measurement, the trim search, and the whole-circuit start and output-floor decks that the benches call |
| `tests/` | tests of the measurement code, and the planted faults |
| `signoff/` | the sign-off configurations (the macro, and each drawn block alone), the locked limits and the pending list |
| `crossings/` | the configuration for the runs outside CI: the corner crossings and the drift |
| `doc/` | the design review table, the design failures met while building, the crossing runs and the layout pictures |
