.. ============================================================================
.. datasheet.rst  pamdrv13 transmitter slice datasheet
.. ============================================================================

pamdrv13 datasheet
==================

1. Description
--------------

pamdrv13 is a 16 GBd PAM4 (32 Gb/s) transmitter slice in IHP SG13G2, delivered as SPICE-level IP
with its SystemVerilog logic, a real-number model and an IBIS-AMI model of the driver. A gearbox takes 256-bit words at 125 MHz, a
CMOS 8:1 tree serialises them onto sixteen eighth-rate lines, and an npn13G2 ECL tree carries them
to half rate and splits them into pre, main, post and post2 tap streams. Sixteen identical HBT
current-mode slices drive the line. A static switch matrix assigns each slice to one tap with its
sign, so the slice is a segmented four-tap FFE whose weights are counts of slices out of 16. A
driver replica and a StrongARM comparator trim the LSB current of every slice, which keeps the four
levels evenly spaced over process, supply and temperature.

The eight final muxes and their 8 GHz clock buffer are drawn and extracted (section 12), and the
logic is placed and routed by the kit's stock OpenROAD flow (section 14). Every other block is
schematic, with kit devices, junction areas and estimated wire loads. Each figure names the run
that made it and says whether it comes from the extracted layout, the schematic or the model.

The main features are listed below.

====================  ========================================================================
Feature               Value
====================  ========================================================================
Line rate             16 GBd PAM4, 32 Gb/s, Gray coded
Process               IHP SG13G2: npn13G2, sg13_lv and sg13_hv devices, rsil, rppd, cap_cmim
Supplies              VCC 2.5 V and VDD 1.2 V, each ±5 %
Junction temperature  -40 to 125 °C
Data input            256 bits at 125 MHz, geared to 16 lines at 2 Gb/s
Equaliser             four-tap FFE of 16 slices, map (-1, 11, -4, 0) for the project's channel
Output                CML, 40 ohm a side back-termination at typical, 0.53 nH coil to each pad
Far end               DC-coupled, 50 ohm a side to the slice's own VCC (section 5.4)
ESD protection        four diodes to VCC and one to VSS at each pad, RC-triggered rail clamp,
                      driver collector-to-base voltage 2.19 V at 1 kV HBM (section 18)
Level trim            6-bit LSB current DAC over ±25 %, replica loop with offset cancellation
Energy                18.61 pJ/bit at typical (sign-off run, lane with extracted final stage)
Logic                 125 MHz, bring-up sequencer with time-outs, PRBS7 generator and checker
Views                 SPICE netlists, SystemVerilog RTL and real-number model, layout script
                      of the final stage, OpenROAD flow of the logic, IBIS 5.1 file and
                      IBIS-AMI model of the driver
====================  ========================================================================

2. Block diagram
----------------

The diagram below shows one lane. Data runs along the top row from left to right and along the
middle row from right to left. The level-trim loop and the logic are in the bottom row.

::

  data[255:0]  +----------+ 128 b    +------------+ line0-15 +---------+  +---------+  +---------+
  125 MHz ---->| gearbox  |--------->| CMOS 8:1   |--------->| level   |->| ECL 2:1 |->| ECL 2:1 |
               | (RTL)    | 250 MHz  | branch x16 | 2 Gb/s   | shifter |  | ck2, x8 |  | ck4, x4 |
               +----------+          +------------+          | x16     |  +---------+  +----+----+
                                                             +---------+    E, O x MSB, LSB |
                                                                            8 Gb/s          v
  +-------+  +------+  +-----------+  +---------------+ 8 x    +---------------+ 16 x  +-----------+
  | pad   |<-| coil |<-| driver    |<-| predriver x32 |<-------| final stage   |<------| tap latch |
  | and   |  | x2   |  | slice x16 |  | switch matrix | 16 GBd | final 2:1 x8, | 8 Gb/s| chains x2 |
  | ESD   |  +------+  +-----^-----+  +-------^-------+        | ckbuf8        |       | ck8       |
  +---+---+                  | LSB tails      | enables        +---------------+       +-----------+
      |                      |                | (static_ls)
      v pad_p, pad_n   +-----+-----+          |
    channel,           | trim DAC  |<---------+-----------------------------------+
    far end            +-----+-----+  code[5:0], sel[127:0], mux_on[3:0]          |
                             | LSB line                                           |
                       +-----v------+ inp, inn +-----------+  q   +---------------+------------+
                       | replica    |--------->| StrongARM |----->| lane_logic: registers,     |
                       | and ladder |          |           |<-----| sequencer, trim loop, PRBS |
                       +-----^------+          +-----------+ clk  +---+------------------------+
                             |                                        |
                             +------------------ swap ----------------+

The gearbox, registers, sequencer, trim loop and PRBS generator and checker are the RTL top level
``lane_logic``, which the OpenROAD flow places and routes (section 14). The predrivers form the switch matrix. Each has eight input pairs (four taps, two
signs), and one enable turns on the pair that the register setting selects. Nothing switches in
series with a 16 GBd net. Each block is one subcircuit under ``cells/``, named as in the table
below.

===============  ================  =======================================================
Block            Cell              Function
===============  ================  =======================================================
CMOS 8:1 branch  ``cmos_branch``   seven retimed ``cmos_mux2`` stages at 250 MHz to 1 GHz
Level shifter    ``lvl_shift``     VDD line into 0.3 V ECL, npn13G2 cascodes
ECL 2:1          ``ecl_mux2``      three ``ecl_latch`` and a selector, at 2 and 4 GHz
Tap latch chain  ``tap_chain``     pre, main, post and post2 streams of one bit, 1 UI apart
Final stage      ``final_stage``   eight final 2:1 muxes with tap enables and their 8 GHz
                                   ``ckbuf``, drawn
Clock buffer     ``ckbuf``         bench clock to a Vbe-tracking clock level
Predriver        ``predriver``     eight pairs, one tail on, 0.15 V swing
Driver slice     ``driver_slice``  MSB pair 0.88 mA, LSB pair 0.44 mA, 640 ohm rsil a side
Trim DAC         ``trim_dac``      sg13_hv, LSB tails of 16 slices and the replica
Replica          ``replica``       one slice with a 16-times load and an rppd ladder
Comparator       ``strongarm``     sg13_hv StrongARM latch, output on VDD
Register level   ``static_ls``     sg13_hv level shifter from VDD to VCC
Output coil      ``out_coil``      project's model of the TopMetal2 coil
Pad              ``pad_esd``       four diodevdd_2kv and one diodevss_2kv, 150 fF a side
Rail clamp       ``rail_clamp``    RC-triggered sg13_hv clamp from VCC to VSS
Bias             ``bias``          tail bias line and ready flag from the reference
===============  ================  =======================================================

2.1 Data path and symbol order
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A symbol is the Gray pair (g1, g0), mapped to binary weights MSB = g1 and LSB = g1 xor g0. The
level is 2 MSB + LSB with each bit taken as +1 or -1, which gives the Gray order 00, 01, 11, 10
from the lowest level up. Symbol k of the stream is carried by line k mod 8 of its bit (MSB lines 0
to 7, LSB lines 8 to 15). The first ECL stage merges lines j and j + 4, the second merges streams m
and m + 2 into the even (E) and odd (O) streams, and the final muxes send E while ck8 is high.

The tap chain of each bit captures E and O on the rising edge of ck8 and holds O one more half
period, so the pre stream leaves the chain in symbol order. Each further latch pair delays the
stream by exactly 1 UI with E and O exchanged, which puts main 1 UI after pre, post 2 UI and post2
3 UI after pre. The latches are listed below, H open while ck8 is high and L while it is low.

=========  =====  =========
Output     Latch  Input
=========  =====  =========
pre E      L      E
O capture  L      O
pre O      H      O capture
main E     L      pre O
main O     H      pre E
post E     L      main O
post O     H      main E
post2 E    L      post O
post2 O    H      post E
=========  =====  =========

3. Pins
-------

3.1 Lane top level
^^^^^^^^^^^^^^^^^^

The lane top level ``lane_top`` (``benches/lane_top.sp``, generated by
``scripts/make_lane_top.py``) holds the data path from the level shifters to the pads with the trim
DAC, the bias, the on-die decap and the rail clamp. Its ports are listed below.

=======================  ========================  ==============================================
Port                     Level                     Function
=======================  ========================  ==============================================
``line0`` to ``line15``  0 to VDD, 2 Gb/s          eighth-rate data from the CMOS branches, MSB
                                                   on 0 to 7
``ck2_p/n``              0.6 Vppd at VCC - 0.95 V  2 GHz clock of the first ECL stage
``ck4_p/n``              0.6 Vppd at VCC - 0.95 V  4 GHz clock of the second ECL stage
``ck8_p/n``              0.6 Vppd at VCC - 1.1 V   8 GHz clock of the tap latches and final stage
``sel0`` to ``sel127``   0 to VDD, static          tap map, eight one-hot enables a slice (pre +,
                                                   pre -, main +, main -, post +, post -,
                                                   post2 +, post2 -)
``mux_on0`` to           0 to VDD, static          final-mux enables, one a tap (pre, main, post,
``mux_on3``                                        post2)
``code0`` to ``code5``   0 to VDD, static          LSB trim code, 32 is mid-scale
``iref``                 100 uA in                 bias reference
``pad_p``, ``pad_n``     CML to VTT                driver outputs
``vcc``                  2.5 V                     ECL, driver, DAC and register level supply
``vdd``                  1.2 V                     level shifter and register level supply
``vss``                  0 V                       ground
=======================  ========================  ==============================================

In ngspice 45 a ``lane_top`` instance line turns each node that has the name of a ``.param`` (for
example ``vcc`` or ``vdd``) into a separate node without a message, so the supply ports must be
connected to nodes of other names, as the lane bench does with ``vcc_die``, ``vdd_die`` and
``vss_die``.

Every register bit reaches its VCC block through ``static_ls``, because a VDD-level enable would
leave an sg13_hv switch at VCC partly on. The replica and comparator (section 8) are cells of their
own beside the lane top level. Each block group takes VCC through its own 1 mOhm measurement shunt
(section 11.1). The bias cell's ready output is loaded inside the lane top level with one logic
input and its wire, since the logic that reads it sits outside.

3.2 Logic
^^^^^^^^^

The logic is synthesisable SystemVerilog with the top level ``lane_logic``. It runs at 125 MHz
(``clk125``), and only the output side of the gearbox runs at 250 MHz (``clk250``). Its ports are
listed below.

================================  =====  ======  =======================================
Port                              Width  Clock   Function
================================  =====  ======  =======================================
``clk125``, ``clk250``            1              logic clock and gearbox output clock,
                                                 rising edges aligned
``reset_n``                       1      async   reset, asserted low, released through
                                                 two flops in each clock domain
``data``                          256    clk125  128 Gray symbols, symbol k at bits
                                                 2k + 1 (g1) and 2k (g0), symbol 0 first
``lines``                         128    clk250  to the CMOS branches, bit 8j + i is bit
                                                 i of line j
``address``, ``write_data``       8, 16  clk125  register port
``write_enable``, ``read_data``   1, 16  clk125  register port
``bias_ready``                    1      async   bias settled, read through two flops
``comparator_q``                  1      async   StrongARM decision, high when inp is
                                                 above inn
``comparator_clock``              1      clk125  StrongARM clock
``comparator_swap``               1      clk125  comparator input exchange
``replica_msb``, ``replica_lsb``  1, 1   static  replica data, held at 1 and 0
``trim``                          6      clk125  trim DAC code (``code0`` to ``code5``)
``sel``                           128    clk125  predriver enables, ``sel[8s + k]`` for
                                                 slice s
``mux_on``                        4      clk125  final-mux enables, bit t for tap t
                                                 (0 pre, 1 main, 2 post, 3 post2)
================================  =====  ======  =======================================

Each symbol is mapped to binary weights before the gearbox. The gearbox sends symbols 0 to 63 of
each 256-bit word in its first 250 MHz word and symbols 64 to 127 in the second. In each 128-bit
word, bit 8j + i is bit i in time order of line j, which is d_i of CMOS branch j. Line j < 8
carries the MSB of symbol j + 8i of that word and line 8 + j carries its LSB.

The two clocks come from one source, and clk250 rises at every edge of clk125. The gearbox
registers each input word on clk125 together with a toggle bit. Its clk250 registers read the word
only at the clk250 edge that coincides with the falling edge of clk125, which gives 4 ns of setup
and 4 ns of hold, and send the stored second half at the following edge. The toggle is read at both
clk250 edges, so at the coincident edge it is a zero-cycle hold path from clk125 to clk250, which
the clock tree must meet and the flow times (section 14). The gearbox's aligned flag is a static level and
returns to clk125 through two flops.

A word sampled from ``data`` on a clk125 edge leaves in its first half 12 ns later and in its
second half 16 ns later. The PRBS reaches the lines from the start of its sequence, and its first
symbol leaves 28 ns (seven clk250 periods) after the clk125 edge on which the sequencer enters its
PRBS self-check. The generator is the PRBS7 of the lane benches (x^7 + x^6 + 1, seed 0x7F, bit
pairs with g1 first), so its 16 line streams equal the lane's line sources bit for bit. The checker
reads the selected symbol words at the gearbox input. It takes its state from the first word and
then runs on its own, so one wrong symbol is counted once.

3.3 Bias cell
^^^^^^^^^^^^^

The bias cell (``cells/bias.sp``) sets the tail bias line from the reference current and tells the
logic when the line is set (section 6.11). Its ports are listed below.

=========  ======  ================================================================
Port       Domain  Function
=========  ======  ================================================================
``iref``   VCC     reference current in, 100 uA
``nbias``  VCC     tail bias gate line, about 40 pF of tail gates
``ready``  VDD     high when the line is set from a reference above the threshold,
                   to ``bias_ready`` of the logic
``vcc``            supply of the reference, line driver and detector
``vdd``            supply of the ready output stage
``vss``            ground
=========  ======  ================================================================

A deck without a VDD net ties ``vdd`` to its ground. The ready path is then unpowered, every
sg13_lv terminal sits at 0 V and the detector draws only its VCC current.

4. Registers
------------

4.1 Register map
^^^^^^^^^^^^^^^^

The register port is sampled on the rising edge of clk125. A write takes ``address`` and
``write_data`` while ``write_enable`` is high, and ``read_data`` shows the register at ``address``
one clock later. Registers are 16 bits wide, and unused bits and addresses read 0. Status bits are
sticky and cleared only by reset. The registers are listed below.

============  ===========  ===================  ==========  ======  ===============================
Address       Name         Bits                 Reset       Access  Function
============  ===========  ===================  ==========  ======  ===============================
0x00          control      [0] mission_prbs,    0           RW,     [0] sends the PRBS in mission
                           [1] insert_error                 [1] W   instead of ``data``. Writing 1
                                                                    to [1] inverts g0 of symbol 0
                                                                    in the next PRBS word, and [1]
                                                                    reads 0.
0x01          status       [9:0]                0           R       sticky status bits (4.2)
0x02          state        [2:0]                0           R       sequencer state (4.2)
0x03          trim_code    [5:0]                32          RW      trim DAC code outside the trim
                                                                    step, written by the sequencer
                                                                    after a successful trim
0x04          flip_codes   [5:0], [6],          0           R       normal flip code and its found
                           [13:8], [14]                             flag, swapped flip code and its
                                                                    found flag
0x05          settle       [7:0]                32          RW      clk125 cycles of settling
                                                                    before each compare and of
                                                                    the tap load
0x06          prbs_words   [15:0]               64          RW      256-bit words compared in the
                                                                    PRBS self-check
0x07          prbs_errors  [15:0]               0           R       symbols in error, saturating
0x08 to 0x0C  timeout      [15:0]               256, 4096,  RW      time-out of each step in clk125
                                                8192, 256,          cycles (reset, bias wait,
                                                1024                trim, tap load, PRBS check)
0x10 to 0x14  cycles       [15:0]               0           R       clk125 cycles each step used,
                                                                    written when it ends or times
                                                                    out
0x20 + s      tap          [2:1] tap, [0] sign  0b010       RW      slice s (0 to 15): tap 0 pre,
                                                                    1 main, 2 post, 3 post2,
                                                                    sign 1 for minus
============  ===========  ===================  ==========  ======  ===============================

The 3-bit code of slice s is the index k of the predriver enable that it turns on, ``sel[8s + k]``
with k = 2 tap + sign. Every code is valid. The codes are listed below.

====  =====  =====  =================
Code  Tap    Sign   Enable
====  =====  =====  =================
0     pre    plus   ``sel[8s]``
1     pre    minus  ``sel[8s + 1]``
2     main   plus   ``sel[8s + 2]``
3     main   minus  ``sel[8s + 3]``
4     post   plus   ``sel[8s + 4]``
5     post   minus  ``sel[8s + 5]``
6     post2  plus   ``sel[8s + 6]``
7     post2  minus  ``sel[8s + 7]``
====  =====  =====  =================

Bit t of ``mux_on`` is high while at least one slice holds a code of tap t (code bits [2:1] equal
to t). It turns on both final muxes of that tap, MSB and LSB, through a static level shifter each,
so a tap that no slice uses has its final muxes switched off. The predriver enables and ``mux_on``
are held low until the tap load step and again in the failed state. Both are registered, so they
turn on in the second cycle of the tap load, and a tap register written in mission takes effect
one clock after the write. The ``trim`` outputs carry the search code during the trim step and the
trim_code register otherwise.

4.2 Bring-up sequencer
^^^^^^^^^^^^^^^^^^^^^^

After reset the sequencer runs its steps in order, each against its own time-out. A step's count
starts at 0 on entry and rises by one every clk125 cycle, and the step fails in the cycle in which
its count reaches its time-out, even if its condition is met in that cycle. A step that needs N
cycles therefore passes with a time-out of N + 1 and fails with N. The states are listed below.

====  ===============  =========================================================  ==========
Code  State            Ends when                                                  Time-out
====  ===============  =========================================================  ==========
0     reset            the gearbox has aligned to clk125                          0x08, 256
1     bias wait        ``bias_ready`` is high                                     0x09, 4096
2     trim             the trim loop has found both flip codes and the trim code  0x0A, 8192
                       lies between 1 and 62
3     tap load         ``settle`` cycles have passed, with the enables on from    0x0B, 256
                       the second cycle
4     PRBS self-check  the checker has compared ``prbs_words`` words without      0x0C, 1024
                       error
5     mission          never, ``lines`` carry ``data`` or the PRBS
7     failed           reset only
====  ===============  =========================================================  ==========

Each way of failing sets the failed bit and its own status bit. The status bits are listed below.

======  ==========  ==========================================================================
Bit     Name        Set when
======  ==========  ==========================================================================
0       mission     the sequencer enters mission
1       failed      the sequencer enters the failed state
2       trim_range  a flip point is not on the DAC, because a search reached code 63 or code 0
                    without a flip
3       trim_end    the trim code is 0 or 63
4       prbs_error  the checker finds a symbol in error, which fails the self-check and in
                    mission is only counted
5 to 9  timeout     reset, bias wait, trim, tap load or PRBS self-check ran into its time-out
======  ==========  ==========================================================================

``bias_ready`` comes from the bias cell's ready output (section 6.11). A reference that never sets
it, because it is absent or under the threshold, ends the bring-up in the failed state with status
bits 1 and 6 once the bias wait's time-out of 4096 cycles (32.8 us) has run, before the trim step
drives the DAC or the comparator.

4.3 Trim loop
^^^^^^^^^^^^^

The trim loop holds the replica at its static code, MSB current on ``out_p`` and LSB current on
``out_n``, so that the comparator sees the ladder midpoint against the LSB output. In the normal
pass the LSB output is on ``inp``, and in the swapped pass the inputs are exchanged. Each pass
starts at code 32 and steps one code at a time toward the flip. Every compare waits ``settle``
cycles, holds ``comparator_clock`` high for four cycles and reads the decision through two flops,
which takes ``settle`` + 5 cycles (37 at reset). The flip code of a pass is the lowest code judged
to carry too much LSB current, and the trim code is the mean of the two flip codes rounded down,
which lies up to one code above the offset-free balance (section 8.3). The comparator offset cancels
only while both flip codes lie on the DAC. A whole trim takes at most 66 compares, 2443 cycles at
reset, inside the trim time-out of 8192.

5. Operating conditions
-----------------------

The slice is specified at the four corners below, which are those of the locked limits. The
supplies reach the die through the bench package, 0.8 nH and 0.8 ohm on each supply and 0.2 nH and
0.2 ohm on ground, with about 270 pF of cap_cmim decap on VCC and 68 pF on VDD, each damped by
rppd. Headroom is set at the cold corner against the die supply.

