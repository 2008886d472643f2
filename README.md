<!-- ========================================================================
     README.md  pamdrv13 transmitter slice
     ======================================================================== -->

# pamdrv13

pamdrv13 is a 16 GBd PAM4 (32 Gb/s) transmitter slice in IHP SG13G2, delivered as SPICE-level IP
with an IBIS-AMI model of its driver. Sixteen eighth-rate CMOS lines at 2 Gb/s are shifted into an
npn13G2 ECL tree, serialised to half rate, split into pre, main, post and post2 tap streams and driven
off chip by sixteen identical HBT current-mode slices. A static switch matrix assigns each slice to
one tap with its sign, so the equaliser is a segmented four-tap FFE whose weights are counts of
slices out of 16, and the final muxes of a tap that carries no slice are switched off. Each pad carries four ESD diodes to VCC and one to VSS, and an RC-triggered clamp joins
VCC and VSS. The far end must be DC-coupled, 50 ohm a side to the slice's own VCC, and VCC must
rise in no less than 20 us.

```
 16 lines    +--------+   +-----------+   +-----------+   +----------+   +-----------+   +--------+
 2 Gb/s ---->| lvl    |-->| ECL 2:1   |-->| ECL 2:1   |-->| tap latch|-->| final 2:1 |-->| switch |
 (CMOS 8:1)  | shift  |   | ck2 x8    |   | ck4 x4    |   | chains   |   | mux x8    |   | matrix |
             +--------+   +-----------+   +-----------+   | ck8 x2   |   | ck8       |   | x32    |
                                                          +----------+   +-----------+   +---+----+
                                                                                             |
   far end 50 ohm  <---- pad ---- channel, 8.2 dB at 8 GHz ---- pad <---- 16 driver slices <-+
                                                                        (rsil 40 ohm a side)
```

## Results

The final stage, the eight final muxes with their 8 GHz clock buffer, is drawn by a klayout.db
script and extracted (Magic, capacitance only, through signoff). The lane and every bench that
holds the final stage (`lane`, `model`, `deemphasis`, `supply`) simulate that extracted netlist;
every other block is schematic, with kit devices, junction areas and estimated wire loads. The
run column says which. Model figures are marked. The lane carries 140 PRBS7 symbols, so it
proves no low error rate; 127 decoded symbols are compared.

"sign-off" is one whole `.ci/run` on a clean clone with an empty HOME (`make test`), which runs
three configurations: `signoff run signoff/final_stage.toml` (DRC, LVS, extraction, the block's
edge row and its two rail rows), `signoff run signoff/lane.toml` (`lane`, `branch`, `return_loss`,
`rlm`, `model`, `deemphasis`, `supply` and `bias` at the corners of `signoff/lane.limits.toml`,
`esd`, `logic` and `flow` once, and the rebuilt IBIS file against the committed one) and `signoff
run signoff/crossed.toml` (`return_loss` and `rlm` at the five crossed corners). Rows marked "CI
run of b38244a" come from the benches of one whole `.ci/run` on a clean clone of that commit, in
which `crossed` and `final_stage` ended `SIGNOFF PASS` and `lane` ended `SIGNOFF OPEN` with 49 of
its 59 rows met and the ten 20 GBd rows, not built yet, on the pending list.
Rows marked "sign-off" are from the sign-off run of commit 0b345f5, whose two last lines were both
`SIGNOFF PASS`, made before the rail clamp, the new pad diodes, the 175 ohm predriver loads, the
bias ready output, the final stage's straps and bias copy, the lane's supply shunts and the ECL
latches' master-output capacitors and shorter loads. The other
rows come from the runs they name, at the commit given.

