# damclk

damclk is a 1 MHz trimmed relaxation-oscillator macro on the SKY130 1.8 V devices, made for a
wearable ECG chip that has room for neither a crystal nor the drift of a plain RC oscillator.
A reference current VREF/R(code) charges two 4 pF MIM capacitors in turn, a continuous-time
comparator ends each ramp, and an integrator moves the comparator threshold until the mean ramp
peak equals VREF. The comparator's delay and offset then drop out of the period, and

    f = 1 / (2 R(code) Ct)

to within the two OTA offsets, which the 7-bit trim absorbs.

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

Every figure below is from the schematic with junction areas, estimated wire loads between the
blocks and 2 fF on every node of the whole-circuit starts (no block is drawn or extracted yet),
from one run of `.ci/run` on a clean clone of commit 74637cb with an empty HOME and `../shared`
beside it, started on 2026-12-27 at 13:31 (the CI run). It ended after 60.4 minutes on 8 cores
with SIGNOFF OPEN: 12 of the 21 items of the spec check passed, and every item that failed is
listed in `signoff/pending`. It is not a sign-off, and it is over the 60 minutes that the
project allows (ci_time in the list). The commits after it change only this file and
`signoff/pending`. The CI run of commit 9c3a060 before it (68.5 minutes) gave every figure
digit for digit the same. Jitter figures are estimates from .noise and kT/C terms.

Every whole-circuit start reads its frequency after the fast-filter span, once two windows of
two periods ten periods apart agree within 0.025% (run on for up to 50 periods), and must show
a bypass and a fast-filter span of sixteen clock edges each.

| row | limit | tt | ss_cold | ff_hot | met |
|---|---|---|---|---|---|
| function_tt (osc.freq_mhz) | 0.95 to 1.05 MHz | 1.010782 | | | yes |
| function_mismatch, 8 samples | 0.95 to 1.05 MHz | 1.010745, 1.004226, 1.000566, 1.009683, 1.005143, 1.009002, 1.005735, 1.019584 | | | yes |
| function (osc.rc_err_pct) | -5 to 5 % | -0.797 | -0.511 | -0.700 | yes |
| supply_current (osc.idd_ua) | at most 20 uA | 19.81 | | | yes |
| trim_range_down (osc.range_down_pct) | at least 20 % | 39.48 | 50.84 | 22.84 | yes |
| trim_range_up (osc.range_up_pct) | at least 20 % | 52.90 | 24.21 | 94.79 | yes |
| trim (trim.freq_err_pct) | -0.4 to 0.4 % | +0.303 (code 45) | +0.410 (code 18) | -0.151 (code 86) | no |
| supply (osc.supply_shift_pct) | -0.5 to 0.5 % | +0.013 | -0.122 | +0.011 | yes |
| startup (osc.startup_cycles) | at most 80 cycles | 15 | 18 | 21 | yes |
| jitter (estimate) | at most 150 ppm | 152.6 | 143.2 | 174.8 | no |
| integrator_pm | at least 60 deg | 92.60 | 92.61 | 92.62 | yes |
| vi_pm | at least 60 deg | 88.98 | 88.64 | 89.89 | yes |
| trim_dnl (own row) | at most 0.5 LSB | 0.007 | 0.033 | 0.087 | yes |
| track_lag (own row) | at most 0.1 mV | 0.016 | 0.040 | 0.006 | yes |
| vo_margin (own row) | at least 50 mV | 71.9 | 96.8 | 38.0 | no |
| startup_vref_late (own row, outside CI) | at most 80 cycles | | 18 (`signoff sim` of startup_late on commit 9c3a060, 2026-12-27) | | yes |
| temp_drift (stretch, tt, outside CI) | -1 to 1 % | not run on this session's benches | | | |
| model, logic, flow rows | | not built | | | no |

