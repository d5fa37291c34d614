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

Every figure below is from the schematic with junction areas (no block is drawn yet) and from
one run of `.ci/run` on a clean clone of commit 72025dc with an empty HOME, started on
2026-12-25 (the CI run). It took 108.6 minutes on 8 cores and ended SIGNOFF FAIL. Jitter
figures are estimates from .noise and kT/C terms.

Every whole-circuit bench now reads its frequency only after the fast-filter span and fails
unless two windows twenty periods apart agree within 0.05%. No start from the EN-low operating
point passed that check: the period still creeps by 0.06% to 0.3% in the twenty periods after
the span, so those rows are not measured, and the table gives the windows that the benches
printed. The start with EN before VREF, which begins from 0 V, did settle. The cause is open
(`doc/failures.md`, "The frequency still moved after the fast-filter span"). In the same run
every bench ran side by side, and the trimrange, startup, supply and drift benches ran past
their 30 and 45 minute limits and were stopped; the commit after it gives every whole-circuit
bench 110 minutes and moves drift and the code-0 supply row out of CI.

| row | limit | tt | ss_cold | ff_hot | met |
|---|---|---|---|---|---|
| function_tt (osc.freq_mhz) | 0.95 to 1.05 MHz | not settled (1.0080, then 1.0071) | | | no |
| function_mismatch, 8 samples | 0.95 to 1.05 MHz | not settled in 7 samples (windows 1.0002 to 1.0095, -0.057% to -0.110%), 1 stopped | | | no |
| function (osc.rc_err_pct) | -5 to 5 % | not settled | stopped | stopped | no |
| supply_current (osc.idd_ua) | at most 20 uA | not settled | | | no |
| trim_range_down, trim_range_up | at least 20 % | stopped | stopped | stopped | no |
| trim (trim.freq_err_pct) | -0.4 to 0.4 % | not settled (-0.089%) | not settled (-0.093%) | stopped | no |
| supply (supply.shift_pct) | -0.5 to 0.5 % | stopped | stopped | not settled at 1.62 V (-0.110%) | no |
| startup | at most 80 cycles | stopped | stopped | stopped; not settled (-0.079%) in a later signoff sim run | no |
| jitter (estimate) | at most 150 ppm | 152.6 | 143.3 | 178.8 | no |
| integrator_pm | at least 60 deg | 92.49 to 92.57 over the three corners | | | yes |
| vi_pm | at least 60 deg | 88.94 to 90.16 over the three corners | | | yes |
| trim_dnl (own row) | at most 0.5 LSB | worst 0.155 | | | yes |
| track_lag (own row) | at most 0.1 mV | worst 0.040 | | | yes |
| startup_vref_late (own row) | at most 80 cycles | | 24 | | yes |
| supply_code0 (own row, outside CI now) | -0.5 to 0.5 % | | not settled (-0.139%) | | no |
| temp_drift (stretch, tt, outside CI now) | -1 to 1 % | stopped | | | no |
| model, logic, flow rows | | not built | | | no |

A blank cell is a row that the specification or the project sets at fewer corners. The trim
rows run at 1.8 V and 27 C at each corner's process. For the block rows the CI report keeps the
range or the worst value over the three corners. Rows not met or not built are listed, with their reasons, in `signoff/pending`, and
the design failures met on the way are in `doc/failures.md`. The crossing runs are in
`doc/crossings.md`.

## Commands

    make            # netlists from the schematics, then the whole circuit at typical
    make test       # the measurement tests, then signoff run on each configuration in signoff/
    make crossings  # each block's bench at the crossings of the corner ranges, outside CI

`make test` is the project's test command, and `.ci/run` calls it. A whole `signoff run` runs
every bench at tt, ss_cold and ff_hot. The whole-circuit benches are Tcl commands on
`tcl/circuit.tcl`: each finds its corner's code from the string's operating point (the code
whose 2RC is nearest 1 us), starts the macro from EN, and reads two windows of two periods,
twenty periods apart, after the fast-filter span. Several starts of one bench run side by side.

The corner's code at the corner's own supply is the start of `osc`, the anchor of `trim`, the
reference of `trimrange` and one level of `supply`. Each deck is simulated once a run: decks
are keyed by their text and the text of every file they include, the first bench to reach a
key simulates it, and the others wait and copy its log and vectors (a `NAME.shared` note in
their run folder says so). The corner's own start runs at normal priority and every other
start at nice 10, so that the trim bench's second start, which needs the first, is not last.

### Run time

The CI run took 108.6 minutes on 8 cores, over the 60 minutes that the project allows (listed
in `signoff/pending` as ci_time). A start is about 62 us of simulated time (the wait for the
comparator's bias, 32 cycles to the end of the span and 24.5 periods for the windows), and a
whole-circuit start cost 17 to 21 CPU-minutes in that run, read from the CPU time of each
ngspice process while it ran. The bench times below are those per-start costs times the
starts; signoff's report gives only the whole spec check (6512 s of wall time).

| bench | starts a corner | CPU minutes in all |
|---|---|---|
| osc | 1, and 8 mismatch samples at tt | about 210 |
| supply | 3 side by side | about 180 |
| trimrange | 3 side by side (codes nearest, 0, 127) | about 170 |
| trim | 1, and 1 more where the anchor settles | about 80 |
| startup | 1 | about 60 |
| startup_late | 1, at ss_cold | about 20 |
| jitter, vi, integ, cmp, track, and the fault | block runs | under 5 each |

Outside CI: drift (three starts at tt, about 60) and supply_code0 (two starts at ss_cold,
about 40), with `signoff sim crossings/damclk_crossings.toml BENCH --corner C`.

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
