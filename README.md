<!-- ========================================================================
     README.md  pamdrv13 transmitter slice
     ======================================================================== -->

# pamdrv13

pamdrv13 is a 16 GBd PAM4 (32 Gb/s) transmitter slice in IHP SG13G2, delivered as SPICE-level IP.
Sixteen eighth-rate CMOS lines at 2 Gb/s are shifted into an npn13G2 ECL tree, serialised to half
rate, split into pre, main and post tap streams and driven off chip by sixteen identical HBT
current-mode slices. A static switch matrix assigns each slice to one tap with its sign, so the
equaliser is a segmented three-tap FFE whose weights are counts of slices out of 16.

```
 16 lines    +--------+   +-----------+   +-----------+   +----------+   +-----------+   +--------+
 2 Gb/s ---->| lvl    |-->| ECL 2:1   |-->| ECL 2:1   |-->| tap latch|-->| final 2:1 |-->| switch |
 (CMOS 8:1)  | shift  |   | ck2 x8    |   | ck4 x4    |   | chains   |   | mux x6    |   | matrix |
             +--------+   +-----------+   +-----------+   | ck8 x2   |   | ck8       |   | x32    |
                                                          +----------+   +-----------+   +---+----+
                                                                                             |
   far end 50 ohm  <---- pad ---- channel, 8.2 dB at 8 GHz ---- pad <---- 16 driver slices <-+
                                                                        (rsil 40 ohm a side)
```

## Results

Every figure below comes from the schematic (kit devices with estimated wire loads) unless it is
marked as a model figure, from the run given beside it. No layout is drawn or extracted yet. The
lane carries 140 PRBS7 symbols, so it proves no low error rate; 127 decoded symbols are compared.

"sign-off" is one whole `signoff run signoff/lane.toml` on a clean clone (`make test`, as CI
runs it), which runs `lane`, `branch`, `return_loss`, `rlm`, `model` and `logic` at every corner
of `signoff/lane.limits.toml`. Its last line was `SIGNOFF OPEN`: every failure stands on the
pending list, and the rows met are listed in the table below.

| figure | typical | slow | cold | fast | run |
|---|---|---|---|---|---|
| PRBS7 symbol errors at the far end, of 127 compared | 0 | 0 | 0 | 0 | lane, sign-off |
| far-end eye heights, lower, middle, upper (mV) | 81.8, 72.1, 77.3 | 93.1, 85.4, 87.8 | 68.2, 68.3, 63.9 | 69.0, 65.7, 67.5 | lane, sign-off |
| far-end eye widths, lower, middle, upper (UI) | 0.48, 0.48, 0.46 | 0.46, 0.45, 0.44 | 0.48, 0.50, 0.46 | 0.49, 0.51, 0.48 | lane, sign-off |
| energy, lane with far-end termination and 16 branches (pJ/bit) | 18.62 | 16.40 | 16.21 | 21.28 | lane, sign-off (the row binds at typical) |
| worst signal-carrying npn13G2 Vbc (V) | 0.379 | 0.384 | 0.382 | 0.390 | lane, sign-off |
| smallest Vce while conducting, largest Vce (V) | 0.493, 1.248 | 0.407, 1.159 | 0.548, 1.292 | 0.527, 1.280 | lane, sign-off |
| smallest tail margin, Vds over Vdsat (mV) | 127.9 | 41.9 | 58.1 | 213.4 | lane, sign-off |
| trim code from the RTL on the fitted model | 32 | 32 | 33 | 31 | lane and rlm, sign-off |
| model eye height error against the transistors (%) | 8.5 | 7.0 | 12.5 | 6.7 | lane, sign-off (model against schematic) |
| CMOS branch bit errors after the first ECL latch, of 64 | 0 | 0 | 0 | 0 | branch, sign-off |
| first ECL latch setup and hold (ps) | 283, 176 | 161, 283 | 166, 276 | 369, 102 | branch, sign-off |
| differential return loss, 10 MHz to 8 GHz (dB) | 18.49 | 12.20 | 16.48 | 11.07 | return_loss, sign-off |
| RLM at the pad, trimmed and untrimmed (code 32) | 0.9875, 0.9875 | 0.9853, 0.9853 | 0.9945, 0.9884 | 0.9925, 0.9826 | rlm, sign-off |
| RLM trimmed over 8 mismatch samples | 0.9740 to 0.9932 | | | | rlm, sign-off |
| channel insertion loss at 8 GHz (dB) | 8.20 | 8.20 | 8.20 | 8.20 | model, sign-off |
| record eye of the model, smallest height (mV) | 78.3 | 85.4 | 69.4 | 68.1 | model, sign-off (model) |
| PRBS13 eye of the model, smallest height (mV) and width (UI) | 67.1, 0.471 | 74.2, 0.468 | 60.4, 0.471 | 57.7, 0.480 | model, sign-off (model) |
| model estimate of the smallest eye at SER 1e-6, 0.01 UI rms jitter, 1 mV rms noise (mV) | 56.2 | 63.8 | 48.3 | 48.1 | model, sign-off (model estimate) |
| tap map drift against `settings/tap_map.txt` (%) | 0.0013 | 0.0029 | 0.0006 | 0.0016 | model, sign-off |
| logic bench: failed and total self-checks, out-of-range trim flagged, unknown outputs after reset | 0 of 503, 1, 0 | | | | logic, sign-off (no corners) |

