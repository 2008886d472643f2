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

Every figure below comes from the schematic (kit devices with estimated wire loads), at the
typical corner unless named, from the run given beside it. The lane carries 140 PRBS7 symbols,
so it proves no low error rate; 127 decoded symbols are compared.

The table gives the figures of the lane and its benches. "lane" is `signoff sim signoff/lane.toml
lane --corner typical` (the same bench that `make lane` and CI run); "branch", "return_loss" and
"model" and "rlm" are the benches of the same name in `signoff/lane.toml`.

| figure | value | run |
|---|---|---|
| PRBS7 symbol errors at the far end | 0 of 127 compared (140 sent) | lane, typical |
| far-end eye heights, lower, middle, upper | 88.0, 72.4, 81.5 mV | lane, typical |
| far-end eye widths, lower, middle, upper | 0.48, 0.48, 0.46 UI | lane, typical |
| recovered sampling phase, latency | 0 UI, 19 UI | lane, typical |
| energy (lane 532.9 mW with the far-end termination, plus 16 x 0.48 mW of branch) | 16.9 pJ/bit | lane, typical |
| die VCC, lowest | 2.32 V | lane, typical |
| PRBS7 symbol errors, slow, cold and fast | 0 of 127 at each | lane, slow, cold and fast |
| far-end eye heights at slow, lower, middle, upper | 97.7, 87.3, 86.7 mV | lane, slow |
| far-end eye widths at slow, lower, middle, upper | 0.44, 0.46, 0.43 UI | lane, slow |
| smallest eye height and width, cold and fast | 66.0 mV and 0.45 UI, 56.6 mV and 0.48 UI | lane, cold and fast |
| energy, slow, cold and fast | 14.9, 14.7 and 19.2 pJ/bit | lane, slow, cold and fast |
| worst signal-carrying npn13G2 Vbc | 0.418 V typical (final-mux clock pair), 0.376 V slow (ck8 buffer input pair), 0.491 V cold, 0.503 V fast (final-mux clock pairs) | lane |
| smallest signal-carrying npn13G2 Vce | 0.359 V typical, 0.281 V slow (final-mux data pairs), 0.440 V cold, 0.385 V fast | lane |
| largest npn13G2 Vce | 1.23 V (cold) | lane |
| smallest tail margin (Vds - Vdsat), tails under an emitter | 0.40 V typical, 0.25 V slow, 0.27 V cold, 0.51 V fast | lane |
| smallest tail margin, level-shifter sources under their switches | -0.22 V typical, -0.26 V slow, -0.19 V cold, -0.05 V fast | lane |
| CMOS branch bit errors after the first ECL latch | 0 of 64 at every corner | branch |
| CMOS branch output resistance, 20-80 % edges, delay, power | 171 ohm, 43.6 and 47.4 ps, 178 ps, 0.51 mW | branch, typical |
| crossing margin at the first ECL latch, setup and hold | 287 and 173 ps; 171 and 275 ps slow; 186 and 261 ps cold; 365 and 105 ps fast | branch |
| differential return loss, 10 MHz to 8 GHz, with the output coil | 18.40 dB (R 40.1 ohm, C 222 fF a side at the driver node); 12.11 dB slow, 16.48 dB cold, 11.07 dB fast | return_loss |
| channel insertion loss at 8 GHz | 8.20 dB | model, every corner |
| record eye heights of the real-number model, smallest (140 PRBS7 symbols, lane decoder) | 73.1 mV typical, 85.7 mV slow, 67.8 mV cold, 59.4 mV fast | model (real-number model) |
| long-pattern eye of the model, smallest height and width (8127 PRBS13 symbols) | 63.1 mV and 0.477 UI typical, 73.8 mV and 0.459 UI slow, 59.6 mV and 0.478 UI cold, 49.1 mV and 0.456 UI fast | model (real-number model) |
| model estimate of the smallest inner eye at SER 1e-6, 0.01 UI rms jitter, 1 mV rms noise | 57.0 mV typical, 63.6 mV slow, 48.9 mV cold, 49.2 mV fast | model (real-number model) |
| tap map from the model sweep of 481 maps, smallest margin over the corners | (-1, 11, -4), best at every corner, 1.641 at slow; drift 0.003 % or less | `make tap-sweep` and model (real-number model) |
| logic bench, failed and total self-checks, out-of-range trim flagged, unknown outputs after reset | 0 of 503, 1, 0 | logic (RTL and real-number models in Icarus, no corners) |
| RLM at the pad, main tap, trimmed and untrimmed (code 32) | 0.9883 and 0.9883 (code 32); slow 0.9853 and 0.9853 (32), cold 0.9916 and 0.9820 (33), fast 0.9932 and 0.9833 (31); 8 mismatch samples at typical 0.9700 to 0.9946 trimmed; code margin with a 3-sigma offset 17.1 codes or more | rlm, code from the RTL on the fitted model, RLM from the schematic |

The lane starts from the operating point of a 16 ns power-up with static clocks, runs its clocks
for 2 ns before the first symbol and takes steps of at most 5 ps. It takes 13 to 15 CPU minutes a
corner with its 32-bit branch run, and the branch bench 4.2 to 5.0 CPU minutes; each bench prints
`cpu_minutes`.

The eyes below are the far-end differential records of the typical and slow lanes, 127 compared
symbols at the recovered phase.

![far-end eye at typical](doc/plots/eye_typical.png)

![far-end eye at slow](doc/plots/eye_slow.png)

![channel insertion loss](doc/plots/channel_loss.png)

The rows of the specification that are not met yet, and the blocks not yet built, are listed in
`signoff/pending`, which CI prints.

## Set-up

The project needs ngspice (45 or later), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with
the packages in `requirements.txt`, Icarus Verilog 13 and Yosys with read_slang for the logic, and the `signoff` tool, which is the project's sign-off. Only
a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that
everything that failed stands on the pending list.

```
make deps        # python packages
make lane        # transistor lane at typical, prints its figures, writes doc/plots/eye_typical.png
make logic       # logic bench, reset test and Yosys read of the RTL
make tap-sweep   # fits the model at four corners, sweeps every tap map, writes settings/tap_map.txt
make model-eye   # model bench at slow, writes doc/plots/model_eye_slow.png
make test        # unit tests, then the whole sign-off, then the pending list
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
| `signoff/`  | sign-off configuration, the locked limits and the pending list        |
| `tests/`    | unit tests of the measurement code, and their inputs in `tests/cases/` |
| `doc/`      | datasheet, design review, design failures and plots                   |
