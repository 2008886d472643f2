[IBIS Ver]      5.1
[File Name]     ami_buffer.ibs
[File Rev]      1.0
[Source]        Typed test case of the AMI lane reader: a 21 mA current-mode
                driver behind 40 ohm (typ), 60 ohm (min) and 27 ohm (max) to VCC.
[Notes]         Tables are straight lines, so every slope is the resistance.
|
[Component]     ami_buffer
[Manufacturer]  test case
[Package]
| variable      typ      min      max
R_pkg           0.8      0.8      0.8
L_pkg           0.53nH   0.53nH   0.53nH
C_pkg           150fF    150fF    150fF
|
[Pin]  signal_name  model_name   R_pin  L_pin   C_pin
pad_p  pad_p        ami_buffer   0.8    0.53nH  150fF
pad_n  pad_n        ami_buffer   0.9    0.60nH  160fF
vcc    vcc          POWER
vss    vss          GND
|
[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max
pad_p       pad_n    0.1V   0ns         NA          NA
|
[Model Selector] ami_buffer
pamdrv13_tx       typical, slow and fast columns
pamdrv13_tx_cold  cold corner
|
[Model]         pamdrv13_tx
Model_type      Output
C_comp          0.25pF   0.20pF   0.30pF
|
[Voltage Range] 2.5      2.375    2.625
[Temperature Range] 25   125      -40
|
[Pulldown]
| voltage  I(typ)      I(min)      I(max)
-2.5       -0.104      -0.06225    -0.165815
 0.0       -0.0415     -0.020583   -0.073222
 2.5        0.021       0.0210833   0.0193704
 5.0        0.0835      0.06275     0.111963
|
[Pullup]
| voltage  I(typ)      I(min)      I(max)
-2.5        0.0625      0.041667    0.092593
 0.0        0.0         0.0         0.0
 2.5       -0.0625     -0.041667   -0.092593
 5.0       -0.125      -0.083333   -0.185185
|
[Ramp]
dV/dt_r         0.28/12p   0.31/15p   0.25/10p
dV/dt_f         0.28/12p   0.31/15p   0.25/10p
R_load = 50
|
[Rising Waveform]
R_fixture = 50
V_fixture = 2.5
V_fixture_min = 2.375
V_fixture_max = 2.625
| time     V(typ)    V(min)    V(max)
0.0        2.03333   1.85682   2.20422
20ps       2.03333   1.85682   2.20422
40ps       2.5       2.375     2.625
200ps      2.5       2.375     2.625
|
[Falling Waveform]
R_fixture = 50
V_fixture = 2.5
V_fixture_min = 2.375
V_fixture_max = 2.625
| time     V(typ)    V(min)    V(max)
0.0        2.5       2.375     2.625
20ps       2.5       2.375     2.625
40ps       2.03333   1.85682   2.20422
200ps      2.03333   1.85682   2.20422
|
| into 50 ohm to ground, which the AMI lane must not take
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time     V(typ)    V(min)    V(max)
0.0        1.0       0.9       1.1
20ps       1.0       0.9       1.1
40ps       1.4       1.3       1.5
200ps      1.4       1.3       1.5
|
[Falling Waveform]
R_fixture = 50
V_fixture = 0.0
| time     V(typ)    V(min)    V(max)
0.0        1.4       1.3       1.5
20ps       1.4       1.3       1.5
40ps       1.0       0.9       1.1
200ps      1.0       0.9       1.1
|
[Algorithmic Model]
Executable Linux_gcc_x86_64 pamdrv13_tx.so pamdrv13_tx.ami
[End Algorithmic Model]
|
[Model]         pamdrv13_tx_cold
Model_type      Output
C_comp          0.22pF   NA       NA
|
[Voltage Range] 2.375    NA       NA
[Temperature Range] -40  NA       NA
|
[Pulldown]
| voltage  I(typ)      I(min)  I(max)
-2.5       -0.088333   NA      NA
 0.0       -0.032778   NA      NA
 2.5        0.0227778  NA      NA
 5.0        0.078333   NA      NA
|
[Pullup]
| voltage  I(typ)      I(min)  I(max)
-2.5        0.055556   NA      NA
 0.0        0.0        NA      NA
 2.5       -0.055556   NA      NA
 5.0       -0.111111   NA      NA
|
[Ramp]
dV/dt_r         0.28/12p   NA   NA
dV/dt_f         0.28/12p   NA   NA
R_load = 50
|
[Rising Waveform]
R_fixture = 50
V_fixture = 2.375
| time     V(typ)    V(min)    V(max)
0.0        1.90132   NA        NA
20ps       1.90132   NA        NA
40ps       2.375     NA        NA
200ps      2.375     NA        NA
|
[Falling Waveform]
R_fixture = 50
V_fixture = 2.375
| time     V(typ)    V(min)    V(max)
0.0        2.375     NA        NA
20ps       2.375     NA        NA
40ps       1.90132   NA        NA
200ps      1.90132   NA        NA
|
[Algorithmic Model]
Executable Linux_gcc_x86_64 pamdrv13_tx.so pamdrv13_tx.ami
[End Algorithmic Model]
|
[End]
