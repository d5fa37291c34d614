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
                |              +-> gate filter (bypassed at start) -> charging mirror 1:1
                |                                                          | I
                |                        +-------- ramp A --------+--------+
                |                        +-------- ramp B --------+
                |                               | mux               | Cs charge
                +-> Cs bottom plates           cmp             integ_ota + Cint + CL
                                                |                    | threshold
                                          phase logic -> switch phases, CLK, bypass counter
```

## Results

Figures from the schematic (no block is drawn yet) with junction areas and estimated wire
loads. Each names the `signoff sim` run that made it; the runs are of 2026-12-25.

| row | limit | figure | run |
|---|---|---|---|
| function_tt (osc.freq_mhz) | 0.95 to 1.05 MHz | RESULTS_PENDING | |

Rows not met or not built yet are listed, with their reasons, in `signoff/pending`.

## Commands

    make          # netlists from the schematics, then the whole circuit at typical (freq_mhz, idd_ua)
    make test     # the measurement tests, then signoff run on each configuration in signoff/

`make test` is the project's test command, and `.ci/run` calls it. A whole `signoff run` runs
every bench at tt, ss_cold and ff_hot and takes about an hour on 8 cores; the trim search and
the start-up runs are the longest.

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