A blank cell is a row that the specification or the project sets at fewer corners. The block
rows' figures at each corner are read from the CI run's `values.csv`. The trim rows run at 1.8 V
and 27 C at each corner's process. The VO floor that osc finds from its own sweep of the
integrator OTA is 0.383 V at tt, 0.342 V at ss_cold and 0.431 V at ff_hot. The 2 fF on every
node raised every frequency by 0.3% to 0.4% and the supply current at tt from 19.42 to 19.81 uA
against the CI run of commit 1349c8f; a drawn node has about that much, so these are the nearer
figures (`doc/failures.md`, "A latch of the bypass counter flipped in the simulation"). At
ss_cold the trim's nearest code now lands 0.410% high, because a step of the linear string is
0.98% there (`doc/failures.md`, "The trim row at ss_cold: a code step of 0.98%"). Mismatch
sample 5 drew 20.06 uA; the supply-current row is judged at tt without mismatch only. The trim
bench's check code 45 at tt miscounted at the loose charge tolerance and was simulated again at
the strict one, as in every run of this deck. Rows not met or not built are listed, with their
reasons, in `signoff/pending`, and the design failures met on the way are in
`doc/failures.md`. The crossing runs are in `doc/crossings.md`.

## Commands

    make            # netlists from the schematics, then the whole circuit at typical
    make test       # the measurement tests, then signoff run on each configuration in signoff/
    make crossings  # each block's bench at the crossings of the corner ranges, outside CI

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
| jitter, vi, integ, cmp, track | block runs | the block rows |

### Run time

The CI run took 60.4 minutes of wall time on 8 cores (AMD EPYC), 60.1 of them in the spec
check. signoff runs eight bench runs at a time in the order of the rows, and every
whole-circuit start of every bench first takes one of as many slots as the machine has cores
(lock files under `build/ngspice-slots` that hold nothing), so at most eight starts run at
once; a single short deck (the string's operating point, the floor sweep, the jitter bench's
runs) runs at once beside them. The CPU minutes below are the children's CPU time that each
bench's runs wrote to their `NAME.cpu` files. Nothing else ran beside it.

| bench | starts a corner | CPU minutes in all |
|---|---|---|
| osc | 5 at each corner (69.2, 62.3 and 62.1 CPU-minutes with the string and floor decks), and 1 in each of 8 mismatch samples at tt (12.0 to 13.4 a start, 102.4 in all with their string and floor decks) | 296.0 |
| trim | 2 at each corner, a third at ff_hot (code 86) and code 45 again at tt at the strict charge tolerance (35.9, 21.6 and 31.1) | 88.5 |
| jitter | block runs | 7.2 |
| vi, integ, track | decks that signoff runs itself, so no CPU time is written; from their files' times they took about 1 to 10 minutes of wall time each | |
| faults | the trim_segment_swap patch and the vi bench | 5 s of wall time |

That is 391.7 CPU-minutes in the command benches, against 646 in the CI run of commit 1349c8f
on the same machine: a whole-circuit start cost 12.0 to 13.4 CPU-minutes (the mismatch samples)
where it cost 19 to 27. The time points a start fell by about a quarter at 1 fC with 2 fF on
every node (runs a and b side by side, `doc/failures.md`); the rest of the difference is this
machine's speed, which varies through the day, and the two cannot be told apart across runs. The CI run of commit 9c3a060, with the same benches, took 68.5 minutes and 434.9
CPU-minutes: its tail was the trim bench's third start at ff_hot, which began at 57 minutes
because its first two starts took their slots 17 minutes apart. The budget of issue 13 (250 CPU-minutes where commit 82b4c85 took 570, 60 minutes on 8
cores) is not met, and ci_time stays listed. The levers tried and measured are in
`doc/failures.md`, "The sign-off run is longer than 60 minutes".

Outside CI: drift (three starts at tt), supply_code0 (two starts at ss_cold) and startup_late
(one start at ss_cold), with
`signoff sim crossings/damclk_crossings.toml BENCH --corner C`. On commit 9c3a060 startup_late took 13.1
CPU-minutes alone on this machine; drift and supply_code0 were not run on these benches.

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