=======  ===  =========  ======  =======  ======
Corner   MOS  R, C, HBT  VDD     VCC      Tj
=======  ===  =========  ======  =======  ======
typical  tt   typ        1.20 V  2.500 V  25 °C
slow     ss   wcs        1.14 V  2.375 V  125 °C
cold     ss   wcs        1.14 V  2.375 V  -40 °C
fast     ff   bcs        1.26 V  2.625 V  -40 °C
=======  ===  =========  ======  =======  ======

The far end is 50 ohm a side to VTT, which is the corner's VCC, behind the project's channel of
8.20 dB insertion loss at 8 GHz (model bench, sign-off run) and 150 fF of pad and ESD a side. Two
further conditions of use are listed below.

================  ============================================================================
Condition         Requirement
================  ============================================================================
Far-end coupling  DC-coupled, 50 ohm a side to the slice's own VCC (section 5.4)
VCC start         from 0 V to its operating value in no less than 20 us, at most 0.13 V/us
                  (section 18.3)
================  ============================================================================

5.1 Clock inputs
^^^^^^^^^^^^^^^^

Every clock comes from the bench through 50 ohm a side, with fixed phases at every corner. Phases
are given on the time base where ck1g rises at n x 1 ns, as the first rising crossing of the clock
at the bench source. The clocks of the ECL tree are listed below.

=====  ======  ===============  =======  ====================================
Clock  Period  Rising crossing  20-80 %  Form
=====  ======  ===============  =======  ====================================
ck1g   1 ns    0 ps             60 ps    single-ended, 0 to VDD
ck2    500 ps  100 ps           40 ps    differential, 0.6 Vppd, VCC - 0.95 V
ck4    250 ps  245 ps           25 ps    differential, 0.6 Vppd, VCC - 0.95 V
ck8    125 ps  70 ps            15 ps    differential, 0.6 Vppd, VCC - 1.1 V
=====  ======  ===============  =======  ====================================

The ck2 phase puts the capture of the first ECL latch between 0.1 and 0.6 ns of delay from the ck1g
edge to the latch input, which holds the branch and level shifter at every corner. The ck4 and ck8
phases keep the margins that the block bench ``benches/ecl_front.sp`` and an earlier deck of the
tap chains and final muxes measured, shifted with the ck2 phase, and the lane now measures those
crossings itself (section 6.10). The bench clock common modes are referred to the board VCC,
so on the die they sit about 0.17 V nearer VCC.

5.2 Clock levels
^^^^^^^^^^^^^^^^

Each clock buffer (``ckbuf``) drives the lower, clock pairs of its gates. A clock pair's collector
sits one Vbe under the data level of the pair above it, so its base-collector voltage is that Vbe
less the depth of the clock high level under VCC. The buffer's tail current is therefore the Vbe of
a replica npn13G2 over rppd, and its shared load resistor drops a set share of that Vbe. The high
level follows Vbe over temperature and HBT process, and rppd spread cancels out of both the level
and the swing. The reference draws about 0.34 mA a buffer.

The share is set for each buffer between two limits, which both bind at -40 °C and at fast. The
served clock pairs must stay at most 0.4 V forward base to collector, which needs a deep level, and
so must the buffer's own input pair, whose base sits at the bench clock's high level, which needs a
shallow one. The ck8 common mode is VCC - 1.1 V because the final-mux buffer needs the deepest
level. The buffers are set as below, with level and swing at typical.

=======  =====  ==================================  =====  ================  ======
Buffer   Clock  Serves                              Tail   High level under  Swing
                                                           VCC
=======  =====  ==================================  =====  ================  ======
``c2``   ck2    first ECL stage, 32 clock pairs     4 mA   0.60 V            0.22 V
``c4``   ck4    second ECL stage, 16 clock pairs    4 mA   0.60 V            0.22 V
``c8t``  ck8    tap latches, 18 clock pairs         6 mA   0.65 V            0.26 V
``c8f``  ck8    final muxes, 8 clock pairs Nx = 10  10 mA  0.72 V            0.24 V
=======  =====  ==================================  =====  ================  ======

The final mux runs its selector at 9 mA into 26 ohm loads, with data and clock pairs of Nx = 10 at
0.9 mA an emitter, and shifts its input buffers 0.11 V under VCC with a 0.15 V swing, so its clock
pairs sit about 0.3 V forward at -40 °C while their tail keeps over 0.3 V of Vds. Each deselected
selector pair carries a 0.3 mA keep-alive. The output edge at 125 °C is set by the load resistance
against about 500 fF a side (32 predriver bases and the bus), not by the clock, so the selector
current was cut from the six-mux stage's 12 mA at the same loads, and its swing fell from 0.31 to
0.23 V.

A mux whose tap carries no slice is switched off by its enable (``on_pre`` to ``on_post2``, one for
the MSB and LSB mux of a tap, from the logic's ``mux_on`` through ``static_ls``, high at VCC = on).
The enable acts on the tail gates, so no device is in series with a tail. Each mux has its own gate
line for its selector tail, its two input-buffer tails and both keep-alives. A pass nMOS (10 um by
0.5 um, gate on the enable) joins it to the block's ``tail_bias`` and carries no DC current, and a
small nMOS driven by an inverter in the VCC domain grounds it when the enable is low. The pass
device is wide because its source sits about 1 V above the substrate, which leaves it only 0.3 V of
overdrive. An off mux draws 39 pA at typical and 6.2 nA at slow from VCC (schematic, operating
point), and both its outputs rise to VCC. Switching the post2 tap off takes 24.4 mA off the block at
typical (21.4 to 27.1 mA over the corners; rail check of ``signoff run signoff/final_stage.toml``,
extracted).

When a tap turns on, its two gate lines take their charge from ``tail_bias``, which dips 92 mV at
slow and 84 mV at cold and pulls the other muxes' current down by up to 33 and 48 %. The new gate
lines reach half their level within about 4 ns of the enable and follow ``tail_bias`` within 10 mV
after 12 to 17 ns. Every mux is within 1 % of its final current 46 ns (slow) and 35 ns (cold) after
the enable, and within 0.1 % after 70 and 52 ns, which is set by the bias copy recharging the shared
line (schematic transient, enable through 50 kohm, clocks held). The enable is a static setting,
loaded with the tap map, and the tap load settles for 256 ns before the PRBS self-check. A tap map
written in mission therefore disturbs the other taps for about 50 ns. From a cold start the muxes
reach 96.4 % (cold) and 93.5 % (slow) of their current within the 40 ns power-up of the lane
testbench (98.9 % at cold without the enable). With the enables high the mux's current, edges and
stress are those of the mux without enable (107.08 against 107.14 mA for the block at typical,
extracted).

5.3 Gearbox crossing
^^^^^^^^^^^^^^^^^^^^

The gearbox launches ``lines`` on clk250, and each CMOS branch takes its d inputs into the
master-slave latches of its 250 MHz stage on the rising edge of ck250m. Both clocks come from the
bench with fixed phases. The clocks of the CMOS tree and of the logic are listed below on the time
base of section 5.1, as the mid-supply rising crossing at the bench source. Each is single-ended,
0 to VDD.

======  ======  ===============  =======  ==========================================
Clock   Period  Rising crossing  20-80 %  Drives
======  ======  ===============  =======  ==========================================
ck500m  2 ns    500 ps           60 ps    CMOS branch, 500 MHz stage
ck250m  4 ns    1,500 ps         60 ps    CMOS branch, 250 MHz stage
clk250  4 ns    2,500 ps         100 ps   gearbox output registers
clk125  8 ns    2,500 ps         100 ps   logic, rising with every other clk250 edge
======  ======  ===============  =======  ==========================================

ck250m rises 3.0 ns after clk250. The gearbox's delay from the clk250 pin to a line, estimated from
the kit's Liberty with a clock tree of three to four buffer levels, a port buffer and the 5 %
derate, is about 0.4 ns at fast and 1.4 ns at slow. At this phase that delay lies between the setup
check on the following ck250m edge and the hold check on the edge before, with 1.3 ns or more of
slack each way. The branch bench changes its data 1.0 ns after clk250 (3.5 ns + n x 4 ns), inside
that range.

The branch bench measures the capture window of the d inputs at every corner (section 6.7). Over
the four corners the data must be stable from 76.4 ps (slow and cold) to 17.5 ps (fast) ahead of
the ck250m edge at the bench source. The flow times ``lines`` against a virtual clock ck250m with
the output delays of ``flow/gearbox_crossing.tcl``, 0.18 ns for ``-max`` and -0.09 ns for ``-min``,
which are the worst setup and hold over the corners, each with a guard band of 100 ps. The band
also holds data edges of up to 300 ps 20-80 % at the d pins, which move the window to 147.0 ps of
setup and -96.0 ps of hold at slow and to 88.1 ps and -45.0 ps at fast (window search alone with
300 ps data edges, schematic, outside sign-off). The SDC therefore limits the transition of
``lines`` to 0.3 ns.

The rows ``gearbox_setup_cover`` and ``gearbox_hold_cover`` of the project's configuration hold
the two output delays to the window that the branch bench measures at every corner, so a circuit
change that widens the window fails the sign-off.

5.4 Output coupling
^^^^^^^^^^^^^^^^^^^

The output must be DC-coupled, 50 ohm a side to the slice's own VCC. The IBIS file's [Notes] state
the same, and its tables hold for that far end only. With an AC-coupled far end the back-termination
carries all the DC current, so the pad's common mode falls and the driver pairs go forward base to
collector.

``make lane-ac`` runs the lane at slow with the far end AC-coupled (``--ac-coupled``). Each side
passes through a 100 nF board capacitor to 50 ohm at 0.8 V, with the receiver's ESD to a 1.2 V
rail. The capacitors are pre-charged to their DC value, which a power-up with the far end open
gives, so no start-up transient runs, and the model and AMI steps are left out. The record is
printed, not held by a row. It is given below beside the DC-coupled lane at slow (``signoff sim``
of the lane at commit fce7ea9 for the AC-coupled case and 5c724cf for the DC-coupled one, extracted
final stage, every other block schematic).

=================================  ================  =======================
Figure                             DC-coupled        AC-coupled
=================================  ================  =======================
Symbol errors, of compared         0 of 127          0 of 127
Eye heights (mV)                   90.8, 85.6, 86.8  89.6, 87.1, 88.4
Eye widths (UI)                    0.46, 0.46, 0.44  0.45, 0.47, 0.45
Pad common mode (V)                2.013             1.596
Energy (pJ/bit)                    16.40             16.34
Worst Vbc (V)                      0.382             0.656, ``xslice12.xq4``
Smallest Vce while conducting (V)  0.419             0.122, ``xslice12.xq3``
=================================  ================  =======================

The eye stays open because the driver pairs still steer their tails, but they sit 0.656 V forward
base to collector and saturate at 0.122 V, outside the device rule of section 6.6. AC coupling is
therefore not supported.

6. Electrical characteristics
-----------------------------

Every figure in this section comes from the sign-off run, one whole ``.ci/run`` on a clean clone
with an empty HOME (``make test``) of commit 0b345f5. It runs ``signoff run
signoff/final_stage.toml`` and ``signoff run signoff/lane.toml`` at the four corners of section 5,
and both last lines were ``SIGNOFF PASS``. The ``lane``, ``deemphasis``, ``supply`` and ``model``
benches simulate the extracted final stage with every other block schematic. The ``branch``,
``return_loss`` and ``rlm`` benches hold no final stage and are schematic throughout. Model figures
are marked as such. The circuit figures are equal to those of the previous sign-off run, before
the flow, the capture window and the AMI model were added; only the CPU times differ. The tables of
sections 6.1 to 6.9 are from that sign-off run of commit 0b345f5, made before the rail clamp, the
new pad diodes, the 175 ohm predriver loads, the bias ready output, the final stage's straps and
bias copy and the lane's supply shunts were added, and the next sign-off run will replace them.
Sections 6.10 and 6.11 give the figures of the new measurements from the runs they name.

6.1 Lane
^^^^^^^^

The lane bench sends 140 Gray-coded PRBS7 symbols (280 bits) from the eighth-rate lines through the
transistor slice, the package network, the coils, the pads and the channel, and decodes 127 of them
at the far end. It proves no low error rate. The line sources carry the CMOS branch's output
resistance, edges and delay, which the bench measures at its corner from a 32-bit branch run of its
own. The decoder recovers its own sampling phase from the far-end differential waveform, as a
retimer's CDR would, and gives the height and width of each of the three eyes.

The lane starts from the operating point of a 40 ns power-up in 100 ps steps with static clocks,
which stands for the sequencer's bias wait (section 8.2), with the rail clamp's trigger started at
VCC (section 18.4). It runs its clocks for 2 ns before the first symbol and takes steps of at most
5 ps. Against 2 ps steps at typical the eye heights read 1
to 4 mV higher and the eye widths 0.02 to 0.03 UI narrower. The tap map is the committed register
setting (-1, 11, -4) at every corner. The bench makes the trim code as the product does. It fits
the replica, trim DAC and comparator at its corner (``scripts/trim_fit.py``) and runs the RTL
sequencer and trim loop around them in Icarus (``tb/trim_run.sv``). A final state other than
mission fails the bench.

The bench then fits the real-number model at its corner with the DAC at that code and runs the
model's 140-symbol record at the same map. The model's eyes come from the same record, the same 127
symbols, the same far-end node and the same decoder, with no noise. The model error is the largest
of the three relative errors of the model's inner eye heights against the transistors'. Beside it
the lane prints the model's eye-width error (``model_width_error_ui``), 0.052 UI at typical and
0.071 UI at slow (``signoff sim`` of the lane at commits fce7ea9 and 5c724cf, model against
transistors).

The record runs the 140 symbols, two slots for the decoder, the branch's measured delay, the
channel's measured delay and 14 UI for the slice's own latency, 166 UI after the settling time at
typical. The channel's delay comes from a short step run of the channel cell at the corner (313.6
ps for the project's channel), so a longer channel lengthens the record and the decoder still finds
the whole compared window. The model's record tail is 19 UI plus the bulk delays of its fitted
output network and channel. The lane prints its errors, eyes, device stress, supply currents and
crossing margins before the model and AMI steps, so a lane that a later step refuses is still
reported with its figures. ``--skip-ami`` leaves the AMI step out at a corner that
``ami/corners.h`` does not hold and is refused at the four corners it holds, so only the crossed
lanes of section 17.4 use it.

The lane's figures are given below (``signoff sim`` of the lane at commit b0fbb52, four corners, extracted final stage, every other
block schematic, model where named). Eye heights and widths are given for the lower, middle and
upper eye, and the model's eye heights are model figures. Energy counts the lane, its far-end
termination and 16 CMOS branches (section 11). The tap map is (-1, 11, -4, 0), so the post2 final
muxes are off.

==========================  ================  ================  ================  ================
Figure                      typical           slow              cold              fast
==========================  ================  ================  ================  ================
Symbol errors, of compared  0 of 127          0 of 127          0 of 127          0 of 127
Eye heights (mV)            85.5, 71.9, 80.3  96.3, 79.9, 93.5  73.7, 65.6, 68.7  70.7, 64.0, 67.6
Eye widths (UI)             0.47, 0.46, 0.45  0.44, 0.43, 0.42  0.47, 0.48, 0.45  0.48, 0.50, 0.47
Phase, latency (UI)         0.188, 19         0.438, 19         0.234, 19         0.031, 19
Energy (pJ/bit)             17.21             14.71             14.83             20.02
Lane power (mW)             542.6             463.4             467.3             631.3
Lowest die VCC (V)          2.315             2.219             2.210             2.416
Trim code, final state      32, mission       32, mission       33, mission       31, mission
Trim cycles, of time-out    149 of 8192       149 of 8192       149 of 8192       223 of 8192
Model eye heights (mV)      85.3, 75.1, 81.1  99.4, 82.2, 96.9  74.9, 68.1, 71.5  74.2, 68.9, 70.7
Model eye height error (%)  4.4               3.6               4.0               7.6
Model eye width error (UI)  0.071             0.069             0.063             0.050
AMI eye height error (%)    6.89              9.73              7.93              2.16
==========================  ================  ================  ================  ================

Every corner is free of errors, and the smallest eye at slow, 79.9 mV and 0.42 UI, is where the
specification sets its eye rows (30 mV and 0.30 UI). The energy row is set at typical. The model's
eye heights lie 3.6 to 7.6 % from the transistors', within the 20 % of the agreement row. The AMI
row is the lane bench's own AMI step with the committed IBIS file (section 16.4). The lane took
19.4, 18.9, 22.0 and 22.0 CPU minutes at typical, slow, cold and fast in these runs (four at once
beside the tail of a CI run), and 20.3, 19.4, 22.3 and 22.6 in the CI run of 9381f2c, over the
budget of 14. The CI run of 9381f2c, with the first ECL stage at 4 tail units, gave the same errors
and eyes within 1 mV, but a second-stage clock pair at 0.4065 V Vbc at cold, so the first stage
went back to 8 units (section 19).

The far-end eyes of the typical and slow lanes are shown below, 127 compared symbols at the
recovered phase.

.. image:: plots/eye_typical.png

.. image:: plots/eye_slow.png

6.2 Return loss
^^^^^^^^^^^^^^^

The ``return_loss`` bench is an ac analysis of the 16 slices at their operating point with static
data, the output coils, the pads and a 100 ohm differential port. It gives the worst of symbols 3
and 1, the R and C of one side of the driver node, and the coil's series L, R and Q at 8 GHz from
-1/Y21 of the coil alone. Its figures are given below (sign-off run, schematic with wire loads).

=================================  =======  ======  ======  ======
Figure                             typical  slow    cold    fast
=================================  =======  ======  ======  ======
Return loss, 10 MHz to 8 GHz (dB)  18.485   12.202  16.482  11.066
Driver node R a side (ohm)         40.06    60.00   36.40   27.56
Driver node C a side (fF)          220.7    252.3   226.0   206.4
Coil L at 8 GHz (nH)               0.5345   0.5385  0.5316  0.5316
Coil R at 8 GHz (ohm)              2.431    2.815   2.171   2.171
Coil Q at 8 GHz                    11.05    9.62    12.31   12.31
Coil DC current (mA)               10.29    11.67   8.98    8.94
=================================  =======  ======  ======  ======

The specification asks at least 8 dB. The bench takes under 0.05 CPU minutes a corner.

6.3 De-emphasis
^^^^^^^^^^^^^^^

The measured post-cursor de-emphasis is given below beside 20 log10(16 / (16 - 2p)) for p post
slices (``signoff sim`` of deemphasis at commit df36d5e, eight-mux final stage extracted at commit
12d8de1, every other block schematic). The bench is described in section 9.

=  ============  =======  =====  =====  =====
p  Formula (dB)  typical  slow   cold   fast
=  ============  =======  =====  =====  =====
0  0.00          0.14     -0.12  0.25   0.13
1  1.16          1.28     1.04   1.38   1.28
2  2.50          2.60     2.38   2.70   2.60
3  4.08          4.17     3.97   4.26   4.17
4  6.02          6.09     5.91   6.17   6.09
5  8.52          8.57     8.42   8.64   8.58
6  12.04         12.07    11.96  12.14  12.08
=  ============  =======  =====  =====  =====

The peak over the settled level for q post2 slices, with no post slice, is given below (same
runs).

=  ============  =======  =====  =====  =====
q  Formula (dB)  typical  slow   cold   fast
=  ============  =======  =====  =====  =====
0  0.00          0.14     -0.12  0.25   0.13
1  1.16          1.29     1.04   1.39   1.29
2  2.50          2.62     2.38   2.72   2.62
3  4.08          4.19     3.96   4.29   4.19
=  ============  =======  =====  =====  =====

The de-emphasis rises with every post slice and with every post2 slice at each corner, and reaches
11.96 to 12.14 dB at p = 6, against the specification's 6 dB or more. The project row
``deemphasis_post2_monotonic`` holds the post2 figures monotonic. At slow the first UI after an edge
lies 1.4 % under the settled level at p = 0, so the figures there sit 0.08 to 0.12 dB under the
formula.

6.4 Level mismatch
^^^^^^^^^^^^^^^^^^

RLM at the pad with the main tap only, after trim and at mid-scale code 32, is given below with the
trim figures. The code and both flip codes come from the RTL on the fitted model, RLM and the
comparator's flip point from the schematic transient (sign-off run, ``rlm`` bench, schematic). The
bench is described in section 8.3.