| figure | typical | slow | cold | fast | run |
|---|---|---|---|---|---|
| PRBS7 symbol errors at the far end, of 127 compared | 0 | 0 | 0 | 0 | lane, CI run of b38244a (extracted final stage) |
| far-end eye heights, lower, middle, upper (mV) | 85.6, 70.7, 79.9 | 92.1, 79.7, 89.2 | 71.8, 66.3, 65.9 | 69.8, 65.5, 68.9 | lane, CI run of b38244a (extracted final stage) |
| far-end eye widths, lower, middle, upper (UI) | 0.48, 0.47, 0.47 | 0.46, 0.44, 0.44 | 0.48, 0.50, 0.46 | 0.48, 0.51, 0.47 | lane, CI run of b38244a (extracted final stage) |
| energy, lane with far-end termination and 16 branches (pJ/bit) | 18.47 | 15.95 | 15.88 | 21.45 | lane, CI run of b38244a (the row binds at typical) |
| worst signal-carrying npn13G2 Vbc (V) | 0.377 | 0.356 | 0.381 | 0.387 | lane, CI run of b38244a |
| smallest Vce while conducting, largest Vce (V) | 0.517, 1.226 | 0.443, 1.121 | 0.558, 1.276 | 0.552, 1.272 | lane, CI run of b38244a |
| smallest tail margin, Vds over Vdsat (mV) | 128.2 | 40.1 | 58.7 | 213.1 | lane, CI run of b38244a |
| trim code from the RTL on the fitted model | 32 | 32 | 33 | 31 | lane, CI run of b38244a |
| model eye height error against the transistors (%) and width error (UI) | 7.8, 0.058 | 6.8, 0.063 | 9.3, 0.040 | 6.3, 0.040 | lane, CI run of b38244a (model against transistors) |
| IBIS-AMI eye height error against the transistors (%) | 5.24 | 8.03 | 5.29 | 1.74 | lane, CI run of b38244a (AMI model with the rebuilt IBIS file) |
| internal crossings, setup and hold at ck4, tap chains, final muxes (ps; rows at least 10) | 130.7, 27.3; 67.8, 21.8; 30.4, 24.7 | 126.5, 36.0; 64.8, 27.8; 21.5, 32.1 | 129.5, 32.1; 67.0, 24.1; 26.0, 27.6 | 134.0, 20.6; 70.0, 17.1; 37.2, 19.3 | lane, CI run of b38244a (extracted final stage) |
| VCC current of the final stage, ECL stages, predrivers, of the whole lane (mA) | 102.6, 40.7, 26.1 of 220.0 | 91.6, 38.3, 24.3 of 198.2 | 90.5, 37.6, 24.1 of 199.3 | 114.7, 43.9, 28.3 of 245.1 | lane, CI run of b38244a (every group in datasheet section 11.1) |
| CMOS branch bit errors after the first ECL latch, of 64 | 0 | 0 | 0 | 0 | branch, sign-off (schematic) |
| first ECL latch setup and hold (ps) | 283, 176 | 161, 283 | 166, 276 | 369, 102 | branch, sign-off (schematic) |
| differential return loss, 10 MHz to 8 GHz (dB) | 18.66 | 12.10 | 16.48 | 11.07 | return_loss, CI run of b38244a (schematic) |
| RLM at the pad, trimmed and untrimmed | 0.9720, 0.9720 | 0.9522, 0.9522 | 0.9814, 0.9915 | 0.9839, 0.9740 | rlm, CI run of b38244a (schematic, 175 ohm predriver loads) |
| de-emphasis at p = 4 (formula 6.02 dB) and at p = 6 (dB) | 6.17, 12.15 | 6.14, 12.13 | 6.27, 12.24 | 6.11, 12.10 | deemphasis, sign-off (extracted final stage) |
| far-end eye-width loss from the package supply network (UI) | | 0.0085 | | | supply, sign-off (extracted final stage; the row is set at slow) |
| final stage 20-80 % output edge into its predriver load (ps) | 16.81 | 21.64 | 18.04 | 13.83 | final_stage edge, sign-off (extracted) |
| channel insertion loss at 8 GHz (dB) | 8.20 | 8.20 | 8.20 | 8.20 | model, sign-off |
| record eye of the model, smallest height (mV) | 79.3 | 85.7 | 69.9 | 69.1 | model, sign-off (model) |
| PRBS13 eye of the model, smallest height (mV) and width (UI) | 68.1, 0.469 | 75.4, 0.475 | 60.9, 0.473 | 58.4, 0.480 | model, sign-off (model) |
| model estimate of the smallest eye at SER 1e-6, 0.01 UI rms jitter, 1 mV rms noise (mV) | 55.4 | 64.5 | 48.3 | 48.0 | model, sign-off (model estimate) |
| tap map drift against `settings/tap_map.txt` (%) | 0.1127 | 1.9920 | 1.2873 | 0.4175 | model, sign-off |
| logic bench: failed and total self-checks, out-of-range trim flagged, unknown outputs after reset | 0 of 503, 1, 0 | | | | logic, sign-off (no corners) |
| CMOS branch d-input capture window against ck250m, setup and hold (ps) | 56.8, -29.3 | 76.4, -33.3 | 76.4, -37.2 | 45.0, -17.5 | branch, sign-off (schematic) |
| cover of the gearbox output delays over that window, setup and hold (ps) | 123.2, 119.3 | 103.6, 123.3 | 103.6, 127.2 | 135.0, 107.5 | branch, sign-off (schematic) |
| routed logic: worst slack at slow and fast, setup and hold together (ns) | 0.2917, 0.0865 | | | | flow, sign-off (routed layout, kit Liberty, 5 % derate) |
| routed logic: slack of the lines against ck250m, setup and hold, at slow and at fast (ns) | 1.5117, 1.9462 and 2.2284, 1.3883 | | | | flow, sign-off |
| routed logic: violations after detailed routing, cells, core area | 0, 8,431, 278,431 um² | | | | flow, sign-off |
| final stage 20-80 % output edge with the rail straps and bias copy (ps) | 16.71 | 21.51 | 17.95 | 13.71 | `signoff run signoff/final_stage.toml` at 75ce832, SIGNOFF PASS (extracted) |
| final stage area, wiring capacitance | 52,030 um², 4,625 fF | | | | same run (extracted layout) |
| final stage worst VCC drop and VSS rise, pins to a tap (mV, rows at most 10) | 2.26, 1.56 | 4.19, 2.56 | 2.20, 1.39 | 1.90, 1.34 | rails, same run (rail check on the drawn GDS, extracted block currents) |
| driver collector-to-base voltage in an HBM zap at 1 kV and 2 kV (V, BVcbo 3.8) | 2.19, 3.47 | | | | esd, `signoff sim` at 7f351a3 (schematic, unpowered slice, typical models) |
| pad voltage and clamp current in an HBM zap at 1 kV and 2 kV | 4.46 V, 0.65 A and 7.24 V, 1.29 A | | | | esd, same run |
| rail clamp channel current on the 20 us VCC ramp and on a 5 % VCC step (uA) | 0.0013, 8.2e-5 | | | | esd, same run |
| lane with the clamp and new pad: errors, energy (pJ/bit), lowest die VCC (V) | 0 of 127, 18.61, 2.294 | | | | lane, `signoff sim` at 18b51c8 (extracted final stage) |
| AC-coupled far end: errors, smallest eye (mV, UI), driver Vbc and Vce (V) | | 0 of 127, 87.1, 0.45, 0.656 and 0.122 | | | `make lane-ac`, `signoff sim` at fce7ea9 (extracted final stage; a record, outside the device rule) |
| bias ready delay from the reference (ns) and rising threshold (uA) | 97.1, 52.0 | 92.8, 44.9 | 93.8, 45.4 | 104.1, 60.2 | bias, `signoff sim` at 63d27bf (schematic) |
| RLM trimmed over 8 mismatch samples with the 175 ohm predriver loads | 0.9626 to 0.9938 | | | | rlm, CI run of b38244a (schematic) |
| crossed configuration: rows met, worst return loss (dB), RLM trimmed, predriver Vbc (V), driver Vce (V) | 11 of 11, 11.07, 0.9559, 0.383, 0.435 | | | | `signoff run signoff/crossed.toml` at d082d7e, SIGNOFF PASS (schematic, worst of five crossings) |

