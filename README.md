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
run signoff/crossed.toml` (`return_loss` and `rlm` at the five crossed corners). Rows marked "CI run of 9381f2c" come from the benches of one whole `.ci/run` on a clean clone of
that commit, in which `crossed` and `final_stage` ended `SIGNOFF PASS` and `lane` ended `SIGNOFF
OPEN` with 50 of its 60 rows met and the ten 20 GBd rows, not built yet, on the pending list. In
that commit the first ECL stage ran at 4 tail units, which put a second-stage clock pair at 0.4065
V Vbc at cold, so it went back to 8 units in b0fbb52; rows marked "b0fbb52" are the lane and branch
benches run with `signoff sim` at that commit, four corners at once. Every other bench is untouched
by that change. Rows marked "sign-off" are from the sign-off run of commit 0b345f5, made before
the second post-cursor tap and the work listed in the datasheet's section 6. The other rows come
from the runs they name, at the commit given.

| figure | typical | slow | cold | fast | run |
|---|---|---|---|---|---|
| PRBS7 symbol errors at the far end, of 127 compared | 0 | 0 | 0 | 0 | lane, b0fbb52 (extracted final stage) |
| far-end eye heights, lower, middle, upper (mV) | 85.5, 71.9, 80.3 | 96.3, 79.9, 93.5 | 73.7, 65.6, 68.7 | 70.7, 64.0, 67.6 | lane, b0fbb52 (extracted final stage) |
| far-end eye widths, lower, middle, upper (UI) | 0.47, 0.46, 0.45 | 0.44, 0.43, 0.42 | 0.47, 0.48, 0.45 | 0.48, 0.50, 0.47 | lane, b0fbb52 (extracted final stage) |
| energy, lane with far-end termination and 16 branches (pJ/bit) | 17.21 | 14.71 | 14.83 | 20.02 | lane, b0fbb52 (the row binds at typical; post2 muxes off) |
| worst signal-carrying npn13G2 Vbc (V) | 0.357 | 0.335 | 0.379 | 0.343 | lane, b0fbb52 |
| smallest Vce while conducting, largest Vce (V) | 0.522, 1.214 | 0.457, 1.123 | 0.559, 1.265 | 0.570, 1.261 | lane, b0fbb52 |
| smallest tail margin, Vds over Vdsat (mV) | 130.2 | 43.5 | 60.3 | 215.6 | lane, b0fbb52 |
| trim code from the RTL on the fitted model | 32 | 32 | 33 | 31 | lane, b0fbb52 |
| model eye height error against the transistors (%) and width error (UI) | 4.4, 0.071 | 3.6, 0.069 | 4.0, 0.063 | 7.6, 0.050 | lane, b0fbb52 (model against transistors) |
| IBIS-AMI eye height error against the transistors (%) | 6.89 | 9.73 | 7.93 | 2.16 | lane, b0fbb52 (AMI model with the rebuilt IBIS file) |
| internal crossings, setup and hold at ck4, tap chains, final muxes (ps; rows at least 10) | 130.7, 27.3; 68.5, 21.8; 31.3, 25.2 | 126.5, 35.9; 65.7, 28.0; 22.1, 33.1 | 129.6, 32.1; 67.8, 24.2; 27.2, 28.0 | 134.0, 20.6; 70.5, 17.1; 38.1, 19.5 | lane, b0fbb52 (extracted final stage) |
| VCC current of the final stage, ECL stages, predrivers, of the whole lane (mA) | 82.5, 40.9, 26.3 of 204.1 | 71.1, 38.5, 24.4 of 181.6 | 72.5, 37.8, 24.3 of 185.3 | 92.9, 44.1, 28.5 of 227.9 | lane, b0fbb52 (every group in datasheet section 11.1) |
| CMOS branch bit errors after the first ECL latch, of 64 | 0 | 0 | 0 | 0 | branch, b0fbb52 (schematic) |
| first ECL latch setup and hold (ps) | 283, 176 | 161, 283 | 166, 275 | 369, 102 | branch, b0fbb52 (schematic) |
| differential return loss, 10 MHz to 8 GHz (dB) | 18.66 | 12.10 | 16.48 | 11.07 | return_loss, CI run of 9381f2c (schematic) |
| RLM at the pad, trimmed and untrimmed | 0.9732, 0.9732 | 0.9521, 0.9521 | 0.9840, 0.9940 | 0.9865, 0.9768 | rlm, CI run of 9381f2c (schematic) |
| de-emphasis at p = 4 (formula 6.02 dB) and at p = 6, post2 at q = 3 (formula 4.08 dB) (dB) | 6.09, 12.07, 4.19 | 5.91, 11.96, 3.96 | 6.17, 12.14, 4.29 | 6.09, 12.08, 4.19 | deemphasis, CI run of 9381f2c (extracted final stage) |
| far-end eye-width loss from the package supply network (UI) | | 0.0075 | | | supply, CI run of 9381f2c (extracted final stage; the row is set at slow) |
| final stage 20-80 % output edge into its predriver load, eight muxes on (ps) | 17.27 | 22.26 | 18.37 | 14.39 | final_stage edge, CI run of 9381f2c (extracted) |
| channel insertion loss at 8 GHz (dB) | 8.20 | 8.20 | 8.20 | 8.20 | model, CI run of 9381f2c |
| record eye of the model, smallest height (mV) | 75.1 | 82.2 | 69.0 | 68.0 | model, CI run of 9381f2c (model) |
| PRBS13 eye of the model, smallest height (mV) and width (UI) | 66.1, 0.478 | 71.9, 0.444 | 60.4, 0.478 | 58.3, 0.476 | model, CI run of 9381f2c (model) |
| model estimate of the smallest eye at SER 1e-6, 0.01 UI rms jitter, 1 mV rms noise (mV) | 56.3 | 68.3 | 49.5 | 48.5 | model, CI run of 9381f2c (model estimate) |
| tap map drift against `settings/tap_map.txt` (%) | 0.0687 | 0.4144 | 0.2762 | 0.5950 | model, CI run of 9381f2c |
| logic bench: failed and total self-checks, out-of-range trim flagged, unknown outputs after reset | 0 of 1154, 1, 0 | | | | logic, CI run of 9381f2c (no corners) |
| CMOS branch d-input capture window against ck250m, setup and hold (ps) | 56.8, -29.3 | 76.4, -33.3 | 76.4, -37.2 | 45.0, -17.5 | branch, b0fbb52 (schematic) |
| cover of the gearbox output delays over that window, setup and hold (ps) | 123.2, 119.3 | 103.6, 123.3 | 103.6, 127.2 | 135.0, 107.5 | branch, b0fbb52 (schematic) |
| routed logic: worst slack at slow and fast, setup and hold together (ns) | 0.2683, 0.0947 | | | | flow, CI run of 9381f2c (routed layout, kit Liberty, 5 % derate) |
| routed logic: slack of the lines against ck250m, setup and hold, at slow and at fast (ns) | 1.4724, 1.9355 and 2.2181, 1.3794 | | | | flow, CI run of 9381f2c |
| routed logic: violations after detailed routing, cells, core area | 0, 8,264, 274,675 um² | | | | flow, CI run of 9381f2c |
| final stage area, wiring capacitance | 64,570 um², 5,644 fF | | | | `signoff run signoff/final_stage.toml` in the CI run of 9381f2c, SIGNOFF PASS (extracted layout) |
| final stage worst VCC drop and VSS rise, pins to a tap (mV, rows at most 10) | 2.54, 2.00 | 4.54, 3.21 | 2.38, 1.75 | 2.14, 1.71 | rails, same run (rail check on the drawn GDS, extracted block currents) |
| driver collector-to-base voltage in an HBM zap at 1 kV and 2 kV (V, BVcbo 3.8) | 2.19, 3.47 | | | | esd, `signoff sim` at 7f351a3 (schematic, unpowered slice, typical models) |
| pad voltage and clamp current in an HBM zap at 1 kV and 2 kV | 4.46 V, 0.65 A and 7.24 V, 1.29 A | | | | esd, same run |
| rail clamp channel current on the 20 us VCC ramp and on a 5 % VCC step (uA) | 0.0013, 8.2e-5 | | | | esd, same run |
| AC-coupled far end: errors, smallest eye (mV, UI), driver Vbc and Vce (V) | | 0 of 127, 87.1, 0.45, 0.656 and 0.122 | | | `make lane-ac`, `signoff sim` at fce7ea9 (extracted final stage; a record, outside the device rule) |
| bias ready delay from the reference (ns) and rising threshold (uA) | 97.1, 52.0 | 92.8, 44.9 | 93.8, 45.4 | 104.1, 60.2 | bias, `signoff sim` at 63d27bf (schematic) |
| crossed configuration: rows met | 11 of 11 | | | | `signoff run signoff/crossed.toml` in the CI run of 9381f2c, SIGNOFF PASS (schematic, five crossings) |

The output coil is 0.53 nH a side with Q 11.1 at 8 GHz at typical (return_loss, sign-off, from
the project's coil model). The tap map is pre -1, main +11, post -4, post2 0 slices, chosen by `make
tap-sweep` over 4991 four-tap maps in the model at the four corners; no map that uses post2 beats
it on this channel, so the two post2 final muxes are switched off. The lane starts from the operating
point of a 40 ns power-up with static clocks, runs its clocks for 2 ns before the first symbol
and takes steps of at most 5 ps.

CPU minutes a corner in the CI run of 9381f2c: lane 19.4 to 22.6 (with its own 32-bit branch run,
trim and model fits and the AMI step, against a budget of 14), branch 7.5 to 9.0, model 3.5 to 4.4,
rlm 1.8 to 2.7, deemphasis 8.3 to 10.6 for its ten transients in three ngspice sessions at once
against 1.5, supply 28.2 for its two runs at slow, return_loss and bias under 0.2 and esd 0.6.
Before sign-off and beside the unit tests, `make ibis` rebuilt the IBIS file in 18.6 CPU minutes
(budget 12) and `make orfs` routed the logic in 32.0 on six cores (budget 15). That `.ci/run` took
3821 s of wall time on this machine's 8 cores, over the 60 minutes, with a second lane run of four
corners sharing the machine for its last 22 minutes: 13 minutes of builds beside the two short
configurations, 38 minutes of the lane's benches, the last 10 of them the supply bench's two runs
alone, and 746 s of the lane's three faults. `make test` has since given the lane ten jobs on the
eight cores, so that the supply runs start earlier; that setting has not been run as a whole. The benches over
their budgets stand on the pending list.

At the five crossed corners `signoff/crossed.toml` holds return loss, RLM and the device rule of
the predriver and driver pairs, and every row is met (datasheet section 17). `make crossed-lane
ONLY=slow_cold_high` at 0abe890, with the four-tap data path, decodes 0 of 127 with a smallest eye
of 68.5 mV and 0.46 UI, uses 18.02 pJ/bit, and keeps every signal-carrying npn13G2 within the
device rule (Vbc at most 0.376 V, Vce 0.568 to 1.306 V), where the three-tap lane had a final-mux
pair at 0.401 V (ab578c9). The other four crossings were last run at 1c2ad08 with the three-tap
data path, where they met the rule, and were not rerun. The ecl_front block deck (0.416 V at
typical) was not rerun either and stands on the pending list. Every bench of the CI run of
9381f2c meets the device rule for its signal-carrying npn13G2. The disabled post2 predriver pairs
on the switched-off post2 muxes read up to 0.418 V Vbc in the lane, carrying only their 0.5 uA
keepers and no signal.

The eyes below are the far-end differential records of the typical and slow lanes at b0fbb52,
with the extracted final stage, 127 compared symbols at the recovered phase.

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