==============================  =======  ======  ======  ======
Figure                          typical  slow    cold    fast
==============================  =======  ======  ======  ======
RLM after trim                  0.9875   0.9853  0.9945  0.9925
RLM at code 32, untrimmed       0.9875   0.9853  0.9884  0.9826
Trim code                       32       32      33      31
Flip codes, normal and swapped  32, 32   32, 32  33, 33  31, 31
DAC step in the replica (mV)    1.086    1.492   0.991   0.771
Code margin at 3 sigma (codes)  21.15    23.83   19.20   17.12
Trim step cycles, of 8192       149      149     149     223
CPU minutes                     1.70     0.97    1.57    1.69
==============================  =======  ======  ======  ======

The specification asks 0.95 after trim. Over eight mismatch samples at typical, RLM after trim lies
between 0.9740 and 0.9932 (section 8.4). With the predriver loads of 175 ohm (section 17.2) RLM
after trim is 0.9725, 0.9535, 0.9824 and 0.9855 at typical, slow, cold and fast, and 0.9626 to
0.9938 over the eight mismatch samples.

6.5 Supply network
^^^^^^^^^^^^^^^^^^

The ``supply`` bench sends the same 140 PRBS7 symbols twice at the slow corner from the final stage
through the predrivers, the driver, the coils, the pads and the channel, once with VCC ideal at the
die and once through the package network of section 5. Its figures are given below (sign-off run,
extracted final stage, 127 symbols compared).

================================  ==============  ===============
Figure                            Ideal supplies  Package network
================================  ==============  ===============
Symbol errors, of 127             0               0
Smallest far-end eye width (UI)   0.4898          0.4813
Smallest far-end eye height (mV)  83.34           81.43
Lowest die VCC (V)                2.375           2.243
================================  ==============  ===============

The package network costs 0.0085 UI of eye width, against the specification's 0.06 UI. The bench
took 15.8 CPU minutes for both runs, within its budget of 10 a run. It draws the current of the
final stage and driver alone, so the die droops less than in the lane (2.195 V at slow, section
6.1), and the lane itself runs on the package network at every corner.

6.6 Device stress
^^^^^^^^^^^^^^^^^

Every signal-carrying npn13G2 must keep its base at most 0.4 V above its collector and its
collector-emitter voltage between 0.4 and 1.4 V, and every nMOS tail at least 50 mV of Vds over
Vdsat at cold. Every circuit bench measures this as follows (``scripts/npn_stress.py``).

* An npn13G2 whose mean collector current over the run is at least 5 uA carries signal. Its Vbc and
  its largest Vce are taken over the whole run.
* Its smallest Vce is taken only where its collector current is at least half its peak, because a
  pair that its clock pair has switched off sits on its keep-alive and carries no signal then. A
  device that saturates while it conducts still shows as Vbc over 0.4 V. The smallest Vce over the
  whole run is printed beside it.
* A tail straight under an emitter counts while it carries at least half its mean current. A tail
  under a switch counts while the switch passes its current within a tenth and its drain moves
  slower than 0.5 V/ns, which leaves out the ramps of the switch gate but still judges a tail held
  in triode with its switch on.

The lane's figures are given below (lane bench, CI run of b38244a, extracted final stage and
schematic).

===================================  =======  =====  =====  =====
Figure                               typical  slow   cold   fast
===================================  =======  =====  =====  =====
Worst Vbc (V)                        0.377    0.356  0.381  0.387
Smallest Vce while conducting (V)    0.517    0.443  0.558  0.552
Smallest Vce over the whole run (V)  0.376    0.312  0.465  0.431
Largest Vce (V)                      1.226    1.121  1.276  1.272
Smallest switched tail margin (mV)   128.2    40.1   58.7   213.1
Smallest direct tail margin (mV)     245.9    185.5  99.9   310.9
===================================  =======  =====  =====  =====

The worst Vbc is on the final-mux pair ``xfinal.xfinalprelsb_xq4`` at typical, slow and fast, and
at cold on the clock pair ``xs2lsb1.xb2.xq5`` of a ck4 slave, which the slower master output
pulls briefly while the pair still conducts. The smallest Vce while conducting is on the
final-mux pairs ``xfinalpostlsb_xq2`` (``xfinalpostmsb_xq2`` at fast) and at cold on the same
clock pair. The smallest switched tail margin is at a level-shifter source (``xls8.xm8``, at slow
``xls5.xm7``).

The lane meets the device rule at every corner. The smallest tail margin at cold is 58.7 mV, at a
level-shifter source under its switch. At slow the same sources keep 40.1 mV, where no margin is
set.

The benches whose latch-like or static sources stand in for the blocks ahead of the final stage or
of the predrivers read more stress than the lane. Their worst Vbc and smallest Vce while conducting
are given below in volts, with misses of the rule marked by an asterisk (CI run of b38244a, kind
as named).

================================  =============  ==============  =============  =============
Bench (kind)                      typical        slow            cold           fast
================================  =============  ==============  =============  =============
``deemphasis`` (extracted)        0.415*, 0.480  0.394, 0.401    0.399, 0.549   0.425*, 0.522
``model`` fit decks (extracted)   0.416*, 0.480  0.396, 0.398*   0.399, 0.537   0.424*, 0.519
``supply`` (extracted)                           0.393, 0.396*
``final_stage`` edge (extracted)  0.380, 0.374*  0.364, 0.302*   0.357, 0.465   0.394, 0.422
``rlm`` (schematic)               0.346, 0.543   0.341, 0.455    0.349, 0.598   0.356, 0.575
``return_loss`` (schematic)       0.236, 0.610   0.304, 0.465    0.161, 0.744   0.165, 0.727
``branch`` (schematic)            0.349, 0.532   0.335, 0.477    0.370, 0.563   0.352, 0.574
================================  =============  ==============  =============  =============

In ``deemphasis`` and the model's fit decks the misses are on final-mux data pairs, whose
latch-like sources hold their high level at the die VCC, by up to 25 mV of Vbc at fast and 2 mV
of Vce at slow. In ``supply`` the Vce miss is on a driver pair (``xslice12.xq3``), and in the
final stage's edge bench the smallest Vce is on the final-mux data pairs. In the lane, where the
real blocks drive these pairs, every device meets the rule. The case stands on the pending list as
``bench_device_rule``. With the predriver loads of 175 ohm the ``rlm`` bench's predriver pairs meet
it at every corner.

6.7 CMOS branch
^^^^^^^^^^^^^^^

The ``branch`` bench simulates one CMOS 8:1 branch alone, loaded by a level shifter and the first
ECL latch with its ck2 buffer. The other 30 clock pairs of that buffer stand in with their tails
and collectors. The bench compares 64 bits after the latch and prints the latch's setup and hold at
the fixed bench phase. Its figures are given below (sign-off run, schematic).

=======================================  ============  ============  ============  ============
Figure                                   typical       slow          cold          fast
=======================================  ============  ============  ============  ============
Bit errors after the first ECL latch     0 of 64       0 of 64       0 of 64       0 of 64
First ECL latch setup, hold (ps)         283.4, 175.7  160.6, 282.8  165.8, 275.5  369.0, 102.4
Line output resistance, high, low (ohm)  171.5, 124.9  233.8, 171.7  197.4, 129.6  120.2, 105.8
Line 20-80 % rise, fall (ps)             61.6, 66.1    84.7, 92.7    66.2, 72.9    47.0, 51.0
Delay, clock to line (ps)                190.6         258.8         248.9         144.4
Power (mW)                               0.531         0.476         0.470         0.599
CPU minutes                              3.12          4.29          3.71          3.34
=======================================  ============  ============  ============  ============

The same bench also measures the capture window of the branch's d inputs against ck250m (section
5.3). The branch and its level shifter run with their bench clocks and 50 ohm data sources of
100 ps edges, and every d input changes once near each ck250m edge, half of them rising. The bit
that the 250 MHz stage's slave holds 3.5 ns after the edge, while its selector passes it on, shows
whether the new bit was captured. An offset is the data's mid-supply crossing at the d pin less
that of the ck250m source, so the 50 ohm and the clock pin load are part of it. A first transient
spreads 16 offsets a direction over ±500 ps and a second places 16 more inside the bracket found.
The eight inputs are the same latch on the same clock net, so their tests are pooled, and a capture
that is not monotonic in the offset fails the bench. Setup is the latest offset at which the new
bit was still captured, negated, and hold the earliest offset at which the old bit was kept, so the
bracket widens the window rather than narrowing it. The cover is the margin of the output delays
of ``flow/gearbox_crossing.tcl`` over the window, which the rows ``gearbox_setup_cover`` and
``gearbox_hold_cover`` hold at 0 ps or more.

The window is given below (sign-off run, schematic, with the committed crossing file).

=========================  ============  ============  ============  ============
Figure                     typical       slow          cold          fast
=========================  ============  ============  ============  ============
d setup, hold (ps)         56.8, -29.3   76.4, -33.3   76.4, -37.2   45.0, -17.5
Search bracket (ps)        3.9           3.9           3.9           4.0
Setup, hold cover (ps)     123.2, 119.3  103.6, 123.3  103.6, 127.2  135.0, 107.5
=========================  ============  ============  ============  ============

The search's two transients take 1.2 to 1.5 CPU minutes, so the bench took 5.0 to 6.5 CPU minutes
a corner in the sign-off run against its budget of 8.

6.8 Logic
^^^^^^^^^

The ``logic`` bench runs the RTL with the real-number models of the trim DAC, replica and StrongARM
in Icarus. It closes the sequencer and trim loop around the models, checks every register, each
time-out and its boundary, the PRBS checker with inserted errors and the data port order, and
compares the 16 line streams of the PRBS with those of the lane's line sources for 1024 symbols.
Every tap code is written to and read back from every slice. Seven tap maps are taken through the
bring-up to mission: the reset map, a map holding each of the eight codes twice, (-1, 10, -4, -1),
(-1, 11, -2, +2), (-1, 11, -4, 0), (0, 12, -3, -1) and (0, 16, 0, 0). In each the enables and
``mux_on`` stay low in every cycle before the tap load. From its second cycle each slice drives
exactly the enable of its code, and ``mux_on`` holds exactly the taps in use. Tap registers written
in mission move the enables and ``mux_on`` one clock later, and a tap's final muxes stay on until
its last slice is moved away. ``mux_on`` is low again after each time-out. The tap load's time-out
case sets the time-out to 20 cycles, under the settle count of 32. A separate reset test counts
unknown output bits while reset is held and eight cycles after its release, and Yosys reads the RTL
through read_slang and gives a ``sel`` of 128 bits and a ``mux_on`` of 4 bits, against the eight
enables and four tap inputs of the predriver. No corner bears on these runs. The figures are given
below (``signoff sim`` of the logic bench at commit 6bc7fac, RTL and real-number models).

===================================  ====================  ===========
Figure                               Value                 Limit
===================================  ====================  ===========
Failed self-checks                   0                     0
Self-checks                          1154                  100 or more
Out-of-range trim flagged as failed  1                     1
Bias failures flagged                2 of 2                2
Unknown outputs after reset          0 of 286 bits, twice  0
Line stream bits compared, in error  2048, 0
===================================  ====================  ===========

The trim cases use the nominal model (2.5 V, 330 uA fixed, bit currents 3.44 uA to 110 uA, 0.88 mA
MSB current, 640 ohm loads, ratio 0.5) with the changes named. Their results are listed below. The
balance is the offset-free fractional code from the model equations, and a flip code of -1 is one
that was not found or whose pass did not run.

=========================  =================  ==============  =============  ==================
Case                       Flip codes         Trim code       Balance        End state
=========================  =================  ==============  =============  ==================
nominal                    32, 33             32              32.00          mission
offset +10 mV, -10 mV      37, 28 and 28, 37  32              32.00          mission
offset +25 mV, -25 mV      44, 21 and 21, 44  32              32.00          mission
ratio 0.48                 27, 27             27              26.87          mission
ratio 0.53, offset +5 mV   42, 38             40              39.67          mission
LSB load 600 ohm           41, 41             41              40.53          mission
ratio 0.70                 -1, -1             32 (unchanged)  above the DAC  failed, trim_range
ratio 0.35                 -1, -1             32 (unchanged)  below the DAC  failed, trim_range
offset +80 mV              -1, -1             32 (unchanged)  32.00          failed, trim_range
ratio 0.60, offset +20 mV  -1, -1             32 (unchanged)  57.60          failed, trim_range
ratio 0.60, offset -20 mV  49, -1             32 (unchanged)  57.60          failed, trim_range
balance at code 62.5       63, 63             32 (unchanged)  62.52          failed, trim_end
=========================  =================  ==============  =============  ==================

The routed logic's rows are given below (``flow`` bench, ``signoff sim`` at commit 6bc7fac on the
build of ``make orfs`` from the four-tap RTL, routed layout timed with the kit's Liberty). The flow
and its remaining figures are described in section 14.

=================================  ======  ===========
Figure                             Value   Limit
=================================  ======  ===========
Worst slack at slow (ns)           0.2683  0 or more
Worst slack at fast (ns)           0.0947  0 or more
Violations after detailed routing  0       0
Derate applied (%)                 5       5 or more
=================================  ======  ===========

6.9 Planted faults
^^^^^^^^^^^^^^^^^^

Four deliberate slips are applied by sign-off to copies of the project, each as a patch under
``tests/faults/``. Each was caught in the sign-off run by the row listed below.

==========================  =================================  ==================================
Fault                       Slip                               Caught by, in the sign-off run
==========================  =================================  ==================================
``trim_top_unchecked``      trim loop without its range check  ``logic_trim_fail_flagged``, 0
                            at the top of the DAC
``replica_ladder_unequal``  lower ladder half drawn 0.8 um     ``rlm_trimmed``, 0.8325 to 0.8422
                            wide, 25 % above the upper half    at the four corners
``post_minus_unexchanged``  post tap's minus pair wired as     ``deemphasis_monotonic``, 0 at the
                            its plus pair                      four corners
``ck_n_via_short``          final-mux clock base via stack     LVS of the final stage, c8f_n and
                            one layer short of the spine       c8f_p unmatched
==========================  =================================  ==================================

6.10 Internal crossings
^^^^^^^^^^^^^^^^^^^^^^^

The lane measures setup and hold at its internal crossings from its own waveforms at the fixed
bench phases (``scripts/crossings.py``). At a latch, setup runs from the last data crossing at its
input to the clock edge that closes it, and hold from that edge to the next data crossing, each
taken between differential crossings. At a final mux's selector, setup is taken to the edge that
opens the selected half and hold from the edge that closes it, since one edge alone would overstate
one side by a UI. The latches are found by their cross-coupled hold pairs under ``xs2*`` (ck4) and
``xchain*`` (ck8), and the selector halves by net name in the extracted final stage. The rows
``crossing_ck4_setup`` to ``crossing_final_hold`` hold each margin at least 10 ps at every corner.

Each slave latch at the ck4 stage and in the tap chains closes on the clock edge that opens its
master, so its hold is the master's clock-to-output delay. A cap_cmim across each master output
sets that delay: 48 fF across the b master's output in each ECL mux and across the capture latch's
output in each tap chain, and 20 fF across each of the eight tap outputs, the same on every tap so
that the four streams reach the final stage together. The slaves pay for it from a setup of 64 ps
or more. The tap outputs take the smaller capacitor, because it also delays the streams into the
final stage, whose setup at slow it sets.

The margins are given below in ps, setup first, with the instance that sets each (``signoff sim`` of the lane at commit b0fbb52,
extracted final stage, every other block schematic). The final-mux selectors are read on the muxes
that are switched on, so the post2 muxes of the chosen map are left out, while the post2 latches
of the tap chains run and are read.

===================  =====  ============  ============  ============  ============
Crossing             Clock  typical       slow          cold          fast
===================  =====  ============  ============  ============  ============
Second ECL stage     ck4    130.7, 27.3   126.5, 35.9   129.6, 32.1   134.0, 20.6
Tap-chain latches    ck8    68.5, 21.8    65.7, 28.0    67.8, 24.2    70.5, 17.1
Final-mux selectors  ck8    31.3, 25.2    22.1, 33.1    27.2, 28.0    38.1, 19.5
===================  =====  ============  ============  ============  ============

Every final-mux setup is set at ``xfinalprelsb`` (E half) and every final-mux hold at
``xfinalpostlsb`` (O half). The ck4 setup is set at ``xs2msb1.xb1`` (``xs2lsb1.xb1`` at fast), the
ck4 hold at ``xs2msb1.xb2`` (typical, fast), ``xs2lsb0.xb2`` (slow) and ``xs2msb0.xb2`` (cold), the
tap setup at the E capture latch ``xpree`` and the tap hold at the inner latches, the new post2
latches at slow, cold and fast (``xpst2e``, ``xpst2o``). The aim of 20 ps is missed only at fast, by
the inner tap latches (17.1 ps) and the final-mux hold (19.5 ps), as with three taps. Before the
capacitors the ck4 and tap holds were 5.8 and 6.8 ps at fast (CI run of bb70ebe).

6.11 Bias ready
^^^^^^^^^^^^^^^

The bias cell compares a copy of the tail current on nbias with a threshold current of its own and
reports the result on ``ready`` at the VDD level. The copy is five tail fingers in series on nbias,
a fifth of a tail unit at the tails' own width. The threshold is an rppd current under a pMOS
mirror, and one more unit is switched in while ready is low, which gives the rising threshold 7/6
of the falling one. A 0.6 pF cap_cmim from the sense node to VCC filters the difference, so ready
rises about 95 ns after the reference has passed the rising threshold and ignores shorter dips of
the line. An sg13_hv inverter on VCC and a down-shift into an sg13_lv inverter on VDD drive
``ready``, which reads low with VCC absent or no reference.

The ``bias`` bench ramps VCC and VDD over 200 ns through the package with the lane's decap and
brings the 100 uA reference in 500 ns later with a 10 ns edge. nbias carries 40 pF of cap_cmim for
the tail gates and one tail unit as a probe, and ready drives an sg13_lv inverter and 20 fF of
wire. The delay runs from the reference's 50 % point to ready at VDD/2. The thresholds come from a
DC sweep of the reference up and then down in 0.25 uA steps, which keeps ready's state from point
to point. The figures are given below with the limits of the project's rows (``signoff sim`` of the
bias bench at commit 63d27bf, schematic).

=============================================  =======  =====  =====  =====  ============
Figure                                         typical  slow   cold   fast   Limit
=============================================  =======  =====  =====  =====  ============
Delay, reference to ready (ns)                 97.1     92.8   93.8   104.1  3200 or less
Tail current at the ready edge (% of settled)  100      100    100    100    97 or more
Rising threshold, into iref (uA)               52.0     44.9   45.4   60.2   30 to 80
Falling threshold (uA)                         44.3     38.2   38.6   51.2   25 or more
Ready high level (V)                           1.20     1.14   1.14   1.26   1.08 or more
Ready with no reference (V)                    0.059    0.085  0.056  0.044  0.12 or less
Detector VCC current (uA)                      24.1     20.3   19.5   29.2   50 or less
Ready stage VDD current, ready high (uA)       2.9      1.6    2.6    4.7
Widest voltage across sg13_lv nodes (V)        1.209    1.148  1.157  1.267  1.32 or less
=============================================  =======  =====  =====  =====  ============

The delay row is a tenth of the bias wait's reset time-out, which leaves the rest of it to the
reference source's own start. The thresholds follow the rppd current of the threshold source, so
they spread from 45 to 60 uA over the corners, and the rising threshold stays at most 60 % of the
100 uA reference. The logic bench drives ``bias_ready`` from a real-number model of the
flag (``model/bias.sv``) fed with a reference current. With no reference or a 30 uA one the
sequencer ends failed with status bits 1 and 6 only and enables no predriver, and the row
``logic_bias_fail_flagged`` counts both cases (``make logic`` at commit 5442cbe, 0 failures of 535
checks). The lane still starts from its 40 ns power-up and does not read ready.

7. Tap map and its sweep
------------------------

The tap map is one register setting for the channel, used at every corner. Each of the 16 slices
carries a 3-bit code that selects one of the four taps and its sign (section 4.1), and its
predriver turns on exactly one of its eight pairs. The pre stream leads main by 1 UI, post lags it
by 1 UI and post2 by 2 UI, so with signed slice counts pre, main, post and post2 (|pre| + main +
|post| + |post2| = 16) the symbol sent in UI n is

    y[n] = (pre x[n+1] + main x[n] + post x[n-1] + post2 x[n-2]) / 16

in units of the full level, where x is the PAM4 level (±1, ±1/3). With p slices on post and q on
post2, both minus, the DC-to-peak ratio is 20 log(16 / (16 - 2p - 2q)) (section 9).

