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

Every figure below is from the schematic with junction areas and estimated wire loads (no block
is drawn yet) and from one CI run of 2026-12-25 (`.ci/run` on a clean clone, which ends in
`signoff run signoff/damclk.toml`), which tested commit 3718112. It ended SIGNOFF FAIL only
because the pending list still held trim_range_up, which that run showed met at every corner;
the row was then removed, and nothing else changed but text. Jitter figures are estimates from
.noise and kT/C terms.

| row | limit | tt | ss_cold | ff_hot | met |
|---|---|---|---|---|---|
| function_tt (osc.freq_mhz) | 0.95 to 1.05 MHz | 0.994 | | | yes |
| function_mismatch, 8 samples | 0.95 to 1.05 MHz | 0.982 to 1.012 | | | yes |
| function (osc.rc_err_pct) | -5 to 5 % | 0.80 | 4.25 | 0.65 | yes |
| supply_current (osc.idd_ua) | at most 20 uA | 19.84 | | | yes |
| trim_range_down | at least 20 % | 26.0 | 25.5 | 26.1 | yes |
| trim_range_up | at least 20 % | 31.0 | 29.9 | 30.1 | yes |
| trim (trim.freq_err_pct) | -0.4 to 0.4 % | -0.07 | 0.34 | -0.97 | no |
| supply (supply.shift_pct) | -0.5 to 0.5 % | -0.89 | -2.72 | -0.92 | no |
| jitter (estimate) | at most 150 ppm | 156 | 137 | 202 | no |
| integrator_pm | at least 60 deg | 86.3 | 86.7 | 85.9 | yes |
| vi_pm | at least 60 deg | 89.3 | 88.9 | 90.2 | yes |
| startup | at most 80 cycles | 14 | 15 | 11 | yes |
| trim_dnl (own row) | at most 0.5 LSB | 0.019 | 0.034 | 0.155 | yes |
| startup_vref_late (own row) | at most 80 cycles | 19 | 15 | 7 | yes |
| temp_drift (stretch, tt) | -1 to 1 % | +2.18 at -20 C, -3.27 at 85 C | | | no |
| model, logic, flow rows | | not built | | | no |

The trim corners run at 1.8 V and 27 C, as the row asks. A blank cell is a row that the
specification sets at tt only. Rows not met or not built are listed, with their reasons, in
`signoff/pending`, and the design failures met on the way are in `doc/failures.md`.

## Commands

    make          # netlists from the schematics, then the whole circuit at typical (freq_mhz, idd_ua)
    make test     # the measurement tests, then signoff run on each configuration in signoff/

`make test` is the project's test command, and `.ci/run` calls it. A whole `signoff run` runs
every bench at tt, ss_cold and ff_hot, and the CI run of 2026-12-25 took 65 minutes on
8 cores; the trim search and the three starts of `supply`, `trimrange` and `drift` are the
longest runs.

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
| `tcl/` | edge, period, settling and noise measurement, and the trim search |
| `tests/` | tests of the measurement code, and the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design failures met while building |
