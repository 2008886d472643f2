<!-- ========================================================================
     README.md  pamdrv13 transmitter slice
     ======================================================================== -->

# pamdrv13

pamdrv13 is a 16 GBd PAM4 (32 Gb/s) transmitter slice in IHP SG13G2, delivered as SPICE-level IP
with an IBIS-AMI model of its driver. Sixteen eighth-rate CMOS lines at 2 Gb/s are shifted into an
npn13G2 ECL tree, serialised to half rate, split into pre, main and post tap streams and driven off
chip by sixteen identical HBT current-mode slices. A static switch matrix assigns each slice to one tap with its sign, so the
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

The final stage, the six final muxes with their 8 GHz clock buffer, is drawn by a klayout.db
script and extracted (Magic, capacitance only, through signoff). The lane and every bench that
holds the final stage (`lane`, `model`, `deemphasis`, `supply`) simulate that extracted netlist;
every other block is schematic, with kit devices, junction areas and estimated wire loads. The
run column says which. Model figures are marked. The lane carries 140 PRBS7 symbols, so it
proves no low error rate; 127 decoded symbols are compared.

"sign-off" is one whole `.ci/run` on a clean clone with an empty HOME (`make test`), which runs
`signoff run signoff/final_stage.toml` (DRC, LVS, extraction and the block's edge row) and
`signoff run signoff/lane.toml` (`lane`, `branch`, `return_loss`, `rlm`, `model`, `deemphasis`,
`supply` at the corners of `signoff/lane.limits.toml`, `logic` and `flow` once, and the rebuilt
IBIS file against the committed one). The figures below are from the sign-off run of commit
0b345f5, whose two last lines were both `SIGNOFF PASS`.

| figure | typical | slow | cold | fast | run |
|---|---|---|---|---|---|
| PRBS7 symbol errors at the far end, of 127 compared | 0 | 0 | 0 | 0 | lane, sign-off (extracted final stage) |
| far-end eye heights, lower, middle, upper (mV) | 83.8, 74.0, 79.1 | 90.8, 85.6, 86.8 | 68.8, 68.6, 64.3 | 68.9, 66.0, 67.5 | lane, sign-off (extracted final stage) |
| far-end eye widths, lower, middle, upper (UI) | 0.49, 0.49, 0.47 | 0.46, 0.46, 0.44 | 0.46, 0.51, 0.46 | 0.49, 0.51, 0.48 | lane, sign-off (extracted final stage) |
| energy, lane with far-end termination and 16 branches (pJ/bit) | 18.61 | 16.40 | 16.21 | 21.27 | lane, sign-off (the row binds at typical) |
| worst signal-carrying npn13G2 Vbc (V) | 0.390 | 0.382 | 0.382 | 0.389 | lane, sign-off |
| smallest Vce while conducting, largest Vce (V) | 0.492, 1.251 | 0.419, 1.159 | 0.549, 1.296 | 0.524, 1.289 | lane, sign-off |
| smallest tail margin, Vds over Vdsat (mV) | 127.9 | 41.9 | 58.1 | 213.2 | lane, sign-off |
| trim code from the RTL on the fitted model | 32 | 32 | 33 | 31 | lane and rlm, sign-off |
| model eye height error against the transistors (%) | 7.0 | 10.1 | 10.0 | 6.8 | lane, sign-off (model against transistors) |
| CMOS branch bit errors after the first ECL latch, of 64 | 0 | 0 | 0 | 0 | branch, sign-off (schematic) |
| first ECL latch setup and hold (ps) | 283, 176 | 161, 283 | 166, 276 | 369, 102 | branch, sign-off (schematic) |
| differential return loss, 10 MHz to 8 GHz (dB) | 18.48 | 12.20 | 16.48 | 11.07 | return_loss, sign-off (schematic) |
| RLM at the pad, trimmed and untrimmed (code 32) | 0.9875, 0.9875 | 0.9853, 0.9853 | 0.9945, 0.9884 | 0.9925, 0.9826 | rlm, sign-off (schematic) |
| RLM trimmed over 8 mismatch samples | 0.9740 to 0.9932 | | | | rlm, sign-off (schematic) |
| de-emphasis at p = 4 (formula 6.02 dB) and at p = 6 (dB) | 6.17, 12.15 | 6.14, 12.13 | 6.27, 12.24 | 6.11, 12.10 | deemphasis, sign-off (extracted final stage) |
| far-end eye-width loss from the package supply network (UI) | | 0.0085 | | | supply, sign-off (extracted final stage; the row is set at slow) |
| final stage 20-80 % output edge into its predriver load (ps) | 16.81 | 21.64 | 18.04 | 13.83 | final_stage edge, sign-off (extracted) |
| final stage area, wiring capacitance | 49,830 um², 4,400 fF | | | | final_stage, sign-off (extracted layout) |
| channel insertion loss at 8 GHz (dB) | 8.20 | 8.20 | 8.20 | 8.20 | model, sign-off |
| record eye of the model, smallest height (mV) | 79.3 | 85.7 | 69.9 | 69.1 | model, sign-off (model) |
| PRBS13 eye of the model, smallest height (mV) and width (UI) | 68.1, 0.469 | 75.4, 0.475 | 60.9, 0.473 | 58.4, 0.480 | model, sign-off (model) |
| model estimate of the smallest eye at SER 1e-6, 0.01 UI rms jitter, 1 mV rms noise (mV) | 55.4 | 64.5 | 48.3 | 48.0 | model, sign-off (model estimate) |
| tap map drift against `settings/tap_map.txt` (%) | 0.1127 | 1.9920 | 1.2873 | 0.4175 | model, sign-off |
| logic bench: failed and total self-checks, out-of-range trim flagged, unknown outputs after reset | 0 of 503, 1, 0 | | | | logic, sign-off (no corners) |
| CMOS branch d-input capture window against ck250m, setup and hold (ps) | 56.8, -29.3 | 76.4, -33.3 | 76.4, -37.2 | 45.0, -17.5 | branch, sign-off (schematic) |
| cover of the gearbox output delays over that window, setup and hold (ps) | 123.2, 119.3 | 103.6, 123.3 | 103.6, 127.2 | 135.0, 107.5 | branch, sign-off (schematic) |
| IBIS-AMI inner eye height error against the transistors (%) | 5.60 | 5.86 | 10.60 | 1.83 | lane, sign-off (AMI model with the IBIS file against the extracted final stage) |
| routed logic: worst slack at slow and fast, setup and hold together (ns) | 0.2917, 0.0865 | | | | flow, sign-off (routed layout, kit Liberty, 5 % derate) |
| routed logic: slack of the lines against ck250m, setup and hold, at slow and at fast (ns) | 1.5117, 1.9462 and 2.2284, 1.3883 | | | | flow, sign-off |
| routed logic: violations after detailed routing, cells, core area | 0, 8,431, 278,431 um² | | | | flow, sign-off |

The output coil is 0.53 nH a side with Q 11.1 at 8 GHz at typical (return_loss, sign-off, from
the project's coil model). The tap map is pre -1, main +11, post -4 slices, chosen by `make
tap-sweep` over 481 maps in the model at the four corners. The lane starts from the operating
point of a 40 ns power-up with static clocks, runs its clocks for 2 ns before the first symbol
and takes steps of at most 5 ps.

CPU minutes a corner in the sign-off run: lane 12.3 to 14.9 (with its own 32-bit branch run,
trim and model fits and the AMI step; cold is 0.28 and fast 0.94 over the budget of 14), branch
5.0 to 6.5 with the capture-window search, model 2.6 to 3.1, rlm 0.8 to 1.8 with the mismatch
samples, deemphasis 4.6 to 5.9 (budget 1, datasheet section 9), supply 17.4 for its two runs at
slow, return_loss under 0.1, about one for the final stage's edge bench, and 14.4 for the flow
(budget 15). Before sign-off, `make ibis` rebuilt the IBIS file in 15.9 CPU minutes. That
`.ci/run` took 2488 s of wall time on this machine's 8 cores, with the three faults of the lane
adding 584 s after its benches.

At five crossed corners outside sign-off (`make crossed`, datasheet section 17, run on the
schematic before the final stage was drawn) every row printed by the short benches is met, but
the device rule is not: predriver input pairs reach 0.429 to 0.446 V Vbc and final-mux pairs
0.359 V Vce at 125 °C in the benches' own decks. The benches whose latch-like or static sources
stand in for the blocks before the final stage also miss it at the locked corners, by up to
20 mV of Vbc and down to 0.283 V of Vce, while the lane meets it at every corner. Both cases
stand on the pending list.

The eyes below are the far-end differential records of the typical and slow lanes of the
sign-off run, with the extracted final stage, 127 compared symbols at the recovered phase.

![far-end eye at typical](doc/plots/eye_typical.png)

![far-end eye at slow](doc/plots/eye_slow.png)

The drawn final stage (`make layout-plot`) has its inputs at the bottom and its outputs to the
predrivers at the top. It is 454 um by 110 um.

![final stage layout](doc/plots/final_stage_layout.png)

![channel insertion loss](doc/plots/channel_loss.png)

The rows of the specification that are not met yet, and the blocks not yet built, are listed in
`signoff/pending`, which CI prints. `signoff run --release` on both configurations, run on this
machine (final_stage at f1185fd, lane at 0b345f5, with no change to the final stage between
them), ended `SIGNOFF PASS` and refused nothing. The pending list then held
only the project's own rows (the device rule in stand-in benches and at crossed corners, and the
bias cell's missing ready output), which the release bars do not judge.

## Set-up

The project needs ngspice (45 or later), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with
the packages in `requirements.txt`, Icarus Verilog 13, Verilator and Yosys with read_slang for the logic
and the model, the OpenROAD flow scripts with the ihp-sg13g2 platform (`$FLOW_HOME`) for the flow,
g++ for the AMI model, a Python with KLayout's `klayout` module (`$PYTHON_EXE`) for the layout
script, and the `signoff` tool, which is the project's sign-off. Only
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
make flow        # logic through the stock OpenROAD flow, timed routed at slow and fast
make ibis        # IBIS file of the driver at four corners, build/ibis/pamdrv13.ibs
make ami         # IBIS-AMI library and parameter file with the IBIS file, build/ami/
make ami-corners # fits the model at four corners, writes ami/corners.h
make test        # unit tests, IBIS and AMI builds, the whole sign-off of each configuration, then the pending list
```

`make lane CORNER=slow` runs another corner, and `make sim BENCH=branch` runs one bench.

## Contents

| folder      | contents                                                              |
|-------------|-----------------------------------------------------------------------|
| `cells/`    | one subcircuit a block, sized with the reason beside each device      |
| `benches/`  | sign-off benches (`lane`, `branch`, `return_loss`, `model`, `logic`, `flow`, `rlm`, `deemphasis`, `supply`, `final_stage_edge.sp`) and block benches |
| `rtl/`      | synthesisable SystemVerilog logic, top level `lane_logic`             |
| `model/`    | real-number SystemVerilog models of the blocks                        |
| `tb/`       | logic bench, reset test and the trim harness `trim_run`               |
| `flow/`     | ORFS configuration of `lane_logic`, its constraints, the gearbox crossing and the timing script |
| `ibis/`     | IBIS generator `make_ibis.py` and the IBIS file `pamdrv13.ibs` it writes |
| `ami/`      | IBIS-AMI model source and parameter file, `corners.h` and its generator `make_corners.py` |
| `scripts/`  | stimulus, far-end decoder, device stress, channel fit, tap fit, trim fit, model fit and tap sweep, capture window, AMI lane, finger merge of the extraction, plots |
| `settings/` | the tap map register setting, generated by `scripts/tap_sweep.py`     |
| `layout/`   | the final stage's klayout.db script and its plot                      |
| `signoff/`  | sign-off configurations, the locked limits and the pending list       |
| `tests/`    | unit tests of the measurement code, and their inputs in `tests/cases/` |
| `doc/`      | datasheet, design review, design failures and plots                   |