The map is (-1, 11, -4, 0): slice 0 on pre with the minus sign, slices 1 to 11 on main with the
plus sign and slices 12 to 15 on post with the minus sign. post2 carries no slice, so its two final
muxes are switched off (section 12). The map is kept in ``settings/tap_map.txt``, which ``make
tap-sweep`` (``scripts/tap_sweep.py``) writes.

The sweep fits the real-number model (section 13) with the extracted final stage at all four
corners and covers every map with main at least 1: signed counts on pre, post and post2 and the
rest on main, 4991 maps. Each map's 140-symbol record is decoded as the lane's is, and its margin
is the smaller of the smallest eye height over 30 mV and the smallest eye width over 0.30 UI. The
map with the largest smallest margin over the corners is written to the file with each corner's
margin for that map and the best margin at that corner. The best map with post2 empty, which is
the choice of a three-tap sweep, is recorded beside it.

Slices on one tap and sign carry the same current and a minus slice carries its negative, the
driver's compression is an odd cubic of the summed current, and the output network and channel
are linear. A model record is therefore exactly a sum of fixed waveforms weighted by the four
counts and their 20 cubic products. The sweep runs 95 maps in the model to find those waveforms
and 26 more to check them (largest error 0.12 uV, the record's print resolution), forms the record
of every other map, and orders and bounds the maps by those records with the bound widened by eight
times the check error. Every map that the search decodes is run in the model on its own, so each
margin in the file comes from the map's own record. At typical on the schematic final stage this
gave the same map and the same margin to seven digits as running all 4991 maps (0.4 CPU minutes for
that corner against 5.1). ``make tap-sweep`` took 15.0 CPU minutes for the four corners, of which
the corner fits took about 12.

The margins are given below. The file's figures come from the sweep run that wrote it
(``scripts/tap_sweep.py --jobs 2`` at commit b21b241) and the others from the model bench
(``signoff sim`` at commit ee348b7), both with the model fitted to the extracted eight-mux final
stage of commit a379359.

=========================================  ============  ============  ============  ============
Figure (model)                             typical       slow          cold          fast
=========================================  ============  ============  ============  ============
Margin of (-1, 11, -4, 0), file            1.6652        1.5802        1.6558        1.6548
Best three-tap map, file                   (-1, 11, -4)  (-1, 11, -4)  (-1, 11, -4)  (-1, 11, -4)
Margin of the best three-tap map, file     1.6652        1.5802        1.6558        1.6548
Best map with post2 in use, sweep run      1.4634        1.4320        1.4511        1.4521
Margin of (-1, 11, -4, 0), model bench     1.6652        1.5802        1.6558        1.6548
Drift against the file (%)                 0.0028        0.0008        0.0026        0.0027
=========================================  ============  ============  ============  ============

The chosen map is also the best map at each corner alone, and it leaves post2 empty. No map that
uses post2 reaches the three-tap map's margin at any corner, so the gain of the fourth tap on this
channel is zero. The best of those maps is (0, 12, -3, -1). The record margin is limited by eye
width (0.50 UI at typical against 0.30), and one slice moves 1/16 of the swing, which is more than
the second post-cursor that it would cancel after the first post tap. The fourth tap is there for
channels with a longer tail and for the 20 GBd bin.

The model bench repeats the sweep at its corner and prints the largest relative change of the two
margins against the file (``tap_map_drift_pct``), which the project row ``tap_map_drift`` holds at
most 5 %, so a circuit change that leaves the map stale fails the sign-off. It also prints the best
map at its corner, the margin of the recorded best three-tap map (``tap_map_three_tap_margin``),
the number of maps run in the model and the check error.

8. Level trim
-------------

The LSB tails of the 16 slices and of a driver replica mirror one line from the trim DAC, so one
code sets them all. The trim loop of section 4.3 compares a replica level against a ladder midpoint
with the comparator inputs normal and then exchanged, and takes the mean of the two flip codes, so
the comparator offset cancels while both flip codes lie on the DAC.

8.1 Replica and comparator
^^^^^^^^^^^^^^^^^^^^^^^^^^

The replica (``cells/replica.sp``) is one slice loaded on each output by the 640 ohm rsil leg of
the slice and an 800 ohm rppd that stands for 16 times the 50 ohm far end. Its bases are wired to
the trim state, MSB current in ``out_p`` and LSB current in ``out_n``. An rppd ladder of two equal
50 kohm halves from VCC to ``out_p`` gives the midpoint ``mid`` half the MSB step below VCC and
draws about 3 uA, under 1 % of the LSB current. A second ladder on ``out_n`` keeps both loads
equal. ``mid`` carries a 1 pF cap_cmim filter against the comparator's kickback, and ``out_n``
reaches an equal filter through 25 kohm of rppd, the midpoint's own source resistance, so both
filters recover alike from a kickback. Four sg13_hv pMOS switches exchange the filtered nodes while
``swap`` is asserted.

The replica's high base level is the predriver's, VCC - 0.24 V. Its low level is VCC - 0.6 V,
because with 0.2 V between the bases an off device at 125 °C passes 1.6 % of its pair's current
onto the other output. The replica's tails have the slice's W/L at three times the length, nine
times the area, so that their mismatch against the mean of the 16 slices stays small. The longer
tails carry less current than the slice's (0.90 times at typical, 0.71 times at fast), so the
replica's levels are smaller than the pad's, but their LSB to MSB ratio tracks the slices' within
0.33 % at every corner.

The comparator (``cells/strongarm.sp``) is a StrongARM latch on VCC with an sg13_hv nMOS input
pair, which works because both inputs sit within 0.4 V of VCC. The input pair is 16 um by 4 um a
device, the cross-coupled pairs 16 um2 and the precharge switches 32 um2. The pair is long because
the kit draws each device's length with a fixed 3 nm sigma, which at the pair's overdrive early in
a decision set most of the offset of a 1 um pair. The kit's threshold mismatch of every device on a
latch node, each referred to the input, gives an offset sigma of 3.57 mV (``offset_sigma_mv``). A
decision on 0.1 mV takes 3.9 to 8.6 ns over the corners, inside the loop's 32 ns. Its clock comes
up to VCC through a level shifter of its own, and a set-reset latch on VDD holds ``q`` between
decisions. ``q`` is asserted when ``inp`` is above ``inn`` at the rising clock edge.

The ports of the replica and the comparator are listed below.

=============  ================================  ================================================
Cell           Port                              Function
=============  ================================  ================================================
``replica``    ``swap``                          VDD logic level, exchanges the comparator inputs
                                                 when high
``replica``    ``inp``, ``inn``                  to the comparator, ``out_n`` on ``inp`` and
                                                 ``mid`` on ``inn`` while ``swap`` is low
``replica``    ``out_p``, ``out_n``, ``mid``     replica outputs and ladder midpoint
``replica``    ``itail_m``, ``itail_l``          tail bias line and trim DAC line, as the slices
``strongarm``  ``inp``, ``inn``, ``clk``, ``q``  inputs near VCC, VDD clock from the logic, VDD
                                                 decision
both           ``vdd``, ``vcc``, ``vss``         supplies
=============  ================================  ================================================

8.2 Trim DAC
^^^^^^^^^^^^

The trim DAC (``cells/trim_dac.sp``) copies the bias line at 110 uA into a pMOS mirror of 3.44 uA
units. 96 units are always on, 75 % of the LSB current, and six binary groups of 1 to 32 units
follow the code bits, so code 32 gives 0.44 mA and one code 0.78 % of it. The DAC's diode on
``itail_l`` is the slice's LSB tail device. The nMOS that copies the bias line is cascoded, so that
its drain sits near the bias diode's own level at every corner, and the cascode gate comes from two
diodes at the same current density fed from their own copy of the bias line (28 uA). The pMOS units
are 2 um wide so that the cascode keeps its headroom.

The 110 uA reference takes over 16 ns to charge the units' 380 um2 of gates. With supplies stepped
on, the LSB line reaches 87 % (slow) to 99 % (fast) of its current 16 ns later and over 99.96 % at
30 ns. The lane bench therefore takes its operating point from a 40 ns power-up, which stands for
the sequencer's bias wait.

The LSB to MSB tail ratio at code 32 is given below for each corner (DC run of the bias cell, the
DAC and one slice's tail devices with their drains at VCC - 1.1 V, schematic).

====================================  =======  ======  ======  ======
Figure                                typical  slow    cold    fast
====================================  =======  ======  ======  ======
LSB over MSB tail current at code 32  0.5028   0.4998  0.4985  0.5049
====================================  =======  ======  ======  ======

8.3 Level trim bench
^^^^^^^^^^^^^^^^^^^^

The ``rlm`` bench (``benches/rlm.py``) makes the trim code as the product does, then measures the
pad. It first simulates the trim DAC, replica and comparator at its corner or mismatch sample
(``scripts/trim_fit.py``). A DC sweep over the 64 codes gives the replica's tail currents and
outputs, and the comparator input ``mid - out_n`` is fitted against the code bits, weighted within
16 codes of the flip, which gives the DAC, replica and ladder parameters of the real-number models.
A successive approximation over ten decisions with a 32 ns clock finds the comparator's flip point,
whose negative is the model's offset. The RTL sequencer and trim loop then run in Icarus around the
fitted models (``tb/trim_run.sv``).

The code they find drives the transistor deck: 32 predrivers with only main plus enabled, 16
slices, the trim DAC through ``static_ls``, the bus, the output coils and pads into 50 ohm a side
to VTT at the corner's VCC, through the package network. Sources of 50 ohm a side with 250 fF of
bus stand in for the final muxes, at VCC - 0.1 V and VCC - 0.4 V with 18 ps edges, and send a
16-symbol pattern that holds every pair of levels once, led in by its own last four symbols. The
mean level of each symbol is taken at the phase with the widest smallest eye, and RLM follows from
Vmid = (V0 + V3) / 2, ES1 = (V1 - Vmid) / (V0 - Vmid), ES2 = (V2 - Vmid) / (V3 - Vmid) and RLM =
min(3 ES1, 3 ES2, 2 - 3 ES1, 2 - 3 ES2). The same deck runs again at code 32 for the untrimmed
figure. It keeps the replica and comparator in the same order as the fit, so a mismatch sample
draws the same devices in both, and the bench stops when the ladder ratio of the two decks differs.

The code margin (``code_margin``) is the distance of the code from the nearer end of the DAC less
three times the comparator's offset sigma of 3.57 mV, in DAC steps of the replica. That sigma is
used because a corner run has no mismatch and its own flip point is zero. It leaves out the kit's
length and mobility mismatch, so the spread measured over the samples is given in section 8.4 with
the margin it leaves. The margin is smallest at fast, where the replica's step is 0.77 mV, so a
3-sigma offset takes 13.9 codes and the ratio error one code of the 31 codes to the nearer end.

The untrimmed figure meets 0.95 at every corner (section 6.4). The trimmed figure at typical and
slow is set by the two inner levels, whose eye ratios differ by about 0.003 (0.3317 and 0.3292 at
typical, from the sign-off run's levels), so no common trim brings both to one third. The loop's
code is the lowest code that reads too much LSB current, which lies up to one code above the
balance. A code one lower would give about 0.996 at typical and slow, an estimate from the slope of
the levels that was not run. At the eye centre the LSB pair, at half the MSB pair's current, is a
little slower than the MSB pair, so its cursor is about 1 % smaller than the static ratio gives.
The trim sets the static ratio, so this remains.

The trim harness ``tb/trim_run.sv`` (top ``trim_run``) runs the logic and models from reset to
mission or the failed state with the model parameters as plusargs, each a real in SI units and each
required: ``+vcc``, ``+i_fixed``, ``+i_bit0`` to ``+i_bit5``, ``+i_msb``, ``+r_lsb``, ``+r_msb``,
``+ratio`` and ``+vos``. It prints ``trim_code``, ``flip_code_normal``, ``flip_code_swapped``,
``final_state``, the status bits as ``status_NAME`` and, for each step, ``cycles_STEP`` and
``timeout_STEP``, each as ``name = number``. A missing or non-numeric plusarg ends the run through
``$fatal`` with a non-zero exit.

8.4 Mismatch
^^^^^^^^^^^^

The eight mismatch samples at typical are given below, each with the kit's mismatch sections and its
own seed (previous sign-off run, ``rlm`` bench, before the 175 ohm predriver loads and the bias
ready detector, whose added devices change the samples' draws). The codes come from the RTL on the
model fitted to that sample, the offset is the sample's schematic flip point, and RLM comes from the
schematic transient.

======  ====  ==========  ======  =========  =======  ============  ===========
Sample  Code  Flip codes  Offset  RLM after  RLM at   Slice 1 over  Code margin
                          (mV)    trim       code 32  replica tail  at 3 sigma
======  ====  ==========  ======  =========  =======  ============  ===========
1       22    21, 24      -1.5    0.9843     0.9085   1.03823       13.2
2       29    24, 35      -5.9    0.9840     0.9777   0.99846       19.6
3       34    34, 35      -1.0    0.9740     0.9531   0.97479       19.1
4       34    41, 28      7.1     0.9892     0.9697   0.99342       18.9
5       28    25, 31      -3.5    0.9932     0.9563   0.98299       18.3
6       30    29, 32      -1.7    0.9909     0.9832   1.02097       20.1
7       28    25, 32      -4.5    0.9925     0.9539   1.01373       18.4
8       30    30, 30      0.0     0.9930     0.9763   0.97647       20.3
======  ====  ==========  ======  =========  =======  ============  ===========

Every sample meets 0.95 after trim, the lowest at 0.9740 (sample 3), while sample 1 misses it
untrimmed. The codes span 22 to 34 around the nominal 32. The offsets span -5.9 to +7.1 mV, 3.93 mV
rms, a little above the 3.57 mV threshold-only sigma. Eight samples set an rms only to about 25 %,
so the two agree within that. With 3.93 mV a 3-sigma offset takes 15.3 codes of the 0.77 mV step at
fast, which leaves 15.7 codes to the nearer end of the DAC there. Every pair of flip codes lies on
the DAC. The replica's own tail ratio differs from slice 1's by up to 3.8 %, but the pad follows
the mean of 16 slices, and the largest trimmed error of the pad ratio is about 2 % (sample 3). Each
sample took 0.89 to 1.54 CPU minutes.

8.5 Training trace
^^^^^^^^^^^^^^^^^^

The plot below shows the code that the trim loop presents at each compare against clk125 cycles
after reset, at each corner, from ``make training-trace``. The script fits the models at each
corner as the rlm bench does and runs ``tb/trim_run.sv`` with the optional ``+trace`` plusarg,
which prints the code and the exchange state at each rising comparator clock. Each pass starts at
code 32, so with the codes at 31 to 33 a whole trim takes four compares at typical, slow and cold
and six at fast, and the trim step ends within 226 cycles of reset.

.. image:: plots/training_trace.png

9. De-emphasis
--------------

The post and post2 taps are made of slices assigned to their stream with the minus sign. With p
slices on post, q slices on post2 and the rest on main, the first UI after an edge carries 16 slice
currents and a settled symbol 16 - 2p - 2q, so the ratio of peak to settled level is
20 log10(16 / (16 - 2p - 2q)). This gives 6.02 dB at p = 4, and 1.16, 2.50 and 4.08 dB for q = 1
to 3. post2 acts one UI after post, so with post2 slices the first two UI after an edge carry the
peak level.

The ``deemphasis`` bench measures the ratio on transistors with the extracted final stage, for
p = 0 to 6 with no post2 slice and for q = 0 to 3 with no post slice. Latch-like sources feed the
eight final muxes through the latch's output resistance, and ck8 arrives through 50 ohm a side. The
final stage drives the 32 predrivers, the 16 slices with the trim DAC at code 32, the output coils
and the pads. The far end is 50 ohm a side to VTT at the pads, with no channel, and the pre tap is
off. The tap map is set through a source behind each register resistor and altered between runs,
and each run starts from its own operating point. The ten transients run in three ngspice sessions
at once (p = 1, 2, q = 1 and p = 0, then p = 3, 4 and 6, then p = 5, q = 2 and 3), and q = 0 is the
p = 0 run.

ck8's first edge is at 25 ps. From that edge symbol 0 is held for two UI, then symbol 3 and symbol
0 for two UI each, so the MSB and the LSB switch together. The far-end voltage is sampled half a UI
after each edge crosses the midpoint between the symbols on either side of it. The settled swing is
twice the far-end level of the leading run, which is the operating point, because the far end is
differential and symmetric. The figure is 20 log10 of the first UI's swing over the settled swing.
A run ends 0.14 ns after the centre of the last symbol read is sent, which is 23 ps or more after
the far end shows it. The bench reads device stress at p = 0, p = 6 and q = 3, which hold the pad's
widest and narrowest settled levels and the only current in the post2 minus pairs, and those three
runs go on until 0.1 ns after the last symbol is sent, so that every tap stream's edges reach the
final muxes. The figures are in section 6.3.

The bench takes 7.1 to 9.8 CPU minutes a corner (``signoff sim`` at commit df36d5e, machine shared
with other runs), against the budget of 1.5 in the architecture. Each operating point needs gmin
stepping, because Newton from a cold start ends in NaN in the npn13G2 thermal network, and takes
370 to 540 iterations. Each transient takes about 850 iterations at the 2 ps step that the 0.01 dB
resolution needs, and each stress print about 28 s. The thermal time constant of an npn13G2 (about
5 ns) keeps each tap map's operating point its own, and a shared ``.nodeset`` costs as much as gmin
stepping. Larger steps (3 and 4 ps) moved the figures by 0.015 and 0.035 dB, and one edge alone
differs from both by up to 0.032 dB, so neither is used. The case stays on the pending list as
``deemphasis_cpu``.

10. Return loss and output coil
-------------------------------

A series coil joins each side of the driver node (32 collectors, 16 rsil legs and the bus) to its
pad (pad and ESD), so the driver capacitance, the coil and the pad capacitance form a matched pi
section. The coil is a square spiral in TopMetal2 with a TopMetal1 underpass, spaced to the rule
for wide lines. It is not drawn yet, and its model is computed from the geometry below.

=====  =====  =====  ============  ================  ===========================================
Turns  Width  Space  Outer, inner  TopMetal2 length  Ends
                     diameter
=====  =====  =====  ============  ================  ===========================================
2      8 um   5 um   96 um, 54 um  600 um            8 um TopMetal1 underpass, 8 TopVia2 at each
                                                     end
=====  =====  =====  ============  ================  ===========================================

The kit has no inductor model, so ``cells/out_coil.sp`` is the project's own model of this passive
structure, written from the geometry by ``scripts/coil_model.py`` with ideal R, L and C elements.
The inductance is the current-sheet expression for a square spiral of S. S. Mohan, M. del Mar
Hershenson, S. P. Boyd and T. H. Lee ("Simple Accurate Expressions for Planar Spiral Inductances",
IEEE Journal of Solid-State Circuits, vol. 34, no. 10, 1999). The series resistance is the DC value
below the skin corner of 0.93 GHz, where the skin depth equals the 3 um metal thickness, and rises
as the square root of frequency above it. Five parallel R-L sections in series with the DC
resistance follow this within 2 % from 10 MHz to 40 GHz, and they also give the falling internal
inductance. The oxide capacitance is split between the ends, each end reaching the substrate
through the spreading resistance and capacitance of a disc of the coil's area, as in the model of
C. P. Yue and S. S. Wong ("Physical Modeling of Spiral Inductors on Silicon", IEEE Transactions on
Electron Devices, vol. 47, no. 3, 2000). The ``sub`` port is tied to ground. The figures taken from
the kit's SG13G2 Process Specification and SG13G2 Layout Rules are listed below with their
sections.

=======================================  ===========================  ===========================
Figure                                   Value                        Source
=======================================  ===========================  ===========================
TopMetal2 sheet resistance               11 mohm/sq (7.5 to 14.5)     Process Specification, 2.13
TopMetal2 temperature coefficient        3800 ppm/K                   Process Specification, 2.13
Substrate resistivity                    50 ohm cm                    Process Specification, 2.13
TopMetal2, TopMetal1, TopVia2 current    16 mA/um, 15 mA/um, 10 mA a  Process Specification, 2.15
                                         via
TopMetal2 thickness, height over         3.0 um, 11.23 um (STI, ILD0  Process Specification, 2.16
substrate                                to ILTM2 and the metals
                                         between)
Oxide permittivity                       4.11, from 13 aF/um2 across  Process Specification, 2.16
                                         2.8 um (TopMetal2 to         and 2.17
                                         TopMetal1)
TopMetal2 width, space, wide-line space  2.0, 2.0, 5.0 um             Layout Rules, 5.25
TopVia2 size, space, enclosure           0.90, 1.06, 0.50 um          Layout Rules, 5.24
=======================================  ===========================  ===========================

The model gives 0.825 ohm at DC and 27 °C, 0.493 nH of current-sheet inductance, 7.8 fF of oxide
capacitance at each end and 4.6 kohm with 11.4 fF of substrate under each. Temperature enters
through the coefficient of the metal, half of it on the skin sections because they follow the
square root of resistivity. The spread of the sheet resistance is not in the corners. The DC
current is at most 11.67 mA (slow, section 6.2), which is 1.5 mA/um in both metals and 1.5 mA a
via, well inside the limits.

The return loss at each corner is given in section 6.2. At fast the back-termination of 27.6 ohm
sets a floor near 11 dB at low frequency, so a T-coil would gain nothing there and the series coil
was kept.

11. Energy
----------

Energy is the power of the lane with its far-end termination plus 16 times the power of one CMOS
branch, over 32 Gb/s. The lane bench takes the branch power from its own 32-bit branch run at its
corner. The figures are given below (``signoff sim`` of the lane at commit b0fbb52, extracted final stage, every other block
schematic, tap map (-1, 11, -4, 0) with the post2 muxes off).

==================================  =======  =====  =====  =====
Figure                              typical  slow   cold   fast
==================================  =======  =====  =====  =====
Lane with far-end termination (mW)  542.6    463.4  467.3  631.3
One CMOS branch (mW)                0.512    0.459  0.453  0.577
Lane plus 16 branches (mW)          550.8    470.7  474.5  640.5
Energy (pJ/bit)                     17.21    14.71  14.83  20.02
==================================  =======  =====  =====  =====

The specification's limit of 20 pJ/bit holds at typical, where the four-tap slice uses 17.21 pJ/bit,
under the goal of 19 and 1.26 pJ/bit under the three-tap slice (18.47 in the CI run of b38244a). At
fast it uses 20.02 pJ/bit, where no limit is set. The savings and what each cost are listed below
(``signoff sim`` of the lane at typical unless named).

=================================================  ==========  =======================================
Step                                               pJ/bit      Cost
=================================================  ==========  =======================================
Eight muxes at 10 mA, first ECL stage at 8 units,  19.37       schematic final stage, a map with a
all muxes on                                                   post2 slice
Final-mux selectors at 9 mA, input buffers lower   17.94 with  none on the edge row (22.26 ps at slow),
(section 12), first ECL stage at 4 units           both        0.43 V Vce kept on the deselected pair
Post2 muxes off with the chosen map                16.29 with  a tap that turns on disturbs the others
                                                   both (CI    for about 50 ns (section 5.2)
                                                   run of
                                                   9381f2c)
First ECL stage back at 8 units                    17.21       +0.92 pJ/bit. At 4 units a second-stage
                                                               clock pair reached 0.4065 V Vbc at cold
Bias line driver at 2.5 mA instead of 5 mA         17.62 from  not kept: the lane was run with it at
                                                   17.94       typical only
=================================================  ==========  =======================================

11.1 Current by block group
^^^^^^^^^^^^^^^^^^^^^^^^^^^

Each block group of the lane top level takes VCC through its own 1 mOhm measurement shunt
(``Rmeter_<group>`` in ``benches/lane_top.sp``), and the lane bench prints each group's current
from the shunt's drop, under 0.2 mV at 150 mA. The bench checks the sum of the groups against the
board VCC current within 0.5 mA. The sum falls short by 0.14 to 0.19 mA, which is the reference
current, its 1 Mohm and the clock sources that hang on the board VCC outside the lane. The trim
group is the DAC alone, because the replica and comparator are simulated apart. The far-end
termination carries the driver's other share from VTT, derived from the lane power. The currents
are given below in mA (``signoff sim`` of the lane at commit b0fbb52, extracted final stage, every other block schematic, post2
muxes off).

===============================================  =======  ======  ======  ======
Group                                            typical  slow    cold    fast
===============================================  =======  ======  ======  ======
Final stage, eight muxes (post2 off) and ck8     82.51    71.13   72.52   92.90
ECL stages 1 and 2                               40.90    38.45   37.79   44.12
Predrivers                                       26.31    24.43   24.27   28.53
Other clock buffers (ck2, ck4, ck8 to the taps)  17.68    15.01   17.06   20.97
Tap chains                                       15.23    14.39   14.03   16.37
Driver, back-termination share                   9.25     7.32    8.74    11.19
Bias                                             6.09     5.82    5.80    6.39
Level shifters                                   5.46     4.53    4.47    6.74
Trim DAC                                         0.59     0.55    0.55    0.63
Static controls                                  0.001    0.002   0.001   0.002
Other (pads, decap)                              -0.065   -0.183  -0.100  -0.037
Sum of the groups                                203.95   181.46  185.15  227.81
Board VCC current                                204.09   181.64  185.28  227.92
Far-end termination, from VTT                    12.70    13.23   11.25   12.32
Lane VDD current                                 0.50     0.49    0.48    0.52
===============================================  =======  ======  ======  ======

The final stage takes 82.5 of the 204.1 mA at typical with its six working muxes, against 104.5 mA
for the six-mux stage, and the four post2 latches add 3.4 mA to the tap chains. With all eight
muxes on, the block draws 107.1 mA at typical in its own edge bench (section 12), within the
115 mA of the architecture.

12. Drawn final stage
---------------------

The eight final muxes and their 8 GHz clock buffer are drawn as one leaf block, ``final_stage``, by
``layout/final_stage.py`` (klayout.db, the kit's PCells, hand-written paths). ``make layout`` writes
``build/gds/final_stage.gds``, and the GDS and the extraction are not committed. The lane and every
bench that holds the block simulate its extracted netlist (Magic, capacitance only), with the
parallel gate fingers of each device merged (``make extract``, section 19).
``signoff/final_stage.toml`` signs the block off on its own with DRC in the kit's deck, LVS, the
edge row and two rail rows.

The block is 587 um by 110 um (64,570 um² as signoff measures it, ``signoff run
signoff/final_stage.toml`` at commits 379af08 and e46c34b). A 20 um column at its left end holds the
tail bias copy (section 12.1). The final mux is drawn once, 57 um by 110 um, and placed eight times:
the four MSB muxes (pre, main, post, post2) left of a 96 um column that holds the clock buffer, the
four LSB muxes right of it. The 32 data inputs enter on Metal1 at the bottom edge, facing the tap
latches, and ck8 enters on Metal4 at the bottom of the centre column. The 16 outputs leave on Metal4
at the top edge, facing the predrivers, each through the same short stub. Inside a mux the rows run
from the bottom as input buffers, selector tail, clock spine, clock pairs, O pairs, E pairs, loads
and the VCC rail, so each row's collectors go straight up to the row above and no signal crosses
another. The c8f pair runs as two Metal4 lines 1.3 um wide and 1.6 um apart under the clock pairs,
572 um long. The buffer's switching pair sits in the left half of its column, so the MSB muxes are
nearer to it. The eight output crossings of the extracted block lie within 0.055 ps of each other at
slow and within 0.021 ps at the other corners.

Each tap's enable enters on Metal1 at the bottom edge of its MSB mux, between the E and O input
buffers, and runs on a Metal4 track to the same place in its LSB mux, over the muxes between. Over
the buffer column the tracks rise to Metal5, because the ck8 inputs run up on Metal4 there. The
inverter, the pass device and the pull-down of each mux sit between its input buffers under the
tail rows, and its gate line runs on Metal2 beside the through line ``tail_bias``.

A substrate tie (ptap) runs below and above the two tail rows of each mux and of the buffer
column, each joined to vss, so that no part of an nMOS active area lies more than 20 um from a tie
(rule LU.b of the SG13G2 Layout Rules, section 7.2). The kit's DRC deck passes an active area that
comes within 20 um of a tie at any point, so the distance from every part was taken with a
klayout.db script outside the project on the GDS of commit e46c34b: no part of an nMOS active area
lies over 20 um from a p-tap, and no part of a pMOS active area over 20 um from an n-tap.

The plot below shows the drawn block (``make layout-plot``), inputs at the bottom and outputs at the
top.

.. image:: plots/final_stage_layout.png

VCC runs on TopMetal1 along the top and bottom and VSS on TopMetal1 over the tails, each strapped on
TopMetal2 (section 12.1). Each mux takes 9 mA in its selector, 1.2 mA in each input buffer and
0.3 mA in each keep-alive at the mirror ratio. With all eight muxes on, the block takes 107.1 mA at
typical, 97.0 mA at slow, 93.7 mA at cold and 120.4 mA at fast (edge bench, extracted, mean over the
run), within the 115 mA that the architecture allows at typical. With the chosen map the post2 tap
is off and the block takes about 24 mA less (section 5.2). The selector loads carry about 0.8 mA/um
settled at fast (about 10.5 mA in 13 um), under rppd's 1.2 mA/um.

The wiring capacitance of the extracted netlist is given below (``signoff run
signoff/final_stage.toml`` at commit e46c34b). Magic extracts each rppd resistor with its body as a
node of its own that joins no terminal and carries the wiring capacitance over the resistor, so the
extracted netlist ends with a 1e15 ohm card for each of the 77 resistors. Grounding those bodies, or
folding them onto each resistor's two ends, cut the edge bench's CPU time by 15 to 18 % in a copy
and moved the edge by under 0.02 ps; the netlist is simulated as extracted.

======================================  ===============
Net                                     Capacitance
======================================  ===============
All wiring (``final_stage.wiring_fF``)  5,645 fF
c8f_p, c8f_n (of which to each other)   140.6, 159.2 fF
                                        (21.5 fF)
Each output side                        27.2 to 27.6 fF
ck8_p, ck8_n                            9.5 fF each
Each tap enable                         75 to 91 fF
======================================  ===============

The block's own row is its worst 20-80 % differential output edge, rise or fall, over the eight
muxes, at most 25 ps (0.4 UI), a limit of the project's own. In ``benches/final_stage_edge.sp`` ck8
arrives through 50 ohm a side with 25 ps edges, each data input through 340 ohm from a latch-like
source, every enable is held high, and each output carries 16 running and 16 idle predriver input
pairs and the 250 fF bus estimate. All eight muxes switch together. The deck sources its edge
measures from ``benches/final_stage_edges.sp`` and its stress print from
``benches/final_stage_stress.sp``, and it also prints the spread of the eight output crossings and
the block's VCC current. The row is given below on the schematic (``signoff sim`` at commit
2ba8060) and on the extracted netlist (``signoff run signoff/final_stage.toml`` at commit e46c34b).

=======  ==============  ==============  =================
Corner   Schematic (ps)  Extracted (ps)  Crossing spread,
                                         extracted (ps)
=======  ==============  ==============  =================
typical  15.82           17.27           0.020
slow     20.54           22.26           0.055
cold     16.79           18.37           0.021
fast     12.83           14.39           0.005
=======  ==============  ==============  =================

The drawn wiring costs 1.4 to 1.7 ps of edge, and the edge at slow stays within 0.8 ps of the
six-mux stage's (21.51 ps). The input buffers hold their high level 30 mV lower than in the six-mux
stage, which keeps the deselected data pair, which carries only the keep-alive current, above
0.42 V Vce at 125 °C. The ck8 buffer is unchanged: a 0.29 V clock swing gained 0.14 ps at slow but
put its own switching pair at 0.40 V Vbc at fast. The worst Vbc and smallest Vce of the bench's
npn13G2 are given below (extracted, same run).

=======  ===========  ============  ===========  =====================
Corner   Vbc max (V)  Place         Vce min (V)  Place
=======  ===========  ============  ===========  =====================
typical  0.347        input buffer  0.506        deselected data pair
slow     0.332        input buffer  0.432        deselected data pair
cold     0.358        clock pair    0.581        input buffer
fast     0.356        input buffer  0.546        input buffer
=======  ===========  ============  ===========  =====================

At the crossed corner slow_cold_high (ss, wcs, -40 °C, VCC 2.625 V) the bench reads 16.57 ps and
0.395 V Vbc at an input buffer on the schematic, and the final-mux data pairs alone reach 0.274 V
(schematic) and 0.261 V (extracted) Vbc (``signoff sim`` with ``--at vcc=2.625`` at the cold
corner, commit 12d8de1, before the enables). The bench takes 1.2 to 1.6 CPU minutes a corner on the
schematic and 2.3 to 3.5 on the extracted netlist, over the 2 of the architecture, because the 256
running predriver devices of its load dominate, and the block's sign-off takes about 14.7 CPU
minutes.

12.1 Supply rails and tail bias
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The block is fed on TopMetal2. Three straps run its length over the TopMetal1 rails and join them
through TopVia2 arrays: VCC along the bottom edge (y 0.5 to 12.5 um) and along the top (y 80.5 to
110 um), and VSS between them (y 17.8 to 47.6 um). Each strap carries a pin at both ends, and the
level above joins VCC and VSS at every pin. The bottom TopMetal1 rail is 2.5 um wide so that it
encloses TopVia2. The block's ports end ``on_pre on_main on_post on_post2 vcc vss bias bias_vss``,
and its supply, bias and enable pins are listed below.

============  =========  ==============================  ========================================
Pin           Layer      Place                           Function
============  =========  ==============================  ========================================
``vcc``       TopMetal2  both ends of both VCC straps    supply
``vss``       TopMetal2  both ends of the VSS strap      ground
``bias``      Metal2     left edge, y 21.5 to 22.3 um    tail bias line, nbias
``bias_vss``  Metal3     left edge, y 26.5 to 27.5 um    the bias cell's own ground, routed beside
                                                         nbias
``on_pre`` to Metal1     bottom edge, x 55.6, 112.6,     tap enables, high = on
``on_post2``             169.6 and 226.6 um
============  =========  ==============================  ========================================

The tails do not hang on the bias line itself. A converter at the left end (XM20, 0.2 mA) turns the
line into a current against the bias cell's ground, which reaches the block on its own pin, and a
pMOS mirror delivers three times that current to a local diode on the block's vss (XM23, 0.6 mA).
Every tail of the eight muxes, through each mux's enable, and the ck8 buffer mirrors this local
line (``tail_bias``), so a rise
of the block's ground does not cut the tails through their gate bias. A 20 mV rise of the block's
ground moves the block's current by +2.4 % at typical, against -11.9 % with the global line
(operating point, schematic), and the rest is the converter's body effect. The copy costs 0.8 mA at
typical. Its gain moves with corner, because the converter and the bias cell's diode sit at
different drain voltages, so the muxes' current moves by -0.9, -4.3, -4.4 and +3.2 % at typical,
slow, cold and fast against the global line (extracted, commit db52d7b against 725b06f).

signoff extracts capacitance only, so the block's own rail check (``scripts/rail_check.py``, bench
``rails`` of ``signoff/final_stage.toml``) stands in for the supply drop. It reads the TopMetal1 and
TopMetal2 pieces joined to the vcc and vss pins from the GDS, rasterises them at 0.5 um, joins the
metals at every TopVia2 cut and draws each part's current out at its TopVia1 cuts under the rail.
The parts are the eight muxes, the ck8 buffer and the bias copy, and their currents come from the
operating point of the extracted block, driven as in the edge bench with every enable high. A second
operating point with the post2 enable and its predriver pairs low gives the current of a
switched-off tap (``off_tap_current_ua``). Sheet and via resistances are the kit's typical values at
typical and fast and the maxima of the SG13G2 Process Specification (sections 2.13 and 2.14) at slow
and cold, scaled with temperature. The rows ``final_stage_vcc_drop`` and ``final_stage_vss_rise``
hold the worst VCC drop and VSS rise at most 10 mV. The figures are given below (``signoff run
signoff/final_stage.toml`` at commits ba9440b, 379af08 and e46c34b, which gave the same figures,
extracted layout, last line ``SIGNOFF PASS``), with those of the six-mux block's first drawing,
whose TopMetal1 rails had one pin each at the left end (rail check on the GDS of commit 725b06f).

=============================================  =======  ======  ======  ======
Figure                                         typical  slow    cold    fast
=============================================  =======  ======  ======  ======
Worst VCC drop, pins to a tap (mV)             2.54     4.54    2.38    2.14
Worst VSS rise (mV)                            2.00     3.21    1.75    1.71
Block VCC current, all on (mA)                 111.4    102.1   98.0    124.4
Block VCC current, post2 off (mA)              87.0     79.5    76.7    97.4
Current of the post2 tap off, two muxes (uA)   0.022    0.085   0.020   0.006
Six-mux first drawing, worst VCC drop (mV)     38.95    59.43   31.60   31.90
Six-mux first drawing, worst VSS rise (mV)     15.95    23.82   12.88   13.14
=============================================  =======  ======  ======  ======

The worst VCC tap is the selector load of the post2 MSB mux next to the buffer, where the current
of the buffer and four muxes meets the middle of the top strap. The worst VSS tap is in the ck8
buffer's tail area. The operating point holds ck8 still, so its current is about 4 mA above the
mean of the edge bench. At slow the point starts from the solution without self-heating, because
the eight-mux block's point met a singular matrix there. The off tap's current is mostly the base
current of its disabled predriver stand-ins' keepers through the off muxes' loads. The fast corner
takes the typical sheet values, because the minima are given only in the process specification's
text, so its drop is slightly overstated. The check covers TopMetal1 and TopMetal2, since the via
stacks below TopVia1 belong to each cell's own wiring. The pending list keeps the ``tool:`` row
``rail_resistance`` for this stand-in.

13. Real-number model
---------------------

The real-number model (``model/``) is SystemVerilog with real-valued nets, one module for each
block of the data path and one for the channel. The top level ``lane_model`` builds the lane from
them with the tap map and steps every module on one tick of 1/16 UI (3.91 ps). Every parameter
comes from short transistor runs at the corner, which the model bench (``benches/model.py``) makes
through the corner's header and netlist, so a circuit change reaches the model at its next run. The
model is built with Verilator for the bench and the tap sweep, and the known-answer tests run the
same sources in Icarus. The channel and the output network share one sampled-response convolution
(``model/response_ladder.sv``). The figures of this section are from the previous sign-off run and
will change with the next one. The modules and their equations are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 24 34 24

   * - Module
     - Block
     - Equation
     - Fitted from
   * - ``ecl_front``
     - lines, level shifters, ECL 2:1 stages
     - retimed latency of 8 UI
     - not fitted, every stage is retimed
   * - ``tap_chain``
     - tap latch chains
     - pre, main, post and post2 streams 1 UI apart, post2 one half-rate latch after post
     - not fitted (section 2.1)
   * - ``final_mux``
     - final 2:1 mux
     - clock-to-output delay, differential swing, two equal poles
     - final-mux output against its ideal data
   * - ``predriver``
     - predriver selector
     - eight pairs, enable k = 2 tap + sign; each enabled pair adds amplitude times
       tanh(v / knee) of its tap with its sign, one pole; no enable gives zero
     - predriver output against the final-mux output
   * - ``driver_slice``
     - driver slice
     - half of each tail current times tanh(v / knee), one pole
     - far-end voltage
   * - ``driver``
     - switch matrix and 16 slices, eight enables a slice
     - sum i of the slices, compressed to i (1 - k (i / i_full)^2)
     - far-end voltage
   * - ``output_network``
     - back-termination, output coil and pads
     - pad voltage for each held step of driver current
     - ac run from the driver node
   * - ``channel``
     - channel with far pads and termination
     - far-end voltage for each held step of pad voltage, flight time as a delay
     - ac run from the driver node
   * - ``far_end``
     - far-end termination
     - differential voltage placed around VTT
     - not fitted

13.1 Fit
^^^^^^^^

The fit uses two decks. The transient deck holds the eight-mux final stage with ck8 through 50 ohm
a side, 32 predrivers with eight enables each, 16 slices, the trim DAC at code 32, the output
coils, pads, channel, far pads and 50 ohm terminations to VTT. Sources of 357 ohm with 0.3 V swing
and 25 ps edges stand in for the tap latches and carry 20 PRBS7 symbols on the map
(-2, 10, -3, -1), so every tap carries data, the minus sign of every tap and the plus sign of main
appear, and the predriver outputs of slices 0, 2, 12 and 15 (pre minus, main plus, post minus,
post2 minus) are probed. Each model record starts after a settle as long as the network and
channel responses together (about 135 symbols), so no record carries the start of the run or the
map before it. The deck runs 1.95 ns under KLU. The ac deck holds the slices at one inner level and drives
a unit differential current into the driver node from 0 to 128 GHz on the model's frequency grid.
The pad and far-end voltages give, by inverse FFT with a held step, the responses of
``output_network`` and of ``channel``. The final mux is fitted to its output, the predriver to its
output on the measured final-mux output, and the slices to the far-end voltage on the measured
predriver outputs through both responses, which is what the far end sees. Each module's one-tick
latency and the fitted delays move every path alike, so they set the latency and not the eye.

The channel's response is checked against its S21. The inverse FFT of S21 between 50 ohm ports,
applied to a 1 UI pulse, differs from a transient pulse of the same channel by 0.068 % of its peak
at every corner (model bench, sign-off run).

The fitted parameters are given below with the rms residual of each fit (model bench, sign-off run,
fitted with the extracted final stage). Tail currents are the slices' own, each moving half its
value into each side of the driver node.

============================================  ===========  ===========  ===========  ===========
Parameter                                     typical      slow         cold         fast
============================================  ===========  ===========  ===========  ===========
Final mux clock-to-output delay (ps)          7.8          7.8          7.8          7.8
Final mux swing, MSB, LSB, differential (mV)  679, 683     676, 685     683, 695     664, 689
Final mux pole (ps, two poles)                9.15         14.06        10.58        6.15
Final mux fit residual (mV rms)               40.9         29.3         41.8         44.2
Predriver amplitude (mV)                      220          222          221          221
Predriver knee (mV)                           144          149          138          143
Predriver pole (ps)                           6.82         8.95         7.82         5.34
Predriver fit residual (mV rms)               9.3          7.8          8.9          11.6
Slice MSB tail (mA)                           0.960        0.890        0.883        1.043
Slice LSB tail (mA)                           0.482        0.453        0.438        0.525
Slice knee (mV)                               40           43           34           51
Slice pole (ps)                               2.23         2.75         2.16         1.35
Driver compression k                          -0.0329      +0.0080      -0.0432      -0.0285
Far-end fit residual (mV rms, % of signal)    2.11 (1.46)  1.56 (0.95)  2.24 (1.78)  1.87 (1.51)
Output network at DC (ohm)                    45.6         56.3         43.2         36.2
Channel flight time (ps)                      234.4        234.4        234.4        234.4
Channel gain at DC, far pads loading          0.9259       0.9259       0.9259       0.9259
Response taps, network and channel            1006, 1018   1009, 1018   1005, 1018   1003, 1018
============================================  ===========  ===========  ===========  ===========

13.2 Eyes
^^^^^^^^^

Three eyes come from the model at the committed map. The record eye uses the lane's 140 PRBS7
symbols, the far-end differential node and the decoder of the transistor lane, with no noise, so it
compares with the transistor lane like for like. The long-pattern eye uses 8191 symbols of PRBS13
(x^13 + x^12 + x^2 + x + 1, successive bit pairs), of which 8127 are compared after the first 64,
by the same sampling rule at the record's latency. The SER 1e-6 eye is an estimate. The cursors at
each of 64 phases are fitted by least squares on the long record (4 pre- and 60 post-cursors), the
other cursors are spread over equally likely levels with 1 mV rms Gaussian noise, 0.01 UI rms
Gaussian jitter mixes neighbouring phases, and each level keeps 1e-6 of its samples beyond the
eye's edge, at the best common phase. The nonlinear part that the cursors leave out is given as the
pulse residual. The figures are given below (model bench, sign-off run, model figures with the trim
DAC at code 32). Record eyes are given for the lower, middle and upper eye, the long pattern and
the estimate for the smallest eye.

==========================  ================  ================  ================  ================
Figure (model)              typical           slow              cold              fast
==========================  ================  ================  ================  ================
Record eye heights (mV)     87.2, 79.3, 80.9  98.4, 85.7, 95.5  74.8, 70.8, 69.9  74.3, 69.1, 70.3
Record eye widths (UI)      0.50, 0.54, 0.50  0.50, 0.53, 0.51  0.49, 0.55, 0.50  0.50, 0.55, 0.50
Record symbol errors        0 of 127          0 of 127          0 of 127          0 of 127
Long pattern (mV, UI)       68.1, 0.469       75.4, 0.475       60.9, 0.473       58.4, 0.480
Long pattern symbol errors  0 of 8127         0 of 8127         0 of 8127         0 of 8127
SER 1e-6 estimate (mV)      55.4              64.5              48.3              48.0
Pulse residual (mV rms)     1.38              1.53              1.33              1.09
Channel loss at 8 GHz (dB)  8.20              8.20              8.20              8.20
==========================  ================  ================  ================  ================

The stretch row asks for an SER 1e-6 estimate of at least 15 mV. The 140-symbol record holds every
run of three symbols but not the worst patterns of the post-cursor tail, so the long-pattern eye is
the smaller. The lane bench fits the model at its own corner with the trim DAC at the code that the
logic found there, so its model eyes (section 6.1) differ from the record eyes above by the trim at
cold and fast. The record eye at slow is shown below (``make model-eye``).

.. image:: plots/model_eye_slow.png

13.3 Trim loop around the model
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

After the model, the bench runs the replica, comparator and DAC fit (``scripts/trim_fit.py``) at
its corner and the trim harness ``tb/trim_run.sv`` around the fitted models. It prints the trim
code, both flip codes, the final state, the cycles of each sequencer step against its time-out, and
the code margin with a 3-sigma comparator offset. A trim fit or trim loop that fails, or a final
state other than mission, fails the bench. In the sign-off run the codes, flip codes, DAC steps and
code margins equal those of the rlm bench (section 6.4) at every corner, and the logic reached
mission with 3 of 256 cycles (reset), 0 of 4,096 (bias wait), 32 of 256 (tap load) and 67 of 1,024
(PRBS check) beside the trim step.

The model bench took 2.65, 2.39, 2.52 and 2.81 CPU minutes at typical, slow, cold and fast in the
sign-off run, against a budget of 4.

14. Logic implementation
------------------------

The logic is taken through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) by
``flow/run.sh`` with ``flow/config.mk`` and ``flow/constraint.sdc``. Yosys reads ``rtl/`` through
read_slang and maps it to the sg13g2 standard cells. The flow places the cells in a square core at
45 % utilisation with one free site beside each cell, builds the clock trees of clk125 and clk250,
routes on Metal2 to Metal5, adds fill and writes the GDS. Repair sees the slow (1.08 V, 125 °C) and
fast (1.32 V, -40 °C) Liberty corners together, with 0.05 ns of setup and 0.1 ns of hold margin,
and the placement seed is fixed. Leaf clusters of the clock tree hold at most 8 sinks, the fanout
that the Liberty allows. The global router keeps 70 % of the Metal2 tracks back
(``flow/fastroute.tcl``), because every Metal1 pin needs Metal2 for its via and a full Metal2
doubled the time of detailed routing.

``make orfs`` runs the flow before sign-off (``scripts/flow_build.py``, beside the IBIS rebuild in
``make test``) and writes a manifest with the checksum of every input it read (``rtl/``, ``flow/``
without the timing script), the flow's path, the build's CPU and the checksum of each result that
the bench reads. The ``flow`` bench (``benches/flow.py``) fails when the manifest is missing or
garbled or any of those differs, and otherwise times the routed design in OpenROAD
with one Liberty corner loaded at a time (``flow/timing.tcl``), the SDC with its derate of 0.95
early and 1.05 late, propagated clocks and the parasitics extracted from the routed layout. The
derate is read back from the constraints that the timer holds, and the violations are counted from
the detailed router's last DRC report. The bench also checks that the netlist of the CMOS branch's
first stage (``cmos_mux2``) takes each line on one latch data input. ``make flow`` builds if needed and
runs the same bench outside sign-off.

14.1 Constraints
^^^^^^^^^^^^^^^^

The ports are constrained as listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 44 28

   * - Ports
     - Constraint
     - Reason
   * - ``clk125``, ``clk250``
     - 8 ns and 4 ns, rising together at 0 ns, 0.1 ns edge, uncertainty 0.1 ns for setup and
       0.05 ns for hold
     - one bench source, clk250 rising at every clk125 edge
   * - ``data``, ``address``, ``write_data``, ``write_enable``
     - input delay 4.0 ns maximum and 0.1 ns minimum against clk125, driven by sg13g2_buf_4
     - launched by the host's clk125 registers, which get half the period
   * - ``read_data``
     - output delay 4.0 ns maximum and 0 ns minimum against clk125, 20 fF
     - captured by the host on the next clk125 edge
   * - ``reset_n``, ``bias_ready``, ``comparator_q``
     - maximum delay 8 ns, no hold check
     - asynchronous, into the release flops and the two-flop synchronisers
   * - ``trim``, ``sel``, ``comparator_clock``, ``comparator_swap``, ``replica_msb``,
       ``replica_lsb``
     - output delay 4.0 ns maximum and 0 ns minimum against clk125, 100 fF
     - read as levels by the DAC, predrivers and StrongARM, settled within the launching cycle
   * - ``lines``
     - output delay 0.18 ns maximum and -0.09 ns minimum against the virtual ck250m, 3.0 ns after
       clk250, 25 fF, transition at most 0.3 ns
     - captured by the CMOS branches on ck250m (section 5.3)

14.2 Results
^^^^^^^^^^^^

The figures below come from the ``flow`` bench (``signoff sim`` at commit 6bc7fac on the routed
layout that ``make orfs`` built from the four-tap RTL, timed with the kit's Liberty, ck250m 3.0 ns
after clk250 with the output delays of section 5.3). The rows of the specification are in section
6.8.

===================================  ==============  ==============
Figure                               slow            fast
===================================  ==============  ==============
Worst setup slack (ns)               0.2683          2.2181
Worst hold slack (ns)                0.3016          0.0947
``lines`` setup, hold slack (ns)     1.4724, 1.9355  2.2181, 1.3794
Cells without fill                   8,264
Core area (um²)                      274,675
===================================  ==============  ==============

At slow the worst path is a setup path inside the PRBS checker (check state to the held error
word). At fast the worst path is a hold path from the ``source`` register to the gearbox's word
register. ``mux_on`` is timed as an output to the analog side like ``sel``. ``make orfs`` took
32.47 CPU minutes on two cores in that build (20 minutes of wall on a loaded machine, 20.76 CPU
minutes for the three-tap logic in the CI run of b38244a), against the budget of 15 in the
architecture, and the two timing runs of the bench 0.19. Detailed routing went from 1,208
violations after its first iteration through 143, 67, 1 and 1 to 0, and the antenna repair added
two diodes. The same build on six cores gave an identical layout (``6_final.odb`` byte for byte) in
16 minutes of wall and 35.52 CPU minutes, so ``make test`` routes on six cores. Lower
utilisation, layer adjustments and pin-access settings did not lower the first count. Skipping the
timing repair on global-route parasitics saved 2.5 CPU minutes but took 0.17 ns of slow setup
slack, so the repair stays.

14.3 What the flow does not check
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The flow does not check everything that a tape-out needs. The flow's own LVS is not run, because
the stock ``make lvs`` fails as installed. Apart from the detailed router's own count there is no
DRC, and no KLayout DRC deck is run on the flow's GDS. Antenna violations are repaired and counted
by the flow (0 after routing) but are not signed off. One parasitic extraction with the flow's
nominal OpenRCX rules serves both corners, and the typical corner is not timed.

15. IBIS model
--------------

The driver is delivered with an IBIS 5.1 file, ``ibis/pamdrv13.ibs``, for board and channel
simulation. ``ibis/make_ibis.py`` (``make ibis``) generates it from ngspice runs of the transistor
driver, which are the extracted final stage, the 32 predrivers, the 16 slices, the trim DAC and the
bias, with sources standing in for the tap latches. All 16 slices sit on the main tap, and the
driver switches the full PAM4 swing, MSB and LSB together, from symbol 0 to symbol 3 and back. Each
corner runs with the trim code that the RTL trim loop settles on around that corner's fitted
replica and comparator. The file is committed with its generator, ``make test`` rebuilds it before
sign-off, and sign-off holds the committed file equal to the rebuilt one.

15.1 Models and columns
^^^^^^^^^^^^^^^^^^^^^^^

The file holds one component, ``pamdrv13``, with two models behind the model selector
``pamdrv13_tx_select``. The models are listed below with the corner behind each column and the
trim code used there (``make ibis`` runs, extracted final stage).

====================  ======  =======  =========  ======  =======  =========
Model                 Column  Corner   MOS, R,    Tj      VCC      Trim code
                                       C, HBT
====================  ======  =======  =========  ======  =======  =========
``pamdrv13_tx``       typ     typical  tt, typ    25 °C   2.500 V  32
``pamdrv13_tx``       min     slow     ss, wcs    125 °C  2.375 V  32
``pamdrv13_tx``       max     fast     ff, bcs    -40 °C  2.625 V  31
``pamdrv13_tx_cold``  typ     cold     ss, wcs    -40 °C  2.375 V  33
====================  ======  =======  =========  ======  =======  =========

The I-V tables, waveforms, ramps, voltage range and temperature range follow the corners of the
columns. C_comp and the package values list the typical value first and then the smaller and the
larger of the other two, as IBIS orders them, so their min column belongs to the fast corner. Both
models name the AMI model of section 16 in their algorithmic model section.

15.2 Tables
^^^^^^^^^^^

The IBIS buffer is placed at the driver node, the node of the 32 collectors, the 16 rsil legs and
the bus wiring, and the output coil and the pad follow it as the pin parasitics. Each corner takes
four ngspice runs. An ac run at symbol 0 gives C_comp, and a transient of symbols 0, 3 and 0 into
50 ohm to VCC at both sides gives the rising and falling waveforms and the ramps. Two DC sweeps of
the p side, at symbol 0 and symbol 3 with the n side on the 50 ohm fixture, give Pulldown and
Pullup. The pad cell and the coil alone give the clamps and the pin values.

Each sweep steps a behavioural source through exactly the table voltages, walking out from the
state's operating point, because a first point at -VCC does not converge. The driver tables start
at -2.0 V on the pin instead of -VCC. Below about -2.2 V the forward base-collector junctions of the
driver HBTs carry over 0.7 A from VCC, and the transistor model finds no operating point with
self-heating on, so simulators extrapolate the tables there. Pullup and Pulldown each hold the
whole state of one side, because the 40 ohm back-termination to VCC conducts in both states. The
ESD diodes sit at the pad, behind the coil, so they are kept out of the driver tables, and the
clamp tables are the pad cell alone with its current split by the terminal that carries it.

C_comp is the capacitance a side of the driver node, from its differential admittance over 10 MHz
to 8 GHz as the return-loss bench fits it, plus the coil's shunt capacitance at its driver end.
C_pin is the pad cell at 0.25 V below VCC plus the coil's shunt capacitance at its pad end. L_pin
and R_pin are the coil's series inductance and resistance at 8 GHz from -1/Y21, as in section 6.2.
The component has no package, so the package section repeats the pin values.

The waveforms are taken at the driver node with the coil and pad removed, into R_fixture = 50 ohm
to V_fixture = VCC, at 1 ps steps over 500 ps. Every column starts 50 ps before the typical
corner's 50 % crossing, so each corner keeps its own delay. With constant data the final stage's
8 GHz clock leaves a 16 GHz ripple on the low level (section 15.3), which the waveforms keep, so
their low ends can differ from the DC low level by up to 30 mV. The 20-80 % times and the ramps
are therefore taken against the DC levels of the I-V tables.

The driver decks carry 100 Gohm from every node to ground (``.options rshunt``), which moves no
table value by more than 20 nA. Without them the self-heating npn13G2's predictor, which divides by
time steps that a DC sweep never sets, made many sweep points restart by gmin stepping. Each state
is swept once, and each saved vector is released after the last stress line that reads it. A
whole build took 11.36 CPU minutes in the CI run of b38244a (11.05 and 12.83 in two other builds,
24.7 before these changes), about 3.5 minutes of wall time with four ngspice runs at once
(``IBIS_JOBS``), and every build gave the same file byte for byte. The waveform runs read the
npn13G2 stress as the benches do. With sources standing in for the tap latches they miss the
device rule as the benches of section 6.6 do, on the final-mux data pairs (Vbc 0.414 V at typical
and 0.423 V at fast, Vce 0.397 V at slow, CI run of b38244a), and the case stands on the pending
list as ``bench_device_rule``.

15.3 Key figures
^^^^^^^^^^^^^^^^

The figures of one side at each corner are listed below (``make ibis`` runs, extracted final stage,
every other block schematic). They are from the builds before the new pad, rail clamp, predriver
loads, bias cell and final stage, and the committed file was rebuilt with those at commit 1c2ad08.
The levels are those of the p side into the 50 ohm fixture at the driver node, from the I-V tables.
The output resistance is the slope of each table at its level, and R ac is the real part of the
driver node's admittance at symbol 0.

===========================================  ============  ============  ============  ============
Figure                                       typical       slow          fast          cold
===========================================  ============  ============  ============  ============
Low level, high level (V)                    1.981, 2.500  1.785, 2.372  2.177, 2.625  1.923, 2.375
Swing a side (V)                             0.518         0.587         0.449         0.452
Output resistance, low and high state (ohm)  39.95, 39.99  59.70, 59.83  27.50, 27.53  36.32, 36.34
R ac of the driver node (ohm)                40.22         60.30         27.62         36.56
Rising, falling edge 20-80 % (ps)            11.61, 8.86   16.68, 13.28  8.76, 6.28    11.75, 8.62
C_comp (fF)                                  225.0         256.1         210.8         232.7
Driver node without the coil's end (fF)      220.1         251.2         205.8         227.8
C_pin (fF)                                   155.7         168.4         143.1         163.8
Low-level ripple, peak to peak (mV)          54.4          33.9          55.4          51.6
===========================================  ============  ============  ============  ============

The pin section gives the typical corner's R_pin, L_pin and C_pin. The edges are those of the
driver node into 50 ohm without the coil and pad, so they are faster than the edges at the pad.

15.4 Use
^^^^^^^^

The model selector ``pamdrv13_tx_select`` is assigned to both pins, ``pad_p`` and ``pad_n``, which
the differential pin section pairs with ``pad_n`` inverting. ``pamdrv13_tx`` with its typ, min and
max columns covers the typical, slow and fast corners, and ``pamdrv13_tx_cold`` covers -40 °C at the
low supply. The far end must be DC-coupled and terminate each side in 50 ohm to VTT, the corner's
VCC, as the file's [Notes] state (section 5.4). The tables hold all 16 slices on the main tap, so
the FFE taps, the de-emphasis and the level trim are left to the AMI model.

16. IBIS-AMI model
------------------

The transmitter's IBIS-AMI model ``pamdrv13_tx`` is a C++17 library built by g++. ``make ami``
writes ``build/ami/pamdrv13_tx.so`` beside its parameter file ``pamdrv13_tx.ami`` and a copy of the
IBIS file, whose two models name it. The library holds the committed tap map and the trimmed PAM4
levels of each corner. The analog part of the link (driver, pins, channel and far end) comes from
the IBIS tables, so the library holds only the equaliser and the level map.

The corner data are generated. ``make ami-corners`` runs ``ami/make_corners.py``, which fits the
lane model at each corner with the trim code that the logic's trim loop finds there and writes
``ami/corners.h``. The file is committed with its generator, and the lane bench holds it to the
circuit (section 16.4).

16.1 Parameters
^^^^^^^^^^^^^^^

The parameter file declares the parameters below.

========================  =====  =====================================
Parameter                 Usage  Value
========================  =====  =====================================
``AMI_Version``           Info   7.0
``Init_Returns_Impulse``  Info   True
``GetWave_Exists``        Info   True
``Modulation``            Info   PAM4
``corner``                In     typical (default), slow, cold or fast
========================  =====  =====================================

The corner must match the IBIS column in use: typical with the typ column of ``pamdrv13_tx``, slow
with min, fast with max, and cold with ``pamdrv13_tx_cold``. An unknown corner makes AMI_Init
return 0 with a message that lists the four corners.

16.2 Equations
^^^^^^^^^^^^^^

Each slice adds its MSB and LSB tail currents with signs m and l (+1 or -1), so the driver node
carries the fraction f = (I_msb m + I_lsb l) / (I_msb + I_lsb) of full scale. The lane model
compresses it as f (1 - c f²), and the library's level of a symbol is that value scaled so that the
outer levels are -1/2 and +1/2 of a unit swing, the full PAM4 swing that the IBIS waveforms carry.
The fitted currents, compression and inner levels of each corner are given below (``make
ami-corners``, model fitted at the corner with the eight-mux final stage, as committed in
``ami/corners.h`` at commit ab79460).

=======  =========  ===========  ===========  ========  ============
Corner   Trim code  I_msb (mA)   I_lsb (mA)   c         Inner levels
=======  =========  ===========  ===========  ========  ============
typical  32         0.95151      0.48547      +0.00557  ±0.16297
slow     32         0.86806      0.45231      +0.01222  ±0.15919
cold     33         0.88454      0.44758      -0.00734  ±0.16294
fast     31         1.04164      0.52279      -0.02429  ±0.16233
=======  =========  ===========  ===========  ========  ============

AMI_GetWave gives each input sample the symbol of the nearest ideal level of -1/2, -1/6, 1/6 and
1/2, replaces it by that symbol's trimmed level x[n] and applies the tap map at the bit time T, in
samples::

   y[n] = (p x[n] + m x[n - T] + q x[n - 2T] + r x[n - 3T]) / 16

with p = -1, m = +11, q = -4 and r = 0 slices (``settings/tap_map.txt``, post2 as r), so the
pre-cursor tap adds 1 UI of latency. The first call holds its first level as the history, three bit
times long, so a record starts settled. AMI_Init applies the same four taps to the impulse response
it is given and returns it, leaving any aggressor rows unchanged. The lane's AMI step refuses a
library whose taps differ from ``settings/tap_map.txt``. The bit time must be a whole number of sample intervals.

16.3 Use with pyibis-ami
^^^^^^^^^^^^^^^^^^^^^^^^

The library loads in pyibis-ami 10.1. The example below initialises it at the slow corner with an
impulse response ``h`` (V/s) sampled every ``dt`` and runs a PAM4 wave of ideal levels through it.
Note that the properties of the initializer are set after it is built, because its keyword
overrides bypass their setters.

::

   from pyibisami.ami.configurator import AMIParamConfigurator
   from pyibisami.ami.model import AMIModel, AMIModelInitializer

   config = AMIParamConfigurator(open("build/ami/pamdrv13_tx.ami").read())
   init = AMIModelInitializer({"root_name": config.root_name, "corner": "slow"},
                              info_params=config.info_ami_params)
   init.sample_interval = dt          # 62.5 ps / 32
   init.bit_time = 62.5e-12
   init.channel_response = list(h)

   model = AMIModel("build/ami/pamdrv13_tx.so")
   model.initialize(init)
   print(model.msg)                   # corner, trim code, taps and levels
   out, _, _ = model.getWave(wave)    # wave holds -0.5, -1/6, 1/6 and 0.5

pyibis-ami's initialize discards AMI_Init's return value, so a caller must check ``model.msg`` for
the model's error message, as ``scripts/ami_lane.py`` does.

16.4 Agreement with the transistor lane
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``scripts/ami_lane.py`` builds the AMI lane from the IBIS file. It reads the corner's column with
pyibis-ami's reader and reads the waveform tables itself, because pyibis-ami 10.1 skips them. The
buffer becomes a Thevenin source behind the output resistance R with C_comp at the driver node,
whose voltage reproduces each waveform v(t) in its fixture::

   v_th = v + R (C_comp dv/dt + (v - V_fixture) / R_fixture)

R is the mean of the Pullup slope at the high level and the Pulldown slope at the low level, with
the clamps' conductance over the swing in parallel. C_comp takes its max column at slow and its min
column at fast, as IBIS orders it by value. Each side then carries R_pin and L_pin in series and
C_pin to ground, the project's channel, the far pads and 50 ohm to VTT, as in the lane. One short
ngspice run gives the far-end differential step response, which initialises the library. GetWave
runs the lane's 140 PRBS7 symbols at 32 samples a UI, held at symbol 0 for 64 UI before and at the
last symbol for 24 UI after. Its output convolved with the step response is the far-end record, and
the lane's decoder compares the same 127 symbols by the same sampling rule as for the transistors.

The lane bench runs this step after the transistor lane at its corner and prints the AMI eyes,
``ami_eye_error_pct`` (the largest error of the three inner eye heights against the transistors,
at most 20 % by the specification's agreement row) and ``ami_level_drift_pct``. The drift is the
largest difference of the levels in ``ami/corners.h`` against the levels fitted in that run, in %
of the swing, and the project row ``ami_level_drift`` holds it at most 2 %, so a circuit change that
makes the corner table stale fails the sign-off. The AMI step adds about 0.08 CPU minutes to the
lane.

The agreement is given below (the lane bench's AMI step in the previous sign-off run, against its
transistor lane with the extracted final stage, with the IBIS file and corner table of that time).
The same figures came from ``scripts/ami_lane.py`` on the transistor records of the previous
sign-off run. The largest ``ami_level_drift_pct`` was 3.0e-5 % (typical).

=======  ===================  ===================  ================  =======  ==========
Corner   Transistor eye       AMI eye heights      AMI eye widths    AMI      AMI eye
         heights (mV)         (mV)                 (UI)              errors   height
                                                                     of 127   error (%)
=======  ===================  ===================  ================  =======  ==========
typical  83.84, 74.05, 79.11  82.49, 72.56, 74.69  0.53, 0.55, 0.52  0        5.60
slow     90.85, 85.63, 86.76  94.81, 81.10, 81.68  0.50, 0.53, 0.49  0        5.86
cold     68.77, 68.58, 64.26  69.22, 61.31, 62.44  0.53, 0.57, 0.52  0        10.60
fast     68.86, 66.00, 67.48  69.93, 64.80, 66.90  0.52, 0.55, 0.52  0        1.83
=======  ===================  ===================  ================  =======  ==========

The AMI eyes are 0.03 to 0.07 UI wider than the transistors' (section 6.1). The AMI record is linear
and carries none of the transistor lane's clock ripple or tap-to-tap timing, which is the likely
cause, though it was not isolated. The largest height error is the cold corner's middle eye,
10.6 % low.

17. Crossed corners
-------------------

The four corners of section 5 move process, supply and temperature together. Five crossings inside
the same ranges (each supply ±5 %, junction temperature -40 to 125 °C, the kit's MOS, resistor,
capacitor and HBT corners) guard against a block closed on a lucky pairing. They are listed in
``settings/crossed_corners.toml`` in the fields of a sign-off corner and are given below, with the
short names used in this section's tables: slow_cold_high (SCH), fast_hot_low (FHL), slow_hot_high
(SHH), fast_mos_slow_passives (FMSP) and slow_mos_fast_passives (SMFP).

======================  ===  =========  ======  =======  ======  ==================================
Crossing                MOS  R, C, HBT  VDD     VCC      Tj      Reason
======================  ===  =========  ======  =======  ======  ==================================
slow_cold_high          ss   wcs        1.26 V  2.625 V  -40 °C  highest Vbe with the most supply,
                                                                 so the largest collector voltages,
                                                                 with the slowest CMOS branch
fast_hot_low            ff   bcs        1.14 V  2.375 V  125 °C  least ECL headroom, leakiest CMOS
                                                                 and the shortest hold at the first
                                                                 ECL latch
slow_hot_high           ss   wcs        1.26 V  2.625 V  125 °C  most power and self-heating,
                                                                 largest collector voltages while
                                                                 hot
fast_mos_slow_passives  ff   wcs        1.14 V  2.375 V  125 °C  rsil at its highest (7.98 ohm/sq
                                                                 and +31 % at 125 °C), so the
                                                                 largest back-termination and pad
                                                                 swing, and the lowest driver Vce
slow_mos_fast_passives  ss   bcs        1.26 V  2.625 V  -40 °C  rsil at its lowest (6.02 ohm/sq
                                                                 and -20 % at -40 °C), so the
                                                                 smallest back-termination, with
                                                                 device stress on the most supply
======================  ===  =========  ======  =======  ======  ==================================

17.1 Benches
^^^^^^^^^^^^

The crossings are signed off on the short benches in a configuration of their own,
``signoff/crossed.toml`` (kind models), which ``make test`` runs beside the other two. It holds the
five crossings as its corners and runs ``return_loss`` and ``rlm`` (no mismatch sample) at each.
Its 11 rows hold return loss, RLM after trim and the device rule of the predriver and driver pairs.
The ``rlm`` bench prints the predriver and driver pairs' stress apart, each with its device. The
``return_loss`` bench takes the driver bases from predriver loads and an nbias tail mirror, so its
static levels follow the corner as the predriver's do.

``make crossed`` runs ``scripts/crossed_corners.py`` outside sign-off. For each crossing it writes
the header as sign-off does (the kit's ``.lib`` sections, the bond pad, ``.option seed=1``,
``.temp``, ``.param vdd`` and ``vcc`` and the coil model), writes each bench's cells from
``signoff/lane.toml``, with the drawn final stage from its extraction, and sets the ``SIGNOFF_*``
environment and a ``.spiceinit`` with one thread and the kit's OSDI models. It then runs
``return_loss``, ``rlm`` (no mismatch sample), ``model`` and ``branch``, and the block decks
``ecl_front`` and ``driver`` through ``make block-NAME`` with the crossing's header. At most two
benches run at once. Each bench's figures go to ``build/crossed/results_*.txt`` and a short table
to ``build/crossed/summary_*.txt``, and the target exits non-zero when a bench fails. ``ONLY`` and
``BENCHES`` pick crossings and benches.

``make crossed-lane`` runs the whole lane bench at each crossing in the same way, with the
extracted final stage, ``CROSSED_WORKERS`` crossings at a time (one by default). It passes
``--skip-ami`` (``CROSSED_LANE_OPTIONS``), because the AMI model holds only the four locked
corners. It is run once for each change of the data path, and its results are recorded in section
17.4.

17.2 Results
^^^^^^^^^^^^

The predriver's loads are 300 ohm common and 175 ohm a side of rppd at its 0.8 mA tail from the
bias line, which put its high level 0.25 V and its low level 0.41 V under VCC at typical, a swing of
0.15 V (0.21 V with the earlier 250 ohm loads). At 125 °C the input pairs keep the device rule only
while the low level stays within Vbe - 0.4 V of the final mux's high level, and the driver pairs
only while the high level lies at least 0.27 V under VCC with rsil at its highest, so about 0.17 V
is left for the swing there, whatever sets it. Both drops follow rppd and the tail mirror, up to
1.10 times the typical ones at FMSP. The levels below VCC are given below in volts (operating point
of one predriver a slice input, final-mux levels 0.1 and 0.4 V under VCC from fixed sources, far
end at die VCC, schematic). The slow corner and SHH did not converge in this operating-point deck,
which has no node sets, and are covered by the benches below.

==========  ==========  =========  ===============  ================
Corner      High level  Low level  Input pair Vbc   Driver pair Vce
==========  ==========  =========  ===============  ================
typical     0.252       0.410      0.310            0.618
SCH         0.273       0.444      0.344            0.730
FHL         0.231       0.376      0.276            0.471
FMSP        0.277       0.447      0.347            0.470
SMFP        0.229       0.375      0.275            0.731
==========  ==========  =========  ===============  ================

The rows of ``signoff/crossed.toml`` are given below with the worst figure over the five crossings
and where it lies (``signoff run -j 2 signoff/crossed.toml`` at commit d082d7e, schematic, last line
``SIGNOFF PASS``, 11 of 11 rows met in 11.85 CPU minutes).

=================================  =============  ========  ========
Row                                Limit          Worst     Crossing
=================================  =============  ========  ========
``crossed_return_loss``            8 dB or more   11.07 dB  SMFP
``crossed_rlm_trimmed``            0.95 or more   0.9559    FMSP
``crossed_predriver_vbc``          0.4 V or less  0.383 V   FMSP
``crossed_predriver_vce_min``      0.4 V or more  0.440 V   FMSP
``crossed_predriver_vce_max``      1.4 V or less  0.920 V   SMFP
``crossed_driver_vbc``             0.4 V or less  0.340 V   FMSP
``crossed_driver_vce_min``         0.4 V or more  0.435 V   FMSP
``crossed_driver_vce_max``         1.4 V or less  1.258 V   SCH
``crossed_driver_vbc_static``      0.4 V or less  0.329 V   SHH
``crossed_driver_vce_min_static``  0.4 V or more  0.444 V   SHH
``crossed_driver_vce_max_static``  1.4 V or less  1.252 V   SCH
=================================  =============  ========  ========

The figures at each crossing are given below (``scripts/crossed_corners.py --benches return_loss
rlm`` at commit d082d7e, schematic). The driver figures marked static come from ``return_loss``,
the others from ``rlm`` behind the predrivers.

================================  ============  ============  ============  ============  ============
Figure                            SCH           FHL           SHH           FMSP          SMFP
================================  ============  ============  ============  ============  ============
Return loss to 8 GHz (dB)         16.48         18.33         12.07         12.03         11.07
RLM after trim                    0.9854        0.9596        0.9589        0.9559        0.9850
RLM untrimmed                     0.9854        0.9497        0.9492        0.9461        0.9850
Trim code                         32            31            31            31            32
Predriver Vbc (V)                 0.379         0.310         0.367         0.383         0.305
Predriver Vce, least, most (V)    0.572, 0.894  0.481, 0.762  0.455, 0.742  0.440, 0.740  0.620, 0.920
Driver Vbc (V)                    0.255         0.316         0.340         0.340         0.229
Driver Vce, least, most (V)       0.659, 1.258  0.435, 1.036  0.436, 1.111  0.435, 1.118  0.664, 1.186
Driver Vbc, static (V)            0.178         0.299         0.329         0.329         0.153
Driver Vce, static, least (V)     0.731         0.449         0.444         0.445         0.736
================================  ============  ============  ============  ============  ============

The smaller swing costs RLM. The driver's MSB pair is not fully switched by it at 125 °C, so the MSB
step shrinks about 4 % against the LSB's 3 %, and the replica, whose bases are 0.36 V apart, does
not see it, so the trim cannot take it out. RLM after trim at the crossings is 0.9559 to 0.9854
(0.9836 to 0.9919 with the 250 ohm loads), and untrimmed it falls under 0.95 at the three 125 °C
crossings, where the trim restores it. At the locked corners RLM after trim is 0.9725, 0.9535,
0.9824 and 0.9855 at typical, slow, cold and fast, from 0.9875, 0.9853, 0.9945 and 0.9925 (the same
script at the locked corners, commit d082d7e, schematic). At cold the trim moves the code away from
a better untrimmed figure (code 33, 0.9824 against 0.9917). The lane at slow decodes 0 of 127 with
its smallest eye 79.2 mV and 0.443 UI, against 85.6 mV and 0.44 UI before, and at cold 0 of 127
with its smallest eye 65.2 mV (``signoff sim`` of the lane at commit d082d7e, extracted final
stage).

The earlier runs of ``make crossed`` were made on the schematic before the final stage was drawn,
with six ``final_mux`` instances and a ``ckbuf`` instance where the ``final_stage`` cell now stands
and with the predriver's 250 ohm loads, and have not been repeated on the present circuits. They
were two runs side by side with the cells of that time (the lane's 40 ns power-up, the
level-shifter sources at 0.09 mA, the replica's high level at VCC - 0.24 V): ``return_loss`` and
``ecl_front`` at every crossing in one, and ``rlm``, ``model``, ``branch`` and ``driver`` at every
crossing in the other. What was not run is listed below.

* ``ecl_back`` failed at slow_cold_high with a measurement that did not run (its data-order measure
  was placed at a negative time), and the run was stopped for time, so it has no figure at any
  crossing. That deck has since been removed, and the lane measures its crossings (section 6.10).
* The model bench exits with a failure at every crossing, because ``settings/tap_map.txt`` records
  a margin at the locked corners only, so its drift row has no reference there. It prints its other
  figures, which are given below.
* The ``driver`` block deck ran at the three 125 °C crossings. At the two -40 °C crossings it had
  reached 0.55 ns of its record in 1 ps steps after 30 and 36 CPU minutes and was stopped, so it
  has no figure there ("stopped" below).

Every figure of those runs below is from the schematic with wire loads, except the model's eyes,
which are model figures from parameters fitted at the crossing. Return loss, RLM, branch errors and
the latch margins are held to their rows in the locked limits, and the npn13G2 figures to the
device rule of section 6.6. The command benches take the smallest Vce while a device conducts at
least half its peak current. The block decks (``driver``, ``ecl_front``) take it over the whole
run, and ``ecl_front``'s smallest Vce (0.28 to 0.49 V) belongs to latch hold pairs that carry no
current while they read it, so it is left out. Misses are marked with an asterisk.

================================  ==========  ==========  ==========  ==========  ==========
Figure                            SCH         FHL         SHH         FMSP        SMFP
================================  ==========  ==========  ==========  ==========  ==========
Return loss to 8 GHz (dB)         16.48       18.40       12.15       12.11       11.07
Driver node R a side (ohm)        36.4        45.4        60.0        60.0        27.6
Driver node C a side (fF)         226         224         256         258         206
RLM after trim                    0.9919      0.9836      0.9880      0.9842      0.9894
RLM untrimmed                     0.9919      0.9737      0.9782      0.9744      0.9894
Trim code                         32          31          31          31          32
Code margin at 3 sigma (codes)    20.8        21.9        24.2        23.7        18.1
Branch errors, of 64 bits         0           0           0           0           0
Latch setup, hold (ps)            261, 192    315, 150    238, 210    311, 154    266, 188
Front-end ECL order errors        0           0           0           0           0
Model record eye (mV, UI)         74.8, 0.50  80.2, 0.50  91.2, 0.50  89.6, 0.50  64.0, 0.50
Model PRBS13 eye height (mV)      65.0        70.8        79.0        78.3        54.8
Model SER 1e-6 estimate (mV)      51.8        59.5        68.8        68.4        44.3
Worst Vbc (V), branch             0.404*      0.360       0.390       0.389       0.358
Worst Vbc (V), rlm                0.441*      0.363       0.429*      0.446*      0.357
Worst Vbc (V), model fit decks    0.430*      0.373       0.433*      0.440*      0.376
Worst Vbc (V), return_loss        0.253       0.322       0.397       0.399       0.178
Worst Vbc (V), driver block       stopped     0.361       0.425*      0.445*      stopped
Worst Vbc (V), ecl_front block    0.402*      0.356       0.391       0.388       0.416*
Smallest Vce (V), branch          0.544       0.418       0.431       0.431       0.566
Smallest Vce (V), model fit       0.503       0.397*      0.360*      0.359*      0.546
Smallest Vce (V), return_loss     0.656       0.426       0.377*      0.376*      0.712
Smallest Vce (V), driver block    stopped     0.420       0.385*      0.368*      stopped
Largest Vce (V), branch           1.287       1.142       1.359       1.207       1.195
Largest Vce (V), model fit        1.212       1.189       1.358       1.206       1.169
Smallest tail margin (V), branch  0.177       0.152       0.150       0.177       0.156
Smallest tail margin (V), model   0.384       0.247       0.469       0.231       0.391
================================  ==========  ==========  ==========  ==========  ==========

Every row of the locked limits that these benches print is met at every crossing: return loss
11.07 dB or more, RLM 0.9836 or more after trim, no branch errors with 150 ps or more of latch
margin, and the model's SER estimate 44.3 mV or more. The CPU minutes a run were under 0.1 for
``return_loss``, 0.91 to 1.13 for ``rlm``, 1.91 to 2.32 for ``model``, 3.25 to 7.10 for ``branch``
(7.10 at fast_hot_low, where its start falls back on the 25 °C solution), 6.48 to 7.34 for
``ecl_front`` and 7.20 to 10.19 for the ``driver`` deck where it finished.

17.3 Misses
^^^^^^^^^^^

The earlier runs missed the device rule at four of the five crossings, in the cases below. The
predriver and driver cases are mended by the predriver loads of section 17.2 and met in
``signoff/crossed.toml``. The others stood on the pending list as ``crossed_device_rule`` until the
whole four-tap lane met the rule at slow_cold_high (``make crossed-lane`` at 0abe890, section 20),
and their causes are likely ones, not isolated by runs of their own.

.. list-table::
   :header-rows: 1
   :widths: 28 38 34

   * - Case
     - Likely cause
     - Fix
   * - Predriver input pair Vbc 0.43 to 0.45 V at SCH, SHH and FMSP
     - The pair's base follows the final mux's high level near VCC, while its collector sits at
       the predriver's low level, which falls with the load current. With VCC 5 % high or wcs
       rppd the load drop grows.
     - Mended. Per-side loads of 175 ohm give 0.383 V at most (section 17.2).
   * - Driver Vce 0.37 to 0.39 V and Vbc 0.425 to 0.445 V at 125 °C (``return_loss``,
       ``driver`` block deck at SHH and FMSP)
     - The pad's swing grows with wcs rsil at 125 °C (60 ohm a side), so the on transistor's
       collector falls under its base from the predriver. The ``return_loss`` bench also held
       the bases on fixed sources, 0.24 V under VCC, where the predriver's high level grows to
       0.277 V.
     - Mended in ``return_loss`` and ``rlm``, whose driver pairs keep 0.435 V or more. The
       ``driver`` block deck was not rerun.
   * - Final-mux pair Vbc 0.433 V and Vce 0.36 V at 125 °C (model fit decks at SHH and FMSP,
       0.397 V at FHL), and Vce 0.28 V during the whole lane's record at FHL (earlier circuits)
     - The final mux's 26 ohm loads at 12 mA leave little room between the Vbc and Vce rules at
       125 °C, where Vbe is about 0.15 V lower than at typical. The data pair's base sits at the
       input buffer's high level 0.08 V under VCC.
     - Open. A deeper input-buffer level gains about 70 mV and a smaller selector swing (21 ohm
       loads) the rest, or the buffer's high level from a Vbe reference as the clock buffers
       have. The model fit decks were not rerun with the new predriver.
   * - Latch hold pair Vbc 0.402 to 0.404 V at SCH (branch slave latch, ``ecl_front`` second
       stage), 0.415 V on ``xs2msb0.xb2.xq4`` in the whole lane at SCH (earlier circuits), clock
       pair 0.416 V in ``ecl_front`` at SMFP
     - A latch's hold pair sees its own swing as Vbc, largest with wcs rppd and VCC 5 % high.
       The clock pair figure comes from the block deck's own clock source, not from ``ckbuf``.
     - Latch and selector loads of l = 5.0 um instead of 5.5 um (about 8 % less swing). The
       branch bench at SCH then reads 0.371 V (``make crossed ONLY=slow_cold_high
       BENCHES=branch`` at 8d2819e) and the ``ecl_front`` deck 0.370 V there; the four locked
       corners were rerun in CI (section 6.6). The whole lane at SCH then keeps every ECL
       pair at or under 0.375 V (section 17.4), and a final-mux pair reaches 0.401 V there, so
       the row stays open.

17.4 Whole lane at the crossings
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``make crossed-lane CROSSED_WORKERS=2`` was run once at 1c2ad08 (extracted final stage, every
other block schematic). The AMI model holds the four locked corners only, so its step was not run
at the crossings. The results are given below. SCH is slow_cold_high, FHL fast_hot_low, SHH
slow_hot_high, FMSP fast_mos_slow_passives and SMFP slow_mos_fast_passives.

After the ECL latch loads were shortened and the master-output capacitors added, the lane was run
once more at SCH (``make crossed-lane ONLY=slow_cold_high`` at ab578c9, 18.0 CPU minutes). It
decodes 0 of 127 symbols, with eye heights 79.7, 70.1 and 74.8 mV, widths 0.48, 0.49 and 0.46 UI,
19.31 pJ/bit and a model height error of 5.6 % (width 0.049 UI). The smallest crossing margin is
the tap hold, 23.6 ps at ``xchainmsb.xposte``. Every ECL pair keeps Vbc at or under 0.375 V
(``xs2msb1.xq2``), where a second-stage hold pair read 0.409 V before, but the final-mux pair
``xfinalprelsb_xq4`` reaches 0.401 V. Vce stays within 0.548 and 1.314 V while conducting. The
other crossings were not rerun, and the table below is that of 1c2ad08.

==========================================  ==================  ==================  ==================  ==================  ==================
Figure                                      SCH                 FHL                 SHH                 FMSP                SMFP
==========================================  ==================  ==================  ==================  ==================  ==================
Symbol errors, of compared                  0 of 127            0 of 127            0 of 127            0 of 127            0 of 127
Eye heights (mV)                            79.5, 70.2, 75.1    88.4, 72.2, 83.8    101.5, 83.9, 95.8   103.5, 83.4, 98.0   65.1, 60.4, 63.9
Eye widths (UI)                             0.48, 0.49, 0.47    0.48, 0.46, 0.46    0.46, 0.44, 0.45    0.47, 0.44, 0.45    0.48, 0.50, 0.47
Energy (pJ/bit)                             19.31               17.69               19.21               17.24               19.87
Lowest die VCC (V)                          2.424               2.181               2.436               2.192               2.420
Trim code, final state                      32, mission         31, mission         31, mission         31, mission         32, mission
Worst Vbc (V)                               0.409               0.347               0.398               0.392               0.357
Smallest Vce while conducting (V)           0.535               0.444               0.407               0.416               0.561
Smallest switched tail margin (mV)          133                 116                 114                 137                 116
Hold at ck4, tap chains, final muxes (ps)   9.3, 10.1, 19.7     7.3, 8.8, 17.4      11.5, 12.5, 23.2    11.4, 12.7, 23.3    6.0, 6.9, 14.9
Model eye height error (%)                  5.5                 5.5                 4.1                 4.2                 5.9
CPU minutes                                 19.5                22.9                18.2                18.4                19.2
==========================================  ==================  ==================  ==================  ==================  ==================

Every crossing decodes without error. The device rule is met at four crossings and missed at
slow_cold_high, where the hold pair of a second-stage latch (``xs2lsb0.xb2.xq3``) reaches 0.409 V,
against 0.415 V at ``xs2msb0.xb2.xq4`` in the whole lane before the predriver change. The final-mux
pair that fell to 0.28 V Vce at fast_hot_low in that earlier run now keeps 0.444 V or more. The hold
margins at ck4 and the tap chains fall under 10 ps at FHL and SMFP, as they do at typical and fast
(section 6.10). The smallest eye, 60.4 mV at SMFP, is set by rsil at its lowest.

18. ESD protection
------------------

Each output pad carries four diodevdd_2kv diodes to VCC and one diodevss_2kv to VSS (``pad_esd``),
about 131 fF at the output common mode, and a 19 fF cap_cmim brings the pad to the 150 fF of the
channel budget. The diodes' series resistance sets the pad voltage in a zap, so the pad's
capacitance is spent on diode area (2.1 ohm to VCC, 5.7 ohm to ground) rather than on a filler. An
RC-triggered clamp (``rail_clamp``, sg13_hv) in the lane top level carries the zap between VCC and
VSS. Its trigger of 128 kohm of rppd and 7.4 pF of cap_cmim, a time constant near 1 us, holds an
inverter's input low after a fast VCC edge, and the inverter turns on a 3000 um clamp nMOS for
longer than an HBM discharge lasts.

18.1 Pad and clamp
^^^^^^^^^^^^^^^^^^

The pad's capacitance and the clamp's own figures at each corner are given below. They come from
small ac and transient decks of the cells alone, kept outside the project, on the schematic with
the corner headers of ``scripts/corner_header.py``. The pad is biased at the output common mode and
its capacitance taken at 1 and 8 GHz. The clamp's leakage is taken at 125 °C and 2.625 V with the
models of each corner, and its holding voltage with 1.33 A for 300 ns into the die with the decap in
place.

==========================================  =======  =====  =====  =====
Figure                                      typical  slow   cold   fast
==========================================  =======  =====  =====  =====
Pad capacitance at the output CM (fF)       150.3    158.5  144.5  142.7
Earlier pad with a 102 fF filler (fF)       150.8    163.1  158.8  138.6
Clamp leakage at 125 °C, 2.625 V (nA)       40       13     13     134
Die VCC while the clamp carries 1.33 A (V)  3.07     3.57   3.02   2.68
Trigger time constant (us)                  0.96     1.19   1.15   0.77
==========================================  =======  =====  =====  =====

With the new pad the return loss is 18.42, 12.22, 16.48 and 11.07 dB at typical, slow, cold and
fast (``signoff sim`` of return_loss at commit 18b51c8, schematic).

18.2 HBM zaps
^^^^^^^^^^^^^

The ``esd`` bench zaps each pad to VSS and to VCC in both polarities at 1 kV and 2 kV through the
HBM network, 100 pF and 1.5 kohm with 1.36 uH in series for the standard's fastest rise of 2 ns. The
slice is unpowered, with its package, decap, clamp and the 16 slices in place, and the other supply
pin open on 100 Mohm. Each driver base sits on a resistor stand-in of its predriver load, 300 ohm
common and 250 ohm a side, the loads before the change to 175 ohm. The models take the typical
corner, because no supply or operating corner bears on an unpowered slice, so the bench runs once
(``no_corners``). It prints the peak collector-to-base, emitter-to-base and collector-to-emitter
voltage of the driver pairs, the peak pad voltage against the grounded pin and the peak clamp
current. The row ``esd_vcb_1kv`` holds the collector-to-base voltage at 1 kV to the smallest BVcbo
of npn13G2, 3.8 V (SG13G2 Process Specification, section 3.1), and the stretch row ``esd_vcb_2kv``
holds the 2 kV figure to the same. Both pads give the same figures, which are given below (``signoff
sim`` of esd at commits 7f351a3 and 650dcf9 with equal figures, schematic).

=================  ======  ======  ======  ========  =========
Zap                Vcb     Veb     Vce     Pad       Clamp
                   (V)     (V)     (V)     (V)       (A)
=================  ======  ======  ======  ========  =========
Pad to VSS, +1 kV  2.186   0.000   2.833   4.427     0.646
Pad to VSS, -1 kV  0.031   0.054   0.794   -2.842    -0.003
Pad to VCC, +1 kV  2.189   0.002   2.187   2.753     0.000
Pad to VCC, -1 kV  0.030   0.012   0.805   -4.457    0.362
Pad to VSS, +2 kV  3.461   -0.001  4.198   6.733     1.291
Pad to VSS, -2 kV  0.045   0.061   0.907   -4.542    -0.004
Pad to VCC, +2 kV  3.465   0.003   3.463   4.575     -0.001
Pad to VCC, -2 kV  0.042   0.006   0.839   -7.237    0.848
=================  ======  ======  ======  ========  =========

The worst collector-to-base voltage is 2.19 V at 1 kV and 3.47 V at 2 kV, so both rows are met.
The bench took 0.61 to 0.67 CPU minutes in three runs.

18.3 Clamp trigger and supply ramp
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The same bench checks that the clamp fires on a zap between the rails and stays off on the supply's
own start and steps. It reads the clamp transistor's channel current, because the cell's supply
current also carries the trigger's charging current and the displacement current of a fast edge.
The row ``esd_clamp_off`` holds the larger channel current of the ramp and the step at most 100 uA,
under 0.05 % of the slice's VCC current, so only a clamp that turns on fails it. The checks are
given below (the run of section 18.2).

============  ===============================  ========================  ========================
Check         Stimulus                         Clamp channel current     Rail
============  ===============================  ========================  ========================
Rail zap      2 kV HBM, VCC pin to VSS pin     1.293 A peak, 0.494 A     die VCC to VSS 2.944 V
                                               at 150 ns                 peak
Supply ramp   0 to 2.625 V in 20 us            0.0013 uA peak            20.8 trigger time
                                                                         constants of 0.961 us
Supply step   2.5 to 2.625 V in 100 ps at the  8.2e-5 uA peak            die VCC 2.631 V peak
              board
============  ===============================  ========================  ========================

VCC must therefore rise in no less than 20 us, an operating condition of section 5. At the other
corners, in the decks of section 18.1, a 20 us ramp leaves the clamp at 74 nA (slow, the leakage at
125 °C), 3.7 pA (cold) and 64 pA (fast). At fast a 3 us ramp draws 0.32 uA and a 1 us ramp fires
the clamp at 0.59 A.

18.4 Start in the lane
^^^^^^^^^^^^^^^^^^^^^^

The lane's power-up steps its supplies in under a nanosecond, far faster than the stated ramp, and
would hold the clamp on through the whole run. In the lane the trigger therefore starts charged to
VCC, by ``.ic`` on the trigger node and on the cap_cmim's internal node, so the clamp's capacitance
and leakage are simulated and the unphysical start is not. The lane stops when an ``.ic`` names a
node that the deck lacks, so a renamed node cannot set the clamp firing unseen. With the clamp and
the new pad the lane at typical decodes 0 of 127 with eyes of 83.5, 74.2 and 78.8 mV and 0.49,
0.49 and 0.47 UI, uses 18.61 pJ/bit with a lowest die VCC of 2.294 V, and the clamp carries at most
56 pA over the record (``signoff sim`` of the lane at commit 18b51c8, extracted final stage).

18.5 Open points
^^^^^^^^^^^^^^^^

* The driver pairs' collector-to-emitter voltage reaches 2.83 V at 1 kV and 4.20 V at 2 kV (pad to
  VSS, positive) with the base on its predriver load, over the open-base breakdown BVceo. No row
  holds it, and whether it needs one is open.
* The pad voltage is printed but held by no row.
* The VDD domain and its CMOS branches are not in the ``esd`` bench.
* The bench runs the trigger checks at typical. The other corners come from the decks of section
  18.1, which are not part of the project.

19. Departures from the architecture
------------------------------------

The circuits keep the budgets of the architecture where they could, with the departures below.

* The ck2 capture sits at 100 ps + n x 500 ps instead of 400 ps, because the branch and level
  shifter take 296 ps at typical and about 400 ps at slow.
* The eight final muxes run their selectors at 9 mA with 26 ohm loads to drive about 500 fF per
  output side within 23 ps at slow, 107.1 mA for the block with all eight on at typical, within
  the 115 mA of the architecture. Their clock buffer keeps its 10 mA tail for eight clock pairs.
  The two muxes of a tap that carries no slice are switched off, which the chosen map does for
  post2.
* The first ECL stage runs at 4 tail units (0.4 mA a latch) instead of 8, which saves 12.4 mA at
  typical, because its 4 Gb/s leaves the doubled load time constant small against its bit.
* ck8 arrives at VCC - 1.1 V, as the architecture allows, and the clock buffers draw their tails
  from their own Vbe references (section 5.2).
* The ECL latches carry a 20 uA keep-alive on each idle emitter node, and the level shifter uses
  npn13G2 cascodes with a 10 uA keep-alive. Its current sources run at a quarter of the tail
  density from a gate of their own, fed from VCC through rppd, so their current follows VCC (133 to
  228 uA from cold to fast) instead of the bias line.
* The predriver's loads are 175 ohm a side, a swing of 0.15 V at typical, where the architecture
  takes the load current from a Vbe-over-rppd reference (section 17.2). With the whole load current
  from Vbe over rppd both drops scale with Vbe. The driver needs the high level at least 0.29 V
  under VCC at 125 °C and the input pairs need the low level within 0.46 V of VCC at -40 °C,
  which would leave a swing of about 0.10 V hot. A split with the level shift on a fixed nbias
  current and the switched tail from Vbe over rppd would keep the swing at the fast corners. It
  was not built.
* The bias cell drives the tail gate line with a 5 mA diode, because about 40 pF of tail gates on
  the 100 uA reference alone settled in some 40 ns.
* The on-die decap has series rppd resistors that damp its resonance with the package.
* The lane top level is named ``lane_top``. Its block groups take VCC through 1 mOhm measurement
  shunts, because with 0 V sources in their place the lane's power-up did not converge (section
  11.1).
* The final stage's clock buffer is the ``ckbuf`` cell written out with numbers and 10 um gate
  fingers. Its tail mirror reference is 100 um in ten fingers, a tenth of the tail, where the
  ``ckbuf`` cell uses one 130 um finger.
* The extracted netlist that the benches simulate is Magic's with the parallel gate fingers of each
  device merged into one finger with m equal to their count and their mean junction areas and
  perimeters, and every capacitor kept (``scripts/merge_fingers.py``, ``make extract``). Magic's
  own netlist gives every finger as a device and doubles the lane's simulation time.
* Several benches run over their CPU budgets of section 9 in the CI run of 9381f2c: the lane at
  19.4 to 22.6 CPU minutes a corner against 14, the ``deemphasis`` bench at 8.3 to 10.6 against
  1.5 for its ten transients, ``make orfs`` at 32.0 on six cores against 15, the supply bench at
  28.2 for its two runs against 20, the IBIS rebuild at 18.6 against 12, and model, branch and the
  final stage's edge bench by up to 75 %. The eight-mux final stage and the eight-pair predrivers
  enlarge every deck that holds them. The logic is routed by ``make orfs`` on six cores before
  sign-off, beside the IBIS rebuild, because the flow's rows come last in the locked limits and
  sign-off starts its benches in that order; the routed layout is the same byte for byte on two
  and six cores. That ``.ci/run`` took 3821 s of wall time with a second run sharing the machine
  for its last 22 minutes, in which the supply bench's two runs went on alone for 10 minutes after
  every other bench. ``make test`` now gives the lane ten jobs on the eight cores, so that those
  runs start earlier. This setting has not been run as a whole.

20. Open items
--------------

Every row of the specification was met in the previous sign-off run, and ``signoff run --release``
on both configurations of that time (final_stage at f1185fd, lane at the sign-off run's commit)
ended ``SIGNOFF PASS``. The rows added since and not met yet, and the rows of parts not built, stand
on the pending list (``signoff/pending``) with their reasons. They are given below.

=========================  =========================================================  ========
Item                       State                                                      Section
=========================  =========================================================  ========
``lane_cpu``               lane bench 19.4 to 22.6 CPU minutes a corner in the CI     6.1
                           run of 9381f2c, against 14
``deemphasis_cpu``         de-emphasis bench, ten transients, 8.3 to 10.6 CPU         9
                           minutes a corner, against 1.5
``flow_cpu``               ``make orfs`` 32.0 CPU minutes on six cores, against 15    14.2
``bench_cpu``              supply, the IBIS rebuild, model, branch and the final      19
                           stage's edge bench over their budgets
``bench_device_rule``      the ecl_front block deck (0.416 V Vbc at typical), not     6.6
                           rerun; every bench of the CI run meets the rule
``rail_resistance``        ``tool:`` row, as signoff extracts no resistance, and the  12.1
                           rail check stands in for the drawn block's supply drop
20 GBd rows                the locked limits of the 20 GBd bin (``prbs20_corners``,   none
                           ``prbs20_corners_count``, ``eye_height_20gbd``,
                           ``eye_width_20gbd``, ``energy_20gbd``,
                           ``model_agreement_20gbd``, ``ami_agreement_20gbd``,
                           ``return_loss_10ghz``, ``flow_slack_slow_20gbd`` and
                           ``flow_slack_fast_20gbd``), each pending until the bin is
                           built
=========================  =========================================================  ========

The open points below are held by no row.

* AC coupling of the far end is not supported (section 5.4).
* The driver pairs' collector-to-emitter voltage in a zap has no row (section 18.5).
* The final stage's tail copy moves the muxes' current by -4.4 to +3.2 % over the corners (section
  12.1).
* The whole lane with the four-tap data path has been run at slow_cold_high only (``make
  crossed-lane ONLY=slow_cold_high`` at 0abe890: 0 of 127, 68.5 mV and 0.46 UI, Vbc at most
  0.376 V, 18.02 pJ/bit); the other four crossings were last run at 1c2ad08 (section 17.4).
* The tables of sections 6.2, 6.4, 6.5, 6.6, 6.7, 6.9, 13, 15.3 and 16.4 are from runs before the
  four-tap data path. The CI run of 9381f2c and the lane runs at b0fbb52 give the present figures
  in README's table and in sections 6.1, 6.3, 6.8, 6.10, 7, 11 and 12.
* The ``.ci/run`` of 9381f2c took 3821 s, over the 60 minutes, with a second run sharing the
  machine for its last 22 minutes. The ten lane jobs of ``make test`` set after it (section 19) have
  not been run as a whole.
* A tap that turns on disturbs the other taps' final muxes for about 50 ns, so the tap map is
  written before the tap load (section 5.2).

21. Design history
------------------

The design failures met while the slice was built, with their causes and fixes, are kept in Design
failures (``doc/failures.rst``). Two earlier results that are not kept elsewhere are given here.

Before the model sweep, a linear estimate (``scripts/tap_fit.py``) reached the same tap map. A 1 UI
current pulse into 40 ohm and 222 fF a side at the driver node, through the output coil to 150 fF
at the pad, with a 12 ps transmitter pole, the channel, 150 fF at the far pad and 50 ohm a side
gives the cursors 0.0521 (pre), 0.5899 (main), 0.1697, 0.0613 and 0.0307 (posts) of the far-end DC
level. A zero-forcing fit gives (-1, 12, -3) slices, and of its neighbours (-1, 11, -4) keeps the
most margin, because (-1, 12, -3) leaves 0.291 UI at 60 ohm of back-termination (slow). These are
linear estimates, not transistor figures.

Before the final stage was drawn, the final mux was characterised alone by a block deck that has
since been removed, together with the earlier decks of the tap chains and final muxes, once the
final stage had its own edge bench and the lane measured its crossings. The deck drove one final mux
from 340 ohm sources into its full load, with the other five clock pairs on the buffer, in about 10
CPU seconds. On the schematic of the present cell it gave rise and fall edges (20-80 %) of 14.8 and
14.9 ps at typical, 19.7 and 19.9 ps at slow, 15.5 and 15.6 ps at cold and 12.0 ps at fast, with a
settled differential swing of 0.616 to 0.639 V.