The output coil is 0.53 nH a side with Q 11.1 at 8 GHz at typical (return_loss, sign-off, from
the project's coil model). The tap map is pre -1, main +11, post -4, post2 0 slices, chosen by `make
tap-sweep` over 4991 four-tap maps in the model at the four corners; no map that uses post2 beats
it on this channel, so the two post2 final muxes are switched off. The lane starts from the operating
point of a 40 ns power-up with static clocks, runs its clocks for 2 ns before the first symbol
and takes steps of at most 5 ps.

CPU minutes a corner in the CI run of b38244a: lane 15.5 to 18.0 (with its own 32-bit branch run,
trim and model fits and the AMI step, against a budget of 14; 13.9 to 14.8 run alone), branch 6.8
to 8.6, model 3.8 to 4.2, rlm 1.5 to 3.0 and 1.6 to 3.3 for its mismatch samples, deemphasis 4.4
to 6.4 in three ngspice sessions at once against 1.5, supply 21.6 for its two runs at slow,
return_loss and bias under 0.2, esd 0.7 for its one run, and `signoff/crossed.toml` 11.2 in all.
Before sign-off and beside the unit tests, `make ibis` rebuilt the IBIS file in 11.4 CPU minutes
and `make orfs` routed the logic in 20.8 on two cores (budget 15). That `.ci/run` took 2975 s of
wall time on this machine's 8 cores: about 12 minutes of builds, 32 minutes of the lane's benches
with the two short configurations beside them, and 330 s of the lane's three faults. A second
clean clone at a52819d, where each configuration starts as soon as its own inputs are built, took
3130 s with the same verdicts, while a crossed lane shared the machine for its first 20 minutes.
The benches over their budgets stand on the pending list.

At the five crossed corners `signoff/crossed.toml` holds return loss, RLM and the device rule of
the predriver and driver pairs, and with predriver loads of 175 ohm a side every row is met
(datasheet section 17). `make crossed-lane` ran the whole lane once at each crossing at 1c2ad08
(extracted final stage, no AMI step): 0 of 127 symbol errors everywhere, smallest eye 60.4 mV and
0.44 UI, and the device rule met at four crossings. At slow_cold_high a second-stage latch's hold
pair reached 0.409 V Vbc. With the ECL loads shortened since, `make crossed-lane
ONLY=slow_cold_high` at ab578c9 decodes 0 of 127 (smallest eye 70.1 mV and 0.46 UI) and keeps
every ECL pair at or under 0.375 V, while a final-mux pair reaches 0.401 V; the other crossings
were not rerun. The final-mux pairs (0.359 V Vce at 125 °C) of the earlier `make crossed` runs
have not been rerun either. The benches whose latch-like or static sources stand in for the
blocks before the final stage also miss it at the locked corners, by up to 25 mV of Vbc and down
to 0.302 V of Vce (CI run of b38244a), while the lane meets it at every corner. Both cases stand on the pending list.

The eyes below are the far-end differential records of the typical and slow lanes of the
sign-off run, with the extracted final stage, 127 compared symbols at the recovered phase.

![far-end eye at typical](doc/plots/eye_typical.png)

![far-end eye at slow](doc/plots/eye_slow.png)

The drawn final stage (`make layout-plot`) holds eight final muxes, four each side of the clock
buffer column, with its inputs at the bottom and its outputs to the predrivers at the top. It is
587 um by 110 um, with the tail bias copy at its left end and TopMetal2 straps over its rails.

![final stage layout](doc/plots/final_stage_layout.png)

![channel insertion loss](doc/plots/channel_loss.png)

The rows of the specification that are not met yet, and the blocks not yet built, are listed in
`signoff/pending`, which CI prints. `signoff run --release` on the two configurations of that
time, run on this machine (final_stage at f1185fd, lane at 0b345f5, with no change to the final
stage between them), ended `SIGNOFF PASS` and refused nothing. The pending list now holds the
20 GBd rows of the locked limits, each until the bin is built, the hold rows at the ck4 stage and
the tap chains, the lane's and the deemphasis bench's CPU time, the device rule in stand-in benches
and at crossed corners, and the `tool:` row for the rail resistance that signoff does not extract.

## Set-up

The project needs ngspice (45 or later), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with
the packages in `requirements.txt` (numpy, scipy, matplotlib, pytest, pyibis-ami), Icarus Verilog
13, Verilator and Yosys with read_slang for the logic and the model, the OpenROAD flow scripts with the ihp-sg13g2 platform (`$FLOW_HOME`) for the flow,
g++ for the AMI model, a Python with KLayout's `klayout` module (`$PYTHON_EXE`) for the layout
script, and the `signoff` tool, which is the project's sign-off. Only
a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that
everything that failed stands on the pending list.

```
make deps         # python packages
make layout       # draws the final stage, build/gds/final_stage.gds
make extract      # Magic's extraction of the final stage through signoff, fingers merged
make layout-plot  # writes doc/plots/final_stage_layout.png
make lane         # transistor lane at typical, prints its figures, writes doc/plots/eye_typical.png
make lane-ac      # lane at slow with an AC-coupled far end, a record in build/lane_ac
make logic        # logic bench, reset test and Yosys read of the RTL
make tap-sweep    # fits the model at four corners, sweeps every tap map, writes settings/tap_map.txt
make model-eye    # model bench at slow, writes doc/plots/model_eye_slow.png
make orfs         # logic through the stock OpenROAD flow, build/flow/ with the manifest of its inputs
make flow         # the routed logic of make orfs timed at slow and fast
make ibis         # IBIS file of the driver at four corners, build/ibis/pamdrv13.ibs
make ami          # IBIS-AMI library and parameter file with the IBIS file, build/ami/
make ami-corners  # fits the model at four corners, writes ami/corners.h
make crossed      # short benches and block decks at the five crossed corners, outside sign-off
make crossed-lane # whole lane at each crossed corner without the AMI step, outside sign-off
make blocks       # block decks ecl_front and driver at CORNER
make test         # unit tests, IBIS, AMI and ORFS builds, the whole sign-off of each configuration, then the pending list
```

`make lane CORNER=slow` runs another corner, and `make sim BENCH=branch` runs one bench of
`signoff/lane.toml` (also `esd` and `bias`). `make sim CONFIG=signoff/final_stage.toml
BENCH=rails` runs the final stage's rail check, and `make lane-ac AC_CORNER=typical` moves the
AC-coupled record to another corner.

## Contents

| folder      | contents                                                              |
|-------------|-----------------------------------------------------------------------|
| `cells/`    | one subcircuit a block, sized with the reason beside each device, with the pad diodes `pad_esd` and the rail clamp `rail_clamp` |
| `benches/`  | sign-off benches (`lane`, `branch`, `return_loss`, `model`, `logic`, `flow`, `rlm`, `deemphasis`, `supply`, `esd`, `bias`, `final_stage_edge.sp`) and the block decks `ecl_front.sp` and `driver.sp` |
| `rtl/`      | synthesisable SystemVerilog logic, top level `lane_logic`             |
| `model/`    | real-number SystemVerilog models of the blocks, the bias ready flag and the shared response ladder |
| `tb/`       | logic bench, reset test and the trim harness `trim_run`               |
| `flow/`     | ORFS configuration of `lane_logic`, its constraints, the gearbox crossing and the timing script |
| `ibis/`     | IBIS generator `make_ibis.py` and the IBIS file `pamdrv13.ibs` it writes |
| `ami/`      | IBIS-AMI model source and parameter file, `corners.h` and its generator `make_corners.py` |
| `scripts/`  | stimulus, far-end decoder, device stress, channel fit, tap fit, trim fit, model fit and tap sweep, capture window, internal crossings, record length, rail check, crossed corners, instance lines of the driver at the pad shared by the pad-level decks, AMI lane, finger merge of the extraction, plots |
| `settings/` | the tap map register setting, generated by `scripts/tap_sweep.py`     |
| `layout/`   | the final stage's klayout.db script and its plot                      |
| `signoff/`  | sign-off configurations (`final_stage.toml`, `lane.toml`, `crossed.toml`), the locked limits and the pending list |
| `tests/`    | unit tests of the measurement code, and their inputs in `tests/cases/` |
| `doc/`      | datasheet, design review, design failures and plots                   |
