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

Every figure below is from the schematic with junction areas and estimated wire loads between
the blocks (no block is drawn yet), from one run of `.ci/run` on a clean clone of commit
1349c8f with an empty HOME and `../shared` beside it, started on 2026-12-27 at 03:09 (the CI
run). It ended after 91.4 minutes on 8 cores with SIGNOFF FAIL: 13 of the 22 items of the spec
check passed, and the trim row had no figure at ff_hot, because that start's bypass counter
miscounted (below), which `signoff/pending` did not list then. The commit after it lists that
row and takes out function_mismatch, which the run met, and changes only `doc/`, this file and
`signoff/pending`; no circuit, bench or deck changed, so the same run now ends SIGNOFF OPEN.
It is not a sign-off, and it is over the 60 minutes that the project allows (ci_time in the
list). Jitter figures are estimates from .noise and kT/C terms.

Every whole-circuit start reads its frequency after the fast-filter span, once two windows of
two periods ten periods apart agree within 0.025% (run on for up to 50 periods), and must show
a bypass and a fast-filter span of sixteen clock edges each.

| row | limit | tt | ss_cold | ff_hot | met |
|---|---|---|---|---|---|
| function_tt (osc.freq_mhz) | 0.95 to 1.05 MHz | 1.007273 | | | yes |
| function_mismatch, 8 samples | 0.95 to 1.05 MHz | 1.007172, 1.000696, 0.997069, 1.006108, 1.001591, 1.005486, 1.002166, 1.015932 | | | yes |
| function (osc.rc_err_pct) | -5 to 5 % | -0.451 | -0.178 | -0.306 | yes |
| supply_current (osc.idd_ua) | at most 20 uA | 19.42 | | | yes |
| trim_range_down (osc.range_down_pct) | at least 20 % | 39.48 | 50.84 | 22.84 | yes |
| trim_range_up (osc.range_up_pct) | at least 20 % | 52.89 | 24.21 | 94.80 | yes |
| trim (trim.freq_err_pct) | -0.4 to 0.4 % | -0.050 (code 45) | +0.093 (code 18) | no figure: the anchor's count failed | no |
| supply (osc.supply_shift_pct) | -0.5 to 0.5 % | +0.012 | -0.136 | +0.014 | yes |
| startup (osc.startup_cycles) | at most 80 cycles | 14 | 18 | 21 | yes |
| jitter (estimate) | at most 150 ppm | 152.6 | 143.2 | 174.8 | no |
| integrator_pm | at least 60 deg | 92.60 | 92.61 | 92.62 | yes |
| vi_pm | at least 60 deg | 88.98 | 88.64 | 89.89 | yes |
| trim_dnl (own row) | at most 0.5 LSB | 0.007 | 0.033 | 0.087 | yes |
| track_lag (own row) | at most 0.1 mV | 0.016 | 0.040 | 0.006 | yes |
| vo_margin (own row) | at least 50 mV | 76.9 | 102.2 | 42.6 | no |
| startup_vref_late (own row, outside CI) | at most 80 cycles | | 17 (CI run of commit 156bac5) | | yes |
| temp_drift (stretch, tt, outside CI) | -1 to 1 % | not run on this session's benches | | | |
| model, logic, flow rows | | not built | | | no |

A blank cell is a row that the specification or the project sets at fewer corners. The block
rows' figures at each corner are read from their run logs in the CI run's folder. The trim rows
run at 1.8 V and 27 C at each corner's process. The VO floor that osc finds from its own sweep
of the integrator OTA is 0.383 V at tt, 0.342 V at ss_cold and 0.431 V at ff_hot. The trim
bench's anchor at ff_hot (code 84) counted 14 clock edges in its bypass instead of 16: a latch
of the bypass counter flips in the simulation when the step sequence falls badly, and
`circuit::count_check` fails such a start rather than read it (`doc/failures.md`, "A latch of
the bypass counter flipped in the simulation"). Rows not met or not built are listed, with
their reasons, in `signoff/pending`, and the design failures met on the way are in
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

The CI run took 91.4 minutes of wall time on 8 cores (AMD EPYC), 91.3 of them in the spec
check. signoff runs eight bench runs at a time in the order of the rows, and a bench that runs
several starts side by side holds one of the eight, so without a limit some twenty ngspice
processes shared the eight cores in the CI run of commit 156bac5, and each start cost twice the
CPU time. Every ngspice of every bench now first takes one of as many slots as the machine has
cores (lock files under `build/ngspice-slots` that hold nothing), so at most eight starts run at
once, beside the few decks that signoff runs itself. The CPU minutes below are the children's
CPU time that each bench's runs wrote to their `NAME.cpu` files. Nothing else ran beside it.

| bench | starts a corner | CPU minutes in all |
|---|---|---|
| osc | 5 at each corner (109.6, 117.1 and 111.9), and 1 in each of 8 mismatch samples at tt (19.1 to 22.8 each, 169.3 in all) | 507.8 |
| trim | 2 at each corner (43.3, 40.5 and 48.6), no third start needed | 132.4 |
| jitter | block runs | 6 |
| vi, integ, track | decks that signoff runs itself, so no CPU time is written; from their files' times they took about 1 to 10 minutes of wall time each | |
| faults | the trim_segment_swap patch and the vi bench | 5 s of wall time |

That is about 646 CPU-minutes in the command benches, and a whole-circuit start cost 19 to 27
CPU-minutes. This machine's speed varied through the day: the five starts of osc at tt took
63.3 CPU-minutes (12.65 a start) in a `signoff sim` run at 01:25 (the deck of commit 043ceff)
and 155.7 in one at 01:52 (the deck of this commit, two mismatch samples beside them, seven
processes in all), and one 12 us hand-run deck took 86 s at 01:26 with eight processes and 160 s
alone at 02:30. The CI run fell between the two. A schedule estimate (the runs in the order of
the rows, eight slots) puts the same run at about 55 minutes at the fastest of those speeds and
about 130 at the slowest; the
budget of issue 13 (250 CPU-minutes where commit 82b4c85 took 570, 60 minutes on 8 cores) is
not met, and ci_time stays listed. The levers tried and measured are in `doc/failures.md`,
"The sign-off run is longer than 60 minutes".

Outside CI: drift (three starts at tt), supply_code0 (two starts at ss_cold) and startup_late
(one start at ss_cold), with
`signoff sim crossings/damclk_crossings.toml BENCH --corner C`.

## Tools

- xschem (netlists are written from the schematics in batch mode)
- ngspice 45, with the sky130A kit under `$PDK_ROOT`
- tclsh (benches, measurement code and its tests)
- `signoff`, the sign-off command. Only its last line SIGNOFF PASS is a sign-off; SIGNOFF OPEN
  means that everything that failed is listed in `signoff/pending`.

## Files

| path | contents |
|---|---|
| `xschem/` | leaf blocks: `damclk_vi_ota`, `damclk_vi_mirror`, `damclk_trim_res`, `damclk_ramp`, `damclk_cmp`, `damclk_integ_ota`, `damclk_integ` |
| `spice/` | `damclk_phase` (sky130_fd_sc_hd cells) and the top cell `damclk` |
| `benches/` | the benches of the table above, `drift` and `supply_code0` for the runs outside CI, and the fixture that drives the macro |
| `tcl/` | edge, period, run-on and jitter-line measurement, the trim search, and the whole-circuit start and output-floor decks that the benches call |
| `tests/` | tests of the measurement code, and the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossings/` | the configuration for the runs outside CI: the corner crossings and the drift |
| `doc/` | the design review table, the design failures met while building, and the crossing runs |