The output coil is 0.53 nH a side with Q 11.1 at 8 GHz at typical (return_loss, sign-off, from
the project's coil model). The tap map is pre -1, main +11, post -4 slices, chosen by `make
tap-sweep` over 481 maps in the model at the four corners. The lane starts from the operating
point of a 40 ns power-up with static clocks, runs its clocks for 2 ns before the first symbol
and takes steps of at most 5 ps.

CPU minutes a corner, in the last whole `.ci/run` on a clean clone (the same figures as the
sign-off run above): lane 10.3 to 11.5 (with its own 32-bit branch run, trim and model fits),
branch 2.4 to 3.4, model 1.8 to 2.3, rlm 0.9 to 1.7 with the mismatch samples, return_loss under
0.1. That `.ci/run` took 794 s of wall time on this machine's 8 cores; an earlier one, which
shared the cores with other runs, took 1083 s.

At five crossed corners outside sign-off (`make crossed`, datasheet section 15) every row printed
by the short benches is met, but the device rule is not: predriver input pairs reach 0.429 to
0.446 V Vbc and final-mux pairs 0.359 V Vce at 125 °C in the benches' own decks (schematic). That
case stands on the pending list.

The eyes below are the far-end differential records of the typical and slow lanes, 127 compared
symbols at the recovered phase.

![far-end eye at typical](doc/plots/eye_typical.png)

![far-end eye at slow](doc/plots/eye_slow.png)

![channel insertion loss](doc/plots/channel_loss.png)

The rows of the specification that are not met yet, and the blocks not yet built, are listed in
`signoff/pending`, which CI prints.

## Set-up

The project needs ngspice (45 or later), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with
the packages in `requirements.txt`, Icarus Verilog 13, Verilator and Yosys with read_slang for the logic
and the model, a Python with KLayout's `klayout` module (`$PYTHON_EXE`) for the layout script, and
the `signoff` tool, which is the project's sign-off. Only
a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that
everything that failed stands on the pending list.

```
make deps        # python packages
make layout      # draws the final stage, build/gds/final_stage.gds
make extract     # Magic's extraction of the final stage through signoff, fingers merged
make layout-plot # writes doc/plots/final_stage_layout.png
make lane        # transistor lane at typical, prints its figures, writes doc/plots/eye_typical.png
make logic       # logic bench, reset test and Yosys read of the RTL
make tap-sweep   # fits the model at four corners, sweeps every tap map, writes settings/tap_map.txt
make model-eye   # model bench at slow, writes doc/plots/model_eye_slow.png
make test        # unit tests, then the whole sign-off of each configuration, then the pending list
```

`make lane CORNER=slow` runs another corner, and `make sim BENCH=branch` runs one bench.

## Contents

| folder      | contents                                                              |
|-------------|-----------------------------------------------------------------------|
| `cells/`    | one subcircuit a block, sized with the reason beside each device      |
| `benches/`  | sign-off benches (`lane`, `branch`, `return_loss`, `model`, `logic`, `rlm`) and block benches |
| `rtl/`      | synthesisable SystemVerilog logic, top level `lane_logic`             |
| `model/`    | real-number SystemVerilog models of the blocks                        |
| `tb/`       | logic bench, reset test and the trim harness `trim_run`               |
| `scripts/`  | stimulus, far-end decoder, device stress, channel fit, tap fit, trim fit, model fit and tap sweep, plots |
| `settings/` | the tap map register setting, generated by `scripts/tap_sweep.py`     |
| `layout/`   | the final stage's klayout.db script and its plot                      |
| `signoff/`  | sign-off configurations, the locked limits and the pending list       |
| `tests/`    | unit tests of the measurement code, and their inputs in `tests/cases/` |
| `doc/`      | datasheet, design review, design failures and plots                   |
