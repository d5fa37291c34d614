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
82b4c85 with an empty HOME and `../shared` beside it, started on 2026-12-26 at 10:36 (the CI
run). It took 84.6 minutes on 8 cores and ended SIGNOFF OPEN: 11 of the 21 sign-off items of
the spec check passed, and every item that failed is listed in `signoff/pending`. It is not a
sign-off, and it is over the 60 minutes that the project allows (ci_time in the list). The
commits after it change the README, `doc/` and `signoff/pending`, and a few lines of
`benches/trimrange.tcl`: the bench now leaves out only a figure whose start failed the
two-window check and fails on any other error, where it had left out a figure on any error.
No start of the CI run took that other path, so its figures are unchanged; the new path was
run only on that run's saved vectors, with one record cut short. Jitter figures are
estimates from .noise and kT/C terms.

Every whole-circuit bench reads its frequency four periods after the fast-filter span and fails
unless two windows twenty periods apart agree within 0.05%. The trim string was widened before
this run (`doc/failures.md`, "The trim range fell short at ss_cold and ff_hot"), which moved the
corners' codes to 44, 20 and 79. The starts at each corner's code and at code 127 settle at
every corner; four mismatch samples, code 0 at every corner and the start with EN before VREF
still creep, so those rows have no figure and the table gives the windows
(`doc/failures.md`, "Starts that still creep: the virtual ground's level").

| row | limit | tt | ss_cold | ff_hot | met |
|---|---|---|---|---|---|
| function_tt (osc.freq_mhz) | 0.95 to 1.05 MHz | 1.007362 | | | yes |
| function_mismatch, 8 samples | 0.95 to 1.05 MHz | 4 settled (samples 1, 4, 6, 8: 1.007146, 1.006153, 1.005834, 1.015696), 4 not settled (2, 3, 5, 7: +0.064%, +0.126%, +0.084%, +0.051%) | | | no |
| function (osc.rc_err_pct) | -5 to 5 % | -0.460 | -0.297 | -0.298 | yes |
| supply_current (osc.idd_ua) | at most 20 uA | 19.49 | | | yes |
| trim_range_down (trimrange.down_pct) | at least 20 % | 39.49 | 50.90 | 22.83 | yes |
| trim_range_up (trimrange.up_pct) | at least 20 % | code 0 not settled (-0.105%) | code 0 not settled (-0.092%) | code 0 not settled (-0.172%) | no |
| trim (trim.freq_err_pct) | -0.4 to 0.4 % | -0.047 (code 45) | +0.086 (code 18) | +0.071 (code 85) | yes |
| supply (supply.shift_pct) | -0.5 to 0.5 % | -0.018 | +0.029 | +0.004 | yes |
| startup (startup.cycles) | at most 80 cycles | 14 | 18 | 21 | yes |
| jitter (estimate) | at most 150 ppm | 152.6 | 143.2 | 174.8 | no |
| integrator_pm | at least 60 deg | 92.60 | 92.61 | 92.62 | yes |
| vi_pm | at least 60 deg | 88.98 | 88.64 | 89.89 | yes |
| trim_dnl (own row) | at most 0.5 LSB | 0.007 | 0.033 | 0.087 | yes |
| track_lag (own row) | at most 0.1 mV | 0.016 | 0.040 | 0.005 | yes |
| startup_vref_late (own row) | at most 80 cycles | | not settled (+0.074%) | | no |
| supply_code0 (own row, outside CI) | -0.5 to 0.5 % | | code 0 not settled (-0.068%), schematic, signoff sim run of 2026-12-26 on the blocks of 82b4c85 | | no |
| temp_drift (stretch, tt, outside CI) | -1 to 1 % | +2.07 at -20 C, -3.25 at 85 C, schematic, signoff sim run of 2026-12-26 on the blocks of 82b4c85 | | | no |
| model, logic, flow rows | | not built | | | no |

A blank cell is a row that the specification or the project sets at fewer corners. The trim
rows run at 1.8 V and 27 C at each corner's process. The block rows' figures at each corner are
read from their run logs in the CI run's folder. Rows not met or not
built are listed, with their reasons, in `signoff/pending`, and the design failures met on the
way are in `doc/failures.md`. The crossing runs are in `doc/crossings.md`.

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
run folder, and the starts of one bench run side by side:

| bench | starts at each corner | figures |
|---|---|---|
| osc | the own start (supply ramp from 0 V, EN pulsed during it, at the corner's code and supply, then stepped to the other two supplies), code 0, code 127; one plain start from EN in a mismatch sample | freq_mhz, rc_err_pct, idd_ua, startup_cycles, supply_shift_pct, range_up_pct, range_down_pct, vo_margin_mv |
| trim | the anchor c0 and c0 + 1 at 1.8 V and 27 C, then any other code that the search returns | freq_err_pct |
| startup_late | EN before VREF, at ss_cold only | cycles |
| jitter, vi, integ, cmp, track | block runs | the block rows |

### Run time

RUN_TIME_TEXT

Outside CI: drift (three starts at tt) and supply_code0 (two starts at ss_cold), with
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
| `benches/` | one bench for each row, and the fixture that drives the macro |
| `tcl/` | edge, period, settling and jitter-line measurement, the trim search, and the whole-circuit start shared by the benches |
| `tests/` | tests of the measurement code, and the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossings/` | the configuration for the runs outside CI: the corner crossings and the drift |
| `doc/` | the design review table, the design failures met while building, and the crossing runs |
